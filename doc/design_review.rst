Design review
=============

The plan was reviewed twice before layout. The first review worked concrete cases through the plan with small schematic simulations. The second worked them from the plan and the specification alone, with no simulation. Every case below is kept with its fix and with the test or run that covers it. For a case on a part that is not built, you find the open item on ``signoff/pending`` under the key given, and the rule that the case sets in the udslice specification, section "Rules for parts not yet built".

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A read stack on Q alone loads Q more than QB, so Q falls more slowly during evaluation and wins. The balance point moved to +50 to +90 mV against a mismatch sigma of 20 to 30 mV, and 20 of 20 mismatch samples resolved alike, so puf_bias would fail on a clean puf_bit and the widened-inverter fault could never turn a pass into a fail.
     - high
     - A dummy read stack of the same size on QB, drain tied off, and a layout mirror-symmetric about the slice's vertical centre line, RWL and RBL coupling included. trng_bit takes the same fix.
     - spec row puf_bias and the fault puf_wide_inverter, both in the CI run of signoff. Measured on the extracted udslice_puf_bit: 0.535 ones over 200 mismatch samples at tt, 0.07 with the fault, and a built-in offset of -0.514 mV on N1's gate at tt (``make puf-study``). The layout is mirror-symmetric except at the crossing of Q and QB, the RBL via and the EVAL via stack (the specification, section "puf_bit").
   * - 2
     - Precharging every row at once set the peak current: 1.70 mA at 4 by 8 during precharge against 0.16 to 0.24 mA per row evaluation, with 56 mV of VDDQ droop.
     - high
     - row_drv gates PRE with SEL into PRE_N_R, so each row is precharged just before its own evaluation.
     - row_drv, LVS clean in the CI run of signoff. Its function (PRE_N_R is ``!(SEL & PRE)``, EVAL_R ``SEL & EVAL`` and RWL ``SEL & RD``) is judged by signoff's logic check, which compares what the transistors of udslice_row_drv do in ngspice with its Verilog model and Liberty function. signoff's liberty and arcs checks judge its Liberty in ``lib/udslice_tt.lib`` and ``lib/udslice_ss.lib``. None of these checks has a row on the pending list. ``tests/test_logic.py`` evaluates the parser that writes the functions into both views on ``!(SEL & PRE)`` and ``SEL & EVAL`` over every input state. ``tests/test_models.py`` simulates the extracted cell again at tt and compares it with the committed Liberty in delay, transition, energy, pin capacitance and leakage, for PRE to PRE_N_R and RD to RWL with SEL high. The spec row peak_ratio is pending with the droop bench (``udslice:spec:peak_ratio``). The macro's read bench precharges and evaluates row 0 alone, and its row macro_disturb finds no bit of rows 1 to 3 changed at tt and ss in the CI run of signoff.
   * - 3
     - A droop figure taken on VDD only passes by construction, because the bit cells draw from VDDQ and return on VSS while the reference latch array draws everything from VDD.
     - high
     - droop_ratio is the worst droop over VDD, VDDQ and VSS, and peak_ratio uses the summed supply current at the die.
     - spec rows droop_ratio and peak_ratio, and the post-processing tests with unequal droops in both orders. Pending: droop bench (``udslice:spec:droop_ratio``, ``request:check:post``).
   * - 4
     - trng_on_bias had no mismatch samples, while the latch offset (20 to 30 mV sigma) dwarfs its kT/C noise (about 1.4 mV). trnoise ignores signoff's seed, and trng_off passes for any design.
     - high
     - Noise from trrandom at sqrt(kT/C) of the extracted node, 30 mismatch samples at tt, an offset trim set by a bias-tracking loop, 1024 bits a run, and the row trng_on_random.
     - spec rows trng_off, trng_on_random and trng_on_bias. Pending: trng_bit (``udslice:spec:trng_*``, ``request:cell:trng_bit``).
   * - 5
     - 1 nH with 1 pF and 0.1 ohm rings at 5.03 GHz and decays in 20 ns, so a droop figure follows the sequencer's spacing, and udslice had twice the reference's pad capacitance.
     - medium
     - One stated sequence for both arrays with events 60 ns apart, and 1 pF on each supply net of each array.
     - the droop bench and one comparison of its ring with the hand calculation. Pending: droop bench (``udslice:spec:droop_ratio``).
   * - 6
     - With PRE_N driven only to VDD and VDDQ 0.5 V above VDD at ss and 125 C, every bit drew 3.7 uA, and at power-up with VDDQ first every precharge PMOS was on.
     - medium
     - VDDQ never exceeds VDD, VDD rises first, the PRE_N_R stage of row_drv runs from VDDQ, and the rsil link from VDD exists only when VDDQ is internal. The plan later dropped the rsil link, and VDDQ is always a macro pin.
     - row_drv's PRE_N_R pull-ups have their sources on VDDQ and bodies on VDD, which signoff's lvs check matches in the CI run and a netlist test asserts. With VDDQ equal to VDD, an idle bit draws 32.7 pA from VDDQ and 1.51 pA from VDD at ss and 125 C, and at power-up with VDD first its VDDQ current peaks at 9.05 nA (``make puf-study``). With VDDQ first, the PMOS junctions to the VDD well are forward-biased and only the supplies limit the current.
   * - 7
     - The kit's LVS deck extracts a tap only where a tie text marks it and a via array yields no device, so the peer comparison compared empty lists and would pass a swapped or wrong-layer cell.
     - medium
     - Tie text and substrate marker on both copies, via arrays compared by cut layer, count and pitch, the rsil mapping stated, and rows unequal to cols in every case.
     - ``make peer`` in CI, with ``ptap1_swapped`` caught by the contact grid and ``via_wrong_layer`` by the cut layer (the specification, section "Comparison with the peer"). Ten cases differ for reasons found in the peer and are listed misses (``request:peer:*``).
   * - 8
     - The CI budget on 2 cores came to 59 of 60 minutes and had no line for the macro's port Liberty.
     - medium
     - A line for the macro's ports on a one-column netlist, 45 minutes planned on 2 cores, and each step timed.
     - the CI log, which prints each step's time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A ones fraction of 0.40 to 0.60 needs a residual offset within about 0.35 mV, so a trim step of at most 0.7 mV. Covering +-3 sigma of a 20 to 30 mV offset then takes 170 to 257 steps, at least 8 TRIM lines, and a 3.84 um bit slice has room for no more than a few inner Metal2 tracks besides RBL.
     - high
     - trng_bit becomes a wider cell outside the bit pitch with its own TRIM lines and stored code, with a trim range of at least +-100 mV and a step of at most 0.5 mV.
     - Pending: trng_bit (``review:trng_trim``).
   * - 10
     - The droop bench runs one PUF read only, while TRNG generation and mesh pattern edges (over 1 pF of serpentine at 16 by 32) switch while the radio works, so all four supply rows can pass on a macro that is noisier in normal use.
     - high
     - The udslice sequence adds TRNG generation with its trim loop and mesh pattern edges, and droop and peak are the worst over the whole sequence.
     - Pending: droop bench (``review:droop_sequence``).
   * - 11
     - A one-column netlist gives RWL 3.84 um of wire and one bit, where C = 32 has about 123 um and 32 bits, and gives SAE and PCH_N one col_sense instead of C. The RD to SAE setup is then too short, and a stored 1 can be captured as 0 while timing passes.
     - high
     - The one-column netlist carries the wire and gate loads of the other C - 1 columns, and the second simulation runs on the full macro netlist.
     - Pending: macro Liberty (``review:macro_loads``).
   * - 12
     - puf_bias resolves each sample once without noise. With 25 mV sigma and 1.4 mV noise two reads of one bit differ with probability of about 2.5 %, so a 32-bit response reads the same twice only about 44 % of the time, and nothing reports it.
     - high
     - A bench that reads each mismatch sample again with noise and at both corners, a flip rate in the datasheet, and a limit on it that the project's check enforces.
     - Pending: the bench that reads each sample again with noise (``review:flip_rate``). puf_bit is drawn, and its bench puf_bias resolves each sample once without noise.
   * - 13
     - If the latch is not fully equalised, the last bit leaves a residue comparable to the noise, so the next bit repeats it with a probability of about 0.78. The ones fraction stays at 0.50 and the stream is not constant, so both TRNG rows pass at about 0.36 bit of min-entropy per bit.
     - high
     - The determinism flag is also set when earlier bits predict the next beyond a stated limit, and the min-entropy estimate uses those conditional probabilities.
     - Pending: trng_bit and the post-processing (``review:trng_dependence``).
   * - 14
     - With col_mux between the columns and col_sense, only col_sense can precharge, and a logic gate passes nothing back to A or B. After the first 1 is read, that column stays low, and no row of the specification reads a value through the macro.
     - high
     - col_mux gets a PCH_N port and a precharge PMOS on each of A and B, and a macro read test with known, differing bits in both columns and successive rows.
     - Pending: col_mux (``review:col_mux_precharge``). The macro's read bench reads known, differing bits from successive rows through col_sense (rows macro_read and macro_disturb in the CI run of signoff), with no col_mux to read through yet.

No case of the second review was simulated, because every part that it concerns is still to be built. The arithmetic of each case was recomputed (for example arccos(625/627)/pi = 0.025 and 0.975^32 = 0.44 in case 12, and Phi(1.1/1.4) = 0.78 in case 13) and agrees, so each case holds against the plan as written and stands as a rule for its part.

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - row_drv's inputs are Metal2 pins between its own Metal3 stubs, and the strap leaves no room for a Metal3 wire beside SEL or RD, so no Metal3 route from the side reaches SEL or RD at its pin.
     - high
     - The tiler reaches each input at a stated Metal3 level (PRE and EVAL on the free parts of the EVAL and RWL tracks, SEL at 3.36 um, RD on the VSS edge shared with the flipped row's RD) and extends SEL's and RD's Metal2 to it. It checks every branch against row_drv's metal, the strap and the branches of both flipped neighbours.
     - signoff's drc and lvs of the 4 by 8 macro in the CI run, and the branch tests in ``tests/test_macro.py`` with a level just past each spacing and one just clear of it.
   * - 16
     - Without mismatch, a row of puf_bit evaluates nearly alike (one 1 and seven 0 in row 0 of the 4 by 8 macro at tt), so a read test of evaluated bits would pass a col_sense whose Q is stuck at one level.
     - medium
     - The macro's read bench reads rows 1 to 3 from known bits set by ``.ic``, in a pattern in which every row and every column holds both values, besides the evaluated row 0.
     - rows macro_read and macro_disturb in the CI run of signoff, and the bench's test on a stand-in macro with planted wrong bits.
   * - 17
     - A row of more than 32 columns loads RWL with more than row_drv's max_capacitance of 0.13 pF, at about 3.9 fF a column, while the tiler draws up to 64 columns.
     - medium
     - row_drv in drive 2 (udslice_row_drv_2) for rows of more than 32 columns, with its Liberty load index and max_capacitance scaled by its drive.
     - Pending: row_drv in drive 2 (``request:cell:udslice_row_drv_2``).
   * - 18
     - col_sense held its level through Q, so its setup grew with Q's load far beyond the Liberty, which STA applies at every load.
     - high
     - Q from q2, outside a loop of two inverters.
     - ``tests/test_q_load.py``
   * - 19
     - With RBL slews of 0.01, 0.1 and 1.6 ns only, setup between them lay more than 5% above the tables, so STA could pass a failing read.
     - high
     - Six RBL slews, 0.01 to 1.6 ns.
     - ``tests/test_constraint_grid.py``, pending above SAE 0.1 ns.
   * - 20
     - Nothing gave the least PRE width, the read window for taller columns, or that deselected rows hold bits only dynamically.
     - high
     - The macro's section "Operation" states them, with PRE held for PRE_N_R's whole fall.
     - Pending: the macro's port Liberty (``request:macro:liberty``).
