udslice specification
=====================

udslice draws a macro of physically unclonable bits, random bits and a tamper mesh for IHP SG13G2 from slices of one fixed pitch. Every slice is a row cell on the site ``udslice_site`` (defined in ``lef/udslice_site.lef``), so that slices abut in any order and rows flip about their shared rails. This page holds the only copy of every number of the pitch, the slices and the primitives. Rule names are those of "SG13G2 Layout Rules" (Rev. 0.4), and each value comes from the project's rule table (``udslice/rules.py``), which a test compares with the kit's own DRC deck settings.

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
     - as planned
   * - VDDQ strap
     - Metal3, 0.48 um wide, centred at y = 1.92 um, in every slice
     - every slice, guard_tap and end_cap included, carries the strap edge to edge as a VDDQ pin (see below)
   * - Row lines PRE_N, EVAL and RWL
     - Metal3, 0.24 um wide, at y = 0.48, 0.96 and 2.88 um
     - 0.24 um leaves Mn.b between PRE_N and EVAL and Mn.e to the strap
   * - Column line RBL
     - Metal2, 0.24 um wide, at x = 1.92 um
     - as planned
   * - Tamper mesh
     - Metal4 at x = 0.96 and 2.88 um, Metal5 at y = 0.96 and 2.88 um, 0.24 um wide
     - as planned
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

   * - Slice
     - LEF class
     - Size (um)
     - Area (um2)
     - Ports
   * - guard_tap
     - CORE WELLTAP
     - 0.96 by 3.84
     - 3.69
     - VDD VSS VDDQ
   * - end_cap
     - ENDCAP PRE
     - 0.96 by 3.84
     - 3.69
     - VDD VSS VDDQ
   * - row_drv
     - CORE
     - 6.72 by 3.84
     - 25.80
     - VDD VSS VDDQ SEL PRE EVAL RD PRE_N_R EVAL_R RWL
   * - puf_bit
     - CORE
     - 3.84 by 3.84
     - 14.75
     - VDD VSS VDDQ PRE_N EVAL RWL RBL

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
     - output
     - Metal2, column line at x = 1.92 um, bottom to top edge
     - pulled low while RWL is high and Q is 1, precharged by col_sense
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

Besides the locked row puf_bias, the project has its own row ``puf_split`` in ``signoff/udslice.toml``: at tt and ss, every one of 200 mismatch samples must split within 1.0 ns, well before the bench reads the bit 1.275 ns after EVAL. It also gives signoff's logic check a binding row at a typical and a slow corner for the bench that stands in for puf_bit's logic.

The fault ``tests/faults/puf_wide_inverter.patch`` widens inverter_q to 0.45 um in the sizing table. Its layout still passes the kit's DRC, because the latch row has room for a 0.45 um NMOS under y = 1.61 um.

``make puf-study`` measures the extracted cell without mismatch and writes ``reports/puf_bit.md``. It finds the built-in offset by sweeping a source in series with N1's gate, and the idle and power-up currents of one bit driven by one row_drv, each with its own supply sources.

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
   * - Power-up with VDD first, peak current per bit at ss
     - 9.05 nA from VDDQ, 2.45 nA from VDD
     - ``make puf-study``
   * - Area
     - 14.75 um2, 0.48 times sg13g2_dlhq_1 (30.84 um2)
     - ``signoff run``, lvs check

With VDDQ first, the PMOS sources on VDDQ forward-bias their junctions to the VDD well, and the current is limited only by the supplies (37.7 mA a bit at ss in the study, with ideal sources). VDD must rise first.

Liberty and Verilog
-------------------

The Liberty files ``lib/udslice_tt.lib`` and ``lib/udslice_ss.lib`` come from the project's characteriser, which runs ngspice on the netlist that ``signoff extract`` writes for each cell (Magic's extraction with wiring capacitance), with the kit's models at the corners of the limits file. ``make models`` builds both under ``build/lib`` and the Verilog models under ``build/verilog``. ``make commit-models`` copies them to ``lib/`` and ``verilog/``, and signoff's rebuilt check requires the committed files to equal the rebuilt ones within 1% or 0.5 ps.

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

puf_bit has no logic function. Its Liberty entry has pins with their capacitance and no arc, and the idle leakage from VDD and VDDQ with PRE_N high, EVAL and RWL low and RBL held at vdd. Each input capacitance is the charge of that input's own source over a 0.1 ns edge, with the other pins idle; rise and fall are apart. The transient's step is at most 20 ps. At tt every charge lies within 0.12% of a run with a 1 ps step (``test_step_against_fine_step`` in ``tests/test_bit_figures.py``). Its Verilog module has ports with their directions and drives nothing.

The Verilog model of a logic cell has the Liberty function of each output and a specify block. Each path delay is the greatest ``cell_rise`` and ``cell_fall`` over the arc's side states at slew index 3 and load index 3 (0.1 ns, 0.006 pF). guard_tap and end_cap have modules with supply ports only, and enter Liberty with their area alone.

The grid was chosen with ``make between``, which simulates the midpoint of every grid cell and compares it with the table interpolated bilinearly. The result is in ``reports/between_tt.md`` and ``reports/between_ss.md``.

.. list-table:: Worst error between grid points, row_drv (``make between`` on the Liberty of commit c0570b5, every side state simulated at 49 midpoints)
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

At tt, 0.1 ns input slew and 0.006 pF load, row_drv compares with the kit's cells of nearest drive as follows. The row_drv figures are from ``lib/udslice_tt.lib`` of commit c0570b5 and the kit's from its own typical Liberty at 1.20 V and 25 C, both interpolated at that point.

.. list-table::
   :header-rows: 1

   * - Figure
     - row_drv, RD to RWL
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

Primitives
----------

The primitives take the parameter names of the ihp-gdsfactory cells of the same name. Every transistor is a 1.2 V lv device (sg13_lv_nmos, sg13_lv_pmos).

.. list-table::
   :header-rows: 1

   * - Primitive
     - Parameters
     - Least values
   * - nmos, pmos
     - width (total, um), length (um, default 0.13), nf, m
     - length 0.13 um (Gat.a1, Gat.a2); width / nf at least 0.30 um, the Activ that holds a contact (Cnt.a, Cnt.c); nf and m whole and at least 1
   * - ptap1, ntap1
     - width (along x), length (along y), rows, cols
     - 0.30 um each way, and rows by cols contacts at Cnt.b (Cnt.b1 above 4 by 4) must fit with Cnt.c
   * - via_array
     - via_type (Via1, Via2, Via3, Via4, TopVia1, TopVia2), columns, rows
     - columns and rows whole and at least 1; cut size and space from V1, Vn, TV1 and TV2 rules

Every size is on the 5 nm drawing grid. A bad value stops the generator with a message that names the parameter, the value and the rule.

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
