Reset flip-flop sh_dffr
=======================

``sh_dffr`` is a rising-edge D flip-flop with an asynchronous active-low
reset (RESET_B low gives Q = 0), the cell that stands beside the kit's
``sky130_fd_sc_hd__dfrtp_1``. It takes both clock phases, CLK and CLKB, from
the column head, so it has no clock inverters of its own. It is 19 sites wide
(8.74 by 3.40 um) and passes signoff's drc, lvs, pex, lef, abutment, original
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
stacks on a signal (DN1 and DP1 beside D, DN17 and DP17 beside Q, DP10 beside
mb and DP13 beside sb), each with its gate and outer side on the supply. The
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
``cells/sh_dffr/sh_dffr.tcl``; the
.mag is drawn from the table by ``tech/draw.tcl`` (``make mag``). The
router keeps every wire on the template's tracks, keeps the control columns
and the D and Q keep-outs free, and accepts a route only with no spacing
conflict left, between nets or within one. ``tests/route.test`` checks that
the committed table is what the router writes from the placement.

=======  =============  =============  =====================================
column   n0 gate        p0 gate        part
=======  =============  =============  =====================================
1        dummy          dummy          closes the stacks on D
2        CLKB (MNT1)    CLK (MPT1)     master transmission gate, D to m
3        mb (MNF1)      mb (MPF1)      master feedback
4        CLK (MNF2)     CLKB (MPF2)
5        m (MNA1)       m (MPA1)       master NAND2
6        RESET_B (MNA2) RESET_B (MPA2)
7        CLK (MNT2)     CLK (MPS2)     slave transmission gate (n) and
8        sb (MNS1)      sb (MPS1)      slave feedback, in both rows
9        CLKB (MNS2)    CLKB (MPT2)
10       dummy          dummy          p: closes the stack on mb
11, 12   RESET_B (MNR)  RESET_B (MPR)  reset inverter, two fingers
13       dummy          dummy          p: closes the stack on sb
14       s (MNO1)       s (MPO1)       slave NOR2
15       RESET (MNO2)   RESET (MPO2)
16       s (MNQ)        s (MPQ)        output inverter
17       dummy          dummy          closes the stacks on Q
=======  =============  =============  =====================================

Columns 7 to 9 put the slave's n transmission gate under its p feedback
and its n feedback under its p transmission gate, so CLK and CLKB each take
one column whose poly serves both rows, and the CLKB line on column 9 runs
straight over one of them. The master keeps its transmission gate and
feedback in the same three columns of both rows, so D and m each join their
n and p diffusion on one li1 wire, at the cost of two split clock columns.

The p row has six nodes of odd degree (D, mb, sb, RESET, Q and VPWR), so it
holds three stacks, and the two dummies between them must each have VPWR on
one side to tie their gates on li1. With one finger the reset inverter ends
a stack on RESET, a signal, so it takes two fingers with RESET in the middle.
That makes 17 gate columns and two edge columns, 19 sites against the plan's
18 (R20). The n row needs no dummies at columns 10 and 13, but their poly
would otherwise stop at the p row's, and a dummy between two VGND nodes costs
nothing but its tie.

The control lines sit on the template's columns: CLK on 5, CLKB on 9,
RESET_B on 12 (over the second reset finger) and SET_B, DE and DEB kept free
on 13, 15 and 17. D is a met2 pin on track 3 from the left edge to half
column 4 with its via2 site on half column 3, and Q on track 5 from half
column 33 to the right edge with its site on 35.

The first placements tried kept the control columns where the template first
put them (RESET_B 1, SET_B 3, DE 12, DEB 13). Under those six lines only 11
of the left 28 half columns kept met1 free, and a study of a few hundred
placements at 19 and 20 sites left three to five nets in conflict each. Moving
RESET_B, SET_B, DE and DEB right of the head (the slice template page, section
Control columns), letting li1 run along the contact lines, and reserving
D's and Q's met2 only between each pin and its edge made the placement above
route.

Among nine routes of this placement without conflicts (seeds 1 to 7 with
three settings of the negotiation), the committed one has the least extracted
wire capacitance on CLK and CLKB together, because the clock lines switch in
every cycle. The figures are from ``signoff extract`` at tt, summed over every
Cw element on the net:

====== ==========  ======================================================
net    wire (fF)   note
====== ==========  ======================================================
CLK    2.19        the committed route (seed 3)
CLKB   2.83
m, mb, 1.45, 2.15, data nodes, switched only when D changes
s, sb  3.65, 1.91
====== ==========  ======================================================

The first route that passed (before clock wire entered the router's costs)
had 2.58 and 3.44 fF on CLK and CLKB. The wire is still larger than the
gates it serves (about 1.95 fF a phase, below), so the clock routing inside
the cell costs more than the four clocked gates of each phase.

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
CLK     4.14        4.10          0.99
CLKB    4.78        4.75          0.99
======  ==========  ============  ======

The band is 0.7 to 1.4, which catches a factor of 2 in either direction (a
copy with the CLK wire doubled gives 1.50). Two more minimum gates on CLK
give 1.24 and are not caught; that miss is listed in ``signoff/pending``.

Clock skew
----------

The Liberty assumes CLK and CLKB switch together. In a block they are two
nets, and their skew moves the flip-flop's timing. The signoff bench ``skew``
(``bench/skew.tcl``) moves CLKB 30 ps early and late at 0.15 ns slews and
2 fF: over sh_dffr and sh_dffsr, CLK to Q moves by at most 14.9 ps at tt and
15.5 ps at ss, setup by 27.0 and 26.3 ps and hold by 31.0 and 30.2 ps
(``signoff sim signoff/shale.toml skew --corner`` at each corner). A block
that keeps CLK and CLKB within 30 ps of each other at every flip-flop should
add these shifts to its clock uncertainty (setup and hold checks). Faster
clock edges give larger shifts than this one grid point shows.

Two sh_dffr with Q1 driving D2 (the signoff bench ``race_sh_dffr``) still
work with CLKB 359.4 ps late at tt and 600 ps at ss, and did not fail with
CLKB up to 1 ns early. A routed block is held to 175 ps, half the
specification's floor on that margin: CLK and CLKB must arrive within 175 ps
of each other at every flip-flop. ``make block-skew``
(``block/skew.tcl``) checks this on a routed block in OpenSTA with the
Liberty and the block's parasitics. The library's own routed block fails it,
because one head drives eight flip-flops there (the Routed block page,
section Clock-phase skew).
