package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root structures chain.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# A copy of a case with pieces of text changed. Each piece must occur
# exactly once, so that a change to the case cannot leave a test empty.
proc variant {case name changes} {
    set handle [open [file join $::cases $case]]
    set text [read $handle]
    close $handle
    foreach {from to} $changes {
        set count [llength [regexp -all -inline -indices ***=$from $text]]
        if {$count != 1} {
            error "variant: '$from' occurs $count times in $case"
        }
        set text [string map [list $from $to] $text]
    }
    return [makeFile $text $name]
}

# chain_cells.lib holds uxt_inv_1 to uxt_inv_16. For uxt_inv_k with
# j = log2 k, A is k * 0.0022 pF rising and k * 0.0018 pF falling, a mean
# of k * 0.002 pF, and the tables are planes in the input slew s (ns) and
# the load C (pF):
#   cell_rise        0.020 + 0.001 j + 0.2 s + (8 / k) C
#   cell_fall        0.015 + 0.001 j + 0.1 s + (4 / k) C
#   rise_transition  0.010 + (10 / k) C
#   fall_transition  0.008 + (6 / k) C
# so every lookup is exact. The rise and fall capacitances differ so that
# a net loaded by the wrong edge changes the delays.

namespace eval chain_test {
    variable library [walk::library [file join $::cases chain_cells.lib]]
}

proc chain_test::counts {choice} {
    lsort -integer [lmap side {built alternate} {llength [dict get $choice $side stages]}]
}

# The rows of both tables for each load, in the order chain::loads gives
# them.
proc chain_test::rows {loads} {
    variable library
    set saved $chain::loads
    set chain::loads $loads
    try {
        set text [chain::table $library]
    } finally {
        set chain::loads $saved
    }
    set rows {}
    foreach line [split [string trim $text] \n] {
        set first [string trim [lindex [split $line |] 1]]
        if {[regexp {^([0-9]+) fF$} $first -> load] || [regexp {^uxt_chain_([0-9]+)ff} $first -> load]} {
            dict lappend rows "$load fF" $line
        }
    }
    return $rows
}

# STAGE COUNT
# r steps from 1 to 2 where Y = S_o^2, at 3.51 a load of
# 0.002 * 12.3201 = 0.0246402 pF. The loads a millionth either side give
# N_o about 8e-7 below and above 2.

test count-step {r on either side of Y = S_o squared} -body {
    set step [expr {[chain::input $chain_test::library uxt_inv_1] * $chain::scaling ** 2}]
    set below [chain::choose $chain_test::library [expr {$step * (1.0 - 1e-6)}]]
    set past [chain::choose $chain_test::library [expr {$step * (1.0 + 1e-6)}]]
    list [dict get $below r] [chain_test::counts $below] [dict get $past r] [chain_test::counts $past]
} -result {1 {1 2} 2 {2 3}}

test count-least-load {a load no more than the input of uxt_inv_1 fails} -body {
    chain::counts $chain_test::library 0.002
} -returnCodes error -result {chain: a load of 2.0 fF is no more than the input of uxt_inv_1}

# N_o is below 1 here, and the chooser reports the r of one stage that it
# compares.
test count-just-past-least {a load just past the input of uxt_inv_1 compares one and two stages} -body {
    set choice [chain::choose $chain_test::library 0.002002]
    list [dict get $choice r] [chain_test::counts $choice]
} -result {1 {1 2}}

# STAGE SUMS
# In units of the 0.002 pF of uxt_inv_1, by hand, 0.0267 pF is 13.35
# units and nearest to 13 = 8 + 4 + 1. 0.07 pF is 35 units, which is
# 16 + 16 + 2 + 1 because each inverter below uxt_inv_16 is taken once
# at most.

test sum-hand {nearest sums of library inverters, worked by hand} -body {
    list [chain::stage_sum $chain_test::library 0.0267] [chain::stage_sum $chain_test::library 0.07]
} -result {{uxt_inv_8 uxt_inv_4 uxt_inv_1} {uxt_inv_16 uxt_inv_16 uxt_inv_2 uxt_inv_1}}

# 0.009 pF is 0.001 pF from uxt_inv_4 and from uxt_inv_4 + uxt_inv_1. The
# single cell wins although the pair has the larger cells first.

test sum-tie-fewer {a tie in distance goes to fewer cells} -body {
    chain::stage_sum $chain_test::library 0.009
} -result {uxt_inv_4}

test sum-tie-larger {a tie in distance and in cells goes to the larger cell} -body {
    chain::stage_sum $chain_test::library 0.003
} -result {uxt_inv_2}

# Every sum of the fixture's binary inputs can be written with each cell
# below uxt_inv_16 once, so the limit shows only with uxt_inv_16 moved to
# 0.036 pF. For 0.032 pF two uxt_inv_8 would be exact, but the sum must
# be uxt_inv_8 + uxt_inv_4 + uxt_inv_2 + uxt_inv_1 at 0.030, nearer than
# uxt_inv_16 at 0.036.

test sum-most-once {each inverter below uxt_inv_16 is taken at most once} -setup {
    set path [variant chain_cells.lib chain_wide_16.lib {
        "capacitance : 0.032000;" "capacitance : 0.036000;"
        "rise_capacitance : 0.035200;" "rise_capacitance : 0.039600;"
        "fall_capacitance : 0.028800;" "fall_capacitance : 0.032400;"}]
} -body {
    chain::stage_sum [walk::library $path] 0.032
} -cleanup {
    removeFile chain_wide_16.lib
} -result {uxt_inv_8 uxt_inv_4 uxt_inv_2 uxt_inv_1}

# CHOICE
# 20 fF by hand. Y = 0.020 / 0.002 = 10 and N_o = ln 10 / ln 3.51 =
# 2.302585 / 1.255616 = 1.833829, so r = 1 and the candidates have one
# and two stages. The chain's input slew is 0.06 ns.
#
# One stage, uxt_inv_1 into 0.020 pF:
#   rising input: 0.015 + 0.1 * 0.06 + 4 * 0.020 = 0.101
#   falling input: 0.020 + 0.2 * 0.06 + 8 * 0.020 = 0.192
#   mean 0.1465
#
# Two stages at S = sqrt 10 = 3.162278. The second stage's target is
# 0.0063246 pF, nearest to uxt_inv_2 + uxt_inv_1 at 0.006 (uxt_inv_4 is
# 0.00168 away). uxt_inv_2 takes 2/3 of the load and uxt_inv_1 a third,
# so both members have the load term 8 * 0.020 / 3 = 0.053333 rising and
# 4 * 0.020 / 3 = 0.026667 falling, and the shares weigh the 0.001 j
# terms to 0.000667.
#   rising input: uxt_inv_1 falls into the falling A of the stage,
#   0.0036 + 0.0018 = 0.0054:
#     0.015 + 0.006 + 4 * 0.0054 = 0.0426, slew 0.008 + 6 * 0.0054 = 0.0404
#   the stage rises into 0.020:
#     0.020 + 0.000667 + 0.2 * 0.0404 + 0.053333 = 0.08208
#   0.0426 + 0.08208 = 0.12468
#   falling input: uxt_inv_1 rises into 0.0044 + 0.0022 = 0.0066:
#     0.020 + 0.012 + 8 * 0.0066 = 0.0848, slew 0.010 + 10 * 0.0066 = 0.076
#   the stage falls into 0.020:
#     0.015 + 0.000667 + 0.1 * 0.076 + 0.026667 = 0.0499333
#   0.0848 + 0.0499333 = 0.1347333
#   mean 0.1297067
#
# One stage is 12.9 % slower than two, so two stages are built.

test choose-hand {20 fF, worked by hand: two stages beat one by more than 5 %} -body {
    set choice [chain::choose $chain_test::library 0.020]
    set built [dict get $choice built]
    set alternate [dict get $choice alternate]
    list [dict get $choice r] [near [dict get $choice ratio] 10.0] [near [dict get $choice optimum] 1.833829 1e-6] \
        [llength [dict get $built stages]] [dict get $built stages] [near [dict get $built scale] 3.162278 1e-6] \
        [near [dict get $built timing rise delay] 0.12468] \
        [near [dict get $built timing fall delay] 0.1347333333333] \
        [near [dict get $built mean] 0.1297066666667] \
        [llength [dict get $alternate stages]] \
        [near [dict get $alternate timing rise delay] 0.101] \
        [near [dict get $alternate timing fall delay] 0.192] \
        [near [dict get $alternate mean] 0.1465]
} -result {1 1 1 2 {uxt_inv_1 {uxt_inv_2 uxt_inv_1}} 1 1 1 1 1 1 1 1}

test pick-equal {candidates of equal mean go to fewer stages} -body {
    chain::pick {mean 0.2} {mean 0.2}
} -result fewer

test pick-just-under-tie {more stages faster by just under the tie go to fewer stages} -body {
    chain::pick {mean 0.2} [list mean [expr {0.2 - 0.9 * $chain::tie}]]
} -result fewer

test pick-just-over-tie {the faster is picked once the means differ by just over the tie} -body {
    list [chain::pick {mean 0.2} [list mean [expr {0.2 - 1.1 * $chain::tie}]]] \
        [chain::pick {mean 0.2} [list mean [expr {0.2 + 1.1 * $chain::tie}]]]
} -result {more fewer}

test pick-faster-fewer {fewer stages are picked when they are faster} -body {
    chain::pick {mean 0.20} {mean 0.25}
} -result fewer

test pick-faster-more {more stages are picked when they are faster} -body {
    chain::pick {mean 0.25} {mean 0.20}
} -result more

# At 100 fF three stages win and at 300 fF four, so rows that followed
# the order of the loads rather than the loads would show.

test choose-load-order {100 and 300 fF give the same chains in either order} -body {
    set up [chain_test::rows {100 300}]
    set down [chain_test::rows {300 100}]
    list [dict keys $up] [dict keys $down] \
        [expr {[dict get $up "100 fF"] eq [dict get $down "100 fF"]}] \
        [expr {[dict get $up "300 fF"] eq [dict get $down "300 fF"]}] \
        [lmap load {0.1 0.3} {llength [dict get [chain::choose $chain_test::library $load] built stages]}]
} -result {{{100 fF} {300 fF}} {{300 fF} {100 fF}} 1 1 {3 4}}

# THESIS
# gamma = 3.37 (ln 3.37 - 1) = 3.37 * 0.214913 = 0.724256, by hand.
#   Y = 100: N_o = 4.605170 / 1.214913 = 3.7905, r = 3,
#     3 (100^(1/3) + gamma) = 3 (4.641589 + 0.724256) = 16.0975,
#     4 (100^(1/4) + gamma) = 4 (3.162278 + 0.724256) = 15.5461, so 4 stages.
#   Y = 50: N_o = 3.912023 / 1.214913 = 3.2200, r = 3,
#     3 (3.684031 + 0.724256) = 13.2249,
#     4 (2.659148 + 0.724256) = 13.5336, so 3 stages.

test thesis-hand {the thesis's choice at Y of 100 and 50, worked by hand} -body {
    set many [chain::thesis_choice 100.0]
    set few [chain::thesis_choice 50.0]
    list [near [dict get $many gamma] 0.724256 1e-6] [near [dict get $many optimum] 3.7905 1e-4] \
        [dict get $many r] [dict get $many count] \
        [near [dict get $few optimum] 3.2200 1e-4] [dict get $few r] [dict get $few count]
} -result {1 1 3 4 1 3 3}

# DESCRIPTION
# 100 fF builds uxt_inv_1, uxt_inv_4 and uxt_inv_8 + uxt_inv_4 + uxt_inv_2,
# five cells; 300 fF builds four stages of 1, 2, 2 and 5 cells.

test describe-polarity {the output is Y for an odd count of stages and X for an even one} -body {
    set odd [chain::describe uxt_chain_100ff $chain_test::library]
    set even [chain::describe uxt_chain_300ff $chain_test::library]
    list [llength [dict get $odd stages]] [dict get $odd output] [dict get $odd nets] \
        [llength [dict get $even stages]] [dict get $even output] [dict get $even nets]
} -result {3 Y {A node_01 node_02 Y} 4 X {A node_01 node_02 node_03 X}}

# Tcl reads a leading zero as octal, so 0100 would be 64 fF.
test name-leading-zero {a chain name whose load starts with a zero is refused} -body {
    chain::parse_name uxt_chain_0100ff
} -returnCodes error -result {chain: uxt_chain_0100ff is not the name of a chain}

test name-alternate {the alternate of a load is read as such} -body {
    chain::parse_name uxt_chain_300ff_alternate
} -result {300 1}

test verilog-polarity {the model of an odd chain inverts and of an even chain buffers} -body {
    set odd [chain::verilog [chain::describe uxt_chain_100ff $chain_test::library]]
    set even [chain::verilog [chain::describe uxt_chain_300ff $chain_test::library]]
    list [regexp {module uxt_chain_100ff \(A, Y\);} $odd] [regexp {\n    assign Y = ~A;\n} $odd] \
        [regexp {module uxt_chain_300ff \(A, X\);} $even] [regexp {\n    assign X = A;\n} $even]
} -result {1 1 1 1}

# ring::ports reads each cell's port order from build/spice. The stub
# stands for those schematic netlists, with the order of
# build/spice/uxt_inv_1.spice, so the test needs no build.

test spice-instances {the netlist holds one instance for each cell of the stage sums} -setup {
    rename ::ring::ports ::ring::schematic_ports
    proc ::ring::ports {cell} {
        return {A VGND VNB VPB VPWR Y}
    }
} -body {
    set found {}
    foreach name {uxt_chain_100ff uxt_chain_300ff} {
        set description [chain::describe $name $chain_test::library]
        set lines [split [chain::spice $description] \n]
        set instances [lsearch -all -inline $lines X*]
        lappend found [lindex $lines 1] [llength $instances] \
            [llength [concat {*}[dict get $description stages]]] [lindex $instances 0]
    }
    set found
} -cleanup {
    rename ::ring::ports {}
    rename ::ring::schematic_ports ::ring::ports
} -result {{.subckt uxt_chain_100ff A Y VPWR VGND} 5 5 {Xstage_1_1 A VGND VGND VPWR VPWR node_01 uxt_inv_1}\
{.subckt uxt_chain_300ff A X VPWR VGND} 10 10 {Xstage_1_1 A VGND VGND VPWR VPWR node_01 uxt_inv_1}}

# LIBERTY

test liberty-missing {a missing Liberty fails} -body {
    chain::main [list table [file join $cases chain_no_such.lib]]
} -returnCodes error -match glob -result {liberty: cannot read *chain_no_such.lib}

test liberty-row-short {a table row one value short fails} -setup {
    set path [variant chain_cells.lib chain_row_short.lib [list {"0.027000, 0.227000"} {"0.027000"}]]
} -body {
    chain::choose [walk::library $path] 0.020
} -cleanup {
    removeFile chain_row_short.lib
} -returnCodes error -match glob -result {*cell_rise of uxt_inv_2 A to Y*has a row of 1 values for an index_2 of 2}

# uxt_inv_16 is in neither candidate at 20 fF, but every stage sum reads
# the input of each inverter.

test liberty-not-a-number {a capacitance that is not a number fails} -setup {
    set path [variant chain_cells.lib chain_not_a_number.lib [list {rise_capacitance : 0.035200;} {rise_capacitance : 0.0352x0;}]]
} -body {
    chain::choose [walk::library $path] 0.020
} -cleanup {
    removeFile chain_not_a_number.lib
} -returnCodes error -match glob -result {*rise_capacitance of uxt_inv_16 A holds '0.0352x0', which is not a number}

cleanupTests
