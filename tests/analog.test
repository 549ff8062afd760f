package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root block analog.tcl]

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

namespace eval analog_test {
    variable vdd 1.8
    variable ring_names {time v(en) v(out) v(xbank.ring_inv_1_node_00) v(xbank.ring_inv_1_node_01)}
    variable idle {ring_inv_1_node_00 1 ring_inv_1_node_01 0}
}

proc analog_test::ring {path} {
    variable ring_names
    variable idle
    variable vdd
    set wave [measure::read $path $ring_names]
    set nodes [dict create \
        ring_inv_1_node_00 [dict get $wave v(xbank.ring_inv_1_node_00)] \
        ring_inv_1_node_01 [dict get $wave v(xbank.ring_inv_1_node_01)]]
    analog::ring_figures [dict get $wave time] [dict get $wave v(en)] [dict get $wave v(out)] $nodes $idle $vdd
}

proc analog_test::idle {path} {
    variable vdd
    set wave [measure::read $path {time v(en) v(out)}]
    analog::idle_figures [dict get $wave time] [dict get $wave v(en)] [dict get $wave v(out)] $vdd
}

# RUNNING RING
# analog_wave_ring.txt, by hand: EN ramps from 0.5 to 0.52 ns and crosses
# half of vdd at 0.51 ns. node_00 idles at 1 and node_01 at 0 until then.
# OUT idles at 1 and its edges take 0.1 ns: falls at 0.8, 3.8, 6.8 and
# 9.8 ns, rises at 2.4, 5.4 and 8.4 ns, every one from rail to rail. The
# first full-swing edge is the fall at 0.8 ns, so the start is 0.29 ns.
# The falls at 0.8 and 6.8 ns give (6.8 - 0.8) / 2 = 3 ns, the high times
# from 2.4 and 5.4 ns 1.4 ns, and OUT lies at 1.8 V halfway through each
# high time and at 0 halfway through each low time, a swing of 100 %. The
# start is 0.29 / 3 = 0.0966667.

test ring-figures {period, high time, swing and start of a running ring, worked by hand} -body {
    set figures [analog_test::ring [file join $cases analog_wave_ring.txt]]
    list [near [dict get $figures period] 3e-9] [near [dict get $figures high] 1.4e-9] \
        [near [dict get $figures swing_pct] 100.0] [near [dict get $figures start_periods] 0.0966666666667]
} -result {1 1 1 1}

# With the first low time held at 0.5 V the fall at 0.8 ns is a runt, and
# the first full-swing edge is the fall at 3.8 ns. The falls at 3.8 and
# 9.8 ns give 3 ns, and the start is (3.8 - 0.51) / 3 = 1.0966667.

test ring-runt-start {a first fall that misses the lower rail does not start the count} -setup {
    set path [variant analog_wave_ring.txt analog_runt.txt [list \
        " 8.50000000e-10  1.80000000e+00  0.00000000e+00" " 8.50000000e-10  1.80000000e+00  5.00000000e-01" \
        " 2.35000000e-09  1.80000000e+00  0.00000000e+00" " 2.35000000e-09  1.80000000e+00  5.00000000e-01"]]
} -body {
    set figures [analog_test::ring $path]
    list [near [dict get $figures period] 3e-9] [near [dict get $figures high] 1.4e-9] \
        [near [dict get $figures start_periods] 1.0966666666667]
} -cleanup {
    removeFile analog_runt.txt
} -result {1 1 1}

# The low time from 3.85 to 5.35 ns held at 0.3 V, above the lower band
# of 0.18 V. The fall then crosses half of vdd at 3.75 + 0.1 x 0.9 / 1.5
# = 3.81 ns.

test ring-half-swing {a fall that stops short of the lower rail fails} -setup {
    set path [variant analog_wave_ring.txt analog_half_swing.txt [list \
        " 3.85000000e-09  1.80000000e+00  0.00000000e+00" " 3.85000000e-09  1.80000000e+00  3.00000000e-01" \
        " 5.35000000e-09  1.80000000e+00  0.00000000e+00" " 5.35000000e-09  1.80000000e+00  3.00000000e-01"]]
} -body {
    analog_test::ring $path
} -cleanup {
    removeFile analog_half_swing.txt
} -returnCodes error -result {analog: OUT's fall at 3.81 ns does not reach the far rail}

test ring-too-few {a run that ends after the fourth crossing cannot time two periods} -setup {
    set rows {}
    set handle [open [file join $cases analog_wave_ring.txt]]
    foreach line [split [string trim [read $handle] \n] \n] {
        if {[llength $rows] < 15} {
            lappend rows $line
        }
    }
    close $handle
    set path [makeFile [join $rows \n] analog_ring_cut.txt]
} -body {
    analog_test::ring $path
} -cleanup {
    removeFile analog_ring_cut.txt
} -returnCodes error -result {analog: OUT crosses half of vdd 4 times from its first full-swing edge on, and two periods need 5}

# node_01 at 0.9 V at 0.5 ns and at 0 at 0.52 ns lies at 0.45 V when EN
# crosses half of vdd at 0.51 ns.

test ring-unsettled {a ring node away from its idle level when EN rises fails} -setup {
    set path [variant analog_wave_ring.txt analog_unsettled.txt [list \
        " 5.00000000e-10  0.00000000e+00  1.80000000e+00  1.80000000e+00  0.00000000e+00" \
        " 5.00000000e-10  0.00000000e+00  1.80000000e+00  1.80000000e+00  9.00000000e-01"]]
} -body {
    analog_test::ring $path
} -cleanup {
    removeFile analog_unsettled.txt
} -returnCodes error -result {analog: ring_inv_1_node_01 is at 0.450 V when EN rises, not at its idle 0 V}

test ring-out-low-before {OUT away from 1 with EN low fails} -setup {
    set path [variant analog_wave_ring.txt analog_out_low.txt [list \
        "node_01)\n 0.00000000e+00  0.00000000e+00  1.80000000e+00" "node_01)\n 0.00000000e+00  0.00000000e+00  1.50000000e+00"]]
} -body {
    analog_test::ring $path
} -cleanup {
    removeFile analog_out_low.txt
} -returnCodes error -result {analog: OUT moves between 1.500 and 1.800 V before EN rises, and must hold 1}

# RUN OUTPUT

test wave-whole {a waveform that reaches the end of the run is read} -body {
    set wave [analog::wave [file join $cases analog_wave_ring.txt] $analog_test::ring_names 10.5e-9 5e-12]
    list [llength [dict get $wave time]] [lindex [dict get $wave v(out)] 7]
} -result {21 0.0}

test wave-short {a waveform cut short of the run fails} -setup {
    set path [variant analog_wave_ring.txt analog_wave_short.txt [list \
        " 1.05000000e-08  1.80000000e+00  0.00000000e+00  0.00000000e+00  1.80000000e+00 \n" ""]]
} -body {
    analog::wave $path $analog_test::ring_names 10.5e-9 5e-12
} -cleanup {
    removeFile analog_wave_short.txt
} -returnCodes error -match glob -result {analog: *analog_wave_short.txt ends at 9.85 ns, short of the run's 10.5 ns}

test wave-garbled {a value that is not a number fails} -setup {
    set path [variant analog_wave_ring.txt analog_wave_garbled.txt [list \
        " 6.85000000e-09  1.80000000e+00  0.00000000e+00" " 6.85000000e-09  1.80000000e+00  0.0000x000e+00"]]
} -body {
    analog::wave $path $analog_test::ring_names 10.5e-9 5e-12
} -cleanup {
    removeFile analog_wave_garbled.txt
} -returnCodes error -match glob -result {measure: *analog_wave_garbled.txt: row 16 is not 5 numbers*}

test wave-other-vectors {a waveform of other vectors fails} -body {
    analog::wave [file join $cases analog_wave_ring.txt] {time v(en) v(out)} 10.5e-9 5e-12
} -returnCodes error -match glob -result {measure: *header*is not 'time v(en) v(out)'}

test log-error {an ngspice log that reports an error fails} -setup {
    set folder [makeDirectory analog_log_error]
    makeFile "Circuit: uxt_bank\nError: no such vector v(xbank.ring_inv_1_node_31)\n" deck.log $folder
} -body {
    analog::outcome [dict create folder $folder address 0]
} -cleanup {
    removeDirectory analog_log_error
} -returnCodes error -match glob -result {bench: ngspice reports 'Error: no such vector*' in *deck.log}

# NO RING
# analog_wave_idle.txt holds OUT at 1.8 V through a run of 4 ns, EN rising
# at 0.51 ns.

test idle-holds {OUT that holds 1 after EN rises passes} -body {
    set figures [analog_test::idle [file join $cases analog_wave_idle.txt]]
    list [dict get $figures least] [dict get $figures greatest] [near [dict get $figures watched] 3.49e-9]
} -result {1.8 1.8 1}

test idle-moves {OUT that dips to 1.5 V with no ring selected fails} -setup {
    set path [variant analog_wave_idle.txt analog_idle_moves.txt [list \
        " 2.00000000e-09  1.80000000e+00  1.80000000e+00" " 2.00000000e-09  1.80000000e+00  1.50000000e+00"]]
} -body {
    analog_test::idle $path
} -cleanup {
    removeFile analog_idle_moves.txt
} -returnCodes error -result {analog: OUT moves between 1.500 and 1.800 V after EN rises, with no ring selected}

test idle-no-enable {a run in which EN never rises fails} -setup {
    set path [variant analog_wave_idle.txt analog_idle_no_enable.txt [list \
        " 5.20000000e-10  1.80000000e+00" " 5.20000000e-10  0.00000000e+00" \
        " 1.00000000e-09  1.80000000e+00" " 1.00000000e-09  0.00000000e+00" \
        " 2.00000000e-09  1.80000000e+00" " 2.00000000e-09  0.00000000e+00" \
        " 3.00000000e-09  1.80000000e+00" " 3.00000000e-09  0.00000000e+00" \
        " 4.00000000e-09  1.80000000e+00" " 4.00000000e-09  0.00000000e+00"]]
} -body {
    analog_test::idle $path
} -cleanup {
    removeFile analog_idle_no_enable.txt
} -returnCodes error -result {analog: EN never rises}

# LIMIT
# By hand against an ngspice period of 3000 ps: a walk of 3149.9 ps is
# 4.9967 % over, 3150.3 ps 5.01 %; 2850.1 ps is 4.9967 % under, 2849.7 ps
# 5.01 %.

test limit-inside {walks just inside 5 % on either side pass} -body {
    list [format %.4f [analog::judge_period uxt_ring_inv_1 3000.0 3149.9 {-5 5}]] \
        [format %.4f [analog::judge_period uxt_ring_inv_1 3000.0 2850.1 {-5 5}]]
} -result {4.9967 -4.9967}

test limit-over {a walk just past 5 % over fails} -body {
    analog::judge_period uxt_ring_inv_1 3000.0 3150.3 {-5 5}
} -returnCodes error -result {analog: uxt_ring_inv_1 runs at 3000.0 ps in ngspice, and the walk on the bank's wiring gives 3150.3 ps, +5.01 %, past -5 to 5 %}

test limit-under {a walk just past 5 % under fails} -body {
    analog::judge_period uxt_ring_inv_1 3000.0 2849.7 {-5 5}
} -returnCodes error -result {analog: uxt_ring_inv_1 runs at 3000.0 ps in ngspice, and the walk on the bank's wiring gives 2849.7 ps, -5.01 %, past -5 to 5 %}

test limit-row {the ring's period row of the locked limits gives the bounds} -body {
    analog::limits [file join $root signoff uxtaper.limits.toml] uxt_ring_buf_4
} -result {-5 5}

test limit-no-row {a ring with no period row fails} -body {
    analog::limits [file join $root signoff uxtaper.limits.toml] uxt_ring_inv_32
} -returnCodes error -match glob -result {analog: *uxtaper.limits.toml has no row ring_inv_32_period}

test limit-no-max {a period row without its max fails} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"ring_inv_1_period\"\nmin = -5\nunit = \"%\"\n" analog_limits.toml]
} -body {
    analog::limits $path uxt_ring_inv_1
} -cleanup {
    removeFile analog_limits.toml
} -returnCodes error -match glob -result {analog: *analog_limits.toml gives ring_inv_1_period no max}

# WIRING
# analog_bank_flat.spice is the walk tests' ring under the prefix
# ring_inv_1_, its OUT named ring_inv_1_tap_y as the bank names the
# output of its last probe. The walk tests work its wiring by hand as
# node_00 0.35, node_01 0.44, node_02 0.24 and OUT 0.12 fF. On top,
# ring_inv_2_node_00 couples 0.2 fF to node_01, and the bank's own OUT
# couples 0.05 fF to the ring's OUT and carries 1 fF to VGND, which must
# stay out. By hand node_01 holds 0.64 and OUT 0.17 fF.

set flat_ring {name uxt_ring_walk cell uxt_inv_1
    loop {{enable uxt_nand2_1 A Y node_02 node_00}
          {stage_01 uxt_inv_1 A Y node_00 node_01}
          {stage_02 uxt_inv_1 A Y node_01 node_02}}
    probes {{tap uxt_inv_1 A Y node_01 OUT}}
    tapped node_01 idle {1 0 1}}

test wiring-bank {each ring net's wiring in the bank, worked by hand} -body {
    set path [file join $cases analog_bank_flat.spice]
    set wiring [analog::bank_wiring $flat_ring [walk::read_netlist $path] $path uxt_bank \
        [file join $cases walk_extracted]]
    dict map {net picofarads} $wiring {format %.4f [expr {$picofarads * 1e3}]}
} -result {node_00 0.3500 node_01 0.6400 node_02 0.2400 OUT 0.1700}

test wiring-names {the bank's nets are renamed to the ring's, and the bank's OUT out of the way} -body {
    lmap node {ring_inv_1_node_03__a_7_2t3 ring_inv_1_tap_y ring_inv_1_tap_y__t0 OUT OUT__t1 ring_inv_2_node_03 ring_inv_1_select_0_0_nand_y} {
        analog::ring_name $node ring_inv_1_ tap
    }
} -result {node_03__a_7_2t3 OUT OUT__t0 uxt_bank.OUT uxt_bank.OUT__t1 ring_inv_2_node_03 select_0_0_nand_y}

test wiring-no-bank {a netlist without the bank's subcircuit fails} -body {
    set path [file join $cases walk_ring_flat.spice]
    analog::bank_wiring $flat_ring [walk::read_netlist $path] $path uxt_bank [file join $cases walk_extracted]
} -returnCodes error -match glob -result {analog: *walk_ring_flat.spice holds no subcircuit uxt_bank}

test extraction-missing {a missing bank extraction fails} -body {
    analog::bank_netlist [file join $cases analog_no_such_bank.spice]
} -returnCodes error -match glob -result {analog: no extracted bank *analog_no_such_bank.spice; make it with signoff extract*}

# STEP
# A listed ring takes its structure's step. An unlisted ring takes the
# least of the table and an address with no ring the greatest, in
# whichever order the table lists the rings.

test step-listed {a listed ring takes its structure's step} -setup {
    set saved $bench::rings
    set bench::rings {uxt_ring_a {tt_025C_1v80 {step_ps 10}} uxt_ring_b {tt_025C_1v80 {step_ps 5}}}
} -body {
    list [analog::step uxt_ring_a tt_025C_1v80] [analog::step uxt_ring_b tt_025C_1v80]
} -cleanup {
    set bench::rings $saved
} -result {{10 structure} {5 structure}}

test step-unlisted {an unlisted ring takes the finest step and no ring the coarsest, in either order} -setup {
    set saved $bench::rings
} -body {
    set steps {}
    foreach table {
        {uxt_ring_a {tt_025C_1v80 {step_ps 10}} uxt_ring_b {tt_025C_1v80 {step_ps 5}}}
        {uxt_ring_b {tt_025C_1v80 {step_ps 5}} uxt_ring_a {tt_025C_1v80 {step_ps 10}}}
    } {
        set bench::rings $table
        lappend steps [analog::step uxt_ring_c tt_025C_1v80] [analog::step "" tt_025C_1v80]
    }
    set steps
} -cleanup {
    set bench::rings $saved
} -result {{5 finest} {10 coarsest} {5 finest} {10 coarsest}}

test step-given {a given step overrides the table} -body {
    list [analog::step uxt_ring_inv_1 tt_025C_1v80 2.5] [analog::step "" tt_025C_1v80 2.5]
} -result {{2.5 given} {2.5 given}}

test step-no-corner {a table with no step at the corner fails} -body {
    analog::step uxt_ring_inv_1 nokit_corner
} -returnCodes error -result {analog: the ring bench fixes no step at nokit_corner}

# RUNS
# Each run holds EN low for 0.5 ns and allows 1.6 ns from EN to OUT. A
# ring then runs for 2.3 periods of its walk, 0.5 + 1.6 + 2.3 x 2.7 =
# 8.31 ns for a walk of 2700 ps. An address with no ring is watched for
# half a period of the slowest ring's walk, whichever address that ring
# has: 0.5 + 1.6 + 3.5 / 2 = 3.85 ns.

proc analog_test::context {walks} {
    dict create models {} netlist bank.spice vdd 1.8 ports {EN ADDR1 ADDR0 OUT VPWR VGND} \
        load 0.01 walks $walks bounds {}
}

test job-idle-window {an address with no ring runs for the slowest walk in either order} -body {
    set description {rings {uxt_inv_1 uxt_buf_4} driver uxt_inv_1 tie ""}
    lmap walks {{0 3000.0 1 3500.0} {0 3500.0 1 3000.0}} {
        format %.4g [dict get [analog::job 3 $description [analog_test::context $walks]] end]
    }
} -result {3.85e-09 3.85e-09}

test job-ring-window {a ring's run lasts the hold, the path to OUT and 2.3 periods of its walk} -body {
    set description {rings {uxt_inv_1 uxt_buf_4} driver uxt_inv_1 tie ""}
    set job [analog::job 1 $description [analog_test::context {0 3000.0 1 2700.0}]]
    list [format %.4g [dict get $job end]] [dict get $job ring] [lindex [dict get $job nodes] end] \
        [dict get $job idle ring_buf_4_node_15]
} -result {8.31e-09 uxt_ring_buf_4 ring_buf_4_node_15 1}

test job-given-step {a given step runs in a folder of its own} -body {
    set description {rings {uxt_inv_1 uxt_buf_4} driver uxt_inv_1 tie ""}
    set job [analog::job 0 $description [analog_test::context {0 3000.0 1 2700.0}] 2.5]
    list [dict get $job step_ps] [lrange [file split [dict get $job folder]] end-1 end]
} -result {2.5 {step_2_5ps 0}}

test deck-address {address 2 raises ADDR1 alone and holds EN low for 0.5 ns} -setup {
    set saved $bench::rings
    set bench::rings {uxt_ring_a {tt_025C_1v80 {step_ps 10}} uxt_ring_b {tt_025C_1v80 {step_ps 5}}}
} -body {
    set description {rings {uxt_inv_1 uxt_buf_4} driver uxt_inv_1 tie ""}
    set deck [analog::deck [analog::job 2 $description [analog_test::context {0 3000.0 1 2700.0}]]]
    lsearch -all -inline -regexp [split $deck \n] {^(V|Xbank|Cload|tran)}
} -cleanup {
    set bench::rings $saved
} -result {{Vsupply VPWR 0 1.8} {Ven EN 0 pwl(0 0 5e-10 0 5.2e-10 1.8)} {Vaddress1 ADDR1 0 1.8} {Vaddress0 ADDR0 0 0} {Xbank EN ADDR1 ADDR0 OUT VPWR 0 uxt_bank} {Cload OUT 0 10f} {tran 1e-11 3.6e-09 0 1e-11}}

test deck-unknown-port {a bank port the deck does not know fails} -body {
    set description {rings {uxt_inv_1 uxt_buf_4} driver uxt_inv_1 tie ""}
    set context [dict replace [analog_test::context {0 3000.0 1 2700.0}] ports {EN ADDR0 OUT VPWR VGND SCAN}]
    analog::deck [analog::job 0 $description $context]
} -returnCodes error -result {analog: the bank's port SCAN is not known to the deck}

test addresses-named {addresses are checked against the bank} -body {
    set known {0 1 2 3}
    list [analog::choose $known {}] [analog::choose $known {3 1}] \
        [catch {analog::choose $known {4}} wrong] $wrong \
        [catch {analog::choose $known {1 1}} twice] $twice \
        [catch {analog::choose $known {x}} garbled] $garbled
} -result {{0 1 2 3} {3 1} 1 {analog: '4' is not an address of the bank, which has 0 to 3} 1 {analog: address 1 is named twice} 1 {analog: 'x' is not an address of the bank, which has 0 to 3}}

test routed-other-bank {a routed Verilog that the description does not write fails} -setup {
    set path [makeFile "// Generated by block/bank.tcl from nothing; do not edit.\nmodule uxt_bank (EN, OUT);\nendmodule\n" analog_bank.v]
} -body {
    analog::description $path
} -cleanup {
    removeFile analog_bank.v
} -returnCodes error -match glob -result {analog: *analog_bank.v is not the bank that block/bank.tcl describes now; rebuild the block}

# SCHEMATIC

test schematic-instances {each instance takes its cell's port order, with the rails and bodies} -setup {
    set path [makeFile [join {
        "// Generated by block/bank.tcl; do not edit."
        "module uxt_bank (EN, OUT);"
        "  input EN;"
        "  output OUT;"
        ""
        "  wire n;"
        ""
        "  uxt_nand2_1 gate (.A(EN), .B(EN), .Y(n));"
        "  uxt_inv_1 driver (.A(n), .Y(OUT));"
        "endmodule"
    } \n] analog_schematic.v]
} -body {
    set lines [split [analog::schematic $path] \n]
    list [lindex $lines 0] [lrange $lines 1 4] [lmap line [lsearch -all -inline $lines {.subckt *}] {lindex $line 1}]
} -cleanup {
    removeFile analog_schematic.v
} -result {{* Generated by block/analog.tcl from analog_schematic.v; do not edit.} {{.subckt uxt_bank EN OUT VPWR VGND} {Xgate EN EN VGND VGND VPWR VPWR n uxt_nand2_1} {Xdriver n VGND VGND VPWR VPWR OUT uxt_inv_1} {.ends uxt_bank}} {uxt_bank uxt_inv_1 uxt_nand2_1}}

test schematic-unread {a line the reader does not know fails} -setup {
    set path [makeFile "module uxt_bank (EN, OUT);\n  assign OUT = EN;\nendmodule\n" analog_schematic.v]
} -body {
    analog::schematic $path
} -cleanup {
    removeFile analog_schematic.v
} -returnCodes error -match glob -result {analog: cannot read 'assign OUT = EN;' in *analog_schematic.v}

test schematic-open-port {an instance that leaves a port open fails} -setup {
    set path [makeFile "module uxt_bank (EN, OUT);\n  uxt_nand2_1 gate (.A(EN), .Y(OUT));\nendmodule\n" analog_schematic.v]
} -body {
    analog::schematic $path
} -cleanup {
    removeFile analog_schematic.v
} -returnCodes error -match glob -result {analog: gate leaves port B of uxt_nand2_1 open in *analog_schematic.v}

cleanupTests
