Column head sh_clkdrv
=====================

``sh_clkdrv`` sits at the top of a reg8 column and turns the block's clock CK
into the two phases CLK and CLKB that run down the column on met1. The
flip-flops have no clock inverters of their own, so each bit's clock cost is
the charge of its clocked gates and its share of the two lines.

Circuit
-------

CLK comes from CK through two inverters and CLKB through one. A one-stage
and a two-stage path cannot match on both edges unless the pull-ups and
pull-downs are matched too, and with 0.58 um pfets beside 0.42 um nfets they
are not: with two fingers on every stage (0.64 um pfets in that trial),
CLKB fell 48 ps before CLK rose in a schematic run at tt. We therefore give the CLKB inverter one nfet finger
and two pfet fingers. Its fall then slows to the pace of CLK's rise, and the
two edges cross together on both CK edges.

=======  ===========  =======================  ==============================
stage    from, to     nfet                     pfet
=======  ===========  =======================  ==============================
I1       CK, CKN      2 x 0.42 / 0.15          2 x 0.58 / 0.15
I2       CKN, CLK     2 x 0.42 / 0.15          2 x 0.58 / 0.15
I3       CK, CLKB     1 x 0.42 / 0.15          2 x 0.58 / 0.15
=======  ===========  =======================  ==============================

That is eleven transistors against the plan's target of ten. The layout adds
an off nfet under I3's second pfet finger (gate on VGND, drain on CLKB),
which the CDL lists, and four dummies tied to the supplies at the stack ends.

Pins
----

=======  =========  ==============================================
pin      direction  layer and column
=======  =========  ==============================================
CK       input      met1, gate column 5 (half columns 11 and 12)
CLK      output     met1, gate column 3 (half columns 6 and 7)
CLKB     output     met1, gate column 7 (half columns 14 and 15)
VPWR     supply     met2 rail, top edge
VGND     supply     met2 rail, bottom edge
VPB      n-well     not tied in the cell; a tap ties it
VNB      substrate  not tied in the cell; a tap ties it
=======  =========  ==============================================

Column load and skew
--------------------

The head must drive an 8-slice column. Each slice puts the four clocked
gates of one flip-flop on each phase (two nfet and two pfet gates of
0.42 x 0.15 um) and 3.40 um of met1 line with its stubs, taken as 0.375 fF
and 3.0 ohm (0.3 fF and 2.4 ohm at the old 2.72 um pitch, scaled with the
length). That column takes 18.6 fF per phase at tt, measured as the charge
through the head's output over a full edge. Counted from the
charge-based gate capacitance of the design review (R8), it is
8 x (2 x 0.43 + 2 x 0.33 + 0.375) = 15.16 fF. In ``make test`` the column
load test (``tests/column_load.test``) drives the same eight slices from an
ideal ramp at tt, 1.8 V, 25 C and requires the charge to come within 40% of
the hand count.

The head must hold the skew between the CLK and CLKB midpoints at the far end
of that column to 30 ps on both CK edges and the 20 to 80% slew of either
phase to 250 ps, at both corners. The bench ``clkdrv_column`` runs the
extracted head into the column model. The figures below are from the signoff
run in ``make test`` (``signoff run signoff/shale.toml``), bench
``clkdrv_column`` at tt_025C_1v80 and ss_100C_1v60, after the cell was redrawn
at the 3.40 um pitch. Both corners meet the 30 ps and 250 ps limits.

=====================================  ==============  ==============
figure                                 tt_025C_1v80    ss_100C_1v60
=====================================  ==============  ==============
skew at CK rise (ps)                   13.9            8.1
skew at CK fall (ps)                   1.0             23.2
CK to CLK, later edge (ps)             138             190
CK to CLKB, later edge (ps)            124             198
worst slew (ps)                        146.5           230.5
column load per phase (fF)             18.6            18.1
=====================================  ==============  ==============

The limits are rows of ``signoff/shale.toml`` (``clkdrv_skew_ck_rise``,
``clkdrv_skew_ck_fall``, ``clkdrv_slew``). The column model stands in for
eight real flip-flops until sh_dffr is drawn. A routed block, where CLK and
CLKB are routed as separate nets, is not covered by this limit.
