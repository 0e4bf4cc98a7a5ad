#!/usr/bin/env tclsh
# Setup, hold, recovery and removal of the flip-flops, searched inside ngspice

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Every value is an offset x between the 50% points of the constrained pin
# and of CLK rising, signed as signoff and OpenSTA read the Liberty, so that a
# larger x is always the safer side:
#   setup    x = t(CLK) - t(D)        D settles before the clock
#   hold     x = t(D) - t(CLK)        D changes after the clock
#   recovery x = t(CLK) - t(release)  RESET_B or SET_B rises before the clock
#   removal  x = t(release) - t(CLK)  RESET_B or SET_B rises after the clock
# Setup, hold and recovery are stated at the least x where Q ends right and
# CLK to Q (CLK at 50% to Q's last 50% crossing, 2 fF on Q) is at most 10%
# over its settled value, taken with the data 1.5 ns clear of the clock ramp
# or never moving. Setup and recovery capture the new level, hold the old D.
# Removal is stated at the least x where the clock edge is ignored: Q stays
# within 10% of VDD of its asserted level from the clock ramp to the end of
# the window. The failure edge is the largest x at which Q was seen to end
# wrong, within 1 ps of one where it ended right. It only bounds the search
# and is written beside the stated values.

namespace eval ::constraint {
    variable script [file normalize [info script]]
    variable out [file join $::char::root build char]

    # bench
    variable load_ff 2
    variable step_ps 5
    variable step_max_ps 10

    # The state-setting CLK pulse, ns: start, edge and width. It is 1.5 ns
    # wide because the slave of sh_dffsr takes over 0.5 ns to flip at ss,
    # and a state left unsettled moved a setup value by 4 ps.
    variable init {0.1 0.02 1.5}

    # CLK then stays low at least this long, ns, before the measured rise.
    # After reset has held it, the master of sh_dffr at ss takes about
    # 0.5 ns to reach the rail through its transmission gate, and the master
    # of sh_dffsr over 1 ns to settle after the hold's D moves. A removal or
    # hold searched sooner comes out too small.
    variable low_ns 2.0

    # search: pushout limit, brackets, trials at most in each stage
    variable limit 0.1
    variable tolerance_ps 1
    variable edge_tolerance_ps 1
    variable search_cap 20
    variable edge_cap 20

    # every kind: sign of the data offset from the clock, what Q must do
    variable kinds {
        setup    {sigma -1 timing setup_rising    capture 1}
        hold     {sigma  1 timing hold_rising     capture 1}
        recovery {sigma -1 timing recovery_rising capture 1}
        removal  {sigma  1 timing removal_rising  capture 0}
    }

    variable nodes {
        CLK clk CLKB clkb D d Q q RESET_B reset_b SET_B set_b
        VGND 0 VNB 0 VPWR vdd VPB vdd
    }

    # neighbours come first in this order, so each point starts from one
    variable snake {{0 0} {0 1} {0 2} {1 2} {1 1} {1 0} {2 0} {2 1} {2 2}}
}

# Tables of a cell: {name kind pin edges}
proc ::constraint::tables {ports} {
    set tables {}
    if {"D" in $ports} {
        lappend tables {setup_D setup D {rise fall}} {hold_D hold D {rise fall}}
    }
    foreach pin {RESET_B SET_B} {
        if {$pin in $ports} {
            lappend tables [list recovery_$pin recovery $pin rise] [list removal_$pin removal $pin rise]
        }
    }
    return $tables
}

proc ::constraint::table {ports name} {
    foreach table [tables $ports] {
        if {[lindex $table 0] eq $name} {
            return $table
        }
    }
    error "no table $name for a cell with ports $ports"
}

# Levels of one edge: the constrained pin's pulse (from, to, prep for a hold,
# whose D first moves to the value to capture and then back), Q before the
# clock edge and at the end, and the other inputs
proc ::constraint::edge_levels {kind pin edge vdd} {
    set high $vdd
    set levels [dict create to "" prep "" fixed {}]
    switch -- $kind,$edge {
        setup,rise    { set edge_levels [list from 0 to $high q_start 0 q_end $high] }
        setup,fall    { set edge_levels [list from $high to 0 q_start $high q_end 0] }
        hold,rise     { set edge_levels [list from $high prep 0 q_start $high q_end 0] }
        hold,fall     { set edge_levels [list from 0 prep $high q_start 0 q_end $high] }
        recovery,rise - removal,rise {
            set edge_levels [list from 0 to $high]
        }
        default { error "no $edge edge for $kind" }
    }
    set levels [dict merge $levels $edge_levels]
    if {$kind in {recovery removal}} {
        set asserted [expr {$pin eq "RESET_B" ? 0 : $high}]
        set captured [expr {$pin eq "RESET_B" ? $high : 0}]
        dict set levels q_start $asserted
        dict set levels q_end [expr {$kind eq "recovery" ? $captured : $asserted}]
        dict set levels fixed [list D [expr {$pin eq "RESET_B" ? $high : 0}]]
    }
    foreach other {D RESET_B SET_B} {
        if {$other ne $pin && ![dict exists $levels fixed $other]} {
            dict set levels fixed $other $high
        }
    }
    return $levels
}

# Next offset inside the bracket (low bad, high good) from an estimate of the
# crossing. An estimate within 0.9 tolerance of an end gives a pick 0.9
# tolerance inside that end, which closes the bracket if the estimate is
# right. One further in gives a pick 0.45 tolerance past it toward the far
# end, so that the trial after it can close. With no estimate inside the
# bracket, a bracket of two tolerances or less, or a third pick in a row
# beside the same end, the pick is the midpoint.
proc ::constraint::pick_text {low high} {
    return [string map [list LOW $low HIGH $high] {
      let cand = (LOW + HIGH)/2
      let near = 0
      if (has_est = 1) & (est > LOW) & (est < HIGH) & (HIGH - LOW > 2*tol)
        if est - LOW <= 0.9*tol
          let cand = LOW + 0.9*tol
          let near = -1
        else
          if HIGH - est <= 0.9*tol
            let cand = HIGH - 0.9*tol
            let near = 1
          else
            if (HIGH - est) > (est - LOW)
              let cand = est + 0.45*tol
            else
              let cand = est - 0.45*tol
            end
          end
        end
      end
      if near = 0
        let creep = 0
      else
        if near = side
          let creep = creep + 1
        else
          let creep = 1
        end
      end
      let side = near
      if creep >= 3
        let cand = (LOW + HIGH)/2
        let creep = 0
      end
      let xt = cand
}]
}

# Estimate of the 10% crossing: a secant on h = ln(badness / limit) through
# the last two trials with a usable badness, a Newton step with the slope the
# previous point ended with from one, else the neighbours' answer, else a
# jump from the known side that doubles each time
proc ::constraint::secant_text {} {
    return {
      let has_est = 0
      if np >= 2
        if abs(h1 - h2) > 1e-6
          let est = x1 - h1*(x1 - x2)/(h1 - h2)
          let has_est = 1
        end
      end
      if (has_est = 0) & (np >= 1)
        let est = x1 - h1/slope
        let has_est = 1
      end
      if (has_est = 0) & (ka = 0) & (have_guess = 1)
        let est = guess
        let has_est = 1
      end
      if (has_est = 0) & (ka > 0)
        if hi < xfar
          let est = hi - jump
          let has_est = 1
        else
          if lo > xmin
            let est = lo + jump
            let has_est = 1
          end
        end
        let jump = 2*jump
      end
}
}

# Estimate of the failure edge: a secant on u = badness^-3 through the two
# right trials nearest the edge once both are 35% or more over (there the
# pushout grows about as the cube root of one over the distance to the edge,
# so u is nearly straight), else the gap below the stated value that the
# slope at the 10% crossing gives, else a step from the last trial that
# doubles each time. A step that leaves the bracket gives way to the
# midpoint, so once both sides are seen the search bisects.
proc ::constraint::edge_secant_text {} {
    return {
      let has_est = 0
      if nedge >= 2
        if (u2 - u1 > 1e-9) & (u2 <= 24)
          let est = e1 - u1*(e2 - e1)/(u2 - u1)
          let has_est = 1
        end
      end
      if (has_est = 0) & (kb = 0)
        let est = hi - gap0
        let has_est = 1
      end
      if (has_est = 0) & (kb > 0)
        if right = 1
          let est = xt - fstep
        else
          let est = xt + fstep
        end
        let fstep = 2*fstep
        let has_est = 1
      end
}
}

# One transient at offset xt; leaves right (Q ended right) and bad (pushout
# over the settled CLK to Q, or Q's excursion over VDD for removal)
proc ::constraint::trial_text {kind prep} {
    variable step_ps
    variable step_max_ps
    set text {
    let tc = t_clock + rc/2
    let lead = t_ready + rd/2 - sigma*xt
    if lead > tc
      let tc = lead
    end
    let tdat = tc + sigma*xt
    let tc0 = tc - rc/2
    let tstop = tc + rc/2 + qwin
    let tend = tstop - 10p
    if tstop > 8n
      let long_window = long_window + 1
    end
    let dstart = tdat - rd/2
    alter @vclk[pulse] = [ 0 $&vddv $&tc0 $&rc $&rc 100n 200n ]
}
    if {$prep} {
        append text {
    let pw = dstart - prep_t - prep_r
    alter @vdat[pulse] = [ $&vfrom $&vprep $&prep_t $&prep_r $&rd $&pw 200n ]
}
    } else {
        append text {
    alter @vdat[pulse] = [ $&vfrom $&vto $&dstart $&rd $&rd 100n 200n ]
}
    }
    append text "    tran ${step_ps}p \$&tstop 0 ${step_max_ps}p\n"
    append text {
    meas tran qa find v(q) at=$&tc0
    meas tran qz find v(q) at=$&tend
    let const.qa = qa
    let const.qz = qz
}
    # a crossing is looked for only where one must exist, since a failed
    # meas prints an error line and fails the whole run
    if {[dict get $::constraint::kinds $kind capture]} {
        append text {
    if (abs(qz - q_end) <= 0.1*vddv) & (abs(qa - q_start) <= 0.1*vddv)
      meas tran tq when v(q)=$&vhalf cross=LAST
      let const.tq = tq
    end
    destroy all
    setplot const
    let right = 0
    let bad = 0
    if (abs(qz - q_end) <= 0.1*vddv) & (abs(qa - q_start) <= 0.1*vddv)
      let right = 1
      let dq = tq - tc
      if stage > 0
        let bad = dq/dref[jj] - 1
      end
    end
}
    } else {
        append text {
    if q_start > vhalf
      meas tran qpk min v(q) from=$&tc0 to=$&tend
    else
      meas tran qpk max v(q) from=$&tc0 to=$&tend
    end
    let const.qpk = qpk
    destroy all
    setplot const
    let right = 0
    let dq = 0
    if abs(qz - q_start) <= 0.1*vddv
      let right = 1
    end
    let bad = abs(qpk - q_start)/vddv
}
    }
    append text {
    if abs(qa - q_start) > 0.1*vddv
      let bad_start = bad_start + 1
    end
}
    return $text
}

# Search of one edge over the listed points
proc ::constraint::edge_text {kind edge levels points} {
    set capture [dict get $::constraint::kinds $kind capture]
    set prep [expr {[dict get $levels prep] ne ""}]
    set text "\n* $edge edge\n"
    foreach key {from to prep q_start q_end} name {vfrom vto vprep q_start q_end} {
        set value [dict get $levels $key]
        append text "let $name = [expr {$value eq "" ? 0 : $value}]\n"
    }
    foreach name {ans fedge wida widb seen ntr} {
        append text "let $name = vector(9) * 0\n"
    }
    append text {
let refdone = vector(3) * 0
let dref = vector(3) * 0
let slope = -3.33e10
let n = 0
while n < npoints
  let ii = order_i[n]
  let jj = order_j[n]
  let idx = ii*3 + jj
  let rc = ramp_c[jj]
  let rd = ramp_d[ii]
}
    # far side: 1.5 ns clear before the clock ramp, or after the window's end.
    # At 0.5 ns the master of sh_dffsr at ss was still settling, and its setup
    # for D falling came out up to 96 ps short; 1 ns and 1.5 ns differ by
    # less than 6 ps.
    if {[dict get $::constraint::kinds $kind sigma] < 0} {
        append text "  let xfar = rd/2 + rc/2 + margin\n"
    } else {
        append text "  let xfar = rd/2 + rc/2 + qwin + 0.1n\n"
    }
    append text {  let xmin = -(rd/2 + rc/2 + 0.3n)

  * start from the neighbours' answers
  let have_guess = 0
  let guess = 0
  let gapg = 0
  let p_base = base_idx[n]
  let p_plus = plus_idx[n]
  let p_minus = minus_idx[n]
  let p_factor = factor[n]
  if p_base >= 0
    let have_guess = 1
    let guess = ans[p_base]
    let gapg = ans[p_base] - fedge[p_base]
    if p_plus >= 0
      let guess = guess + p_factor*(ans[p_plus] - ans[p_minus])
      let gapg = gapg + p_factor*(ans[p_plus] - fedge[p_plus] - ans[p_minus] + fedge[p_minus])
    end
    if gapg < 2*tol
      let gapg = 2*tol
    end
  end

  let stage = 1
  if refdone[jj] = 0
    let stage = 0
  end
  let lo = xmin
  let hi = xfar
  let fail_hi = xmin
  let fail_seen = 0
  let right_lo = xfar
  let np = 0
  let x1 = 0
  let h1 = 0
  let x2 = 0
  let h2 = 0
  let nedge = 0
  let e1 = 0
  let u1 = 0
  let e2 = 0
  let u2 = 0
  let ka = 0
  let kb = 0
  let k = 0
  let jump = 20p
  let fstep = 4*tol
  let gap0 = 20p
  if have_guess = 1
    let jump = gapg + 10p
  end
  let creep = 0
  let side = 0
  let right = 0
  let xt = 0
  let go = 1
  let guard = 0
  while (go = 1) & (guard < cap_a + cap_b + 2)
    let guard = guard + 1
    if stage = 2
      if (fail_seen = 1) & (right_lo - fail_hi <= edge_tol)
        let go = 0
      end
      if kb >= cap_b
        let go = 0
      end
    end
    if go = 1

    * pick the offset
    if stage = 0
      let xt = xfar
    end
    if stage = 1
@SECANT@@PICK1@    end
    if stage = 2
@EDGESECANT@@PICK2@    end
@TRIAL@    let k = k + 1
    let total = total + 1
}
    append text "    echo trial $edge \$&n \$&stage \$&xt \$&right \$&bad\n"

    # The settled CLK to Q is taken once for each clock slew and shared by
    # the data slews: its data edge is far from the clock or never comes.
    append text {
    * settled reference
    if stage = 0
      if right = 0
        let bad_settled = bad_settled + 1
        let go = 0
      else
}
    if {$capture} {
        append text "        let dref\[jj\] = dq\n"
    } else {
        append text {        if bad > limit
          let bad_settled = bad_settled + 1
          let go = 0
        end
}
    }
    append text {        let refdone[jj] = 1
        let stage = 1
      end
    else
      if right = 1
        if xt < right_lo
          let right_lo = xt
        end
        if bad >= bmin
          let uu = 1/(bad*bad*bad)
          if nedge = 0
            let e1 = xt
            let u1 = uu
            let nedge = 1
          else
            if xt < e1
              let e2 = e1
              let u2 = u1
              let e1 = xt
              let u1 = uu
              let nedge = 2
            else
              if (nedge = 1) | (xt < e2)
                let e2 = xt
                let u2 = uu
                let nedge = 2
              end
            end
          end
        end
      else
        if xt > fail_hi
          let fail_hi = xt
        end
        let fail_seen = 1
      end
      if stage = 1
        let ka = ka + 1
        if (right = 1) & (bad <= limit)
          if xt < hi
            let hi = xt
          end
        else
          if xt > lo
            let lo = xt
          end
        end
        if (right = 1) & (bad >= bmin)
          let x2 = x1
          let h2 = h1
          let x1 = xt
          let h1 = ln(bad/limit)
          let np = np + 1
        end
        if (hi - lo <= tol) | (ka >= cap_a)
          let stage = 2
          let creep = 0
          let gap0 = gapg
          if np >= 2
            if abs(x1 - x2) > 1e-15
              let s_new = (h1 - h2)/(x1 - x2)
              if s_new < 0
                let slope = s_new
                let gap0 = -1/s_new
              end
            end
          end
          let fstep = 0.5*gap0
          if fstep < 2*tol
            let fstep = 2*tol
          end
        end
      else
        let kb = kb + 1
      end
    end
    end
  end

  let ans[idx] = hi
  let fedge[idx] = fail_hi
  let wida[idx] = hi - lo
  let widb[idx] = right_lo - fail_hi
  let seen[idx] = fail_seen
  let ntr[idx] = k
  let n = n + 1
end
}
    set text [string map [list @SECANT@ [secant_text] @PICK1@ [pick_text lo hi] \
        @EDGESECANT@ [edge_secant_text] @PICK2@ [pick_text fail_hi right_lo] \
        @TRIAL@ [trial_text $kind $prep]] $text]

    # element substitution does not work in echo, so each goes through a scalar
    foreach point $points {
        lassign $point i j
        set index [expr {$i * 3 + $j}]
        foreach {name vector} {value ans edge fedge width wida edge_width widb seen seen trials ntr} {
            append text "let shown = $vector\[$index\]\necho ${edge}_${name}_$index = \$&shown\n"
        }
    }
    if {$capture} {
        foreach j [lsort -unique [lmap point $points {lindex $point 1}]] {
            append text "let shown = dref\[$j\]\necho ${edge}_settled_$j = \$&shown\n"
        }
    }
    return $text
}

# How each point's search starts: from the answer at a base point already
# searched plus factor times the difference of two others. Where the point
# before and the two above them are done, the step between those two is
# added; else the line through the two points before in its column or row is
# extended by slew; else the point before is taken as it is. Returns, for
# each point, {i j base plus minus factor} with -1 where there is none.
proc ::constraint::neighbours {points} {
    set slews $::char::constraint_slews
    set rows {}
    set done {}
    set previous ""
    foreach point $points {
        lassign $point i j
        set start {-1 -1 -1 0}
        if {$previous ne ""} {
            lassign $previous pi pj
            set prev [expr {$pi * 3 + $pj}]
            set start [list $prev -1 -1 0]
            set above [expr {($i - 1) * 3 + $j}]
            set aboveprev [expr {($i - 1) * 3 + $pj}]
            set twoabove [expr {($i - 2) * 3 + $j}]
            set farther [expr {2 * $pj - $j}]
            set before [expr {$i * 3 + $farther}]
            if {$pi == $i && $i > 0 && $above in $done && $aboveprev in $done} {
                set start [list $prev $above $aboveprev 1]
            } elseif {$i >= 2 && $above in $done && $twoabove in $done} {
                set factor [expr {([lindex $slews $i] - [lindex $slews $i-1]) / ([lindex $slews $i-1] - [lindex $slews $i-2])}]
                set start [list $above $above $twoabove $factor]
            } elseif {$pi == $i && abs($pj - $j) == 1 && $farther >= 0 && $farther <= 2 && $before in $done} {
                set factor [expr {([lindex $slews $j] - [lindex $slews $pj]) / ([lindex $slews $pj] - [lindex $slews $farther])}]
                set start [list $prev $prev $before $factor]
            }
        }
        lappend rows [list $i $j {*}$start]
        lappend done [expr {$i * 3 + $j}]
        set previous $point
    }
    return $rows
}

proc ::constraint::deck {cell corner name {points ""} {edges ""}} {
    variable edge_tolerance_ps
    variable kinds
    variable nodes
    variable load_ff
    variable limit
    variable tolerance_ps
    variable search_cap
    variable edge_cap
    variable snake
    variable init
    variable low_ns

    if {$points eq ""} {
        set points $snake
    }
    set settings [::char::corner $corner]
    set vdd [dict get $settings vdd]
    set netlist [::char::netlist $cell]
    set ports [::char::ports $netlist]
    lassign [table $ports $name] name kind pin table_edges
    if {$edges eq ""} {
        set edges $table_edges
    }
    set sigma [dict get $kinds $kind sigma]
    set ready [expr {$kind eq "hold" ? "2.2n" : "1.8n"}]

    set deck "* $cell $name at $corner, constraint search\n"
    append deck [::char::models [dict get $settings process]] \n
    append deck ".temp [dict get $settings temp]\n"
    append deck ".options noinit\n"
    append deck ".include \"$netlist\"\n"
    append deck "vvdd vdd 0 $vdd\n"

    # CLK: the capture pulse that sets the state, then the measured rise.
    # CLKB is its exact complement.
    lassign $init init_start init_edge init_width
    append deck "vinit clk0 0 pulse(0 $vdd ${init_start}n ${init_edge}n ${init_edge}n ${init_width}n 200n)\n"
    append deck "vclk clk clk0 pulse(0 $vdd 100n 10p 10p 100n 200n)\n"
    append deck "eclkb clkb 0 vdd clk 1\n"

    set levels [edge_levels $kind $pin [lindex $edges 0] $vdd]
    append deck "vdat [dict get $nodes $pin] 0 pulse(0 $vdd 100n 10p 10p 100n 200n)\n"
    dict for {other level} [dict get $levels fixed] {
        if {$other in $ports} {
            append deck "v[string tolower $other] [dict get $nodes $other] 0 $level\n"
        }
    }
    set connections {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "$cell has port $port, which the constraint bench does not drive"
        }
        lappend connections [dict get $nodes $port]
    }
    append deck "x1 [join $connections] $cell\n"
    append deck "cq q 0 ${load_ff}f\n"

    append deck ".control\nsetplot const\n"
    append deck "let vddv = $vdd\nlet vhalf = [expr {$vdd / 2.0}]\n"
    # timing: no data edge before t_ready and no clock ramp before t_clock,
    # the hold's D moved to the value to capture at prep_t, over 1.9 ns
    # before the clock ramp, and Q watched for 2 ns past the clock ramp,
    # which keeps every window within 8 ns
    set clock_ns [format %.3f [expr {$init_start + 2 * $init_edge + $init_width + $low_ns}]]
    append deck "let qwin = 2n\nlet margin = 1.5n\nlet t_ready = $ready\n"
    append deck "let t_clock = ${clock_ns}n\nlet prep_t = 1.7n\nlet prep_r = 20p\n"
    # least badness a secant may use: pushout below 0.2% and excursions below
    # 2% of VDD (coupling from the release) carry no slope
    set least [expr {[dict get $kinds $kind capture] ? 0.002 : 0.02}]
    append deck "let tol = ${tolerance_ps}p\nlet edge_tol = ${edge_tolerance_ps}p\n"
    append deck "let limit = $limit\nlet bmin = $least\n"
    append deck "let cap_a = $search_cap\nlet cap_b = $edge_cap\nlet sigma = $sigma\n"
    foreach name {ramp_c ramp_d} {
        append deck "let $name = vector(3) * 0\n"
        foreach slew $::char::constraint_slews index {0 1 2} {
            append deck "let $name\[$index\] = [expr {$slew / 0.6}]n\n"
        }
    }
    set rows [neighbours $points]
    append deck "let npoints = [llength $rows]\n"
    foreach name {order_i order_j base_idx plus_idx minus_idx factor} column {0 1 2 3 4 5} {
        append deck "let $name = vector(9) * 0\n"
        foreach row $rows index [lsearch -all $rows *] {
            append deck "let $name\[$index\] = [lindex $row $column]\n"
        }
    }
    foreach name {total bad_start bad_settled long_window qa qz tq qpk dq cand est has_est near side creep shown} {
        append deck "let $name = 0\n"
    }

    foreach edge $edges {
        append deck [edge_text $kind $edge [edge_levels $kind $pin $edge $vdd] $points]
    }
    append deck "\necho transients = \$&total\necho bad_start = \$&bad_start\n"
    append deck "echo long_window = \$&long_window\n"
    append deck "echo bad_settled = \$&bad_settled\n.endc\n.end\n"
    return $deck
}

# Figures of one search, checked: every point's value present and numeric,
# both brackets closed, a failure seen, every trial started from the right state
proc ::constraint::results {figures edges points {capture 1}} {
    variable tolerance_ps
    foreach name {transients bad_start bad_settled long_window} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "ngspice gave no $name"
        }
    }
    if {[dict get $figures bad_start] != 0} {
        error "[dict get $figures bad_start] trials did not start from the intended state"
    }
    if {[dict get $figures long_window] != 0} {
        error "[dict get $figures long_window] trials needed a window over 8 ns"
    }
    if {[dict get $figures bad_settled] != 0} {
        error "the settled reference failed at [dict get $figures bad_settled] points"
    }
    set results [dict create transients [expr {int([dict get $figures transients])}]]
    foreach edge $edges {
        foreach point $points {
            lassign $point i j
            set index [expr {$i * 3 + $j}]
            set names {value edge width edge_width seen trials}
            if {$capture} {
                lappend names settled
            }
            foreach name $names {
                set key ${edge}_${name}_[expr {$name eq "settled" ? $j : $index}]
                if {![dict exists $figures $key]} {
                    error "ngspice gave no $key"
                }
                set value [dict get $figures $key]
                if {![string is double -strict $value]} {
                    error "ngspice gave $key = $value"
                }
                dict set results $edge $i $j $name $value
            }
            set point_figures [dict get $results $edge $i $j]
            if {[dict get $point_figures seen] != 1} {
                error "$edge edge at point $i $j: Q never ended wrong, so no failure edge bounds the value"
            }
            foreach name {width edge_width} tolerance [list $tolerance_ps $::constraint::edge_tolerance_ps] {
                if {[dict get $point_figures $name] > $tolerance * 1.001e-12} {
                    error "$edge edge at point $i $j: the search stopped with a [format %.2f [expr {[dict get $point_figures $name] * 1e12}]] ps bracket"
                }
            }
        }
    }
    return $results
}

proc ::constraint::grid {results edge name} {
    set rows {}
    foreach i {0 1 2} {
        set row {}
        foreach j {0 1 2} {
            lappend row [format %.4f [expr {[dict get $results $edge $i $j $name] * 1e9}]]
        }
        lappend rows $row
    }
    return $rows
}

# One cell, corner and table: one ngspice process, one JSON file
proc ::constraint::run_table {cell corner name} {
    variable out
    variable kinds
    variable limit
    set started [clock milliseconds]
    set settings [::char::corner $corner]
    set ports [::char::ports [::char::netlist $cell]]
    lassign [table $ports $name] name kind pin edges
    set deck [deck $cell $corner $name]
    set figures [::char::run [file join $out run $cell.$corner.$name] $deck]
    set results [results $figures $edges $::constraint::snake [dict get $kinds $kind capture]]

    set fields [list \
        [list cell string $cell] [list corner string $corner] \
        [list vdd number [dict get $settings vdd]] [list temp number [dict get $settings temp]] \
        [list kind string constraint] [list related string CLK] [list pin string $pin] \
        [list timing_type string [dict get $kinds $kind timing]] \
        [list index_1 numbers $::char::constraint_slews] \
        [list index_2 numbers $::char::constraint_slews]]
    set bounds {}
    foreach edge $edges {
        lappend fields [list ${edge}_constraint table [grid $results $edge value]]
        lappend bounds [list ${edge}_constraint table [grid $results $edge edge]]
    }
    set percent [expr {round($limit * 100)}]
    if {[dict get $kinds $kind capture]} {
        lappend fields [list criterion string "$percent% CLK to Q pushout"]
    } else {
        lappend fields [list criterion string "Q held within $percent% of VDD"]
    }
    lappend fields [list failure_edge raw [::char::json_object $bounds]]
    ::char::write_json [file join $out $cell $corner $name.json] [::char::json_object $fields]

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set values [expr {[llength $edges] * 9}]
    return [dict create transients [dict get $results transients] values $values seconds $seconds]
}

# Pool of worker processes, each running one table through this script
proc ::constraint::pool {jobs workers} {
    variable script
    variable running 0
    variable failed {}
    variable transients 0
    variable values 0
    set queue $jobs
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $workers} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[list [info nameofexecutable] $script -out $::constraint::out -worker {*}$job 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::constraint::collect $channel $job]
            incr running
        }
        vwait ::constraint::running
    }
    return $failed
}

proc ::constraint::collect {channel job} {
    variable running
    variable failed
    variable transients
    variable values
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set text [string trim $output($channel)]
    unset output($channel)
    if {$status} {
        lappend failed $job
        puts "FAIL [join $job { }]\n$text"
    } else {
        puts $text
        if {[regexp {transients (\d+) values (\d+)} $text -> count number]} {
            incr transients $count
            incr values $number
        }
    }
    incr running -1
}

proc ::constraint::main {arguments} {
    variable transients
    variable values
    variable out
    set workers [exec nproc]
    set cells {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-out"} {
            set out [file normalize [lindex $arguments [incr index]]]
        } elseif {$argument eq "-worker"} {
            lassign [lrange $arguments $index+1 end] cell corner name
            set summary [run_table $cell $corner $name]
            puts [format "%-8s %-13s %-17s transients %d values %d in %.1f s" $cell $corner $name \
                [dict get $summary transients] [dict get $summary values] [dict get $summary seconds]]
            return
        } elseif {$argument eq "-jobs"} {
            set workers [lindex $arguments [incr index]]
            if {![string is integer -strict $workers] || $workers < 1} {
                error "-jobs needs a positive count"
            }
        } elseif {[string match -* $argument]} {
            error "usage: tclsh char/constraint.tcl ?-jobs N? ?-out DIR? ?CELL ...?"
        } else {
            lappend cells $argument
        }
    }
    if {![llength $cells]} {
        set cells {sh_dffr sh_dffsr}
    }

    # extraction happens here, once, before the workers share the netlists
    set jobs {}
    foreach cell $cells {
        set ports [::char::ports [::char::netlist $cell]]
        if {![llength [tables $ports]]} {
            error "$cell has no D, RESET_B or SET_B pin to constrain"
        }
        foreach corner [dict keys $::char::corners] {
            foreach table [tables $ports] {
                lappend jobs [list $cell $corner [lindex $table 0]]
            }
        }
    }

    # the D tables hold twice the values, so they start first
    set jobs [concat [lsearch -all -inline $jobs {* *_D}] [lsearch -all -inline -not $jobs {* *_D}]]

    set started [clock milliseconds]
    set failed [pool $jobs $workers]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "%d processes on %d workers, %d transients for %d values (%.1f a value), %.1f s" \
        [llength $jobs] $workers $transients $values [expr {$values ? double($transients) / $values : 0}] $seconds]
    if {[llength $failed]} {
        puts "failed: [join [lmap job $failed {join $job .}] {, }]"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::constraint::script} {
    if {[catch {::constraint::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
