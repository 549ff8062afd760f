package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root study taper.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# Points of t = 20 (S + 1) ps, one for each given fanout.
proc line_points {fanouts} {
    lmap s $fanouts {list $s [expr {20.0 * ($s + 1.0)}]}
}

# FANOUTS

test fanouts-sweep {S from 1 to 8 in quarter steps} -body {
    set fanouts [taper::fanouts]
    list [llength $fanouts] [lindex $fanouts 0] [lindex $fanouts 1] [lindex $fanouts end]
} -result {29 1.0 1.25 8.0}

# OPTIMUM
# By hand, S ln S - S = gamma: gamma = 0 gives S = e. For gamma = 1,
# S = 3.5911 gives 3.5911 x 1.27846 - 3.5911 = 1.00000.

test optimum-gamma-zero {gamma = 0 gives e} -body {
    near [taper::optimum 0] [expr {exp(1.0)}] 1e-12
} -result 1

test optimum-gamma-one {gamma = 1 gives 3.5911} -body {
    near [taper::optimum 1] 3.5911 1e-5
} -result 1

test optimum-equation {the answer meets the thesis's equation} -body {
    set gamma 1.4
    set s [taper::optimum $gamma]
    near $s [expr {exp(($s + $gamma) / $s)}] 1e-12
} -result 1

test optimum-inside {gamma just above -1 gives a root above 1} -body {
    set s [taper::optimum -0.999]
    list [expr {$s > 1.0 && $s < 1.1}] [near [expr {$s * log($s) - $s}] -0.999 1e-9]
} -result {1 1}

test optimum-past-range {gamma = -1 has no least above S = 1} -body {
    taper::optimum -1
} -returnCodes error -match glob -result {*gamma -1.0 is -1 or less*}

test optimum-garbled {a gamma that is not a number fails} -body {
    taper::optimum 0.8O
} -returnCodes error -match glob -result {*gamma '0.8O' is not a number*}

test optimum-nan {a gamma of nan fails} -body {
    taper::optimum nan
} -returnCodes error -match glob -result {*gamma 'nan' is not a number*}

test optimum-empty {an empty gamma fails} -body {
    taper::optimum ""
} -returnCodes error -match glob -result {*gamma '' is not a number*}

# FIT

test fit-line {points on a line give its tau0 and gamma and no error} -body {
    set fit [taper::fit [line_points {1 2 3 4}]]
    list [near [dict get $fit tau0] 20] [near [dict get $fit gamma] 1] [near [dict get $fit error_pct] 0]
} -result {1 1 1}

# 44 ps in place of 40 at S = 1. By hand, the line through (1, 44), (2,
# 60), (3, 80), (4, 100) has slope 94 / 5 = 18.8 and passes 71 at S = 2.5,
# so it gives 42.8, 61.6, 80.4 and 99.2: 2.727, 2.667, 0.5 and 0.8 % off.
# The worst is S = 1, just ahead of S = 2.
test fit-worst-first {the worst point is found when it comes first} -body {
    set fit [taper::fit {{1 44} {2 60} {3 80} {4 100}}]
    list [near [dict get $fit tau0] 18.8] [near [dict get $fit gamma] [expr {24 / 18.8}]] \
        [dict get $fit error_fanout] [near [dict get $fit error_pct] [expr {1.2 / 44 * 100}]]
} -result {1 1 1.0 1}

# The same points in the other order.
test fit-worst-last {the worst point is found when it comes last} -body {
    set fit [taper::fit {{4 100} {3 80} {2 60} {1 44}}]
    list [dict get $fit error_fanout] [near [dict get $fit error_pct] [expr {1.2 / 44 * 100}]]
} -result {1.0 1}

test fit-two-points {two points are too few} -body {
    taper::fit [line_points {1 2}]
} -returnCodes error -match glob -result {*three points or more, not 2*}

test fit-garbled {a delay that is not a number fails} -body {
    taper::fit {{1 40} {2 6O} {3 80}}
} -returnCodes error -match glob -result {*delay of point '2 6O'*is not a number*}

test fit-short-point {a point of one number fails} -body {
    taper::fit {{1 40} {2} {3 80}}
} -returnCodes error -match glob -result {*point '2' is not {S t}*}

test fit-falling {a delay that falls with the fanout fails} -body {
    taper::fit {{1 80} {2 60} {3 40}}
} -returnCodes error -match glob -result {*does not grow with the fanout*}

test fit-one-fanout {points at one fanout fail} -body {
    taper::fit {{2 40} {2 41} {2 42}}
} -returnCodes error -match glob -result {*more than one fanout*}

# LEAST POINT
# On t = 20 (S + 1), by hand, t / ln S is 72.12 at S = 3.25, 71.84 at 3.5,
# 71.87 at 3.75, 72.13 at 4 and 72.57 at 4.25, and 72.82 at 3. The bound
# 1 % above the least is 72.56, so the range runs from 3.25 to 4.

test least-line {the least of t / ln S on a line} -body {
    set least [taper::least [line_points [taper::fanouts]]]
    list [dict get $least least] [dict get $least from] [dict get $least to]
} -result {3.5 3.25 4.0}

test least-skips-one {S = 1 has no t / ln S and is left out} -body {
    dict get [taper::least {{1 10} {2 60} {3 80} {4 110}}] least
} -result 3.0

# The least is 100 / ln 3 at S = 3. S = 2 lies 0.999 % above it and is in
# the range, S = 4 lies 1.001 % above it and is not.
test least-range-edge {a point 0.999 % above the least is in, 1.001 % out} -body {
    set least [expr {100.0 / log(3)}]
    set points [list [list 1.5 [expr {1.1 * $least * log(1.5)}]] [list 2 [expr {1.00999 * $least * log(2)}]] \
        {3 100} [list 4 [expr {1.01001 * $least * log(4)}]] [list 5 [expr {1.05 * $least * log(5)}]]]
    set found [taper::least $points]
    list [dict get $found least] [dict get $found from] [dict get $found to]
} -result {3.0 2.0 3.0}

test least-first-of-two {the lower of two close points, lower first} -body {
    dict get [taper::least [list {2 100} [list 3 [expr {80 * log(3)}]] [list 4 [expr {80.5 * log(4)}]] {6 300}]] least
} -result 3.0

test least-second-of-two {the lower of two close points, lower second} -body {
    dict get [taper::least [list {2 100} [list 3 [expr {80.5 * log(3)}]] [list 4 [expr {80 * log(4)}]] {6 300}]] least
} -result 4.0

test least-at-end {a least at the end of the sweep fails} -body {
    taper::least [list [list 2 [expr {90 * log(2)}]] [list 3 [expr {85 * log(3)}]] [list 4 [expr {80 * log(4)}]]]
} -returnCodes error -match glob -result {*at the end of the sweep, S = 4*}

test least-second-dip {a point within 1 % cut off from the least fails} -body {
    taper::least [list [list 2 [expr {95 * log(2)}]] [list 3 [expr {80 * log(3)}]] [list 4 [expr {90 * log(4)}]] \
        [list 5 [expr {80.5 * log(5)}]] [list 6 [expr {95 * log(6)}]]]
} -returnCodes error -match glob -result {*S = 5 lies within 1 % of the least but apart from it*}

test least-garbled {a fanout that is not a number fails} -body {
    taper::least {{2 60} {3x 80} {4 100}}
} -returnCodes error -match glob -result {*fanout of point '3x 80'*}

# NEIGHBOURING STAGES

proc three_stages {before centre after} {
    dict create 4 [dict create mean $before] 5 [dict create mean $centre] 6 [dict create mean $after]
}

test agreement-before {the stage before differs more} -body {
    near [taper::agreement [three_stages 99.8 100 100.1]] -0.2
} -result 1

test agreement-after {the stage after differs more} -body {
    near [taper::agreement [three_stages 99.9 100 100.2]] 0.2
} -result 1

test agreement-inside {neighbours 0.199 % apart pass} -body {
    near [taper::check_agreement [three_stages 100.199 100 99.9] case] 0.199
} -result 1

test agreement-past {a neighbour 0.201 % apart fails} -body {
    taper::check_agreement [three_stages 100 100 99.799] case
} -returnCodes error -match glob -result {*case: a neighbouring stage differs from the measured one by -0.201 %*}

# ONE POINT
# The cases hold the nodes of a chain at S = 1 at tt on a 10 ps grid, each
# edge a straight line over 20 ps. n0 crosses half of vdd at 90 ps and
# node k 40 ps after node k - 1; on the second edge n0 crosses at 540 ps
# and node k 50 ps after node k - 1. So every stage falls or rises 40 ps
# after its input on the first edge and 50 ps on the second. The plan of
# S = 1 is fixed while the cases are read: the second edge is due from
# 491.74 ps and the run ends at 1035.48 ps.

proc with_plan {script} {
    set saved [list $taper::slew_ps $taper::slew_offset $taper::first_edge_ps $taper::allowance_ps $taper::spacing]
    set taper::slew_ps 25
    set taper::slew_offset 0.6
    set taper::first_edge_ps 50
    set taper::allowance_ps {tt_025C_1v80 34}
    set taper::spacing 4
    set failed [catch {uplevel 1 $script} result]
    lassign $saved taper::slew_ps taper::slew_offset taper::first_edge_ps taper::allowance_ps taper::spacing
    return -code [expr {$failed ? "error" : "ok"}] $result
}

test plan-cases {the plan that the point cases were made for} -body {
    with_plan {taper::plan tt_025C_1v80 1.0}
} -result {slew 40.0 first 50 second 491.74 stop 1035.48}

test plan-unknown-corner {a corner with no allowance fails} -body {
    taper::plan ff_n40C_1v95 1.0
} -returnCodes error -match glob -result {*no time allowance for corner ff_n40C_1v95*}

test point-clean {delays of the three stages from a clean case} -body {
    with_plan {
        set point [taper::point [file join $cases taper_point_clean.txt] tt_025C_1v80 1.0 1.8]
    }
    lmap stage {4 5 6} {
        lmap key {rise fall mean} {format %.3f [dict get $point $stage $key]}
    }
} -result {{40.000 50.000 45.000} {50.000 40.000 45.000} {40.000 50.000 45.000}}

# In this case n4 rises slowly, from 250 to 650 ps, so it is still at
# 1.71 V when n2 starts to fall on the second edge, at 630.2 ps.
test point-unsettled {a node off its rail when the second edge arrives fails} -body {
    with_plan {
        taper::point [file join $cases taper_point_unsettled.txt] tt_025C_1v80 1.0 1.8
    }
} -returnCodes error -match glob -result {*n4 at 1.711 V, not at its rail, when the second edge leaves n2 at S = 1 *}

test point-short {a run that stops short of its end fails} -body {
    with_plan {
        taper::point [file join $cases taper_point_short.txt] tt_025C_1v80 1.0 1.8
    }
} -returnCodes error -match glob -result {*lies outside the waveform*}

test point-garbled {a garbled value fails} -body {
    with_plan {
        taper::point [file join $cases taper_point_garbled.txt] tt_025C_1v80 1.0 1.8
    }
} -returnCodes error -match glob -result {*row 40 is not 9 numbers*}

test point-missing {a missing point fails} -body {
    taper::point [file join $cases taper_point_none.txt] tt_025C_1v80 1.0 1.8
} -returnCodes error -match glob -result {*no ngspice output*}

# INPUT EDGE AND DECK

test input-edge {the rise crosses 20, 50 and 80 % where the slew says} -body {
    set plan {slew 40.0 first 50 second 491.74 stop 1035.48}
    set pairs [taper::input_pwl $plan 1.8]
    set times {}
    set values {}
    foreach {time value} $pairs {
        lappend times $time
        lappend values $value
    }
    set lower [measure::crossing $times $values 0.36 rise 0]
    set upper [measure::crossing $times $values 1.44 rise 0]
    set half [measure::crossing $times $values 0.9 rise 0]
    set lead [expr {40e-12 * [dict get [session::measures $method::waveform] lead]}]
    list [near [expr {$upper - $lower}] 40e-12 1e-6] [near $half [expr {50e-12 + $lead}] 1e-6] \
        [near [measure::crossing $times $values 0.9 fall 0] [expr {491.74e-12 + $lead}] 1e-6]
} -result {1 1 1}

proc chain_deck {} {
    global root
    set netlist [file join $root tests cases walk_extracted uxt_inv_1.spice]
    taper::deck [taper::job uxt_inv_1 tt_025C_1v80 1.8 {* models} $netlist [file join build study taper_test]]
}

test deck-loads {each stage but the first has its sense source and its fanout source} -body {
    set deck [chain_deck]
    list [regexp -all -line {^Vsense} $deck] [regexp -all -line {^Fbeside} $deck] \
        [regexp -all -line {^X} $deck] [regexp -all -line {^alter fbeside} $deck]
} -result {7 7 8 203}

test deck-gains {the fanout sources carry S - 1 at each point} -body {
    set deck [chain_deck]
    set gains {}
    foreach {-> gain} [regexp -all -inline -line {^alter fbesidestage4 gain=(\S+)$} $deck] {
        lappend gains $gain
    }
    list [lindex $gains 0] [lindex $gains 6] [lindex $gains end]
} -result {0 1.5 7}

test deck-no-m {no instance carries m} -body {
    regexp -nocase {\sm\s*=} [chain_deck]
} -result 0

test deck-step {every run is capped at 4 ps} -body {
    set deck [chain_deck]
    list [regexp -all -line {^tran 4e-12 \S+ 0 4e-12$} $deck] [regexp -all -line {^tran } $deck]
} -result {29 29}

test connect-other-port {a cell with a port that no inverter has fails} -body {
    taper::connect {A B VGND VNB VPB VPWR Y} in out
} -returnCodes error -match glob -result {*an inverter has port B*}

# FANOUT LOAD
# The load of a node at fanout S is one stage and a current source that
# draws its input current S - 1 times more. Its input charge over a rising
# edge must be that of one whole instance at S = 1 and of two at S = 2, and
# lie between them in proportion at S = 2.5, each within 0.1 %. It needs the
# extracted uxt_inv_1 from signoff extract.

proc charge_error {charge expected} {
    expr {abs($charge / $expected - 1.0) * 100.0}
}

proc fanout_charges {} {
    global root
    set netlist [file join $root build extracted uxt_inv_1.spice]
    if {![file readable $netlist]} {
        error "no $netlist: run signoff extract first"
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set ports [method::ports $netlist uxt_inv_1]
    set folder [file join $root build study taper_test]
    file mkdir $folder
    set edge "pwl(0 0 100p 0 200p 1.8)"
    set lines [list "* fanout loads against whole instances"]
    lappend lines {*}[session::models $pdk {name tt_025C_1v80 process tt vdd 1.8 temp 25}]
    lappend lines ".include $netlist" "Vsupply vdd 0 1.8"
    lappend lines "Vone one 0 $edge" "Xone [taper::connect $ports one y_one] uxt_inv_1"
    lappend lines "Vtwo two 0 $edge" "Xtwo_a [taper::connect $ports two y_two_a] uxt_inv_1" \
        "Xtwo_b [taper::connect $ports two y_two_b] uxt_inv_1"
    foreach name {s1 s2 s25} {
        lappend lines "V$name $name 0 $edge" {*}[taper::fanout_lines uxt_inv_1 $ports $name $name y_$name]
    }
    lappend lines ".control" "set num_threads=1"
    lappend lines "alter fbesides1 gain=0" "alter fbesides2 gain=1" "alter fbesides25 gain=1.5"
    lappend lines "tran 1p 1n 0 1p"
    foreach name {one two s1 s2 s25} {
        lappend lines "meas tran q_$name integ i(v$name) from=0 to=1n"
    }
    lappend lines "quit" ".endc" ".end"
    session::write [file join $folder charge.sp] [join $lines \n]\n
    set log [exec ngspice -b [file join $folder charge.sp] 2>@1]
    set charges {}
    foreach name {one two s1 s2 s25} {
        if {![regexp -line "^q_$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "ngspice printed no charge q_$name"
        }
        dict set charges $name [expr {-$value}]
    }
    return $charges
}

test fanout-charge {input charge at S = 1, 2 and 2.5 against one and two instances} -body {
    set charges [fanout_charges]
    dict with charges {}
    set errors [list [charge_error $s1 $one] [charge_error $s2 $two] \
        [charge_error $s25 [expr {$one + 1.5 * ($two - $one)}]]]
    list [expr {$one > 0}] {*}[lmap error $errors {expr {$error <= 0.1}}]
} -result {1 1 1 1}

# FIGURE AND TABLE

proc results_case {} {
    set points {}
    foreach s {1.5 2 3 4 6 8} {
        set t [expr {20.0 * ($s + 1.0)}]
        lappend points [list $s [dict create 4 [dict create mean $t] 5 [dict create mean $t rise $t fall $t] 6 [dict create mean $t]]]
    }
    set result [dict create cell uxt_inv_1 corner tt_025C_1v80 run build/study/taper/uxt_inv_1/tt_025C_1v80 \
        points $points fit {tau0 20.0 gamma 1.0 error_pct 0.0 error_fanout 1.5} optimum 3.5911 \
        least [dict create least 4 ratio [expr {100.0 / log(4)}] from 3 to 4] agreement_pct 0.01 cpu_s 1.0]
    return [list $result]
}

test svg-generator {the figure's first line names its generator} -body {
    lindex [split [taper::svg [results_case] tt_025C_1v80] \n] 0
} -match glob -result {<!-- doc/taper.svg, written by tclsh study/taper.tcl *}

test svg-repeatable {the same results give the same figure} -body {
    expr {[taper::svg [results_case] tt_025C_1v80] eq [taper::svg [results_case] tt_025C_1v80]}
} -result 1

test svg-no-corner {a corner with no results fails} -body {
    taper::svg [results_case] ss_100C_1v60
} -returnCodes error -match glob -result {*no results at ss_100C_1v60*}

test table-row {a row of the table} -body {
    lindex [split [taper::table [results_case]] \n] 2
} -result {| uxt_inv_1 | tt_025C_1v80 | 20.00 | 1.000 | 3.59 | 4 | 3 to 4 | 0.00 | build/study/taper/uxt_inv_1/tt_025C_1v80 |}

# BENCH

test bench-environment {the bench outside signoff fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    taper::bench
} -cleanup {
    array set env $saved
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}

cleanupTests
