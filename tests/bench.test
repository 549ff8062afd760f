package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root structures bench.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# WAVEFORMS
# Times are written in ns and kept in seconds, levels as shares of vdd.
# A trapezoid starts at level 0 or 1 and moves to the other rail at each
# edge, in 0.1 ns, so that it crosses half of vdd at the edge's time. An
# overshoot rises past the upper level for 0.1 ns after a rising edge.
#
# The clean ring is 16 ns long. EN rises at 1 ns and falls at 12 ns. OUT
# idles high, first falls at 1.2 ns, then runs with a period of 2 ns and a
# high time of 0.8 ns, and returns high at 12.4 ns. node_00 idles at 1 and
# node_01 at 0. The last edge of node_00 rises through half of vdd at
# 12.6 ns, and that of node_01 falls at 13.0 ns.

namespace eval bench_test {
    variable vdd 1.8
    variable out_edges {1.2 2.4 3.2 4.4 5.2 6.4 7.2 8.4 9.2 10.4 11.2 12.4}
    variable node_00_edges {1.1 2.1 3.1 4.1 5.1 6.1 7.1 8.1 9.1 10.1 11.1 12.6}
    variable node_01_edges {1.3 2.3 3.3 4.3 5.3 6.3 7.3 8.3 9.3 10.3 11.3 13.0}
    variable idle {node_00 1 node_01 0}
}

proc bench_test::points {pairs} {
    variable vdd
    set times {}
    set values {}
    foreach {time share} $pairs {
        lappend times [expr {$time * 1e-9}]
        lappend values [expr {$share * $vdd}]
    }
    return [list $times $values]
}

proc bench_test::trapezoid {start edges end {low 0.0} {high 1.0} {overshoot 0.0}} {
    set level $start
    set pairs [list 0.0 [expr {$level ? $high : $low}]]
    foreach edge $edges {
        lappend pairs [expr {$edge - 0.05}] [expr {$level ? $high : $low}]
        set level [expr {!$level}]
        lappend pairs [expr {$edge + 0.05}] [expr {$level ? $high : $low}]
        if {$level && $overshoot != 0.0} {
            lappend pairs [expr {$edge + 0.1}] [expr {$high + $overshoot}] [expr {$edge + 0.2}] $high
        }
    }
    lappend pairs $end [expr {$level ? $high : $low}]
    return [points $pairs]
}

# The analysis is given every waveform on one time axis of 10 ps steps,
# as ngspice writes them.
proc bench_test::resample {times wave} {
    lassign $wave wave_times wave_values
    lmap time $times {measure::value_at $wave_times $wave_values $time}
}

proc bench_test::axis {end} {
    set times {}
    for {set step 0} {$step <= $end * 100} {incr step} {
        lappend times [expr {$step * 1e-11}]
    }
    return $times
}

proc bench_test::ring {arguments} {
    variable out_edges
    variable node_00_edges
    variable node_01_edges
    set settings [dict merge [dict create \
        en {1.0 12.0} out $out_edges node_00 $node_00_edges node_01 $node_01_edges \
        node_00_start 1 low 0.0 high 1.0 overshoot 0.0 out_wave "" end 16.0] $arguments]
    dict with settings {}
    set times [axis $end]
    if {$out_wave eq ""} {
        set out_wave [trapezoid 1 $out $end $low $high $overshoot]
    }
    set nodes [dict create \
        node_00 [resample $times [trapezoid $node_00_start $node_00 $end]] \
        node_01 [resample $times [trapezoid 0 $node_01 $end]]]
    return [list $times [resample $times [trapezoid 0 $en $end]] [resample $times $out_wave] $nodes]
}

proc bench_test::analyse {args} {
    variable idle
    variable vdd
    lassign [ring $args] times en out nodes
    bench::analyse $times $en $out $nodes $idle $vdd
}

# MEASUREMENT
# By hand for the clean ring: the first full-swing edge is OUT's fall at
# 1.2 ns, so the start is 0.2 ns, or 0.1 of a period. The rises at 2.4,
# 4.4 and 6.4 ns give a period of 2 ns, and the falls at 3.2 and 5.2 ns a
# high time of 0.8 ns. node_01 enters the lower band, 0.18 V, 0.04 ns
# after its last edge at 13.0 ns, so the ring stops 1.04 ns after EN
# falls: 0.52 of a period.

test analyse-clean {period, high time, swing, start and stop of a clean ring, worked by hand} -body {
    set figures [bench_test::analyse]
    list [near [dict get $figures period] 2e-9] [near [dict get $figures high] 0.8e-9] \
        [near [dict get $figures swing_pct] 100.0] [near [dict get $figures start_periods] 0.1] \
        [near [dict get $figures stop_periods] 0.52] [dict get $figures last_node]
} -result {1 1 1 1 1 node_01}

test analyse-last-node-first {the ring stops with its latest node, here node_00 at 13.4 ns} -body {
    # node_00 enters the upper band, 1.62 V, at 13.44 ns: 1.44 ns after EN
    # falls, 0.72 of a period
    set figures [bench_test::analyse node_00 [lreplace $bench_test::node_00_edges end end 13.4]]
    list [near [dict get $figures stop_periods] 0.72] [dict get $figures last_node]
} -result {1 node_00}

test analyse-never-starts {a ring whose OUT never moves fails and reports no figure} -body {
    bench_test::analyse out {}
} -returnCodes error -match glob -result {*OUT never crosses half of vdd after EN rises*}

test analyse-runt-start {a first edge that misses the far rail does not count as the start} -body {
    # OUT dips to 0.3 of vdd at 1.2 ns and comes back, then falls in full at
    # 2.2 ns: the start is 1.2 ns, 0.6 of a period
    set pairs {0.0 1.0 1.15 1.0 1.25 0.3 1.45 0.3 1.55 1.0 2.15 1.0 2.25 0.0}
    set edges {3.4 4.2 5.4 6.2 7.4 8.2 9.4 10.2 11.4 12.2}
    lassign [bench_test::trapezoid 0 $edges 16.0] times values
    set tail {}
    foreach time $times value $values {
        if {$time > 2.3e-9} {
            lappend tail [expr {$time * 1e9}] [expr {$value / $bench_test::vdd}]
        }
    }
    set figures [bench_test::analyse out_wave [bench_test::points [concat $pairs $tail]]]
    list [near [dict get $figures start_periods] 0.6] [near [dict get $figures period] 2e-9]
} -result {1 1}

test analyse-start-band {a first fall to 0.105 of vdd misses the lower band and one to 0.095 reaches it} -body {
    # the first fall at 1.2 ns reaches its low level and OUT rises again at
    # 2.4 ns, so a short fall moves the start to the next fall at 3.2 ns
    set results {}
    foreach low {0.105 0.095} {
        set pairs {0.0 1.0 1.15 1.0}
        lappend pairs 1.25 $low 2.35 $low
        lassign [bench_test::trapezoid 1 [lrange $bench_test::out_edges 2 end] 16.0] times values
        lappend pairs 2.45 1.0
        foreach time $times value $values {
            if {$time > 2.5e-9} {
                lappend pairs [expr {$time * 1e9}] [expr {$value / $bench_test::vdd}]
            }
        }
        set figures [bench_test::analyse out_wave [bench_test::points $pairs]]
        lappend results [format %.2f [dict get $figures start_periods]]
    }
    set results
} -result {1.10 0.10}

test analyse-rise-first {an OUT that idles low starts on a rise, which opens the first period} -body {
    # rises at 1.2, 3.2 and 5.2 ns, falls at 2.0 and 4.0 ns
    set edges {1.2 2.0 3.2 4.0 5.2 6.0 7.2 8.0 9.2 10.0 11.2 12.0}
    set figures [bench_test::analyse out_wave [bench_test::trapezoid 0 $edges 16.0]]
    list [near [dict get $figures start_periods] 0.1] [near [dict get $figures period] 2e-9] \
        [near [dict get $figures high] 0.8e-9]
} -result {1 1 1}

test analyse-quiet-period {a last edge at 13.9 ns stops within the run and one at 14.0 ns does not} -body {
    # the run ends at 16 ns and the last period begins at 14 ns; node_01
    # enters its band 0.04 ns after its edge
    set results {}
    foreach last {13.9 14.0} {
        set edges [lreplace $bench_test::node_01_edges end end $last]
        if {[catch {bench_test::analyse node_01 $edges} figures]} {
            lappend results [string match {*has not stopped*} $figures]
        } else {
            lappend results [format %.3f [dict get $figures stop_periods]]
        }
    }
    set results
} -result {0.970 1}

test analyse-does-not-stop {a node that still moves at the end of the run fails} -body {
    set edges {}
    for {set edge 1.3} {$edge < 15.9} {set edge [expr {$edge + 1.0}]} {
        lappend edges $edge
    }
    bench_test::analyse node_01 $edges
} -returnCodes error -match glob -result {*node_01 is still between the rails*has not stopped*}

test analyse-swing-under {OUT between 0.05 and 0.945 of vdd swings 89.5 %} -body {
    set figures [bench_test::analyse low 0.05 high 0.945]
    near [dict get $figures swing_pct] 89.5 1e-6
} -result 1

test analyse-swing-over {OUT between 0.045 and 0.95 of vdd swings 90.5 %} -body {
    set figures [bench_test::analyse low 0.045 high 0.95]
    near [dict get $figures swing_pct] 90.5 1e-6
} -result 1

test analyse-overshoot {an overshoot at the edges does not count in the swing} -body {
    set figures [bench_test::analyse overshoot 0.1]
    list [near [dict get $figures swing_pct] 100.0] [near [dict get $figures period] 2e-9]
} -result {1 1}

test analyse-short-run {a run whose EN falls before the averaged periods end fails} -body {
    bench_test::analyse en {1.0 5.0}
} -returnCodes error -match glob -result {*OUT rises 2 times while EN is high, and the figures need 3*}

test analyse-running-only {a run that ends with EN high gives the period, high time, swing and start, and no stop} -body {
    lassign [bench_test::ring {en {1.0} end 8.0}] times en out nodes
    set figures [bench::analyse $times $en $out $nodes $bench_test::idle $bench_test::vdd 0]
    list [near [dict get $figures period] 2e-9] [near [dict get $figures high] 0.8e-9] \
        [near [dict get $figures start_periods] 0.1] [dict exists $figures stop_periods]
} -result {1 1 1 0}

test analyse-running-only-short {a run that ends with EN high before the averaged periods end fails} -body {
    lassign [bench_test::ring {en {1.0} end 6.0}] times en out nodes
    bench::analyse $times $en $out $nodes $bench_test::idle $bench_test::vdd 0
} -returnCodes error -match glob -result {*OUT rises 2 times while EN is high, and the figures need 3*}

test analyse-not-idle {a node away from its idle level when EN rises fails} -body {
    bench_test::analyse node_00_start 0 node_00 [lrange $bench_test::node_00_edges 1 end]
} -returnCodes error -match glob -result {*node_00 is at 0.000 V when EN rises, not at its idle 1.8 V*}

test analyse-no-enable {a run in which EN never rises fails} -body {
    bench_test::analyse en {}
} -returnCodes error -match glob -result {*EN never rises*}

test last-between-rails-jump {a step that jumps across the band counts at the band's edge} -body {
    # from 1.8 V at 1 ns to 0 at 2 ns, the lower band is entered at 1.9 ns
    set times {0 1e-9 2e-9 3e-9}
    set values {1.8 1.8 0.0 0.0}
    near [bench::last_between_rails $times $values 1.8 0 3e-9] 1.9e-9
} -result 1

# READING NGSPICE OUTPUT

# A loop of two nodes, whose output holds v(en), v(out), v(xring.node_00)
# and v(xring.node_01).
namespace eval bench_test {
    variable small [dict create name uxt_ring_test idle {1 0} loop {
        {enable uxt_nand2_1 A Y node_01 node_00}
        {stage_01 uxt_inv_1 A Y node_00 node_01}
    }]
}

test wave-whole {a waveform that reaches the end of the run is read} -body {
    set wave [bench::wave [file join $cases bench_wave_whole.txt] $bench_test::small 2e-9 1e-11]
    list [dict get $wave time] [dict get $wave v(xring.node_01)]
} -result {{0.0 1e-9 2e-9} {0.0 0.0 0.0}}

test wave-missing {a missing ngspice output fails} -body {
    bench::wave [file join $cases bench_no_such_wave.txt] $bench_test::small 2e-9 1e-11
} -returnCodes error -match glob -result {*no ngspice output*}

test wave-garbled {a garbled ngspice output fails} -body {
    bench::wave [file join $cases bench_wave_garbled.txt] $bench_test::small 2e-9 1e-11
} -returnCodes error -match glob -result {*row 2 is not 5 numbers*}

test wave-short {an ngspice output that stops before the end of the run fails} -body {
    bench::wave [file join $cases bench_wave_short.txt] $bench_test::small 2e-9 1e-11
} -returnCodes error -match glob -result {*ends at 1.5e-9 s, short of the run's 2e-9 s*}

test wave-other-nodes {an ngspice output of other nodes fails} -body {
    dict set other loop {{enable uxt_nand2_1 A Y node_02 node_00}}
    bench::wave [file join $cases bench_wave_whole.txt] [dict merge $bench_test::small $other] 2e-9 1e-11
} -returnCodes error -match glob -result {*header*is not*}

test log-clean {a log of a finished run passes} -body {
    bench::check_log [file join $cases bench_log_clean.txt]
} -result {}

test log-error {a log with an ngspice error fails} -body {
    bench::check_log [file join $cases bench_log_error.txt]
} -returnCodes error -match glob -result {*unknown subckt*}

test log-missing {a missing log fails} -body {
    bench::check_log [file join $cases bench_no_such_log.txt]
} -returnCodes error -match glob -result {*no ngspice log*}

test cpu-read {the CPU time of the child is its user and system time} -body {
    near [pool::shell_seconds [file join $cases bench_cpu.txt]] 79.94
} -result 1

test cpu-garbled {a garbled CPU time fails} -body {
    pool::shell_seconds [file join $cases bench_cpu_garbled.txt]
} -returnCodes error -match glob -result {*cannot read the CPU time*}

test cpu-missing {a missing CPU time fails} -body {
    pool::shell_seconds [file join $cases bench_no_such_cpu.txt]
} -returnCodes error -match glob -result {*no CPU time*}

# HALVING
# Each run is {step_ps period_ps}. The step is fixed at the coarser run of
# the first pair that moves by less than 0.2 %.

test halve-inv-1 {the uxt_inv_1 ring's runs at ss fix 10 ps} -body {
    bench::halved_step {{40 4351.874} {20 4302.553} {10 4288.880} {5 4285.185}}
} -result 10

test halve-just-past {a move of 0.21 % goes on halving, whichever way it moves} -body {
    list [bench::halved_step {{10 1002.1} {5 1000.0}}] [bench::halved_step {{10 997.9} {5 1000.0}}]
} -result {{} {}}

test halve-just-within {a move of 0.19 % fixes the coarser step, whichever way it moves} -body {
    list [bench::halved_step {{10 1001.9} {5 1000.0}}] [bench::halved_step {{10 998.1} {5 1000.0}}]
} -result {10 10}

# FIGURES AND SETTINGS

test error-sign {the walk's error is positive when the walk is slow} -body {
    list [near [bench::error_pct 1050.0 1000.0] 5.0] [near [bench::error_pct 950.0 1000.0] -5.0]
} -result {1 1}

test cell-of-ring {a ring's name gives its cell, and a cell's name is refused} -body {
    list [bench::cell uxt_ring_clkbuf_8] [catch {bench::cell uxt_inv_1} message] $message
} -result {uxt_clkbuf_8 1 {bench: uxt_inv_1 is not the name of a ring}}

test ring-not-in-table {a ring or a corner with no fixed step is refused} -body {
    list [catch {bench::entry uxt_ring_inv_32 tt_025C_1v80} first] $first \
        [catch {bench::entry uxt_ring_inv_1 ff_n40C_1v95} second] $second
} -match glob -result {1 {*no step is fixed for uxt_ring_inv_32 at tt_025C_1v80*} 1 {*no step is fixed for uxt_ring_inv_1 at ff_n40C_1v95*}}

test plan-times {EN rises after 0.5 ns, falls 2.6 periods later, and the run ends 1.5 periods after} -body {
    set plan [bench::plan 4.0 10 1.5]
    lmap name {rise fall end step} {near [dict get $plan $name] [dict get {rise 5e-10 fall 1.09e-8 end 1.69e-8 step 1e-11} $name]}
} -result {1 1 1 1}

test plan-sample {a mismatch sample ends where EN would fall} -body {
    set plan [bench::plan 4.0 10 0]
    list [near [dict get $plan fall] 1.09e-8] [near [dict get $plan end] 1.09e-8]
} -result {1 1}

test deck-lines {the deck feeds VPWR from the corner, loads OUT and fixes the step} -body {
    set settings [dict create corner ss_100C_1v60 vdd 1.6 header /header.spice netlist /ring.spice]
    set deck [bench::deck [ring::describe uxt_inv_1] $settings [bench::plan 4.0 10 1.5]]
    set wanted {
        {Vsupply VPWR 0 1.6}
        {Ven EN 0 pwl(0 0 5e-10 0 5.2e-10 1.6 1.09e-08 1.6 1.092e-08 0)}
        {Xring EN OUT VPWR 0 uxt_ring_inv_1}
        {Cload OUT 0 2.5f}
        {tran 1e-11 1.69e-08 0 1e-11}
        {set num_threads=1}
    }
    lmap line $wanted {expr {$line in [split $deck \n]}}
} -result {1 1 1 1 1 1}

# RUNNING AGAIN
# ngspice, the reader and the analysis are stood in for. The stand-in
# analysis reports a running ring until the run is longer than
# bench_test::running_until seconds.

namespace eval bench_test {
    variable ends {}
    variable running_until 0.0
    variable stoppings {}
}

proc bench_test::stand_in {} {
    rename ::bench::ngspice ::bench_test::ngspice
    rename ::bench::wave ::bench_test::wave
    rename ::bench::analyse ::bench_test::analyse_ring
    proc ::bench::ngspice {folder} {
        return 10.0
    }
    proc ::bench::wave {path description end step} {
        lappend bench_test::ends $end
        set wave [dict create time {} v(en) {} v(out) {}]
        foreach node [bench::nodes $description] {
            dict set wave v(xring.$node) {}
        }
        return $wave
    }
    proc ::bench::analyse {times en out nodes idle vdd stopping} {
        lappend bench_test::stoppings $stopping
        if {$stopping && [lindex $bench_test::ends end] <= $bench_test::running_until} {
            throw {BENCH RUNNING} "bench: node_01 is still between the rails, so the ring has not stopped"
        }
        return [dict create period 3e-9]
    }
    set bench_test::ends {}
    set bench_test::stoppings {}
}

proc bench_test::restore {} {
    rename ::bench::ngspice {}
    rename ::bench::wave {}
    rename ::bench::analyse {}
    rename ::bench_test::ngspice ::bench::ngspice
    rename ::bench_test::wave ::bench::wave
    rename ::bench_test::analyse_ring ::bench::analyse
}

namespace eval bench_test {
    variable settings [dict create corner tt_025C_1v80 vdd 1.8 header /header.spice netlist /ring.spice sample 0]
}

test simulate-stopped {a ring that stops within the first window runs once} -setup {
    bench_test::stand_in
    set bench_test::running_until 0.0
} -body {
    set figures [bench::simulate uxt_ring_inv_1 $bench_test::settings 5 3.0 [makeDirectory bench_stopped]]
    list [lmap end $bench_test::ends {format %.4g $end}] [dict get $figures cpu_s]
} -cleanup {
    bench_test::restore
} -result {1.28e-08 10.0}

test simulate-runs-again {a ring still running after the first window runs again for the longest window, and both CPU times count} -setup {
    bench_test::stand_in
    set bench_test::running_until 1.3e-8
} -body {
    set figures [bench::simulate uxt_ring_inv_1 $bench_test::settings 5 3.0 [makeDirectory bench_again]]
    list [lmap end $bench_test::ends {format %.4g $end}] [dict get $figures cpu_s]
} -cleanup {
    bench_test::restore
} -result {{1.28e-08 1.73e-08} 20.0}

test simulate-never-stops {a ring still running after the longest window fails} -setup {
    bench_test::stand_in
    set bench_test::running_until 1.0
} -body {
    bench::simulate uxt_ring_inv_1 $bench_test::settings 5 3.0 [makeDirectory bench_never]
} -cleanup {
    bench_test::restore
} -returnCodes error -match glob -result {*has not stopped*}

test simulate-sample {a mismatch sample runs once, until EN would fall, and is not timed for its stop} -setup {
    bench_test::stand_in
} -body {
    bench::simulate uxt_ring_inv_1 [dict replace $bench_test::settings sample 1] 5 3.0 [makeDirectory bench_sample]
    list [lmap end $bench_test::ends {format %.4g $end}] $bench_test::stoppings
} -cleanup {
    bench_test::restore
} -result {8.3e-09 0}

test environment-missing {a bench with no netlist fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach {name value} {SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_DIR /tmp} {
        set env($name) $value
    }
    set env(SIGNOFF_HEADER) [file join $cases bench_cpu.txt]
    unset -nocomplain env(SIGNOFF_NETLIST)
} -body {
    bench::environment
} -cleanup {
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
} -returnCodes error -result {bench: SIGNOFF_NETLIST is not set}

test environment-garbled-supply {a supply that is not a number fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach {name value} {SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8V SIGNOFF_DIR /tmp} {
        set env($name) $value
    }
    set env(SIGNOFF_HEADER) [file join $cases bench_cpu.txt]
    set env(SIGNOFF_NETLIST) [file join $cases bench_cpu.txt]
} -body {
    bench::environment
} -cleanup {
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
} -returnCodes error -result {bench: SIGNOFF_VDD '1.8V' is not a number}

cleanupTests
