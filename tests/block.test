# The routed block: a rebuild gives the same DEF, and block/report.tcl prints every figure
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set built [file join $root build block]
set cases [file join $root tests cases block]
set openroad [expr {[info exists env(OPENROAD)] ? $env(OPENROAD) : "openroad"}]
set inputs {shale_block.odb pnr.log route_drc.rpt}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs an OpenROAD script from the project root on the block in folder;
# returns exit status and output
proc run_openroad {script folder} {
    global root openroad
    set here [pwd]
    cd $root
    set failed [catch {exec env BLOCK_DIR=$folder $openroad -no_splash -exit $script 2>@1} output options]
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
    return [list $status $output]
}

# A folder holding copies of the report's inputs, with route_drc.rpt taken
# from drc: "missing", "built" or a file to copy
proc report_inputs {name drc} {
    global built inputs
    set folder [makeDirectory $name]
    foreach file $inputs {
        if {$file ne "route_drc.rpt"} {
            file copy -force [file join $built $file] $folder
        }
    }
    switch -- $drc {
        missing {}
        built { file copy -force [file join $built route_drc.rpt] $folder }
        default { file copy -force $drc [file join $folder route_drc.rpt] }
    }
    return $folder
}

proc def_lines {path} {
    lsearch -all -inline -not -regexp [split [read_file $path] \n] {^\s*#|\mDATE\M}
}

# the built block, made here when it is missing
set problem ""
if {![file isfile [file join $built shale_block.odb]]} {
    if {[catch {exec make -C $root block 2>@1} output]} {
        set problem "make block failed, so there is no block to test:\n$output"
    }
}
foreach file [concat $inputs shale_block.def] {
    if {$problem eq "" && ![file isfile [file join $built $file]]} {
        set problem "no $file in $built: run make block"
    }
}
testConstraint built [expr {$problem eq ""}]

test block-1.1 {the block is built} -body {
    set problem
} -result {}

test block-1.2 {pnr.tcl in a fresh folder writes the same DEF as the build} -constraints built -setup {
    set folder [makeDirectory rebuild]
} -body {
    lassign [run_openroad block/pnr.tcl $folder] status output
    if {$status} {
        error "pnr.tcl failed:\n[join [lrange [split $output \n] end-20 end] \n]"
    }
    set fresh [def_lines [file join $folder shale_block.def]]
    set reference [def_lines [file join $built shale_block.def]]
    set differences {}
    foreach a $fresh b $reference {
        if {$a ne $b} {
            lappend differences "fresh: $a" "build: $b"
        }
    }
    list [expr {[llength $fresh] > 100}] [lrange $differences 0 5]
} -cleanup {
    removeDirectory rebuild
} -result {1 {}}

# The figures must all be there, and the ones fixed by the floorplan and the
# netlist must have their values.
test block-2.1 {the report prints every figure} -constraints built -body {
    lassign [run_openroad block/report.tcl $built] status output
    set missing {}
    foreach pattern {
        {^rows = 5$}
        {^sites per row = 94$}
        {^row orientations = N, FS, N, FS, N$}
        {^core area = 735\.080 um2 }
        {^cell area = 359\.720 um2 with taps, 328\.440 um2 without$}
        {^utilisation with taps = 0\.489$}
        {^utilisation without taps = 0\.447$}
        {^  sh_clkdrv_2 +1$}
        {^  sh_dffr +4$}
        {^  sh_dffsr +4$}
        {^  sh_tap +10$}
        {^  met1 +[0-9]+\.[0-9]{2} +[0-9]+$}
        {^  met2 +[0-9]+\.[0-9]{2} +[0-9]+$}
        {^  met3 +[0-9]+\.[0-9]{2} +[0-9]+$}
        {^  met4 +[0-9]+\.[0-9]{2} +[0-9]+$}
        {^detailed router violations = [0-9]+$}
        {^clock net length \(um\) = CLK [0-9.]+, CLKB [0-9.]+$}
        {^rail stitches closer to a pin in the next row than 0\.27 um \(met1\):$}
        {^  first_3/VPWR +second_1/RESET_B +17\.135 +0\.140$}
        {^  stdCellPinNoAp +0$}
        {^  sh_clkdrv_2 +N +3 +[1-9][0-9]* +3 of 3$}
        {^  sh_dffr +[FSN,]+ +5 +[1-9][0-9]* +20 of 20$}
        {^  sh_dffsr +[FSN,]+ +6 +[1-9][0-9]* +24 of 24$}
    } {
        if {![regexp -line $pattern $output]} {
            lappend missing $pattern
        }
    }
    foreach instance {first_0 first_1 first_2 first_3 second_0 second_1 second_2 second_3} {
        if {![regexp -line "^  $instance +sh_dffs?r +\[0-9.\]+\\*? +\[0-9.\]+\\*?$" $output]} {
            lappend missing "clock row of $instance"
        }
    }
    list $status $missing
} -result {0 {}}

test block-2.2 {the wire read from the database agrees with the router's log on every layer} -constraints built -body {
    lassign [run_openroad block/report.tcl $built] status output
    set layers {}
    foreach {match layer database log} [regexp -all -inline -line {^  (met[1-4]) +([0-9.]+) +([0-9]+)$} $output] {
        # the router prints whole microns, cut off
        lappend layers $layer [expr {int($database) == $log}]
    }
    list $status $layers
} -result {0 {met1 1 met2 1 met3 1 met4 1}}

test block-3.1 {the report fails without route_drc.rpt} -constraints built -setup {
    set folder [report_inputs no_drc missing]
} -body {
    run_openroad block/report.tcl $folder
} -cleanup {
    removeDirectory no_drc
} -match glob -result {1 {*block report: cannot read */no_drc/route_drc.rpt}}

test block-3.2 {the report counts 2 violations in a router report with two} -constraints built -setup {
    set folder [report_inputs two_drc [file join $cases route_drc_two.rpt]]
} -body {
    lassign [run_openroad block/report.tcl $folder] status output
    list $status [regexp -inline -line {^detailed router violations = .*$} $output]
} -cleanup {
    removeDirectory two_drc
} -result {0 {{detailed router violations = 2}}}

test block-3.3 {an empty router report counts 0} -constraints built -setup {
    set folder [report_inputs empty_drc missing]
    close [open [file join $folder route_drc.rpt] w]
} -body {
    lassign [run_openroad block/report.tcl $folder] status output
    list $status [regexp -inline -line {^detailed router violations = .*$} $output]
} -cleanup {
    removeDirectory empty_drc
} -result {0 {{detailed router violations = 0}}}

test block-3.4 {a router report in another format fails} -constraints built -setup {
    set folder [report_inputs garbled_drc missing]
    set channel [open [file join $folder route_drc.rpt] w]
    puts $channel "2 violations"
    close $channel
} -body {
    lassign [run_openroad block/report.tcl $folder] status output
    list $status [string match "*block report: cannot read */garbled_drc/route_drc.rpt: *" $output]
} -cleanup {
    removeDirectory garbled_drc
} -result {1 1}

test block-3.5 {the report fails on a log without pin access statistics} -constraints built -setup {
    set folder [report_inputs quiet_log built]
    set log [read_file [file join $built pnr.log]]
    regsub -all -line {^#.*$} $log {} log
    set channel [open [file join $folder pnr.log] w]
    puts -nonewline $channel $log
    close $channel
} -body {
    run_openroad block/report.tcl $folder
} -cleanup {
    removeDirectory quiet_log
} -match glob -result {1 {*block report: pnr.log has no pin access statistics*}}

cleanupTests
