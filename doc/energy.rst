Column energy
=============

Energy per clock at 1.8 V is what the library is for, so we measure it on a
whole column rather than on one cell. ``bench/energy.tcl`` (signoff bench
``energy_column``) builds one deck template for two sides and simulates each
at data activity 0, 0.5 and 1:

======  ======================================================================
side    circuit
======  ======================================================================
ours    the extracted ``sh_clkdrv_2`` driving eight extracted ``sh_dffr`` on
        common CLK and CLKB, as reg8 will join them
kit     eight ``sky130_fd_sc_hd__dfrtp_1`` extracted from the kit's layout,
        all on one CK
======  ======================================================================

Both sides have RESET_B high after a 1 ns reset at the start, 2 fF on every
Q and a 10 ns period. CK and each D come through a ``sky130_fd_sc_hd__buf_2``
fed from an ideal source with 100 ps edges. The buffers sit on their own
supply, and that supply is counted, so each side pays for its input pins as
it would in a block. This matters because the pins differ. Our D pin drives
a transmission gate, so the master node behind it charges from the same
driver, and our tt Liberty gives it 8.30 fF. The kit's D pin drives two
gates and its Liberty gives 1.98 fF. Our CK pin is the head's 4.44 fF,
against eight kit CLK pins of 1.79 fF each.

The head is ``sh_clkdrv_2`` because reg8 is tiled under it while its column
loads a phase past ``sh_clkdrv``'s max_capacitance (the Column heads page):
eight ``sh_dffr`` put about 35 fF on CLK against ``sh_clkdrv``'s 32.5 fF.
``tclsh bench/energy.tcl -head sh_clkdrv`` runs the same column under the
8-slice head. An ideal source takes back half
of the charge energy on every fall, so a bench driven from ideal sources
undercounts the inputs on both sides (review R23).

Counting the energy
-------------------

Each side runs 2 warm-up cycles and 8 measured cycles (100 ns). CK rises a
quarter into each cycle and falls at three quarters, and D moves at the
middle. The data patterns are fixed files in ``tests/cases/energy``
(``activity_0.pat``, ``activity_0.5.pat``, ``activity_1.pat``), one word of
D a cycle, and the bench refuses a file whose D or Q activity over the
measured cycles is not exactly what its name says. The activity 0.5 pattern
toggles every bit on every second cycle, with the bits in four phases.

Every supply is a separate source: the input buffers, the head and the
flip-flops on our side, the input buffers and the flip-flops on the kit's.
The energy of a side is the sum of V times I over the measured cycles for
each of them, divided by 8. The head reaches the column through two 0 V
sources, so the net charge into the flip-flops' CLK pins around each CK rise,
and into their CLKB pins around each fall, splits the head's supply energy
into the clock pins and the head's own nets.

We use the kit's side extracted by ``signoff extract`` in exactly the same
way as ours (C only, the kit's combined models), so that the two sides carry
the same kind of wiring capacitance. A schematic would leave the wiring
out, and in the first ``sh_dffr`` that was 5.0 of the 8.85 fF of clock a bit
switches (shale-slice architecture, section Switched capacitance).

Switched C V² cross-check
-------------------------

The second method adds up C V² over every extracted net of both sides, from
the same transient:

* Each net's capacitance is its extracted wire (Magic's coupling capacitors
  are counted on both nets) plus the charge-based capacitance of every gate
  and diffusion on it (review R8). One extra ngspice run takes each device
  size of the extracted netlists through the full swing, a gate with its
  diffusions and body at the rail where it is off, a diffusion with the gate,
  the other diffusion and the body there, and divides the charge by VDD. A
  minimum ``nfet_01v8`` gate comes to 0.53 fF and a minimum ``pfet_01v8`` to
  0.45 fF at tt.
* Each net's swing is the sum of its rises between points a quarter cycle
  apart, each taken 1.25 ns after an edge. Feedthrough and overshoot at the
  edges therefore count for nothing, while a stack node that only reaches
  part of the swing counts for that part. An earlier form of the bench that
  summed every rise of the raw waveform gave CK 8.7 rises where it made 8,
  and a D pin 4.9 where it made 4 (activity 1). A glitch that comes and goes
  between two points is missed.
* The energy of a net is its capacitance times VDD times its swing.

Nets are grouped into terms by the supply that charges them, and each term is
compared with that supply:

=======  ===========================================  ==========================
term     nets                                         measured energy
=======  ===========================================  ==========================
clock    CLK and CLKB on the flip-flops' side         charge through the 0 V
                                                      sources times VDD
head     the head's inner nets and its side of CLK    head supply less the clock
         and CLKB                                     term
data     the flip-flops' inner nets and Q             flip-flop supply
inputs   CK, each D, the buffers' inner nets, and     input buffer supply
         any inner net that shares a channel with an
         input (our master node behind its
         transmission gate)
cells    every net of the kit's flip-flops and Q      kit flip-flop supply
=======  ===========================================  ==========================

Each side's ratio (measured over switched) is judged, and so is each term
whose switched energy is at least 5% of its side's. Below that a ratio is a
quotient of two numbers near zero: our data nodes at activity 0 switch
1.2 fJ a cycle. The head's edge energy appears once, in the head's supply,
and the pins' share of it is taken off before the head is compared (review
R24). Specification rows hold each side's ratio at each activity between 0.7
and 1.4, and the least and greatest judged term ratio within the same band.

The head's term reads highest, 1.319 for ``sh_clkdrv_2`` and 1.284 for
``sh_clkdrv`` (1.382 for the first head). For the first head, a scratch deck,
not kept, of the head alone at tt into 33.2 and 38.3 fF drew 34 to 37 fJ a
cycle beyond its loads' C V² with CK edges from 10 to 300 ps, so the excess
was not short-circuit current from a slow input. We put most of it down to
the gate-drain overlap of the head's inverters, which swings through twice
VDD while the count takes every capacitance over one swing; that part was
not simulated apart, and not looked at again for the present heads.

Results
-------

From ``signoff sim signoff/shale.toml energy_column --corner tt_025C_1v80``
(tt, 25 C, 1.8 V), energy per cycle in fJ:

========  ======  =====  ==========  ======  =====  ==========  ===========
activity  ours    C V²   ours ratio  kit     C V²   kit ratio   ours / kit
========  ======  =====  ==========  ======  =====  ==========  ===========
0         405.5   370.6  1.094       428.1   375.9  1.139       0.947
0.5       648.9   577.9  1.123       664.6   571.4  1.163       0.976
1         892.1   785.1  1.136       900.5   766.4  1.175       0.991
========  ======  =====  ==========  ======  =====  ==========  ===========

Under ``sh_clkdrv`` (``tclsh bench/energy.tcl -head sh_clkdrv``, tt) our side
takes 328.8, 570.7 and 812.5 fJ (ratios 0.768, 0.859 and 0.902). Under the
first head, with one inverter to CLKB and two to CLK, it took 286.2, 527.1
and 768.0 fJ (ratios 0.668, 0.793 and 0.853), and with the first drawing of
``sh_dffr`` as well 315.4, 552.3 and 789.2 fJ (the sh_dffr page compares the
two drawings). The shared input stage that holds the skew over the CK slew
range costs most of the difference: the head's own nets take 161.6 fJ a
cycle under ``sh_clkdrv_2``, 85.3 fJ under ``sh_clkdrv`` and took 34.5 fJ
under the first head. The budget rows (``energy_column_ratio_a0`` at most
0.55 and ``energy_column_ratio_a05`` at most 0.70) are not met, and stand in
``signoff/pending``.

Where our side's energy goes, from the same run (share of the side's
energy, with the term's cross-check ratio):

==================  ================  ================
term                activity 0        activity 1
==================  ================  ================
clock pins          200.9 fJ, 49.5%   202.4 fJ, 22.7%
                    (0.955)           (0.962)
head                161.6 fJ, 39.9%   161.6 fJ, 18.1%
                    (1.319)           (1.318)
data nodes          -1.2 fJ, -0.3%    267.3 fJ, 30.0%
                    (not judged)      (1.130)
input buffers       44.2 fJ, 10.9%    260.9 fJ, 29.2%
                    (1.219)           (1.210)
==================  ================  ================

The clock pins and the head are most of the energy at low activity. The
pins take 200.9 fJ a cycle against 8 x (4.40 + 3.77) fF x 1.8² = 211.7 fJ
from the Liberty's pin capacitances, which are each pin's larger stored
state. At activity 0, when no data node switches, the data nodes' supply
gives back 1.2 fJ; that term is under the 5% share at which a term is
judged, and its cause was not looked into. The kit side's flip-flops take
344.8 fJ at activity 0, with their clock inverters inside them, and its
input buffers 83.3 fJ against our 44.2 fJ, because eight CLK pins load its
CK buffer. At activity 1 our input buffers pay 261 fJ against the kit's
223 fJ, for our larger D pin (8.30 fF against 1.98 fF).

With ideal sources
------------------

With ``tclsh bench/energy.tcl -drive ideal`` the buffers go and the ideal CK
and D sources drive the pins directly, and every source's energy is counted,
as in the first measurement that shale-slice architecture gives (section
Switched capacitance). That measurement integrated 7 cycles and the bench
integrates 8:

========  ============  ============  =============
activity  ours (fJ)     kit (fJ)      ours / kit
========  ============  ============  =============
0         268.2 (266)   354.6 (349)   0.756 (0.76)
0.5       440.5 (438)   525.8 (519)   0.838 (0.84)
1         612.6 (610)   696.4 (688)   0.880 (0.89)
========  ============  ============  =============

The table is for the first drawing of ``sh_dffr``, which that measurement
used. The architecture's figures are in brackets, and every one is within
2%. The buffered ratio at activity 0 was then 0.737, close to the
architecture's 0.74 with CK paid at C V². The redrawn ``sh_dffr`` gives
238.9, 409.0 and 579.3 fJ with ideal sources (ratios 0.674, 0.778 and 0.832,
same command at tt), both under the first head; the ideal-source runs were
not repeated for the present heads. The cross-check is not made with ideal
sources, since a source that takes charge back on its fall is no supply.

Tests
-----

``tests/energy.test`` runs our side at activity 0 and 1 and the kit's at
activity 0, and doubles the switched energy of each term in turn, then its
measured energy: each doubled term leaves the band. The tightest case is the
head counted twice in C V², at 0.69. It also compares the clock term with the
Liberty's clock pins (within 10%), and fails a missing or garbled netlist, a
pattern file whose D or Q activity is off by one toggle, a garbled pattern,
and a side whose simulation fails. The planted fault
``energy_edge_counted_twice`` leaves the pins' charge in the head's term, so
the clock edge is counted twice, and signoff's ``faults`` check finds the
row ``energy_column_term_greatest`` failing.

The bench's six runs and the device run took 37 s on 8 cores and 55 s on
2 (the CI budget page).
