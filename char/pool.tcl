namespace eval pool {
    variable ticks {}
    variable jobs {}
    variable pending {}
    variable running {}
    variable results {}
    variable failures {}
    variable slots {}
    variable waiting {}
    variable changed 0
}

# FILES

proc pool::read_text {path missing} {
    if {![file readable $path]} {
        error "$missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CPU TIME
# Fields 14 to 17 of /proc/PID/stat after the command name: user and system
# time of the process, then of the children it has waited for, in ticks.

proc pool::ticks {} {
    variable ticks
    if {$ticks eq ""} {
        set ticks [exec getconf CLK_TCK]
        if {![string is integer -strict $ticks] || $ticks <= 0} {
            set ticks ""
            error "pool: getconf CLK_TCK gave no tick rate"
        }
    }
    return $ticks
}

proc pool::cpu_seconds {which {path /proc/self/stat}} {
    switch -- $which {
        own {set fields {0 1}}
        children {set fields {2 3}}
        all {set fields {0 1 2 3}}
        default {error "pool: CPU time of '$which' is not own, children or all"}
    }
    set text [read_text $path "pool: no process status"]
    set close [string last ")" $text]
    if {$close < 0} {
        error "pool: no command name in $path"
    }
    set times [lrange [string range $text [expr {$close + 2}] end] 11 14]
    if {[llength $times] != 4} {
        error "pool: $path is too short for its CPU times"
    }
    foreach value $times {
        if {![regexp {^[0-9]+$} $value]} {
            error "pool: CPU time '$value' in $path is not a tick count"
        }
    }
    set total 0
    foreach index $fields {
        incr total [lindex $times $index]
    }
    return [expr {$total / double([ticks])}]
}

# The CPU time that a shell's `times` printed: its second line is the user
# and system time of the shell's children.
proc pool::shell_seconds {path} {
    set lines [split [string trim [read_text $path "pool: no CPU time"]] \n]
    set pattern {^([0-9]+)m([0-9]+\.?[0-9]*)s ([0-9]+)m([0-9]+\.?[0-9]*)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [string trim [lindex $lines 1]] -> user_m user_s system_m system_s]} {
        error "pool: cannot read the CPU time in $path"
    }
    lassign [scan "$user_m $user_s $system_m $system_s" "%d %f %d %f"] user_m user_s system_m system_s
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

# A word quoted for sh.
proc pool::quote {word} {
    return '[string map [list ' {'\''}] $word]'
}

# A command line that runs a command in a folder under sh, whose `times`
# then writes the command's CPU time to a file of that folder. Note that
# the command must not remove the folder, or the shell has nowhere to
# write the file.
proc pool::timed {folder command {cpu cpu.txt}} {
    return [list sh -c "cd [quote $folder] || exit 1; $command; status=\$?; times > [quote $cpu]; exit \$status"]
}

# ngspice on deck.sp, its output in deck.log.
proc pool::ngspice {folder defines} {
    set command ngspice
    foreach define $defines {
        append command " -D [quote $define]"
    }
    return [timed $folder "$command -b deck.sp > deck.log 2>&1"]
}

# SLOTS
# Under make -j, make's job server hands out the slots: this process holds
# one already, so every worker past the first takes a token from the
# server's fifo for each job and gives it back when the job ends. Without
# a job server the workers count is the limit.

proc pool::server {flags} {
    if {![regexp -- {--jobserver-auth=(\S*)} $flags -> auth]} {
        return ""
    }
    if {[string match fifo:* $auth]} {
        set path [string range $auth 5 end]
        if {$path eq "" || ![file exists $path]} {
            error "pool: make's job server fifo '$path' does not exist"
        }
        return $path
    }
    if {![regexp {^-?[0-9]+,-?[0-9]+$} $auth]} {
        error "pool: cannot read make's job server '$auth'"
    }
    # A server on inherited descriptors is closed to a recipe that make
    # does not take for a sub-make, so its slots cannot be shared.
    return ""
}

# The step's own slot goes to whichever job starts first. When the job
# that holds it ends while another holds a token, that job takes the own
# slot over and its token goes back at once, so that a core that this step
# no longer uses is free for another step.
proc pool::open_slots {path} {
    variable slots
    set slots [dict create channel "" own "" held {}]
    if {$path eq ""} {
        return
    }
    set channel [open $path {RDWR NONBLOCK}]
    # One byte a read, so that no token waits in Tcl's buffer and is lost.
    fconfigure $channel -blocking 0 -translation binary -buffering none -buffersize 1
    dict set slots channel $channel
}

proc pool::close_slots {} {
    variable slots
    set channel [dict get $slots channel]
    if {$channel ne ""} {
        foreach token [dict values [dict get $slots held]] {
            puts -nonewline $channel $token
        }
        fileevent $channel readable {}
        close $channel
    }
    set slots [dict create channel "" own "" held {}]
}

proc pool::take_slot {worker} {
    variable slots
    set channel [dict get $slots channel]
    if {$channel eq ""} {
        return 1
    }
    if {[dict get $slots own] eq ""} {
        dict set slots own $worker
        return 1
    }
    set token [read $channel 1]
    if {$token eq ""} {
        return 0
    }
    dict set slots held $worker $token
    return 1
}

proc pool::give_slot {worker} {
    variable slots
    set channel [dict get $slots channel]
    if {$channel eq ""} {
        return
    }
    if {[dict get $slots own] eq $worker} {
        dict set slots own ""
        set holders [dict keys [dict get $slots held]]
        if {[llength $holders] > 0} {
            set worker [lindex $holders 0]
            dict set slots own $worker
        }
    }
    if {[dict exists $slots held $worker]} {
        puts -nonewline $channel [dict get $slots held $worker]
        dict unset slots held $worker
    }
}

# WORKERS
# Each job is a dict. `begin` is called with the job and the worker and
# returns the command line to run; `finish` is called with the same once
# the command has ended well and returns the job's result. `label` names a
# job in messages. Results come back in the order of the jobs. A job that
# fails does not stop the others; the failures are raised together once
# every job has ended, unless `-failed` is given: it is called with the
# job and the message and returns what stands as that job's result.

proc pool::run {jobs begin finish args} {
    variable pending
    variable running
    variable results
    variable failures
    variable waiting
    variable changed
    set flags [expr {[info exists ::env(MAKEFLAGS)] ? $::env(MAKEFLAGS) : ""}]
    set options [dict merge [dict create -workers 1 -label {} -failed {} -flags $flags] $args]
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "pool: -workers needs a count of one or more"
    }
    set pending {}
    set index 0
    foreach job $jobs {
        lappend pending [list $index $job]
        incr index
    }
    set running {}
    set results {}
    set failures {}
    set waiting {}
    variable context [dict create begin $begin finish $finish label [dict get $options -label] \
        failed [dict get $options -failed]]
    open_slots [server [dict get $options -flags]]
    try {
        for {set worker 1} {$worker <= min($workers, [llength $jobs])} {incr worker} {
            lappend waiting $worker
        }
        dispatch
        while {[dict size $running] > 0 || ([llength $pending] > 0 && [llength $waiting] > 0)} {
            vwait pool::changed
        }
    } finally {
        close_slots
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $jobs] jobs failed:\n[join $failures \n]"
    }
    set ordered {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend ordered [dict get $results $index]
    }
    return $ordered
}

proc pool::fail {index job message} {
    variable context
    variable failures
    variable results
    set command [dict get $context failed]
    if {$command eq ""} {
        lappend failures "[label $index $job]: $message"
    } elseif {[catch {{*}$command $job $message} result]} {
        lappend failures "[label $index $job]: $message, and then $result"
    } else {
        dict set results $index $result
    }
}

# A label that cannot be made gives way to the job's place in the list.
proc pool::label {index job} {
    variable context
    set command [dict get $context label]
    if {$command eq "" || [catch {{*}$command $job} label]} {
        return "job [expr {$index + 1}]"
    }
    return $label
}

# Idle workers take jobs while slots are free. A worker that finds no
# token waits for the fifo to become readable.
proc pool::dispatch {} {
    variable pending
    variable waiting
    variable slots
    set idle {}
    foreach worker $waiting {
        set started 0
        while {!$started && [llength $pending] > 0 && [take_slot $worker]} {
            set pending [lassign $pending entry]
            set started [start $worker {*}$entry]
            if {!$started} {
                give_slot $worker
            }
        }
        if {!$started} {
            lappend idle $worker
        }
    }
    set waiting $idle
    if {[dict get $slots channel] ne ""} {
        set wanted [expr {[llength $pending] > 0 && [llength $waiting] > 0}]
        fileevent [dict get $slots channel] readable [expr {$wanted ? {pool::dispatch} : {}}]
    }
}

# A job whose command cannot be made or started is a failure, and its
# worker goes on to the next job.
proc pool::start {worker index job} {
    variable running
    variable context
    variable failures
    if {[catch {{*}[dict get $context begin] $job $worker} command]
            || [catch {open |[concat $command [list 2>@1]] r} channel]} {
        fail $index $job [expr {[info exists channel] ? $channel : $command}]
        return 0
    }
    fconfigure $channel -blocking 0
    dict set running $worker [dict create channel $channel index $index job $job output ""]
    fileevent $channel readable [list pool::collect $worker]
    return 1
}

proc pool::collect {worker} {
    variable running
    variable results
    variable failures
    variable waiting
    variable context
    variable changed
    set channel [dict get $running $worker channel]
    dict set running $worker output [dict get $running $worker output][read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set entry [dict get $running $worker]
    dict unset running $worker
    set job [dict get $entry job]
    if {[catch {close $channel} message]} {
        set output [string trim [dict get $entry output]]
        fail [dict get $entry index] $job [expr {$output ne "" ? $output : $message}]
    } elseif {[catch {{*}[dict get $context finish] $job $worker} result]} {
        fail [dict get $entry index] $job $result
    } else {
        dict set results [dict get $entry index] $result
    }
    give_slot $worker
    lappend waiting $worker
    dispatch
    incr changed
}
