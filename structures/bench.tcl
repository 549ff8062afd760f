namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # For each ring and corner, the maximum time step that halving fixed,
    # and the period that sizes the run, about 5 % over the one measured.
    variable rings {
        uxt_ring_inv_1 {
            tt_025C_1v80 {step_ps 5 period_ns 3.0}
            ss_100C_1v60 {step_ps 10 period_ns 4.5}
        }
        uxt_ring_inv_2 {
            tt_025C_1v80 {step_ps 5 period_ns 2.6}
            ss_100C_1v60 {step_ps 10 period_ns 3.9}
        }
        uxt_ring_inv_4 {
            tt_025C_1v80 {step_ps 5 period_ns 2.65}
            ss_100C_1v60 {step_ps 10 period_ns 3.95}
        }
        uxt_ring_inv_8 {
            tt_025C_1v80 {step_ps 5 period_ns 2.95}
            ss_100C_1v60 {step_ps 10 period_ns 4.4}
        }
        uxt_ring_inv_16 {
            tt_025C_1v80 {step_ps 5 period_ns 3.1}
            ss_100C_1v60 {step_ps 10 period_ns 4.5}
        }
        uxt_ring_buf_4 {
            tt_025C_1v80 {step_ps 5 period_ns 2.85}
            ss_100C_1v60 {step_ps 10 period_ns 4.2}
        }
        uxt_ring_buf_8 {
            tt_025C_1v80 {step_ps 10 period_ns 3.3}
            ss_100C_1v60 {step_ps 10 period_ns 4.9}
        }
        uxt_ring_clkbuf_8 {
            tt_025C_1v80 {step_ps 10 period_ns 4.15}
            ss_100C_1v60 {step_ps 10 period_ns 5.95}
        }
        uxt_ring_clkbuf_16 {
            tt_025C_1v80 {step_ps 10 period_ns 6.2}
            ss_100C_1v60 {step_ps 20 period_ns 8.25}
        }
    }

    # OUT drives 2.5 fF, about the input of one uxt_inv_1. The walk is given
    # the same load.
    variable load_ff 2.5

    # EN is held low, then high for running_periods, then low again for
    # stopping_periods, each in periods of the table above. The period and
    # the high time are averaged over averaged_periods of OUT, from its
    # first rise after the first full-swing edge. That first period matched
    # the later ones within 0.005 % on the three rings at both corners, so
    # none is skipped. The third rise of OUT, which ends the timed periods,
    # came at most 2.52 periods of the table after EN rose, on the
    # uxt_buf_8 ring at tt. A node that lies between the rails in the last
    # quiet_periods of the run has not stopped, because a running node
    # crosses them twice a period. block/analog.tcl holds the bank's EN low
    # for the same hold_ns.
    variable hold_ns 0.5
    variable ramp_ps 20
    variable running_periods 2.6
    variable stopping_periods 1.5
    variable skipped_periods 0
    variable averaged_periods 2
    variable quiet_periods 1

    # Every ring stops within 0.3 periods of EN falling, so stopping_periods
    # holds its stop and the quiet period after it. A ring that is still
    # running at the end is run again with longest_stopping_periods after
    # EN falls, room for a stop of 2 periods, the limit, and the quiet
    # period. The table's period is over the measured one, so 3 of its
    # periods are enough.
    variable longest_stopping_periods 3.0

    # A node within this share of vdd from a rail is at that rail.
    variable rail_share 0.1

    # KLU takes a third of the default solver's time on the wide rings, with
    # the same steps and the same period to every printed digit.
    variable options {klu}

    # skywaterpdk halves the time that ngspice takes to expand the kit's
    # transistor subcircuits, and leaves every digit of the waveform as
    # it was.
    variable defines {skywaterpdk}

    variable halving_tolerance 0.002
    variable halving_runs 6
    variable halving_start_ps 40

    # Lines of an ngspice log that void a run.
    variable failures {error aborted {timestep too small} singular}
}

source [file join $bench::root char measure.tcl]
source [file join $bench::root char pool.tcl]
source [file join $bench::root structures ring.tcl]

# SETTINGS

proc bench::cell {ring} {
    if {![regexp {^uxt_ring_(.+)$} $ring -> drive]} {
        error "bench: $ring is not the name of a ring"
    }
    set description [ring::describe uxt_$drive]
    if {[dict get $description name] ne $ring} {
        error "bench: uxt_$drive describes [dict get $description name], not $ring"
    }
    return uxt_$drive
}

proc bench::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "bench: $what '$text' is not a number"
    }
    return $text
}

# The settings that signoff gives a command bench. Paths are made absolute
# because ngspice runs in the run folder. signoff sets SIGNOFF_SEED only
# for a mismatch sample.
proc bench::environment {} {
    global env
    set settings {}
    foreach {name key} {SIGNOFF_CORNER corner SIGNOFF_VDD vdd SIGNOFF_DIR folder SIGNOFF_HEADER header SIGNOFF_NETLIST netlist} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "bench: $name is not set"
        }
        dict set settings $key $env($name)
    }
    dict set settings vdd [number [dict get $settings vdd] SIGNOFF_VDD]
    if {[dict get $settings vdd] <= 0} {
        error "bench: SIGNOFF_VDD [dict get $settings vdd] is not a supply"
    }
    foreach key {header netlist} {
        set path [file normalize [dict get $settings $key]]
        if {![file readable $path]} {
            error "bench: no $key $path"
        }
        dict set settings $key $path
    }
    dict set settings folder [file normalize [dict get $settings folder]]
    dict set settings sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
    return $settings
}

proc bench::entry {ring corner} {
    variable rings
    if {![dict exists $rings $ring $corner]} {
        error "bench: no step is fixed for $ring at $corner; run the bench with -halve and add it to the table"
    }
    return [dict get $rings $ring $corner]
}

# Times in seconds of the EN edges and the end of the run, stopping
# periods after EN falls. A mismatch sample is planned with no stopping
# periods and ends where EN would fall, because the spread row reads only
# the period.
proc bench::plan {period_ns step_ps stopping} {
    variable hold_ns
    variable ramp_ps
    variable running_periods
    set period [expr {$period_ns * 1e-9}]
    set rise [expr {$hold_ns * 1e-9}]
    set fall [expr {$rise + $running_periods * $period}]
    return [dict create ramp [expr {$ramp_ps * 1e-12}] rise $rise fall $fall \
        end [expr {$fall + $stopping * $period}] step [expr {$step_ps * 1e-12}]]
}

# DECK

proc bench::nodes {description} {
    lmap element [dict get $description loop] {lindex $element 5}
}

proc bench::vectors {description} {
    set vectors {v(en) v(out)}
    foreach node [nodes $description] {
        lappend vectors v(xring.$node)
    }
    return $vectors
}

proc bench::deck {description settings plan} {
    variable load_ff
    variable options
    set vdd [dict get $settings vdd]
    dict with plan {}
    set ring [dict get $description name]
    set rise_end [expr {$rise + $ramp}]
    set fall_end [expr {$fall + $ramp}]
    foreach name {rise rise_end fall fall_end end step} {
        set $name [format %.6g [set $name]]
    }
    set lines [list "* $ring at [dict get $settings corner], maximum step [format %g [expr {$step * 1e12}]] ps"]
    lappend lines ".include [dict get $settings header]"
    lappend lines ".include [dict get $settings netlist]"
    lappend lines "Vsupply VPWR 0 $vdd"
    lappend lines "Ven EN 0 pwl(0 0 $rise 0 $rise_end $vdd $fall $vdd $fall_end 0)"
    lappend lines "Xring EN OUT VPWR 0 $ring"
    lappend lines "Cload OUT 0 ${load_ff}f"
    lappend lines ".options [join $options]"
    lappend lines ".save [join [vectors $description]]"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    lappend lines "tran $step $end 0 $step"
    lappend lines "wrdata wave.txt [join [vectors $description]]"
    lappend lines "rusage all" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# RUNNING
# ngspice runs under sh, whose times builtin then gives the CPU time of
# its child.

proc bench::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc bench::command {folder worker} {
    variable defines
    return [pool::ngspice $folder $defines]
}

proc bench::ngspice {folder} {
    file delete [file join $folder wave.txt] [file join $folder cpu.txt]
    set failed [catch {pool::run [list $folder] bench::command list} message]
    check_log [file join $folder deck.log]
    if {$failed} {
        error "bench: ngspice failed in $folder: $message"
    }
    return [pool::shell_seconds [file join $folder cpu.txt]]
}

proc bench::check_log {path} {
    variable failures
    if {![file readable $path]} {
        error "bench: no ngspice log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        foreach word $failures {
            if {[string match -nocase *$word* $line]} {
                error "bench: ngspice reports '[string trim $line]' in $path"
            }
        }
    }
}

# The waveform must reach the end of the run, because a transient that
# stops early leaves a shorter table behind it.
proc bench::wave {path description end step} {
    set names [list time {*}[vectors $description]]
    set wave [measure::read $path $names]
    set last [lindex [dict get $wave time] end]
    if {$last < $end - $step} {
        error "bench: $path ends at $last s, short of the run's $end s"
    }
    return $wave
}

# MEASUREMENT
# Times are in seconds. OUT's edges are timed where they cross half of
# vdd. An edge is full swing when OUT has come from within rail_share of
# one rail since it last crossed half of vdd, and comes within rail_share
# of the other before it crosses again.

proc bench::next_crossing {times values level direction from} {
    if {[catch {measure::crossing $times $values $level $direction $from} time]} {
        return ""
    }
    return $time
}

proc bench::opposite {direction} {
    expr {$direction eq "rise" ? "fall" : "rise"}
}

proc bench::first_edge {times out vdd from} {
    variable rail_share
    set half [expr {$vdd / 2.0}]
    set low [expr {$rail_share * $vdd}]
    set high [expr {(1.0 - $rail_share) * $vdd}]
    set rise [next_crossing $times $out $half rise $from]
    set fall [next_crossing $times $out $half fall $from]
    if {$rise eq "" && $fall eq ""} {
        error "bench: OUT never crosses half of vdd after EN rises"
    }
    if {$fall eq "" || ($rise ne "" && $rise < $fall)} {
        set edge [list $rise rise]
    } else {
        set edge [list $fall fall]
    }
    set previous $from
    while 1 {
        lassign $edge time direction
        set next [next_crossing $times $out $half [opposite $direction] $time]
        set until [expr {$next eq "" ? [lindex $times end] : $next}]
        lassign [span $times $out $previous $time] before_least before_greatest
        lassign [span $times $out $time $until] after_least after_greatest
        if {$direction eq "rise"} {
            set full [expr {$before_least <= $low && $after_greatest >= $high}]
        } else {
            set full [expr {$before_greatest >= $high && $after_least <= $low}]
        }
        if {$full} {
            return $edge
        }
        if {$next eq ""} {
            error "bench: OUT makes no full-swing edge after EN rises"
        }
        set previous $time
        set edge [list $next [opposite $direction]]
    }
}

# The least and the greatest value between from and to, the ends
# interpolated.
proc bench::span {times values from to} {
    set first [measure::value_at $times $values $from]
    set last [measure::value_at $times $values $to]
    set least [expr {min($first, $last)}]
    set greatest [expr {max($first, $last)}]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    return [list $least $greatest]
}

# The last time between from and to at which the waveform lies further
# than rail_share of vdd from both rails, or from if it never does. Each
# step of the waveform is a straight line, so a step that jumps across
# the band between the rails still counts.
proc bench::last_between_rails {times values vdd from to} {
    variable rail_share
    set low [expr {$rail_share * $vdd}]
    set high [expr {(1.0 - $rail_share) * $vdd}]
    set last $from
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t1 <= $from} {
            continue
        }
        if {$t0 >= $to} {
            break
        }
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {($v0 <= $low && $v1 <= $low) || ($v0 >= $high && $v1 >= $high)} {
            continue
        }
        if {$v1 > $low && $v1 < $high} {
            set last $t1
        } else {
            set band [expr {$v1 <= $low ? $low : $high}]
            set last [expr {$t0 + ($band - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return [expr {max($from, min($last, $to))}]
}

# Period, high time and swing of OUT, and the start and the stop in
# periods. The swing is taken halfway through each high and each low
# time, because OUT overshoots both rails by about 5 % of vdd at its
# edges. nodes is a dict of ring node to its waveform, idle a dict of
# ring node to its level with EN low. A run that ends with EN high has
# no stop, and stopping is then 0.
proc bench::analyse {times en out nodes idle vdd {stopping 1}} {
    variable rail_share
    variable skipped_periods
    variable averaged_periods
    variable quiet_periods
    set half [expr {$vdd / 2.0}]
    set end [lindex $times end]

    # enable
    set en_rise [next_crossing $times $en $half rise 0]
    if {$en_rise eq ""} {
        error "bench: EN never rises"
    }
    if {$stopping} {
        set en_fall [next_crossing $times $en $half fall $en_rise]
        if {$en_fall eq ""} {
            error "bench: EN never falls"
        }
    } else {
        set en_fall $end
    }
    dict for {node values} $nodes {
        if {![dict exists $idle $node]} {
            error "bench: no idle level for $node"
        }
        set level [measure::value_at $times $values $en_rise]
        set expected [expr {[dict get $idle $node] * $vdd}]
        if {abs($level - $expected) > $rail_share * $vdd} {
            error "bench: $node is at [format %.3f $level] V when EN rises, not at its idle $expected V"
        }
    }

    # start
    lassign [first_edge $times $out $vdd $en_rise] first
    if {$first >= $en_fall} {
        error "bench: OUT makes no full-swing edge while EN is high"
    }

    # running
    set needed [expr {$skipped_periods + $averaged_periods}]
    set rises {}
    set falls {}
    set rise [next_crossing $times $out $half rise $first]
    while {$rise ne "" && $rise < $en_fall && [llength $rises] <= $needed} {
        lappend rises $rise
        set fall [next_crossing $times $out $half fall $rise]
        if {$fall eq ""} {
            break
        }
        lappend falls $fall
        set rise [next_crossing $times $out $half rise $fall]
    }
    if {[llength $rises] <= $needed} {
        error "bench: OUT rises [llength $rises] times while EN is high, and the figures need [expr {$needed + 1}]"
    }
    set from [lindex $rises $skipped_periods]
    set to [lindex $rises $needed]
    set period [expr {($to - $from) / $averaged_periods}]
    set high 0.0
    for {set index $skipped_periods} {$index < $needed} {incr index} {
        set high [expr {$high + [lindex $falls $index] - [lindex $rises $index]}]
    }
    set high [expr {$high / $averaged_periods}]
    set high_level 0.0
    set low_level 0.0
    for {set index $skipped_periods} {$index < $needed} {incr index} {
        set rise [lindex $rises $index]
        set fall [lindex $falls $index]
        set next [lindex $rises $index+1]
        set high_level [expr {$high_level + [measure::value_at $times $out [expr {($rise + $fall) / 2.0}]]}]
        set low_level [expr {$low_level + [measure::value_at $times $out [expr {($fall + $next) / 2.0}]]}]
    }
    set swing [expr {($high_level - $low_level) / $averaged_periods / $vdd * 100.0}]
    set figures [dict create period $period high $high swing_pct $swing \
        start_periods [expr {($first - $en_rise) / $period}]]
    if {!$stopping} {
        return $figures
    }

    # stop
    set stopped $en_fall
    set latest ""
    dict for {node values} $nodes {
        set last [last_between_rails $times $values $vdd $en_fall $end]
        if {$last > $stopped} {
            set stopped $last
            set latest $node
        }
    }
    if {$stopped > $end - $quiet_periods * $period} {
        throw {BENCH RUNNING} "bench: $latest is still between the rails [format %.3g [expr {($end - $stopped) * 1e9}]] ns before the end of the run, so the ring has not stopped"
    }

    return [dict merge $figures [dict create \
        stop_periods [expr {($stopped - $en_fall) / $period}] last_node $latest]]
}

proc bench::error_pct {predicted measured} {
    expr {($predicted - $measured) / $measured * 100.0}
}

# ONE RUN
# A ring that is still running at the end of the first run is run again
# with the longest stopping window in the same folder, and the CPU time
# of both runs is counted.

proc bench::simulate {ring settings step_ps period_ns folder} {
    variable stopping_periods
    variable longest_stopping_periods
    set description [ring::describe [cell $ring]]
    set windows [list $stopping_periods $longest_stopping_periods]
    if {[dict get $settings sample]} {
        set windows 0
    }
    set cpu 0.0
    foreach stopping $windows {
        set plan [plan $period_ns $step_ps $stopping]
        file mkdir $folder
        write [file join $folder deck.sp] [deck $description $settings $plan]
        set cpu [expr {$cpu + [ngspice $folder]}]
        set wave [wave [file join $folder wave.txt] $description [dict get $plan end] [dict get $plan step]]
        set nodes {}
        set idle {}
        foreach node [nodes $description] level [dict get $description idle] {
            dict set nodes $node [dict get $wave v(xring.$node)]
            dict set idle $node $level
        }
        try {
            set figures [analyse [dict get $wave time] [dict get $wave v(en)] [dict get $wave v(out)] \
                $nodes $idle [dict get $settings vdd] [expr {$stopping > 0}]]
        } trap {BENCH RUNNING} {message options} {
            if {$stopping == [lindex $windows end]} {
                return -options $options $message
            }
            continue
        }
        return [dict merge $figures [dict create cpu_s $cpu step_ps $step_ps]]
    }
}

proc bench::predict {ring settings} {
    variable root
    variable load_ff
    uplevel #0 [list source [file join $root structures walk.tcl]]
    walk::predict [cell $ring] [dict get $settings corner] [dict get $settings netlist] [expr {$load_ff / 1e3}]
}

# A mismatch sample prints the period alone, with its step and CPU time.
proc bench::run {ring} {
    set settings [environment]
    set entry [entry $ring [dict get $settings corner]]
    set step_ps [dict get $entry step_ps]
    set period_ns [dict get $entry period_ns]
    set sample [dict get $settings sample]
    if {!$sample} {
        set walk [predict $ring $settings]
    }
    set figures [simulate $ring $settings $step_ps $period_ns [dict get $settings folder]]
    set period_ps [expr {[dict get $figures period] * 1e12}]
    puts [format "period_ps = %.2f" $period_ps]
    if {$sample} {
        puts [format "step_ps = %g" $step_ps]
        puts [format "cpu_s = %.1f" [dict get $figures cpu_s]]
        return
    }
    set high_ps [expr {[dict get $figures high] * 1e12}]
    set walk_period_ps [expr {[dict get $walk period] * 1e3}]
    set walk_high_ps [expr {[dict get $walk high] * 1e3}]
    puts [format "high_ps = %.2f" $high_ps]
    puts [format "walk_period_ps = %.2f" $walk_period_ps]
    puts [format "walk_high_ps = %.2f" $walk_high_ps]
    puts [format "period_error_pct = %.3f" [error_pct $walk_period_ps $period_ps]]
    puts [format "high_error_pct = %.3f" [error_pct $walk_high_ps $high_ps]]
    puts [format "swing_pct = %.2f" [dict get $figures swing_pct]]
    puts [format "start_periods = %.3f" [dict get $figures start_periods]]
    puts [format "stop_periods = %.3f" [dict get $figures stop_periods]]
    puts [format "step_ps = %g" $step_ps]
    puts [format "cpu_s = %.1f" [dict get $figures cpu_s]]
}

# HALVING
# runs is a list of {step_ps period}, coarsest first. Gives the step to
# fix, the coarser of the first two runs whose periods differ by less
# than the tolerance, or "" while none do.

proc bench::halved_step {runs} {
    variable halving_tolerance
    foreach coarse [lrange $runs 0 end-1] fine [lrange $runs 1 end] {
        lassign $coarse coarse_step coarse_period
        lassign $fine fine_step fine_period
        if {abs($coarse_period - $fine_period) < $halving_tolerance * $fine_period} {
            return $coarse_step
        }
    }
    return ""
}

proc bench::halve {ring start_ps period_ns} {
    variable halving_runs
    set settings [environment]
    if {$period_ns eq ""} {
        set period_ns [dict get [entry $ring [dict get $settings corner]] period_ns]
    }
    set runs {}
    set step_ps $start_ps
    for {set count 0} {$count < $halving_runs} {incr count} {
        set folder [file join [dict get $settings folder] step_[string map {. _} [format %g $step_ps]]ps]
        set figures [simulate $ring $settings $step_ps $period_ns $folder]
        set period_ps [expr {[dict get $figures period] * 1e12}]
        set line [format "halve: step_ps = %g period_ps = %.3f cpu_s = %.1f" $step_ps $period_ps [dict get $figures cpu_s]]
        if {[llength $runs] > 0} {
            set previous [lindex $runs end 1]
            append line [format " moved_pct = %.3f" [error_pct $period_ps $previous]]
        }
        puts $line
        lappend runs [list $step_ps $period_ps]
        set fixed [halved_step $runs]
        if {$fixed ne ""} {
            puts "halve: fixed step_ps = [format %g $fixed]"
            return $fixed
        }
        set step_ps [expr {$step_ps / 2.0}]
    }
    error "bench: the period of $ring still moves after $halving_runs runs, down to [lindex $runs end 0] ps"
}

# COMMAND LINE

# A ring that is not in the table yet is halved with -period, its
# expected period at the corner in ns.
proc bench::main {arguments} {
    variable halving_start_ps
    set usage "usage: tclsh structures/bench.tcl ?-halve ?-from STEP_PS? ?-period NS?? RING"
    if {[lindex $arguments 0] ne "-halve"} {
        if {[llength $arguments] != 1} {
            error $usage
        }
        run [lindex $arguments 0]
        return
    }
    set options [dict create -from $halving_start_ps -period ""]
    set arguments [lrange $arguments 1 end]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option]} {
            error $usage
        }
        dict set options $option [number $value "the value of $option"]
    }
    if {[llength $arguments] != 1} {
        error $usage
    }
    halve [lindex $arguments 0] [dict get $options -from] [dict get $options -period]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set env(OMP_NUM_THREADS) 1
    if {[catch {bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
