set here [file dirname [file normalize [info script]]]
source [file join $here method.tcl]
source [file join $here measure.tcl]
source [file join $here pool.tcl]

namespace eval session {}

# MODELS
# The same lines as signoff's bench header: the continuous model files of
# libs.tech/combined and the corner's files. The corner section of
# sky130.lib.spice takes ten times as long to load and is never used.

proc session::models {pdk corner} {
    set combined [file join $pdk sky130A libs.tech combined]
    set process [dict get $corner process]
    set lines [list "* [dict get $corner name]"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach name [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $combined continuous $name.spice]"
    }
    lappend lines ".include [file join $combined corners $process.spice]"
    lappend lines ".include [file join $combined corners $process specialized_cells.spice]"
    foreach name {res_typical__cap_typical res_typical__cap_typical__lin} {
        lappend lines ".include [file join $combined rescap $name.spice]"
    }
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# NETLIST
# Ties each port of the cell to a node of the bench: supplies to vdd and 0,
# the measured input to in, its output to out, other pins to their own nodes.
proc session::instance {cell ports nodes} {
    set connections {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend connections vdd}
            VGND - VNB {lappend connections 0}
            default {
                if {![dict exists $nodes $port]} {
                    error "session: [dict get $cell name] has port $port that its family does not name"
                }
                lappend connections [dict get $nodes $port]
            }
        }
    }
    return "Xcell [join $connections] [dict get $cell name]"
}

# INPUT EDGE
# The edge is a list of {time share} points of a rising edge, share 0 to
# share 1, times in any unit. A falling edge runs the same shares down from
# vdd. Both are scaled so that the span between the slew thresholds is the
# slew, as signoff scales the edge of [models] waveform.

proc session::check_shape {points} {
    if {[llength $points] < 2} {
        error "session: an edge needs two points or more, not '$points'"
    }
    set previous {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "session: edge point '$point' is not {time share}"
        }
        foreach value $point {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "session: edge point '$point' holds '$value', which is not a number"
            }
        }
        if {$previous ne ""} {
            foreach value $point before $previous name {time share} {
                if {$value <= $before} {
                    error "session: the edge's $name does not rise from '$previous' to '$point'"
                }
            }
        }
        set previous $point
    }
    if {[lindex $points 0 1] != 0 || [lindex $points end 1] != 1} {
        error "session: the edge runs from share [lindex $points 0 1] to [lindex $points end 1], not from 0 to 1"
    }
    return $points
}

proc session::shape {} {
    switch -- $method::edge {
        shaped {return [check_shape $method::waveform]}
        straight {return {{0 0} {1 1}}}
        default {error "session: the method's edge is '$method::edge', neither shaped nor straight"}
    }
}

# The time at which the edge reaches a share, by straight lines between points.
proc session::share_time {points share} {
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        lassign $before t0 s0
        lassign $after t1 s1
        if {$share >= $s0 && $share <= $s1} {
            return [expr {$t0 + ($share - $s0) * ($t1 - $t0) / ($s1 - $s0)}]
        }
    }
    error "session: share $share lies outside the edge"
}

proc session::span {points} {
    return [expr {[share_time $points [dict get $method::thresholds upper]] \
        - [share_time $points [dict get $method::thresholds lower]]}]
}

# Times of the edge in units of the slew: its length from share 0 to 1,
# and the lead from share 0 to the delay threshold.
proc session::measures {points} {
    set start [lindex $points 0 0]
    set span [span $points]
    return [dict create \
        length [expr {([lindex $points end 0] - $start) / $span}] \
        lead [expr {([share_time $points [dict get $method::thresholds delay]] - $start) / $span}]]
}

# The PWL pairs of a rising edge from `first` and a falling edge from
# `second`, each a time and a level as ngspice expressions. first is a
# number; slew, second and vdd may be parameters.
proc session::pwl {points first slew second vdd} {
    set span [span $points]
    set start [lindex $points 0 0]
    set pairs [list 0 0]
    foreach {from falling} [list $first 0 $second 1] {
        foreach point $points {
            lassign $point time share
            set offset [format %.10g [expr {($time - $start) / $span}]]
            set level [format %.10g [expr {$falling ? 1.0 - $share : $share}]]
            lappend pairs "{$from+$slew*$offset}" "{$vdd*$level}"
        }
    }
    return $pairs
}

# ARC SESSION
# One ngspice run steps the whole grid. At each point the input rises and
# then falls, each edge given time to settle, so one transient gives both
# edges of the arc.

proc session::timing {job slew load} {
    set cell [dict get $job cell]
    set edge [measures [shape]]
    set ramp [expr {$slew * [dict get $edge length]}]
    set positive [expr {[dict get $job arc sense] eq "positive_unate"}]
    set windows {}
    foreach output [expr {$positive ? {rise fall} : {fall rise}}] {
        if {[dict get $cell balanced]} {
            set output rise
        }
        set window [expr {$ramp + $method::settle_ns * [dict get $cell stages] \
            + [dict get $method::settle_ns_per_pf $output] * $load / [dict get $cell drive]}]
        lappend windows [format %.6f $window]
    }
    set first $method::first_edge_ns
    set second [expr {$first + [lindex $windows 0]}]
    return [dict create ramp $ramp lead [expr {$slew * [dict get $edge lead]}] \
        first $first second $second stop [expr {$second + [lindex $windows 1]}]]
}

proc session::arc_deck {job} {
    set cell [dict get $job cell]
    set corner [dict get $job corner]
    set arc [dict get $job arc]
    set vdd [dict get $corner vdd]
    set step [expr {$method::max_step_ps * 1e-12}]

    set nodes [dict create [dict get $arc input] in [dict get $arc output] out]
    foreach {pin function} [dict get $cell outputs] {
        if {$pin ne [dict get $arc output]} {
            dict set nodes $pin open_$pin
        }
    }
    set sources {}
    dict for {pin level} [dict get $arc side] {
        dict set nodes $pin side_$pin
        lappend sources "Vside_$pin side_$pin 0 [expr {$level ? $vdd : 0}]"
    }

    set first [expr {$method::first_edge_ns * 1e-9}]
    set lines [list "* [dict get $cell name] [dict get $arc input] to [dict get $arc output] at [dict get $corner name]"]
    lappend lines {*}[models [dict get $job pdk] $corner]
    lappend lines ".include [dict get $job netlist]"
    lappend lines ".param slew=1e-10 second=1e-9 load=1e-15"
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines "Vin in 0 pwl([join [pwl [shape] $first slew second vdd]])"
    lappend lines {*}$sources
    lappend lines [instance $cell [dict get $job ports] $nodes]
    lappend lines "Cload out 0 {load}"
    # KLU takes the same steps as the default solver, equal in every printed
    # digit on uxt_clkbuf_8, and about half the time on the larger cells.
    lappend lines ".options klu"
    lappend lines ".save v(in) v(out) i(vsupply) i(vin)"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    set row 0
    foreach slew [dict get $job slews] {
        set column 0
        foreach load [dict get $job loads] {
            set times [timing $job $slew $load]
            lappend lines "alterparam slew=[expr {$slew * 1e-9}]"
            lappend lines "alterparam second=[expr {[dict get $times second] * 1e-9}]"
            lappend lines "alterparam load=[expr {$load * 1e-12}]"
            lappend lines "reset"
            lappend lines "tran $step [expr {[dict get $times stop] * 1e-9}] 0 $step"
            lappend lines "wrdata point_${row}_$column.txt v(in) v(out) i(vsupply) i(vin)"
            lappend lines "destroy all"
            incr column
        }
        incr row
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Delay, slew, supply charge and input charge of both edges of one point.
# Times come out in ns, charges in C.
proc session::arc_point {job path slew load} {
    set vdd [dict get $job corner vdd]
    set wave [measure::read $path {time v(in) v(out) i(vsupply) i(vin)}]
    set times [dict get $wave time]
    set input [dict get $wave v(in)]
    set output [dict get $wave v(out)]
    set supply [dict get $wave i(vsupply)]
    set charge [dict get $wave i(vin)]
    set plan [timing $job $slew $load]
    set delay [dict get $method::thresholds delay]
    set lower [dict get $method::thresholds lower]
    set upper [dict get $method::thresholds upper]
    set positive [expr {[dict get $job arc sense] eq "positive_unate"}]

    set edges {}
    foreach name {first second} next {second stop} in_direction {rise fall} {
        set from [expr {[dict get $plan $name] * 1e-9}]
        set to [expr {[dict get $plan $next] * 1e-9}]
        set out_direction [expr {($in_direction eq "rise") == $positive ? "rise" : "fall"}]
        set out_start [expr {$out_direction eq "rise" ? 0.0 : $vdd}]
        set out_end [expr {$vdd - $out_start}]
        set limit [expr {$method::settle_share * $vdd}]

        set level [measure::value_at $times $output $from]
        if {abs($level - $out_start) > $limit} {
            error "session: output at [format %.4g $level] V, not at its rail, when the input starts to $in_direction ($path)"
        }
        set level [measure::value_at $times $output $to]
        if {abs($level - $out_end) > $limit} {
            error "session: output at [format %.4g $level] V has not settled [format %.3f [dict get $plan $next]] ns into the run ($path)"
        }
        set settled [measure::settled $times $output $from $to $out_end $limit]

        set t_in [measure::crossing $times $input [expr {$delay * $vdd}] $in_direction $from]
        set t_out [measure::crossing $times $output [expr {$delay * $vdd}] $out_direction $from]
        set input_slew [measure::slew $times $input $in_direction $from $vdd $lower $upper]
        set output_slew [measure::slew $times $output $out_direction $from $vdd $lower $upper]
        if {abs($input_slew * 1e9 - $slew) > 0.01 * $slew} {
            error "session: input slew [expr {$input_slew * 1e9}] ns is not the grid's $slew ns ($path)"
        }
        dict set edges $in_direction [dict create \
            output $out_direction \
            delay [expr {($t_out - $t_in) * 1e9}] \
            slew [expr {$output_slew * 1e9}] \
            supply_charge [expr {-[measure::integral $times $supply $from $to]}] \
            input_charge [expr {-[measure::integral $times $charge $from $to]}] \
            window [expr {($to - $from) * 1e9}] \
            settled [expr {($settled - $from) * 1e9}]]
    }
    return $edges
}

proc session::arc {job} {
    set folder [dict get $job run]
    write [file join $folder deck.sp] [arc_deck $job]
    ngspice $folder
    set points {}
    set row 0
    foreach slew [dict get $job slews] {
        set column 0
        foreach load [dict get $job loads] {
            set path [file join $folder point_${row}_$column.txt]
            dict set points "$row $column" [arc_point $job $path $slew $load]
            incr column
        }
        incr row
    }
    return [dict create points $points]
}

# STATIC SESSION
# The supply current at the operating point of every input state.

proc session::static_deck {job} {
    set cell [dict get $job cell]
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set nodes {}
    set sources {}
    set parameters {}
    foreach pin [dict get $cell inputs] {
        dict set nodes $pin in_$pin
        lappend sources "Vin_$pin in_$pin 0 {level_$pin}"
        lappend parameters level_$pin=0
    }
    foreach {pin function} [dict get $cell outputs] {
        dict set nodes $pin out_$pin
    }
    set lines [list "* [dict get $cell name] input states at [dict get $corner name]"]
    lappend lines {*}[models [dict get $job pdk] $corner]
    lappend lines ".include [dict get $job netlist]"
    if {[llength $parameters] > 0} {
        lappend lines ".param [join $parameters]"
    }
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines {*}$sources
    lappend lines [instance $cell [dict get $job ports] $nodes]
    lappend lines ".control" "set num_threads=1"
    set index 0
    foreach state [method::states [dict get $cell inputs]] {
        dict for {pin level} $state {
            lappend lines "alterparam level_$pin=[expr {$level ? $vdd : 0}]"
        }
        lappend lines "reset" "op" "echo state $index" "print i(vsupply)"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc session::static {job} {
    set folder [dict get $job run]
    write [file join $folder deck.sp] [static_deck $job]
    ngspice $folder
    set states [method::states [dict get $job cell inputs]]
    set currents [supply_currents [file join $folder deck.log] [llength $states]]
    set vdd [dict get $job corner vdd]
    set result {}
    foreach state $states current $currents {
        lappend result [list $state [expr {-$current * $vdd}]]
    }
    return [dict create states $result]
}

# The supply current that ngspice printed after each "state N" line.
proc session::supply_currents {log count} {
    if {![file readable $log]} {
        error "session: no ngspice log $log"
    }
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    set currents {}
    set state ""
    foreach line $lines {
        if {[regexp {^state ([0-9]+)$} $line -> index]} {
            set state $index
        } elseif {[regexp {^i\(vsupply\) = (.*)$} $line -> value]} {
            if {$state eq "" || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "session: cannot read '$line' in $log"
            }
            dict set currents $state $value
            set state ""
        }
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $currents $index]} {
            error "session: no supply current for input state $index in $log"
        }
        lappend result [dict get $currents $index]
    }
    return $result
}

# RUNNING

proc session::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc session::command {folder worker} {
    return [pool::ngspice $folder {}]
}

proc session::ngspice {folder} {
    if {[catch {pool::run [list $folder] session::command list} message]} {
        error "session: ngspice failed in $folder: $message"
    }
}

proc session::run {job_path} {
    set handle [open $job_path]
    set job [read $handle]
    close $handle
    set folder [dict get $job run]
    file delete -force $folder
    file mkdir $folder
    switch -- [dict get $job kind] {
        arc {set result [arc $job]}
        static {set result [static $job]}
        default {error "session: unknown kind [dict get $job kind]"}
    }
    set temporary [dict get $job result].part
    write $temporary "[list job [dict remove $job run result] result $result]\n"
    file rename -force $temporary [dict get $job result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/session.tcl JOB"
        exit 2
    }
    set env(OMP_NUM_THREADS) 1
    if {[catch {session::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
