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
``make all``: LEF and GDS of 2 cells            3.0           2
``make tests``: tcltest suites (29 tests)       11.0          2
``make check-tracks``                           0.1           2
``make pdn``: rail proof and 5 failing cases    1.8           2
``signoff run signoff/shale.toml``              22.1          2
total                                           38.0
==============================================  ============  =========

The whole ``.ci/run`` took 37 s under ``taskset -c 0,1`` in a clean clone
with an empty HOME.

The plan's later lines (characterisation 17 min, reg8 Liberty 10 min, the
signoff run with faults 20 min, the routed block and the reference flow 5 min
each, the energy benches 5 min) are estimates until each is built, and they
add up to 57 minutes before installs. The characterisation line is measured
at its landing (R1, R7).
