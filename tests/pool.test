package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root char pool.tcl]

# Run files go under build/, out of the tracked tree, and are removed at
# the end.
namespace eval pool_test {
    variable folder [file join $root build tests pool_test]
}

# Each job sleeps, then writes its start and end in ms to its own file, and
# exits with its status.
proc pool_test::begin {job worker} {
    variable folder
    set name [dict get $job name]
    return [list sh -c "date +%s%3N > [list $folder/$name.start]; sleep [dict get $job sleep];\
        date +%s%3N > [list $folder/$name.end]; exit [dict get $job status]"]
}

proc pool_test::finish {job worker} {
    return [dict get $job name]
}

proc pool_test::label {job} {
    return "job [dict get $job name]"
}

proc pool_test::jobs {specification} {
    lmap {name sleep status} $specification {dict create name $name sleep $sleep status $status}
}

proc pool_test::fresh {} {
    variable folder
    file delete -force $folder
    file mkdir $folder
}

# The most jobs that ran at once, from their start and end files.
proc pool_test::overlap {names} {
    variable folder
    set events {}
    foreach name $names {
        foreach {kind step} {start 1 end -1} {
            set handle [open [file join $folder $name.$kind]]
            lappend events [list [string trim [read $handle]] $step]
            close $handle
        }
    }
    set most 0
    set count 0
    foreach event [lsort -index 0 -integer [lsort -index 1 -integer $events]] {
        incr count [lindex $event 1]
        set most [expr {max($most, $count)}]
    }
    return $most
}

# ORDER

test order-reversed {jobs that end in reverse order come back in the order given} -setup {
    pool_test::fresh
} -body {
    pool::run [pool_test::jobs {a 0.6 0 b 0.3 0 c 0.0 0}] pool_test::begin pool_test::finish -workers 3 -flags ""
} -result {a b c}

test order-one-worker {one worker runs the jobs one at a time} -setup {
    pool_test::fresh
} -body {
    pool::run [pool_test::jobs {a 0.2 0 b 0.1 0 c 0.1 0}] pool_test::begin pool_test::finish -workers 1 -flags ""
    pool_test::overlap {a b c}
} -result 1

test workers-limit {two workers run at most two jobs at once} -setup {
    pool_test::fresh
} -body {
    pool::run [pool_test::jobs {a 0.3 0 b 0.3 0 c 0.3 0 d 0.3 0}] pool_test::begin pool_test::finish -workers 2 -flags ""
    pool_test::overlap {a b c d}
} -result 2

test workers-zero {no workers is refused} -body {
    pool::run [pool_test::jobs {a 0 0}] pool_test::begin pool_test::finish -workers 0 -flags ""
} -returnCodes error -result {pool: -workers needs a count of one or more}

test no-jobs {no jobs give no results} -body {
    pool::run {} pool_test::begin pool_test::finish -workers 2 -flags ""
} -result {}

# FAILURES

test worker-fails {a job that exits non-zero fails the run once the others have ended} -setup {
    pool_test::fresh
} -body {
    catch {pool::run [pool_test::jobs {a 0.0 3 b 0.3 0 c 0.0 0}] pool_test::begin pool_test::finish \
        -workers 2 -label pool_test::label -flags ""} message
    list $message [file exists [file join $pool_test::folder b.end]] [file exists [file join $pool_test::folder c.end]]
} -result {{1 of 3 jobs failed:
job a: child process exited abnormally} 1 1}

test begin-fails {a job whose command cannot be made fails, and the next job still runs} -setup {
    pool_test::fresh
} -body {
    set begin {apply {{job worker} {
        if {[dict get $job name] eq "a"} {error "no deck"}
        pool_test::begin $job $worker
    }}}
    catch {pool::run [pool_test::jobs {a 0 0 b 0 0}] $begin pool_test::finish -workers 1 -label pool_test::label -flags ""} message
    list $message [file exists [file join $pool_test::folder b.end]]
} -result {{1 of 2 jobs failed:
job a: no deck} 1}

test finish-fails {a job whose result cannot be read fails} -setup {
    pool_test::fresh
} -body {
    set finish {apply {{job worker} {
        if {[dict get $job name] eq "b"} {error "no result"}
        dict get $job name
    }}}
    pool::run [pool_test::jobs {a 0 0 b 0 0}] pool_test::begin $finish -workers 2 -label pool_test::label -flags ""
} -returnCodes error -result {1 of 2 jobs failed:
job b: no result}

test failed-kept {with -failed a failure stands as the job's result} -setup {
    pool_test::fresh
} -body {
    pool::run [pool_test::jobs {a 0.2 0 b 0 1}] pool_test::begin pool_test::finish -workers 2 \
        -failed {apply {{job message} {return "[dict get $job name] failed"}}} -flags ""
} -result {a {b failed}}

test missing-command {a command that is not there fails} -setup {
    pool_test::fresh
} -body {
    pool::run [pool_test::jobs {a 0 0}] {apply {{job worker} {list pool_test_no_such_command}}} \
        pool_test::finish -label pool_test::label -flags ""
} -returnCodes error -match glob -result {1 of 1 jobs failed:
job a: couldn't execute*}

test folder-quoted {a folder with a space and a quote takes its CPU time} -setup {
    pool_test::fresh
    set odd [file join $pool_test::folder "odd name's"]
    file mkdir $odd
} -body {
    pool::run [list $odd] {apply {{folder worker} {pool::timed $folder true}}} list -flags ""
    file exists [file join $odd cpu.txt]
} -result 1

test label-fails {a label that cannot be made gives the job's place} -setup {
    pool_test::fresh
} -body {
    pool::run [pool_test::jobs {a 0 0 b 0 2}] pool_test::begin pool_test::finish \
        -label {apply {{job} {error "no label"}}} -flags ""
} -returnCodes error -result {1 of 2 jobs failed:
job 2: child process exited abnormally}

test failed-fails {a failure whose stand-in cannot be made is still raised} -setup {
    pool_test::fresh
} -body {
    pool::run [pool_test::jobs {a 0 1}] pool_test::begin pool_test::finish -label pool_test::label \
        -failed {apply {{job message} {error "no stand-in"}}} -flags ""
} -returnCodes error -result {1 of 1 jobs failed:
job a: child process exited abnormally, and then no stand-in}

# JOB SERVER
# A fifo with one token stands in for make's, so three workers run at
# most two jobs at once: the slot this process holds and the token.

test server-slots {a job server with one free token lets two jobs run at once and gets its token back} -setup {
    pool_test::fresh
    set fifo [file join $pool_test::folder fifo]
    exec mkfifo $fifo
    set keeper [open $fifo {RDWR NONBLOCK}]
    fconfigure $keeper -translation binary -buffering none -blocking 0
    puts -nonewline $keeper +
} -body {
    pool::run [pool_test::jobs {a 0.3 0 b 0.3 0 c 0.3 0 d 0.3 0}] pool_test::begin pool_test::finish \
        -workers 3 -flags "s -j2 --jobserver-auth=fifo:$fifo"
    list [pool_test::overlap {a b c d}] [read $keeper]
} -cleanup {
    close $keeper
} -result {2 +}

test server-handover {a job still running takes the step's own slot over, and its token goes back} -setup {
    pool_test::fresh
    set fifo [file join $pool_test::folder fifo]
    exec mkfifo $fifo
    set keeper [open $fifo {RDWR NONBLOCK}]
    fconfigure $keeper -translation binary -buffering none -blocking 0 -buffersize 1
    puts -nonewline $keeper +
    set ::pool_test::seen ""
    after 500 {
        set ::pool_test::seen [read $keeper 1]
        puts -nonewline $keeper $::pool_test::seen
    }
} -body {
    pool::run [pool_test::jobs {a 0.1 0 b 1.0 0}] pool_test::begin pool_test::finish \
        -workers 2 -flags "s -j2 --jobserver-auth=fifo:$fifo"
    list $::pool_test::seen [read $keeper]
} -cleanup {
    close $keeper
} -result {+ +}

test server-none {without a job server the workers count is the limit} -body {
    pool::server "s -j2"
} -result {}

test server-descriptors {a job server on descriptors cannot be shared} -body {
    pool::server "s -j2 --jobserver-auth=3,4"
} -result {}

test server-missing-fifo {a job server fifo that is not there fails} -body {
    pool::server "s -j2 --jobserver-auth=fifo:/tmp/pool_test_no_such_fifo"
} -returnCodes error -match glob -result {*does not exist}

test server-garbled {a job server that cannot be read fails} -body {
    pool::server "s -j2 --jobserver-auth=pipe"
} -returnCodes error -result {pool: cannot read make's job server 'pipe'}

# CPU TIME
# The case has utime 150, stime 50, cutime 1000 and cstime 200 ticks
# behind a command name that holds a space and a parenthesis.

test cpu-own {own CPU time is user and system time} -body {
    expr {[pool::cpu_seconds own [file join $cases pool_stat.txt]] * [pool::ticks]}
} -result 200.0

test cpu-children {children's CPU time is theirs alone} -body {
    expr {[pool::cpu_seconds children [file join $cases pool_stat.txt]] * [pool::ticks]}
} -result 1200.0

test cpu-all {all CPU time is the sum} -body {
    expr {[pool::cpu_seconds all [file join $cases pool_stat.txt]] * [pool::ticks]}
} -result 1400.0

test cpu-this-process {this process has spent some CPU time} -body {
    expr {[pool::cpu_seconds own] > 0}
} -result 1

test cpu-garbled {a garbled tick count fails} -body {
    pool::cpu_seconds children [file join $cases pool_stat_garbled.txt]
} -returnCodes error -match glob -result {*'5x0'*is not a tick count}

test cpu-hex {a tick count in another base fails} -body {
    pool::cpu_seconds children [file join $cases pool_stat_hex.txt]
} -returnCodes error -match glob -result {*'0x10'*is not a tick count}

test cpu-short {a status line without the CPU fields fails} -body {
    pool::cpu_seconds own [file join $cases pool_stat_short.txt]
} -returnCodes error -match glob -result {*too short*}

test cpu-no-name {a status line without a command name fails} -body {
    pool::cpu_seconds own [file join $cases pool_stat_no_name.txt]
} -returnCodes error -match glob -result {*no command name*}

test cpu-missing {a missing status file fails} -body {
    pool::cpu_seconds own [file join $cases pool_no_such_stat.txt]
} -returnCodes error -match glob -result {*no process status*}

test cpu-unknown {an unknown kind of CPU time fails} -body {
    pool::cpu_seconds threads [file join $cases pool_stat.txt]
} -returnCodes error -match glob -result {*not own, children or all}

file delete -force $pool_test::folder
cleanupTests
