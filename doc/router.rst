==============
Channel router
==============

The channel router connects the macro's periphery to its pins. It routes a channel that is given as data: a rectangle with pins on its top and bottom edges. Vertical wires are on Metal2 and horizontal ones on Metal3, with a Via2 wherever they meet, as in the kit's technology LEF. Every column and every track lies on the channel's grid, 0.48 um by default.

The router is a left-edge channel router with doglegs. It splits each net at its pin columns, so that a net of several pins can change track at any of its pins. The pins fix which net must lie above which: where net A has a pin on the top edge and net B one on the bottom edge of the same column, A's track must be above B's. Tracks are filled from the top down, each one with the pieces whose upper neighbours are already placed, taken from left to right. The router also fills them from the bottom up, in the same way, and keeps the fill with fewer misses, then fewer tracks. Where these constraints form a cycle, one piece of the cycle is split at a column that holds no pin, and the net changes track there. A cycle that has no such column left gives up the net of the cycle whose name sorts last.

A net that does not fit in the channel is a miss. When pieces are left over after the last track, the router gives up one net and fills the tracks again, until the rest fits. It gives up the net of widest span among those that wait for no other left-over net, because a net that waits may fit once the one that blocks it is gone. The router draws nothing of a missed net, not even its pin shapes, and names it in its output. It never drops a net silently.

Rules that set the spacing
--------------------------

Widths, spacings and enclosures come from the rule table (``udslice/rules.py``).

==========================================  ==========  ================================================
Quantity                                    Value       From
==========================================  ==========  ================================================
Wire width on Metal2 and Metal3             0.20 um     Mn.a, and Vn.a with Vn.c and Mn.c
Reach of a wire past its end via            0.145 um    half of Vn.a, with Vn.c1 and Mn.c1
Space between two nets                      0.21 um     Mn.b
Least grid                                  0.43 um     Mn.a and Mn.b, and Mn.d for a one-step wire
Steps between two nets' vias, one track     2           (2 x 0.145 + 0.21) / 0.48, rounded up
Steps between two nets' vias, one column    2           (2 x 0.24 + 0.21) / 0.48, rounded up
==========================================  ==========  ================================================

Two wire ends of different nets need 0.50 um between their via centres, which is more than one grid step. On the 0.48 um grid, this has two consequences that the channel density does not show:

* Two nets on one track need a free column between their ends.
* Where two nets have pins in one column, one on each edge, their tracks lie two steps apart, so each such constraint costs a track.

A Metal2 stub that is too short for the least area (Mn.d, 0.144 um2, which a 0.20 um wire reaches at 0.72 um) is lengthened past its via, away from the edge. On the 0.48 um grid, a stub from the edge to the nearest track is lengthened to reach 0.24 um past its via, and the steps within one column are counted with that reach. Every other wire is at least one step and two reaches long, which the least grid makes long enough.

Writing a case
--------------

You describe a channel to the router as a case, in a TOML file. This one joins a pin on the top edge to a pin on the bottom edge:

.. code-block:: toml

   # One net from the top edge to the bottom edge, three columns apart
   title = "two-pin net"
   channel = {x = [0.0, 3.84], y = [0.0, 1.44]}
   pins = [
       {net = "A", edge = "top", x = 0.96, layer = "Metal2"},
       {net = "A", edge = "bottom", x = 2.40, layer = "Metal2"},
   ]

=================  ========  ===================================================================
Key                Needed    Meaning
=================  ========  ===================================================================
``title``          no        one line that the router prints
``expect_misses``  no        ``true`` for a case that exists to make a miss (default ``false``)
``channel.x``      yes       left and right ends in um, on the grid
``channel.y``      yes       bottom and top edges in um, on the grid
``channel.grid``   no        column and track pitch in um (default 0.48)
``pins``           yes       one table per pin, with the four keys below
``net``            yes       the net's name, without spaces
``edge``           yes       ``top`` or ``bottom``
``x``              yes       the pin's column in um, on the grid, strictly inside the channel
``layer``          yes       ``Metal2``, the only layer on which pins enter
=================  ========  ===================================================================

Positions are absolute: a column lies at a whole number of grid steps from x = 0, and the tracks lie at whole steps between the two edges, the top one a step below the top edge. A channel of height h holds h / grid - 1 tracks.

The router refuses a case, and names the file and the fault, when a pin is off the grid or outside the channel, when two pins share one place on one edge, when a net has one pin, when the channel has no width or height, when it is wider or higher than 65536 grid steps or lies more than 100000 um from the origin, and when a key is unknown, missing or not of its type.

Running the router
------------------

You route one case and write its GDS with:

.. code-block:: console

   .venv/bin/python -m udslice route tests/cases/router/cycle.toml --gds build/route/cycle.gds

The command prints one line for each net, with its tracks counted from the top (track 1 is the top one) and any dogleg that it took between pins, or for a miss its reason, then the tracks used against the density. It then reads the GDS back, joins Metal2, Via2 and Metal3 again with klayout.db, and compares the result with the case.

=========  ====================================================================
Exit       Meaning
=========  ====================================================================
0          every net is routed, and the GDS joins each net's pins and no more
1          a net is a miss, or the comparison found a fault
2          the case was refused
=========  ====================================================================

The comparison reports nets that touch, a net whose pins lie on separate pieces of metal, a pin of a routed net with no metal under it, a label that lies on another net's metal or on metal that reaches no pin, a pin whose metal carries no label of its net, and metal that reaches no pin. It flattens the GDS before it extracts. Each pin's shape is on Metal2.pin with a label of its net on Metal2.text, so the GDS can be extracted on its own.

Test cases
----------

The cases are in ``tests/cases/router``. ``wide64.toml`` is written by ``tests/cases/router/generate.py``: the channel under the sense row of a 64-column macro, where each column's Q drops to its macro pin and PCH_N and SAE reach every column from one pin each. The test of each case routes it, writes GDS, extracts it again and compares. ``tests/test_router.py`` also runs the kit's DRC deck (the back-end rules and the extra rules) once, on one layout that holds the routed wires of every case, of 20 random channels and a planted pair of Metal2 wires 0.1 um apart. Each marker is given to the part whose box holds it. Every routed part must have no marker and the planted pair must have an M2.b marker, and a marker that lies in no part, or that cannot be read, fails the run.

The tracks below are those that ``python -m udslice route`` prints for each case. The hand count in ``tests/test_router.py`` gives the same number for every case but wide64, which is checked against its density alone. The same tests route 20 random channels of 64 columns and 12 tracks with fixed seeds, and require each to join again. Five of them have misses, six nets in all, each from a constraint cycle with no free column left for a dogleg.

================  ======  =======  =======================================================
Case              Tracks  Density  Note
================  ======  =======  =======================================================
two_pin           1       1
multi_pin         2       2        nets of three and four pins on both edges
chain             7       3        A above B above C above D, two steps apart
cycle             5       2        broken by a dogleg of A at x = 1.92 um
pin_doglegs       3       2        A changes track at its middle pin, 5 tracks without it
same_column       2       1        A runs straight across, C has a third pin
close_pair        2       1        one free column is too little to share a track
broadcast         3       2        SAE to six pins, above three crossing nets
narrow            2       3        C is a miss: the channel is one track too narrow
cycle_tight       1       2        B is a miss: no free column for a dogleg
blocked           3       4        X is a miss, and Y, which waits for X, shares R's track
wide64            3       3        the sense-row channel of a 64-column macro
================  ======  =======  =======================================================

narrow, cycle_tight and blocked set ``expect_misses``, and their test requires the miss. A miss in any other case is listed in ``signoff/pending`` as ``request:router:CASE`` and does not fail the tests.

You time the router with ``make bench-route``, which routes the sense-row channel of a 64-column and of a 512-column macro, and a random channel of 512 grid columns with a fixed seed. It prints the time and the tracks of each, and passes or fails on nothing but a miss or a failed comparison.
