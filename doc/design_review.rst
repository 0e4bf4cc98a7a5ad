Design review
=============

The plan was reviewed once before any drawing (rows R1 to R11) and a second
time by reading (cases 8.1 to 8.4). Each row says what fails, how we answer
it and what covers it today. A row whose test is not built yet says so, and
the same item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Loading the kit's models costs about 5 s per ngspice process, so one
       process per measurement overruns CI by hours.
     - high
     - One ngspice process per cell, corner and table, with sweeps and
       secant searches inside it and iteration limits by count.
     - Not built yet: characterisation comes with ``char/``. Its time on 2
       cores goes into ``doc/ci_budget.rst`` then.
   * - R2
     - A 0.26 um met2 rail takes no via2, so pdngen drops every met4 stripe.
     - high
     - Rails 0.28 um wide, tracks 1 and 7 empty of met2.
     - ``make pdn``: a row of sh_tap and sh_clkdrv with met2 follow-pins and
       met4 stripes, where every stripe must land with vias on every rail,
       and a copy with 0.26 um rails that must fail. Signoff ``routed`` is
       not built yet.
   * - R3
     - A stitch's via1 pad on the cell edge reaches into the next row and
       touches a control pin that stops only 0.07 um short of the edge.
     - high
     - Pins stop 0.27 um short of each edge; the stitch pad is 0.32 um
       along the edge and 0.26 um across it, so it reaches 0.13 um over.
     - Signoff ``abutment`` and ``lef`` on sh_tap and sh_clkdrv (pass).
       Signoff ``routed`` is not built yet.
   * - R4
     - Set or reset only in the clocked feedback reaches the master in one
       clock phase, so Q glitches at each CLK rise while it is held.
     - high
     - Set and reset act on the unclocked forward gate of each latch, with
       one polarity in both latches (case 8.1).
     - Not built yet: the vector sessions and signoff's removal probe come
       with the flip-flops.
   * - R5
     - Fully tied dummies short D or Q to a rail where a stack must end on
       a signal.
     - medium
     - At a signal end the dummy's gate and outer diffusion go to the
       supply, its inner diffusion stays on the signal, and the CDL lists it.
     - Signoff ``lvs`` on sh_clkdrv, whose DN7 is such an off dummy beside
       CLKB (pass). The planted fault that removes a dummy's supply contact
       comes with sh_dffr.
   * - R6
     - The planned widths were short of the contact and spacing rules.
     - medium
     - Width is gates, plus a column per extra diffusion chain, plus
       dummies, plus two empty edge columns.
     - ``CELL.area_um2`` in every signoff run (sh_tap 2.50 um², sh_clkdrv
       12.51 um²). The kit comparison comes with the flip-flops.
   * - R7
     - reg8's Liberty and the energy benches overrun their CI budget.
     - high
     - 3 by 3 reg8 tables from shared transients, energy benches of 10
       cycles at tt only, reg8 on its own budget line.
     - ``doc/ci_budget.rst`` has each step measured on 2 cores. reg8 and the
       energy benches are not built yet.
   * - R8
     - Textbook gate capacitance is about twice the charge a gate really
       switches, which puts a correct design at the edge of the CV² band.
     - medium
     - Gate capacitance is charge over swing, measured per device size.
     - ``tests/column_load.test`` counts the head's column load by hand
       from charge-based gate capacitance and compares it with a
       simulation. The energy cross-check is not built yet.
   * - R9
     - A doubled flip-flop clock energy in Liberty is not caught, since the
       flip-flop draws almost nothing from VDD at a clock edge.
     - medium
     - Plant the doubling on sh_clkdrv's CK energy.
     - Not built yet: it comes with the Liberty of sh_clkdrv.
   * - R10
     - reg8's supply on met3 is never reached by a sky130hd block, which
       connects macros on met4 and met5.
     - medium
     - reg8 carries VPWR and VGND on met4 stripes.
     - Not built yet: it comes with reg8.
   * - R11
     - sh_dffre cannot tile a reset word with 1 bits, and no column is left
       for an enable.
     - medium
     - A set twin sh_dffse; DE and DEB columns reserved.
     - DE and DEB are reserved as columns 12 and 13 in ``tech/rules.tcl``.
       The second ring is not built yet.

Second review
-------------

These cases were found by reading the plan. Case 8.1 was run as a schematic
deck at tt (``tests/cases/review/run.sh`` on the two decks in
``tests/cases/review``); case 8.4 was checked against the kit's technology
LEF. Cases 8.2 and 8.3 were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 8.1
     - With NAND2 forward gates in both latches, reset forces the two
       latches to opposite data, and a NAND3 cannot tell set from reset.
       Held: the plan's sh_dffr as a schematic gave Q = 1.80 V with RESET_B
       low and CLK low, and 0 V once CLK rose.
     - high
     - Master NAND2(m, RESET_B), slave NOR2(s, RESET) from a local inverter:
       the same deck gave Q below 0.05 V in both phases. sh_dffsr takes the
       compound gates of the same polarity. This adds two devices to
       sh_dffr's count.
     - Not built yet: the rule stands in the sh_dffr and sh_dffsr rows of
       ``signoff/pending`` and comes with their vector sessions.
   * - 8.2
     - A setup or hold time stated at the capture-failure edge passes
       timing while CLK to Q there is far longer than its table.
     - high
     - State setup, hold and recovery where Q is right and CLK to Q has
       grown by at most 10%; the failure edge only bounds the search.
     - Not built yet: it comes with ``char/``.
   * - 8.3
     - Nothing limits the skew between CLK and CLKB, so a routed block can
       race through while hold timing passes.
     - high
     - A maximum skew, met by the head and used in characterisation.
     - The head now holds 30 ps at the far end of its own 8-slice column at
       both corners (``clkdrv_column`` rows). Characterising at the worst
       skew, the datasheet limit and a check at every flip-flop of a routed
       block are not built yet.
   * - 8.4
     - The router's via2 on D (track 3) has 0.28 by 0.37 um of met2, which
       leaves 0.13 um to a wire on track 4, under met2.2.
     - medium
     - Tracks beside D and Q stay empty of met2 within 0.65 um of each
       pin's via2 site, which lies on a gate column (``tech/rules.tcl``).
     - Not built yet: pin access in OpenROAD on the first flip-flop comes
       with sh_dffr.
