set here [file dirname [file normalize [info script]]]
source [file join $here method.tcl]
source [file join $here liberty.tcl]
source [file join $here pool.tcl]

namespace eval char {
    variable root [file dirname $::here]
    variable limits [file join $root signoff uxtaper.limits.toml]
}

# JOBS
# A cell at a corner is one static session (the leakage of every input
# state) and one session for each arc. Each job is written to a file that
# session.tcl reads, and gives one result file.

proc char::results {corner cell} {
    variable root
    return [file join $root build char $corner $cell]
}

proc char::jobs {cell corner} {
    variable root
    set name [dict get $cell name]
    set netlist [file join $root build extracted $name.spice]
    if {[llength [dict get $cell inputs]] + [llength [dict get $cell outputs]] == 0} {
        return {}
    }
    set base [dict create cell $cell corner $corner netlist $netlist \
        ports [method::ports $netlist $name] pdk [pdk] \
        slews $method::slews loads [method::loads [dict get $cell drive]]]
    set folder [results [dict get $corner name] $name]
    set jobs [list [dict merge $base [dict create kind static result [file join $folder static.result]]]]
    foreach arc [method::arcs $cell] {
        set label [dict get $arc input]_[dict get $arc output]
        lappend jobs [dict merge $base [dict create kind arc arc $arc result [file join $folder $label.result]]]
    }
    return $jobs
}

proc char::pdk {} {
    if {[info exists ::env(PDK_ROOT)]} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# WORKERS
# Each worker has its own run folder and runs one session at a time, so at
# most `workers` ngspice processes run at once, each on one thread.

proc char::run {jobs workers} {
    pool::run $jobs char::begin char::finish -workers $workers -label char::label
}

proc char::label {job} {
    set label "[dict get $job cell name] [dict get $job kind] [dict get $job corner name]"
    if {[dict exists $job arc]} {
        append label " [dict get $job arc input] to [dict get $job arc output]"
    }
    return $label
}

# The session empties its run folder first, so the shell that times it
# works in the folder above.
proc char::begin {job worker} {
    variable root
    set work [file join $root build char work]
    set folder [file join $work $worker]
    file mkdir $folder [file dirname [dict get $job result]]
    dict set job run $folder
    set path [file join $work job_$worker.tcl]
    set handle [open $path w]
    puts $handle $job
    close $handle
    file delete [dict get $job result] [file join $work job_$worker.cpu]
    set session [file join $::here session.tcl]
    return [pool::timed $work [join [lmap word [list [info nameofexecutable] $session $path] {pool::quote $word}]] \
        job_$worker.cpu]
}

proc char::finish {job worker} {
    variable root
    if {![file exists [dict get $job result]]} {
        error "the session wrote no result [dict get $job result]"
    }
    set used [pool::shell_seconds [file join $root build char work job_$worker.cpu]]
    puts [format "char: %s done in %.1f CPU-s" [label $job] $used]
    return $used
}

# TABLES

proc char::load_result {path} {
    if {![file readable $path]} {
        error "char: no result $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [dict get $text result]
}

proc char::condition {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc char::area {name} {
    variable root
    set path [file join $root build lef $name.lef]
    if {![file readable $path]} {
        error "char: no LEF $path for the area of $name"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "char: $path has no SIZE"
    }
    return [format %.6g [expr {$width * $height}]]
}

# Bodies are tied through the device layer, as in the kit's libraries.
proc char::power_pin {name} {
    set kinds {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
    set group {}
    if {$name in {VPB VNB}} {
        lappend group [list simple physical_connection [liberty::quote device_layer]]
    }
    lappend group [list simple pg_type [liberty::quote [dict get $kinds $name]]]
    lappend group [list simple voltage_name [liberty::quote $name]]
    return $group
}

# The greatest share of its edge time that any edge of a session took to
# settle, so that CI logs show how close the edge lengths are to failing.
proc char::settling {points} {
    set used 0.0
    dict for {key edges} $points {
        dict for {edge point} $edges {
            set used [expr {max($used, [dict get $point settled] / [dict get $point window])}]
        }
    }
    return $used
}

# The cell group of one cell at one corner, from its session results, and
# the settling share of its sessions.
proc char::fragment {cell corner ports} {
    set name [dict get $cell name]
    set vdd [dict get $corner vdd]
    set folder [results [dict get $corner name] $name]
    set body [list [list simple area [area $name]]]

    # leakage
    set leakage {}
    if {[llength [dict get $cell inputs]] + [llength [dict get $cell outputs]] > 0} {
        set states [dict get [load_result [file join $folder static.result]] states]
        set total 0.0
        set groups {}
        foreach pair $states {
            lassign $pair state watts
            dict set leakage $state $watts
            set total [expr {$total + $watts}]
            set group [list [list simple value [format %.6f [expr {$watts * 1e9}]]]]
            if {[dict size $state] > 0} {
                lappend group [list simple when [liberty::quote [condition $state]]]
            }
            lappend groups [list group leakage_power {} $group]
        }
        lappend body [list simple cell_leakage_power [format %.6f [expr {$total / [llength $states] * 1e9}]]]
        lappend body {*}$groups
    }

    # power pins
    foreach port $ports {
        if {$port in $method::power_pins} {
            lappend body [list group pg_pin [list [liberty::quote $port]] [power_pin $port]]
        }
    }

    # arcs
    set slews [dict get $cell slews]
    set loads [dict get $cell loads]
    set capacitances {}
    set timings {}
    set powers {}
    set used 0.0
    foreach arc [method::arcs $cell] {
        set label [dict get $arc input]_[dict get $arc output]
        set points [dict get [load_result [file join $folder $label.result]] points]
        set tables {}
        foreach edge {rise fall} {
            set before {}
            set after {}
            foreach pin [dict get $cell inputs] {
                if {$pin eq [dict get $arc input]} {
                    dict set before $pin [expr {$edge eq "fall"}]
                    dict set after $pin [expr {$edge eq "rise"}]
                } else {
                    dict set before $pin [dict get $arc side $pin]
                    dict set after $pin [dict get $arc side $pin]
                }
            }
            set resting [expr {([dict get $leakage $before] + [dict get $leakage $after]) / 2.0}]
            set delay {}
            set slew {}
            set energy {}
            for {set row 0} {$row < [llength $slews]} {incr row} {
                set delay_row {}
                set slew_row {}
                set energy_row {}
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    set point [dict get $points "$row $column" $edge]
                    set load [expr {[lindex $loads $column] * 1e-12}]
                    set output [dict get $point output]
                    lappend delay_row [dict get $point delay]
                    lappend slew_row [dict get $point slew]
                    set joules [expr {$vdd * [dict get $point supply_charge] \
                        - $resting * [dict get $point window] * 1e-9}]
                    if {$output eq "rise"} {
                        set joules [expr {$joules - $load * $vdd * $vdd}]
                    }
                    lappend energy_row [expr {$joules * 1e12}]
                }
                lappend delay $delay_row
                lappend slew $slew_row
                lappend energy $energy_row
            }
            dict set tables $output [dict create delay $delay slew $slew energy $energy]
        }
        set used [expr {max($used, [settling $points])}]
        lassign $method::capacitance_point row column
        set point [dict get $points "$row $column"]
        set rising [expr {[dict get $point rise input_charge] / $vdd * 1e12}]
        set falling [expr {-[dict get $point fall input_charge] / $vdd * 1e12}]
        if {![dict exists $capacitances [dict get $arc input]]} {
            dict set capacitances [dict get $arc input] [list $rising $falling]
        }

        set timing [list \
            [list simple related_pin [liberty::quote [dict get $arc input]]] \
            [list simple timing_sense [liberty::quote [dict get $arc sense]]] \
            [list simple timing_type [liberty::quote combinational]]]
        foreach output {rise fall} {
            lappend timing [liberty::table cell_$output delay_7x7 $slews $loads [dict get $tables $output delay] %.5f]
            lappend timing [liberty::table ${output}_transition delay_7x7 $slews $loads [dict get $tables $output slew] %.5f]
        }
        dict lappend timings [dict get $arc output] [list group timing {} $timing]
        set power [list [list simple related_pin [liberty::quote [dict get $arc input]]]]
        foreach output {rise fall} {
            lappend power [liberty::table ${output}_power energy_7x7 $slews $loads [dict get $tables $output energy] %.7f]
        }
        dict lappend powers [dict get $arc output] [list group internal_power {} $power]
    }

    # signal pins
    set related [list \
        [list simple related_ground_pin [liberty::quote VGND]] \
        [list simple related_power_pin [liberty::quote VPWR]]]
    foreach pin [dict get $cell inputs] {
        if {![dict exists $capacitances $pin]} {
            error "char: $name has no arc from $pin"
        }
        lassign [dict get $capacitances $pin] rising falling
        lappend body [list group pin [list [liberty::quote $pin]] [list \
            [list simple capacitance [format %.6f [expr {($rising + $falling) / 2.0}]]] \
            [list simple direction [liberty::quote input]] \
            [list simple fall_capacitance [format %.6f $falling]] \
            [list simple rise_capacitance [format %.6f $rising]] \
            {*}$related]]
    }
    foreach {pin function} [dict get $cell outputs] {
        set group [list \
            [list simple direction [liberty::quote output]] \
            [list simple function [liberty::quote $function]]]
        if {[dict exists $timings $pin]} {
            lappend group [list simple max_capacitance [format %.6f [lindex $loads end]]]
        }
        lappend group {*}$related
        if {[dict exists $powers $pin]} {
            lappend group {*}[dict get $powers $pin]
        }
        if {[dict exists $timings $pin]} {
            lappend group {*}[dict get $timings $pin]
        }
        lappend body [list group pin [list [liberty::quote $pin]] $group]
    }
    return [list [liberty::write [list [list group cell [list [liberty::quote $name]] $body]] 1] $used]
}

# MERGING
# The library header and the fragments in the order of the cell list.

proc char::header {corner} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set thresholds $method::thresholds
    set delay [format %g [expr {[dict get $thresholds delay] * 100}]]
    set lower [format %g [expr {[dict get $thresholds lower] * 100}]]
    set upper [format %g [expr {[dict get $thresholds upper] * 100}]]
    set statements [list \
        [list complex technology [list cmos]] \
        [list simple delay_model table_lookup] \
        [list simple time_unit [liberty::quote 1ns]] \
        [list simple voltage_unit [liberty::quote 1V]] \
        [list simple current_unit [liberty::quote 1mA]] \
        [list simple pulling_resistance_unit [liberty::quote 1kohm]] \
        [list simple leakage_power_unit [liberty::quote 1nW]] \
        [list complex capacitive_load_unit [list 1 pf]] \
        [list simple nom_process 1] \
        [list simple nom_temperature [dict get $corner temp]] \
        [list simple nom_voltage $vdd] \
        [list group operating_conditions [list [liberty::quote $name]] [list \
            [list simple process 1] \
            [list simple temperature [dict get $corner temp]] \
            [list simple voltage $vdd]]] \
        [list simple default_operating_conditions [liberty::quote $name]] \
        [list complex voltage_map [list VPWR $vdd]] \
        [list complex voltage_map [list VPB $vdd]] \
        [list complex voltage_map [list VGND 0]] \
        [list complex voltage_map [list VNB 0]]]
    foreach edge {rise fall} {
        lappend statements [list simple input_threshold_pct_$edge $delay]
        lappend statements [list simple output_threshold_pct_$edge $delay]
        lappend statements [list simple slew_lower_threshold_pct_$edge $lower]
        lappend statements [list simple slew_upper_threshold_pct_$edge $upper]
    }
    lappend statements [list simple slew_derate_from_library 1]
    lappend statements [list simple default_max_transition [lindex $method::slews end]]
    # OpenSTA refuses a power table indexed by input_net_transition, which
    # is the name that delay tables take.
    foreach {kind template slew} {
        lu_table_template delay_7x7 input_net_transition
        power_lut_template energy_7x7 input_transition_time
    } {
        lappend statements [list group $kind [list $template] [list \
            [list simple variable_1 $slew] \
            [list simple variable_2 total_output_net_capacitance] \
            [list complex index_1 [list [liberty::quote [liberty::numbers $method::slews %.6f]]]] \
            [list complex index_2 [list [liberty::quote [liberty::numbers $method::loads %.6f]]]]]]
    }
    set text [liberty::write $statements 1]
    return "library (uxtaper__$name) \{\n$text"
}

proc char::merge {corner cells} {
    variable root
    set name [dict get $corner name]
    set text "/* uxtaper at $name, merged by char/char.tcl from the fragments of build/lib/$name */\n"
    append text [header $corner]
    foreach cell $cells {
        set path [file join $root build lib $name $cell.lib]
        if {![file readable $path]} {
            error "char: no fragment $path to merge"
        }
        set handle [open $path]
        append text [read $handle]
        close $handle
    }
    append text "\}\n"
    set path [file join $root build lib uxtaper__$name.lib]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    liberty::read $path.part
    # An unchanged Liberty keeps its time, so that make does not rebuild
    # what reads it.
    if {[file readable $path] && [pool::read_text $path "char: no Liberty"] eq $text} {
        file delete $path.part
        return $path
    }
    file rename -force $path.part $path
    return $path
}

# LOCK
# Two characterisations at once would share the run folders, so a second
# one stops. A lock whose process has ended is taken over.

proc char::lock {} {
    variable root
    set path [file join $root build char lock]
    file mkdir [file dirname $path]
    if {[file exists $path]} {
        set handle [open $path]
        set owner [string trim [read $handle]]
        close $handle
        if {[string is integer -strict $owner] && [file exists /proc/$owner]} {
            error "char: another characterisation (process $owner) holds $path"
        }
        file delete $path
    }
    set handle [open $path {WRONLY CREAT EXCL}]
    puts $handle [pid]
    close $handle
    return $path
}

# MAIN

# A digest of what a session's numbers depend on: the netlist, the method
# and session code, and the corners. A result whose digest differs is stale.
proc char::digest {paths} {
    set sums {}
    foreach line [split [exec sha256sum -- {*}$paths] \n] {
        lappend sums [lindex $line 0]
    }
    return [join $sums :]
}

proc char::current {job} {
    set path [dict get $job result]
    if {![file readable $path]} {
        return 0
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {dict get $text job digest} digest]} {
        return 0
    }
    return [expr {$digest eq [dict get $job digest]}]
}

proc char::main {arguments} {
    variable root
    variable limits
    set workers 1
    set force 0
    set only {}
    set chosen {}
    set cells {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -workers {set arguments [lassign $arguments workers]}
            -force {set force 1}
            -only {set arguments [lassign $arguments only]}
            -corners {set arguments [lassign $arguments chosen]}
            default {
                if {[string match -* $word]} {
                    error "char: unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "char: -workers needs a count of one or more"
    }
    if {[llength $cells] == 0} {
        error "usage: tclsh char/char.tcl ?-workers N? ?-force? ?-only CELLS? ?-corners CORNERS? CELL ..."
    }
    foreach cell $only {
        if {$cell ni $cells} {
            error "char: $cell is not in the cell list"
        }
    }
    if {[llength $only] == 0} {
        set only $cells
    }
    set corners [method::corners $limits]
    if {[llength $chosen] == 0} {
        set chosen [dict keys $corners]
    }
    foreach name $chosen {
        if {![dict exists $corners $name]} {
            error "char: no corner $name in $limits"
        }
    }

    # plan
    set code [list $limits]
    foreach part {method measure session} {
        lappend code [file join $::here $part.tcl]
    }
    set jobs {}
    foreach name $only {
        set cell [method::cell $name]
        set netlist [file join $root build extracted $name.spice]
        if {![file readable $netlist]} {
            error "char: no extracted netlist $netlist; run signoff extract first"
        }
        set digest [digest [concat $code [list $netlist]]]
        foreach corner $chosen {
            set cell_jobs {}
            set simulate $force
            foreach job [jobs $cell [dict get $corners $corner]] {
                dict set job digest $digest
                if {![current $job]} {
                    set simulate 1
                }
                lappend cell_jobs $job
            }
            if {$simulate} {
                lappend jobs {*}$cell_jobs
            }
        }
    }

    # sessions
    set lock [lock]
    set started [clock milliseconds]
    set before [pool::cpu_seconds children]
    if {[llength $jobs] > 0} {
        puts "char: [llength $jobs] sessions on $workers workers"
        if {[catch {run $jobs $workers} message]} {
            file delete $lock
            error "char: $message"
        }
    }
    set seconds [expr {[pool::cpu_seconds children] - $before}]

    # fragments
    foreach name $only {
        set cell [method::cell $name]
        dict set cell slews $method::slews
        dict set cell loads [method::loads [dict get $cell drive]]
        set ports [method::ports [file join $root build extracted $name.spice] $name]
        foreach corner_name $chosen {
            set folder [file join $root build lib $corner_name]
            file mkdir $folder
            lassign [fragment $cell [dict get $corners $corner_name] $ports] text used
            set handle [open [file join $folder $name.lib] w]
            puts -nonewline $handle $text
            close $handle
            if {$used > 0} {
                puts [format "char: %s at %s settles within %.0f %% of its edge time" $name $corner_name [expr {$used * 100}]]
            }
        }
    }

    # merge
    foreach corner_name $chosen {
        merge [dict get $corners $corner_name] $cells
        puts "char: wrote build/lib/uxtaper__$corner_name.lib"
    }
    file delete $lock
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "char: characterisation took %.1f CPU-s (%.2f CPU-min) in %.1f s wall, %d sessions on %d workers" \
        $seconds [expr {$seconds / 60.0}] $wall [llength $jobs] $workers]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
