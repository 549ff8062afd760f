package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root structures walk.tcl]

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

set cells [walk::library [file join $cases walk_cells.lib]]

# READER
# uxt_nand2_1 B to Y cell_rise in walk_cells.lib, index_1 by rows
# {0.01 0.05 0.2} ns, index_2 by columns {0.001 0.004 0.016} pF:
#   0.030 0.045 0.100
#   0.038 0.055 0.112
#   0.070 0.090 0.150
# At 0.03 ns and 0.002 pF, by hand: the load is a third of the way from
# 0.001 to 0.004, so the first row gives 0.030 + 0.015 / 3 = 0.035 and the
# second 0.038 + 0.017 / 3 = 0.0436667. The slew is half way from 0.01 to
# 0.05, so 0.035 + 0.0086667 / 2 = 0.0393333 ns.

test reader-interpolated {a table point between the indexes, worked by hand} -body {
    set table [dict get [walk::arc $cells uxt_nand2_1 B Y] cell_rise]
    near [walk::lookup $table 0.03 0.002] 0.0393333333333
} -result 1

# Past the ends, by hand:
#   0.2 ns and 0.017 pF, past index_2: the last row rises 0.060 over
#   0.012 pF, 5 ns/pF, so 0.150 + 5 * 0.001 = 0.155;
#   0.21 ns and 0.016 pF, past index_1: the last column rises 0.038 over
#   0.15 ns, so 0.150 + 0.038 * 0.01 / 0.15 = 0.1525333;
#   0.005 ns and 0.001 pF, before index_1: the first column rises 0.008
#   over 0.04 ns, so 0.030 - 0.008 * 0.005 / 0.04 = 0.029.

test reader-past-end {points past either end of an index are extrapolated} -body {
    set table [dict get [walk::arc $cells uxt_nand2_1 B Y] cell_rise]
    list \
        [near [walk::lookup $table 0.2 0.017] 0.155] \
        [near [walk::lookup $table 0.21 0.016] 0.1525333333333] \
        [near [walk::lookup $table 0.005 0.001] 0.029]
} -result {1 1 1}

# uxt_inv_1 writes cell_rise, rise_transition, cell_fall, fall_transition
# and rise_capacitance first; uxt_buf_4 writes the fall tables and
# fall_capacitance first. At 0.01 ns and 0.001 pF the fixture gives
#   uxt_inv_1: cell_rise 0.0255, cell_fall 0.0173, rise_transition 0.020,
#              fall_transition 0.013; A 0.0015 rising, 0.0014 falling
#   uxt_buf_4: cell_rise 0.0425, cell_fall 0.0524, rise_transition 0.015,
#              fall_transition 0.012; A 0.0030 rising, 0.0028 falling

test reader-rise-fall-order {rise is read as rise and fall as fall in either order} -body {
    set figures {}
    foreach {cell output} {uxt_inv_1 Y uxt_buf_4 X} {
        set arc [walk::arc $cells $cell A $output]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            lappend figures [format %.4f [walk::lookup [dict get $arc $name] 0.01 0.001]]
        }
        dict for {edge value} [walk::capacitance $cells $cell A] {
            lappend figures $edge [format %.4f $value]
        }
    }
    set figures
} -result {0.0255 0.0173 0.0200 0.0130 rise 0.0015 fall 0.0014\
0.0425 0.0524 0.0150 0.0120 rise 0.0030 fall 0.0028}

test reader-sense {the buffer's arc is positive and the inverter's negative} -body {
    list [dict get [walk::arc $cells uxt_buf_4 A X] sense] [dict get [walk::arc $cells uxt_inv_1 A Y] sense]
} -result {positive_unate negative_unate}

test reader-missing-library {a missing Liberty fails} -body {
    walk::library [file join $cases walk_no_such.lib]
} -returnCodes error -match glob -result {*cannot read*walk_no_such.lib*}

test reader-missing-cell {a missing cell fails} -body {
    walk::arc $cells uxt_inv_2 A Y
} -returnCodes error -match glob -result {walk: no cell uxt_inv_2 in *walk_cells.lib}

test reader-missing-arc {a missing arc fails} -body {
    walk::arc $cells uxt_nand2_1 C Y
} -returnCodes error -match glob -result {walk: uxt_nand2_1 has 0 arcs from C to Y in *, not one}

test reader-missing-pin {a missing pin fails} -body {
    walk::capacitance $cells uxt_inv_1 B
} -returnCodes error -match glob -result {walk: no pin B on uxt_inv_1 in *}

test reader-missing-table {an arc without its cell_fall table fails} -setup {
    set path [variant walk_cells.lib walk_no_fall.lib [list \
        "0.155000\" );\n                \}\n                cell_fall" \
        "0.155000\" );\n                \}\n                cell_falls"]]
} -body {
    walk::arc [walk::library $path] uxt_inv_1 A Y
} -cleanup {
    removeFile walk_no_fall.lib
} -returnCodes error -match glob -result {*uxt_inv_1 from A to Y has 0 cell_fall tables*}

test reader-row-short {a row one value short fails} -setup {
    set path [variant walk_cells.lib walk_row_short.lib [list \
        {"0.035500, 0.050500, 0.110500"} {"0.035500, 0.050500"}]]
} -body {
    walk::arc [walk::library $path] uxt_inv_1 A Y
} -cleanup {
    removeFile walk_row_short.lib
} -returnCodes error -match glob -result {*cell_rise of uxt_inv_1 A to Y*has a row of 2 values for an index_2 of 3}

test reader-row-missing {a table one row short fails} -setup {
    set path [variant walk_cells.lib walk_rows_short.lib [list \
        "                        \"0.035500, 0.050500, 0.110500\", \\\n" ""]]
} -body {
    walk::arc [walk::library $path] uxt_inv_1 A Y
} -cleanup {
    removeFile walk_rows_short.lib
} -returnCodes error -match glob -result {*cell_rise of uxt_inv_1 A to Y*has 2 rows for an index_1 of 3}

test reader-not-a-number {a table value that is not a number fails} -setup {
    set path [variant walk_cells.lib walk_not_a_number.lib [list \
        {"0.035500, 0.050500, 0.110500"} {"0.035500, 0.05x500, 0.110500"}]]
} -body {
    walk::arc [walk::library $path] uxt_inv_1 A Y
} -cleanup {
    removeFile walk_not_a_number.lib
} -returnCodes error -match glob -result {*values of cell_rise of uxt_inv_1*holds '0.05x500', which is not a number}

test reader-nan {a table value of nan fails} -setup {
    set path [variant walk_cells.lib walk_nan.lib [list \
        {"0.035500, 0.050500, 0.110500"} {"0.035500, nan, 0.110500"}]]
} -body {
    walk::arc [walk::library $path] uxt_inv_1 A Y
} -cleanup {
    removeFile walk_nan.lib
} -returnCodes error -match glob -result {*holds 'nan', which is not a number}

test reader-index-not-rising {an index that does not rise fails} -setup {
    set path [variant walk_cells.lib walk_index_falls.lib [list \
        "0.148000\" );\n                \}\n                rise_transition (\"delay_3x3\") \{\n                    index_1 (\"0.010000, 0.050000, 0.200000\")" \
        "0.148000\" );\n                \}\n                rise_transition (\"delay_3x3\") \{\n                    index_1 (\"0.010000, 0.050000, 0.050000\")"]]
} -body {
    walk::arc [walk::library $path] uxt_inv_1 A Y
} -cleanup {
    removeFile walk_index_falls.lib
} -returnCodes error -match glob -result {*index_1 of rise_transition of uxt_inv_1*does not rise at 0.05}

test reader-index-one-point {an index of one point fails} -setup {
    set path [variant walk_cells.lib walk_index_short.lib [list \
        "0.155000\" );\n                \}\n                cell_fall (\"delay_3x3\") \{\n                    index_1 (\"0.010000, 0.050000, 0.200000\");\n                    index_2 (\"0.001000, 0.004000, 0.016000\")" \
        "0.155000\" );\n                \}\n                cell_fall (\"delay_3x3\") \{\n                    index_1 (\"0.010000, 0.050000, 0.200000\");\n                    index_2 (\"0.001000\")"]]
} -body {
    walk::arc [walk::library $path] uxt_inv_1 A Y
} -cleanup {
    removeFile walk_index_short.lib
} -returnCodes error -match glob -result {*index_2 of cell_fall of uxt_inv_1*has fewer than two points}

test reader-not-unate {an arc that is not unate fails} -setup {
    set path [variant walk_cells.lib walk_non_unate.lib [list {timing_sense : "positive_unate"} {timing_sense : "non_unate"}]]
} -body {
    walk::arc [walk::library $path] uxt_buf_4 A X
} -cleanup {
    removeFile walk_non_unate.lib
} -returnCodes error -match glob -result {*the arc of uxt_buf_4 from A to X in * is not unate}

test reader-units {a Liberty in fF fails} -setup {
    set path [variant walk_cells.lib walk_femtofarads.lib [list {capacitive_load_unit (1, pf)} {capacitive_load_unit (1, ff)}]]
} -body {
    walk::library $path
} -cleanup {
    removeFile walk_femtofarads.lib
} -returnCodes error -match glob -result {*does not give its capacitances in pF}

test reader-time-unit {a Liberty in ps fails} -setup {
    set path [variant walk_cells.lib walk_picoseconds.lib [list {time_unit : "1ns"} {time_unit : "1ps"}]]
} -body {
    walk::library $path
} -cleanup {
    removeFile walk_picoseconds.lib
} -returnCodes error -match glob -result {*does not give its times in ns}

test reader-no-library {a file without a library group fails} -setup {
    set path [variant walk_cells.lib walk_no_library.lib [list {library (walk_cells)} {libraries (walk_cells)}]]
} -body {
    walk::library $path
} -cleanup {
    removeFile walk_no_library.lib
} -returnCodes error -match glob -result {*holds 0 library groups, not one}

test reader-capacitance-missing {a pin without rise_capacitance fails} -setup {
    set path [variant walk_cells.lib walk_no_rise_capacitance.lib [list {rise_capacitance : 0.001500;} {}]]
} -body {
    walk::capacitance [walk::library $path] uxt_inv_1 A
} -cleanup {
    removeFile walk_no_rise_capacitance.lib
} -returnCodes error -match glob -result {walk: pin A of uxt_inv_1 has no rise_capacitance in *}

# WIRING
# A three-stage loop, uxt_nand2_1 and two uxt_inv_1, with a uxt_inv_1 tap
# on node_01 driving OUT. walk_extracted holds cut-down cell extractions.
# By hand, in fF, the cells' own nodes are
#   uxt_inv_1 A: 0.1 + 0.2 + 0.05 (to Y) = 0.35
#   uxt_inv_1 Y: 0.05 (to A) + 0.3 + 0.4 = 0.75, the 0.06 between two
#                pieces of Y left out
#   uxt_nand2_1 A: 0.2 + 0.04 (to B) = 0.24
#   uxt_nand2_1 Y: 0.5 + 0.3 = 0.8
# walk_ring_flat.spice holds those again under the ring's names, and
# wiring of
#   node_00: C23 0.25 to VGND, C24 0.1 to node_01, so 0.35
#   node_01: C24 0.1, C25 0.3, C26 0.04 to node_02, so 0.44
#   node_02: C26 0.04, C27 0.2, with C28 0.09 between two pieces of
#            node_02 left out, so 0.24
#   OUT: C29 0.12
# node_00 totals 0.8 + 0.35 + 0.35 = 1.5 less the NAND's Y and the
# stage's A, 1.15, so 0.35 fF of wiring, and so on for each net.

set flat_ring {name uxt_ring_walk cell uxt_inv_1
    loop {{enable uxt_nand2_1 A Y node_02 node_00}
          {stage_01 uxt_inv_1 A Y node_00 node_01}
          {stage_02 uxt_inv_1 A Y node_01 node_02}}
    probes {{tap uxt_inv_1 A Y node_01 OUT}}
    tapped node_01 idle {1 0 1}}
set extracted [file join $cases walk_extracted]

proc femtofarads {wiring} {
    dict map {net picofarads} $wiring {format %.4f [expr {$picofarads * 1e3}]}
}

test wiring-flat {each net's wiring in a flat netlist, worked by hand} -body {
    femtofarads [walk::wiring $flat_ring [file join $cases walk_ring_flat.spice] $extracted]
} -result {node_00 0.3500 node_01 0.4400 node_02 0.2400 OUT 0.1200}

test wiring-stand-in {cell instances with their own extractions carry no wiring} -body {
    femtofarads [walk::wiring $flat_ring [file join $cases walk_ring_stand_in.spice] $extracted]
} -result {node_00 0.0000 node_01 0.0000 node_02 0.0000 OUT 0.0000}

# OUT holds the tap's Y, 0.75 fF, and C29. With C29 gone and C21 cut from
# 0.4 to 0.391 fF, OUT is 0.009 fF below zero, inside the 0.01 fF taken as
# zero; at 0.389 fF it is 0.011 fF below and fails.

test wiring-just-below-zero {a net 0.009 fF below zero is taken as zero} -setup {
    set path [variant walk_ring_flat.spice walk_ring_within.spice {
        "C21 OUT__tap_t1 VGND 4e-16\n" "C21 OUT__tap_t1 VGND 3.91e-16\n"
        "C29 OUT VGND 1.2e-16\n" ""}]
} -body {
    femtofarads [walk::wiring $flat_ring $path $extracted]
} -cleanup {
    removeFile walk_ring_within.spice
} -result {node_00 0.3500 node_01 0.4400 node_02 0.2400 OUT 0.0000}

test wiring-negative {a net 0.011 fF below zero fails} -setup {
    set path [variant walk_ring_flat.spice walk_ring_negative.spice {
        "C21 OUT__tap_t1 VGND 4e-16\n" "C21 OUT__tap_t1 VGND 3.89e-16\n"
        "C29 OUT VGND 1.2e-16\n" ""}]
} -body {
    walk::wiring $flat_ring $path $extracted
} -cleanup {
    removeFile walk_ring_negative.spice
} -returnCodes error -match glob -result {walk: net OUT of uxt_ring_walk comes out at -0.0110 fF of wiring in *}

test wiring-missing-netlist {a missing ring netlist fails} -body {
    walk::wiring $flat_ring [file join $cases walk_no_such.spice] $extracted
} -returnCodes error -match glob -result {walk: cannot read netlist *walk_no_such.spice}

test wiring-other-subcircuit {a netlist without the ring fails} -body {
    walk::wiring $flat_ring [file join $extracted uxt_inv_1.spice] $extracted
} -returnCodes error -match glob -result {walk: * holds no subcircuit uxt_ring_walk}

test wiring-garbled-capacitor {a capacitor value that is not in farads fails} -setup {
    set path [variant walk_ring_flat.spice walk_ring_garbled.spice [list "C27 node_02 VPWR 2e-16" "C27 node_02 VPWR 0.2f"]]
} -body {
    walk::wiring $flat_ring $path $extracted
} -cleanup {
    removeFile walk_ring_garbled.spice
} -returnCodes error -match glob -result {*capacitor C27 in * holds '0.2f', which is not a number}

test wiring-capacitor-fields {a capacitor line of five fields fails} -setup {
    set path [variant walk_ring_flat.spice walk_ring_fields.spice [list "C27 node_02 VPWR 2e-16" "C27 node_02 VPWR 2e-16 m=1"]]
} -body {
    walk::wiring $flat_ring $path $extracted
} -cleanup {
    removeFile walk_ring_fields.spice
} -returnCodes error -match glob -result {walk: capacitor line 'C27 node_02 VPWR 2e-16 m=1' in * is not NAME NODE NODE FARADS}

test wiring-net-absent {a ring net with no capacitance fails} -setup {
    set path [variant walk_ring_flat.spice walk_ring_renamed.spice {
        "C29 OUT VGND" "C29 Z VGND" "C20 OUT__tap_t0" "C20 Z__tap_t0" "C21 OUT__tap_t1" "C21 Z__tap_t1"
        "C19 node_01__tap_t0 OUT__tap_t1" "C19 node_01__tap_t0 Z__tap_t1"
        "C22 OUT__tap_t0 OUT__tap_t1" "C22 Z__tap_t0 Z__tap_t1"}]
} -body {
    walk::wiring $flat_ring $path $extracted
} -cleanup {
    removeFile walk_ring_renamed.spice
} -returnCodes error -match glob -result {walk: * has no capacitance on net OUT of uxt_ring_walk}

test wiring-cell-undefined {a hierarchical netlist without a cell's subcircuit fails} -setup {
    set path [variant walk_ring_stand_in.spice walk_ring_no_inv.spice [list ".subckt uxt_inv_1 A" ".subckt uxt_inv_9 A"]]
} -body {
    walk::wiring $flat_ring $path $extracted
} -cleanup {
    removeFile walk_ring_no_inv.spice
} -returnCodes error -match glob -result {walk: * places uxt_inv_1 in uxt_ring_walk but does not define it}

test wiring-ports-short {an instance one net short of its cell's ports fails} -setup {
    set path [variant walk_ring_stand_in.spice walk_ring_ports.spice [list "Xtap node_01 VGND VGND" "Xtap node_01 VGND"]]
} -body {
    walk::wiring $flat_ring $path $extracted
} -cleanup {
    removeFile walk_ring_ports.spice
} -returnCodes error -match glob -result {walk: Xtap gives 5 nets to the 6 ports of uxt_inv_1 in *}

test wiring-subcircuit-unclosed {a subcircuit opened inside another fails} -setup {
    set path [variant walk_ring_stand_in.spice walk_ring_unclosed.spice [list ".ends uxt_ring_walk\n" ""]]
} -body {
    walk::wiring $flat_ring $path $extracted
} -cleanup {
    removeFile walk_ring_unclosed.spice
} -returnCodes error -match glob -result {walk: subcircuit uxt_inv_1 opens inside uxt_ring_walk in *}

test wiring-subcircuit-unended {a last subcircuit without .ends fails} -setup {
    set path [variant walk_ring_stand_in.spice walk_ring_unended.spice [list ".ends uxt_nand2_1\n" ""]]
} -body {
    walk::wiring $flat_ring $path $extracted
} -cleanup {
    removeFile walk_ring_unended.spice
} -returnCodes error -match glob -result {walk: subcircuit uxt_nand2_1 in * has no .ends}

test wiring-cell-extraction-missing {a missing cell extraction fails} -body {
    walk::wiring $flat_ring [file join $cases walk_ring_flat.spice] [file join $cases walk_no_such]
} -returnCodes error -match glob -result {walk: cannot read netlist *walk_no_such*uxt_nand2_1.spice}

test wiring-real-stand-in {the stand-in of the uxt_inv_1 ring carries no wiring} -body {
    set description [ring::describe uxt_inv_1]
    set wiring [walk::net_wiring $description [walk::netlist [walk::stand_in $description] stand-in] stand-in ""]
    list [dict size $wiring] [lsort -unique [lmap {net picofarads} $wiring {expr {abs($picofarads) < 1e-12}}]]
} -result {32 1}

test stand-in-extraction-missing {a stand-in without a cell's extraction fails} -body {
    walk::stand_in [ring::describe uxt_inv_1] [file join $cases walk_no_such]
} -returnCodes error -match glob -result {walk: cannot read netlist *walk_no_such*uxt_inv_1.spice}

# THE WALK
# A three-stage loop: uxt_nand2_1, then two uxt_buf_4, tapped at node_01
# by a uxt_inv_1 and restored by another on OUT. Wiring in pF: node_00
# 0.0005, node_01 0.0010, node_02 0.0008, tap_y 0.0002, OUT 0.0004, and
# 0.001 pF on OUT. The fixture's tables are planes, so every lookup is
# exact, and the walk's transitions depend on the load alone, so each
# walk ends on the same slew from whatever slew it started.
#
# Rising start at node_02, slew s:
#   enable, output falls, load buf A fall 0.0028 + 0.0005 = 0.0033:
#     cell_fall 0.015 + 0.15 s + 4 * 0.0033 = 0.0282 + 0.15 s
#     fall_transition 0.008 + 7 * 0.0033 = 0.0311
#   stage_01 falls, load 0.0028 + inv A fall 0.0014 + 0.0010 = 0.0052:
#     cell_fall 0.050 + 0.12 * 0.0311 + 1.2 * 0.0052 = 0.059972
#     fall_transition 0.010 + 2 * 0.0052 = 0.0204
#   stage_02 falls, load NAND A fall 0.0019 + 0.0008 = 0.0027:
#     cell_fall 0.050 + 0.12 * 0.0204 + 1.2 * 0.0027 = 0.055688
#     fall_transition 0.010 + 2 * 0.0027 = 0.0154
# Falling start at node_02, slew 0.0154:
#   enable rises, load buf A rise 0.0030 + 0.0005 = 0.0035:
#     cell_rise 0.020 + 0.2 * 0.0154 + 6 * 0.0035 = 0.04408
#     rise_transition 0.010 + 10 * 0.0035 = 0.045
#   stage_01 rises, load 0.0030 + 0.0015 + 0.0010 = 0.0055:
#     cell_rise 0.040 + 0.1 * 0.045 + 1.5 * 0.0055 = 0.05275
#     rise_transition 0.012 + 3 * 0.0055 = 0.0285
#   stage_02 rises, load 0.0020 + 0.0008 = 0.0028:
#     cell_rise 0.040 + 0.1 * 0.0285 + 1.5 * 0.0028 = 0.04705
#     rise_transition 0.012 + 3 * 0.0028 = 0.0204
# The first walk starts from the 0.1 ns guess and ends on 0.0154; the
# second ends on 0.0204; the third, from 0.0204, ends on 0.0154, the slew
# the second started from, so the walk settles on its third. The rising
# walk is 0.0282 + 0.15 * 0.0204 + 0.059972 + 0.055688 = 0.14692 ns and
# the falling walk 0.04408 + 0.05275 + 0.04705 = 0.14388 ns, a period of
# 0.2908 ns.
#
# node_01 falls at 0.03126 + 0.059972 = 0.091232 with slew 0.0204:
#   tap rises, load restore A rise 0.0015 + 0.0002 = 0.0017:
#     0.018 + 0.25 * 0.0204 + 5 * 0.0017 = 0.0316, slew 0.011 + 9 * 0.0017 = 0.0263
#   restore falls, load 0.0004 + 0.001 = 0.0014:
#     0.012 + 0.18 * 0.0263 + 3.5 * 0.0014 = 0.021634
#   so OUT falls at 0.144466.
# node_01 rises at 0.14692 + 0.04408 + 0.05275 = 0.24375 with slew 0.0285:
#   tap falls, load 0.0014 + 0.0002 = 0.0016:
#     0.012 + 0.18 * 0.0285 + 3.5 * 0.0016 = 0.02273, slew 0.007 + 6 * 0.0016 = 0.0166
#   restore rises, load 0.0014:
#     0.018 + 0.25 * 0.0166 + 5 * 0.0014 = 0.02915
#   so OUT rises at 0.29563.
# OUT is high from 0.29563 to 0.144466 + 0.2908 = 0.435266, 0.139636 ns.

set buffer_ring {name uxt_ring_walk cell uxt_buf_4
    loop {{enable uxt_nand2_1 A Y node_02 node_00}
          {stage_01 uxt_buf_4 A X node_00 node_01}
          {stage_02 uxt_buf_4 A X node_01 node_02}}
    probes {{tap uxt_inv_1 A Y node_01 tap_y}
            {restore uxt_inv_1 A Y tap_y OUT}}
    tapped node_01 idle {1 1 1}}
set buffer_wiring {node_00 0.0005 node_01 0.0010 node_02 0.0008 tap_y 0.0002 OUT 0.0004}

test walk-hand {period and high time of a three-stage loop, worked by hand} -body {
    set result [walk::ring $buffer_ring $cells $buffer_wiring 0.001]
    list [dict get $result walks] \
        [near [dict get $result rise_walk] 0.14692] \
        [near [dict get $result fall_walk] 0.14388] \
        [near [dict get $result period] 0.2908] \
        [near [dict get $result high] 0.139636]
} -result {3 1 1 1 1}

test walk-limit {the loop settles on its third walk and not on its second} -body {
    list [dict get [walk::ring $buffer_ring $cells $buffer_wiring 0.001 3] walks] \
        [catch {walk::ring $buffer_ring $cells $buffer_wiring 0.001 2} message] $message
} -result {3 1 {walk: uxt_ring_walk has not settled after 2 walks}}

# walk_unsettled.lib doubles the slew in every stage, so no start slew
# ever comes back.

test walk-unsettled {a walk whose slews grow without end fails} -body {
    set ring {name uxt_ring_walk cell uxt_inv_1
        loop {{enable uxt_inv_1 A Y node_02 node_00}
              {stage_01 uxt_inv_1 A Y node_00 node_01}
              {stage_02 uxt_inv_1 A Y node_01 node_02}}
        probes {{tap uxt_inv_1 A Y node_01 OUT}}
        tapped node_01 idle {1 0 1}}
    walk::ring $ring [walk::library [file join $cases walk_unsettled.lib]] \
        {node_00 0 node_01 0 node_02 0 OUT 0}
} -returnCodes error -result {walk: uxt_ring_walk has not settled after 40 walks}

test walk-second-driver {a net with two drivers fails} -body {
    walk::nets [dict replace $buffer_ring probes {{tap uxt_inv_1 A Y node_01 node_02}}]
} -returnCodes error -result {walk: net node_02 of uxt_ring_walk has a second driver, tap}

test walk-wiring-missing {a net without wiring fails} -body {
    walk::ring $buffer_ring $cells [dict remove $buffer_wiring tap_y]
} -returnCodes error -result {walk: no wiring is given for net tap_y of uxt_ring_walk}

test walk-tap-off-loop {a tapped net that the loop does not drive fails} -body {
    walk::ring [dict replace $buffer_ring tapped tap_y] $cells $buffer_wiring
} -returnCodes error -result {walk: the tapped net tap_y is not on the loop of uxt_ring_walk}

test walk-usage {the command line refuses a wrong count of arguments} -body {
    walk::main {uxt_inv_1 tt_025C_1v80}
} -returnCodes error -match glob -result {usage: *}

test walk-out-load-garbled {a load on OUT that is not a number fails} -body {
    walk::main {uxt_inv_1 tt_025C_1v80 stand-in 1x}
} -returnCodes error -result {walk: the load on OUT holds '1x', which is not a number}

cleanupTests
