package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root .ci steps.tcl]

# INTERMEDIATE FILES

test kept-project {make check keeps every file that it builds} -body {
    steps::intermediates $root check
} -result {}

test kept-case {a file built only on the way to another is found} -body {
    steps::intermediates [file join $cases steps_intermediate] all
} -result build/b.mid

test kept-notintermediate {.NOTINTERMEDIATE keeps it} -body {
    steps::intermediates [file join $cases steps_kept] all
} -result {}

test kept-garbled {a Makefile that make cannot read fails} -body {
    steps::intermediates [file join $cases steps_garbled] all
} -returnCodes error -match glob -result {steps: make -pn all failed*}

test kept-missing {a folder without a Makefile fails} -body {
    steps::intermediates [file join $cases steps_no_such_folder] all
} -returnCodes error -match glob -result {steps: no Makefile*}

# STEP LOG

test log-order {steps come in the order they started, whatever the log's order} -body {
    lmap step [steps::read_log [file join $cases steps_log.txt]] {dict get $step name}
} -result {build/gds/uxt_inv_1.gds build/gds/uxt_inv_2.gds liberty}

test log-cpu {a step's CPU time is its user and system time} -body {
    dict get [lindex [steps::read_log [file join $cases steps_log.txt]] end] cpu
} -result 160.0

test log-glued {a step line after a tool's output on the same line is read} -body {
    set path [tcltest::makeFile "compare: donemake signoff-run: 3000.0 s wall, 3400.0 s user, 80.0 s sys, from 1000100.00" steps_log_glued.txt]
    dict get [lindex [steps::read_log $path] 0] cpu
} -result 3480.0

test log-garbled {a step line that cannot be read fails} -body {
    steps::read_log [file join $cases steps_log_garbled.txt]
} -returnCodes error -match glob -result {steps: cannot read the step line*}

test log-empty {a log without a timed step fails} -body {
    steps::read_log [file join $cases steps_log_empty.txt]
} -returnCodes error -match glob -result {*holds no timed step}

test log-missing {a missing log fails} -body {
    steps::read_log [file join $cases steps_no_such_log.txt]
} -returnCodes error -match glob -result {steps: no log*}

# CORE LOAD
# In the samples core 1 idles from 10 to 71 s, 61 s, just past the limit.
# From 81 to 101 s each core is idle for a quarter of the time, half a core
# in all, which is not more than idle_share. From 101 to 161 s, 60 s, at the
# limit, and from 171 to 232 s, 61 s, each core is idle for 45 % of the
# time, so that no core alone is idle for half of it.

test idle-stretch {only the stretches past the limit are reported} -body {
    set samples [steps::read_samples [file join $cases steps_samples.txt]]
    lmap stretch [steps::idle_stretches [steps::intervals $samples]] {
        lmap time $stretch {expr {round($time - 1000000)}}
    }
} -result {{10 71} {171 232}}

test idle-half {half a core idle over both cores is not idle} -body {
    set samples [steps::read_samples [file join $cases steps_samples.txt]]
    lindex [steps::intervals $samples] 4 2
} -result 0

test idle-split {idle time split over both cores counts} -body {
    set samples [steps::read_samples [file join $cases steps_samples.txt]]
    lindex [steps::intervals $samples] 5 2
} -result 1

test idle-either-core {a stretch is found on whichever core idles} -body {
    set lines {}
    foreach line [split [string trim [tcltest::viewFile [file join $cases steps_samples.txt]]] \n] {
        lassign $line time - busy0 idle0 - busy1 idle1
        lappend lines "$time cpu0 $busy1 $idle1 cpu1 $busy0 $idle0"
    }
    set path [tcltest::makeFile [join $lines \n] steps_samples_swapped.txt]
    lmap stretch [steps::idle_stretches [steps::intervals [steps::read_samples $path]]] {
        lmap time $stretch {expr {round($time - 1000000)}}
    }
} -result {{10 71} {171 232}}

test samples-garbled {a sample that cannot be read fails} -body {
    steps::read_samples [file join $cases steps_samples_garbled.txt]
} -returnCodes error -match glob -result {steps: cannot read the sample*}

test samples-falling {ticks that fall fail} -body {
    steps::intervals [steps::read_samples [file join $cases steps_samples_falling.txt]]
} -returnCodes error -match glob -result {*ticks of cpu0 fall*}

test samples-backwards {samples out of order fail} -body {
    steps::intervals [steps::read_samples [file join $cases steps_samples_backwards.txt]]
} -returnCodes error -match glob -result {*out of order}

test samples-cores {a sample of other cores fails} -body {
    steps::read_samples [file join $cases steps_samples_cores.txt]
} -returnCodes error -match glob -result {*other cores than the first}

test samples-one {one sample is too few} -body {
    steps::read_samples [file join $cases steps_samples_one.txt]
} -returnCodes error -match glob -result {*fewer than two samples}

test samples-missing {missing samples fail} -body {
    steps::read_samples [file join $cases steps_no_such_samples.txt]
} -returnCodes error -match glob -result {steps: no samples*}

test ticks-read {busy ticks leave out idle and I/O wait} -body {
    lrange [steps::ticks {cpu0 cpu1} [file join $cases steps_proc_stat.txt]] 1 end
} -result {cpu0 1165 4025 cpu1 1165 5025}

test ticks-no-core {a core without a line fails} -body {
    steps::ticks {cpu0 cpu7} [file join $cases steps_proc_stat.txt]
} -returnCodes error -match glob -result {steps: no line for cpu7*}

test cores-read {the allowed cores from a range and a single core} -body {
    steps::allowed_cores [file join $cases steps_status.txt]
} -result {cpu0 cpu1 cpu4}

test cores-garbled {a core list that cannot be read fails} -body {
    steps::allowed_cores [file join $cases steps_status_garbled.txt]
} -returnCodes error -match glob -result {steps: cannot read the core list*}

# TABLE

test table-row {a step's row gives its start from the first, wall, CPU and cores} -body {
    set table [steps::table [steps::read_log [file join $cases steps_log.txt]] ""]
    lindex [split $table \n] 3
} -result {| liberty | 20 | 100.0 | 160.0 | 1.60 |}

test table-group {the layouts of the cells stand as one row from the first start to the last end} -body {
    set table [steps::table [steps::read_log [file join $cases steps_log.txt]] ""]
    lindex [split $table \n] 2
} -result {| cell layouts (2) | 0 | 12.8 | 5.3 | 0.42 |}

test group-rings {a ring's layout is not a cell's} -body {
    list [steps::group_of build/gds/uxt_ring_inv_1.gds] [steps::group_of build/gds/uxt_inv_1.gds] [steps::group_of liberty]
} -result {{ring layouts} {cell layouts} liberty}

test table-idle {the idle stretch names the steps that ran in it} -body {
    set steps [list [dict create name first start 1000000.0 wall 20.0 cpu 40.0] \
        [dict create name second start 1000030.0 wall 100.0 cpu 100.0]]
    set table [steps::table $steps [steps::read_samples [file join $cases steps_samples.txt]]]
    lsearch -inline [split $table \n] {| 10 | *}
} -result {| 10 | 71 | first, second |}

cleanupTests
