package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block bench.tcl]
source [file join $root block techlef.tcl]
rules::load [file join $root layout rules.tcl]

namespace eval block_test {
    variable folder [file join $::root build block_test]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
}
file delete -force $block_test::folder

proc block_test::bank {rings {tie ""}} {
    return [dict create rings $rings driver {uxt_inv_1 uxt_inv_4} tie $tie]
}

proc block_test::cells {description} {
    lmap instance [dict get [bank::netlist $description] instances] {lindex $instance 1}
}

# A bench printout: the bank idles at 0, then each window runs the given
# period in ps, or stays still for 0.
proc block_test::printout {windows {idle 0}} {
    set lines {}
    set time 1000
    foreach {code period rises} $windows {
        lappend lines "idle $code $time $idle"
        for {set index 0} {$index < $rises} {incr index} {
            incr time $period
            lappend lines "edge $time 1"
            lappend lines "edge [expr {$time + $period / 2}] 0"
        }
        incr time 10000
        lappend lines "stop $code $time"
    }
    lappend lines "idle [expr {[llength $windows] / 3}] $time $idle"
    return [join $lines \n]
}

# ADDRESS BITS

test block-bits-four {four rings take two address bits} -body {
    list [bank::address_bits 4] \
        [dict get [bank::netlist [block_test::bank {uxt_inv_1 uxt_inv_2 uxt_inv_4 uxt_inv_8}]] inputs]
} -result {2 {EN ADDR1 ADDR0}}

test block-bits-five {five rings, just past a power of two, take three} -body {
    list [bank::address_bits 5] \
        [dict get [bank::netlist [block_test::bank {uxt_inv_1 uxt_inv_2 uxt_inv_4 uxt_inv_8 uxt_inv_16}]] inputs]
} -result {3 {EN ADDR2 ADDR1 ADDR0}}

test block-bits-small {one ring needs no address, two need one bit, nine need four} -body {
    list [bank::address_bits 1] [bank::address_bits 2] [bank::address_bits 8] [bank::address_bits 9]
} -result {0 1 3 4}

test block-bits-none {a bank of no rings is refused} -body {
    bank::address_bits 0
} -returnCodes error -result {bank: a bank needs at least one ring, not '0'}

# DESCRIPTIONS

test block-unknown-cell {a cell the library does not have is named in the error} -body {
    bank::verilog [block_test::bank {uxt_inv_1 uxt_nor2_1}]
} -returnCodes error -match glob -result {bank: unknown cell 'uxt_nor2_1'; the library has uxt_inv_1, *}

test block-unknown-drawn {an unknown drawn cell stops the description} -body {
    bank::describe {uxt_inv_1 uxt_nand2_1 uxt_nor2_1}
} -returnCodes error -match glob -result {bank: unknown cell 'uxt_nor2_1'*}

test block-empty {an empty description is refused} -body {
    bank::verilog ""
} -returnCodes error -result {bank: the description is empty}

test block-no-rings {a description of no rings is refused} -body {
    bank::verilog [block_test::bank {}]
} -returnCodes error -result {bank: the description names no ring}

test block-garbled {a description that is not keys and values is refused} -body {
    bank::verilog {rings uxt_inv_1 driver}
} -returnCodes error -result {bank: the description is not a list of keys and values}

test block-unknown-key {an unknown key is refused} -body {
    bank::verilog [dict replace [block_test::bank uxt_inv_1] loads 3]
} -returnCodes error -result {bank: unknown key 'loads' in the description}

test block-no-driver {a bank without output driver stages is refused} -body {
    bank::verilog [dict replace [block_test::bank uxt_inv_1] driver {}]
} -returnCodes error -result {bank: the description names no output driver stage}

test block-nand-ring {uxt_nand2_1 cannot drive a ring} -body {
    bank::verilog [block_test::bank {uxt_inv_1 uxt_nand2_1}]
} -returnCodes error -result {bank: uxt_nand2_1 is a nand2 and cannot drive a ring}

test block-ring-twice {a cell named for two rings is refused} -body {
    bank::verilog [block_test::bank {uxt_inv_1 uxt_inv_4 uxt_inv_1}]
} -returnCodes error -result {bank: uxt_inv_1 is named for two rings}

test block-even-loop {a loop of an even number of inversions is refused} -setup {
    set saved $ring::stages
    dict set ring::stages inverter 29
} -body {
    bank::verilog [block_test::bank uxt_inv_1]
} -cleanup {
    set ring::stages $saved
} -returnCodes error -result {ring: the ring of uxt_inv_1 has 30 inversions and would latch}

test block-describe {the drawn cells give the rings, the driver taper and no tie} -body {
    list [bank::describe {uxt_clkbuf_8 uxt_inv_1 uxt_inv_4 uxt_nand2_1 uxt_tap_1}] \
        [bank::describe {uxt_tap_1 uxt_nand2_1 uxt_inv_4 uxt_inv_1 uxt_clkbuf_8}]
} -result [lrepeat 2 {rings {uxt_inv_1 uxt_inv_4 uxt_clkbuf_8} driver {uxt_inv_1 uxt_inv_4} tie {}}]

test block-describe-all {all twelve cells give nine rings in table order, three driver stages and the tie} -body {
    bank::describe [lsort [dict keys $bank::library]]
} -result {rings {uxt_inv_1 uxt_inv_2 uxt_inv_4 uxt_inv_8 uxt_inv_16 uxt_buf_4 uxt_buf_8 uxt_clkbuf_8 uxt_clkbuf_16} driver {uxt_inv_1 uxt_inv_4 uxt_inv_16} tie uxt_tie_1}

test block-describe-tie {a drawn tie cell joins the description} -body {
    dict get [bank::describe {uxt_inv_1 uxt_nand2_1 uxt_tie_1 uxt_inv_16}] tie
} -result uxt_tie_1

test block-describe-gate {the bank is refused while uxt_nand2_1 is not drawn} -body {
    bank::describe {uxt_inv_1 uxt_inv_4}
} -returnCodes error -result {bank: uxt_nand2_1 is not drawn, and the bank needs it}

# STRUCTURE

test block-ring-stages {a ring is its NAND2, its stages and a tap} -body {
    set names [block_test::cells [block_test::bank uxt_inv_1]]
    list [llength [lsearch -all $names ring_inv_1_stage_*]] [lsearch -inline $names ring_inv_1_enable] \
        [lsearch -inline $names ring_inv_1_tap]
} -result {30 ring_inv_1_enable ring_inv_1_tap}

test block-restore {only a buffer ring, whose nodes all idle at 1, gets an inverter after its tap} -body {
    set names [block_test::cells [block_test::bank {uxt_inv_1 uxt_buf_4}]]
    list [lsearch -all -inline $names *_restore] [llength [lsearch -all $names ring_buf_4_stage_*]]
} -result {ring_buf_4_restore 15}

test block-tree-inverters {each inner NAND2 of the combining tree has an inverter and the root has none} -body {
    set names [block_test::cells [block_test::bank {uxt_inv_1 uxt_inv_2 uxt_inv_4}]]
    lsort [lsearch -all -inline $names combine_*]
} -result {combine_0_0_inverter combine_0_0_nand combine_1_0_nand}

test block-tie-padding {with a tie cell each of three decoder trees and the combining tree takes one HI input} -body {
    set netlist [bank::netlist [block_test::bank {uxt_inv_1 uxt_inv_2 uxt_inv_4} uxt_tie_1]]
    set high 0
    foreach instance [dict get $netlist instances] {
        if {[lindex $instance 0] ne "uxt_tie_1"} {
            incr high [llength [lsearch -all [dict values [lindex $instance 2]] tie_hi]]
        }
    }
    list $high [llength [lsearch -all -index 0 [dict get $netlist instances] uxt_tie_1]]
} -result {4 1}

test block-no-tie {without a tie cell no input is left for one} -body {
    string match *tie* [bank::verilog [block_test::bank {uxt_inv_1 uxt_inv_2 uxt_inv_4}]]
} -result 0

test block-header {the written Verilog names its generator on its first line} -body {
    lindex [split [bank::verilog [block_test::bank uxt_inv_1] "the drawn cells uxt_inv_1"] \n] 0
} -result {// Generated by block/bank.tcl from the drawn cells uxt_inv_1; do not edit.}

# RINGS AS MEASURED
# A ring of the bank is the instances that carry its prefix, less its
# select tree. Its EN is the one output of the select tree that no select
# instance reads, and its OUT the one ring net that the combining tree
# reads. Both are found in the bank itself, and with the prefix stripped
# every other net must bear the structure's name.

proc block_test::ring_in_bank {netlist cell} {
    set prefix ring_[string range $cell 4 end]_
    set select {}
    set ring {}
    set combined {}
    foreach instance [dict get $netlist instances] {
        lassign $instance instance_cell name pins
        if {[string match ${prefix}select_* $name]} {
            lappend select $pins
        } elseif {[string match $prefix* $name]} {
            lappend ring [list $instance_cell [string range $name [string length $prefix] end] $pins]
        } elseif {[string match combine_* $name]} {
            lappend combined {*}[dict values [dict remove $pins Y]]
        }
    }
    set read [concat {*}[lmap pins $select {dict values [dict remove $pins Y]}]]
    set enable [lmap pins $select {
        if {[dict get $pins Y] in $read} continue
        dict get $pins Y
    }]
    set out [lsearch -all -inline $combined $prefix*]
    if {[llength $enable] != 1 || [llength $out] != 1} {
        error "the select tree of $cell ends in {$enable} and the combining tree reads {$out}"
    }
    set nets [dict create [lindex $enable 0] EN [lindex $out 0] OUT]
    set instances {}
    foreach instance $ring {
        lassign $instance instance_cell name pins
        set renamed [dict map {pin net} $pins {
            if {[dict exists $nets $net]} {
                dict get $nets $net
            } elseif {[string match $prefix* $net]} {
                string range $net [string length $prefix] end
            } else {
                set net
            }
        }]
        dict set instances $name [list $instance_cell [lsort -stride 2 $renamed]]
    }
    return $instances
}

proc block_test::ring_differences {netlist cell description} {
    set bank [ring_in_bank $netlist $cell]
    set structure {}
    foreach instance [ring::instances $description] {
        lassign $instance instance_cell name pins
        dict set structure $name [list $instance_cell [lsort -stride 2 [dict remove $pins VGND VNB VPB VPWR]]]
    }
    set differences {}
    foreach name [lsort -unique [concat [dict keys $bank] [dict keys $structure]]] {
        if {![dict exists $bank $name]} {
            lappend differences "$name: only in the structure"
        } elseif {![dict exists $structure $name]} {
            lappend differences "$name: only in the bank"
        } elseif {[dict get $bank $name] ne [dict get $structure $name]} {
            lappend differences "$name: [dict get $bank $name] in the bank, [dict get $structure $name] in the structure"
        }
    }
    return $differences
}

proc block_test::whole_bank {} {
    bank::netlist [bank::describe [lsort [dict keys $bank::library]]]
}

test block-ring-as-measured {the uxt_buf_4 ring of the bank is its structure, 18 instances with the restoring inverter} -body {
    set netlist [block_test::whole_bank]
    list [dict size [block_test::ring_in_bank $netlist uxt_buf_4]] \
        [block_test::ring_differences $netlist uxt_buf_4 [ring::describe uxt_buf_4]]
} -result {18 {}}

test block-rings-as-measured {every ring of the whole bank is its structure} -body {
    set netlist [block_test::whole_bank]
    set differences {}
    foreach cell [dict get [bank::describe [lsort [dict keys $bank::library]]] rings] {
        lappend differences {*}[block_test::ring_differences $netlist $cell [ring::describe $cell]]
    }
    set differences
} -result {}

test block-ring-other-cell {a structure with one stage of another cell differs from the bank} -body {
    set description [ring::describe uxt_buf_4]
    set loop [dict get $description loop]
    lset loop 7 1 uxt_buf_8
    dict set description loop $loop
    block_test::ring_differences [block_test::whole_bank] uxt_buf_4 $description
} -result {{stage_07: uxt_buf_4 {A node_06 X node_07} in the bank, uxt_buf_8 {A node_06 X node_07} in the structure}}

test block-ring-other-tap {a structure tapped on node_02 differs from the bank} -body {
    set description [ring::describe uxt_buf_4]
    set probes [dict get $description probes]
    lset probes 0 4 node_02
    dict set description probes $probes
    block_test::ring_differences [block_test::whole_bank] uxt_buf_4 $description
} -result {{tap: uxt_inv_1 {A node_01 Y tap_y} in the bank, uxt_inv_1 {A node_02 Y tap_y} in the structure}}

test block-ring-unrestored {a structure without the restoring inverter differs from the bank} -body {
    set description [ring::describe uxt_buf_4]
    dict set description probes {{tap uxt_inv_1 A Y node_01 OUT}}
    block_test::ring_differences [block_test::whole_bank] uxt_buf_4 $description
} -result {{restore: only in the bank} {tap: uxt_inv_1 {A node_01 Y tap_y} in the bank, uxt_inv_1 {A node_01 Y OUT} in the structure}}

test block-ring-feedback {a structure fed back from node_29 differs from the bank} -body {
    set description [ring::describe uxt_inv_1]
    set loop [dict get $description loop]
    lset loop 0 4 node_29
    dict set description loop $loop
    block_test::ring_differences [block_test::whole_bank] uxt_inv_1 $description
} -result {{enable: uxt_nand2_1 {A node_30 B EN Y node_00} in the bank, uxt_nand2_1 {A node_29 B EN Y node_00} in the structure}}

test block-ring-swapped-inputs {a bank whose NAND takes EN on A differs from the structure} -body {
    set netlist [block_test::whole_bank]
    set instances [dict get $netlist instances]
    set index [lsearch -index 1 -exact $instances ring_inv_1_enable]
    set pins [lindex $instances $index 2]
    dict set pins A [dict get [lindex $instances $index 2] B]
    dict set pins B [dict get [lindex $instances $index 2] A]
    lset instances $index 2 $pins
    dict set netlist instances $instances
    block_test::ring_differences $netlist uxt_inv_1 [ring::describe uxt_inv_1]
} -result {{enable: uxt_nand2_1 {A EN B node_30 Y node_00} in the bank, uxt_nand2_1 {A node_30 B EN Y node_00} in the structure}}

# BENCH

test bench-runs {each address of a bank runs its own ring, by hand 2 (9 + 30 x 11), 2 (9 + 15 x 17) and 2 (9 + 12 + 13 + 15 x 23) ps} -body {
    set description [block_test::bank {uxt_inv_1 uxt_buf_4 uxt_clkbuf_8}]
    file mkdir $block_test::folder
    set verilog [bank::write $description [file join $block_test::folder bank.v] test]
    set lines [bench::judge $description [bench::simulate $description $verilog $block_test::folder]]
    lmap line $lines {regsub { over \d+ periods} $line ""}
} -result {{address 0 (uxt_inv_1): period 678 ps} {address 1 (uxt_buf_4): period 528 ps} {address 2 (uxt_clkbuf_8): period 758 ps} {address 3: no ring, OUT holds 0}}

test bench-enough {exactly the periods wanted pass} -body {
    bench::judge [block_test::bank uxt_inv_1] [block_test::printout {0 678 9}]
} -result {{address 0 (uxt_inv_1): period 678 ps over 6 periods}}

test bench-too-few {one period short of the periods wanted fails} -body {
    bench::judge [block_test::bank uxt_inv_1] [block_test::printout {0 678 8}]
} -returnCodes error -result {bench: address 0 (uxt_inv_1): OUT rose 8 times, too few to time 6 periods}

test bench-stuck {an output that never moves fails} -body {
    bench::judge [block_test::bank {uxt_inv_1 uxt_inv_4}] [block_test::printout {0 678 10 1 0 0}]
} -returnCodes error -result {bench: address 1 (uxt_inv_4): OUT rose 0 times, too few to time 6 periods}

test bench-wrong-ring {the period of another ring fails} -body {
    bench::judge [block_test::bank {uxt_inv_1 uxt_inv_4}] [block_test::printout {0 798 10 1 678 10}]
} -returnCodes error -result {bench: address 0 (uxt_inv_1): periods 798 ps, not 678 ps; address 1 (uxt_inv_4): periods 678 ps, not 798 ps}

test bench-spare-moves {a code that selects no ring must leave the output still} -body {
    bench::judge [block_test::bank {uxt_inv_1 uxt_inv_4 uxt_inv_8}] \
        [block_test::printout {0 678 10 1 798 10 2 908 10 3 500 1}]
} -returnCodes error -result {bench: address 3 selects no ring, yet OUT moved 2 times}

test bench-idle {a disabled bank at the wrong level fails} -body {
    bench::judge [block_test::bank uxt_inv_1] [block_test::printout {0 678 10} 1]
} -returnCodes error -result {bench: disabled before code 0, OUT is 1, not 0; disabled before code 1, OUT is 1, not 0}

test bench-short-run {a printout that ends before every address fails} -body {
    bench::judge [block_test::bank {uxt_inv_1 uxt_inv_4}] [block_test::printout {0 678 10}]
} -returnCodes error -result {bench: the bench stopped after 1 addresses}

test bench-garbled {a line the bench does not know fails} -body {
    bench::judge [block_test::bank uxt_inv_1] "[block_test::printout {0 678 10}]\nedge 12x 1"
} -returnCodes error -result {bench: cannot read 'edge 12x 1'}

test bench-shared-period {two rings of one period are refused in either order} -setup {
    set saved $bench::delays
    dict set bench::delays uxt_buf_4 22
} -body {
    list [catch {bench::expected [block_test::bank {uxt_inv_1 uxt_buf_4}]} first] $first \
        [catch {bench::expected [block_test::bank {uxt_buf_4 uxt_inv_1}]} second] $second
} -cleanup {
    set bench::delays $saved
} -result {1 {bench: the rings of uxt_inv_1 and uxt_buf_4 share a period of 678 ps} 1 {bench: the rings of uxt_buf_4 and uxt_inv_1 share a period of 678 ps}}

# TECHNOLOGY LEF

proc block_test::kit_text {} {
    set handle [open $block_test::kit]
    set text [read $handle]
    close $handle
    return $text
}

test techlef-vias {the router's via is one cut of the pair's outline, the layout's two cuts 0.21 um apart} -body {
    list [lsearch -all -inline [split [techlef::two_cut_via V x route] \n] *RECT*] \
        [lsearch -all -inline [split [techlef::two_cut_via V y layout] \n] *RECT*]
} -result {{{    RECT -0.275 -0.085 0.275 0.085 ;} {    RECT -0.275 -0.085 0.275 0.085 ;} {    RECT -0.335 -0.115 0.335 0.115 ;}} {{    RECT -0.085 -0.275 0.085 -0.105 ;} {    RECT -0.085 0.105 0.085 0.275 ;} {    RECT -0.085 -0.275 0.085 0.275 ;} {    RECT -0.115 -0.335 0.115 0.335 ;}}}

test techlef-relaxed {the widened spacings replace the kit's and no single-cut li1 via is left} -body {
    set text [techlef::relax [block_test::kit_text] route]
    list [regexp {LAYER li1\n(?:[^\n]*\n)*?\s+WIDTH 0 0.190 ;} $text] \
        [regexp {LAYER mcon\n(?:[^\n]*\n)*?\s+SPACING 0.210 ;} $text] \
        [regexp {LAYER met1\n(?:[^\n]*\n)*?\s+WIDTH 0 0.160\n} $text] \
        [regexp {L1M1_PR} $text] [regexp -all {VIA mcon 0 100 0 100 L1M1_TWO_[XY]} $text]
} -result {1 1 1 0 2}

test techlef-kit-changed {a kit LEF whose mcon spacing differs from the kit minimum of the rules is refused} -body {
    techlef::relax [string map {"SPACING 0.19 ;" "SPACING 0.18 ;"} [block_test::kit_text]] route
} -returnCodes error -result {techlef: the kit's mcon spacing is 0.18 um, not the 0.190 um of ct.2}

test techlef-garbled {a garbled spacing value is refused} -body {
    techlef::relax [string map {"WIDTH 0 0.14\n" "WIDTH 0 0.1.4\n"} [block_test::kit_text]] route
} -returnCodes error -result {techlef: the kit's met1 spacing is 0.1.4 um, not the 0.140 um of m1.2}

test techlef-no-spacing {a layer without its spacing row is refused} -body {
    techlef::relax [string map {"WIDTH 0 0.17 ;" "WIDTH 0 ;"} [block_test::kit_text]] route
} -returnCodes error -result {techlef: expected one li1 spacing, found 0}

test techlef-no-layer {a kit LEF without met1 is refused} -body {
    techlef::relax [regsub {LAYER met1\n.*?END met1\n} [block_test::kit_text] ""] route
} -returnCodes error -result {techlef: the kit's technology LEF has no layer met1}

test techlef-unclosed {a layer without its END is refused} -body {
    techlef::relax [regsub {END met5} [block_test::kit_text] ""] route
} -returnCodes error -result {techlef: LAYER met5 has no END}

cleanupTests
