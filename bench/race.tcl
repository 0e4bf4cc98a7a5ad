# Race margin of sh_dffr: two stages with Q1 driving D2, CLKB skewed from the exact complement of CLK

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]

namespace eval ::race {
    variable cell sh_dffr

    # clock: first rise, period, 20 to 80% slew
    variable first_ns 3
    variable period_ns 8
    variable slew_ns 0.15

    # D1 moves this long after each rise, clear of the late CLKB rise that
    # follows CLK's fall and of the early CLKB fall before the next rise
    variable data_ns 6

    # Q1 and Q2 are read just before the earliest skewed CLKB fall, and once
    # after reset. D1 is 1 0 1 0 at the four rises.
    variable sample_ns 6.85
    variable reset_sample_ns 1.5
    variable pattern {1 0 1 0}

    variable load_ff 2
    variable step_ps 5
    variable step_max_ps 10

    # search: outward in coarse steps from zero skew, then bisection. The
    # walk out finds the first failure even if a larger skew works again.
    variable bound_ps 1000
    variable coarse_ps 100
    variable tolerance_ps 5
    variable cap 20

    variable nodes {
        CLK clk CLKB clkb RESET_B reset_b
        VGND 0 VNB 0 VPWR vdd VPB vdd
    }
}

proc ::race::instance {name ports d q} {
    variable cell
    variable nodes
    set connections {}
    foreach port $ports {
        switch -- $port {
            D { lappend connections $d }
            Q { lappend connections $q }
            default {
                if {![dict exists $nodes $port]} {
                    error "$cell has port $port, which the race bench does not drive"
                }
                lappend connections [dict get $nodes $port]
            }
        }
    }
    return "$name [join $connections] $cell\n"
}

# Expected Q1 and Q2 at every sample: {time q1 q2}, volts
proc ::race::samples {vdd} {
    variable first_ns
    variable period_ns
    variable sample_ns
    variable reset_sample_ns
    variable pattern
    set list [list [list ${reset_sample_ns}n 0 0]]
    set previous 0
    set index 0
    foreach value $pattern {
        set time [expr {$first_ns + $index * $period_ns + $sample_ns}]
        lappend list [list ${time}n [expr {$value * $vdd}] [expr {$previous * $vdd}]]
        set previous $value
        incr index
    }
    return $list
}

# One transient at skew xs; leaves wrong, the count of samples off by more
# than 10% of VDD
proc ::race::trial_text {vdd} {
    variable step_ps
    variable step_max_ps
    variable first_ns
    variable period_ns
    variable pattern
    set stop [expr {$first_ns + [llength $pattern] * $period_ns}]
    set text {
    let tclkb = t_first - ramp/2 + xs
    alter @vclkb[pulse] = [ $&vddv 0 $&tclkb $&ramp $&ramp $&width $&period ]
}
    append text "    tran ${step_ps}p ${stop}n 0 ${step_max_ps}p\n"
    append text "    let wrong = 0\n"
    set index 0
    foreach sample [samples $vdd] {
        lassign $sample time q1 q2
        foreach node {q1 q2} expected [list $q1 $q2] {
            append text "    meas tran ${node}_$index find v($node) at=$time\n"
            append text "    if abs(${node}_$index - $expected) > 0.1*vddv\n"
            append text "      let wrong = wrong + 1\n    end\n"
        }
        incr index
    }
    append text {
    let const.wrong = wrong
    destroy all
    setplot const
    let trials = trials + 1
    echo trial $&xs $&wrong
}
    return $text
}

# Search of one direction: sgn 1 for a late CLKB, -1 for an early one.
# Leaves pass (largest skew seen working), fail (least seen failing, or 0)
proc ::race::direction_text {name sgn trial} {
    set text "\n* $name CLKB\nlet sgn = $sgn\n"
    append text {let pass = 0
let fail = 0
let x = coarse
while (fail = 0) & (x < bound + tol/2)
  let xs = sgn*x
TRIAL
  if wrong = 0
    let pass = x
  else
    let fail = x
  end
  let x = x + coarse
end
let n = 0
if fail > 0
  while (fail - pass > tol) & (n < cap)
    let x = (pass + fail)/2
    let xs = sgn*x
TRIAL
    if wrong = 0
      let pass = x
    else
      let fail = x
    end
    let n = n + 1
  end
end
}
    append text "echo ${name}_pass = \$&pass\necho ${name}_fail = \$&fail\n"
    return [string map [list TRIAL $trial] $text]
}

proc ::race::deck {header_lines netlist ports vdd} {
    variable cell
    variable first_ns
    variable period_ns
    variable slew_ns
    variable data_ns
    variable pattern
    variable load_ff
    variable bound_ps
    variable coarse_ps
    variable tolerance_ps
    variable cap

    # full ramps for the 20 to 80% slew
    set ramp [expr {$slew_ns / 0.6}]
    set width [expr {$period_ns / 2.0 - $ramp}]
    set start [expr {$first_ns - $ramp / 2}]

    set deck "* $cell race margin, Q1 to D2\n"
    append deck $header_lines \n
    append deck ".options noinit\n"
    append deck ".include \"$netlist\"\n"
    append deck "vvdd vdd 0 $vdd\n"

    # clocks and reset
    append deck "vclk clk 0 pulse(0 $vdd ${start}n ${ramp}n ${ramp}n ${width}n ${period_ns}n)\n"
    append deck "vclkb clkb 0 pulse($vdd 0 ${start}n ${ramp}n ${ramp}n ${width}n ${period_ns}n)\n"
    append deck "vreset reset_b 0 pwl(0 0 0.5n 0 [expr {0.5 + $ramp}]n $vdd)\n"

    # D1 holds each value from the rise before it was wanted
    set points [list "0 [expr {[lindex $pattern 0] * $vdd}]"]
    set level [lindex $pattern 0]
    set index 0
    foreach value [lrange $pattern 1 end] {
        if {$value != $level} {
            set time [expr {$first_ns + $index * $period_ns + $data_ns}]
            lappend points "${time}n [expr {$level * $vdd}]" "[expr {$time + $ramp}]n [expr {$value * $vdd}]"
            set level $value
        }
        incr index
    }
    append deck "vd1 d1 0 pwl([join $points {  }])\n"

    append deck [instance x1 $ports d1 q1]
    append deck [instance x2 $ports q1 q2]
    append deck "cq1 q1 0 ${load_ff}f\ncq2 q2 0 ${load_ff}f\n"

    append deck ".control\nsetplot const\n"
    append deck "let vddv = $vdd\nlet ramp = ${ramp}n\nlet width = ${width}n\nlet period = ${period_ns}n\n"
    append deck "let t_first = ${first_ns}n\nlet bound = ${bound_ps}p\nlet coarse = ${coarse_ps}p\n"
    append deck "let tol = ${tolerance_ps}p\nlet cap = $cap\n"
    foreach name {trials wrong xs x n sgn pass fail} {
        append deck "let $name = 0\n"
    }

    # zero skew must work before any search means anything
    set trial [trial_text $vdd]
    append deck "\n* exact complement\nlet xs = 0\n$trial"
    append deck "echo zero_wrong = \$&wrong\n"

    append deck [direction_text late 1 $trial]
    append deck [direction_text early -1 $trial]
    append deck "\necho trials = \$&trials\n.endc\n.end\n"
    return $deck
}

# Margins in ps from the figures of one run. A direction that never failed
# up to the bound keeps the bound as its margin and is flagged.
proc ::race::pick {figures} {
    variable bound_ps
    variable tolerance_ps
    foreach name {zero_wrong late_pass late_fail early_pass early_fail trials} {
        if {![dict exists $figures $name]} {
            error "ngspice gave no $name"
        }
        set value [dict get $figures $name]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "ngspice gave $name = $value"
        }
    }
    if {[dict get $figures zero_wrong] != 0} {
        error "the chain fails with CLKB the exact complement of CLK"
    }
    set result [dict create trials [expr {int([dict get $figures trials])}]]
    foreach side {late early} {
        set pass [expr {[dict get $figures ${side}_pass] * 1e12}]
        set fail [expr {[dict get $figures ${side}_fail] * 1e12}]
        if {$pass < 0 || $fail < 0 || $pass > $bound_ps + 0.5} {
            error "ngspice gave $side skews out of range (pass $pass ps, fail $fail ps)"
        }
        if {$fail == 0} {
            if {abs($pass - $bound_ps) > 0.5} {
                error "the $side search stopped at $pass ps without a failure or the bound"
            }
            dict set result $side [format %.1f $pass]
            dict set result ${side}_found 0
        } else {
            if {$fail <= $pass || $fail - $pass > $tolerance_ps + 0.01} {
                error "the $side search ended with a bracket of $pass to $fail ps"
            }
            dict set result $side [format %.1f $pass]
            dict set result ${side}_found 1
        }
    }
    dict set result margin [smaller [dict get $result late] [dict get $result early]]
    return $result
}

proc ::race::smaller {late early} {
    return [expr {$late <= $early ? $late : $early}]
}

# Signoff's header and netlist when it runs the bench, else the kit's
# models and char's extraction at one of the specification's corners
proc ::race::main {arguments} {
    variable cell
    variable bound_ps
    set usage "usage: tclsh bench/race.tcl ?-corner NAME?"
    set corner ""
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-corner"} {
        set corner [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error $usage
    }

    set netlist [::char::environment SIGNOFF_NETLIST]
    if {$netlist ne "" && $corner eq ""} {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDD} {
            if {[::char::environment $name] eq ""} {
                error "SIGNOFF_NETLIST is set but $name is not"
            }
        }
        set folder [file normalize [::char::environment SIGNOFF_DIR]]
        set header [file normalize [::char::environment SIGNOFF_HEADER]]
        set netlist [file normalize $netlist]
        set vdd [::char::environment SIGNOFF_VDD]
        set corner [::char::environment SIGNOFF_CORNER]
        set header_lines ".include \"$header\""
    } else {
        if {$corner eq ""} {
            set corner tt_025C_1v80
        }
        set settings [::char::corner $corner]
        set folder [file join $::char::root build race $corner]
        set netlist [::char::netlist $cell]
        set vdd [dict get $settings vdd]
        set header_lines "[::char::models [dict get $settings process]]\n.temp [dict get $settings temp]"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "VDD is '$vdd', not a voltage"
    }
    if {![file isfile $netlist]} {
        error "no netlist at $netlist"
    }
    set ports [::char::ports $netlist $cell]

    set figures [::char::run $folder [deck $header_lines $netlist $ports $vdd]]
    set result [pick $figures]

    puts "race: $cell at $corner, Q1 to D2, [dict get $result trials] transients"
    foreach side {late early} {
        if {![dict get $result ${side}_found]} {
            puts "race: the chain still works with CLKB $bound_ps ps $side, so margin_${side}_ps is the bound and not a failure"
        }
    }
    puts "margin_late_ps = [dict get $result late]"
    puts "margin_early_ps = [dict get $result early]"
    puts "margin_ps = [dict get $result margin]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::race::main $argv} message]} {
        puts stderr "race: $message"
        exit 1
    }
}
