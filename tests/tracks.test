# tech/tracks.tcl against the committed cells and edited copies of them

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases tests/cases/tracks

# Run the checker from directory; returns its exit status and output lines
proc tracks {directory args} {
    set here [pwd]
    cd $directory
    set failed [catch {exec [info nameofexecutable] tech/tracks.tcl {*}$args 2>@1} output options]
    cd $here
    set status 0
    if {$failed} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set status $code
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [split $output \n]]
}

# exit status and the lines that match pattern
proc matching {run pattern} {
    lassign $run status lines
    return [list $status [lsearch -all -inline $lines $pattern]]
}

# Committed cells

test tracks-1.1 {the committed cells match their tables} -body {
    tracks $root cells/sh_tap/sh_tap.tcl cells/sh_clkdrv/sh_clkdrv.tcl cells/sh_clkdrv_2/sh_clkdrv_2.tcl cells/sh_dffr/sh_dffr.tcl cells/sh_dffsr/sh_dffsr.tcl
} -result {0 {{sh_tap: pass, li1 met1 met2 match the table} {sh_clkdrv: pass, li1 met1 met2 match the table} {sh_clkdrv_2: pass, li1 met1 met2 match the table} {sh_dffr: pass, li1 met1 met2 match the table, via2 keep-out clear for D and Q, control columns clear} {sh_dffsr: pass, li1 met1 met2 match the table, via2 keep-out clear for D and Q, control columns clear}}}

# Moved wires

test tracks-2.1 {li1h.4 run moved half a track up is a stray and leaves its track undrawn} -body {
    matching [tracks $root $cases/half_track_h.tcl] {*li1h.4*}
} -result [list 1 [list \
    {half_track_h: stray li1 near li1h.4: locali 1.295 1.445 2.385 1.615 um (.mag line 219, undeclared 1.545 1.445 2.215 1.615)} \
    {half_track_h: missing li1 from tests/cases/tracks/half_track_h.tcl:49 (wire li1h.4 6 10 CKN): locali 1.295 1.275 2.385 1.445 um (undrawn 1.295 1.275 2.385 1.445)}]]

test tracks-2.2 {li1v.2 wire moved half a track right is a stray} -body {
    matching [tracks $root $cases/half_track_v.tcl] {*: stray *}
} -result {1 {{half_track_v: stray li1 near li1v.2: locali 0.490 0.085 0.660 0.440 um (.mag line 32, undeclared 0.545 0.085 0.660 0.440)}}}

test tracks-2.3 {li1v.2 wire moved one grid unit is a stray and leaves a sliver undrawn} -body {
    matching [tracks $root $cases/one_grid.tcl] {*li1v.2*}
} -result [list 1 [list \
    {one_grid: stray li1 near li1v.2: locali 0.380 0.085 0.550 0.440 um (.mag line 32, undeclared 0.545 0.085 0.550 0.440)} \
    {one_grid: missing li1 from tests/cases/tracks/one_grid.tcl:7 (wire li1v.2 bottom ncon VGND): locali 0.375 -0.085 0.545 0.610 um (undrawn 0.375 0.085 0.380 0.440)}]]

test tracks-2.4 {a failing cell gives a failing summary} -body {
    matching [tracks $root $cases/one_grid.tcl] {one_grid: FAIL*}
} -result {1 {{one_grid: FAIL, 1 stray and 2 missing}}}

# Missing wire

test tracks-3.1 {an undrawn wire is reported with its table line} -body {
    matching [tracks $root $cases/missing_wire.tcl] {*missing_wire.tcl:*}
} -result {1 {{missing_wire: missing li1 from tests/cases/tracks/missing_wire.tcl:7 (wire li1v.2 bottom ncon VGND): locali 0.375 -0.085 0.545 0.610 um (undrawn 0.375 0.085 0.545 0.440)}}}

# Inputs that cannot be checked

test tracks-4.1 {a missing .mag fails} -body {
    tracks $root $cases/no_mag.tcl
} -result {1 {{no_mag: error: layout tests/cases/tracks/no_mag.mag: no such file} {no_mag: FAIL, not checked}}}

test tracks-4.2 {a missing table fails} -body {
    tracks $root $cases/no_such_cell.tcl
} -result {1 {{no_such_cell: error: table tests/cases/tracks/no_such_cell.tcl: no such file} {no_such_cell: FAIL, not checked}}}

test tracks-4.3 {a garbled table line fails with its file and line} -body {
    matching [tracks $root $cases/garbled.tcl] {*error*}
} -result {1 {{garbled: error: tests/cases/tracks/garbled.tcl:7: unknown level "nocon": expected t0 to t10, ncon, pcon, pc.n, pc.g, pc.p, pin.lo, pin.hi, bottom or top}}}

test tracks-4.4 {an unparsable .mag line fails with its file and line} -body {
    matching [tracks $root $cases/bad_line.tcl] {*error*}
} -result {1 {{bad_line: error: tests/cases/tracks/bad_line.mag:32: cannot parse "rect 75 17 109" in section locali}}}

test tracks-4.5 {a .mag for another technology fails} -body {
    matching [tracks $root $cases/wrong_tech.tcl] {*error*}
} -result {1 {{wrong_tech: error: tests/cases/tracks/wrong_tech.mag: tech is "sky130B", expected sky130A}}}

test tracks-4.6 {a broken cell fails the run while the others are still checked} -body {
    tracks $root $cases/no_mag.tcl cells/sh_tap/sh_tap.tcl
} -result {1 {{no_mag: error: layout tests/cases/tracks/no_mag.mag: no such file} {no_mag: FAIL, not checked} {sh_tap: pass, li1 met1 met2 match the table}}}

test tracks-4.7 {no table at all is a usage error} -body {
    tracks $root
} -result {2 {{usage: tclsh tech/tracks.tcl TABLE...}}}

# Nearest track. The first stray is nearer li1v.4 (declared first), the
# second nearer li1v.8, so picking the first or the last candidate fails.

test tracks-5.1 {each stray names its own nearest track} -body {
    matching [tracks $root $cases/nearest.tcl] {*: stray *}
} -result {1 {{nearest: stray li1 near li1v.4: locali 1.025 0.150 1.075 0.250 um (.mag line 245, undeclared 1.025 0.150 1.075 0.250)} {nearest: stray li1 near li1v.8: locali 1.675 0.150 1.725 0.250 um (.mag line 246, undeclared 1.675 0.150 1.725 0.250)}}}

test tracks-5.2 {the same strays in the other order in the .mag} -body {
    matching [tracks $root $cases/nearest_swapped.tcl] {*: stray *}
} -result {1 {{nearest_swapped: stray li1 near li1v.8: locali 1.675 0.150 1.725 0.250 um (.mag line 245, undeclared 1.675 0.150 1.725 0.250)} {nearest_swapped: stray li1 near li1v.4: locali 1.025 0.150 1.075 0.250 um (.mag line 246, undeclared 1.025 0.150 1.075 0.250)}}}

# Planted fault, applied to a copy of cells and tech

test tracks-6.1 {the wire_half_track fault fails make check-tracks with its stray} -setup {
    close [file tempfile scratch]
    file delete $scratch
    set copy [file join [file dirname $scratch] tracks-fault-[pid]]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root cells] [file join $root tech] $copy
} -body {
    exec patch -p1 -s -d $copy -i [file join $root tests faults wire_half_track.patch]
    matching [tracks $copy cells/sh_tap/sh_tap.tcl cells/sh_clkdrv/sh_clkdrv.tcl] {*stray li1 near li1h.4*}
} -cleanup {
    file delete -force $copy
} -result {1 {{sh_clkdrv: stray li1 near li1h.4: locali 1.295 1.445 2.845 1.615 um (.mag line 296, undeclared 1.465 1.445 2.595 1.615)}}}

# Data pin access. Every keep-out case has D (or Q) with its via2 site on
# half column 9, x = 2.07.

test tracks-7.1 {a met2 wire on track 4 inside the keep-out of D fails the cell} -body {
    tracks $root $cases/keepout_near.tcl
} -result {1 {{keepout_near: keep-out of pin D on m2h.4: metal2 0.390 1.290 1.450 1.430 um is 0.620 um from the via2 site at x = 2.070 (keep-out 0.650)} {keepout_near: FAIL, 0 stray, 0 missing and 1 keep-out}}}

test tracks-7.2 {the same wire one half column further out passes} -body {
    tracks $root $cases/keepout_clear.tcl
} -result {0 {{keepout_clear: pass, li1 met1 met2 match the table, via2 keep-out clear for D}}}

test tracks-7.3 {a met2 pin with no access site fails the cell} -body {
    tracks $root $cases/no_access.tcl
} -result {1 {{no_access: pin D on m2h.3 has no via2 access site} {no_access: FAIL, 0 stray, 0 missing and 1 pin without access}}}

test tracks-7.4 {met2 ending exactly 0.65 um from the site is outside the keep-out} -body {
    tracks $root $cases/keepout_650.tcl
} -result {1 {{keepout_650: stray met2 near m2h.4: metal2 0.160 1.290 1.420 1.430 um (.mag line 16, undeclared 1.220 1.290 1.420 1.430)} {keepout_650: FAIL, 1 stray and 0 missing}}}

test tracks-7.5 {met2 ending 0.645 um from the site is inside the keep-out} -body {
    tracks $root $cases/keepout_645.tcl
} -result {1 {{keepout_645: stray met2 near m2h.4: metal2 0.160 1.290 1.425 1.430 um (.mag line 16, undeclared 1.220 1.290 1.425 1.430)} {keepout_645: keep-out of pin D on m2h.4: metal2 0.160 1.290 1.425 1.430 um is 0.645 um from the via2 site at x = 2.070 (keep-out 0.650)} {keepout_645: FAIL, 1 stray, 0 missing and 1 keep-out}}}

# The wire below ends left of the site and the one above starts right of it,
# at different distances, so measuring from the wrong end fails.

test tracks-7.6 {wires on both tracks beside D are each reported} -body {
    tracks $root $cases/neighbours.tcl
} -result {1 {{neighbours: keep-out of pin D on m2h.2: metal2 0.390 0.610 1.450 0.750 um is 0.620 um from the via2 site at x = 2.070 (keep-out 0.650)} {neighbours: keep-out of pin D on m2h.4: metal2 2.460 1.290 3.060 1.430 um is 0.390 um from the via2 site at x = 2.070 (keep-out 0.650)} {neighbours: FAIL, 0 stray, 0 missing and 2 keep-out}}}

test tracks-7.7 {the same wires in the other order in the .mag give the same report} -body {
    tracks $root $cases/neighbours_swapped.tcl
} -result {1 {{neighbours_swapped: keep-out of pin D on m2h.2: metal2 0.390 0.610 1.450 0.750 um is 0.620 um from the via2 site at x = 2.070 (keep-out 0.650)} {neighbours_swapped: keep-out of pin D on m2h.4: metal2 2.460 1.290 3.060 1.430 um is 0.390 um from the via2 site at x = 2.070 (keep-out 0.650)} {neighbours_swapped: FAIL, 0 stray, 0 missing and 2 keep-out}}}

test tracks-7.8 {Q on track 5: a wire over the site on track 6 is at 0, one on track 3 is not beside Q} -body {
    tracks $root $cases/across.tcl
} -result {1 {{across: keep-out of pin Q on m2h.6: metal2 1.540 1.970 2.600 2.110 um is 0.000 um from the via2 site at x = 2.070 (keep-out 0.650)} {across: FAIL, 0 stray, 0 missing and 1 keep-out}}}

test tracks-7.9 {an access site on a diffusion column is a table error} -body {
    tracks $root $cases/access_diffusion.tcl
} -result {1 {{access_diffusion: error: tests/cases/tracks/access_diffusion.tcl:4: access site 8 is on a diffusion column; via2 sites sit on gate columns} {access_diffusion: FAIL, not checked}}}

test tracks-7.10 {an access site one half column past the end of the pin is a table error} -body {
    tracks $root $cases/access_off_pin.tcl
} -result {1 {{access_off_pin: error: tests/cases/tracks/access_off_pin.tcl:4: access site 9 is off the pin, which runs from 1 to 8} {access_off_pin: FAIL, not checked}}}

# Track limits of the 10-track template

test tracks-9.1 {met2 on track 8 and li1 up to level t10 are drawn and pass} -body {
    tracks $root $cases/track_8.tcl
} -result {0 {{track_8: pass, li1 met1 met2 match the table}}}

test tracks-9.2 {met2 on track 9, beside the VPWR rail, is a table error} -body {
    tracks $root $cases/keepout_9.tcl
} -result {1 {{keepout_9: error: tests/cases/tracks/keepout_9.tcl:4: met2 track 9 is kept out beside a rail} {keepout_9: FAIL, not checked}}}

test tracks-9.3 {a signal on met2 track 10 is a table error} -body {
    tracks $root $cases/rail_10.tcl
} -result {1 {{rail_10: error: tests/cases/tracks/rail_10.tcl:4: met2 track 10 is a rail} {rail_10: FAIL, not checked}}}

test tracks-9.4 {li1 on track 11 is a table error} -body {
    tracks $root $cases/track_11.tcl
} -result {1 {{track_11: error: tests/cases/tracks/track_11.tcl:4: horizontal track 11 is outside 0 to 10} {track_11: FAIL, not checked}}}

# pin_access called directly, coordinates in 0.005 um. The site of D is at
# 414 and track 4 covers y 258 to 286.

source [file join $root tech tracks.tcl]

proc access_of {pin shapes} {
    lindex [::tracks::pin_access [dict create pins [dict create D $pin]] $shapes] 0
}

set pin_d {layer m2 track 3 first 1 last 13 access 9 dir input}

test tracks-8.1 {right of the site, 0.65 um passes and 0.645 um is flagged, in either order} -body {
    set far {metal2 544 258 600 286}
    set near {metal2 543 258 600 286}
    list [access_of $pin_d [list $far $near]] [access_of $pin_d [list $near $far]]
} -result [lrepeat 2 {{keep-out of pin D on m2h.4: metal2 2.715 1.290 3.000 1.430 um is 0.645 um from the via2 site at x = 2.070 (keep-out 0.650)}}]

test tracks-8.2 {shapes touching the band of track 4 are off it, one unit into it they are on it} -body {
    access_of $pin_d {
        {metal2 400 286 420 300} {metal2 400 240 420 258}
        {metal2 400 285 420 300} {metal2 400 240 420 259}
    }
} -result {{keep-out of pin D on m2h.4: metal2 2.000 1.200 2.100 1.295 um is 0.000 um from the via2 site at x = 2.070 (keep-out 0.650)} {keep-out of pin D on m2h.4: metal2 2.000 1.425 2.100 1.500 um is 0.000 um from the via2 site at x = 2.070 (keep-out 0.650)}}

test tracks-8.3 {a met1 pin has no keep-out} -body {
    access_of {layer m1 first 1 last 2 dir input} {{metal2 400 258 420 286}}
} -result {}

test tracks-8.4 {a pin on an unknown layer fails} -body {
    access_of {layer m3 track 3 access 9 dir input} {}
} -returnCodes error -result {pin D is on layer "m3", expected m1 or m2}

test tracks-8.5 {a met2 pin with no track fails} -body {
    access_of {layer m2 first 1 last 13 access 9 dir input} {}
} -returnCodes error -result {key "track" not known in dictionary}

test tracks-8.6 {a met2 pin with a garbled access site fails} -body {
    access_of {layer m2 track 3 first 1 last 13 access 9.5 dir input} {}
} -returnCodes error -result {pin D has access site "9.5", expected a half column}

# Control columns, on shapes given in 0.005 um units. The DE strap on
# column 15 runs from x = 7.015 to 7.245 um (1403 to 1449), SET_B ends at
# 6.325 (1265) on its left and DEB begins at 7.935 (1587) on its right. The
# band the straps guard runs from y = 0.13 to 3.27 um (26 to 654).

proc columns_of {pins shapes} {
    ::tracks::control_columns [dict create pins $pins] $shapes
}

test tracks-10.1 {left of a reserved column, 0.14 um passes and 0.135 um is flagged, in either order} -body {
    set far {X metal1 1293 200 1375 300}
    set near {X metal1 1293 200 1376 300}
    list [columns_of {} [list $far $near]] [columns_of {} [list $near $far]]
} -result [lrepeat 2 {{control column DE (15, m1v.31): met1 of X 6.465 1.000 6.880 1.500 um is 0.135 um from its strap (met1 spacing 0.140)}}]

test tracks-10.2 {right of a reserved column, 0.14 um passes and 0.135 um is flagged, in either order} -body {
    set far {X metal1 1477 200 1559 300}
    set near {X metal1 1476 200 1559 300}
    list [columns_of {} [list $far $near]] [columns_of {} [list $near $far]]
} -result [lrepeat 2 {{control column DE (15, m1v.31): met1 of X 7.380 1.000 7.795 1.500 um is 0.135 um from its strap (met1 spacing 0.140)}}]

test tracks-10.3 {a stitch pad ending where the guarded band begins passes, one unit further it is flagged} -body {
    columns_of {} {{VGND metal1 1210 -26 1274 26} {VGND metal1 1210 -26 1274 27}}
} -result {{control column SET_B (13, m1v.27): met1 of VGND 6.050 -0.130 6.370 0.135 um is 0.000 um from its strap (met1 spacing 0.140)}}

test tracks-10.4 {a control pin may carry its own net on its column, a reserved column carries none} -body {
    columns_of {CLK {layer m1 first 11 last 11 dir input}} {
        {CLK metal1 483 300 529 400} {SET_B metal1 1219 300 1265 400}
    }
} -result {{control column SET_B (13, m1v.27): met1 of SET_B 6.095 1.500 6.325 2.000 um is 0.000 um from its strap (met1 spacing 0.140)}}

test tracks-10.5 {a control pin on another line's column is flagged twice} -body {
    columns_of {CLK {layer m1 first 19 last 19 dir input}} {{CLK metal1 851 54 897 626}}
} -result {{control pin CLK is not on its column 5 (m1v.11)} {control column CLKB (9, m1v.19): met1 of CLK 4.255 0.270 4.485 3.130 um is 0.000 um from its strap (met1 spacing 0.140)}}

test tracks-10.6 {a met2 control pin is flagged} -body {
    columns_of {RESET_B {layer m2 track 3 first 25 last 25 access 25 dir input}} {}
} -result {{control pin RESET_B is not on its column 12 (m1v.25)}}

test tracks-10.7 {a garbled -control value is a table error} -setup {
    set table [makeFile {cell bad -sites 4 -control maybe} control_bad.tcl]
} -body {
    ::draw::load_table $table
} -cleanup {
    removeFile control_bad.tcl
} -returnCodes error -match glob -result {*control_bad.tcl:1: -control must be yes or no}

test tracks-10.8 {the committed sh_dffr with a met1 wire on the SET_B column fails} -setup {
    set directory [makeDirectory control_case]
    file copy -force $root/cells/sh_dffr/sh_dffr.tcl $root/cells/sh_dffr/sh_dffr.mag $directory
    set channel [open $directory/sh_dffr.tcl a]
    puts $channel "wire m1v.27 t3 t4 s"
    close $channel
} -body {
    lsearch -all -inline [lindex [::tracks::check_cell $directory/sh_dffr.tcl] 0] control*
} -cleanup {
    removeDirectory control_case
} -result {{control column SET_B (13, m1v.27): met1 of s 6.140 0.950 6.280 1.430 um is 0.000 um from its strap (met1 spacing 0.140)}}

cleanupTests
