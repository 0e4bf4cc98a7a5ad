Routed block
============

``shale_block`` is a small two-stage pipeline that puts every flip-flop of
the library through OpenROAD's placement, power grid and routing, and then
through signoff's DRC and LVS. Four sh_dffr and four sh_dffsr are clocked by
one sh_clkdrv_2, whose CLK and CLKB outputs are routed to all eight
flip-flops as two ordinary signal nets. It gives the rail, pin pull-back and
pin access rows of the Design review (R2, R3 and R15) a real block to fail
in, and the routed skew check (R14) its block.

Under sh_clkdrv_2
-----------------

The block's clock nets load a phase past sh_clkdrv's max_capacitance, so the
head is sh_clkdrv_2 (the Column heads page). Its figures, from ``make
block``, ``make block-report``, ``make routed-skew`` and
``tests/clocknet.test``:

=====================================  =====================================
figure                                 value
=====================================  =====================================
cell area with taps                    359.720 um², utilisation 0.489
cell area without taps                 328.440 um², utilisation 0.447
detailed router violations             0
head max_capacitance slack             +9.1 fF at tt, +8.8 fF at ss
worst skew, every CK up to 0.9 ns      +9.7 ps at tt, +26.0 ps at ss
                                       (CLKB late), limit 175 ps
transient skew at second_2, 0.9 ns     +0.8 ps at tt
largest OpenSTA to transient gap       4.9 ps at 0.15 ns, 3.0 ps at 0.9 ns
pins with a preferred access point     3 of 3, 20 of 20 and 24 of 24
=====================================  =====================================

Under the first head the same check failed: with a 0.9 ns CK every CLKB came
294.5 ps late at tt and 349.4 ps at ss, and OpenSTA extrapolated the head's
tables far past their 20 fF.

This placement happens to leave no gap under 1.27 um and no router via beside
a cell's own, so signoff ``routed`` passes DRC and LVS. It fails only on
``uses/sh_clkdrv``, since no block places sh_clkdrv now (``shale:routed`` in
``signoff/pending``). The causes of R26 are still there: the same netlist
placed with the 21-site sh_dffr under the first head left a 0.92 um gap
before a tap (nwell.2a) and a router via1 beside a cell's own on a CLK pin
(via.2), and target densities of 0.50 to 0.70 failed on them. The rest of
this page describes the block as placed with the first, 19-site sh_dffr and
the first head, which passed ``routed``.

Netlist
-------

``block/shale_block.v`` holds the netlist. Each second-stage D comes straight
from a first-stage Q, and both kinds of flip-flop feed both kinds.

=========  =========  =======================================
port       direction  connects to
=========  =========  =======================================
CK         input      the head (``head``, sh_clkdrv_2)
RESET_B    input      all eight flip-flops
SET_B      input      the four sh_dffsr
D[3:0]     input      D of ``first_0`` to ``first_3``
Q[3:0]     output     Q of ``second_0`` to ``second_3``
=========  =========  =======================================

==========  ========  ============  ==========  ========
first       master    stage net     second      master
==========  ========  ============  ==========  ========
first_0     sh_dffr   stage[0]      second_0    sh_dffr
first_1     sh_dffr   stage[1]      second_1    sh_dffsr
first_2     sh_dffsr  stage[2]      second_2    sh_dffr
first_3     sh_dffsr  stage[3]      second_3    sh_dffsr
==========  ========  ============  ==========  ========

Flow
----

``make block`` runs ``block/pnr.tcl`` in OpenROAD on the committed LEFs and
the kit's technology LEF (``sky130_fd_sc_hd__nom.tlef``), with 2 threads, and
then ``block/gds.tcl`` in Magic, which writes the GDS from the DEF and the
cells' own layouts. Everything lands in ``build/block/``: the database, DEF,
netlist and GDS, the router's ``route_drc.rpt``, and the logs ``pnr.log``
and ``gds.log``. The OpenROAD steps are:

==========================  ====================================================
step                        settings
==========================  ====================================================
floorplan                   die 52.44 by 30.60 um, core from (4.60, 6.80) to
                            (47.84, 23.80) um on site ``shale``
taps                        ``tapcell -distance 13`` with sh_tap, 10 taps in
                            a checkerboard
power grid                  ``pdngen``: met2 follow-pins 0.28 um wide on every
                            rail, met4 stripes 1.6 um wide at a 13.8 um pitch
                            from a 4.6 um offset, met2 to met4 vias
ports                       ``place_pins`` on met3 and met2 (all 11 land on
                            met2 along the bottom edge)
placement                   global placement at a target density of 0.55,
                            then detailed placement and ``check_placement``
routing                     global and detailed routing on met1 to met4, the
                            detailed router at ``-verbose 1``
==========================  ====================================================

The detailed router runs at ``-verbose 1`` because the report reads its pin
access statistics and its wire length per layer from ``pnr.log``. The
verbosity does not change the result, and the DEF is byte for byte the one
written at ``-verbose 0``. ``block/pnr.tcl`` writes to the folder named in
``BLOCK_DIR`` when that is set, which the rebuild test uses.

``taskset -c 0,1 make block`` from an empty ``build/block/`` took 11.2,
11.4 and 11.3 s in three runs (OpenROAD 26Q2, Magic writing the GDS). The
router's pin access step takes about 7 s of it, by its own timer in
``pnr.log``.

Placement
---------

The floorplan has 5 rows of 94 sites, alternately N and FS, so neighbouring
rows share a rail. The DEF that ``make block`` writes places the cells as
below (rows counted from the bottom, offsets in sites from the row's start).
Row 4 holds only taps.

==========  =========  ===  ===========  ======
instance    master     row  orientation  offset
==========  =========  ===  ===========  ======
head        sh_clkdrv  0    N            18
second_2    sh_dffr    0    N            58
first_1     sh_dffr    1    FS           0
second_3    sh_dffsr   1    FS           19
second_0    sh_dffr    1    FS           58
first_3     sh_dffsr   2    N            2
first_2     sh_dffsr   2    N            33
first_0     sh_dffr    2    N            59
second_1    sh_dffsr   3    FS           15
==========  =========  ===  ===========  ======

Flip-flops therefore face each other across both kinds of shared rail, at
mixed offsets:

=========  ===================  ===================  ======  ============
rail (um)  lower row            upper row            offset  overlap (um)
=========  ===================  ===================  ======  ============
VPWR 10.2  second_2 (sh_dffr)   second_0 (sh_dffr)   0       8.74
VGND 13.6  first_1 (sh_dffr)    first_3 (sh_dffsr)   2       7.82
VGND 13.6  second_0 (sh_dffr)   first_0 (sh_dffr)    1       8.28
VGND 13.6  second_3 (sh_dffsr)  first_2 (sh_dffsr)   14      5.52
VGND 13.6  second_3 (sh_dffsr)  first_3 (sh_dffsr)   17      4.14
VPWR 17.0  first_3 (sh_dffsr)   second_1 (sh_dffsr)  13      5.98
VPWR 17.0  first_2 (sh_dffsr)   second_1 (sh_dffsr)  18      3.68
=========  ===================  ===================  ======  ============

The offset is the difference in sites between the two cells' starts.

The head also meets first_1 and second_3 across the VPWR rail at 10.2 um.
A rail stitch's via1 pad on a cell edge reaches 0.13 um into the next row,
and this is where R3 bites. ``make block-report`` lists every met1 stitch
pad that comes closer than 0.27 um to a signal pin of a cell in the next
row:

==========================  ================  ========  ========
stitch                      pin               x (um)    gap (um)
==========================  ================  ========  ========
TAP_TAPCELL_ROW_0_0/VPWR    second_3/CLKB     17.595    0.140
TAP_TAPCELL_ROW_2_4/VGND    second_3/CLKB     17.595    0.140
TAP_TAPCELL_ROW_2_4/VPWR    second_1/SET_B    17.595    0.140
TAP_TAPCELL_ROW_4_7/VGND    second_1/SET_B    17.595    0.140
first_3/VPWR                second_1/RESET_B  17.135    0.140
second_0/VGND               first_0/CLKB      35.995    0.140
second_1/VPWR               first_3/SET_B     11.615    0.140
first_0/VGND                second_0/D        32.085    0.250
first_3/VGND                first_1/D          5.590    0.250
==========================  ================  ========  ========

Seven pads sit 0.14 um from a control pin, exactly the met1 spacing (one
tap has two of them), and in three of the seven one flip-flop's stitch faces
another flip-flop's control pin across the shared rail. The gap is the 0.27 um pull-back less the pad's
0.13 um reach. With the 0.07 um of R3's failing case the pad would overlap
the pin by 0.06 um. The D pins stop further in and leave 0.25 um.
Signoff's DRC of the block finds no violation. In the DEF each of the six
met4 stripes lands on all three rails of its net with a via2 and via3
stack, 18 stacks in all (R2).

Figures
-------

Every figure below comes from ``make block`` followed by ``make
block-report``, at the default settings (``block/pnr.tcl`` as it stands and
no ``BLOCK_DIR``). ``make block-report`` runs
``block/report.tcl`` in OpenROAD, which reads ``shale_block.odb``,
``route_drc.rpt`` and ``pnr.log`` from ``build/block/`` and prints to the
terminal and to ``build/block/report.txt``. It stops with an error on any
figure it cannot find, rather than printing a zero.

=================================  ======================================
figure                             value
=================================  ======================================
rows                               5, of 94 sites each
core area                          735.080 um² (43.24 by 17.00 um)
cell area with taps                328.440 um², utilisation 0.447
cell area without taps             297.160 um², utilisation 0.404
instances                          1 sh_clkdrv, 4 sh_dffr, 4 sh_dffsr,
                                   10 sh_tap
detailed router violations         0
=================================  ======================================

The violation count is the number of entries in ``route_drc.rpt``, read with
OpenROAD's own reader of that report, so an empty file counts 0 and a file
in another format fails.

The signal wire per layer is summed from the centre lines of every routed
net in the database, without via heights or line-end extensions. The
detailed router's own sum at the end of its log agrees once cut to whole
microns, as the log prints it.

=====  ================  =============
layer  database (um)     router's log
=====  ================  =============
met1   73.52             73
met2   63.46             63
met3   174.84            174
met4   123.76            123
total  435.58
=====  ================  =============

Clock wire
~~~~~~~~~~

The report walks the routed wire of CLK and CLKB from the points where it
meets the head's pin and gives the shortest length along the wire to each
flip-flop's pin. CLK is 51.75 um of wire in all and CLKB 57.25 um.

==========  ========  ========  =========
flip-flop   master    CLK (um)  CLKB (um)
==========  ========  ========  =========
first_0     sh_dffr   45.38     31.34
first_1     sh_dffr    8.72     41.10
first_2     sh_dffsr  32.09     10.96
first_3     sh_dffsr  13.04     36.81
second_0    sh_dffr   49.68     36.12
second_1    sh_dffsr  21.77     28.14
second_2    sh_dffr   51.96     39.52
second_3    sh_dffsr   2.67     31.66
==========  ========  ========  =========

The router uses the flip-flops' own clock pins as part of the net. The wire
of CLK ends on first_1's CLK pin, and the route on to first_3 leaves from
the other end of that pin's met1 strap, so the only path to first_3 runs
2.38 um through first_1. All but three of the sixteen paths above pass
through at least one other flip-flop's pin in this way, for 2.38 to 9.17 um
each (CLKB to second_2 passes through first_2, first_0 and second_0). The
report counts each such stretch as the Manhattan distance between the two
points where the wire meets the pin, which is exact on a straight strap and
short of the metal's length where the pin jogs, so these lengths are
estimates. The report lists every pass. The lengths spread from 2.67 to
51.96 um on CLK. The skew that they and the head give is checked below.

Clock-phase skew
~~~~~~~~~~~~~~~~

A flip-flop sees CLK and CLKB as two separate nets, and the race-margin
bench sets how far apart they may arrive: the routed-block limit is half the
specification's ``dffr_race_margin``, 175 ps (R14, R17). The bench itself
measured 356.2 ps at tt and 584.4 ps at ss with the redrawn sh_dffr (359.4 and
600 ps with the first), both with CLKB late.

``make block-skew`` extracts the block with OpenRCX (``block/rcx.tcl``, the
kit's ``rules.openrcx.sky130A.*.calibre`` rules, nom for tt and max for ss)
and runs ``block/skew.tcl``. That script times the routed netlist in OpenSTA
with the committed Liberty of each corner and the SPEF, with a propagated
clock on CK. At every flip-flop it takes the skew as CLKB's arrival less
CLK's for the pair that one CK edge launches: CLK rise with CLKB fall, and
CLK fall with CLKB rise. It does this at five CK input transitions: 0.01,
0.05, 0.15, 0.4 and 0.9 ns. The last is the top of the characterisation
grid, taken down from 1.0 ns because the CK wire's own RC would put the
head's CK pin just past its 1.0 ns max_transition. The check fails where any
skew passes the limit. It also fails where any pin passes its Liberty
max_capacitance or max_transition, because OpenSTA then extrapolates the
tables that the arrivals come from. For that it reads OpenSTA's worst slack,
since OpenSTA's violation count and its violator list both passed the pair
of the tests below with the head's load 0.58 fF over its limit, and caught
it only at 1.08 fF over. It prints a row for each flip-flop and names each
flip-flop past the limit, with its excess. ``make block-report`` prints the
same report after the block's figures, and both keep it in
``build/block/skew.txt``.

The routed block fails on both counts. The head's outputs carry 41.0 fF
(CLK) and 45.8 fF (CLKB) at tt, 41.2 and 46.0 fF at ss, against the
Liberty's 20 fF. Of those, 33.9 and 38.4 fF are the eight flip-flops' pin
capacitances and the rest is routed wire. The skew is alike at all eight
flip-flops, because the wire adds only 1 to 2 ps. The ranges below are over
the eight flip-flops (``make block-skew``):

=========  ===============  ===============  ===============  ===============
CK (ns)    tt, CK rise      tt, CK fall      ss, CK rise      ss, CK fall
=========  ===============  ===============  ===============  ===============
0.01       +21.7 to +23.5   +66.4 to +68.1   +99.4 to +101.5  +51.2 to +53.4
0.05       +22.8 to +24.5   +67.8 to +69.5   +101.0 to +103.1 +53.3 to +55.5
0.15       +36.2 to +38.0   +70.8 to +72.6   +105.1 to +107.3 +54.4 to +56.5
0.4        +155.1 to +156.8 +169.6 to +171.4 +159.5 to +161.6 +131.9 to +134.1
0.9        +328.8 to +330.6 +315.9 to +317.6 +386.2 to +388.4 +331.4 to +333.6
=========  ===============  ===============  ===============  ===============

Skews are in ps, and a positive skew means CLKB is late. CLKB comes from a
single inverter on CK, and CLK from two, so a slow CK edge delays CLKB far
more than CLK, whose first inverter sharpens the edge. The failure is a
listed miss (``plan:miss:routed_skew``): ``make test`` runs ``make
routed-skew``, which lets the check's failure pass while that row stands in
``signoff/pending`` and fails once the check passes with the row still
there. A check that cannot run fails it either way. The fix is in the head,
which needs more drive or a CK input stage that both phases share.

Second simulation
~~~~~~~~~~~~~~~~~

``block/clocknet.tcl`` reads the CK, CLK and CLKB nets from the SPEF and
builds an ngspice deck from them. The deck holds the head and every
flip-flop as signoff's extracted netlists, on the RC of those three nets,
with the coupling capacitors taken to ground and D, RESET_B and SET_B tied
off. It drives the CK port with a ramp of the given 20 to 80% time and
measures the arrivals at one flip-flop's pins from the port's 50% point.
``tests/clocknet.test`` compares it with the check's OpenSTA arrivals at
second_2, which sits at the end of the longest CLK wire. The comparison is
made at tt with nom parasitics and a 0.15 ns CK transition:

==========  ============  ===========  ======
arrival     OpenSTA (ps)  ngspice (ps)  gap
==========  ============  ===========  ======
CLK rise    274.1         270.8        -3.3
CLK fall    220.3         213.4        -6.9
CLKB rise   291.5         315.6        +24.1
CLKB fall   310.8         323.5        +12.7
==========  ============  ===========  ======

Each arrival must agree within 30 ps. The test also checks that the
tolerance would catch a wrong figure: the largest gap becomes 339.6 ps with
the transient doubled, 103.2 ps with CLK and CLKB swapped, and 60.7 ps with
rise and fall swapped. The skews at the same point and at slower CK differ
more than the arrivals do. Each row below is at second_2, from
``tests/clocknet.test`` (tt, 0.15 and 0.9 ns) and from ``tclsh
block/clocknet.tcl CORNER SPEF second_2 SLEW`` (the others):

=====================  =====================  =====================
corner, CK (ns)        OpenSTA rise / fall    ngspice rise / fall
=====================  =====================  =====================
tt, nom, 0.15          +36.6 / +71.2          +52.7 / +102.2
tt, nom, 0.4           +155.5 / +170.0        +123.7 / +150.7
tt, nom, 0.9           +329.2 / +316.3        +278.5 / +275.9
ss, max, 0.15          +105.6 / +54.8         +138.5 / +87.1
ss, max, 0.4           +160.0 / +132.4        +185.1 / +126.3
ss, max, 0.9           +386.7 / +331.9        +327.3 / +270.2
=====================  =====================  =====================

At fast CK OpenSTA understates the skew by 16 to 33 ps. The flip-flops'
clock pins load the head more in the transient than their Liberty
capacitances do (``plan:miss:clock_pin_load``). At slow CK, OpenSTA
overstates it by up to 60 ps, where it extrapolates the head's tables to
twice their load. The transient also passes the limit at ss with a 0.4 ns
CK (185.1 ps), where OpenSTA gives 160.0 ps.

Pin access
~~~~~~~~~~

The detailed router's log gives its pin access statistics for all masters
together: 19 instances scanned as 7 unique ones, 262 access points
generated, 166 valid planar and 126 valid via access points, 47 pins, and
no pin without an access point. The log has no figures per master, so the
report also counts the access points the router left in the database:

==========  =============  ====  ======  ==========================
master      orientations   pins  points  pins with a preferred point
==========  =============  ====  ======  ==========================
sh_clkdrv   N              3     24      3 of 3
sh_dffr     N, FS          5     74      20 of 20
sh_dffsr    N, FS          6     92      24 of 24
==========  =============  ====  ======  ==========================

A master's points are summed over the orientations it is placed in.

Signoff and tests
-----------------

``signoff run signoff/shale.toml --only routed -v`` passes on the block: no
DRC violation in Magic or in KLayout, and LVS matches 279 devices against
the netlist. As its own note says, it does not check the block's timing,
antennas or density.

``tests/routed_skew.test`` holds the skew check's tests. It covers the
limit read from the specification, the pairing of edges, the picks of the
worst in both orders and the reading of OpenSTA's output, including garbled
output. Whole runs use one head and one sh_dffr (``tests/cases/skew/``) with
a resistance on CLK. At 50 950 ohm the skew comes to 176.1 ps, just past the
limit, and the check fails. At 50 300 ohm it comes to 174.0 ps and the
check passes. With 16.0 fF of CLK wire, 0.08 fF past max_capacitance, the
check fails, and with 15.85 fF it passes. A missing, garbled or incomplete
SPEF fails, as do an unknown corner and a bad option. The file also runs
``make routed-skew`` with a listed row, without one, with a passing block
and with a block that cannot be read. The planted fault
``routed_skew_sign_dropped`` makes the check compare the signed skew with the
limit, so that any CLKB arriving early passes. The file then fails at its
cases of both signs and at the pair just past the limit.

``tests/block.test`` (run by ``make tests``) builds the block first if
``build/block/`` has no database, and then checks that:

* ``block/pnr.tcl`` run into a fresh folder writes the same DEF as the build,
  lines holding dates excepted,
* the report prints every figure, with the values fixed by the floorplan and
  the netlist, and its wire per layer agrees with the router's log,
* the report fails without ``route_drc.rpt`` or with a report in another
  format, counts 0 on an empty one and 2 on
  ``tests/cases/block/route_drc_two.rpt`` (two entries in the router's
  format), and fails on a log without pin access statistics.

The rebuild writes into the test's own folder, the failing cases run the
report on copies of its inputs there, and the report itself only reads, so
``build/block/`` is never changed. The file took 12.3 s under ``taskset -c 0,1`` with the block already built.
