Design review
=============

The plan went through three rounds of review: once before any drawing (R1 to
R11), a second time by reading the plan and the specification (R12 to R15),
and a third time after the second round's fixes, against the landed template
and head (R16 to R20). Two more rounds followed once the flip-flops, the head
and the routed block had landed: one on the energy and head changes (R21 to
R25) and one from a block the project did not write (R26). The rows keep the numbers of the Design review of the
architecture. Each row says what fails, how we answer it and what covers it
today. A row whose test is not built yet says so, and the same item stands in
``signoff/pending``.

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
     - ``char/char.tcl`` and ``char/constraint.tcl`` run one ngspice process
       per cell, corner and table (50 processes), with every sweep and search
       inside the process, one thread each, from a pool sized by ``nproc``.
       Their time on 2 cores is on the CI budget page.
   * - R2
     - A 0.26 um met2 rail takes no via2, so pdngen drops every met4 stripe.
     - high
     - Rails 0.28 um wide, tracks 1 and 9 empty of met2.
     - ``make pdn``: a row of sh_tap and sh_clkdrv with met2 follow-pins and
       met4 stripes, where every stripe must land with vias on every rail,
       and a copy with 0.26 um rails that must fail. sh_dffr and sh_dffsr
       draw the same 0.28 um rails from the same rule table, and signoff
       ``lef`` and ``abutment`` pass on them; they are not in the pdn row.
       The routed block (``block/``, ``make block``) runs pdngen with met2
       follow-pins and met4 stripes over rows of sh_tap, sh_clkdrv, sh_dffr
       and sh_dffsr, and signoff ``routed`` passes on it (DRC and LVS).
   * - R3
     - A stitch's via1 pad on the cell edge reaches into the next row and
       touches a control pin that stops only 0.07 um short of the edge.
     - high
     - Pins stop 0.27 um short of each edge; the stitch pad is 0.32 um
       along the edge and 0.26 um across it, so it reaches 0.13 um over.
     - Signoff ``abutment`` and ``lef`` on every cell (pass). In the routed
       block OpenROAD places the flip-flops in adjacent rows, N and FS, at
       mixed offsets, and signoff ``routed`` finds no DRC violation there.
   * - R4
     - Set or reset only in the clocked feedback reaches the master in one
       clock phase, so Q glitches at each CLK rise while it is held.
     - high
     - Set and reset act on the unclocked forward gate of each latch, with
       one polarity in both latches (R12).
     - The vector session ``vectors_sh_dffr`` on the extracted sh_dffr at
       tt and ss (signoff ``spec``), which asserts reset in each clock phase
       and holds it across a CLK rise with D = 1: 0 mismatches in 39 judged
       cycles at each corner. ``vectors_sh_dffsr`` asserts set and reset in
       each phase, holds set across a CLK rise with D = 0 and reset with
       D = 1: 0 mismatches in 56 judged cycles at each corner. The sh_dffs
       session comes with that cell, and signoff's removal probe in ``arcs``
       comes with the Liberty from ``char/``.
   * - R5
     - Fully tied dummies short D or Q to a rail where a stack must end on
       a signal.
     - medium
     - At a signal end the dummy's gate and outer diffusion go to the
       supply, its inner diffusion stays on the signal, and the CDL lists it.
     - Signoff ``lvs`` on sh_clkdrv (DN7 beside CLKB) and on sh_dffr, whose
       six off dummies close stacks on D, Q, mb and sb (pass). The planted
       fault ``dummy_contact_removed`` removes the only VGND contact of DN1,
       the dummy beside D, and signoff ``faults`` shows ``lvs`` failing on
       it.
   * - R6
     - The planned widths were short of the contact and spacing rules.
     - medium
     - Width is gates, plus a column per extra diffusion chain, plus
       dummies, plus two empty edge columns.
     - ``CELL.area_um2`` in every signoff run. ``signoff run
       signoff/shale.toml`` gives sh_tap 3.128 um² and sh_clkdrv 15.64 um² at
       the 3.40 um pitch. The kit comparison comes with the flip-flops.
   * - R7
     - reg8's Liberty and the energy benches overrun their CI budget.
     - high
     - 3 by 3 reg8 tables from shared transients, energy benches of 10
       cycles at tt only, reg8 on its own budget line.
     - The CI budget page has each step measured on 2 cores. The column
       energy bench (``energy_column``) runs 2 warm-up and 8 measured cycles
       from fixed patterns at tt only, where its rows are specified, and has
       its own line. reg8 and the energy study are not built yet.
   * - R8
     - Textbook gate capacitance is about twice the charge a gate really
       switches, which puts a correct design at the edge of the CV² band.
     - medium
     - Gate capacitance is charge over swing, measured per device size.
     - ``tests/column_load.test`` counts the head's column load from
       charge-based gate capacitance and compares it with a
       simulation. The column energy bench measures every gate and diffusion
       size of its netlists by charge over the full swing (0.53 fF for a
       minimum nfet gate at tt) and its switched C V² cross-check lands at
       1.05 to 1.18 on both sides (the Column energy page). The study on
       reg8 is not built yet.
   * - R9
     - A doubled flip-flop clock energy in Liberty is not caught, since the
       flip-flop draws almost nothing from VDD at a clock edge.
     - medium
     - Plant the doubling on sh_clkdrv's CK energy.
     - The planted fault ``liberty_energy_doubled`` doubles the CLK energy of
       sh_clkdrv for CK in the tt Liberty; signoff ``arcs`` fails it (66 fJ
       against 34 fJ in ngspice) and so does the Liberty read test.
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

These cases were found by reading the plan and the specification. R12 was
run as a schematic deck at tt (``tests/cases/review/run.sh`` on the two decks
in ``tests/cases/review``), and R15 was checked against the kit's technology
LEF. R13 and R14 were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - With NAND2 forward gates in both latches, reset forces the two
       latches to opposite data, and a NAND3 cannot tell set from reset.
       Held: the plan's sh_dffr as a schematic gave Q = 1.80 V with RESET_B
       low and CLK low, and 0 V once CLK rose.
     - high
     - Master NAND2(m, RESET_B), slave NOR2(s, RESET) from a local inverter:
       the same deck gave Q below 0.05 V in both phases. sh_dffsr takes the
       compound gates of the same polarity. This adds two devices to
       sh_dffr's count.
     - sh_dffr is drawn with master NAND2(m, RESET_B), slave NOR2(s, RESET)
       and the local inverter, and passes signoff ``lvs`` and ``logic``. Its
       vector session ``vectors_sh_dffr`` asserts reset in each clock phase
       and holds it across a CLK rise, with 0 mismatches at tt and ss.
       sh_dffsr is drawn with the OAI21 and AOI21 of the same polarity and
       passes ``lvs`` and ``logic``; its session (56 cycles, 0 mismatches at
       tt and ss) includes both inputs asserted and released in either
       order. ``tests/vectors.test`` runs its schematic with SET_B and
       RESET_B swapped, which mismatches (vectors-8.6), and the planted fault
       ``dffsr_set_reset_swapped`` fails signoff ``lvs``.
   * - R13
     - A setup or hold time stated at the capture-failure edge passes
       timing while CLK to Q there is far longer than its table.
     - high
     - State setup, hold, recovery and removal where Q is right and CLK to Q
       has grown by at most 10%. The failure edge only bounds the search.
     - ``char/constraint.tcl`` states setup, hold and recovery where Q is
       right and CLK to Q has grown by 10%, and removal where Q stays within
       10% of the swing, with the failure edge written beside each value.
       ``tests/constraint.test`` runs a separate deck at one grid point at the
       stated setup (9.8% pushout), at the failure edge (Q wrong) and 30%
       short of it (Q wrong). Every search starts with CLK low for 2 ns and
       a hold's captured value in place 1.9 ns before the clock. A deck from
       the same settled start runs five stated ss values of the Liberty,
       which hold within 10% (constraint-5.*). Signoff ``arcs`` finds the
       cells working at each stated constraint and disturbed 30% short, at
       both corners.
   * - R14
     - Nothing limits the skew between CLK and CLKB, so a routed block can
       race through while hold timing passes.
     - high
     - A stated limit on CLK to CLKB skew, checked at every flip-flop after
       routing. The first answer (Liberty at the worse skew and a 30 ps
       routed limit) was replaced by R16 and R17.
     - The head holds 30 ps at the far end of its own 8-slice column at both
       corners (``clkdrv_column`` rows). The routed limit is 175 ps (R17).
       ``block/skew.tcl`` checks every flip-flop of the routed block against
       it in OpenSTA, with the Liberty and the block's OpenRCX parasitics, and
       ``make test`` runs it (``make routed-skew``, tests in
       ``tests/routed_skew.test``). A transient of the head and the extracted
       clock nets stands beside it (``tests/clocknet.test``). Under
       sh_clkdrv_2 the routed block passes at every CK transition up to
       0.9 ns, with at most 9.7 ps at tt and 26.0 ps at ss
       (``make routed-skew``).
   * - R15
     - The router's via2 on D (track 3) has 0.28 by 0.37 um of met2, which
       leaves 0.13 um to a wire on track 4, under met2.2.
     - high
     - Tracks beside D and Q stay empty of met2 within 0.65 um of each
       pin's via2 site, which lies on a gate column (``tech/rules.tcl``).
     - The track checker (``tech/tracks.tcl``, run by ``make
       check-tracks``) fails any cell with met2 on a track beside D or Q
       within 0.65 um of the pin's via2 site. ``tests/tracks.test`` tests
       it on fixture cells (the keep-out cases ``tracks-7.*``) and on the
       check called directly (``tracks-8.*``), and the drawn sh_dffr passes
       it. The OpenROAD pin access test (``tests/pinaccess/run.sh``, part of
       ``make test``) passes on the drawn sh_dffr in all four orientations,
       and fails a stand-in copy with met2 on both tracks beside D
       (``tests/cases/pinaccess``). In the routed block the detailed router
       reaches D and Q of all eight flip-flops and signoff ``routed`` passes
       DRC and LVS.

Review of the corrections
-------------------------

In the third round the plan with the second-round fixes was read together
with the landed template and head, and cases were worked in schematic ngspice
runs (the plan's sh_dffr at minimum size with lumped node capacitance, and the
head's CDL into lumped loads). Two of those runs were repeated before the
plan was changed: the race run of R17 at tt and the skew run of R16. The
head's load sensitivity, the margins at ss and the cost of a transient were
taken from the review's runs and not rerun. R13 and R15 held as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - Liberty stated at the worse of the two skews fails signoff's
       ``arcs``, which simulates CLK and CLKB switching together. In the
       schematic run CLK to Q fall was 79.7 ps at zero skew and 108.6 ps with
       CLKB 30 ps late (tt, 10 ps slew, 0.5 fF), 36% apart.
     - high
     - Liberty at zero skew. A skew-shift bench measures CLK to Q and each
       constraint with CLKB early and late by the head's limit, at one grid
       point per corner. Spec rows hold the shift, and the datasheet tells
       users to add it as clock uncertainty.
     - The Liberty is characterised with CLK and CLKB switching together and
       signoff ``arcs`` passes on it at both corners. The skew-shift bench
       (``bench/skew.tcl``, signoff bench ``skew``) moves CLKB 30 ps early
       and late at one grid point per corner. CLK to Q moves by at most
       14.9 ps, setup by 27.3 ps and hold by 31.3 ps at tt, and 15.5, 27.5
       and 30.1 ps at ss (``signoff sim signoff/shale.toml skew --corner``
       each corner), held by the spec rows ``dff_skew_shift_*``. The
       flip-flop pages tell block users to add the shift as clock
       uncertainty.
   * - R17
     - A 30 ps limit on a routed block is the wrong quantity and out of the
       head's reach. A two-stage chain (Q1 wired to D2) raced only with CLKB
       250 ps late at tt and 600 ps late at ss, because a late CLKB also
       delays the Q fall that could race. The head's skew moves by about
       5.2 ps per fF of load difference at tt and 8.6 ps at ss, so 1.7 fF
       more on CLKB already breaks 30 ps at ss, and a 16-slice column gives
       47 ps at tt.
     - high
     - A race-margin bench sweeps the skew on the chain at tt and ss, and
       the routed limit is half the smaller margin. 30 ps stays as the limit
       on reg8's own column. The head is resized before the 16-bit tiling.
     - The race-margin bench (``bench/race.tcl``, signoff bench
       ``race_sh_dffr``) on two extracted sh_dffr survives CLKB 356.2 ps late
       at tt and 584.4 ps at ss, and did not fail within 1 ns early. The routed
       limit is 175 ps, half the spec row ``dffr_race_margin`` (at least
       350 ps), which the smaller margin clears. The head is resized:
       sh_clkdrv_2 holds a 16-slice column to 30 ps at tt and ss
       (``clkdrv_2_column`` rows), and the routed block under it passes the
       skew check (R14). sh_clkdrv holds its 8-slice column to the same
       limit (``clkdrv_column`` rows).
   * - R18
     - The CI budget lines summed to 62 min rather than 57, over the 60 min
       limit before installs and views, and had no line for the skew runs.
     - high
     - Characterisation at zero skew only, with a fixed step limit and a
       cap on trials in the searches. The lines come to 49 min.
     - The CI budget page, with every step of ``make test`` timed on 2
       cores when it lands, and the plan's 49 min for the steps not built
       yet.
   * - R19
     - sh_dffs with R12's gates and R4's input inverter stores the inverse
       of D (Q = 1.8, 0 and 1.8 V for D = 0, 1 and 0 at tt in the schematic
       run). The plan also called the slave node "in the sense of D", which
       read literally asks for NAND2 in both latches again.
     - medium
     - sh_dffs has no inverter on D (24 devices) and takes set on both
       forward gates. The plan states that s carries the inverse of D and Q
       the inverse of s.
     - Not built yet: comes with sh_dffs and its vector session
       ``vectors_sh_dffs``.
   * - R20
     - The width targets left out R12's local inverters. With its RESET
       inverter the p row of sh_dffr has six odd-degree nets and needs 18
       sites, not 16. The tiler fills every slice to the longest flip-flop,
       so reg8 grows with it.
     - medium
     - Targets of 18 sites for sh_dffr and sh_dffs, and reg8's area
       restated. The DE and DEB columns and the R15 keep-outs are checked
       again in the wider cell.
     - Open (``plan:review:R20``). sh_dffr was first drawn at 19 sites, one
       more than the target, because the RESET inverter takes two fingers in
       the middle of the p row so that each dummy between stacks has VPWR on
       one side. Redrawn on paired clock columns it is 21 sites (9.66 by
       3.40 um, ``sh_dffr.area_um2`` = 32.844 in signoff): its p row has four
       stacks that end on a signal, and the router needed a second supply
       dummy at the right end (the sh_dffr page, section Layout). The DE and
       DEB columns sit on columns 15 and 17, and the track checker holds
       every control column and the R15 keep-outs on the drawn cell. While the
       first drawing was made the bit pitch moved to ten tracks (3.40 um),
       because at eight tracks the band between the rows held only two poly
       contact levels (rules ``pc.n``, ``pc.g``, ``pc.p`` and
       ``site.height`` in ``tech/rules.tcl``, and the Slice template page,
       section Changes from the plan's starting numbers). At 21 sites a
       slice is 1 + 2 + 21 + 1 = 25 sites (11.50 um), so reg8 with its head
       row is about 9 x 11.50 x 3.40 = 351.9 um².

Review of the energy and head changes
-------------------------------------

The plan gained a per-bit energy budget, paired clock columns, a shared head
input stage with a second drive, and a column energy bench. The review reran
the activity-0 energy decks, a pin-charge deck on the extracted sh_dffr and
the head on its own supply. R21's poly and met1 figures were read from
Magic's extraction table, and R25 rests on reading the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - A 2.6 fF clock pin budget is under the template's floor of about
       2.8 fF (four minimum gates, two paired poly columns over field and the
       met1 pin), and eight such pins overload the head's 20 fF.
     - high
     - Pin budget 3.0 fF, activity-0 ratio 0.55. sh_clkdrv restated for
       about 25 fF, sh_clkdrv_2 for about 60 fF, and reg8 under sh_clkdrv_2
       until its column is measured under sh_clkdrv's limit.
       Changed when the heads were drawn: the plan's 13 and 17 transistors
       in 12 and 16 sites do not hold 30 ps. One shared stage, then one
       inverter to CLK and two to CLKB, needs CLKB's last stage at twice
       CLK's and 0.72 um pfets. A scratch schematic sweep (not kept) of the
       column model at about 24 fF a phase gave 63.3 ps at ss with 13
       transistors (I1 1/1, I2 2/2, I3 1/1, I4 2/3, n and p fingers) and
       32.0 ps with 14 (I3 1/2). The heads are drawn with 20 transistors in
       14 sites and 34 in 22 sites (the Column heads page).
     - Open (``plan:review:R21``). The heads are built and rated: the
       Liberty's max_capacitance, the largest column load at which the
       column bench still holds 30 ps and 250 ps over every CK slew, is
       32.5 fF at tt and 30.5 fF at ss for sh_clkdrv and 70.5 and 58.4 fF for
       sh_clkdrv_2 (``plan:miss:sh_clkdrv_2_rating``). Redrawn on paired
       clock columns, sh_dffr has 4.40 fF on CLK and 3.77 fF on CLKB in the
       tt Liberty, so eight of them load CLK past sh_clkdrv's rating, and the
       column energy bench runs under sh_clkdrv_2 at an activity-0 ratio of
       0.947 (0.768 under sh_clkdrv), a listed miss of
       ``energy_column_ratio_a0``.
   * - R22
     - Measuring a clock pin with the other phase switching cannot close
       the routed block's skew gap: the two pins move together by about
       0.25 fF while the stored data moves one pin by 0.45 fF.
     - medium
     - Each pin measured with the other phase switching at both stored
       states, with rise and fall capacitance where they differ. The miss
       stays open until OpenSTA and the transient agree within 30 ps at a
       fast and a slow CK.
     - Each clock pin is measured with the other phase switching the
       opposite way at both stored states (char's capacitance table). Rise
       and fall agree within 0.2%, so the Liberty carries one figure a pin,
       the larger state. ``tests/clocknet.test`` compares OpenSTA with the
       transient at second_2 of the routed block at tt: 19.0 and 49.2 ps at
       0.15 and 0.9 ns CK under the first head with the pins held, 15.1 and
       73.4 ps with only the pins changed, and 4.9 and 3.0 ps under
       sh_clkdrv_2. The slow-CK gap was the first head's tables, which
       OpenSTA extrapolated past their 20 fF.
   * - R23
     - Ideal CK and D sources take back half of the charge energy on every
       fall, so the inputs are undercounted on both sides.
     - medium
     - CK and D through kit buffers on their own counted supply.
     - ``energy_column`` drives CK and every D of both sides through
       ``sky130_fd_sc_hd__buf_2`` on a counted supply. With the redrawn
       sh_dffr the activity-0 ratio is 0.668 with buffers and 0.674 with
       ideal sources, and it was 0.737 and 0.756 with the first (the Column
       energy page).
   * - R24
     - The activity-0 hand check compared the head's charge into the pins
       with the pin capacitances, the same quantity twice, left the data term
       and the kit side unchecked, and moved by only 12% with the head's
       energy counted twice.
     - medium
     - The switched C V² cross-check on both sides at every activity, with
       the head's edge energy read once, and tests that double each term.
     - ``energy_column`` compares each supply with the switched C V² of the
       nets it charges (clock pins, head, data nodes and inputs on our side,
       the flip-flops and inputs on the kit's), with the pins' share taken
       off the head's supply. Rows hold each side and each judged term
       between 0.7 and 1.4 (all met, 0.954 to 1.382 with the redrawn
       sh_dffr). ``tests/energy.test`` doubles each term's switched and
       measured energy in turn, and each
       doubling leaves the band. The planted fault
       ``energy_edge_counted_twice`` counts the clock edge in both the head
       and the pins, and signoff ``faults`` shows
       ``energy_column_term_greatest`` failing.
   * - R25
     - Paired clock columns cannot all sit within two columns of lines on 5
       and 9, because each latch needs its CLK and CLKB columns two apart
       with the feedback's data gate between them.
     - medium
     - One phase's second clocked column may lie four away, or the lines
       move closer with the head and every flip-flop in the same change.
       Found when sh_dffr was redrawn: the four-away order cannot be drawn.
       With CLK on 5 and 9 and CLKB on 7 and 11, both latches stand
       CLK-first with one column between them. Master first, its n row ends
       on D at column 7 where the slave's starts on mb at column 9. Slave
       first, its p row ends on mb where the master's starts on D. No device
       joins D and mb, and a dummy may not sit between two signals, so the
       one column cannot close both stacks. sh_dffr takes the next order
       that fits in one column: master CLK-first on 5 to 7, slave CLKB-first
       on 9 to 11, so CLK's second column lies six away, on 11.
     - Open (``plan:review:R25``). sh_dffr is drawn with CLK on columns 5
       and 11 and CLKB on 7 and 9 (the sh_dffr page, section Layout), and
       its pins miss the 3.0 fF budget (``plan:budget:sh_dffr_clock_pins``).
       sh_dffsr is not redrawn yet.

Found by a held-out block
-------------------------

A block netlist the project did not write (12 flip-flops of both kinds under
the head, placed and routed with the steps of ``block/pnr.tcl``) failed
signoff ``routed`` at review with three seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - A 0.92 um gap between two cells breaks the n-well and leaves pfet
       bodies on untapped well. OpenROAD also dropped vias onto li1 and met1
       of a port beside the cell's own contact and via, because the LEF
       writes the whole net as the port and Magic 8.3.629 writes no cut
       layer.
     - high
     - sh_end fills every gap; LEF ports are the declared pin shapes with
       the rest of the net as obstruction; cuts near ports reach the router.
     - Open (``plan:review:R26``): sh_end, the filler step and the new LEF
       ports are not built. Re-placed with the 21-site sh_dffr under the
       first head, the library's own block failed ``routed`` on both causes,
       a 0.92 um gap before a tap and a via1 beside a cell's own on the CLK
       pin. Under sh_clkdrv_2 its placement happens to avoid both, and it
       fails ``routed`` only because no block places sh_clkdrv
       (``shale:routed`` in ``signoff/pending``).
