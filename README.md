# shale-slice

Standard cells and an 8-bit pitch-matched register macro (reg8) for SKY130,
drawn in Magic from placement tables, for the lowest switching energy per
clock at 1.8 V.
A bit slice of reg8 holds one static master-slave flip-flop that takes both
clock phases from a head cell at the top of the column, so no bit carries its
own clock inverters. We measure it against the same RTL synthesised to
`sky130_fd_sc_hd`.

Every cell is drawn on one slice template (`doc/slice_template.rst`), from a
table that lists its rows, devices, contacts and wires by track
(`cells/NAME/NAME.tcl`). The committed `.mag` is the layout source; the CDL
and Verilog are written apart from the layout, and the LEF is written by
Magic. A flip-flop's table is routed by `tech/route.py` from a placement that
lists its devices by row and column (`cells/NAME/NAME.route.json`), and says
so in its first line.

## Cells

| cell | function | size | state |
|---|---|---|---|
| `sh_tap` | n-well to VPWR, substrate to VGND | 2 sites | drawn |
| `sh_clkdrv` | column head: CK in, CLK and CLKB out for an 8-slice column, rated 32.5 fF a phase at tt | 14 sites | drawn |
| `sh_clkdrv_2` | the same head with twice the output drive, rated 58.4 fF a phase at ss | 22 sites | drawn |
| `sh_dffr` | rising-edge D flip-flop, asynchronous active-low reset, clock phases from the head | 21 sites | drawn |
| `sh_dffsr` | as `sh_dffr` with asynchronous active-low set; reset wins | 26 sites | drawn |

Liberty at tt_025C_1v80 and ss_100C_1v60 for sh_clkdrv, sh_clkdrv_2, sh_dffr and sh_dffsr
is in `lib/`, characterised by `char/` (the Characterisation page). The other flip-flops,
the inverters and reg8 are not built yet;
`signoff/pending` lists every part of the plan that is still open.

## Energy

The column energy bench (`bench/energy.tcl`, signoff bench `energy_column`,
the Column energy page) runs the extracted `sh_clkdrv_2` with eight extracted
`sh_dffr` beside eight extracted `sky130_fd_sc_hd__dfrtp_1`, with CK and D
through kit buffers on a counted supply, at data activity 0, 0.5 and 1. At tt
(`signoff sim signoff/shale.toml energy_column --corner tt_025C_1v80`):

| activity | ours (fJ/cycle) | eight dfrtp_1 (fJ/cycle) | ratio | budget |
|---|---|---|---|---|
| 0 | 405.5 | 428.1 | 0.947 | 0.55 |
| 0.5 | 648.9 | 664.6 | 0.976 | 0.70 |
| 1 | 892.1 | 900.5 | 0.991 | |

The budget is not met; both rows stand in `signoff/pending`. The head's own
nets take 161.6 fJ a cycle of that. Under `sh_clkdrv`, which the column will
use once the flip-flops' clock pins meet their budget, the ratios are 0.768,
0.859 and 0.902 (`tclsh bench/energy.tcl -head sh_clkdrv`). A switched
C V² sum over every extracted net checks each side and each supply's share
at every activity.

## Commands

    make          # every view of every cell, the Liberty and the routed block (in build/)
    make test     # tcltest suites, track checker, OpenROAD rail proof and pin access, Liberty read, routed skew check, signoff run, pending list

`make views` copies the built LEF and Liberty over the committed ones after a
change, `make specify` rewrites the models' specify blocks from the tt
Liberty, and `make mag` redraws each `.mag` from its table. `make test` also
runs the OpenROAD pin access test (`make pinaccess`, `tests/pinaccess/run.sh`).
It places the built sh_clkdrv, sh_clkdrv_2, sh_dffr and sh_dffsr in every row
orientation, has the detailed router find an access point on every signal
pin, and checks that each negative case fails for its reason. `make block`
(part of `make`) places and routes a small block of every row cell with
OpenROAD (`block/pnr.tcl`) and writes its GDS with Magic (`block/gds.tcl`);
signoff's `routed` check takes the two from `build/block/`. `make
block-skew` extracts the block's parasitics with OpenRCX and checks the CLK
to CLKB skew at every flip-flop in OpenSTA against the routed-block limit
(`block/skew.tcl`); `make test` runs it as `make routed-skew`, which fails
unless the block passes or its failure is a listed miss. `make energy` runs the column
energy bench at tt on its own (`tclsh bench/energy.tcl -drive ideal` drives
the pins from ideal sources instead).

## Tools

The project needs Magic, Netgen, ngspice, OpenROAD, tclsh with tcltest,
Python 3 (the router, and a venv with liberty-parser and pytest for the Liberty
read, which `.ci/run` installs), and
`signoff`, the sign-off command of this machine. `make test` runs
`signoff run signoff/shale.toml` whole. Its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending` with its reason, and nothing may be released
while that list holds a row. The process kit is read from `$PDK_ROOT`
(`sky130A`).

CI runs `.ci/run`, which checks the tools and calls `make test`.

## Layout

| path | contents |
|---|---|
| `tech/` | rule table, drawing library, router, track checker, Magic batch scripts |
| `cells/NAME/` | table, layout, CDL, Verilog |
| `lef/` | committed LEF, rebuilt and compared in every signoff run |
| `char/` | characterisation drivers, Liberty and specify writers |
| `lib/` | committed Liberty, rebuilt and compared in every signoff run |
| `bench/` | ngspice benches that signoff runs: vector sessions, skew shift, race margin, column head, tap, column energy |
| `block/` | routed block: netlist, OpenROAD script, Magic GDS script, parasitics, skew check and its transient |
| `signoff/` | configuration, locked specification, pending list |
| `tests/` | tcltest suites, the OpenROAD rail proof and pin access test, cases and planted faults |
| `doc/` | slice template, column head, sh_dffr, sh_dffsr, characterisation, routed block, column energy, design review, CI budget |
