Slice template
==============

Every shale cell is drawn on one template: a strip one bit pitch high, with
data running along it on met2 and control running across it on met1. A bit
slice of reg8 is a row of such cells, and slices are stacked with every other
one flipped (MX), so that neighbours share a rail and the n-well. The numbers
live in ``tech/rules.tcl``, each with its reason; this page explains them.

Site and tracks
---------------

The site ``shale`` is 0.46 um wide and 3.40 um high. The width is one
contacted gate (0.15 gate, 0.055 to each licon, a 0.17 licon) rounded up to
the kit's met2 routing pitch, and the height is ten 0.34 um tracks, the
kit's met1 pitch. Both are whole multiples of the router's pitches, so a cell
placed on any site has its pins on the router's grid.

The height is set by the gate contacts between the rows rather than by the
met2 tracks. A flip-flop needs three poly contact levels there (see Rows),
and eight tracks leave room for only two.

Columns and tracks are counted from the cell's lower left corner.

======================  ======================  ===================================
grid                    position                use
======================  ======================  ===================================
gate column ``c``       x = 0.23 + 0.46 c       one gate, under the kit's met2 tracks
diffusion column ``k``  x = 0.46 k              one contacted source or drain
half column ``m``       x = 0.23 m              li1 and met1 vertical tracks
track ``j``             y = 0.34 j, j = 0..10   li1, met1 and met2 horizontal tracks
======================  ======================  ===================================

Odd half columns are gate columns and even ones are diffusion columns. A
0.17 um li1 wire or a 0.14 um met1 wire on one half column leaves less than
the spacing rule to a wire on the next, so at any height only one of two
neighbouring half columns may carry metal. The table names a track by layer,
direction and index: ``li1v.6`` is li1 at x = 1.38, ``m2h.4`` is met2 at
y = 1.36. li1 may also run along the contact line of either row
(``li1h.ncon``, ``li1h.pcon``), over the gates, to join contacts and gate
pads of one net where no contact of another net lies between them. The first
and last gate column of a cell hold no gate, so that diffusion keeps 0.315 um
from the side edges.

Rails
-----

VGND runs on met2 along track 0 and VPWR along track 10, 0.28 um wide and
centred on the cell edge. Met1 is left free for the vertical control lines,
and 0.28 um is the least met2 that takes a via2, so pdngen's follow-pins and
the reg8 supply stripes land on it (R2). Tracks 1 and 9 stay empty of met2,
because a 0.14 um wire there would sit 0.13 um from the rail. Signals use
tracks 2 to 8, and every flip-flop has D on track 3 and Q on track 5.

Under each rail runs a 0.17 um li1 strip, and supply diffusions reach it on
li1. A stitch joins strip and rail on a half column that carries no control
line: an mcon, a met1 pad 0.32 um along the edge by 0.26 um across it, and a
via1. Half of the pad lies in the next row, 0.13 um past the edge, so every
met1 pin stops 0.27 um short of the top and bottom edge. Two cells stacked in
any placement then keep 0.14 um of met1 between a stitch and a pin.

Rows
----

The n row ``n0`` lies under the p row ``p0``. The n-well starts at y = 1.70
and runs to the top edge in every cell, so flipped rows share it. Devices are
``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` with L = 0.15 um
and W from 0.42 um.

The heights below are fixed for every cell. The reasons are the kit's
contact and implant rules, and they set the widths a row may have.

=========  ==========  ================================================
level      y (um)      what sits there
=========  ==========  ================================================
track 0    0           VGND rail and li1 strip
n0 bottom  0.315       ndiff starts here; W up to 0.94 (0.43 beside a pc.n contact)
ncon       0.525       licons of n0, li1 pads 0.33 um high
pc.n       1.02        gate contacts of n-only and shared poly (track 3)
pc.g       1.53        gate contacts of any poly (li1 pad on tracks 4 and 5)
pc.p       2.04        gate contacts of p-only and shared poly (track 6)
p0 top     3.085       pdiff ends here; W up to 0.725
pcon       2.875       licons of p0
pin ends   0.27, 3.13  met1 pins
track 10   3.40        VPWR rail and li1 strip
=========  ==========  ================================================

Diffusion keeps 0.315 um from every cell edge. Magic grows nsdm and psdm
0.125 um around diffusion, so the implants of two neighbours meet exactly
0.38 um apart, the implant spacing rule, whichever way the cells abut or
flip. No implant is drawn as its own shape. The p row is limited to 0.725 um because
a gate contact on pc.p must keep 0.11 um from the p implant (licon.9), which
Magic checks as 0.235 um to p diffusion. A poly contact therefore never sits
inside the p implant. The n row is limited to 0.94 um because n diffusion
must keep 0.19 um from a gate contact on pc.g (licon.14). The n-well edge
alone would allow 1.045 um.

Gate contacts sit between the rows, on three levels 0.51 um apart. A poly
pad is 0.27 um high, and pads on neighbouring gate columns lie only 0.13 um
apart in x, so they keep the poly spacing (poly.2) only when their levels
differ by 0.48 um or more. Any gate may be contacted on pc.g. A gate shared
by both rows may also use pc.n or pc.p, and a gate that only one row uses
(a dummy, or a column whose two devices take different nets) is contacted on
pc.n below the well edge or on pc.p above it. Whatever levels the two
neighbours of a column use for single pads, one of the three stays clear of
both. A column with a split gate takes pc.n and pc.p, which leaves pc.g for
its neighbours. Neighbouring gates of one net are joined by a poly bar on the
contact level, and a contact may sit on the bar over a supply diffusion, whose
li1 runs to the rail and leaves the band free.

Dummies
-------

A dummy closes each end of a diffusion stack. Where the stack ends on a
supply, its gate, source and drain are all on that supply, and LVS drops it.
Where it ends on a signal, the gate and the outer diffusion are on the supply
and the inner diffusion stays on the signal, an off device that the CDL
lists (R5). Dummy gates are tied on pc.n (n row) or pc.p (p row), at the
outer diffusion column, with a short poly jog from the gate column.

Control columns
---------------

The column straps of reg8 pass every slice at the same x, so every flip-flop
keeps the control lines on fixed gate columns, counted in its own columns.

==========  ======  ==========================================
line        column  note
==========  ======  ==========================================
CLK         5       under the head's CLK pin
CLKB        9       under the head's CLKB pin
RESET_B     12      over the reset inverter's gates in sh_dffr
SET_B       13
DE          15      reserved for the enable slices
DEB         17      reserved for the enable slices
==========  ======  ==========================================

Both heads, ``sh_clkdrv`` and ``sh_clkdrv_2``, sit on the flip-flop's origin,
which puts their CLK pins (column 5) over column 5 and their CLKB pins
(column 9) over column 9. ``sh_clkdrv`` covers columns 0 to 13 and
``sh_clkdrv_2`` columns 0 to 21, so RESET_B and SET_B cross the head row on
their way to the macro's top edge, and neither head has met1 within spacing
of those two columns. DE and DEB are clear of ``sh_clkdrv``, and DE is not
clear of ``sh_clkdrv_2``, whose CKN via stack sits on half column 32 beside
it. The second ring, which uses DE and DEB, has to settle that.
A flip-flop carries no met1 of another net within met1
spacing of any control column, whether it uses the line or only keeps it
free for the tiler's strap. The table marks a flip-flop with ``-control yes``
on its cell line, and the track checker then reports every control pin off
its column and every met1 shape too close to a strap.

The columns were first put at RESET_B 1, SET_B 3, DE 12 and DEB 13, all six
lines within the left 14 sites. Under them only 11 of the first 28 half
columns kept met1 free, and no routing of sh_dffr was found at 19 or 20
sites (the sh_dffr page, section Layout). With RESET_B over the reset gates and
SET_B, DE and DEB at the right end, the master and slave latches keep met1
free between the clock columns, and the first sh_dffr routed at 19 sites.
Redrawn on paired clock columns it is 21 sites wide (the sh_dffr page).

D and Q are reached by the router with a via2 from met3. The router's via2
has 0.28 by 0.37 um of met2, which leaves 0.13 um to a wire on the next
track, so tracks 2 and 4 beside D, and 4 and 6 beside Q, stay empty of met2
within 0.65 um of each pin's via2 site, and the site lies on a gate column.

A drawn example
---------------

``sh_clkdrv`` is 14 sites wide. Its table lists the two rows, then each
device by row, first gate column, finger count and orientation, then the
gate contacts, the wires by track and the pins. The sketch shows the columns
of the n row, with the diffusion nets under the gates::

    gate column   0    1     2     3     4     5     6     7     8     9     10    11    12    13
    n0 gate            DN1   MN1   MN1   MN2   MN2   MN3   MN3   MN4   MN4   MN4   MN4   DN12
    n0 net         VGND  VGND  CKN   VGND  CLK   VGND  CKP   VGND  CLKB  VGND  CLKB  VGND  VGND
    diff column    1     2     3     4     5     6     7     8     9     10    11    12    13

``device MN2 n0 4 -nf 2 -orient R0 -g CKN -s VGND -d CLK`` puts two fingers
on gate columns 4 and 5 with the source on the left, so diffusion columns 4,
5 and 6 carry VGND, CLK and VGND. The p row repeats the order with VPWR.
``bar pc.g 4 7 CKN`` joins the four CKN gates of MN2 and MN3, and
``pc 12 pc.g CKN -gate 5`` contacts the bar on half column 12, over the VGND
diffusion of column 6. ``wire li1v.6 ncon pcon CKN`` joins the n and p
drains of the input stage on li1, and ``wire li1h.4 6 12 CKN`` carries CKN
along track 4 to that contact. The CLK drains on half column 10 have no li1
between the rows: ``via mcon 10 ncon CLK`` and ``via mcon 10 pcon CLK`` lift
them to the met1 pin, which joins them.

The track checker (``make check-tracks``) reads the .mag and the table and
reports every li1, met1 or met2 shape that no table line declares, and every
declared one that is not drawn.

Changes from the plan's starting numbers
----------------------------------------

The plan (shale-slice architecture, section Slice template) started from a
bit pitch of 2.72 um, eight tracks with signals on tracks 2 to 6. The pitch
was moved to 3.40 um, ten tracks, while sh_dffr was being drawn, as the plan
allows ("If sh_dffsr does not fit, the pitch becomes 10 tracks"), and every
number on this page is the 10-track value. At 2.72 um the band between the
rows held only two poly contact levels far enough apart to sit side by side,
1.02 and 1.50 um (0.48 um apart). A flip-flop column with a split gate took
both of them, one pad for the n gate and one for the p gate, and left its
neighbours no level for their own contacts. At 3.40 um there are three
levels 0.51 um apart (pc.n, pc.g and pc.p), as described under Rows.

sh_dffsr, the densest central cell, is drawn on the same ten tracks: its
signals use met2 tracks 2 to 8 and all three contact levels, and it needs
26 sites at that pitch (the sh_dffsr page). The pitch decision therefore
stands at ten tracks (3.40 um) for every flip-flop.

The taller pitch raises the area by a quarter, and the flip-flops came out
wider than the plan's targets (21 sites for sh_dffr against 18, 26 for
sh_dffsr against 22). reg8 tiles sh_dffr and sh_dffs, so with sh_dffs no
wider than sh_dffr a slice is 1 + 2 + 21 + 1 = 25 sites (11.50 um), and reg8
with its head row is about 9 x 11.50 x 3.40 = 352 um², against the plan's
9 x 10.12 x 2.72 = 248 um².

The plan put nwell, nsdm and psdm on one line at y = 1.36. The n-well edge is
one straight line in every cell as planned, now at 1.70 in the taller slice,
but the implants are grown by Magic from the diffusion, with diffusion
0.315 um from every edge. That keeps every poly contact out of the p implant,
which a straight implant edge would not allow for contacts between the rows.
The contact lines, the three gate contact levels, the row width limits, the
stitch pad (0.32 by 0.26, since via1 needs 0.085 um of metal on two opposite
sides) and the control columns are new.
