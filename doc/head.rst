Column heads sh_clkdrv and sh_clkdrv_2
=======================================

A column head sits at the top of a reg8 column and turns the block's clock CK
into the two phases CLK and CLKB that run down the column on met1. The
flip-flops have no clock inverters of their own, so each bit's clock cost is
the charge of its clocked gates and its share of the two lines. There are two
heads with the same circuit: ``sh_clkdrv`` for reg8's 8-slice column and
``sh_clkdrv_2``, with twice the output drive, for a 16-slice column or a
routed block.

Circuit
-------

CK enters one input stage (I1), which both phases share. Its output CKN is
sharp whatever the CK ramp, so the split after it sees the same edge at any
CK slew. CLK is one inverter after CKN (I2) and CLKB two (I3, then I4). The
stage that CLKB lags by is made up by sizing: I4 has twice I2's fingers, so
CLKB's edges are faster into the same load and cross CLK's near the middle.

The first head took CLKB from CK through one inverter and CLK through two.
The two input inverters switched at different points of a slow CK ramp, and
with a 0.9 ns CK transition the routed block saw 330 ps between the phases
at tt. With the shared stage the skew moves by less than 10 ps from a 0.01 ns
to a 1.0 ns CK slew (table below).

=======  ===========  ===================  ===================  ===================  ===================
stage    from, to     sh_clkdrv nfet       sh_clkdrv pfet       sh_clkdrv_2 nfet     sh_clkdrv_2 pfet
=======  ===========  ===================  ===================  ===================  ===================
I1       CK, CKN      2 x 0.42 / 0.15      2 x 0.72 / 0.15      2 x 0.42 / 0.15      2 x 0.72 / 0.15
I2       CKN, CLK     2 x 0.42 / 0.15      2 x 0.72 / 0.15      4 x 0.42 / 0.15      4 x 0.72 / 0.15
I3       CKN, CKP     2 x 0.42 / 0.15      2 x 0.72 / 0.15      4 x 0.42 / 0.15      4 x 0.72 / 0.15
I4       CKP, CLKB    4 x 0.42 / 0.15      4 x 0.72 / 0.15      6 x 0.42 / 0.15      8 x 0.72 / 0.15
=======  ===========  ===================  ===================  ===================  ===================

The p row is 0.72 um wide, the most the row allows under a gate contact on
pc.p, because the pfets set the slower edge of every stage. The sizes were
chosen in schematic sweeps over the column model below (scratch decks, not
kept) and then checked on the extracted cells. Extracted, CLKB came out 20
to 30 ps later at the CK rise at ss than in the schematic, so I4 of
``sh_clkdrv`` took a fourth n finger and I3 of ``sh_clkdrv_2`` a fourth
finger in each row. The plan's counts (13 and 17 transistors) do not hold
the skew: the design review, R21, gives the failing case.

``sh_clkdrv`` has 20 transistors in 14 sites and ``sh_clkdrv_2`` 34 in 22
sites. Each row is closed by a dummy tied to its supply at both ends, and
``sh_clkdrv_2`` has two more n dummies under the p fingers of I4 that have
no n partner.

Before and after
----------------

The first head (``sh_clkdrv`` at 31db7dc: I1 and I3 both on CK, I2 after
I1) beside the two heads now. Pin capacitance is from the tt Liberty, wire is
the sum of the Cw elements on each net in the netlist of ``signoff extract
signoff/shale.toml CELL``, and the head's energy is its own term in
``energy_column`` under eight ``sh_dffr`` (``tclsh bench/energy.tcl -head
CELL`` at tt, activity 0; the first head's from the sh_dffr landing).

=================================  ===============  ===============  ===============
figure                             first head       sh_clkdrv        sh_clkdrv_2
=================================  ===============  ===============  ===============
sites, area                        10, 15.64 um²    14, 21.90 um²    22, 34.41 um²
transistors (with off dummies)     12               20               34
CK pin capacitance                 6.78 fF          4.35 fF          4.44 fF
wire on CK                         1.74 fF          1.27 fF          1.29 fF
wire on CKN                        1.22 fF          1.71 fF          3.73 fF
wire on CKP                        none             1.61 fF          2.75 fF
wire on CLK and CLKB               0.70, 0.76 fF    0.69, 0.97 fF    1.10, 1.73 fF
head's own energy a cycle          34.5 fJ          85.3 fJ          161.6 fJ
=================================  ===============  ===============  ===============

The CK pin fell because only the input stage sees CK. Everything behind it
grew: CKN now drives I2 and I3, CKP drives I4, and CLKB's driver has twice
the fingers, so the head's energy is 2.5 and 4.7 times the first head's.

Layout
------

Both heads are drawn from their tables in ``cells/NAME/NAME.tcl`` with the
drawing library, in the order dummy, I1, I2, then I3 and I4 (``sh_clkdrv``)
or I4 and I3 (``sh_clkdrv_2``), so that a CLK drain and a CLKB drain lie
eight half columns apart under the two output pins. The drains of CLK and
CLKB are joined across the rows on met1, which leaves li1 free between the
rows for the gate contacts. In ``sh_clkdrv_2`` the p drains of I4 that lie
beyond the CLKB pin are joined on li1 above the gate contacts and the n
drains below them, and CKN crosses to I3 on met2 track 5, because its li1
would have to cross the CKP drains.

Pins
----

=======  =========  ==============================================
pin      direction  layer and column (both heads)
=======  =========  ==============================================
CK       input      met1, half columns 3 and 4
CLK      output     met1, gate column 5 (half columns 10 and 11)
CLKB     output     met1, gate column 9 (half columns 18 and 19)
VPWR     supply     met2 rail, top edge
VGND     supply     met2 rail, bottom edge
VPB      n-well     not tied in the cell; a tap ties it
VNB      substrate  not tied in the cell; a tap ties it
=======  =========  ==============================================

A head sits on the origin of the flip-flops below it (``head.offset`` 0 in
``tech/rules.tcl``), so its CLK and CLKB pins lie on the flip-flops' CLK and
CLKB columns. The RESET_B and SET_B lines (columns 12 and 13) cross the head
row to the macro's top edge, and neither head has met1 near them.

Column load and skew
--------------------

Each head is held to its column by its own bench, ``clkdrv_column`` for
``sh_clkdrv`` and ``clkdrv_2_column`` for ``sh_clkdrv_2`` (both
``bench/clkdrv_column.tcl``). The bench drives the extracted head into a
column model of 8 or 16 slices. A slice is 3.40 um of met1 line (3.0 ohm),
the four minimum clocked gates a flip-flop puts on each phase, and a 1.05 fF
capacitor that brings the slice to the 3.0 fF pin budget. The column takes
24.0 fF a phase at tt for 8 slices and 48.0 fF for 16, measured as the
charge through the head's output, against a hand count of 24.08 and
48.16 fF from the charge-based gate capacitance (``tests/column_load.test``).

One ngspice run sweeps CK over the Liberty's input slews, 0.01 to 1.0 ns,
and the bench prints the skew between the CLK and CLKB midpoints at the far
end on both CK edges and the worst 20 to 80% slew of either phase, per CK
slew and the worst over all. The rows hold the worst to 30 ps and 250 ps at
both corners: ``clkdrv_skew_ck_rise``, ``clkdrv_skew_ck_fall`` and
``clkdrv_slew`` for ``sh_clkdrv``, and the ``clkdrv_2_`` rows for
``sh_clkdrv_2``. The figures below are from the signoff run in ``make test``
(``signoff run signoff/shale.toml``, benches ``clkdrv_column`` and
``clkdrv_2_column`` at tt_025C_1v80 and ss_100C_1v60), in ps.

=========  ==============  ===================  ===================  ===================  ===================
CK slew    figure          sh_clkdrv, tt        sh_clkdrv, ss        sh_clkdrv_2, tt      sh_clkdrv_2, ss
=========  ==============  ===================  ===================  ===================  ===================
0.01 ns    skew rise/fall  4.8 / 20.6           14.9 / 18.3          1.1 / 8.5            24.3 / 1.7
0.15 ns    skew rise/fall  5.0 / 20.0           14.6 / 17.8          1.2 / 8.5            24.3 / 1.7
0.4 ns     skew rise/fall  5.8 / 16.4           13.6 / 15.1          0.4 / 5.2            23.8 / 1.0
1.0 ns     skew rise/fall  8.9 / 9.1            10.3 / 8.3           6.4 / 5.8            17.1 / 9.6
worst      skew            20.6                 18.3                 8.5                  24.3
worst      slew            156.9                201.3                164.9                211.6
=========  ==============  ===================  ===================  ===================  ===================

The skew moves by at most 12 ps over the whole CK range. The first head's
skew in the routed block moved from tens of ps at a 0.15 ns CK to about
300 ps at 0.9 ns. The slew grows with the load and with a
slow CK, since a slow CK leaves the input stage's output a little softer.

Rated load
----------

Each head's Liberty states max_capacitance on CLK and CLKB, the largest
column load at which its column bench still holds 30 ps of skew on both CK
edges and 250 ps of slew over every CK slew. ``char/char.tcl`` finds it
per corner by bisection on the slice capacitor, from the nominal column up,
to 0.5 fF, and writes the lighter phase's charge over VDD. A load 0.5 fF
past the rating fails the bench's judgement and the rating itself passes
(``tests/rating.test``). From the characterisation in ``make test``
(``make char``):

=============  ===============  ===============  =================================
head           tt_025C_1v80     ss_100C_1v60     what stops it
=============  ===============  ===============  =================================
sh_clkdrv      32.5 fF          30.5 fF          skew at CK rise (tt), slew (ss)
sh_clkdrv_2    70.5 fF          58.4 fF          skew at CK rise (tt), slew (ss)
=============  ===============  ===============  =================================

A block uses the head whose rating covers its load. Eight ``sh_dffr`` put
about 35 fF on CLK (4.40 fF a pin in the tt Liberty), past ``sh_clkdrv``'s
rating, so reg8 is to be tiled under ``sh_clkdrv_2`` until the flip-flops'
pins come down to their 3.0 fF budget (design review R21). The routed block
(the Routed block page) puts 50 to 61 fF a phase on ``sh_clkdrv_2``.

The rating is an upper bound only. CLKB's driver is the stronger, so it
makes up the extra stage only under a heavy column, and the skew changes
sign as the load grows. At half the nominal column CLKB comes late by more
than 30 ps at ss: 46.8 ps at CK rise under ``sh_clkdrv`` with 4 slices
(11.7 fF) and 51.7 ps under ``sh_clkdrv_2`` with 8 slices (23.5 fF). The
Liberty states no lower bound, and the miss stands in ``signoff/pending``
(``plan:miss:head_light_load``, test rating-5.1).

Energy
------

The shared stage and the extra inverter cost energy. Under eight ``sh_dffr``
in the column energy bench (the Column energy page), the head's own nets take
85.3 fJ a cycle for ``sh_clkdrv`` and 161.6 fJ for ``sh_clkdrv_2``, where the
first head took 34.5 fJ. Its CK pin is smaller, so the input buffer's share
fell from 53.5 to 44.2 fJ. The head's energy per edge is in the Liberty as
internal power of CLK and CLKB for CK, once on each output (the pending row
``plan:view:head_energy``).
