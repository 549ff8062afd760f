namespace eval chain_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # For each stated load and corner, the maximum time step that halving
    # fixed on the built chain and its alternate together.
    variable steps {
        100 {tt_025C_1v80 10 ss_100C_1v60 10}
        300 {tt_025C_1v80 10 ss_100C_1v60 10}
        1000 {tt_025C_1v80 10 ss_100C_1v60 10}
    }

    # A holds low for hold_ns, rises, and falls window_ns after it began
    # to rise. The run ends window_ns after the fall began. The slowest of
    # the six extracted chains came within 1 % of vdd 1.12 ns after an edge
    # at ss, so the window is over twice that.
    variable hold_ns 0.2
    variable window_ns 2.5

    # The output must lie within this share of vdd of its rail when A next
    # moves and at the end of the run.
    variable settle_share 0.01

    # The input ramp lasts 100 ps, so halving starts at a tenth of it. From
    # 20 ps the first pair already agreed, yet the fall of
    # uxt_chain_100ff_alternate at tt lay 0.23 % from its value at 0.625 ps.
    variable halving_start_ps 10

    # The alternate's extraction is read where signoff extract writes it,
    # beside the cells' own extractions that the wiring is taken against.
    variable extracted [file join $root build extracted]
}

source [file join $chain_bench::root structures bench.tcl]
source [file join $chain_bench::root structures chain.tcl]

# SETTINGS

proc chain_bench::built_name {name} {
    lassign [chain::parse_name $name] load_ff alternate
    if {$alternate} {
        error "chain_bench: $name is an alternate; the bench takes the built chain and runs its alternate beside it"
    }
    return $load_ff
}

proc chain_bench::step {load_ff corner} {
    variable steps
    if {![dict exists $steps $load_ff $corner]} {
        error "chain_bench: no step is fixed for the ${load_ff} fF chains at $corner; run the bench with -halve and add it to the table"
    }
    return [dict get $steps $load_ff $corner]
}

proc chain_bench::alternate_netlist {name path} {
    variable extracted
    set alternate ${name}_alternate
    if {$path eq ""} {
        set path [file join $extracted $alternate.spice]
    }
    set path [file normalize $path]
    if {![file readable $path]} {
        error "chain_bench: no extracted netlist $path; run signoff extract signoff/uxtaper.toml $alternate first"
    }
    return $path
}

# The input ramp from 0 to 100 % in ns, for a slew measured between the
# Liberty's own thresholds.
proc chain_bench::ramp {library slew} {
    set body [dict get $library body]
    set shares {}
    foreach edge {rise fall} {
        set bounds {}
        foreach side {lower upper} {
            set name slew_${side}_threshold_pct_$edge
            if {[catch {liberty::attribute $body $name} value]} {
                error "chain_bench: [dict get $library path] has no $name"
            }
            lappend bounds [walk::number $value $name]
        }
        lassign $bounds lower upper
        lappend shares [expr {($upper - $lower) / 100.0}]
    }
    lassign $shares rise fall
    if {$rise != $fall} {
        error "chain_bench: [dict get $library path] measures rising and falling slews between different thresholds"
    }
    if {$rise <= 0} {
        error "chain_bench: the slew thresholds of [dict get $library path] are not in order"
    }
    if {![catch {liberty::attribute $body slew_derate_from_library} derate] && $derate != 1} {
        error "chain_bench: [dict get $library path] derates its slews by $derate"
    }
    return [expr {$slew / $rise}]
}

# Times in seconds of the two edges of A and the end of the run.
proc chain_bench::plan {ramp_ns step_ps} {
    variable hold_ns
    variable window_ns
    set rise [expr {$hold_ns * 1e-9}]
    set fall [expr {$rise + $window_ns * 1e-9}]
    return [dict create ramp [expr {$ramp_ns * 1e-9}] rise $rise fall $fall \
        end [expr {$fall + $window_ns * 1e-9}] step [expr {$step_ps * 1e-12}]]
}

# DECK
# The chain is connected by the port names of its netlist, because an
# extraction need not keep the order of the reference netlist.

proc chain_bench::connections {ports output} {
    set nets {}
    foreach port $ports {
        if {$port eq "A"} {
            lappend nets in
        } elseif {$port eq $output} {
            lappend nets out
        } elseif {$port in {VPWR VPB}} {
            lappend nets VPWR
        } elseif {$port in {VGND VNB}} {
            lappend nets 0
        } else {
            error "chain_bench: the chain has a port $port that the bench cannot connect"
        }
    }
    foreach port [list A $output VPWR VGND] {
        if {$port ni $ports} {
            error "chain_bench: the chain has no port $port"
        }
    }
    return $nets
}

proc chain_bench::deck {description ports netlist settings plan} {
    set vdd [dict get $settings vdd]
    dict with plan {}
    set name [dict get $description name]
    set times {}
    foreach time [list $rise [expr {$rise + $ramp}] $fall [expr {$fall + $ramp}] $end $step] {
        lappend times [format %.6g $time]
    }
    lassign $times rise rise_end fall fall_end end step
    set lines [list "* $name at [dict get $settings corner], maximum step [format %g [expr {$step * 1e12}]] ps"]
    lappend lines ".include [dict get $settings header]"
    lappend lines ".include $netlist"
    lappend lines "Vsupply VPWR 0 $vdd"
    lappend lines "Vin in 0 pwl(0 0 $rise 0 $rise_end $vdd $fall $vdd $fall_end 0)"
    lappend lines "Xchain [join [connections $ports [dict get $description output]]] $name"
    lappend lines "Cload out 0 [dict get $description load_ff]f"
    lappend lines ".options [join $bench::options]"
    lappend lines ".save v(in) v(out)"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    lappend lines "tran $step $end 0 $step"
    lappend lines "wrdata wave.txt v(in) v(out)"
    lappend lines "rusage all" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The waveform must reach the end of the run, because a transient that
# stops early leaves a shorter table behind it.
proc chain_bench::wave {path end step} {
    set wave [measure::read $path {time v(in) v(out)}]
    set last [lindex [dict get $wave time] end]
    if {$last < $end - $step} {
        error "chain_bench: $path ends at $last s, short of the run's $end s"
    }
    return $wave
}

# MEASUREMENT
# Times are in seconds. Each edge of A is timed where it crosses half of
# vdd, and so is the one edge of the output that follows it. An odd count
# of stages inverts, so the output then idles high while A is low.

proc chain_bench::crossings {times values level from to} {
    set found {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t1 < $from} {
            continue
        }
        if {$t0 > $to} {
            break
        }
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$v0 < $level && $v1 >= $level} {
            set direction rise
        } elseif {$v0 > $level && $v1 <= $level} {
            set direction fall
        } else {
            continue
        }
        set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$time >= $from && $time <= $to} {
            lappend found [list $time $direction]
        }
    }
    return $found
}

proc chain_bench::check_rail {times values time rail vdd what} {
    variable settle_share
    set level [measure::value_at $times $values $time]
    if {abs($level - $rail) > $settle_share * $vdd} {
        error [format "chain_bench: the output is at %.4f V %s, not at its rail of %g V" $level $what $rail]
    }
}

# Delays in seconds after the rising and the falling edge of A.
proc chain_bench::delays {times input output vdd plan inverting} {
    set half [expr {$vdd / 2.0}]
    set idle [expr {$inverting ? $vdd : 0.0}]
    set other [expr {$inverting ? 0.0 : $vdd}]
    check_rail $times $output [dict get $plan rise] $idle $vdd "when A rises"
    set delays {}
    foreach edge {rise fall} from [list [dict get $plan rise] [dict get $plan fall]] \
            to [list [dict get $plan fall] [dict get $plan end]] rail [list $other $idle] \
            what {"when A falls" "at the end of the run"} {
        set moves [crossings $times $input $half $from $to]
        if {[llength $moves] != 1 || [lindex $moves 0 1] ne $edge} {
            error "chain_bench: A does not $edge once through half of vdd between [format %.4g $from] s and [format %.4g $to] s"
        }
        set input_time [lindex $moves 0 0]
        set expected [expr {$inverting ? [walk::opposite $edge] : $edge}]
        set moves [crossings $times $output $half $from $to]
        if {[llength $moves] != 1 || [lindex $moves 0 1] ne $expected} {
            error "chain_bench: after A's $edge the output crosses half of vdd [llength $moves] times, not once on a $expected"
        }
        set output_time [lindex $moves 0 0]
        if {$output_time <= $input_time} {
            error "chain_bench: the output crosses half of vdd before A does on A's $edge"
        }
        check_rail $times $output $to $rail $vdd $what
        dict set delays $edge [expr {$output_time - $input_time}]
    }
    return $delays
}

# FIGURES
# The walk's error on the edge where it is larger in size. Of two errors
# of equal size, the rising edge's is kept.

proc chain_bench::worse_edge {errors} {
    set rise [dict get $errors rise]
    set fall [dict get $errors fall]
    if {abs($fall) > abs($rise)} {
        return [list fall $fall]
    }
    return [list rise $rise]
}

# How much slower the built chain is than its alternate, in % of the
# alternate, on the means of the two edges.
proc chain_bench::regret {built alternate} {
    if {$alternate <= 0} {
        error "chain_bench: the alternate's mean delay $alternate is not a delay"
    }
    return [expr {max(0.0, ($built - $alternate) / $alternate * 100.0)}]
}

# WIRING
# Each chain net with all its drivers {cell pin} and all its receivers.
# Nets after the first stage may be driven by several inverters in
# parallel.

proc chain_bench::nets {description} {
    set nets {}
    foreach net [dict get $description nets] {
        dict set nets $net {drivers {} receivers {}}
    }
    foreach element [dict get $description elements] {
        lassign $element name cell input output from to
        foreach {net side pin} [list $from receivers $input $to drivers $output] {
            if {![dict exists $nets $net]} {
                error "chain_bench: $name of [dict get $description name] is on $net, which is not a chain net"
            }
            dict with nets $net {
                lappend $side [list $cell $pin]
            }
        }
    }
    return $nets
}

# Wiring of each chain net in pF, as walk::subtracted takes it, with every
# member of a stage among the pins of its nets.
proc chain_bench::wiring {description subcircuits path extracted} {
    set ends {}
    dict for {net entry} [nets $description] {
        dict set ends $net [concat [dict get $entry drivers] [dict get $entry receivers]]
    }
    return [walk::subtracted [dict get $description name] $ends $subcircuits $path $extracted]
}

# DEVICES
# A chain's extraction must hold the transistors of its description: for
# each kit device, as many fingers and as much width as the cells' own
# extractions hold for the cells that the description places. A stale
# netlist of the other chain of a load fails here.

proc chain_bench::devices {text name source} {
    set devices {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        if {$model eq ""} {
            continue
        }
        set width ""
        set count 1
        foreach word $words {
            if {[regexp {^w=(.+)$} $word -> value]} {
                set width [walk::number $value "the width of [lindex $words 0] in $source"]
            } elseif {[regexp {^m=(.+)$} $word -> value]} {
                set count [walk::number $value "the m of [lindex $words 0] in $source"]
            }
        }
        if {$width eq ""} {
            error "chain_bench: [lindex $words 0] in $source has no width"
        }
        foreach {key value} [list "$model count" $count "$model width" [expr {$count * $width}]] {
            if {![dict exists $devices $key]} {
                dict set devices $key 0
            }
            dict set devices $key [expr {[dict get $devices $key] + $value}]
        }
    }
    if {![dict size $devices]} {
        error "chain_bench: $source holds no kit device in $name"
    }
    return $devices
}

proc chain_bench::check_devices {description netlist {extracted ""}} {
    if {$extracted eq ""} {
        set extracted $chain_bench::extracted
    }
    set name [dict get $description name]
    set found [devices [walk::read_text $netlist] $name $netlist]
    set expected {}
    foreach element [dict get $description elements] {
        set cell [lindex $element 1]
        set path [file join $extracted $cell.spice]
        dict for {key value} [devices [walk::read_text $path] $cell $path] {
            if {![dict exists $expected $key]} {
                dict set expected $key 0
            }
            dict set expected $key [expr {[dict get $expected $key] + $value}]
        }
    }
    foreach key [lsort -unique [concat [dict keys $found] [dict keys $expected]]] {
        set have [expr {[dict exists $found $key] ? [dict get $found $key] : 0}]
        set want [expr {[dict exists $expected $key] ? [dict get $expected $key] : 0}]
        if {abs($have - $want) > 1e-6 * max(1.0, abs($want))} {
            error "chain_bench: $netlist holds [format %g $have] of $key where the cells of $name hold [format %g $want]"
        }
    }
}

# A stand-in for a chain's extraction: the reference netlist with each
# cell's own extraction, so no net carries wiring.
proc chain_bench::stand_in {name {extracted ""}} {
    if {$extracted eq ""} {
        set extracted $chain_bench::extracted
    }
    set description [chain::describe $name]
    return [walk::with_cells [chain::spice $description] \
        [lmap element [dict get $description elements] {lindex $element 1}] $extracted]
}

# THE WALK
# Delays in ns at the corner's Liberty, with the wiring of every net after
# a stage. The stated load on the output is added by chain::timing.

proc chain_bench::predict {description library wiring} {
    set extra [lmap net [lrange [dict get $description nets] 1 end] {dict get $wiring $net}]
    chain::timing $library [dict get $description stages] [expr {[dict get $description load_ff] / 1e3}] $extra
}

proc chain_bench::write_wiring {path description wiring} {
    set lines [list "# Wiring of each net of [dict get $description name] in fF, written by structures/chain_bench.tcl"]
    dict for {net picofarads} $wiring {
        lappend lines [format "%s %.4f" $net [expr {$picofarads * 1e3}]]
    }
    bench::write $path [join $lines \n]\n
}

# ONE RUN

proc chain_bench::simulate {description netlist settings ramp_ns step_ps folder} {
    set name [dict get $description name]
    set subcircuits [walk::read_netlist $netlist]
    if {![dict exists $subcircuits $name]} {
        error "chain_bench: $netlist holds no subcircuit $name"
    }
    set plan [plan $ramp_ns $step_ps]
    file mkdir $folder
    bench::write [file join $folder deck.sp] \
        [deck $description [dict get $subcircuits $name ports] $netlist $settings $plan]
    set cpu [bench::ngspice $folder]
    set wave [wave [file join $folder wave.txt] [dict get $plan end] [dict get $plan step]]
    set inverting [expr {[llength [dict get $description stages]] % 2 == 1}]
    set delays [delays [dict get $wave time] [dict get $wave v(in)] [dict get $wave v(out)] \
        [dict get $settings vdd] $plan $inverting]
    set rise [expr {[dict get $delays rise] * 1e12}]
    set fall [expr {[dict get $delays fall] * 1e12}]
    return [dict create rise_ps $rise fall_ps $fall mean_ps [expr {($rise + $fall) / 2.0}] cpu_s $cpu]
}

# Both chains of a load at one step, each in its own folder.
proc chain_bench::simulate_both {inputs step_ps folder} {
    set results {}
    foreach side {built alternate} {
        set description [dict get $inputs $side]
        dict set results $side [simulate $description [dict get $inputs ${side}_netlist] \
            [dict get $inputs settings] [dict get $inputs ramp_ns] $step_ps \
            [file join $folder [dict get $description name]]]
    }
    return $results
}

# Everything a run needs, read and checked before ngspice starts, so that
# a missing netlist fails at once.
proc chain_bench::inputs {name alternate_path} {
    set load_ff [built_name $name]
    set settings [bench::environment]
    set alternate [alternate_netlist $name $alternate_path]
    set corner [dict get $settings corner]
    set library [walk::library [file join $chain_bench::root build lib uxtaper__$corner.lib]]
    set built [chain::describe $name]
    set other [chain::describe ${name}_alternate]
    check_devices $built [dict get $settings netlist]
    check_devices $other $alternate
    return [dict create settings $settings load_ff $load_ff library $library \
        built $built alternate $other \
        built_netlist [dict get $settings netlist] alternate_netlist $alternate \
        ramp_ns [ramp $library $chain::input_slew]]
}

proc chain_bench::run {name alternate_path} {
    variable extracted
    set inputs [inputs $name $alternate_path]
    set settings [dict get $inputs settings]
    set corner [dict get $settings corner]
    set step_ps [step [dict get $inputs load_ff] $corner]
    set description [dict get $inputs built]
    set netlist [dict get $inputs built_netlist]
    set wiring [wiring $description [walk::read_netlist $netlist] $netlist $extracted]
    write_wiring [file join [dict get $settings folder] wiring.txt] $description $wiring
    set walk [predict $description [dict get $inputs library] $wiring]

    set results [simulate_both $inputs $step_ps [dict get $settings folder]]
    set built [dict get $results built]
    set alternate [dict get $results alternate]

    set errors {}
    foreach edge {rise fall} {
        dict set errors $edge [bench::error_pct [expr {[dict get $walk $edge delay] * 1e3}] [dict get $built ${edge}_ps]]
    }
    puts [format "delay_error_pct = %.3f" [lindex [worse_edge $errors] 1]]
    if {$corner eq $chain::corner} {
        puts [format "regret_pct = %.3f" [regret [dict get $built mean_ps] [dict get $alternate mean_ps]]]
    }
    foreach figure {rise_ps fall_ps mean_ps} {
        puts [format "%s = %.2f" $figure [dict get $built $figure]]
    }
    puts [format "walk_rise_ps = %.2f" [expr {[dict get $walk rise delay] * 1e3}]]
    puts [format "walk_fall_ps = %.2f" [expr {[dict get $walk fall delay] * 1e3}]]
    foreach figure {rise_ps fall_ps mean_ps} {
        puts [format "alternate_%s = %.2f" $figure [dict get $alternate $figure]]
    }
    puts [format "step_ps = %g" $step_ps]
    puts [format "cpu_s = %.1f" [expr {[dict get $built cpu_s] + [dict get $alternate cpu_s]}]]
}

# HALVING
# runs is a list of {step_ps figures}, coarsest first, where figures are
# the four delays of the two chains. Gives the step to fix, the coarser of
# the first two runs in which every delay moves by less than the ring
# bench's tolerance, or "" while none do.

proc chain_bench::halved_step {runs} {
    foreach coarse [lrange $runs 0 end-1] fine [lrange $runs 1 end] {
        lassign $coarse coarse_step coarse_figures
        lassign $fine fine_step fine_figures
        set settled 1
        foreach before $coarse_figures after $fine_figures {
            if {abs($before - $after) >= $bench::halving_tolerance * abs($after)} {
                set settled 0
            }
        }
        if {$settled} {
            return $coarse_step
        }
    }
    return ""
}

proc chain_bench::largest_move {before after} {
    set largest 0.0
    foreach old $before new $after {
        set move [bench::error_pct $new $old]
        if {abs($move) > abs($largest)} {
            set largest $move
        }
    }
    return $largest
}

proc chain_bench::halve {name alternate_path start_ps} {
    set inputs [inputs $name $alternate_path]
    set runs {}
    set cpu 0.0
    set step_ps $start_ps
    for {set count 0} {$count < $bench::halving_runs} {incr count} {
        set folder [file join [dict get $inputs settings folder] step_[string map {. _} [format %g $step_ps]]ps]
        set results [simulate_both $inputs $step_ps $folder]
        set figures {}
        set line [format "halve: step_ps = %g" $step_ps]
        foreach side {built alternate} {
            foreach edge {rise fall} {
                set delay [dict get $results $side ${edge}_ps]
                lappend figures $delay
                append line [format " %s_%s_ps = %.3f" $side $edge $delay]
            }
            set cpu [expr {$cpu + [dict get $results $side cpu_s]}]
        }
        if {[llength $runs] > 0} {
            append line [format " moved_pct = %.3f" [largest_move [lindex $runs end 1] $figures]]
        }
        puts $line
        lappend runs [list $step_ps $figures]
        set fixed [halved_step $runs]
        if {$fixed ne ""} {
            puts "halve: fixed step_ps = [format %g $fixed]"
            puts [format "halve: cpu_s = %.1f" $cpu]
            return $fixed
        }
        set step_ps [expr {$step_ps / 2.0}]
    }
    error "chain_bench: the delays of $name and its alternate still move after $bench::halving_runs runs, down to [lindex $runs end 0] ps"
}

# COMMAND LINE
# -alternate gives the alternate's netlist in place of the one in
# build/extracted, for a run by hand on netlists kept elsewhere.

proc chain_bench::main {arguments} {
    variable halving_start_ps
    set usage "usage: tclsh structures/chain_bench.tcl ?-halve? ?-from STEP_PS? ?-alternate NETLIST? CHAIN, or stand-in CHAIN PATH"
    if {[lindex $arguments 0] eq "stand-in"} {
        if {[llength $arguments] != 3} {
            error $usage
        }
        lassign $arguments - name path
        chain::write $path [stand_in $name]
        return
    }
    set halving 0
    if {[lindex $arguments 0] eq "-halve"} {
        set halving 1
        set arguments [lrange $arguments 1 end]
    }
    set options [dict create -from $halving_start_ps -alternate ""]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option] || ($option eq "-from" && !$halving)} {
            error $usage
        }
        dict set options $option $value
    }
    if {[llength $arguments] != 1} {
        error $usage
    }
    set name [lindex $arguments 0]
    if {$halving} {
        halve $name [dict get $options -alternate] [bench::number [dict get $options -from] "the value of -from"]
    } else {
        run $name [dict get $options -alternate]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set env(OMP_NUM_THREADS) 1
    if {[catch {chain_bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
