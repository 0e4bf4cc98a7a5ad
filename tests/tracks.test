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

test tracks-1.1 {both committed cells match their tables} -body {
    tracks $root cells/sh_tap/sh_tap.tcl cells/sh_clkdrv/sh_clkdrv.tcl
} -result {0 {{sh_tap: pass, li1 met1 met2 match the table} {sh_clkdrv: pass, li1 met1 met2 match the table}}}

# Moved wires

test tracks-2.1 {li1h.4 run moved half a track up is a stray and leaves its track undrawn} -body {
    matching [tracks $root $cases/half_track_h.tcl] {*li1h.4*}
} -result [list 1 [list \
    {half_track_h: stray li1 near li1h.4: locali 1.465 1.445 2.385 1.615 um (.mag line 214, undeclared 1.465 1.445 2.215 1.615)} \
    {half_track_h: missing li1 from tests/cases/tracks/half_track_h.tcl:49 (wire li1h.4 6 10 CKN): locali 1.295 1.275 2.385 1.445 um (undrawn 1.465 1.275 2.385 1.445)}]]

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
} -result {1 {{garbled: error: tests/cases/tracks/garbled.tcl:7: unknown level "nocon": expected t0 to t8, ncon, pcon, pc.n, pc.g, pc.p, pin.lo, pin.hi, bottom or top}}}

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
} -result {1 {{nearest: stray li1 near li1v.4: locali 1.025 0.150 1.075 0.250 um (.mag line 244, undeclared 1.025 0.150 1.075 0.250)} {nearest: stray li1 near li1v.8: locali 1.675 0.150 1.725 0.250 um (.mag line 245, undeclared 1.675 0.150 1.725 0.250)}}}

test tracks-5.2 {the same strays in the other order in the .mag} -body {
    matching [tracks $root $cases/nearest_swapped.tcl] {*: stray *}
} -result {1 {{nearest_swapped: stray li1 near li1v.8: locali 1.675 0.150 1.725 0.250 um (.mag line 244, undeclared 1.675 0.150 1.725 0.250)} {nearest_swapped: stray li1 near li1v.4: locali 1.025 0.150 1.075 0.250 um (.mag line 245, undeclared 1.025 0.150 1.075 0.250)}}}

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
} -result {1 {{sh_clkdrv: stray li1 near li1h.4: locali 1.465 1.445 2.385 1.615 um (.mag line 214, undeclared 1.465 1.445 2.215 1.615)}}}

cleanupTests
