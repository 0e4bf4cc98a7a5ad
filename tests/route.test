# tech/route.py: the committed sh_dffr table is what it writes, and bad placements fail

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory route_cases]

# Run the router from the project root; returns exit status, table and messages
proc route {placement} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec python3 tech/route.py $placement 2>@1} output options]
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

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The sh_dffr placement with one key changed, written to the test's folder
proc placement_with {name key value} {
    global root scratch
    set text [read_file [file join $root cells sh_dffr sh_dffr.route.json]]
    if {![regsub "\"$key\": \[^,\n\]+" $text "\"$key\": $value" text]} {
        error "no key $key in the placement"
    }
    set path [file join $scratch $name.json]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test route-1.1 {the committed sh_dffr table is what the router writes from its placement} -body {
    lassign [route cells/sh_dffr/sh_dffr.route.json] status table
    list $status [expr {"$table\n" eq [read_file [file join $root cells sh_dffr sh_dffr.tcl]]}]
} -result {0 1}

# The committed placement settles after 28 iterations
test route-2.1 {one iteration short of the committed route leaves conflicts and fails} -body {
    lassign [route [placement_with short iterations 27]] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {route.py: *short.json: 3 conflicts left after 27 iterations}}

test route-2.2 {a missing placement fails} -body {
    route [file join $scratch absent.json]
} -match glob -result {2 {route.py: *absent.json: *No such file*}}

test route-2.3 {a garbled placement fails} -body {
    lassign [route [placement_with garbled sites "19,,"]] status output
    list $status [string match "route.py: *garbled.json: Expecting*" $output]
} -result {2 1}

test route-2.4 {a placement without a seed fails} -setup {
    set text [read_file [file join $root cells sh_dffr sh_dffr.route.json]]
    regsub {"seed": [0-9]+,\n  } $text {} text
    set path [file join $scratch noseed.json]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    route $path
} -match glob -result {2 {route.py: *noseed.json: no "seed"}}

removeDirectory route_cases
cleanupTests
