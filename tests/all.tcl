# Run every tests/*.test in its own tclsh; exit 1 on any failed or skipped test

set directory [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $directory *.test]]
if {![llength $files]} {
    puts "no test files in $directory"
    exit 1
}

# A file that dies before its summary line counts as failed, and so does a
# skipped test, because a test that cannot run proves nothing.
set bad {}
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
foreach file $files {
    set name [file tail $file]
    set failed [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)} \
            $output -> total passed skipped failures]} {
        lappend bad "$name (no summary)"
        continue
    }
    foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $failures] {
        dict incr totals $key $value
    }
    if {$failed || $failures || $skipped || !$total} {
        lappend bad $name
    }
}

puts "all.tcl: [join [lmap {key value} $totals {string cat $key " " $value}] {, }]"
if {[llength $bad]} {
    puts "all.tcl: FAIL in [join $bad {, }]"
    exit 1
}
puts "all.tcl: pass"
