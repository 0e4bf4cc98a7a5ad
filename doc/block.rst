Routed block
============

``shale_block`` is a small two-stage pipeline that puts every row cell of the
library through OpenROAD's placement, power grid and routing, and then
through signoff's DRC and LVS. Four sh_dffr and four sh_dffsr are clocked by
one sh_clkdrv, whose CLK and CLKB outputs are routed to all eight flip-flops
as two ordinary signal nets. It gives the rail, pin pull-back and pin access
rows of the Design review (R2, R3 and R15) a real block to fail in.

Netlist
-------

``block/shale_block.v`` holds the netlist. Each second-stage D comes straight
from a first-stage Q, and both kinds of flip-flop feed both kinds.

=========  =========  =======================================
port       direction  connects to
=========  =========  =======================================
CK         input      the head (``head``, sh_clkdrv)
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
51.96 um on CLK, and no skew limit is checked on them here (R14 and R17).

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
