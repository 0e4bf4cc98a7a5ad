CI budget
=========

CI must end within 60 minutes on 2 cores. Every step of ``make test`` is
timed on 2 cores when it lands, and the first step that pushes the total past
50 minutes is made cheaper before anything is added.

The times below were taken in a fresh clone with
``taskset -c 0,1 make STEP`` (``nproc`` reports 2 under taskset), one step
after another, from an empty ``build/``.

==============================================  ============  =========
step                                            time (s)      cores
==============================================  ============  =========
``make all``: LEF and GDS of 4 cells            2.7           2
``make block``: routed block, OpenROAD, Magic   11.3          2
``make char``: characterisation, 50 processes   353           2
``make liberty``: Liberty writer, 2 corners     1             2
skew-shift and race benches, both corners       112           2
``make routed-skew``: OpenRCX and OpenSTA       0.7           2
``make tests``: tcltest suites (127 tests)      137.6         2
``make check-tracks``                           0.3           2
``make pdn``: rail proof and 5 failing cases    0.9           2
``make pinaccess``: OpenROAD pin access         16.0          2
``signoff run signoff/shale.toml``              41.9          2
column energy bench, tt only                    58.3          2
``tests/energy.test``                           46.3          2
total                                           783
==============================================  ============  =========

Most of ``make tests`` is ngspice: the vector sessions on the extracted head
and on the sh_dffr and sh_dffsr schematics, the CK to Q deck and the clock
pin decks, which load the kit's models once for each run, and the router
runs of ``tests/route.test`` (about 20 s). The signoff run grew with the two
flip-flops' vector sessions at both corners and the four planted faults.
The pin access step places both flip-flops in every orientation.

``make test`` took 189 s inside ``.ci/run`` under ``taskset -c 0,1`` in a
clean clone with an empty HOME before the routed block landed. The block
line is ``taskset -c 0,1 make block`` from an empty ``build/block/``; the
block's tests (``tests/block.test``, 12 to 21 s) are not yet in the tests
line above. The plan's line for the routed block is 3 min.

The characterisation line adds the two drivers' own times on 2 cores,
106 s for ``char/char.tcl`` (30 ngspice processes, 456 transients) and
247 s for ``char/constraint.tcl`` (20 processes, 3192 transients, before the
settling margin grew from 0.5 to 1.5 ns; 3234 after), taken
while other jobs shared the machine, against the plan's 15 minutes. The
constraint search takes 12.7 to 12.8 transients a value, not the 4 the plan
assumed. The Liberty read test and the characterisation tests are not yet in
the tests line. The skew-shift and race-margin benches run inside the
signoff run. Their line adds four runs of ``taskset -c 6,7 signoff sim
signoff/shale.toml BENCH --corner CORNER``, one after another: ``skew`` took
28.8 s at tt and 30.4 s at ss, and ``race_sh_dffr`` 24.8 s and 27.6 s. That
is 112 s against the plan's 2 minutes, with one other ngspice job on other
cores of the machine. The routed skew check's line is the two OpenRCX
extractions and ``block/skew.tcl`` at both corners. Its tests
(``tests/routed_skew.test``, about 2.4 s) and the transient beside it
(``tests/clocknet.test``, 16.5 s) are part of ``make tests``.

With the routed skew check and its tests, ``make test`` took 833 s inside
``.ci/run`` on 2 cores in a clean clone (``taskset -c 0,1``, an empty HOME),
and the whole of ``.ci/run`` 14 min 9 s, well inside the 60 minutes. The
tcltest suites then held 258 tests. The lines above add up to less than
``make test`` because the tests line is older and smaller.

The plan's later lines (characterisation 15 min, the skew-shift and
race-margin benches 2 min, reg8 Liberty 8 min, the signoff run with faults
12 min, the routed block 3 min, the reference flow 5 min and the energy
benches 4 min) are estimates until each is built, and they add up to 49
minutes before installs (R18). The characterisation line is measured at its
landing (R1, R7).

The column energy bench (``energy_column``) line is ``taskset -c 0,1 signoff
sim signoff/shale.toml energy_column --corner tt_025C_1v80``: six column runs
and the device charge run, two at a time, 54.9 s inside the bench. Its rows
are specified at tt only, so signoff runs it once in ``spec`` and once more
for the planted fault ``energy_edge_counted_twice`` in ``faults``. The plan's
line for the energy benches is 4 minutes. ``tests/energy.test`` runs three
more column runs and the device run (46.3 s on 2 cores).

The clean clone of the column energy bench's landing ran ``CI=true
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` green in 33 min 29 s, with
``make test`` at 1979 s. The machine was slower that day: an ngspice run that
only loads the kit's models took 9.2 s against 5.1 to 5.7 s in the design
review, and in that run ``char/char.tcl`` took 228 s and
``char/constraint.tcl`` 580 s, about twice the lines above. In signoff,
``spec`` took 319 s, ``arcs`` 207 s and ``faults`` 96 s. The total is still
inside the 60 minutes, but the next step that adds ngspice time must be
measured against this slower figure.

With sh_dffr redrawn on paired clock columns, ``tests/route.test`` routes
the sh_dffr placement four times (the committed table, 95 and 96 iterations,
and once without ``notch_free``) and the sh_dffsr placement once. One run of
``taskset -c 0 python3 tech/route.py cells/sh_dffr/sh_dffr.route.json`` took
23.3 s, and the same for sh_dffsr 32.7 s, so the router's share of ``make
tests`` is about two minutes on one core.

The two column heads added characterisation time. Each head's CK table now
runs 65 transients, 40 of them for the rated-load search (the Column heads
page). In a clean clone under ``.ci/run`` on 2 cores, on a slow day,
``char/char.tcl`` took 1003 s: the four head CK tables 117 to 222 s each, and
a leakage table, which runs no transient, 17 to 33 s, nearly all of it
ngspice reading the kit's models through their ``.lib`` line. A deck that
loads only the models took 9.0 s that way and 0.4 s with the same files
included directly, with the same drain current to six digits, so
``::char::models`` now writes the section's includes itself. The rebuilt
Liberty is identical, and a leakage table takes 0.5 s. Both drivers then
took 4 min 46 s on 6 workers beside another CI run. The column benches
``clkdrv_column`` and ``clkdrv_2_column`` took 5.8 and 17.1 s at tt inside
the signoff run, and ``vectors_sh_clkdrv_2`` adds one more vector session a
corner. ``tests/rating.test`` takes about 35 s, ``tests/clocknet.test`` about
90 s and ``tests/char.test`` about 85 s on one core each.

With the heads and the model reader, ``CI=true HOME=$(mktemp -d) taskset -c
0,1 bash .ci/run`` in a clean clone was green in 33 min 5 s, with ``make
test`` at 1951 s. In its signoff run ``spec`` took 338 s, ``arcs`` 229 s and
``faults`` 99 s.

Every constraint trial now starts from a settled flip-flop, with CLK low for
2 ns before the measured rise (the Characterisation page). On 2 cores
(``taskset -c 0,1``, with other jobs on the other cores) ``char/char.tcl``
took 94 s and ``char/constraint.tcl`` 256 s for 3240 transients. In a clean
clone, ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` was green in
15 min 36 s, with ``make test`` at 918 s, ``char/char.tcl`` at 110 s and
``char/constraint.tcl`` at 269 s. In its signoff run ``spec`` took 180 s,
``arcs`` 161 s and ``faults`` 46 s.
