udslice specification
=====================

udslice draws a macro of physically unclonable bits, random bits and a tamper mesh for IHP SG13G2 from slices of one fixed pitch. Every slice is a row cell on the site ``udslice_site`` (defined in ``lef/udslice_site.lef``), so that slices abut in any order and rows flip about their shared rails. This page holds the only copy of every number of the pitch, the slices and the primitives. Rule names are those of "SG13G2 Layout Rules" (Rev. 0.4), and each value comes from the project's rule table (``udslice/rules.py``), which a test compares with the kit's own DRC deck settings.

Every cell of the library carries the prefix ``udslice_`` in every view and in signoff's configuration (udslice_row_drv, udslice_puf_bit), because the kit's cells share the prefix ``sg13g2_`` and a chip GDS that merges both libraries cannot hold two cells of one name. A cell drawn later in another drive strength takes the kit's suffix ``_1``, ``_2`` or ``_4``. Files are named by the cell (``build/gds/udslice_row_drv.gds``, ``lef/udslice_row_drv.lef``, ``verilog/udslice_row_drv.v``). The Python modules and the command line keep the short names (``.venv/bin/python -m udslice between row_drv``), and so does this page where it describes a slice's circuit.

Pitch
-----

All slice edges lie on a 0.48 um grid in x and y. Rows alternate between orientations N and FS, so a row shares its VSS rail with the row below and its VDD rail and NWell with the row above.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - Site
     - 0.48 by 3.84 um
     - one grid unit wide and one slice high
   * - Slice height
     - 3.84 um
     - eight grid units hold three gate tracks between the device rows (row_drv)
   * - Bit slice width (puf_bit, trng_bit, col_sense, col_mux, mesh_seg)
     - 3.84 um
     - puf_bit's 11 transistors, its poly heads and four Metal2 jumpers on each side of RBL fit in eight grid units
   * - guard_tap and end_cap width
     - 0.96 um
     - both pass DRC alone and in every abutted pair at this width, so guard_tap does not grow
   * - VSS and VDD rails
     - Metal1, 0.48 um wide, centred on the bottom and top edges
     - each rail is shared by the two rows that abut at that edge, one N and one FS, and half its width lies in each
   * - VDDQ strap
     - Metal3, 0.48 um wide, centred at y = 1.92 um, in every slice
     - every slice, guard_tap and end_cap included, carries the strap edge to edge as a VDDQ pin (see below)
   * - Row lines PRE_N, EVAL and RWL
     - Metal3, 0.24 um wide, at y = 0.48, 0.96 and 2.88 um
     - 0.24 um leaves Mn.b between PRE_N and EVAL and Mn.e to the strap
   * - Column line RBL
     - Metal2, 0.24 um wide, at x = 1.92 um
     - joins by abutment from row to row and into col_sense, on the axis about which puf_bit is mirror-symmetric, so that it couples alike to both halves of the latch
   * - Tamper mesh
     - Metal4 at x = 0.96 and 2.88 um, Metal5 at y = 0.96 and 2.88 um, 0.24 um wide
     - no slice uses Metal4 or Metal5, so the mesh can cover every bit slice. Two tracks in each direction carry the two interleaved mesh nets, so that a cut, or a short between them or to a rail, changes what their far ends see. The tracks lie 1.92 um apart across abutted slices and flipped rows.
   * - NWell
     - from y = 1.92 um to the top edge, across the whole slice width
     - merges with the neighbours in the row and with the flipped row above
   * - pSD band
     - from y = 1.92 um to the top edge, across the whole slice width, in every slice but guard_tap
     - see below
   * - NMOS Activ
     - at or below y = 1.61 um
     - NW.d from the well edge
   * - PMOS Activ
     - from y = 2.23 um to 3.53 um
     - NW.c inside the well edge and below the top edge of a lone row, pSD.i inside the band
   * - Tap policy
     - guard_tap at both ends of the bit field and after every 8 bit columns, plus the top and bottom ring rows
     - every Activ lies within 15.84 um of a tie (LU.a and LU.b allow 20 um)

The pSD band starts at the well edge (y = 1.92 um) rather than at 2.16 um. An NMOS Activ edge at or below 1.61 um (NW.d) keeps pSD.d (0.18 um to N+ Activ) and pSD.j (0.30 um to an NFET gate), so the lower band edge costs nothing, and it lowers the least PMOS Activ edge from 2.46 um to 2.23 um. guard_tap draws no band, because its ntap1 must stay N+. The bands of its neighbours end 0.24 um from that tie, which keeps pSD.d1.

The VDDQ strap is a pin of every slice. The plan gave guard_tap and end_cap only VDD and VSS, but the strap must pass over them without a break, and a strap that belonged to no pin would be metal under no PIN in the LEF. guard_tap and end_cap connect nothing to it.

Metal2 and Metal4 run vertically and Metal1, Metal3 and Metal5 horizontally. A slice uses Metal1 and Metal2 freely between the rails, Metal3 only on the strap and the row tracks, and Metal4 and Metal5 not at all. A signal pin of a slice is on Metal2, or on Metal3 exactly on a row track.

Slices
------

The areas below are those of signoff's lvs check (figure ``CELL.area_um2``) in the run that CI makes of ``signoff run signoff/udslice.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - LEF class
     - Size (um)
     - Area (um2)
     - Ports
   * - udslice_guard_tap
     - CORE WELLTAP
     - 0.96 by 3.84
     - 3.69
     - VDD VSS VDDQ
   * - udslice_end_cap
     - ENDCAP PRE
     - 0.96 by 3.84
     - 3.69
     - VDD VSS VDDQ
   * - udslice_row_drv
     - CORE
     - 6.72 by 3.84
     - 25.80
     - VDD VSS VDDQ SEL PRE EVAL RD PRE_N_R EVAL_R RWL
   * - udslice_puf_bit
     - CORE
     - 3.84 by 3.84
     - 14.75
     - VDD VSS VDDQ PRE_N EVAL RWL RBL
   * - udslice_col_sense
     - CORE
     - 3.84 by 3.84
     - 14.75
     - VDD VSS VDDQ RBL PCH_N SAE Q

guard_tap holds a ptap1 of 0.48 by 1.14 um (3 rows, 1 column of contacts) tied to VSS, centred in the room below the well that NW.f leaves, and an ntap1 of the same size tied to VDD, centred in the well. end_cap carries the rails, the strap, the NWell and the pSD band, so that a row ends 0.96 um beyond its last device slice.

row_drv gates the global phase signals with its row's SEL. Every transistor is 0.70 um wide at L = 0.13 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - SEL
     - input
     - Metal2
     - row select
   * - PRE, EVAL, RD
     - input
     - Metal2
     - global precharge, evaluate and read phases
   * - PRE_N_R
     - output
     - Metal3, PRE_N track
     - not (SEL and PRE), pulled up to VDDQ
   * - EVAL_R
     - output
     - Metal3, EVAL track
     - SEL and EVAL
   * - RWL
     - output
     - Metal3, RWL track
     - SEL and RD
   * - VDD, VSS, VDDQ
     - supply
     - Metal1 rails, Metal3 strap
     - VDDQ feeds only the PRE_N_R pull-up

The PRE_N_R stage is a NAND2 whose PMOS sources sit on VDDQ while their bodies are in the VDD well. An idle row therefore holds PRE_N_R at VDDQ, and every precharge PMOS of the row sees zero gate-source voltage. VDDQ must never exceed VDD, at power-up too: VDD rises first.

puf_bit
-------

puf_bit holds one physically unclonable bit. Its latch is cross-coupled on VDDQ, precharged to VDDQ while PRE_N is low, and released into one foot switch when EVAL rises, so that the mismatch of its transistors decides the bit. A read stack pulls RBL low while RWL is high and Q is 1, and a dummy stack of the same size loads QB.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - PRE_N
     - input
     - Metal3, PRE_N track, edge to edge
     - precharge while low, driven from VDDQ by row_drv
   * - EVAL
     - input
     - Metal3, EVAL track, edge to edge
     - foot switch, the latch resolves when it rises
   * - RWL
     - input
     - Metal3, RWL track, edge to edge
     - read word line
   * - RBL
     - three-state output
     - Metal2, column line at x = 1.92 um, bottom to top edge
     - pulled low while RWL is high and Q is 1, floating while RWL is low, precharged by col_sense
   * - VDD, VSS, VDDQ
     - supply
     - Metal1 rails, Metal3 strap
     - VDDQ feeds the latch and the precharge PMOS, whose bodies are in the VDD well

The sizing table ``SIZES`` in ``udslice/slices/puf_bit.py`` is read by both the drawing and the netlist description. Every length is 0.13 um.

.. list-table::
   :header-rows: 1

   * - Entry
     - Devices
     - Width (um)
   * - inverter_q
     - N1 and P1, drains on Q, gates on QB
     - 0.30 and 0.30
   * - inverter_qb
     - N2 and P2, drains on QB, gates on Q
     - 0.30 and 0.30
   * - precharge
     - PQ and PQB, gates on PRE_N
     - 0.30
   * - foot
     - F, from the latch NMOS sources to VSS, gate on EVAL
     - 0.30
   * - read
     - R1 and R2 (RBL, RWL, r1; r1, Q, VSS), D1 and D2 (VSS, RWL, d1; d1, QB, VSS)
     - 0.30

The latch has one foot switch under both latch NMOS. With a foot for each side, each side's current is set by its own foot, and the latch pair hardly decides the bit. ``tests/test_puf_foot.py`` shows it on the netlist description with inverter_q 1.5 times as wide as its twin: the bit balances at -31.1 mV on N1's gate with one foot and at -3.6 mV with a foot for each side (``pytest -s`` prints both).

Layout
~~~~~~

The cell has a read row next to the VSS rail, a latch row above it, and a PMOS row in the well. Each half holds one inverter of the latch in a column: its drain line on Metal1 and its gate line in poly, which runs unbroken from the read row through the latch row to the PMOS row. The left half holds the inverter on Q and the dummy stack, and the right half is its mirror image with the inverter on QB and the read stack. The gate line of each half is also the gate of that half's read or dummy transistor, so the loads on Q and QB are drawn alike. The foot switch stands on the centre line: its Activ joins the latch row's shared source to the read row's VSS, under the EVAL poly bridge that joins both EVAL heads.

The layout is mirror-symmetric about its vertical centre line but for these pieces:

- The crossing of Q and QB. Each node runs on an upper Metal1 bar over its own half and on a lower bar over the other half, and they change places on the centre line: Q in Metal1 and QB in a poly jumper. Exact mirror symmetry cannot hold there, because any wire of Q that crosses the centre line has its mirror image, a wire of QB, at the same place.
- RBL's Via1 and its Metal2 tab to the column line, against the dummy drain's Metal1 tie to the VSS rail.
- EVAL's Via1, Metal2 jumper and Via2 on the left only. The poly bridge carries EVAL to the right half.

EVAL and PRE_N switch while the latch resolves, so their coupling to Q and QB must match most closely. In the netlist of ``signoff extract``, Q and QB have 62.0 and 62.6 aF of coupling to EVAL and 94.4 and 94.3 aF to PRE_N. A crossing whose two bars each carry one node across the whole cell cannot match them, because only one bar can lie next to the latch row with its EVAL poly.

Bench and rows
~~~~~~~~~~~~~~

The bench ``benches/puf_bias.sp`` precharges until 1.0 ns, raises PRE_N by 1.05 ns and EVAL from 1.10 to 1.15 ns, and reads the latch at 2.4 ns with RBL held at vdd and RWL low. It prints ``ones`` (1 when Q ends above QB), the differential voltage 100 ps into the evaluation (``dv_100p``), and the time from EVAL at vdd/2 until Q and QB are vdd/2 apart (``t_split_ns``).

Besides the locked row puf_bias, the project has its own row ``puf_split`` in ``signoff/udslice.toml``: at tt and ss, every one of 200 mismatch samples must split within 1.0 ns, well before the bench reads the bit 1.275 ns after EVAL. It also gives signoff's logic check a binding row at a typical and a slow corner for the bench that stands in for the logic of udslice_puf_bit.

The fault ``tests/faults/puf_wide_inverter.patch`` widens inverter_q to 0.45 um in the sizing table. Its layout still passes the kit's DRC, because the latch row has room for a 0.45 um NMOS under y = 1.61 um.

You measure the extracted cell without mismatch with ``make puf-study``, which writes ``reports/puf_bit.md``. It finds the built-in offset by sweeping a source in series with N1's gate, and the idle and power-up currents of one bit driven by one row_drv, each with its own supply sources.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Ones fraction, 200 mismatch samples at tt
     - 0.535 (row puf_bias, 0.40 to 0.60)
     - ``signoff run``, spec check
   * - Split time, worst of 200 mismatch samples at tt and ss
     - 0.767 ns at ss (row puf_split, at most 1.0 ns)
     - ``signoff run``, spec check
   * - Ones fraction with the fault puf_wide_inverter
     - 0.07
     - ``signoff run``, faults check
   * - Built-in offset, the series voltage on N1's gate at which the bit changes
     - -0.514 mV at tt, -0.471 mV at ss
     - ``make puf-study``
   * - Idle current per bit at ss and 125 C, VDDQ equal to VDD
     - 32.7 pA from VDDQ, 1.51 pA from VDD, 34.5 pA from RBL
     - ``make puf-study``
   * - Power-up with VDD first, each supply ramping in 1 us and the second 1 us after the first has arrived, peak current per bit at ss
     - 9.05 nA from VDDQ, 2.45 nA from VDD
     - ``make puf-study``
   * - Area
     - 14.75 um2, 0.48 times sg13g2_dlhq_1 (30.84 um2)
     - ``signoff run``, lvs check

With VDDQ first, the PMOS sources on VDDQ forward-bias their junctions to the VDD well, and the current is limited only by the supplies (37.7 mA a bit at ss in the study, with ideal sources). VDD must rise first.

col_sense
---------

col_sense is the column's read latch. It precharges RBL to VDD while PCH_N is low. While SAE is high, Q follows RBL, and when SAE falls, Q holds the level that RBL had. It stands under each bit column in the sense row, at the width of puf_bit, so that RBL runs straight down the column line into it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - RBL
     - inout (three-state)
     - Metal2, column line at x = 1.92 um from the top edge, with a branch to the precharge drain and the RBL gates
     - read bit line of the column above, driven high while PCH_N is low and read by the latch
   * - PCH_N
     - input
     - Metal3, RWL track, edge to edge
     - precharge of RBL while low
   * - SAE
     - input
     - Metal3, EVAL track, edge to edge
     - latch enable, transparent while high, holding while low
   * - Q
     - output
     - Metal2 at x = 0.48 um, from the bottom edge to y = 2.185 um
     - the captured level of RBL
   * - VDD, VSS, VDDQ
     - supply
     - Metal1 rails, Metal3 strap
     - VDDQ only passes over the cell

The latch is static. A clocked inverter drives the inner node xn from RBL while SAE is high. Two inverters take xn to qi and qi to q2, and while SAE is low a transmission gate closes the loop from q2 back to xn. An inverter on SAE gives the inner clock saeb. RBL meets only the gates of the input stage, so the latch never discharges a floating bit line.

The output inverter drives Q from q2 and stands outside the loop, so no load on Q reaches a storage node. Because Q follows q2, two inverters behind xn, Q moves only once the loop has decided, and setup, hold and pulse width stay within 5% of the Liberty at each of the four loads from 0.0005 pF to max_capacitance that the test of "Constraints" tries.

The sizing table ``SIZES`` in ``udslice/slices/col_sense.py`` is read by both the drawing and the netlist description. Every length is 0.13 um.

.. list-table::
   :header-rows: 1

   * - Entry
     - Devices
     - Width (um)
   * - nmos
     - NI (SAE inverter), NIN and NIE (input stage, RBL next to xn), NT (transmission gate), NB (loop, qi to q2)
     - 0.40
   * - pmos
     - PIN and PIE (input stage, RBL next to xn), PB (loop, qi to q2), PP (precharge)
     - 0.50
   * - inverter_pmos
     - PI, the SAE inverter's PMOS
     - 0.30
   * - pass_pmos
     - PT, the transmission gate's PMOS
     - 0.30
   * - loop_nmos
     - NL, the NMOS of the loop's inverter from xn to qi
     - 0.30
   * - loop_pmos
     - PL, the PMOS of that inverter
     - 0.24
   * - output_nmos
     - NO, the output inverter's NMOS
     - 0.94
   * - output_pmos
     - PO, the output inverter's PMOS
     - 1.20

The output inverter drives Q into the routing of a block, so it is sized against sg13g2_dlhq_1, whose output inverter has 0.74 and 1.12 um. The layout limits the widths of the output NMOS and of PL, as the next section explains.

Layout
~~~~~~

One NMOS island next to the VSS rail and one PMOS island under the VDD rail hold six gate columns each. From the left they are q2 (the output inverter), qi, the transmission gate's clock, RBL, the input clock, and the end column, which is SAE for NI in the NMOS island and PCH_N for PP in the PMOS island. The input stage puts its series devices at the least poly space, without a contact between them. The two clocks change places between NMOS and PMOS, so each of their columns has a head for its NMOS part and one for its PMOS part. PT is narrower than the PMOS island, which has a notch above it.

PI, NL and PL do not fit in the islands, because every PFET gate must lie 0.30 um inside the pSD band (pSD.i) and the band ends at the slice's sides. PI stands in a strip at the bottom of the PMOS band, on the PMOS part of the transmission gate's column, which carries SAE down through the strip. NL and PL stand on the end column between the islands, where a segment of poly on xn lies between NI's part and PP's part. Their sources join the islands' supplies through narrow Activ between the input clock and the end column, so they need no supply contacts. NI's and PP's gate heads stand right of the end column on short poly straps, Gat.b clear of the xn segment. PP's head lies Gat.d below the PMOS island, and PL's gate must stop Gat.b below its strap, which limits PL to 0.24 um.

Left of the qi column, both islands reach towards the middle of the cell, so that the output inverter is wider than the other devices. The NMOS reach ends 0.94 um above the island's bottom and the PMOS reach starts 1.20 um below the island's top, and each has a contact column for Q on the left and one for its supply on the right. Between the reaches sit q2's gate head and Q's Via1 to its pin. The head keeps M1.b from the supply line of the NMOS reach, and PT's head above it keeps M1.b from q2's Via1 and Cnt.e from PI's strip, so the output NMOS is within one grid step of the widest that fits.

Metal2 carries the nets that cross each other. q2 joins its NMOS and PMOS drains through a riser left of SAE's Via stack, which steps over the top of SAE's Metal2. xn joins its drains through Metal2 under the column line, and a Via2 takes it from the NMOS drain along the PRE_N track, which col_sense does not otherwise use, to a riser under the loop's gate head. That segment of Metal3 ends well inside the slice and is an obstruction in the LEF. RBL's column line ends in a branch over the VDD rail, which runs to the precharge drain and down a riser right of xn's Metal2 to RBL's gate head. Every Metal2 shape but the column line keeps 0.21 um (Mn.b) from the top side, where a cell of the row above may end its own column line. Metal1 and Metal2 keep half of M1.b and Mn.b from the slice's sides, where a mirrored copy of the slice may abut.

Read bench
~~~~~~~~~~

The read bench reads a puf_bit through col_sense on their netlists from ``signoff extract`` (``udslice_puf_bit.spice`` and ``udslice_col_sense.spice``), at every corner of the limits file. You run it with ``make read-bench``, which calls ``python -m udslice read-bench`` and writes ``reports/read_bench.md``. Each corner is one ngspice transient with two columns of the 4 by 8 macro, one for each bit value. A column holds four puf_bit on one RBL and one col_sense. Every row of a column holds the column's bit, which a 20 mV source in series with N1's gate sets (negative for 1, positive for 0), and row 0 is read while rows 1 to 3 sit at puf_bit's idle levels. The phase sources are ideal, at the corner's vdd, with 50 ps edges. Row 0 precharges until 1.0 ns and evaluates at 1.10 ns as in puf_bias. PCH_N rises at 2.2 ns, RWL and SAE rise at 2.3 ns, SAE falls at 3.3 ns, RWL falls at 3.5 ns and PCH_N falls again at 3.6 ns. Q of col_sense starts at the level opposite to the one it must capture, so col_sense must switch during every read. The read port pulls RBL low when Q of puf_bit is 1, so Q of col_sense must equal the level of QB.

A read passes when RBL lies on the bit's side of vdd/2 as SAE falls, Q ends within 0.1 vdd of its expected rail at 4.5 ns, and row 0 still holds its bit. A failed read is a failed row of the report, and the command exits non-zero. A failed ngspice run, a missing or garbled waveform, and a latch that has not resolved by the time RWL rises stop the bench with an error. The report has one row for each corner and bit value:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - Bit
     - Q of row 0 after evaluation
   * - Expected Q
     - the level that Q of col_sense must capture, the QB level of row 0
   * - RBL at SAE fall
     - RBL when SAE falls through vdd/2
   * - Q at end
     - Q of col_sense at 4.5 ns, after PCH_N has precharged RBL again
   * - RBL discharge
     - bit 1 only, from RWL at vdd/2 to RBL at vdd/2
   * - RBL droop
     - bit 0 only, vdd less the lowest RBL from PCH_N at vdd/2 until SAE falls through vdd/2, negative when RBL stays above vdd
   * - Latch split
     - from EVAL at vdd/2 until Q and QB of row 0 are vdd/2 apart

``tests/test_read_bench.py`` runs the bench at tt and ss and compares each discharge with C_RBL (vdd/2) / I_read. C_RBL is measured from the charge that moves RBL of one column from vdd to vdd/2, and I_read from a DC sweep of one read stack. The simulated time must lie between 0.9 and 1.6 times that figure. It comes out longer because PCH_N and RWL lift RBL above vdd before it falls.

The committed ``reports/read_bench.md`` holds the bench's table (``make read-bench`` on the present layout). Every read passes. Most of the droop for bit 0 comes from xn, which swings as col_sense switches and couples 0.46 fF into RBL (the netlist of ``signoff extract``) where RBL's riser runs beside xn's Metal2. A taller column divides that step by its larger capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - RBL discharge, bit 1
     - 120.3 ps
     - 199.0 ps
   * - RBL droop, bit 0
     - 82.1 mV
     - 72.7 mV
   * - Latch split, bit 0 and bit 1
     - 167 and 175 ps
     - 281 and 297 ps

Liberty and Verilog
-------------------

The Liberty files ``lib/udslice_tt.lib`` and ``lib/udslice_ss.lib`` come from the project's characteriser, which runs ngspice on the netlist that ``signoff extract`` writes for each cell (``build/extracted/udslice_row_drv.spice``, Magic's extraction with wiring capacitance), with the kit's models at the corners of the limits file. row_drv is ``cell (udslice_row_drv)`` in Liberty and ``module udslice_row_drv`` in Verilog. You build both Liberty files under ``build/lib`` and the Verilog models under ``build/verilog`` with ``make models``, and copy them to ``lib/`` and ``verilog/`` with ``make commit-models``. signoff's rebuilt check requires the committed files to equal the rebuilt ones within 1% or 0.5 ps.

No open characteriser is installed, so the project writes its own in ``udslice/characteriser``. CharLib is configured in YAML and drives ngspice through a modified PySpice, which its documented install takes from a git repository instead of a package registry. lctime characterises a cell against a template Liberty file and recognises the cell's function from its transistors. The project needs one ngspice process with one thread for each run, in its worker's folder, an output stage on the second supply VDDQ, a timing group for every side state, and the energy and capacitance definitions of signoff's arcs check. These were less work to write than to configure around either tool.

Every logic cell is characterised with these conventions.

.. list-table::
   :header-rows: 1

   * - Item
     - Convention
   * - delay
     - 50% of the input to 50% of the output
   * - transition
     - 20% to 80%, slew derate 1
   * - driver
     - a straight ramp of 20% to 80% time equal to the slew index (full ramp 1/0.6 of it)
   * - load
     - the same capacitance on every output
   * - slew index
     - 0.01, 0.022, 0.045, 0.1, 0.2, 0.4, 0.8, 1.6 ns
   * - load index
     - 0.0005, 0.0012, 0.0027, 0.006, 0.013, 0.028, 0.06, 0.13 pF
   * - arcs
     - one timing group and one internal_power group for each side state that lets the input move the output, with that state as ``when``
   * - energy
     - from the supplies over the edge, less the load's CV\ :sup:`2` where the supplies charge it, less the mean static power of the states before and after times the window
   * - hidden energy
     - the energy of an input edge that moves no output, at the smallest load, as a table over slew on the input pin
   * - capacitance
     - charge over swing of the input source at slew 0.1 ns and the smallest load, the mean over every side state; rise and fall apart
   * - leakage
     - static power from VDD and VDDQ in each input state from an operating point, ``cell_leakage_power`` the mean of the states
   * - limits
     - ``max_transition`` and ``max_capacitance`` are the last index values

VDDQ is set to the corner's VDD in every run. The output stage of PRE_N_R is on VDDQ, so its ``related_power_pin`` and the ``related_pg_pin`` of its energy are VDDQ. Each transient ends with every output within 0.2% of its rail, and a point that leaves more runs again in a further deck with twice the window, at most three times in all, before the characterisation fails. ngspice runs with the Gear method, ``reltol=1e-4`` and ``trtol=0.1``. With the default trtol, output slews at slow input edges came out 5% to 7% slower than with a 0.5 ps step limit, and trapezoidal steps rang in the supply current that the energy reads.

Equal side states
~~~~~~~~~~~~~~~~~

Two side states of an input are equal when the input moves the same outputs in the same sense in both, and the states differ only in inputs on which none of those outputs depends. For row_drv, PRE moves PRE_N_R alone whenever SEL is high, so its four side states (EVAL and RD at any level) form one class. SEL moves a different set of outputs in each of its seven side states, so each of them is a class of its own. The first state of a class in binary order leads it. row_drv has 10 leading states against 19 side states that move an output.

Only the leading states run at most grid points. At the check point (slew 0.1 ns, load 0.0005 pF) every side state runs, and the characterisation fails unless each state's delays and transitions lie within 1% or 0.5 ps of its leader's. The check point also gives the pin capacitance and the exact figures of every state there. Elsewhere a state takes its leader's delay and transition. Its energy is the leader's plus the difference between the two states at the check point, because the states differ in energy by the charge that moves between the supplies through the static nodes, which does not depend on slew or load. For PRE at tt, the states SEL&EVAL&RD and SEL&!EVAL&!RD differ by 1.20 fJ on each edge in ``lib/udslice_tt.lib`` at 0.8 ns and 0.06 pF, and the second simulation of ``tests/test_models.py`` (``test_state_without_own_run``) finds the same difference within 0.01 fJ there.

Each timing group and internal_power group still names one side state. A state that takes its leader's tables is held to them by the check point, and ``make between`` simulates every side state of its own, so it compares these states with their tables at every midpoint.

Runs
~~~~

One ngspice run loads the kit's models once and runs a transient for each of its grid points, with ``alter`` moving the input edges and loads between them. Each transient starts from its own operating point, so its results equal those of a run that holds that point alone.

.. list-table::
   :header-rows: 1

   * - Deck
     - Instances
     - Transients
   * - timing, one for each slew
     - every leading state
     - one for each load, but the check point
   * - check
     - every side state of every input
     - the check point
   * - quiet
     - the first state of each input that moves no output
     - each slew but the check point's, at the smallest load
   * - leakage
     - every input state
     - none (an operating point)

Each corner's decks are queued with the largest first, so that every corner ends on short decks. ``make models`` prints a line as each cell and corner finishes, with the decks done and left, and then the runs, transients, CPU seconds and time points of each kind of deck.

puf_bit has no logic function. Its Liberty cell, udslice_puf_bit, has pins with their capacitance and no arc, and the idle leakage from VDD and VDDQ with PRE_N high, EVAL and RWL low and RBL held at vdd. RBL is a three-state output (``three_state : "!RWL"``, ``DIRECTION OUTPUT TRISTATE`` in its LEF), because its read stack drives it only while RWL is high. Each input capacitance, and RBL's, is the charge of that pin's own source over a 0.1 ns edge, with the other pins idle; rise and fall are apart. RBL moves from vdd down and back with RWL low, so that its driver is off. The transient's step is at most 20 ps. At tt every charge lies within 0.12% of a run with a 1 ps step (``test_step_against_fine_step`` in ``tests/test_bit_figures.py``). Its Verilog module has ports with their directions and drives nothing.

The Verilog model of a logic cell has the Liberty function of each output and a specify block. Each path delay is the greatest ``cell_rise`` and ``cell_fall`` over the arc's side states at slew index 3 and load index 3 (0.1 ns, 0.006 pF). udslice_guard_tap and udslice_end_cap have Verilog modules with supply ports only, and enter Liberty with their area alone.

The grid was chosen with ``make between``, which simulates the midpoint of every grid cell and compares it with the table interpolated bilinearly. The result is in ``reports/between_tt.md`` and ``reports/between_ss.md``.

.. list-table:: Worst error between grid points, udslice_row_drv (``make between`` on the Liberty of commit c0570b5, every side state simulated at 49 midpoints)
   :header-rows: 1

   * - Table
     - tt
     - ss
   * - cell_rise
     - 3.26%
     - 3.09%
   * - rise_transition
     - 2.86%
     - 2.75%
   * - cell_fall
     - 3.23%
     - 3.09%
   * - fall_transition
     - 2.73%
     - 2.86%

At tt, 0.1 ns input slew and 0.006 pF load, udslice_row_drv compares with the kit's cells of nearest drive as follows. The udslice_row_drv figures are from ``lib/udslice_tt.lib`` of commit c0570b5 and the kit's from its own typical Liberty at 1.20 V and 25 C, both interpolated at that point.

.. list-table::
   :header-rows: 1

   * - Figure
     - udslice_row_drv, RD to RWL
     - sg13g2_buf_1, A to X
     - sg13g2_and2_1, A to X
   * - rise delay
     - 123.3 ps
     - 98.7 ps
     - 115.0 ps
   * - fall delay
     - 113.8 ps
     - 99.0 ps
     - 103.7 ps
   * - rise transition
     - 55.9 ps
     - 37.5 ps
     - 40.4 ps
   * - fall transition
     - 33.0 ps
     - 31.3 ps
     - 31.6 ps
   * - rise plus fall energy
     - 13.1 fJ (when SEL&!PRE&!EVAL)
     - 11.0 fJ
     - 11.8 fJ
   * - input capacitance
     - 2.63 fF
     - 2.26 fF
     - 2.54 fF

row_drv's RWL stage has a 0.70 um PMOS, and its rising edge is slower than that of sg13g2_and2_1.

Latch cells
~~~~~~~~~~~

col_sense is a static latch on the read bit line. Q follows RBL while SAE is high and holds while SAE is low, and a PMOS pulls RBL up to VDD while PCH_N is low. Its Liberty cell, udslice_col_sense, has the form of the kit's sg13g2_dlhq_1. It holds a ``latch (IQ, IQN)`` group with ``enable : "SAE"`` and ``data_in : "RBL"``, pin Q has the function ``IQ``, and SAE is marked ``clock : true``. RBL is the latch's data input and the precharge's output, so it is ``direction : inout`` with ``three_state : "PCH_N"`` (INOUT in its LEF). It has no ``function``, because signoff takes an inout pin with a function as an output only and then finds no input sequence for the latch's own arcs and constraints. The level that the precharge drives is in the Verilog model and in the sense of the ``three_state_enable`` arc.

.. list-table::
   :header-rows: 1

   * - Entry
     - Pins
     - Content
   * - combinational, positive_unate
     - RBL to Q
     - the transparent path, with SAE high
   * - rising_edge
     - SAE to Q
     - the level of RBL loaded as SAE rises
   * - setup_falling and hold_falling
     - RBL against SAE
     - ``rise_constraint`` for RBL rising and ``fall_constraint`` for RBL falling, over the slew of RBL (index_1) and of SAE (index_2)
   * - min_pulse_width
     - SAE
     - ``rise_constraint``, the high pulse, the greater of the widths that load either level
   * - three_state_enable, negative_unate
     - PCH_N to RBL
     - ``cell_rise`` and ``rise_transition`` of RBL, from 0 V with only the load on it and SAE low, over the 7 by 5 grid
   * - three_state_disable, positive_unate
     - PCH_N to RBL
     - ``cell_fall``, from PCH_N at vdd/2 until the current into RBL, held at vdd/2 by a source, falls below 10% of its value before the edge, and ``fall_transition``, that current's time from 90% to 10%, over the 7 slews
   * - capacitance
     - RBL, PCH_N, SAE
     - the mean charge over swing of the pin's edges in the timing run at 0.1 ns and 0.0005 pF, rise and fall apart, with PCH_N high, so that RBL's precharge is off
   * - internal_power
     - Q from RBL (when PCH_N) and from SAE, and on the input pins RBL (when PCH_N&!SAE), PCH_N (when RBL) and SAE
     - the energy beyond leakage, as for the logic cells
   * - leakage_power
     - the 9 states of RBL, PCH_N, SAE and Q that the latch can hold without contention
     - static power from VDD and VDDQ at an operating point, with Q and q2 steered by a nodeset, and ``cell_leakage_power`` their mean

With PCH_N low and RBL held low by another driver, the precharge PMOS fights that driver. This is contention, not leakage, so the three states in which it happens are left out of the leakage tables. A comment in the cell gives their current from the supplies: 106.2 uA at tt and 60.4 uA at ss in ``lib/udslice_tt.lib`` and ``lib/udslice_ss.lib`` (``make models``), and ``tests/test_rbl.py`` simulates it again. signoff judges the cell with ``legal = "PCH_N | RBL"`` in ``signoff/udslice.toml``, so its logic and arcs checks never drive RBL low while PCH_N is low. The energy of an RBL edge is given for PCH_N high only, and that of a PCH_N edge for RBL high.

signoff's arcs check does not simulate the two arcs from PCH_N to RBL: it notes that it does not simulate ``three_state_disable``, and that no input sequence shows ``three_state_enable`` while RBL has no function. ``tests/test_rbl.py`` simulates them again in decks of its own, at 0.1 ns and 0.006 pF and at 0.4 ns and 0.13 pF for the enable, and at 0.1 ns for the disable, each within 5% or 2 ps, and holds the capacitance of RBL in col_sense (PCH_N high) and in puf_bit (RWL low) within 5%. The turn-off is slightly negative at slow PCH_N edges, because the precharge current falls below 10% before PCH_N reaches vdd/2. The Verilog model therefore writes it as 0.

Tables and grids
''''''''''''''''

The delay, transition and energy tables of col_sense have their own 7 by 5 grid, made of points of the library's grid: slews of 0.01, 0.045, 0.1, 0.2, 0.4, 0.8 and 1.6 ns and loads of 0.0005, 0.0027, 0.006, 0.028 and 0.13 pF. The setup and hold tables use slews of 0.01, 0.1, 0.2, 0.4, 0.8 and 1.6 ns for RBL (index_1) and 0.01, 0.1 and 1.6 ns for SAE (index_2), and the pulse width table uses the slews of SAE.

The delay grid was chosen with a one-off study on a schematic netlist of col_sense (the script is not in the repository), which ran the characteriser's timing deck at every point and midpoint of several candidate grids and compared the midpoints with bilinear interpolation. On the 7 by 5 grid every delay and transition lies within 2.98% of ngspice at tt and 2.30% at ss. Without 0.2 ns the worst midpoint came to 4.43% at tt. A 5 by 5 grid with slews of 0.01, 0.045, 0.1, 0.4 and 1.6 ns failed signoff's arcs check at ss, where the SAE to Q rise delay at 1.0 ns and 1.6 fF was 5.8% short of ngspice.

Setup and hold are far from straight in the slew of RBL, so their tables take every slew of the delay grid but 0.045 ns for RBL. SAE has three slews only, because each pair of slews adds a search of its own to the characterisation, about 6.6 CPU s at tt and ss together (119.0 CPU s for the 18 pairs in the run given under "Runs"). Between 0.1 and 1.6 ns of SAE the constraints bend and the tables of RBL falling pass through zero, so 5% or 2 ps does not hold there (see "Constraints"). Drive SAE with a slew of at most 0.1 ns wherever STA must hold a read to these tables.

Constraints
'''''''''''

Each constraint is the least value with which the latch works by a pass criterion, and each criterion is decided from one transient. The trials run with Q loaded by 0.0005 pF and PCH_N high. Every edge is a straight ramp as for the delays, and every time is taken between 50% points.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Trial
     - Passes when
   * - setup
     - RBL moves to the new level that long before SAE falls
     - Q ends within 10% of the swing of the new level, and its last crossing of 50% comes no more than 10% of the reference delay later than with RBL far early
   * - hold
     - RBL moves that long after SAE falls
     - Q never leaves the captured level by more than 10% of the swing
   * - pulse width
     - SAE rises with RBL at the new level and falls that long later
     - Q ends within 10% of the swing of the new level, and its delay from the rise of SAE is no more than 10% longer than with the longest pulse

The reference delay of setup is that from RBL to Q with RBL half of both ramps and 0.5 ns ahead of SAE, and that of pulse width is the one from SAE to Q with the longest pulse. Q must cross 50% before SAE starts to fall in these reference runs, or the characterisation stops.

Each constraint is found by bisection. The first run tries both ends of its interval. For setup and hold the ends place RBL half of both ramps and 0.5 ns before and after the fall of SAE, and for pulse width they are 0 and the ramp of SAE plus 0.5 ns. The low end must fail and the high end must pass, or the characterisation stops and names the search. Ten more runs halve the interval, and the table takes the shortest value that passed. A table value therefore lies at most 1/1024 of its interval above the edge of the criterion: 1.0 ps at slews of 0.01 ns, 1.3 ps at 0.1 ns and 6.2 ps at 1.6 ns for setup and hold.

All the searches of one corner share one ngspice run in each round, and every trial is a transient of its own. ngspice steps every instance of a deck together, so candidates placed side by side as instances cost more. On that schematic netlist at tt, eight setup candidates took 0.8 CPU s as eight transients and 1.8 to 2.0 CPU s as eight instances of one transient.

signoff's arcs check requires the latch to work at each constraint and to be disturbed 30% short of it, so a table that is too cautious fails that check as surely as one that is too bold.

The tables are taken with Q at 0.0005 pF, while STA applies them at every load up to max_capacitance. ``tests/test_q_load.py`` therefore holds setup and hold of both RBL edges and the least SAE pulse to the Liberty at 0.1 ns on both pins with Q at 0.0005, 0.006, 0.028 pF and max_capacitance, at tt and ss, on the netlist of ``signoff extract``. It tries each constraint at the Liberty's value less and plus 5% or 2 ps, whichever is greater, by the criteria above. The latch must fail at the lower value and work at the higher one. The pulse width is judged as the greater of the two levels, as in the table. The reference delay of each setup and pulse trial is the Liberty's RBL to Q or SAE to Q delay at 0.1 ns and the trial's load, which signoff's arcs check re-simulates. The test runs the trials of a corner as instances of two transients, one for the loads up to 0.006 pF and one for the rest, with a 10 ps time step, and runs the four decks two at a time.

``tests/test_constraint_grid.py`` holds the constraints between the grid's points in the same way, with Q at 0.0005 pF, at tt and ss. It tries setup and hold of both RBL edges at every midpoint of their grid and at RBL 0.4 and 0.8 ns against SAE 0.05 and 0.1 ns, where the read bit line of a tall column falls, and the least SAE pulse at every midpoint of its grid. Each Liberty value is the table interpolated bilinearly, as OpenSTA reads it, and each reference delay the Liberty's RBL to Q or SAE to Q delay at the slew of the moving pin. Every trial is a transient of its own, with the characteriser's ngspice options and time step, and the test runs its decks two at a time. A case outside 5% or 2 ps fails unless its table has a row ``request:between:col_sense_KIND`` on the pending list, and a listed table all of whose cases lie within fails too.

.. list-table:: Constraints between grid points (``tests/test_constraint_grid.py`` in the tests step of ``.ci/run`` at commit d0230db, tt and ss)
   :header-rows: 1

   * - Table
     - SAE 0.055 ns, and the points at 0.05 and 0.1 ns
     - SAE 0.85 ns
   * - setup, RBL rising
     - within
     - within
   * - setup, RBL falling
     - within
     - more than 5% below the table at every RBL slew
   * - hold, RBL rising
     - within
     - more than 5% below the table at RBL 0.055, 0.15 and 0.3 ns, and at 0.6 ns at tt
   * - hold, RBL falling
     - within
     - more than 5% or 2 ps above the table at every RBL slew
   * - least SAE pulse
     - within
     - more than 5% above the table (the latch fails with 306.2 ps at tt, where the table gives 291.7 ps)

The RBL slews are the midpoints 0.055, 0.15, 0.3, 0.6 and 1.2 ns, and 0.4 and 0.8 ns at the points. Where the latch needs more than the table, STA is optimistic, and where it needs less, STA is pessimistic.

Runs
''''

.. list-table::
   :header-rows: 1

   * - Deck
     - Instances
     - Transients
   * - latch, one for each slew
     - one instance through a sequence of edges
     - one for each load
   * - setuphold, one for each corner
     - one
     - one for each trial, in each of eleven runs
   * - pulse, one for each corner
     - two, which start with Q low and with Q high (``.ic`` on Q and on q2, the net that holds its complement)
     - one for each slew, in each of eleven runs
   * - latchleak
     - every state
     - none (an operating point)

In the characterisation step of ``.ci/run`` on a clean clone of commit d0230db on 2 cores (``taskset -c 0,1``), the whole library took 236.2 s, and the col_sense decks took 205.0 CPU s at tt and ss together: 119.0 for setuphold, 41.5 for latch, 26.3 for pulse, 16.6 for precharge and 1.6 for latchleak.

The sequence of a timing transient starts with SAE high and RBL low. RBL rises and falls with SAE high, and for each level SAE falls, RBL moves while SAE is low and SAE rises to load it. At the smallest load PCH_N also falls and rises with RBL high, and SAE rises and falls once with RBL equal to Q. Every edge has the slew of the grid point. An edge that moves Q has the logic cells' window, and every transient ends with Q within 0.2% of its rail or runs again with twice the window. An edge that should leave Q where it is fails the run if Q moves by more than 10% of the swing.

Verilog
'''''''

The Verilog model of col_sense holds Q in a ``reg`` that an ``always`` block loads from RBL while SAE is high. Its path delays are the ``cell_rise`` and ``cell_fall`` at 0.1 ns and 0.006 pF, as for the logic cells. Setup and hold are written in one ``$setuphold`` on the falling edge of SAE, because the hold is negative and only ``$setuphold`` allows a negative limit. Each is the greater of its two tables at 0.1 ns on both pins, and ``$width`` holds the pulse width at 0.1 ns. RBL is an ``inout`` that ``assign RBL = PCH_N ? 1'bz : 1'b1;`` drives, with the path ``(PCH_N => RBL)`` from the enable's ``cell_rise`` at 0.1 ns and 0.006 pF and the disable's ``cell_fall`` at 0.1 ns, written as 0 where it is negative. Note that Yosys rejects ``$width`` under ``read_verilog -specify``, while a plain ``read_verilog`` skips the specify block.

Results
'''''''

The figures below are taken at 0.1 ns and 0.006 pF, and the constraints at 0.1 ns on both pins. The udslice_col_sense figures are interpolated in the committed ``lib/udslice_tt.lib`` and ``lib/udslice_ss.lib`` (``make models`` on the netlist of ``signoff extract``), and the sg13g2_dlhq_1 figures in the kit's typical (1.20 V, 25 C) and slow (1.08 V, 125 C) Liberty, whose constraint index has 0.0186 and 0.516 ns around that point. udslice_col_sense has 14.75 um2 of area against 30.84 um2 for sg13g2_dlhq_1.

.. list-table::
   :header-rows: 1

   * - Figure
     - udslice_col_sense tt
     - sg13g2_dlhq_1 tt
     - udslice_col_sense ss
     - sg13g2_dlhq_1 ss
   * - enable to Q rise
     - 253.1 ps
     - 200.1 ps
     - 403.8 ps
     - 297.9 ps
   * - enable to Q fall
     - 279.2 ps
     - 208.5 ps
     - 437.1 ps
     - 314.2 ps
   * - setup, data rising
     - 138.0 ps
     - 118.3 ps
     - 187.5 ps
     - 179.8 ps
   * - setup, data falling
     - 112.0 ps
     - 44.7 ps
     - 191.4 ps
     - 74.2 ps
   * - hold, data rising
     - -127.6 ps
     - -108.6 ps
     - -175.8 ps
     - -164.7 ps
   * - hold, data falling
     - -95.1 ps
     - -35.6 ps
     - -157.6 ps
     - -60.2 ps
   * - least high pulse of the enable
     - 138.0 ps
     - 206.1 ps
     - 229.2 ps
     - 240.9 ps
   * - PCH_N to RBL rise
     - 98.8 ps
     -
     - 132.2 ps
     -

The table below gives Q's edge from SAE at 0.174 ns and 23.4 fF, interpolated in the Liberty of each corner (``make models``). Both transitions lie within those of sg13g2_dlhq_1, while the delays are 1.18 to 1.26 times longer, because SAE reaches Q through the input stage and three inverters (xn, qi, q2 and Q).

.. list-table::
   :header-rows: 1

   * - SAE to Q
     - udslice_col_sense tt
     - sg13g2_dlhq_1 tt
     - udslice_col_sense ss
     - sg13g2_dlhq_1 ss
   * - rise delay
     - 322.9 ps
     - 272.6 ps
     - 504.1 ps
     - 406.6 ps
   * - fall delay
     - 332.7 ps
     - 273.6 ps
     - 520.7 ps
     - 414.2 ps
   * - rise transition
     - 100.7 ps (0.98 times)
     - 102.8 ps
     - 156.5 ps (0.98 times)
     - 159.0 ps
   * - fall transition
     - 68.8 ps (0.88 times)
     - 78.5 ps
     - 112.4 ps (0.87 times)
     - 129.2 ps

``tests/test_latch.py`` simulates the setup of RBL rising at 0.1 ns on both pins again, apart from the characteriser's decks, on the netlist of ``signoff extract``. At tt the latch loads the new level with the table's 138.0 ps and keeps the old one with 96.6 ps, 70% of it.

Macro
-----

The tiler places the slices into a macro of R rows by C bit columns and routes its periphery with the channel router. You build a macro with

.. code-block:: console

   .venv/bin/python -m udslice macro --rows 4 --cols 8 --out build/macro

``make views`` builds the default 4 by 8 macro and a 3 by 9 macro beside the slices, and ``make macro ROWS=16 COLS=32`` builds another size. R and C are whole numbers from 1 to 64. Any other value stops the tiler with a message that names it. The macro is named ``udslice_macro_RxC``.

.. list-table::
   :header-rows: 1

   * - File under the output folder
     - Contents
   * - ``udslice_macro_RxC.gds``
     - the layout, with one cell for each slice (udslice_puf_bit and the others) placed by reference
   * - ``udslice_macro_RxC.cdl``
     - the schematic, written from the array description (the slice netlists and the net on each port of each instance), never from the layout
   * - ``udslice_macro_RxC.lef``
     - the block abstract (CLASS BLOCK)
   * - ``channels/*.gds``
     - each routed channel on its own, as the router's comparison read it

None of them is committed.

Floorplan
~~~~~~~~~

From the bottom up, the macro holds the bottom channel, a guard_tap ring row, the col_sense row, the R bit rows and a guard_tap ring row at the top. The bottom ring row is flipped (FS), and the orientation alternates from there, so the sense row is N, bit row 0 is FS, and every pair of rows shares a rail. Every row starts and ends with end_cap. A bit row holds row_drv, a guard_tap, the C puf_bit with a guard_tap after every eighth, and a guard_tap. The sense row holds eight guard_tap under row_drv and its tap, and col_sense under each puf_bit. The ring rows hold guard_tap only. The channel beside the rows is on the left, and the supply column on the right.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - left channel
     - one grid step for each track and one more, and at least two: 1.92 um with 3 tracks from three rows up, 1.44 um for two rows, where RD runs straight, and 0.96 um for one row, where every net does
   * - rows
     - 3.84 C + 0.96 (floor((C - 1) / 8) + 11) um wide, from end_cap to end_cap
   * - supply column
     - 3.36 um
   * - bottom channel
     - 0.96 um (two grid steps)
   * - height
     - 0.96 + 3.84 (R + 3) + 0.48 um, the last 0.48 um for the outer half of the top rail

From three rows up, the width is therefore 15.84 + 3.84 C + 0.96 floor((C - 1) / 8) um, and the height is 12.96 + 3.84 R um for any R.

.. list-table:: Size and area per bit (``make bench-macro``), against the same number of sg13g2_dlhq_1 at 30.84 um2 each
   :header-rows: 1

   * - Size
     - Width by height (um)
     - Area (um2)
     - Area per bit (um2)
     - Against sg13g2_dlhq_1
   * - 4 by 8
     - 46.56 by 28.32
     - 1318.6
     - 41.21
     - 1.34 times
   * - 16 by 32
     - 141.60 by 74.40
     - 10535
     - 20.58
     - 0.67 times
   * - 64 by 38
     - 165.60 by 258.72
     - 42844
     - 17.62
     - 0.57 times

The periphery is a fixed cost, so the area per bit falls with size. The floorplan leaves room for the TRNG row of the core release. That row stands between the last bit row and the top ring, whose guard_tap cells leave Metal2 free for its EQ and TRIM lines to a second channel above.

A row's RWL is driven by one row_drv, whose Liberty allows 0.13 pF (``max_capacitance``). Before it writes a macro's views, the tiler adds up each row's RWL load and stops with an error that names the load, the limit and the widest row that row_drv can drive. A column loads RWL with puf_bit's RWL pin capacitance from the committed Liberty, the greater of tt and ss (3.176 fF, which already holds the Metal3 segment inside puf_bit), and 0.2 fF of wire beyond it (``RWL_WIRE`` in ``udslice/macro.py``). The extracted 4 by 8 macro gives 21.42 to 21.49 fF of wire on each row's RWL, at most 1.44 fF more than eight puf_bit cells alone (2.506 fF each), so at most 0.18 fF a column for the taps and row_drv's stub. ``tests/test_macro.py`` reads both figures again from the extracted netlists. The widest row is therefore 38 columns (128.3 fF), and 39 columns (131.7 fF) are refused. The tiler still plans wider macros, up to 64 columns, but writes no views of them until row_drv in drive 2 (udslice_row_drv_2), which is on the pending list, is drawn. The row's PRE_N and EVAL lines carry less (2.75 and 2.32 fF of pin capacitance a column at tt).

Connections
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Net
     - How it runs
   * - PRE_N_R, EVAL_R, RWL of each row
     - Metal3 row lines. The tiler joins row_drv's output stubs, which stop 0.24 um short of its right side, across the guard_tap to the first puf_bit, and bridges every inner guard_tap.
   * - RBL of each column
     - puf_bit's Metal2 column line, joined by abutment from row to row and into col_sense's RBL pin
   * - SEL, PRE, EVAL, RD
     - the left channel to each row_drv, on Metal3 through the left end_cap to a Via2 on the input pin
   * - PCH_N, SAE
     - the left channel to the sense row's RWL and EVAL tracks, which the tiler carries on Metal3 across the guard_tap under row_drv and bridges across every inner guard_tap
   * - Q of each column
     - Metal2 from col_sense's Q pin down through the bottom ring row into the bottom channel
   * - VDD, VSS, VDDQ
     - rails and straps run across every row. The tiler carries them into the supply column and joins them to one Metal4 stripe each, and joins every VDDQ strap a second time on a Metal4 line over the left end caps.

row_drv's inputs are Metal2 pins between its own Metal3 stubs, so the tiler reaches each at a Metal3 level where row_drv leaves Metal3 free left of the pin, and extends the pin's Metal2 to that level where needed. Levels are in an N row's own y, and a flipped row takes them mirrored.

.. list-table::
   :header-rows: 1

   * - Input
     - Level
     - Reason
   * - PRE
     - 0.96 um
     - the EVAL track, which row_drv uses only right of x = 2.45 um
   * - EVAL
     - 2.88 um
     - the RWL track, which row_drv uses only right of x = 4.49 um
   * - SEL
     - 3.36 um, with SEL's Metal2 extended up to 3.505 um
     - between the RWL track and the VDD edge
   * - RD
     - 0 um, with RD's Metal2 extended down to -0.145 um
     - the VSS edge, where the flipped neighbour's RD branch lies on the same net

The tiler checks every branch against row_drv's own metal, the strap, the other branches and the branches of both flipped neighbours, and stops with the two shapes named if any comes within Mn.b.

The left channel is a router case turned on its side. Its columns run along the macro's y, its tracks are Metal2 and its pins are Metal3. Its pins on the rows' side are the branches above, and those on the macro's left edge are the macro pins. Each SEL pin is level with its own branch, so SEL runs straight across. PRE, EVAL and RD have their pins level with row 0's branches and take one track each, and PCH_N and SAE are level with their tracks. The bottom channel joins each Q straight down to its pin. The tiler writes each channel's GDS, joins it again with klayout.db and compares it with its case, and it stops on a miss or a problem, naming the nets.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Place
   * - SEL[R-1:0]
     - input
     - Metal3
     - left edge, level with the row's SEL branch
   * - PRE, EVAL, RD
     - input
     - Metal3
     - left edge, level with row 0's branches
   * - PCH_N, SAE
     - input
     - Metal3
     - left edge, level with the sense row's RWL and EVAL tracks
   * - Q[C-1:0]
     - output
     - Metal2
     - bottom edge, under col_sense's Q pin of the column
   * - VDD, VSS, VDDQ
     - supply
     - Metal4
     - stripes 0.72 um wide in the supply column, VSS nearest the rows, over the whole height of the rows

Signal pins are 0.20 um squares at the edge. The LEF obstructs Metal1 over the whole macro, Metal2 and Metal3 beyond the depth of the pins, and Metal4 and Metal5 over everything but the supply column. The block's grid therefore reaches VDD, VSS and VDDQ with Metal5 straps across the supply column, each dropping Via4 onto its own stripe. TopMetal1 and TopMetal2 are free over the whole macro. VDDQ is always a pin of its own.

Operation
~~~~~~~~~

You operate the macro one row at a time, in this order:

1. Raise the row's SEL and PRE.
2. Lower PRE once it has been high for the least precharge width below.
3. Raise EVAL.
4. Raise PCH_N, and then RD and SAE together.
5. Lower SAE at the end of the read window.
6. Lower RD, EVAL, SEL and PCH_N.

Hold PRE high for at least the delay plus the transition of PRE_N_R's fall that the row_drv Liberty gives at the row's PRE_N load. At ss, the 38 columns of the widest row load PRE_N_R with 103 fF of pin capacitance, where the Liberty gives 831 ps of delay at a PRE slew of 0.1 ns and 1021 ps of transition, so PRE must stay high for 1.85 ns. A precharge of 1.0 ns, or one that ends when PRE_N_R reaches 20% (the delay plus half the transition), fails to reset the widest row at ss.

Read each row while it stays selected after its evaluation. EVAL_R falls with SEL and opens the foot switch of the latch, so a deselected row holds its bits only dynamically.

The read window runs from the rise of RD and SAE to the fall of SAE. The read benches use 1.0 ns, which is shown only for their columns of four and three rows. RBL discharges more slowly in a taller column, and a window of 1.0 ns, with SAE falling 1.0 ns after RD rises at the input of row_drv, reads a stored 1 wrongly in a column of 8 rows at ss and of 32 rows at tt. No read window is given for other heights until the macro's port Liberty is built.

Sign-off and read bench
~~~~~~~~~~~~~~~~~~~~~~~

The default macro and a 3 by 9 macro are cells of ``signoff/udslice.toml`` with ``row = false``, so signoff's drc, lvs, pex, lef and original checks judge them. The 3 by 9 macro has an odd number of rows, so its top ring row is N, and a guard_tap inside its bit field, which the 4 by 8 macro lacks. In the CI run of ``signoff run`` at this change, lvs matched 520 devices and 20 ports of the 4 by 8 macro and 462 devices and 20 ports of the 3 by 9, and pex found 376.4 fF and 333.0 fF of wiring capacitance. signoff does not judge the following on a macro:

* its logic and Liberty arcs, because its bits come from mismatch. The benches ``macro_read`` and ``macro_read_3x9`` stand in.
* Liberty and Verilog views, which the macro does not have yet.
* the abutment of the macro with anything, or how the block's router reaches its pins.
* antennas, density, and whether a signal lies on a rail band or the strap track. The project's rail check covers the rail bands and the strap track.

The benches ``benches/macro_read.sp`` and ``benches/macro_read_3x9.sp`` are written by ``udslice/bench/macro_bench.py`` (``make macro-bench``) and run on the macro's extracted netlist at tt and ss. Every puf_bit starts from a known value (``.ic`` on Q and QB, a pattern in which every row and every column holds both values). Row 0 is then precharged and evaluated, and EVAL stays high. Each row in turn is selected and read (PCH_N high, RD and SAE high, SAE falls, RD falls). Q of each col_sense is compared with QB of the bit read, because the read port pulls RBL low when Q of puf_bit is 1. The phase sources are ideal, at the corner's vdd, with 50 ps edges.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss
   * - macro_read
     - macro_read.read_errors, bits whose col_sense Q differs from the bit's QB
     - at most 0
     - 0
     - 0
   * - macro_disturb
     - macro_read.disturbed, bits of rows 1 to 3 that no longer hold their stored value when read
     - at most 0
     - 0
     - 0
   * - macro_read_3x9
     - macro_read_3x9.read_errors, as macro_read on the 3 by 9 macro
     - at most 0
     - 0
     - 0
   * - macro_disturb_3x9
     - macro_read_3x9.disturbed, as macro_disturb on rows 1 and 2 of the 3 by 9 macro
     - at most 0
     - 0
     - 0

The figures are from the CI run of ``signoff run`` at this change. Without mismatch, the evaluated row 0 of the 4 by 8 macro read one 1 and seven 0 at tt (figure ones_row0 of ``signoff sim signoff/udslice.toml macro_read --corner tt``), so a read of evaluated bits alone would not show a column stuck at one level, and the other rows are read from known bits. ``tests/test_macro.py`` runs the bench on a stand-in for the macro whose bits and Q outputs are sources. It requires the bench to count each planted wrong Q and each bit turned from its stored value.

Rail check
~~~~~~~~~~

No signal may run on or enter a rail band or the strap track. You check every built slice and the macro with ``make rails`` (``python -m udslice rails``). It flattens the GDS, joins Metal1 to Metal4 through their vias with klayout.db, and names each net by its labels. A net is a supply net when all its labels are VDD, VSS or VDDQ. Every other net, labelled or not, is a signal net. The check reports each Metal1 of a signal net inside a rail band (0.48 um wide, on each row edge) and each Metal3 of a signal net on the strap track (0.48 um wide, at y = 1.92 um in each row), with the net, the band and the place. A signal shorted to a rail is placed at its drawn shapes that join the band, not at the whole rail. A missing or unreadable GDS, a GDS with other than one top cell, an empty row list or a row with no Metal1 rail stops the check.

The check cannot see a net with no signal label that is shorted to a supply, because the merged net carries supply labels only. A missing strap or a gap in a rail passes it, and signoff's lef check finds the former.

Faults
~~~~~~

``tests/faults/rwl_on_vddq.patch`` changes the tiler only. Row 1's RWL join over the guard_tap after row_drv gets a Metal3 drop onto the VDDQ strap, while the array description, and so the CDL, is unchanged. signoff's lvs check must fail on the macro, and the rail check reports the drop as RWL on the strap track.

Primitives
----------

The primitives take the parameter names of the ihp-gdsfactory cells of the same name, and each is compared with the ihp-gdsfactory cell of equal parameters (section "Comparison with the peer"). Every transistor is a 1.2 V lv device (sg13_lv_nmos, sg13_lv_pmos).

.. list-table::
   :header-rows: 1

   * - Primitive
     - Parameters
     - Least values
   * - nmos, pmos
     - width (total, um), length (um, default 0.13), nf, m
     - length 0.13 um (Gat.a1, Gat.a2); width / nf at least 0.30 um, the Activ that holds a contact (Cnt.a, Cnt.c); nf and m whole and at least 1
   * - ptap1, ntap1
     - width (along y, with the rows), length (along x, with the cols), rows, cols
     - 0.30 um each way, and rows by cols contacts at Cnt.b (Cnt.b1 above 4 by 4) must fit with Cnt.c
   * - rsil
     - width (along x), length (along y, the current's direction)
     - width 0.50 um (Rsil.a), length 0.50 um (Rsil.f)
   * - cmim
     - width (along y) and length (along x) of the top plate on TopMetal1
     - 1.64 um each way (TM1.a); the MIM at most 5625 um2 (MIM.g)
   * - via_array
     - via_type (Via1, Via2, Via3, Via4, TopVia1, TopVia2), columns, rows
     - columns and rows whole and at least 1; cut size and space from V1, Vn, TV1 and TV2 rules

Every size is on the 5 nm drawing grid. A bad value stops the generator with a message that names the parameter, the value and the rule.

The transistors draw m copies of their nf fingers in one diffusion, so the layout holds every device that the schematic's m counts. The ihp-gdsfactory cells give m to the netlist only.

rsil
~~~~

The body is drawn on PolyRes and RES, width by length. A GatPoly head of Rsil.b + Cnt.a + Cnt.d (0.35 um) at each end holds a row of square contacts Rsil.b clear of the RES edge, as many as fit at Cnt.b with Cnt.d to the sides, under a Metal1 strip that keeps M1.c1 at its ends and M1.d of area. EXTBlock encloses the body and both heads by Rsil.e. The kit's LVS deck extracts an ``rsil`` of w = width and l = length, whose terminals are the two heads.

cmim
~~~~

The top plate is length by width on TopMetal1. The MIM reaches MIM.d (0.36 um) beyond the plate on every side, so that every Vmim in the plate keeps MIM.d, and Metal5 reaches MIM.c (0.60 um) beyond the MIM. Vmim cuts of TV1.a stand TV1.b apart, TV1.d inside the plate's edge. The kit's LVS deck measures the MIM, so a cmim of width W and length L extracts as a ``cap_cmim`` of w = L + 0.72 um (along x), l = W + 0.72 um, A = wl and P = 2(w + l). These are the conventions of the ihp-gdsfactory 2.0.1 cell, whose width and length are the top plate's. The "IHP SG13G2 GDSFactory cell reference" (section "cmim") shows cmim as a fixed cell, but the installed 2.0.1 takes width and length, and the comparison passes both.

Comparison with the peer
------------------------

The request holds each primitive to the ihp-gdsfactory cell of equal parameters (the peer): extracted by the kit's KLayout LVS deck, both must give the same device, W and L, while the XOR of their geometry is not empty. You run the comparison with

.. code-block:: console

   make peer

which installs ihp-gdsfactory 2.0.1 in its own Python 3.12 environment (``.venv-peer``, with uv and ``--no-deps``) on first use, runs ``python -m udslice peer`` and writes ``reports/peer.md``. The peer is used for this comparison and nothing else. The command exits 1 when a case fails, and stops with a message when the peer is missing, a deck fails or its report cannot be read.

The cases are in ``tests/cases/peer/cases.toml``. Every case has rows unequal to cols and width unequal to length, so that a swap in either cell cannot pass, and the nmos and pmos cases include nf and m above 1. For each case the check draws the own primitive and the peer cell, flattens each into a cell of the case's name, and adds a tie text (``sub!`` for ptap1, ``well`` for ntap1) at the middle of the Activ, with a Substrate marker over the ptap1, to both copies, because the deck extracts a tie only where they mark it. Both layouts are extracted by the kit's ``run_lvs.py`` in deep mode (``--net_only``), so that each case is a subcircuit of its own.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Compared
   * - nmos, pmos
     - the model, the number of devices, and the W and L of each
   * - ptap1, ntap1
     - the device, its A and P, the Activ's size along x and y, and the contacts' columns, rows and pitch
   * - rsil
     - the device, w and l. The peer takes dx for width and dy for length.
   * - cmim
     - the device, w, l, A and P
   * - via_array
     - the cut layer, the cut count along x and y, and the cut pitch, because a via array yields no device

Lengths must agree within 0.0005 um, half the 1 nm database unit, and areas within 0.0005 um2. The XOR is taken over every drawing layer (datatype 0) but the added TEXT and Substrate, with both copies aligned at the lower left corner of the device's body (Activ, RES, MIM or the cuts). Two cases must differ: ``ptap1_swapped`` draws the own tie with rows and cols swapped and must be caught by the contact grid, and ``via_wrong_layer`` draws the own array on Via2 and must be caught by the cut layer. A case that differs for a reason found in the peer is a listed miss, a row ``request:peer:CASE`` with its reason on the pending list. A listed miss that passes fails the check, so that its row is removed.

The same run passes every rsil and cmim case through the kit's DRC deck (``run_drc.py`` with density off, as for a cell), and any error fails the check.

The results below are those of the ``peer`` step of ``.ci/run`` on a clean clone at commit e5c1967 on 2 cores, which took 44 s, and ``reports/peer.md`` holds the same table in full. Of 24 cases, 12 give the same device, W and L as the peer, both cases that must differ are caught, and 10 are listed misses for these reasons, found in the peer:

.. list-table::
   :header-rows: 1

   * - Cases
     - Reason
   * - nmos_m2, nmos_nf3_m2, pmos_m3
     - The peer draws one device of nf fingers whatever m is, so the own cell holds m times its devices.
   * - ptap1_r5c6
     - The peer keeps Cnt.b (0.18 um) between contacts in an array of more than 4 by 4, where Cnt.b1 asks 0.20 um, so its pitch is 0.34 um against 0.36 um.
   * - ntap1_r3c2, ntap1_r2c4
     - The peer draws nSD:drawing over its ntap1, which the deck excludes from ntap1, so it yields no device. "SG13G2 Layout Rules" (section 6.4, note 1 to Rhi.b) permits nSD:drawing only within Rhigh resistors.
   * - via1_c3r2, via3_c1r4, topvia1_c2r3, topvia2_c2r1
     - The peer draws 0.26 um Via1 to Via4 cuts at a 0.36 um pitch (V1.a and Vn.a ask 0.19 um, V1.b and Vn.b 0.22 um of space), TopVia1 at a pitch equal to its size, and TopVia2 1.06 um apart from centre to centre, so every pitch differs from the own.

The kit's DRC deck reports no error on the six rsil and cmim cases.

Specification limits
--------------------

The limits below are locked in ``signoff/udslice.limits.toml``. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C, wcs resistance and capacitance).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - puf_bias
     - puf_bias.ones, mean over 200 mismatch samples
     - 0.40 to 0.60
     - tt
   * - trng_off
     - trng_off.deterministic, noise off
     - at least 1
     - tt, ss
   * - trng_on_random
     - trng_on.deterministic, every one of 30 mismatch samples
     - at most 0
     - tt
   * - trng_on_bias
     - trng_on.ones, every one of 30 mismatch samples
     - 0.40 to 0.60
     - tt
   * - tamper_ok
     - tamper.mesh_ok
     - at least 1
     - tt, ss
   * - droop_ratio, peak_ratio
     - droop.droop_ratio, droop.peak_ratio
     - at most 1.0 (0.5 as a stretch goal)
     - tt, ss

The project adds one row of its own in ``signoff/udslice.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - puf_split
     - puf_bias.t_split_ns, every one of 200 mismatch samples
     - at most 1.0 ns
     - tt, ss

Rules for parts not yet built
-----------------------------

The second review of the plan set the following rules. Each part is on the pending list until it is built and meets its rule.

trng_bit
   trng_bit is a wider cell outside the bit pitch, with its own TRIM lines and stored code. Its trim covers at least +-100 mV in steps of at most 0.5 mV, which the floorplan must allow for before the tiler is written.

Droop bench
   The udslice sequence also runs TRNG generation with its trim loop and mesh pattern edges, overlapped wherever the glue logic allows, and droop and peak are the worst over the whole sequence.

Macro Liberty
   The one-column netlist carries the extracted wire and gate loads of the other C - 1 columns on every row and control line. The second simulation runs on the full macro netlist.

Flip rate
   A bench reads each mismatch sample again with noise, with the same mismatch at both corners. The datasheet gives the flip rate, and a limit on it is enforced by the project's check.

TRNG dependence
   The determinism flag is also set when earlier bits predict the next beyond a stated limit, and the min-entropy estimate is computed from those conditional probabilities.

col_mux
   col_mux has a PCH_N port and a precharge PMOS on each of A and B. A macro read test with known, differing bits in both columns and successive rows checks it.
