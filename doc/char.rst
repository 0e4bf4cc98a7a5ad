Characterisation and Liberty
============================

The Liberty files ``lib/shale_tt_025C_1v80.lib`` and
``lib/shale_ss_100C_1v60.lib`` describe sh_clkdrv, sh_clkdrv_2, sh_dffr and sh_dffsr on
the netlists that ``signoff extract`` writes, which are the netlists that
signoff simulates again in its ``arcs`` check. ``make char`` measures,
``make liberty`` writes ``build/lib/``, and ``make views`` copies the result
over the committed files, which signoff's ``rebuilt`` check compares with a
fresh build in every run.

Flow
----

=========================  ====================================================
step                       what it does
=========================  ====================================================
``char/char.tcl``          delay and slew tables, pin capacitance, leakage and
                           internal energy; 38 ngspice processes
``char/constraint.tcl``    setup, hold, recovery and removal; 20 processes
``char/liberty.tcl``       one library per corner from ``build/char/*.json``
``char/specify.tcl``       the ``specify`` blocks of the Verilog models, from
                           the tt library
``tests/test_liberty.py``  reads both libraries with liberty-parser and
                           compares every table with ``build/char/``
=========================  ====================================================

The kit's models are included file by file from the section of
``sky130.lib.spice`` for the corner's process, because ngspice takes about
9 s to read them through the ``.lib`` line and under a second this way.
Each process still runs one whole table (a cell, a corner and a kind) in ngspice's control language, with one
thread, in its own folder under ``build/char/run/``, and a pool of ``nproc``
workers runs the processes. Thresholds and the input ramp follow the kit's
own Liberty: delay at 50%, slew from 20% to 80%, and a straight ramp whose
20 to 80% time is the table's slew.

CLK and CLKB switch together in every measurement, CLKB the exact
complement of CLK, as the head drives them and as signoff simulates them
(``legal = "CLK ^ CLKB"``). CLKB is an input with ``clock : true`` and a
capacitance but no arcs of its own. The effect of skew between the two comes
with the skew-shift bench, which is not built yet (R16).

Tables
------

Delays and slews are 5 by 5 over input slew (0.01, 0.05, 0.15, 0.4 and
1.0 ns) and load (0.5, 2, 5, 10 and 20 fF for the flip-flops, 2, 5, 10, 20
and 50 fF for sh_clkdrv, 5, 10, 20, 50 and 100 fF for sh_clkdrv_2, each
table stating its own index). CLK to Q, RESET_B to Q (clear), SET_B to Q
(preset, sh_dffsr) and CK to CLK and CLKB (the heads) are measured. A head's
max_capacitance is its rated load, the largest column at which its column
bench still holds 30 ps of skew and 250 ps of slew over every CK slew,
searched in the same process as its delay table (the Column heads page). A
flip-flop's is the last load of its index.
Clear and preset take the slower of CLK low and CLK high at each point.

Constraints are 3 by 3 over data slew and clock slew (0.01, 0.15 and
1.0 ns), with 2 fF on Q. Each value is the offset between the 50% points of
the pin and of CLK rising, signed so that a larger value is safer. Setup,
hold and recovery are stated at the smallest offset where Q ends right and
CLK to Q has grown by at most 10% over its settled value (R13); removal,
which has no CLK to Q, where Q stays within 10% of the swing of its cleared
or preset level.

Every trial starts from a settled flip-flop. A CLK pulse 1.5 ns wide sets
the starting state, and CLK then stays low for at least 2 ns before the
measured rise, with a hold's D moved to the value to capture 1.9 ns before
the clock ramp. After reset has held it, the master of sh_dffr at ss takes
about 0.5 ns to charge to the rail through its transmission gate, and the
master of sh_dffsr over 1 ns to settle after D moves, so a removal or hold
searched sooner comes out too small. With CLK low for 3 ns instead of 2,
sh_dffr's removal at (0.15, 0.15) and sh_dffsr's hold of D rising at (1.0,
0.01) at ss moved by 0.0 and 0.3 ps (``::constraint::deck`` at those two
points). The settled CLK to Q is taken with the data 1.5 ns or more clear of
the clock ramp, and the data edges and the clock ramp are placed so that
every trial window ends by 8 ns.

The search starts from the neighbouring grid point's answer,
takes secant and Newton steps to 1 ps for the 10% point and then steps and
bisects to 1 ps for the capture-failure edge, which bounds it and is written
beside each value. Each stage stops after 20 trials, and a table whose
brackets are still open fails.

Pin capacitance is the charge a full ramp draws, divided by VDD. CLK and
CLKB are each measured with the other driven the exact opposite way, at both
stored states and on both edges, and the Liberty takes each pin's largest
figure, with rise and fall capacitance where the two edges differ by more
than 2% (the flip-flop pages, section Clock pins in the Liberty). Leakage is read from an
operating point in four states of each flip-flop (Q = 0 and 1, CLK low and
high) and two of the head. Internal energy is the supply charge times VDD,
less leakage and the load's C V², for each CLK edge, each D edge in each
clock phase, and for the head each CK edge.

Figures
-------

sh_dffr, CLK to Q rise at tt_025C_1v80 (ps; rows CLK slew, columns load),
from ``make char``, as are the other figures of this section:

=========  ======  ======  ======  ======  ======
slew (ns)  0.5 fF  2 fF    5 fF    10 fF   20 fF
=========  ======  ======  ======  ======  ======
0.01       141.9   168.6   214.7   284.4   421.5
0.15       194.2   220.8   266.7   336.6   473.9
1.0        363.9   393.2   441.0   512.4   650.7
=========  ======  ======  ======  ======  ======

sh_dffr, setup of D rising at tt_025C_1v80 (ps; rows data slew, columns
clock slew, the capture-failure edge in brackets):

=========  =============  =============  =============
slew (ns)  0.01           0.15           1.0
=========  =============  =============  =============
0.01       136.5 (83.8)   141.9 (124.1)  381.9 (349.7)
0.15       179.3 (126.9)  185.5 (163.1)  431.4 (398.3)
1.0        420.5 (283.5)  405.9 (294.9)  813.5 (762.5)
=========  =============  =============  =============

Setup for D falling plus hold for D rising comes out negative with slow
clocks (down to -118.5 ps at tt): the clock-gated feedback switches on during
a slow clock ramp and favours the level the latch already holds.

Checks
------

signoff ``liberty``, ``arcs`` and ``logic`` pass on both libraries (``signoff
run signoff/shale.toml``): OpenSTA and Yosys read them, every delay and slew
table agrees with a fresh ngspice run at its grid point within 5% or 2 ps,
the cells work at each stated constraint and are disturbed 30% short of it,
and capacitance, leakage and energy agree within a factor of 1.35.
``tests/char.test`` compares CLK to Q of sh_dffr with a hand-written deck
(within 2%), the clock pin capacitances with the flip-flop pages' hand counts
and the head's edge energy with a hand-written deck. ``tests/constraint.test``
repeats one setup point of sh_dffr at tt in a separate deck. In a second
deck of its own, with CLK low for over 2.2 ns before the measured rise, it
reads five values of the committed ss Liberty and runs each: the removal of
RESET_B of sh_dffr at (0.15, 0.15), where Q must stay within 10% of cleared,
and three holds of D rising and a recovery of RESET_B of sh_dffsr, where
CLK to Q must stay within 10% of settled (constraint-5.*).
``tests/test_liberty.py`` reads the
libraries apart from the Tcl writer and compares every table value with the
measurements, and the CLK and CLKB capacitance with the hand counts.

The head's CK edge energy is written on both CLK and CLKB, because signoff's
``arcs`` compares each output's energy with the whole edge; OpenSTA then
counts the head twice in a power report. The pending list keeps that as a
tool row.

Run time on 2 cores (``taskset -c 0,1``, with other jobs on the machine's
other cores): 94 s for ``char/char.tcl`` (38 processes, 718 transients) and
256 s for ``char/constraint.tcl`` (20 processes, 3240 transients, 12.9 a
constraint value, about three times the plan's estimate of 4). On the
machine's 8 cores ``char/constraint.tcl`` took 78 s.
