package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root structures chain_bench.tcl]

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

# FIGURES
# The walk's error is kept with its sign, from the edge where it is larger
# in size.

test worse-edge-fall {a fall error of -3.4 % outweighs a rise error of 1.2 %} -body {
    chain_bench::worse_edge {rise 1.2 fall -3.4}
} -result {fall -3.4}

test worse-edge-rise {a rise error of -3.4 % outweighs a fall error of 1.2 %} -body {
    chain_bench::worse_edge {rise -3.4 fall 1.2}
} -result {rise -3.4}

test worse-edge-equal {of two errors of equal size the rising edge's is kept} -body {
    list [chain_bench::worse_edge {rise 2.5 fall -2.5}] [chain_bench::worse_edge {rise -2.5 fall 2.5}]
} -result {{rise 2.5} {rise -2.5}}

# By hand, on mean delays in ps: a built chain of 270 against an
# alternate of 280 is faster, so 0; one of 290 is 10 / 280 = 3.5714 %
# slower; one of 280 is as fast, so 0.

test regret-faster {a built chain faster than its alternate has no regret} -body {
    chain_bench::regret 270.0 280.0
} -result 0.0

test regret-slower {a built chain slower than its alternate, worked by hand} -body {
    near [chain_bench::regret 290.0 280.0] 3.571428571428571
} -result 1

test regret-equal {a built chain as fast as its alternate has no regret} -body {
    chain_bench::regret 280.0 280.0
} -result 0.0

test regret-no-alternate {an alternate delay that is not positive fails} -body {
    chain_bench::regret 280.0 0.0
} -returnCodes error -match glob -result {*alternate's mean delay 0.0 is not a delay}

# WIRING
# A chain of uxt_inv_1 into uxt_inv_2 and uxt_inv_1 in parallel, driving
# X. chain_bench_extracted holds cut-down cell extractions. By hand, in
# fF, the cells' own nodes are
#   uxt_inv_1 A: 0.1 + 0.2 + 0.05 (to Y) = 0.35
#   uxt_inv_1 Y: 0.05 (to A) + 0.3 + 0.4 = 0.75, the 0.06 between two
#                pieces of Y left out
#   uxt_inv_2 A: 0.3 + 0.4 + 0.1 (to Y) = 0.8
#   uxt_inv_2 Y: 0.1 (to A) + 0.6 + 0.7 = 1.4
# chain_bench_flat.spice holds those again under the chain's names, and
# wiring of
#   A: C18 0.15 to VGND
#   node_01: C19 0.25 to VGND, C20 0.1 to X
#   X: C20 0.1, C21 0.5, C22 0.2, with C23 0.09 between two pieces of X
#      left out
# node_01 totals 0.75 + 0.35 + 0.8 + 0.35 = 2.25 less the driver's Y and
# both receivers' A, 1.9, so 0.35 fF of wiring. X totals 1.4 + 0.75 +
# 0.8 = 2.95 less both drivers' Y, 2.15, so 0.8 fF. A taken with one
# driver only would leave 1.55 or 2.2 fF on X.

namespace eval chain_bench_test {
    variable chain {name uxt_chain_test load_ff 10 nets {A node_01 X} output X
        stages {{uxt_inv_1} {uxt_inv_2 uxt_inv_1}}
        elements {{stage_1_1 uxt_inv_1 A Y A node_01}
                  {stage_2_1 uxt_inv_2 A Y node_01 X}
                  {stage_2_2 uxt_inv_1 A Y node_01 X}}}
    variable extracted [file join $::cases chain_bench_extracted]
}

proc chain_bench_test::wiring {path {extracted ""}} {
    variable chain
    if {$extracted eq ""} {
        set extracted $chain_bench_test::extracted
    }
    set wiring [chain_bench::wiring $chain [walk::read_netlist $path] $path $extracted]
    dict map {net picofarads} $wiring {format %.4f [expr {$picofarads * 1e3}]}
}

test nets-parallel {a net after a stage of two inverters has both as drivers} -body {
    chain_bench::nets $chain_bench_test::chain
} -result {A {drivers {} receivers {{uxt_inv_1 A}}} node_01 {drivers {{uxt_inv_1 Y}} receivers {{uxt_inv_2 A} {uxt_inv_1 A}}} X {drivers {{uxt_inv_2 Y} {uxt_inv_1 Y}} receivers {}}}

test wiring-flat {each net's wiring with parallel drivers, worked by hand} -body {
    chain_bench_test::wiring [file join $cases chain_bench_flat.spice]
} -result {A 0.1500 node_01 0.3500 X 0.8000}

test wiring-stand-in {cell instances with their own extractions carry no wiring} -body {
    chain_bench_test::wiring [file join $cases chain_bench_stand_in.spice]
} -result {A 0.0000 node_01 0.0000 X 0.0000}

# With C21 and C22 gone X holds 0.1 fF of wiring. C10 cut from 0.7 to
# 0.591 fF leaves X 0.009 fF below zero, inside the 0.01 fF taken as zero;
# at 0.589 fF it is 0.011 fF below and fails.

test wiring-just-below-zero {a net 0.009 fF below zero is taken as zero} -setup {
    set path [variant chain_bench_flat.spice chain_bench_within.spice {
        "C10 X__stage_2_1_t1 VGND 7e-16" "C10 X__stage_2_1_t1 VGND 5.91e-16"
        "C21 X VGND 5e-16\n" "" "C22 X VPWR 2e-16\n" ""}]
} -body {
    chain_bench_test::wiring $path
} -cleanup {
    removeFile chain_bench_within.spice
} -result {A 0.1500 node_01 0.3500 X 0.0000}

test wiring-negative {a net 0.011 fF below zero fails} -setup {
    set path [variant chain_bench_flat.spice chain_bench_negative.spice {
        "C10 X__stage_2_1_t1 VGND 7e-16" "C10 X__stage_2_1_t1 VGND 5.89e-16"
        "C21 X VGND 5e-16\n" "" "C22 X VPWR 2e-16\n" ""}]
} -body {
    chain_bench_test::wiring $path
} -cleanup {
    removeFile chain_bench_negative.spice
} -returnCodes error -match glob -result {walk: net X of uxt_chain_test comes out at -0.0110 fF of wiring in *}

test wiring-other-subcircuit {a netlist without the chain fails} -body {
    chain_bench_test::wiring [file join $chain_bench_test::extracted uxt_inv_1.spice]
} -returnCodes error -match glob -result {walk: * holds no subcircuit uxt_chain_test}

test wiring-net-absent {a chain net with no capacitance fails} -setup {
    set path [variant chain_bench_flat.spice chain_bench_renamed.spice {
        "C18 A VGND" "C18 B VGND" "C0 A__stage_1_1_t0" "C0 B__stage_1_1_t0"
        "C1 A__stage_1_1_t1" "C1 B__stage_1_1_t1" "C2 A__stage_1_1_t0" "C2 B__stage_1_1_t0"}]
} -body {
    chain_bench_test::wiring $path
} -cleanup {
    removeFile chain_bench_renamed.spice
} -returnCodes error -match glob -result {walk: * has no capacitance on net A of uxt_chain_test}

test wiring-cell-undefined {a hierarchical netlist without a cell's subcircuit fails} -setup {
    set path [variant chain_bench_stand_in.spice chain_bench_no_inv_2.spice [list ".subckt uxt_inv_2 A" ".subckt uxt_inv_3 A"]]
} -body {
    chain_bench_test::wiring $path
} -cleanup {
    removeFile chain_bench_no_inv_2.spice
} -returnCodes error -match glob -result {walk: * places uxt_inv_2 in uxt_chain_test but does not define it}

test wiring-cell-extraction-missing {a missing cell extraction fails} -body {
    chain_bench_test::wiring [file join $cases chain_bench_flat.spice] [file join $cases chain_bench_no_such]
} -returnCodes error -match glob -result {walk: cannot read netlist *chain_bench_no_such*uxt_inv_1.spice}

test wiring-real-stand-in {the stand-in of uxt_chain_1000ff carries no wiring on any of its six nets} -body {
    set description [chain::describe uxt_chain_1000ff]
    set wiring [chain_bench::wiring $description [walk::netlist [chain_bench::stand_in uxt_chain_1000ff] stand-in] \
        stand-in $chain_bench::extracted]
    list [dict keys $wiring] [lsort -unique [lmap {net picofarads} $wiring {expr {abs($picofarads) < 1e-12}}]]
} -result {{A node_01 node_02 node_03 node_04 Y} 1}

test stand-in-extraction-missing {a stand-in without a cell's extraction fails} -body {
    chain_bench::stand_in uxt_chain_100ff [file join $cases chain_bench_no_such]
} -returnCodes error -match glob -result {walk: cannot read netlist *chain_bench_no_such*uxt_inv_1.spice}

# DEVICES
# By hand, the flat case holds the pfet fingers 0.98, 2 x 0.98 and 0.98,
# four of 3.92 um, and the nfet fingers 0.645, 2 x 0.645 and 0.645, four
# of 2.58 um. uxt_inv_1 twice and uxt_inv_2 once hold the same.

test devices-match {a chain's extraction holds its cells' fingers and widths} -body {
    chain_bench::check_devices $chain_bench_test::chain [file join $cases chain_bench_flat.spice] \
        $chain_bench_test::extracted
} -result {}

test devices-finger-missing {an extraction one nfet finger short fails} -setup {
    set path [variant chain_bench_flat.spice chain_bench_short.spice {
        "sky130_fd_pr__nfet_01v8 w=0.645 l=0.15 m=2" "sky130_fd_pr__nfet_01v8 w=0.645 l=0.15"
    }]
} -body {
    chain_bench::check_devices $chain_bench_test::chain $path $chain_bench_test::extracted
} -returnCodes error -match glob -result {chain_bench: * holds 3 of sky130_fd_pr__nfet_01v8 count where the cells of uxt_chain_test hold 4}

test devices-wider {an extraction with one pfet 0.1 um wider fails} -setup {
    set path [variant chain_bench_flat.spice chain_bench_wider.spice {
        "Xstage_1_1_0 node_01__stage_1_1_t0 A__stage_1_1_t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98"
        "Xstage_1_1_0 node_01__stage_1_1_t0 A__stage_1_1_t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08"
    }]
} -body {
    chain_bench::check_devices $chain_bench_test::chain $path $chain_bench_test::extracted
} -returnCodes error -match glob -result {chain_bench: * holds 4.02 of sky130_fd_pr__pfet_01v8_hvt width where the cells of uxt_chain_test hold 3.92}

test devices-other-chain {a netlist of another chain holds none of this one's devices} -body {
    chain_bench::check_devices [dict replace $chain_bench_test::chain name uxt_chain_other] \
        [file join $cases chain_bench_flat.spice] $chain_bench_test::extracted
} -returnCodes error -match glob -result {chain_bench: * holds no kit device in uxt_chain_other}

test devices-width-garbled {a width that is not a number fails} -setup {
    set path [variant chain_bench_flat.spice chain_bench_garbled_width.spice {
        "Xstage_2_2_1 X__stage_2_2_t1 node_01__stage_2_2_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.645"
        "Xstage_2_2_1 X__stage_2_2_t1 node_01__stage_2_2_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.6x5"
    }]
} -body {
    chain_bench::check_devices $chain_bench_test::chain $path $chain_bench_test::extracted
} -returnCodes error -match glob -result {*is not a number}

# THE WALK
# The wiring of each net after a stage goes to chain::timing in stage
# order, and the input net's does not.

test predict-order {1 fF on node_01 alone is walked as the first stage's wiring} -body {
    set library [walk::library $chain::liberty]
    set description [chain::describe uxt_chain_100ff $library]
    set stages [dict get $description stages]
    set walked [chain_bench::predict $description $library {A 0.5 node_01 0.001 node_02 0.0 Y 0.0}]
    set expected [chain::timing $library $stages 0.1 {0.001 0.0 0.0}]
    set bare [chain::timing $library $stages 0.1]
    list [near [dict get $walked rise delay] [dict get $expected rise delay]] \
        [near [dict get $walked fall delay] [dict get $expected fall delay]] \
        [expr {[dict get $walked mean] > [dict get $bare mean]}]
} -result {1 1 1}

# MEASUREMENT
# chain_bench_wave_whole.txt is an inverting chain at 1.8 V in the plan
# of a 0.1 ns ramp: A rises from 0.2 to 0.3 ns and falls from 2.7 to
# 2.8 ns, and the run ends at 5.2 ns. A crosses 0.9 V at 0.25 and
# 2.75 ns; the output falls through it at 0.5 ns and rises through it at
# 3.1 ns, so the delays are 0.25 and 0.35 ns.

namespace eval chain_bench_test {
    variable vdd 1.8
    variable plan [chain_bench::plan 0.1 10]
}

# Rows of {time in ns, A, output}, the levels as shares of vdd.
proc chain_bench_test::delays {rows inverting} {
    variable vdd
    variable plan
    set times {}
    set input {}
    set output {}
    foreach row $rows {
        lassign $row time a out
        lappend times [expr {$time * 1e-9}]
        lappend input [expr {$a * $vdd}]
        lappend output [expr {$out * $vdd}]
    }
    chain_bench::delays $times $input $output $vdd $plan $inverting
}

namespace eval chain_bench_test {
    variable buffering {{0 0 0} {0.2 0 0} {0.3 1 0} {0.4 1 0} {0.6 1 1} {2.7 1 1}
        {2.8 0 1} {3.0 0 1} {3.2 0 0} {5.2 0 0}}
}

test plan-times {A rises after 0.2 ns, falls 2.5 ns later, and the run ends 2.5 ns after that} -body {
    set plan [chain_bench::plan 0.1 10]
    lmap name {ramp rise fall end step} {near [dict get $plan $name] [dict get {ramp 1e-10 rise 2e-10 fall 2.7e-09 end 5.2e-09 step 1e-11} $name]}
} -result {1 1 1 1 1}

test delays-whole {the delays of an inverting chain's wave, worked by hand} -body {
    set plan $chain_bench_test::plan
    set wave [chain_bench::wave [file join $cases chain_bench_wave_whole.txt] [dict get $plan end] [dict get $plan step]]
    set delays [chain_bench::delays [dict get $wave time] [dict get $wave v(in)] [dict get $wave v(out)] 1.8 $plan 1]
    list [near [dict get $delays rise] 0.25e-9] [near [dict get $delays fall] 0.35e-9]
} -result {1 1}

test delays-buffering {a chain of an even count follows A, worked by hand} -body {
    set delays [chain_bench_test::delays $chain_bench_test::buffering 0]
    list [near [dict get $delays rise] 0.25e-9] [near [dict get $delays fall] 0.35e-9]
} -result {1 1}

test delays-wrong-sense {a wave that follows A fails as an inverting chain's} -body {
    chain_bench_test::delays $chain_bench_test::buffering 1
} -returnCodes error -result {chain_bench: the output is at 0.0000 V when A rises, not at its rail of 1.8 V}

test delays-glitch {an output that crosses half of vdd three times after A rises fails} -body {
    set rows [lreplace $chain_bench_test::buffering 4 4 {0.5 1 1} {0.6 1 0} {0.7 1 1}]
    chain_bench_test::delays $rows 0
} -returnCodes error -result {chain_bench: after A's rise the output crosses half of vdd 3 times, not once on a rise}

test delays-never-moves {an output that never moves fails} -body {
    set rows [lmap row $chain_bench_test::buffering {lreplace $row 2 2 0}]
    chain_bench_test::delays $rows 0
} -returnCodes error -result {chain_bench: after A's rise the output crosses half of vdd 0 times, not once on a rise}

# The output rises through half of vdd at 2.6 ns, a delay of 2.35 ns, and
# has come to 0.995 of vdd when A begins to fall at 2.7 ns: 0.5 % of vdd
# from its rail, inside the 1 % that counts as settled. At 0.985 it is
# 1.5 % away and fails.

test delays-settled-edge {an output 0.5 % from its rail when A falls has settled, one 1.5 % away has not} -body {
    set results {}
    foreach level {0.995 0.985} {
        set rows [lreplace $chain_bench_test::buffering 4 5 {2.5 1 0} {2.6 1 0.5} [list 2.7 1 $level]]
        if {[catch {chain_bench_test::delays $rows 0} result]} {
            lappend results $result
        } else {
            lappend results [format %.3f [expr {[dict get $result rise] * 1e9}]]
        }
    }
    set results
} -result {2.350 {chain_bench: the output is at 1.7730 V when A falls, not at its rail of 1.8 V}}

test delays-unsettled-end {an output still moving at the end of the run fails} -body {
    set rows [lreplace $chain_bench_test::buffering end end {5.2 0 0.3}]
    chain_bench_test::delays $rows 0
} -returnCodes error -result {chain_bench: the output is at 0.5400 V at the end of the run, not at its rail of 0 V}

test delays-no-input-edge {a run in which A never falls fails} -body {
    set rows [lmap row $chain_bench_test::buffering {lreplace $row 1 1 [expr {[lindex $row 0] >= 0.3 ? 1 : 0}]}]
    chain_bench_test::delays $rows 0
} -returnCodes error -match glob -result {chain_bench: A does not fall once through half of vdd between *}

# READING NGSPICE OUTPUT

test wave-garbled {a garbled ngspice output fails} -body {
    chain_bench::wave [file join $cases chain_bench_wave_garbled.txt] 5.2e-9 1e-11
} -returnCodes error -match glob -result {*row 8 is not 3 numbers*}

test wave-short {an ngspice output that stops before the end of the run fails} -body {
    chain_bench::wave [file join $cases chain_bench_wave_short.txt] 5.2e-9 1e-11
} -returnCodes error -match glob -result {*ends at 3e-9 s, short of the run's 5.2e-9 s}

test wave-missing {a missing ngspice output fails} -body {
    chain_bench::wave [file join $cases chain_bench_no_such_wave.txt] 5.2e-9 1e-11
} -returnCodes error -match glob -result {*no ngspice output*}

test wave-other-nodes {an ngspice output of other vectors fails} -setup {
    set path [variant chain_bench_wave_whole.txt chain_bench_wave_renamed.txt {v(out) v(y)}]
} -body {
    chain_bench::wave $path 5.2e-9 1e-11
} -cleanup {
    removeFile chain_bench_wave_renamed.txt
} -returnCodes error -match glob -result {*header*is not*}

# HALVING
# Each run is {step_ps {four delays in ps}}. The step is fixed at the
# coarser run of the first pair in which every delay moves by less than
# 0.2 %.

test halve-just-past {one delay of four moving 0.21 % goes on halving, whichever way it moves} -body {
    list [chain_bench::halved_step {{10 {300 400 1002.1 500}} {5 {300 400 1000.0 500}}}] \
        [chain_bench::halved_step {{10 {300 400 997.9 500}} {5 {300 400 1000.0 500}}}]
} -result {{} {}}

test halve-just-within {four delays moving 0.19 % or less fix the coarser step, whichever way they move} -body {
    list [chain_bench::halved_step {{10 {300 400 1001.9 500}} {5 {300 400 1000.0 500}}}] \
        [chain_bench::halved_step {{10 {300 400 998.1 500}} {5 {300 400 1000.0 500}}}]
} -result {10 10}

test halve-later-pair {the first pair that agrees fixes its coarser step} -body {
    chain_bench::halved_step {{20 {300 400 1010 500}} {10 {300 400 1003 500}} {5 {300 400 1001 500}} {2.5 {300 400 1000.9 500}}}
} -result 10

# SETTINGS AND DECK

test ramp-from-slew {a 0.06 ns slew between the 20 and 80 % thresholds is a 0.1 ns ramp} -body {
    near [chain_bench::ramp [walk::library $chain::liberty] 0.06] 0.1
} -result 1

test ramp-thresholds-missing {a Liberty without slew thresholds fails} -body {
    chain_bench::ramp [walk::library [file join $cases walk_cells.lib]] 0.06
} -returnCodes error -match glob -result {chain_bench: *walk_cells.lib has no slew_lower_threshold_pct_rise}

test built-name {the bench takes a built chain and refuses an alternate or a ring} -body {
    list [chain_bench::built_name uxt_chain_300ff] \
        [catch {chain_bench::built_name uxt_chain_300ff_alternate} first] $first \
        [catch {chain_bench::built_name uxt_ring_inv_1} second] $second
} -result {300 1 {chain_bench: uxt_chain_300ff_alternate is an alternate; the bench takes the built chain and runs its alternate beside it} 1 {chain: uxt_ring_inv_1 is not the name of a chain}}

test step-missing {a load or a corner with no fixed step is refused} -body {
    list [catch {chain_bench::step 200 tt_025C_1v80} first] $first \
        [catch {chain_bench::step 100 ff_n40C_1v95} second] $second
} -match glob -result {1 {*no step is fixed for the 200 fF chains at tt_025C_1v80*} 1 {*no step is fixed for the 100 fF chains at ff_n40C_1v95*}}

test connections-by-name {the chain's ports are connected by name in any order} -body {
    list [chain_bench::connections {VGND Y A VPWR} Y] [chain_bench::connections {A VGND VNB VPB VPWR X} X]
} -result {{0 out in VPWR} {in 0 0 VPWR VPWR out}}

test connections-unknown {a port the bench cannot connect, or a missing output, fails} -body {
    list [catch {chain_bench::connections {A Y VPWR VGND EN} Y} first] $first \
        [catch {chain_bench::connections {A Y VPWR VGND} X} second] $second
} -result {1 {chain_bench: the chain has a port EN that the bench cannot connect} 1 {chain_bench: the chain has a port Y that the bench cannot connect}}

test connections-output-missing {a chain netlist without its output port fails} -body {
    chain_bench::connections {A VPWR VGND} Y
} -returnCodes error -result {chain_bench: the chain has no port Y}

test deck-lines {the deck ramps A, loads the output with the stated load and fixes the step} -body {
    set settings [dict create corner ss_100C_1v60 vdd 1.6 header /header.spice]
    set description {name uxt_chain_300ff load_ff 300 output X}
    set deck [chain_bench::deck $description {A X VPWR VGND} /chain.spice $settings [chain_bench::plan 0.1 10]]
    set wanted {
        {.include /header.spice}
        {.include /chain.spice}
        {Vsupply VPWR 0 1.6}
        {Vin in 0 pwl(0 0 2e-10 0 3e-10 1.6 2.7e-09 1.6 2.8e-09 0)}
        {Xchain in out VPWR 0 uxt_chain_300ff}
        {Cload out 0 300f}
        {.options klu}
        {tran 1e-11 5.2e-09 0 1e-11}
        {set num_threads=1}
        {wrdata wave.txt v(in) v(out)}
    }
    lmap line $wanted {expr {$line in [split $deck \n]}}
} -result {1 1 1 1 1 1 1 1 1 1}

# MISSING NETLISTS

test alternate-missing {a missing alternate extraction fails before any run} -setup {
    set saved $chain_bench::extracted
    set chain_bench::extracted [file join $cases chain_bench_extracted]
} -body {
    chain_bench::alternate_netlist uxt_chain_100ff ""
} -cleanup {
    set chain_bench::extracted $saved
} -returnCodes error -match glob -result {chain_bench: no extracted netlist *chain_bench_extracted/uxt_chain_100ff_alternate.spice; run signoff extract signoff/uxtaper.toml uxt_chain_100ff_alternate first}

test alternate-given {an alternate netlist given by path is taken} -body {
    file tail [chain_bench::alternate_netlist uxt_chain_100ff [file join $cases chain_bench_flat.spice]]
} -result chain_bench_flat.spice

test alternate-missing-bench {the bench with a missing alternate fails and runs nothing} -setup {
    set saved [array get env SIGNOFF_*]
    set folder [makeDirectory chain_bench_run]
    foreach {name value} [list SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_DIR $folder] {
        set env($name) $value
    }
    set env(SIGNOFF_HEADER) [file join $cases chain_bench_wave_whole.txt]
    set env(SIGNOFF_NETLIST) [file join $cases chain_bench_flat.spice]
} -body {
    list [catch {chain_bench::main [list -alternate [file join $cases chain_bench_no_such.spice] uxt_chain_100ff]} message] \
        $message [glob -nocomplain -directory $folder *]
} -cleanup {
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    removeDirectory chain_bench_run
} -match glob -result {1 {chain_bench: no extracted netlist *chain_bench_no_such.spice; run signoff extract *} {}}

test built-missing-bench {the bench with a missing built netlist fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach {name value} {SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_DIR /tmp} {
        set env($name) $value
    }
    set env(SIGNOFF_HEADER) [file join $cases chain_bench_wave_whole.txt]
    set env(SIGNOFF_NETLIST) [file join $cases chain_bench_no_such.spice]
} -body {
    chain_bench::main [list -alternate [file join $cases chain_bench_flat.spice] uxt_chain_100ff]
} -cleanup {
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
} -returnCodes error -match glob -result {bench: no netlist *chain_bench_no_such.spice}

test usage {the command line refuses -from without -halve and a missing chain} -body {
    list [catch {chain_bench::main {-from 5 uxt_chain_100ff}} first] [string match usage:* $first] \
        [catch {chain_bench::main {-halve}} second] [string match usage:* $second]
} -result {1 1 1 1}

cleanupTests
