source [file join [file dirname [file dirname [file normalize [info script]]]] char pool.tcl]

namespace eval steps {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # A sample counts as idle when the cores together were idle for more
    # than idle_share of one core, and a stretch of idle samples longer than
    # idle_limit_s is reported.
    variable idle_share 0.5
    variable idle_limit_s 60
}

# INTERMEDIATE FILES
# make removes a built file that it took for an intermediate prerequisite.
# Its database marks such a file as intermediate while it is missing, but
# once files exist it marks every one that an implicit rule makes as
# secondary, so a built file marked either way fails. .NOTINTERMEDIATE
# leaves no file marked.

proc steps::intermediates {folder target} {
    set makefile [file join $folder Makefile]
    if {![file readable $makefile]} {
        error "steps: no Makefile in $folder"
    }
    if {[catch {exec make -C $folder -pn --no-print-directory $target 2>@1} text]} {
        error "steps: make -pn $target failed in $folder:\n$text"
    }
    if {![string match "*# Files*" $text]} {
        error "steps: make printed no database of files"
    }
    set found {}
    set file ""
    foreach line [split $text \n] {
        if {[regexp {^([^#\s][^:]*):} $line -> name]} {
            set file $name
        } elseif {$line eq ""} {
            set file ""
        } elseif {[string match build/* $file] && ([string match "#  File is an intermediate prerequisite*" $line]
                || [string match "#  File is secondary*" $line])} {
            lappend found $file
        }
    }
    return [lsort -unique $found]
}

# STEP LOG
# Each timed step of make prints "make NAME: W s wall, U s user, S s sys,
# from T", where T is its start in seconds since the epoch. A tool's output
# without a newline may stand before it on the same line.

proc steps::read_log {path} {
    set text [pool::read_text $path "steps: no log"]
    set steps {}
    set pattern {make (\S+): ([0-9.]+) s wall, ([0-9.]+) s user, ([0-9.]+) s sys, from ([0-9.]+)$}
    foreach line [split $text \n] {
        if {![regexp {make \S+: [0-9.]+ s wall} $line]} {
            continue
        }
        if {![regexp $pattern $line -> name wall user system start]} {
            error "steps: cannot read the step line '$line'"
        }
        lappend steps [dict create name $name start [expr {double($start)}] \
            wall [expr {double($wall)}] cpu [expr {$user + $system}]]
    }
    if {[llength $steps] == 0} {
        error "steps: $path holds no timed step"
    }
    return [lsort -real -index 3 $steps]
}

# CORE LOAD
# Each sample line is the time since the epoch and, for each core that the
# run may use, its name with its busy and idle ticks from /proc/stat.

proc steps::allowed_cores {{path /proc/self/status}} {
    set text [pool::read_text $path "steps: no process status"]
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)$} $text -> list]} {
        error "steps: no Cpus_allowed_list in $path"
    }
    set cores {}
    foreach part [split $list ,] {
        if {[regexp {^([0-9]+)-([0-9]+)$} $part -> first last]} {
            for {set core $first} {$core <= $last} {incr core} {
                lappend cores cpu$core
            }
        } elseif {[string is integer -strict $part]} {
            lappend cores cpu$part
        } else {
            error "steps: cannot read the core list '$list'"
        }
    }
    return $cores
}

proc steps::ticks {cores {path /proc/stat}} {
    set text [pool::read_text $path "steps: no CPU counts"]
    set line [clock milliseconds]
    foreach core $cores {
        if {![regexp -line "^$core\\s+(\[0-9 \]+)$" $text -> counts]} {
            error "steps: no line for $core in $path"
        }
        set counts [regexp -all -inline {[0-9]+} $counts]
        set idle [expr {[lindex $counts 3] + [lindex $counts 4]}]
        set busy [expr {[tcl::mathop::+ {*}[lrange $counts 0 7]] - $idle}]
        append line " $core $busy $idle"
    }
    return $line
}

proc steps::sample {path count seconds} {
    set cores [allowed_cores]
    for {set index 0} {$index < $count} {incr index} {
        set handle [open $path a]
        puts $handle [ticks $cores]
        close $handle
        after [expr {int($seconds * 1000)}]
    }
}

proc steps::read_samples {path} {
    set lines [split [string trim [pool::read_text $path "steps: no samples"]] \n]
    set samples {}
    set names {}
    foreach line $lines {
        set words [split [string trim $line]]
        if {[llength $words] < 4 || [llength $words] % 3 != 1 || ![regexp {^[0-9]+$} [lindex $words 0]]} {
            error "steps: cannot read the sample '$line'"
        }
        set cores {}
        foreach {core busy idle} [lrange $words 1 end] {
            if {![regexp {^[0-9]+$} $busy] || ![regexp {^[0-9]+$} $idle]} {
                error "steps: cannot read the sample '$line'"
            }
            dict set cores $core [list $busy $idle]
        }
        if {$names eq ""} {
            set names [dict keys $cores]
        } elseif {[dict keys $cores] ne $names} {
            error "steps: the sample '$line' names other cores than the first"
        }
        lappend samples [list [expr {[lindex $words 0] / 1000.0}] $cores]
    }
    if {[llength $samples] < 2} {
        error "steps: $path holds fewer than two samples"
    }
    return $samples
}

# Intervals between samples as {from to idle}, where idle is 1 when the
# cores' idle ticks add up to more than idle_share of one core's ticks.
proc steps::intervals {samples} {
    variable idle_share
    set intervals {}
    foreach before [lrange $samples 0 end-1] after [lrange $samples 1 end] {
        lassign $before from first
        lassign $after to second
        if {$to <= $from} {
            error "steps: samples at $from and $to s are out of order"
        }
        set idle_cores 0.0
        dict for {core counts} $second {
            lassign [dict get $first $core] busy_before idle_before
            lassign $counts busy_after idle_after
            set busy [expr {$busy_after - $busy_before}]
            set rest [expr {$idle_after - $idle_before}]
            if {$busy < 0 || $rest < 0} {
                error "steps: the ticks of $core fall between $from and $to s"
            }
            if {$busy + $rest > 0} {
                set idle_cores [expr {$idle_cores + double($rest) / ($busy + $rest)}]
            }
        }
        lappend intervals [list $from $to [expr {$idle_cores > $idle_share}]]
    }
    return $intervals
}

# Stretches longer than idle_limit_s of idle samples, each as {from to}
# in seconds.
proc steps::idle_stretches {intervals} {
    variable idle_limit_s
    set stretches {}
    set open ""
    foreach interval [concat $intervals [list {{} {} 0}]] {
        lassign $interval from to idle
        if {$idle > 0} {
            if {$open eq ""} {
                set open $from
            }
            set last $to
        } elseif {$open ne ""} {
            if {$last - $open > $idle_limit_s} {
                lappend stretches [list $open $last]
            }
            set open ""
        }
    }
    return $stretches
}

# GROUPS
# The many short runs of one kind stand as one row: from the first start
# to the last end, with the sum of their CPU time.

proc steps::group_of {name} {
    foreach {pattern group} {
        build/spice/uxt_ring_* {ring netlists}
        build/spice/uxt_chain_* {chain netlists}
        build/spice/* {cell netlists}
        build/gds/uxt_ring_* {ring layouts}
        build/gds/uxt_chain_* {chain layouts}
        build/gds/* {cell layouts}
        build/extracted/* extractions
        build/verilog/uxt_chain_* {chain Verilog}
    } {
        if {[string match $pattern $name]} {
            return $group
        }
    }
    return $name
}

proc steps::grouped {steps} {
    set groups {}
    set order {}
    foreach step $steps {
        set name [group_of [dict get $step name]]
        set start [dict get $step start]
        set end [expr {$start + [dict get $step wall]}]
        if {![dict exists $groups $name]} {
            lappend order $name
            dict set groups $name [dict create name $name start $start end $end cpu 0.0 count 0]
        }
        dict with groups $name {
            set start [expr {min($start, [dict get $step start])}]
            set end [expr {max($end, [dict get $step start] + [dict get $step wall])}]
            set cpu [expr {$cpu + [dict get $step cpu]}]
            incr count
        }
    }
    set result {}
    foreach name $order {
        set group [dict get $groups $name]
        set label $name
        if {[dict get $group count] > 1} {
            append label " ([dict get $group count])"
        }
        lappend result [dict create name $label start [dict get $group start] \
            wall [expr {[dict get $group end] - [dict get $group start]}] cpu [dict get $group cpu]]
    }
    return $result
}

# TABLE

proc steps::running {steps from to} {
    set names {}
    foreach step $steps {
        set start [dict get $step start]
        set end [expr {$start + [dict get $step wall]}]
        if {$start < $to && $end > $from} {
            lappend names [dict get $step name]
        }
    }
    return $names
}

proc steps::table {steps samples} {
    set first [dict get [lindex $steps 0] start]
    set last 0
    set cpu 0
    foreach step $steps {
        set last [expr {max($last, [dict get $step start] + [dict get $step wall])}]
        set cpu [expr {$cpu + [dict get $step cpu]}]
    }
    set lines [list "| step | start (s) | wall (s) | CPU (s) | cores |" "|---|---|---|---|---|"]
    foreach step [grouped $steps] {
        set wall [dict get $step wall]
        lappend lines [format "| %s | %.0f | %.1f | %.1f | %.2f |" [dict get $step name] \
            [expr {[dict get $step start] - $first}] $wall [dict get $step cpu] \
            [expr {$wall > 0 ? [dict get $step cpu] / $wall : 0}]]
    }
    lappend lines "" [format "The steps ran from the first start for %.1f s wall and %.1f CPU-s." [expr {$last - $first}] $cpu]
    if {$samples ne ""} {
        set stretches [idle_stretches [intervals $samples]]
        if {[llength $stretches] == 0} {
            lappend lines "No stretch of over $steps::idle_limit_s s left half a core or more idle."
        } else {
            lappend lines "" "| idle from (s) | to (s) | steps running |" "|---|---|---|"
            foreach stretch $stretches {
                lassign $stretch from to
                lappend lines [format "| %.0f | %.0f | %s |" [expr {$from - $first}] [expr {$to - $first}] \
                    [join [running $steps $from $to] {, }]]
            }
        }
    }
    return [join $lines \n]
}

proc steps::main {arguments} {
    variable root
    switch -- [lindex $arguments 0] {
        sample {
            lassign $arguments - path count seconds
            if {![string is integer -strict $count] || $count < 1 || ![string is double -strict $seconds] || $seconds <= 0} {
                error "usage: tclsh .ci/steps.tcl sample FILE COUNT SECONDS"
            }
            sample $path $count $seconds
        }
        table {
            if {[llength $arguments] ni {2 3}} {
                error "usage: tclsh .ci/steps.tcl table LOG ?SAMPLES?"
            }
            set samples [expr {[llength $arguments] == 3 ? [read_samples [lindex $arguments 2]] : ""}]
            puts [table [read_log [lindex $arguments 1]] $samples]
        }
        kept {
            set found [intermediates $root [lindex $arguments 1]]
            if {[llength $found] > 0} {
                error "steps: make would remove [llength $found] built files as intermediate: [join $found {, }]"
            }
            puts "steps: make keeps every built file of [lindex $arguments 1]"
        }
        default {
            error "usage: tclsh .ci/steps.tcl sample FILE COUNT SECONDS | table LOG ?SAMPLES? | kept TARGET"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {steps::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
