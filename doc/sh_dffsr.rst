Set-reset flip-flop sh_dffsr
============================

``sh_dffsr`` is a rising-edge D flip-flop with asynchronous active-low set and
reset, the cell that stands beside the kit's ``sky130_fd_sc_hd__dfbbp_1``.
With both asserted, reset wins and Q is 0. Like ``sh_dffr`` it takes CLK and
CLKB from the column head and has no clock inverters of its own.

Circuit
-------

The latches are those of ``sh_dffr``: transmission gates with clocked-inverter
feedback, the master open while CLK is low and the slave while CLK is high.
Set and reset act on the unclocked forward gate of each latch, so both reach
the storage nodes in either clock phase (R4). The master node m follows D, the
slave node s carries the inverse of D, and Q is the inverse of s, so set must
drive mb and s low and reset must drive them high (R12):

==========  ================================  ==============================
latch       forward gate                      devices
==========  ================================  ==============================
master      mb = NOT(RESET_B AND (m OR SET))  OAI21: MNA1, MNA2, MNA3, MPA1,
                                              MPA2, MPA3
slave       sb = NOT(RESET OR (s AND SET_B))  AOI21: MNO1, MNO2, MNO3, MPO1,
                                              MPO2, MPO3
==========  ================================  ==============================

SET and RESET come from two local inverters on SET_B and RESET_B. A NAND3 in
both latches cannot be used: it gives the same output for SET_B low and for
RESET_B low, so set and reset would force the same state.

=======  ======  =========  ==================  ============================
device   type    gate       drain, source       part
=======  ======  =========  ==================  ============================
MNR      nfet    RESET_B    RESET, VGND         reset inverter
MPR      pfet    RESET_B    RESET, VPWR
MNSI     nfet    SET_B      SET, VGND           set inverter
MPSI     pfet    SET_B      SET, VPWR
MNT1     nfet    CLKB       D, m                master transmission gate
MPT1     pfet    CLK        D, m
MNA2     nfet    RESET_B    mb, x               master OAI21
MNA1     nfet    m          x, VGND
MNA3     nfet    SET        x, VGND
MPA2     pfet    RESET_B    mb, VPWR
MPA1     pfet    m          y, VPWR
MPA3     pfet    SET        mb, y
MNF1     nfet    mb         m, mfn              master feedback, on while
MNF2     nfet    CLK        mfn, VGND           CLK is high
MPF1     pfet    mb         m, mfp
MPF2     pfet    CLKB       mfp, VPWR
MNT2     nfet    CLK        mb, s               slave transmission gate
MPT2     pfet    CLKB       mb, s
MNO2     nfet    RESET      sb, VGND            slave AOI21
MNO1     nfet    s          sb, w
MNO3     nfet    SET_B      w, VGND
MPO1     pfet    s          z, VPWR
MPO3     pfet    SET_B      z, VPWR
MPO2     pfet    RESET      sb, z
MNS1     nfet    sb         s, sfn              slave feedback, on while
MNS2     nfet    CLKB       sfn, VGND           CLK is low
MPS1     pfet    sb         s, sfp
MPS2     pfet    CLK        sfp, VPWR
MNQ      nfet    s          Q, VGND             output inverter
MPQ      pfet    s          Q, VPWR
=======  ======  =========  ==================  ============================

Every device is 0.42 / 0.15 um, 30 in all. The clocked gates are those of
``sh_dffr``, four on each phase, so a bit loads CLK and CLKB as ``sh_dffr``
does.

How reset wins
--------------

Reset asserted (RESET_B low, RESET high), in the master: MPA2 conducts and
pulls mb to VPWR, and MNA2, which is in series with both pull-down devices
MNA1 and MNA3, is off, so neither m nor SET can pull mb low. mb is 1. In the
slave: MNO2 conducts and pulls sb to VGND, and MPO2, which is in series with
both pull-up devices MPO1 and MPO3, is off, so neither s nor SET_B can pull sb
high. sb is 0, the slave feedback (MPS1 on, MPS2 on while CLK is low) holds
s at 1, and while CLK is high the slave's transmission gate passes mb = 1 to
s. Q is 0 in both phases.

Set asserted alone (SET_B low, SET high, RESET_B high): in the master MNA3 and
MNA2 conduct and pull mb to VGND, while MPA3 is off and cuts the pull-up
through MPA1, and MPA2 is off. mb is 0. In the slave MNO3 is off and cuts the
pull-down through MNO1, MNO2 is off, and MPO3 and MPO2 conduct, so sb is 1.
The feedback (MNS1 on, MNS2 on while CLK is low) holds s at 0, and while CLK
is high the slave's transmission gate passes mb = 0. Q is 1.

Both asserted: set's path to mb runs through MNA2 and set's path to sb through
MPO2, and reset turns both off while it drives mb high through MPA2 and sb
low through MNO2. Reset therefore wins in both latches by construction, not
by a ratio of device strengths. Released in either order, the remaining
input takes over at once, because each latch's forward gate follows its
inputs without a clock.

Layout
------

The table ``cells/sh_dffsr/sh_dffsr.tcl`` was routed by ``tech/route.py``
from the placement in ``cells/sh_dffsr/sh_dffsr.route.json``, like
``sh_dffr``'s, on the same control columns and data tracks. The cell is 26
sites wide (11.96 by 3.40 um):

=======  ===============  ===============  ====================================
column   n0 gate          p0 gate          part
=======  ===============  ===============  ====================================
1        dummy            dummy            closes the stacks on D
2        CLKB (MNT1)      CLK (MPT1)       master transmission gate
3        mb (MNF1)        mb (MPF1)        master feedback
4        CLK (MNF2)       CLKB (MPF2)
5        CLKB (MNS2)      CLK (MPS2)       slave feedback (n) beside the
6        sb (MNS1)        sb (MPS1)        slave transmission gate (p), and
7        CLK (MNT2)       CLKB (MPT2)      the other way round
8        RESET_B (MNA2)   RESET_B (MPA2)   master OAI21
9        m (MNA1)         m (MPA1)
10       SET (MNA3)       SET (MPA3)
11       dummy            dummy            closes the stacks on x and mb
12       dummy            dummy            supply on both sides, routing room
13, 14   SET_B (MNSI)     SET_B (MPSI)     set inverter, two fingers
15, 16   RESET_B (MNR)    RESET_B (MPR)    reset inverter, two fingers
17       dummy            dummy            p: closes the stack on sb
18       RESET (MNO2)     RESET (MPO2)     slave AOI21
19       SET_B (MNO3)     SET_B (MPO3)
20       s (MNO1)         s (MPO1)
21       dummy            dummy            p: closes the stack on z
22       dummy            dummy            supply on both sides, routing room
23       s (MNQ)          s (MPQ)          output inverter
24       dummy            dummy            closes the stacks on Q
=======  ===============  ===============  ====================================

The slave is turned round against ``sh_dffr``: its n row starts at the VGND
node that the master feedback ends on and its p row at the VPWR node, so the
master and slave share diffusion in both rows and s and mb each join their n
and p diffusion on one column. Its clock columns are then split, like the
master's. The OAI21 follows on mb in both rows. In the n row its two
parallel devices MNA1 and MNA3 sit either side of a VGND contact, so x
appears on two diffusion columns and is joined by a wire; in the p row MPA3
ends the stack on a second mb column, which the dummy in column 11 closes.

The placement was found by a search over the cell's blocks (master, slave,
OAI21, AOI21, the two inverters and the output inverter, each in its
orientations and device orders) that scores shared gate columns, dummies
with a signal on both sides and wire span, and then routed. At 24 sites the
best placements routed to within two to four conflicts, and no seed
cleared them. Adding one column of supply-only dummies at column 12 routed
at 25 sites only with a router that dropped a gate contact where two gates
of one net shared a contact position, a fault that signoff ``lvs`` found on
the CLK gate of MPS2 and that was fixed in the router. With the fixed router
the first placement that routes has two such columns, 12 and 22, which
gives 26 sites against the plan's 22, a miss kept in the pending list.

The control lines are those of the template: CLK on column 5, CLKB on 9,
RESET_B on 12 and SET_B on 13, DE and DEB kept free on 15 and 17. D is a met2
pin on track 3 from the left edge with its via2 site on half column 3, and Q
on track 5 to the right edge with its site on half column 49.

Extracted wire capacitance (``signoff extract``, tt, every Cw element on the
net): CLK 2.48 fF, CLKB 2.92 fF, m 2.30, mb 1.99, s 4.02, sb 2.67, x 0.43 and
z 0.49 fF.

Clock pin capacitance
---------------------

``tests/pincap.test`` runs the same hand count as for ``sh_dffr`` (two nfet
and two pfet gates a phase, 0.528 and 0.447 fF each at tt, plus the pin's
wire) against the charge a ramp on the pin draws from the extracted cell:

======  ==========  ============  ======
pin     hand (fF)   extracted     ratio
======  ==========  ============  ======
CLK     4.43        4.40          0.99
CLKB    4.87        4.84          0.99
======  ==========  ============  ======

Clock pins in the Liberty
-------------------------

The Liberty's CLK and CLKB capacitance is measured as for ``sh_dffr``: both
phases driven exactly opposite by one 0.2 ns ramp, each edge at both stored
states, and the largest of a pin's four figures in the Liberty. Rise and
fall agree within 0.2%, so no ``rise_capacitance`` or
``fall_capacitance`` is written. The figures, in fF, come from the
capacitance table of ``tclsh char/char.tcl`` (as ``make build/char/.done``
runs it) on the netlist of ``signoff extract signoff/shale.toml sh_dffsr``:

=====  ============  =========  =========  =========  =========  =======  =====
pin    corner        rise Q=0   rise Q=1   fall Q=0   fall Q=1   Liberty  held
=====  ============  =========  =========  =========  =========  =======  =====
CLK    tt_025C_1v80  4.468      4.884      4.468      4.888      4.888    4.387
CLKB   tt_025C_1v80  5.323      4.903      5.321      4.903      5.323    4.835
CLK    ss_100C_1v60  4.419      4.814      4.419      4.821      4.821    4.313
CLKB   ss_100C_1v60  5.256      4.854      5.251      4.857      5.256    4.768
=====  ============  =========  =========  =========  =========  =======  =====

The last column is the earlier measurement, with the other phase held high
and one stored state. Switching the other phase adds about 0.5 fF to each
pin here, against 0.1 fF in ``sh_dffr``, because the extracted netlist
couples CLK to CLKB by 0.47 fF of wire (0.05 fF in ``sh_dffr``), and a
coupling capacitor between two nets that move opposite counts twice.

Vectors
-------

``tests/cases/vectors/sh_dffsr.vec`` asserts set and reset each while CLK is
high and while it is low, holds set low across a CLK rise with D = 0 and reset
low across a rise with D = 1, asserts both together and releases them in
either order, and releases each before, at and after a CLK rise. A release
exactly at the rise with D at the other level is a race, and those cycles and
the next are not judged. The signoff bench ``vectors_sh_dffsr`` runs it on the
extracted cell: 0 mismatches in 56 judged cycles of 62 at tt_025C_1v80 and at
ss_100C_1v60 (``signoff run signoff/shale.toml``). ``tests/vectors.test``
runs it on the schematic at tt (vectors-8.5, no mismatch), and on the
schematic with SET_B and RESET_B swapped inside the subcircuit, which
mismatches (vectors-8.6).

The Verilog model has a second process for releasing reset while set is
still asserted: the flip-flop then goes to 1 at once, which an edge list of
CLK, RESET_B and SET_B alone would miss.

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
work with CLKB 356.2 ps late at tt and 584.4 ps at ss, and did not fail with
CLKB up to 1 ns early. A routed block is held to 175 ps, half the
specification's floor on that margin: CLK and CLKB must arrive within 175 ps
of each other at every flip-flop. The chain
is measured with sh_dffr only; sh_dffsr's own margin is not measured. ``make block-skew``
(``block/skew.tcl``) checks this on a routed block in OpenSTA with the
Liberty and the block's parasitics. The library's own routed block fails it,
because one head drives eight flip-flops there (the Routed block page,
section Clock-phase skew).
