Reset flip-flop sh_dffr
=======================

``sh_dffr`` is a rising-edge D flip-flop with an asynchronous active-low
reset (RESET_B low gives Q = 0), the cell that stands beside the kit's
``sky130_fd_sc_hd__dfrtp_1``. It takes both clock phases, CLK and CLKB, from
the column head, so it has no clock inverters of its own. It is 21 sites wide
(9.66 by 3.40 um) and passes signoff's drc, lvs, pex, lef, abutment, original
and logic checks, and its vector session at tt and ss.

Circuit
-------

Two latches of transmission gates with clocked-inverter feedback. The master
is open while CLK is low and the slave while CLK is high. Reset acts on the
unclocked forward gate of each latch, so it reaches the storage nodes in both
clock phases (R4). The master's forward gate is NAND2(m, RESET_B) and the
slave's is NOR2(s, RESET), where RESET comes from one local inverter. The two
latches see data of opposite sense, so the same reset needs a NAND in one and
a NOR in the other (R12): with RESET_B low the master drives mb = 1, which the
slave stores as s = 1, and the slave's NOR drives sb = 0, which holds s = 1
while the slave is closed.

The master node m follows D, the slave node s carries the inverse of D, and Q
is the inverse of s.

=======  ======  =========  ==================  ============================
device   type    gate       drain, source       part
=======  ======  =========  ==================  ============================
MNR      nfet    RESET_B    RESET, VGND         reset inverter, two fingers
MPR      pfet    RESET_B    RESET, VPWR         a side
MNT1     nfet    CLKB       D, m                master transmission gate
MPT1     pfet    CLK        D, m
MNA2     nfet    RESET_B    mb, na              master NAND2(m, RESET_B)
MNA1     nfet    m          na, VGND
MPA1     pfet    m          mb, VPWR
MPA2     pfet    RESET_B    mb, VPWR
MNF1     nfet    mb         m, mfn              master feedback, on while
MNF2     nfet    CLK        mfn, VGND           CLK is high
MPF1     pfet    mb         m, mfp
MPF2     pfet    CLKB       mfp, VPWR
MNT2     nfet    CLK        mb, s               slave transmission gate
MPT2     pfet    CLKB       mb, s
MNO1     nfet    s          sb, VGND            slave NOR2(s, RESET)
MNO2     nfet    RESET      sb, VGND
MPO1     pfet    s          sb, no
MPO2     pfet    RESET      no, VPWR
MNS1     nfet    sb         s, sfn              slave feedback, on while
MNS2     nfet    CLKB       sfn, VGND           CLK is low
MPS1     pfet    sb         s, sfp
MPS2     pfet    CLK        sfp, VPWR
MNQ      nfet    s          Q, VGND             output inverter
MPQ      pfet    s          Q, VPWR
=======  ======  =========  ==================  ============================

Every device is 0.42 / 0.15 um, 24 in all, and the reset inverter has two
fingers a side (see Layout). The CDL also lists the six off dummies that close
stacks on a signal (DN8 and DP4 beside D, DN18 and DP18 beside Q, DP8 beside
mb and DP16 beside sb), each with its gate and outer side on the supply. The
dummies between two supply nodes are dropped by LVS.

Eight gates are clocked, four on each phase: MNF2, MNT2, MPT1 and MPS2 on CLK,
and MNT1, MNS2, MPF2 and MPT2 on CLKB. Each phase therefore sees two nfet and
two pfet gates per bit, which is the load the head is sized for (see the
column head page).

Q is taken from a separate inverter on s rather than from the NOR2's output
sb. The output load then never sits on the slave's storage loop, so a large
load cannot slow the feedback that holds s, and a disturbance on Q cannot
reach the storage node. It also gives Q the right sense from s without a
second inverter.

Output stage and CK to Q
------------------------

The output inverter is minimum size. ``tests/ckq.test`` (run by ``make
test``) drives eight schematic flip-flops from the head's schematic with 3 fF
of line on each phase, beside the kit's ``dfrtp_1`` from its own SPICE netlist,
with a 53 ps (20 to 80%) CK ramp and 5 fF on each Q, at tt, 25 C, 1.8 V:

==================================  ==========  ==========
path                                rise (ps)   fall (ps)
==================================  ==========  ==========
sh_dffr, CLK pin to Q               195.8       216.5
head, CK to CLK                     128.9
sh_dffr behind the head, CK to Q    324.7       332.6
dfrtp_1 schematic, CK to Q          219.6       228.1
dfrtp_1 in the kit's Liberty        333.0       368.8
==================================  ==========  ==========

From its own clock pin the flip-flop is faster than ``dfrtp_1`` on both
edges. The head's delay is paid once per column, not per bit, but a reg8
user sees it in CK to Q. The kit's SPICE netlist carries no wiring, so its
schematic runs about a third faster than its Liberty, and our layout will
add wiring in the same way. Doubling the output inverter in the same deck
gives 178.1 and 213.5 ps, 9% on the rise and 1.4% on the fall. The fall is
set by the slave's transmission gate charging s, so the larger inverter is
not worth its two extra gates on s and its area.

Vectors
-------

``tests/cases/vectors/sh_dffr.vec`` covers capture of 0 and 1, reset asserted
while CLK is high and while it is low, reset released before, at and after a
CLK rise, and reset held low across a CLK rise with D = 1. The signoff bench
``vectors_sh_dffr`` (``tclsh bench/vectors.tcl sh_dffr``) runs it on the
extracted cell: 0 mismatches in 39 judged cycles of 42, at tt_025C_1v80 and
at ss_100C_1v60 (``signoff run signoff/shale.toml``). ``tests/vectors.test``
also runs it on the schematic at tt (vectors-8.3, no mismatch), and the same
schematic with a NAND2 slave gate, the plan's first answer to R4, mismatches
there (vectors-8.4).

Layout
------

The placement ``cells/sh_dffr/sh_dffr.route.json`` lists the devices by row
and column, and ``tech/route.py`` routes it into the table
``cells/sh_dffr/sh_dffr.tcl``; the .mag is drawn from the table by
``tech/draw.tcl`` (``make mag``). The router keeps every wire on the
template's tracks, keeps the control columns and the D and Q keep-outs free,
and accepts a route only with no spacing conflict left, between nets or
within one. ``tests/route.test`` checks that the committed table is what the
router writes from the placement.

The clock lines switch twice a cycle and a data node at most once, so the
cell is drawn for the least clock capacitance first. Each phase's four
clocked gates sit on two poly columns that carry that phase in both rows
(the plan's paired clock columns):

=======  =============  =============  =====================================
column   n0 gate        p0 gate        part
=======  =============  =============  =====================================
1        dummy          dummy          closes the row
2, 3     RESET_B (MNR)  RESET_B (MPR)  reset inverter, two fingers
4        dummy          dummy          p: closes the stack on D
5        CLK (MNF2)     CLK (MPT1)     master: feedback n, transmission p
6        mb (MNF1)      mb (MPF1)      master feedback
7        CLKB (MNT1)    CLKB (MPF2)    master: transmission n, feedback p
8        dummy          dummy          n: closes D, p: closes mb
9        CLKB (MNS2)    CLKB (MPT2)    slave: feedback n, transmission p
10       sb (MNS1)      sb (MPS1)      slave feedback
11       CLK (MNT2)     CLK (MPS2)     slave: transmission n, feedback p
12       RESET_B (MNA2) RESET_B (MPA2) master NAND2
13       m (MNA1)       m (MPA1)
14       RESET (MNO2)   RESET (MPO2)   slave NOR2
15       s (MNO1)       s (MPO1)
16       dummy          dummy          p: closes the stack on sb
17       s (MNQ)        s (MPQ)        output inverter
18, 19   dummy          dummy          close the stacks on Q and the row
=======  =============  =============  =====================================

CLK and CLKB each reach their four gates through two poly columns, and the
CLKB line on column 9 runs straight over one of its own. A latch needs its
CLK and CLKB columns two apart with the feedback's data gate between them,
so the master takes columns 5 to 7 and the slave 9 to 11, with one column
between. That order puts CLK's second column on 11, six columns from its
line: with both latches turned CLK-first (CLK on 5 and 9, CLKB on 7 and 11)
the master's n row ends on D where the slave's starts on mb, and no single
column can close both (the design review, R25). The CLK connection to
column 11 runs on met2 track 4.

The master's feedback gate is between its transmission gate and feedback
device in both rows, so D enters the p row left of column 5 and the n row
right of column 7, and m is shared between MNT1 and MNF1 in n and between
MPT1 and MPF1 in p. The NAND2 follows the slave so that mb joins MNT2's
drain in the n row, with RESET_B on column 12 straight under its line. The
reset inverter fills columns 2 and 3, where the n row must end on VGND and
the p row on VPWR before the dummy that closes D.

The p row has four stacks that end on a signal (D, mb, sb and Q), each closed
by a dummy with VPWR on its other side, and the n row two (D and Q). That
makes 19 gate columns and two edge columns, 21 sites, two more than the
first drawing and three more than the plan's 18 (R20). Column 19 is a second
supply dummy after the Q dummy. Without it, at 20 sites, no route was found
in 232 runs with other seeds, negotiation settings and contact-level hints,
and the conflicts left were at the right end, where Q, the Q inverter's gate
pad and the dummies' supply ties share three half columns beside the DEB
line.

The control lines sit on the template's columns: CLK on 5, CLKB on 9,
RESET_B on 12 and SET_B, DE and DEB kept free on 13, 15 and 17. D is a met2
pin on track 3 from the left edge to half column 3, where its via2 site is,
and Q on track 5 from half column 37, its site, to the right edge. Inside the
cell D runs on to its two diffusions on met2 tracks 5 and 2.

The placement sets ``notch_free``, which keeps the router from leaving a
contact line on li1, or dropping to a rail, on the half column beside a
contact. Such li1 always leaves a notch with the contact or a conflict with
it, and without the key the negotiation kept choosing it at the cell's right
end. The key is off for sh_dffsr: with it, the sh_dffsr placement ends
with 4 conflicts at its own seed. The weights
count the clock's wire four times a data node's, its two transitions a cycle
against half a transition at activity 0.5. The nets that do not switch in a
cycle (RESET_B, RESET and the supplies) keep a data node's weight. The placement routed with 3 of
24 settings (seeds 1 to 8, three settings of the negotiation). Extracted,
the committed one (seed 8) has the least data wire of the three (9.57
against 9.97 and 10.08 fF) and a CLK plus CLKB pin 0.04 fF above the least.
Weights of 2 on the clock and 0.25 on the static nets, and a scratch
variant of the router (not kept) that charged li1 beside another net's
poly, gave no lower clock pins in the routes that passed (4.28 to 4.56 fF
on CLK).

Redrawn for switched capacitance
--------------------------------

The first drawing split the master's clock columns so that D and m could
each join their n and p diffusion on one wire. The table below compares it
with the redrawn cell. Pin capacitance is from the tt Liberty (``make
liberty``, char/ on the netlist of ``signoff extract signoff/shale.toml
sh_dffr``), wire is the sum of every Cw element on the net in that netlist,
energy is from ``signoff sim signoff/shale.toml energy_column --corner
tt_025C_1v80`` (head and eight flip-flops, fJ a cycle) and CK to Q is the
Liberty's CLK to Q at 0.15 ns and 5 fF, tt:

==========================  ===========  ===========  ========
figure                      first        redrawn      budget
==========================  ===========  ===========  ========
width                       19 sites     21 sites
CLK pin (fF)                4.08         4.30         3.0
CLKB pin (fF)               4.75         3.71         3.0
CLK plus CLKB (fF)          8.83         8.01
D pin (fF)                  6.37         8.30
wire on m (fF)              1.45         2.37
wire on mb (fF)             2.15         1.84
wire on s (fF)              3.65         2.66
wire on sb (fF)             1.91         2.71
wire on m, mb, s, sb (fF)   9.16         9.57         5
ours, activity 0            315.4        286.2
ours, activity 0.5          552.3        527.1
ours, activity 1            789.2        768.0
eight dfrtp_1, activity 0   428.1        428.1
eight dfrtp_1, 0.5          664.6        664.6
eight dfrtp_1, 1            900.5        900.5
ratio, activity 0           0.737        0.668        0.55
ratio, activity 0.5         0.831        0.793        0.70
CK to Q rise, fall (ps)     291, 326     267, 291
==========================  ===========  ===========  ========

The redraw takes 0.82 fF off the clock a bit, 29 fJ a cycle from the column
at activity 0, and the cell is 2 sites (0.92 um) wider. CLKB fell by 1.04 fF
and CLK rose by 0.22 fF, with CLK's second column six away from its line.
Neither pin meets the 3.0 fF budget, the data wire is over its 5 fF, and
both energy ratios miss their rows. All of these stand in
``signoff/pending``. Much of what is left above the template's floor of
about 2.8 fF is coupling to data wire beside the clock poly and lines: in
the extracted netlist CLK couples 0.46 fF to m and 0.34 fF to D, and CLKB
0.25 fF each to s and mb. The D pin grew by 1.93 fF because D now enters the
two rows on either side of the master, which costs the D driver more at
activity 1 (270 against 241 fJ in the column bench's input term).

Clock pin capacitance
---------------------

``tests/pincap.test`` compares the CLK and CLKB capacitance of the extracted
cell with a hand count: two nfet and two pfet gates per phase plus the pin's
extracted wire. A gate's capacitance is its charge over the full swing at
tt, 25 C, 1.8 V divided by VDD, from a separate ngspice run on the kit's
models with source, drain and body at the rail where the cell holds them
(0.528 fF for an nfet, 0.447 fF for a pfet). The extracted figure is the
charge a 0 to 1.8 V ramp on the pin draws, with the other phase and RESET_B
at 1.8 V. The test prints, for the committed layout:

======  ==========  ============  ======
pin     hand (fF)   extracted     ratio
======  ==========  ============  ======
CLK     4.37        4.31          0.99
CLKB    3.73        3.71          0.99
======  ==========  ============  ======

The band is 0.7 to 1.4, which catches a factor of 2 in either direction (a
copy with the CLK wire doubled gives 1.52). Two more minimum gates on CLK
give 1.23 and are not caught; that miss is listed in ``signoff/pending``.

Clock pins in the Liberty
-------------------------

The Liberty's CLK and CLKB capacitance is measured with both phases moving,
as the head drives them. ``char/char.tcl`` drives CLK and CLKB exactly
opposite with one 0.2 ns ramp and divides the charge each pin's source gives
over the edge by the swing. Each edge is measured at both stored states,
with D held low or high after a clock pulse has loaded it into both latches.
The stored data moves each pin by about 0.42 fF, CLK up and CLKB down with
Q = 1. A pin's rise and fall agree within 0.2% at each state, because a
settled pin gives back on its fall the charge it took on its rise.

Each clock pin gets the largest of its four figures, the worse case for the
clock net's delay and power. ``char/liberty.tcl`` adds ``rise_capacitance`` and
``fall_capacitance`` only where the larger edge exceeds the smaller by more
than 2%, ten times the scatter between the edges, so neither pin carries
them. The figures, in fF, come from the capacitance table of ``tclsh
char/char.tcl`` (as ``make build/char/.done`` runs it) on the netlist of
``signoff extract signoff/shale.toml sh_dffr``:

=====  ============  =========  =========  =========  =========  =======  =====
pin    corner        rise Q=0   rise Q=1   fall Q=0   fall Q=1   Liberty  held
=====  ============  =========  =========  =========  =========  =======  =====
CLK    tt_025C_1v80  3.980      4.399      3.980      4.402      4.402    4.301
CLKB   tt_025C_1v80  3.767      3.346      3.763      3.346      3.767    3.708
CLK    ss_100C_1v60  3.931      4.330      3.931      4.335      4.335    4.228
CLKB   ss_100C_1v60  3.701      3.297      3.694      3.298      3.701    3.642
=====  ============  =========  =========  =========  =========  =======  =====

The last column is the earlier measurement, with the other phase held high
and one stored state, which the table in Redrawn for switched capacitance
still gives. At the same state the switching figure adds the 0.05 fF of
extracted wire between CLK and CLKB, and on CLK 0.05 fF more through the
transmission gates. ``tests/char.test`` checks the bench on a
stand-in of capacitors and resistors whose rise and fall differ (char-2.3),
and on this cell against a hand-written deck at both states (char-2.4).

Clock skew
----------

The Liberty assumes CLK and CLKB switch together. In a block they are two
nets, and their skew moves the flip-flop's timing. The signoff bench ``skew``
(``bench/skew.tcl``) moves CLKB 30 ps early and late at 0.15 ns slews and
2 fF: over sh_dffr and sh_dffsr, CLK to Q moves by at most 14.9 ps at tt and
15.5 ps at ss, setup by 27.3 and 27.5 ps and hold by 31.3 and 30.1 ps
(``signoff sim signoff/shale.toml skew --corner`` at each corner). A block
that keeps CLK and CLKB within 30 ps of each other at every flip-flop should
add these shifts to its clock uncertainty (setup and hold checks). Faster
clock edges give larger shifts than this one grid point shows.

Two sh_dffr with Q1 driving D2 (the signoff bench ``race_sh_dffr``) still
work with CLKB 356.2 ps late at tt and 584.4 ps at ss (359.4 and 600 ps for
the first drawing), and did not fail with
CLKB up to 1 ns early. A routed block is held to 175 ps, half the
specification's floor on that margin: CLK and CLKB must arrive within 175 ps
of each other at every flip-flop. ``make block-skew``
(``block/skew.tcl``) checks this on a routed block in OpenSTA with the
Liberty and the block's parasitics. The library's own routed block fails it,
because one head drives eight flip-flops there (the Routed block page,
section Clock-phase skew).
