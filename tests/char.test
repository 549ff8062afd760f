package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
foreach part {method measure session liberty lib2v char waveform} {
    source [file join $root char $part.tcl]
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# CROSSINGS AND SLEWS
# A rise from 0 at 1 ns through 0.6 V at 2 ns to 1.8 V at 3 ns, and a fall
# from 1.8 V at 6 ns through 1.2 V at 7 ns to 0 at 10 ns. By hand, with
# thresholds of 0.36, 0.9 and 1.44 V:
#   rise: 0.36 V at 1 + 0.36/0.6 = 1.6 ns, 0.9 V at 2 + 0.3/1.2 = 2.25 ns,
#         1.44 V at 2 + 0.84/1.2 = 2.7 ns, so a slew of 1.1 ns;
#   fall: 1.44 V at 6 + 0.36/0.6 = 6.6 ns, 0.9 V at 7 + 0.3/0.4 = 7.75 ns,
#         0.36 V at 7 + 0.84/0.4 = 9.1 ns, so a slew of 2.5 ns.
# The fall-first waveform is the same pair of edges in the other order.

set rise_first_times {0 1 2 3 6 7 10 12}
set rise_first_values {0 0 0.6 1.8 1.8 1.2 0 0}
set fall_first_times {0 1 2 3 6 7 10 12}
set fall_first_values {1.8 1.8 1.2 0 0 0.6 1.8 1.8}

test measure-rise-then-fall {both edges of a rise followed by a fall} -body {
    set times $rise_first_times
    set values $rise_first_values
    list \
        [near [measure::crossing $times $values 0.9 rise 0] 2.25] \
        [near [measure::slew $times $values rise 0 1.8 0.2 0.8] 1.1] \
        [near [measure::crossing $times $values 0.9 fall 0] 7.75] \
        [near [measure::slew $times $values fall 0 1.8 0.2 0.8] 2.5]
} -result {1 1 1 1}

test measure-fall-then-rise {both edges of a fall followed by a rise} -body {
    set times $fall_first_times
    set values $fall_first_values
    # fall: 1.44 V at 1 + 0.36/0.6 = 1.6, 0.9 V at 2 + 0.3/1.2 = 2.25,
    # 0.36 V at 2 + 0.84/1.2 = 2.7; rise: 0.36 V at 6 + 0.36/0.6 = 6.6,
    # 0.9 V at 7 + 0.3/0.4 = 7.75, 1.44 V at 7 + 0.84/0.4 = 9.1
    list \
        [near [measure::crossing $times $values 0.9 fall 0] 2.25] \
        [near [measure::slew $times $values fall 0 1.8 0.2 0.8] 1.1] \
        [near [measure::crossing $times $values 0.9 rise 0] 7.75] \
        [near [measure::slew $times $values rise 0 1.8 0.2 0.8] 2.5]
} -result {1 1 1 1}

test measure-from {a search starts at its time and skips earlier edges} -body {
    measure::crossing $rise_first_times $rise_first_values 0.9 rise 2.5
} -returnCodes error -match glob -result {*no rise through 0.9 after 2.5*}

test measure-swapped-thresholds {swapped thresholds give a negative slew} -body {
    expr {[measure::slew $rise_first_times $rise_first_values rise 0 1.8 0.8 0.2] < 0}
} -result 1

test measure-integral {trapezoids with interpolated ends} -body {
    # 0.6 V from 1 to 2 ns gives (0 + 0.6) / 2 over 1 ns, then from 2 to
    # 2.5 ns (0.6 + 1.2) / 2 over 0.5 ns: 0.3 + 0.45 = 0.75 V ns
    near [measure::integral $rise_first_times $rise_first_values 1 2.5] 0.75
} -result 1

test measure-integral-outside {an integral past the waveform fails} -body {
    measure::integral $rise_first_times $rise_first_values 1 13
} -returnCodes error -match glob -result {*outside the waveform*}

# READING NGSPICE OUTPUT

set columns {time v(in) v(out) i(vsupply) i(vin)}

test read-missing {a missing ngspice output fails} -body {
    measure::read [file join $cases no_such_point.txt] $columns
} -returnCodes error -match glob -result {*no ngspice output*}

test read-garbled {a garbled ngspice output fails} -body {
    measure::read [file join $cases char_point_garbled.txt] $columns
} -returnCodes error -match glob -result {*row 2 is not 5 numbers*}

test read-not-a-number {an output that holds nan fails} -body {
    measure::read [file join $cases char_point_nan.txt] $columns
} -returnCodes error -match glob -result {*holds a value that is not a number*}

test read-short-row {a row one value short fails} -body {
    measure::read [file join $cases char_point_short.txt] $columns
} -returnCodes error -match glob -result {*row 3 is not 5 numbers*}

test read-other-vectors {an output of other vectors fails} -body {
    measure::read [file join $cases char_point_settled.txt] {time v(a) v(y) i(vsupply) i(vin)}
} -returnCodes error -match glob -result {*is not 'time v(a) v(y)*}

test static-currents {the supply current of each input state} -body {
    session::supply_currents [file join $cases char_static.txt] 2
} -result {-1.500000e-12 -2.500000e-12}

test static-garbled {a garbled current fails} -body {
    session::supply_currents [file join $cases char_static_garbled.txt] 2
} -returnCodes error -match glob -result {*cannot read 'i(vsupply) = -2.5000O0e-12'*}

test static-not-a-number {a current of nan fails} -body {
    session::supply_currents [file join $cases char_static_nan.txt] 2
} -returnCodes error -match glob -result {*cannot read 'i(vsupply) = nan'*}

test static-short {a state with no current fails} -body {
    session::supply_currents [file join $cases char_static_short.txt] 2
} -returnCodes error -match glob -result {*no supply current for input state 1*}

test static-missing {a missing log fails} -body {
    session::supply_currents [file join $cases no_such.log] 2
} -returnCodes error -match glob -result {*no ngspice log*}

# ONE GRID POINT
# The case files hold the waveforms of one point of an inverter at 1.8 V,
# with edge lengths of its own: 0.3 ns a stage and 45 or 25 ps a fF. Slew
# 0.15 ns, so a ramp of 0.25 ns from 0.05 ns; load 0.01 pF, so windows of
# 0.25 + 0.3 + 25 * 0.01 = 0.8 ns for the falling output and 0.25 + 0.3
# + 45 * 0.01 = 1.0 ns for the rising one. The output falls from 0.1 to
# 0.4 ns and rises from 0.9 to 1.3 ns, and the supply gives 1 uA throughout.
# By hand: input 50 % at 0.175 and 0.975 ns, output 50 % at 0.25 and
# 1.1 ns, so delays of 0.075 and 0.125 ns; output slews 0.34 - 0.16 = 0.18
# and 1.22 - 0.98 = 0.24 ns; supply charges 0.8 and 1.0 fC. The last samples
# more than 1 % from the rail are at 0.3 and 1.1 ns, 0.25 ns into each edge.

set point_method [list $method::settle_ns $method::settle_ns_per_pf $method::edge]
set method::edge straight
set method::settle_ns 0.3
set method::settle_ns_per_pf {rise 45 fall 25}
set point_job [dict create \
    cell [dict merge [method::cell uxt_inv_1] [dict create slews 0.15 loads 0.01]] \
    corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} \
    arc {input A output Y sense negative_unate side {}}]

proc point_figures {edges} {
    set figures {}
    foreach edge {rise fall} {
        set point [dict get $edges $edge]
        lappend figures [dict get $point output]
        foreach {name scale} {delay 1000 slew 1000 supply_charge 1e15 window 1000 settled 1000} {
            lappend figures [format %.3f [expr {[dict get $point $name] * $scale}]]
        }
    }
    return $figures
}

test point-settled {delays, slews and charges of both edges} -body {
    point_figures [session::arc_point $point_job [file join $cases char_point_settled.txt] 0.15 0.01]
} -result {fall 75.000 180.000 0.800 800.000 250.000 rise 125.000 240.000 1.000 1000.000 250.000}

test point-unsettled {an output 1.1 % short of its rail fails} -body {
    session::arc_point $point_job [file join $cases char_point_unsettled.txt] 0.15 0.01
} -returnCodes error -match glob -result {*has not settled 1.850 ns into the run*}

test point-wrong-ramp {an input ramp 2 % slow fails} -body {
    session::arc_point $point_job [file join $cases char_point_wrong_ramp.txt] 0.15 0.01
} -returnCodes error -match glob -result {*is not the grid's 0.15 ns*}

lassign $point_method method::settle_ns method::settle_ns_per_pf method::edge

# METHOD

test timing-balanced {a clock buffer's falling output gets the rising one's time} -setup {
    set saved [list $method::settle_ns $method::settle_ns_per_pf $method::edge]
    set method::edge straight
    set method::settle_ns 0.3
    set method::settle_ns_per_pf {rise 45 fall 25}
} -body {
    # Slew 0.15 ns and 10 fF per unit of drive: 0.25 + 2 * 0.3 + 45 * 0.01 =
    # 1.3 ns for a rising output and 0.25 + 0.6 + 25 * 0.01 = 1.1 ns for a
    # falling one, from 0.05 ns.
    set times {}
    foreach name {uxt_buf_8 uxt_clkbuf_8} {
        set cell [method::cell $name]
        set job [dict create cell $cell arc [lindex [method::arcs $cell] 0]]
        set plan [session::timing $job 0.15 0.08]
        lappend times [format %.3f [dict get $plan second]] [format %.3f [dict get $plan stop]]
    }
    set times
} -cleanup {
    lassign $saved method::settle_ns method::settle_ns_per_pf method::edge
} -result {1.350 2.450 1.350 2.650}

test arcs-nand2 {each nand2 input is timed with the other input high} -body {
    method::arcs [method::cell uxt_nand2_1]
} -result {{input A output Y sense negative_unate side {B 1}} {input B output Y sense negative_unate side {A 1}}}

test arcs-buffer {a buffer's arc is positive} -body {
    dict get [lindex [method::arcs [method::cell uxt_clkbuf_8]] 0] sense
} -result positive_unate

test arcs-two-side-states {an arc with two sensitising side states is refused} -body {
    method::arcs [dict create name uxt_xor2_1 inputs {A B} outputs {Y A^B}]
} -returnCodes error -match glob -result {*A to Y has 2 sensitising side states*}

test cell-unknown {a cell of no known family is refused} -body {
    method::cell uxt_mux2_1
} -returnCodes error -match glob -result {*no known family (mux2)*}

test loads-scaled {loads scale with the drive} -body {
    lrange [method::loads 4] 0 1
} -result {0.002 0.006}

test corners-read {the corners of the locked limits} -body {
    set corners [method::corners [file join $root signoff uxtaper.limits.toml]]
    list [dict keys $corners] [dict get $corners ss_100C_1v60 vdd]
} -result {{tt_025C_1v80 ss_100C_1v60} 1.6}

test corners-garbled {a garbled corner line fails} -body {
    method::corners [file join $cases corners_garbled.toml]
} -returnCodes error -match glob -result {*cannot read corner line 'process "tt"'*}

test corners-none {limits with no corner fail} -body {
    method::corners [file join $cases corners_none.toml]
} -returnCodes error -match glob -result {*has no corner*}

test models-header {the model lines are those of signoff's bench header} -body {
    set handle [open [file join $root tests fixtures signoff_header_ss.spice]]
    set fixture [lmap line [split [string trim [read $handle]] \n] {string trim $line}]
    close $handle
    set corner {name ss_100C_1v60 process ss vdd 1.6 temp 100}
    expr {[session::models /opt/pdk $corner] eq $fixture}
} -result 1

# INPUT EDGE
# The shaped points span 1.3820 - 0.3820 = 1 slew between shares 0.2 and
# 0.8, reach share 0.5 0.8434 slew after share 0 and end 2.8155 slews after
# it. At a slew of 0.06 ns the edge therefore lasts 0.16893 ns and crosses
# 50 % 0.050604 ns after it starts. The straight edge lasts 0.06 / 0.6 =
# 0.1 ns and crosses 50 % after 0.05 ns.

proc pwl_wave {pairs} {
    set times {}
    set values {}
    foreach {time value} $pairs {
        lappend times [expr [string trim $time "{}"]]
        lappend values [expr [string trim $value "{}"]]
    }
    return [list $times $values]
}

proc same_points {points expected} {
    if {[llength $points] != [llength $expected]} {
        return 0
    }
    foreach point $points other $expected {
        foreach value $point value_expected $other {
            if {$value != $value_expected} {
                return 0
            }
        }
    }
    return 1
}

set edge_method $method::edge
set inverter_job [dict create cell [method::cell uxt_inv_1] arc [lindex [method::arcs [method::cell uxt_inv_1]] 0]]

test timing-edges {the length and the 50 % lead of each edge at 0.06 ns} -body {
    set figures {}
    foreach edge {shaped straight} {
        set method::edge $edge
        set plan [session::timing $inverter_job 0.06 0.004]
        lappend figures [format %.6f [dict get $plan ramp]] [format %.6f [dict get $plan lead]]
    }
    set figures
} -cleanup {
    set method::edge $edge_method
} -result {0.168930 0.050604 0.100000 0.050000}

test pwl-crossings {each edge's 20 % and 80 % crossings give the slew and its 50 % crossing the lead} -body {
    set figures {}
    foreach edge {shaped straight} {
        set method::edge $edge
        set plan [session::timing $inverter_job 0.06 0.004]
        set first [expr {[dict get $plan first] * 1e-9}]
        set second [expr {[dict get $plan second] * 1e-9}]
        set lead [expr {[dict get $plan lead] * 1e-9}]
        lassign [pwl_wave [session::pwl [session::shape] $first 6e-11 $second 1.8]] times values
        lappend figures $edge \
            [near [measure::slew $times $values rise 0 1.8 0.2 0.8] 6e-11] \
            [near [measure::crossing $times $values 0.9 rise 0] [expr {$first + $lead}]] \
            [near [measure::slew $times $values fall $second 1.8 0.2 0.8] 6e-11] \
            [near [measure::crossing $times $values 0.9 fall $second] [expr {$second + $lead}]]
    }
    set figures
} -cleanup {
    set method::edge $edge_method
} -result {shaped 1 1 1 1 straight 1 1 1 1}

test pwl-parameters {the deck's edge is written with the slew and the second edge as parameters} -body {
    set method::edge straight
    lrange [session::pwl [session::shape] 5e-11 slew second vdd] 0 end
} -cleanup {
    set method::edge $edge_method
} -result {0 0 {{5e-11+slew*0}} {{vdd*0}} {{5e-11+slew*1.666666667}} {{vdd*1}} {{second+slew*0}} {{vdd*1}} {{second+slew*1.666666667}} {{vdd*0}}}

test shape-unknown {an edge that is neither shaped nor straight fails} -body {
    set method::edge ramp
    session::shape
} -cleanup {
    set method::edge $edge_method
} -returnCodes error -match glob -result {*edge is 'ramp', neither shaped nor straight*}

test shape-garbled {a point that is not a number fails} -body {
    session::check_shape {{0 0} {0.5 O.5} {1 1}}
} -returnCodes error -match glob -result {*holds 'O.5', which is not a number*}

test shape-three-numbers {a point of three numbers fails} -body {
    session::check_shape {{0 0} {0.5 0.5 1} {1 1}}
} -returnCodes error -match glob -result {*'0.5 0.5 1' is not {time share}*}

test shape-time-held {a time equal to the one before fails} -body {
    session::check_shape {{0 0} {0.5 0.4} {0.5 0.6} {1 1}}
} -returnCodes error -match glob -result {*time does not rise from '0.5 0.4' to '0.5 0.6'*}

test shape-share-back {a share that falls fails} -body {
    session::check_shape {{0 0} {0.4 0.6} {0.6 0.5} {1 1}}
} -returnCodes error -match glob -result {*share does not rise from '0.4 0.6' to '0.6 0.5'*}

test shape-short {an edge that ends short of share 1 fails} -body {
    session::check_shape {{0 0} {1 0.999}}
} -returnCodes error -match glob -result {*from share 0 to 0.999, not from 0 to 1*}

test shape-late-start {an edge that starts past share 0 fails} -body {
    session::check_shape {{0 0.001} {1 1}}
} -returnCodes error -match glob -result {*from share 0.001 to 1, not from 0 to 1*}

test shape-method {the method's shaped points pass} -body {
    set method::edge shaped
    llength [session::shape]
} -cleanup {
    set method::edge $edge_method
} -result 15

# WAVEFORM GENERATOR
# Shares 0.1, 0.2, 0.8 and 0.9 at 1, 2, 3 and 4 ns: the line through the
# first two reaches share 0 at 0 ns, and through the last two share 1 at
# 5 ns. Shares 0.1, 0.2, 0.5, 0.8 and 0.9 at 1, 2, 4, 6 and 9 ns have a
# span of 4 ns between 0.2 and 0.8, so in slews from 4 ns they lie at
# -0.75, -0.5, 0, 0.5 and 1.25. Edges with share 0 at -1 and -2, 0.5 at 0
# and 1 at 2 and 1 average to -1.5, 0 and 1.5, and from share 0 to 0,
# 1.5 and 3.

test generator-ends {shares 0 and 1 lie on the lines through the outermost points} -body {
    waveform::ends {1.0 2.0 3.0 4.0} {0.1 0.2 0.8 0.9}
} -result {{0.0 0} {1.0 0.1} {2.0 0.2} {3.0 0.8} {4.0 0.9} {5.0 1}}

test generator-normalise {times in slews from the 50 % crossing} -body {
    waveform::normalise {1 2 4 6 9} {0.1 0.2 0.5 0.8 0.9}
} -result {-0.75 -0.5 0.0 0.5 1.25}

test generator-no-threshold {shares without the delay threshold fail} -body {
    waveform::normalise {1 2 6 9} {0.1 0.2 0.8 0.9}
} -returnCodes error -match glob -result {*no delay threshold 0.5*}

test generator-average {the mean of two edges from share 0} -body {
    waveform::average {{{-1 0} {0 0.5} {2 1}} {{-2 0} {0 0.5} {1 1}}}
} -result {{0.0000 0} {1.5000 0.5} {3.0000 1}}

test generator-other-shares {edges read at other shares fail} -body {
    waveform::average {{{-1 0} {0 0.5} {2 1}} {{-2 0} {0 0.4} {1 1}}}
} -returnCodes error -match glob -result {*not read at the same shares*}

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test printed-method {the printed points are those that the session uses} -body {
    set method::edge shaped
    same_points [waveform::parse [case_text char_waveform_printed.txt]] [session::shape]
} -cleanup {
    set method::edge $edge_method
} -result 1

test printed-garbled {a printed point that is not a number fails} -body {
    waveform::parse [case_text char_waveform_garbled.txt]
} -returnCodes error -match glob -result {*holds 'O.20', which is not a number*}

test printed-backwards {printed times that run back fail} -body {
    waveform::parse [case_text char_waveform_backwards.txt]
} -returnCodes error -match glob -result {*time does not rise from '0.6886 0.30' to '0.5370 0.40'*}

test printed-short {printed points that stop short of share 1 fail} -body {
    waveform::parse [case_text char_waveform_short.txt]
} -returnCodes error -match glob -result {*from share 0.00 to 0.98, not from 0 to 1*}

test printed-missing {a text with no waveform line fails} -body {
    waveform::parse "waveform: no points today\n"
} -returnCodes error -match glob -result {*no waveform line*}

test configured-read {the waveform of a configuration's models section} -body {
    same_points [waveform::configured [file join $cases char_waveform_config.toml]] $method::waveform
} -result 1

test configured-none {a configuration with no models section gives no waveform} -body {
    waveform::configured [file join $cases char_waveform_config_none.toml]
} -result {}

test configured-split {a waveform over several lines fails} -body {
    waveform::configured [file join $cases char_waveform_config_split.toml]
} -returnCodes error -match glob -result {*cannot read 'waveform = \[\[0.0000, 0.00\]*}

test configured-missing {a missing configuration fails} -body {
    waveform::configured [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*cannot read*no_such.toml*}

# signoff's arcs check must drive the cells with the edge that the
# characteriser used.
test configured-agrees {signoff is given the method's edge} -body {
    set points [waveform::configured [file join $root signoff uxtaper.toml]]
    if {$method::edge eq "shaped"} {
        same_points $points $method::waveform
    } else {
        expr {$points eq ""}
    }
} -result 1

# The generator runs ngspice on the extracted uxt_inv_1 for about 2 CPU-s.
test generator-reproduces {the generator prints the method's points again} -body {
    set text [exec [info nameofexecutable] [file join $root char waveform.tcl] 2>@1]
    same_points [waveform::parse $text] $method::waveform
} -result 1

# LIBERTY WRITER

set index {1 2 3 4 5 6 7}
set square [lrepeat 7 $index]

test table-full {a table as long as its indexes is written} -body {
    llength [lindex [liberty::table cell_rise delay_7x7 $index $index $square %.1f] 3 2 2]
} -result 7

test table-row-past-index {a row one past the end of index_2 fails} -body {
    liberty::table cell_rise delay_7x7 $index $index [lreplace $square 3 3 {1 2 3 4 5 6 7 8}] %.1f
} -returnCodes error -match glob -result {*a row of 8 values for an index_2 of 7*}

test table-rows-past-index {a row past the end of index_1 fails} -body {
    liberty::table cell_rise delay_7x7 $index $index [concat $square [list $index]] %.1f
} -returnCodes error -match glob -result {*8 rows for an index_1 of 7*}

test liberty-round-trip {the reader reads what the writer wrote} -body {
    set table [liberty::table cell_fall delay_7x7 {1 2} {3 4} {{0.5 0.25} {-1 2}} %.2f]
    set text [liberty::write [list [list group cell [list [liberty::quote uxt_inv_1]] [list $table]]]]
    set cell [lindex [liberty::parse $text] 0]
    liberty::values [lindex [liberty::groups [lindex $cell 3] cell_fall] 0]
} -result {{0.50 0.25} {-1.00 2.00}}

test liberty-unclosed {an unclosed library fails} -body {
    liberty::read [file join $cases liberty_unclosed.lib]
} -returnCodes error -match glob -result {*expected '\}'*}

test liberty-missing {a missing library fails} -body {
    liberty::read [file join $cases no_such.lib]
} -returnCodes error -match glob -result {*cannot read*}

# FRAGMENT
# One grid point of uxt_inv_1 at 1.8 V with 10 fF, from the two result
# cases. Leakage is 1 nW with A low and 3 nW with A high, 2 nW between. By
# hand, in pJ: the falling output takes 1.8 * 1 fC less 2 nW * 0.8 ns, so
# 0.0017984; the rising output takes 1.8 * 20 fC less 2 nW * 1 ns and the
# load's 10 fF * 1.8^2, so 0.0035980. Pin capacitance is 4.4 fC / 1.8 =
# 0.002444 pF rising, 4.5 fC / 1.8 = 0.0025 pF falling, 0.002472 their mean.
# The falling output settles 0.25 ns into 0.8, a share of 0.3125, more than
# the rising output's 0.3 of 1.0.

test fragment-figures {tables, energy, leakage and capacitance of one point} -setup {
    set saved [list $char::root $method::capacitance_point]
    set char::root [makeDirectory fragment_case]
    set method::capacitance_point {0 0}
    set folder [file join $char::root build char tt_025C_1v80 uxt_inv_1]
    file mkdir $folder [file join $char::root build lef]
    file copy [file join $cases char_result_static.txt] [file join $folder static.result]
    file copy [file join $cases char_result_arc.txt] [file join $folder A_Y.result]
    file copy [file join $root lef uxt_inv_1.lef] [file join $char::root build lef]
} -body {
    set cell [dict merge [method::cell uxt_inv_1] [dict create slews 0.15 loads 0.01]]
    lassign [char::fragment $cell {name tt_025C_1v80 process tt vdd 1.8 temp 25} {A VGND VNB VPB VPWR Y}] text used
    set body [lindex [liberty::parse $text] 0 3]
    set figures [list [liberty::attribute $body cell_leakage_power] $used]
    foreach group [liberty::groups $body leakage_power] {
        lappend figures [liberty::attribute [lindex $group 3] when] [liberty::attribute [lindex $group 3] value]
    }
    foreach pin [liberty::groups $body pin] {
        set statements [lindex $pin 3]
        if {[lindex $pin 2 0] eq "A"} {
            foreach name {rise_capacitance fall_capacitance capacitance} {
                lappend figures $name [liberty::attribute $statements $name]
            }
            continue
        }
        foreach kind {timing internal_power} {
            foreach table [lindex [liberty::groups $statements $kind] 0 3] {
                if {[lindex $table 0] eq "group"} {
                    lappend figures [lindex $table 1] [lindex [liberty::values $table] 0 0]
                }
            }
        }
    }
    set figures
} -cleanup {
    removeDirectory fragment_case
    lassign $saved char::root method::capacitance_point
} -result {2.000000 0.3125 !A 1.000000 A 3.000000 rise_capacitance 0.002444 fall_capacitance 0.002500\
capacitance 0.002472 cell_rise 0.12500 rise_transition 0.24000 cell_fall 0.07500 fall_transition 0.18000\
rise_power 0.0035980 fall_power 0.0017984}

# MERGING
# Fragments are written in the other order of the cell list, so the merge
# order cannot come from the files' ages.

test merge-order {fragments are merged in the order of the cell list} -setup {
    set saved $char::root
    set char::root [makeDirectory merge_case]
    file mkdir [file join $char::root build lib tt_025C_1v80]
    foreach name {uxt_tap_1 uxt_inv_1} {
        set handle [open [file join $char::root build lib tt_025C_1v80 $name.lib] w]
        puts $handle "    cell (\"$name\") \{\n        area : 1;\n    \}"
        close $handle
        after 10
    }
} -body {
    set path [char::merge {name tt_025C_1v80 process tt vdd 1.8 temp 25} {uxt_inv_1 uxt_tap_1}]
    set library [lindex [liberty::read $path] 0 3]
    lmap cell [liberty::groups $library cell] {lindex $cell 2 0}
} -cleanup {
    removeDirectory merge_case
    set char::root $saved
} -result {uxt_inv_1 uxt_tap_1}

test merge-missing-fragment {a missing fragment fails the merge} -setup {
    set saved $char::root
    set char::root [makeDirectory merge_missing]
} -body {
    char::merge {name tt_025C_1v80 process tt vdd 1.8 temp 25} {uxt_inv_1}
} -cleanup {
    removeDirectory merge_missing
    set char::root $saved
} -returnCodes error -match glob -result {*no fragment*uxt_inv_1.lib*}

test settling-greatest {the greatest settling share, whichever point holds it} -body {
    set slow {rise {settled 0.9 window 1.0} fall {settled 0.2 window 1.0}}
    set fast {rise {settled 0.3 window 1.0} fall {settled 0.5 window 2.0}}
    list [char::settling [dict create "0 0" $slow "0 1" $fast]] \
        [char::settling [dict create "0 0" $fast "0 1" $slow]]
} -result {0.9 0.9}

test char-options {an unknown option and a worker count of zero fail} -body {
    list [catch {char::main {-fast uxt_inv_1}} first] $first \
        [catch {char::main {-workers 0 uxt_inv_1}} second] $second
} -result {1 {char: unknown option -fast} 1 {char: -workers needs a count of one or more}}

# VERILOG

test lib2v-specify {each specify delay is the middle entry of its table} -setup {
    set target [file join [temporaryDirectory] lib2v_case.v]
} -body {
    lib2v::main [file join $cases lib2v_inv.lib] $target
    set handle [open $target]
    set text [read $handle]
    close $handle
    list [regexp {\(A => Y\) = \(1\.33, 2\.33\);} $text] [regexp {module uxt_tap_1;\nendmodule} $text] \
        [regexp {assign Y = ~A;} $text]
} -cleanup {
    file delete $target
} -result {1 1 1}

test lib2v-function {a function that Verilog cannot take is refused} -body {
    lib2v::expression {A+B}
} -returnCodes error -match glob -result {*cannot translate*}

# SESSIONS
# The two sessions of uxt_inv_1 at tt through the pool, with their results
# in a folder of the test's own. A session empties its run folder first,
# which must not cost it its CPU time. It needs the extracted netlist.

test sessions-run {the sessions of uxt_inv_1 at tt give their results and CPU times} -body {
    set corners [method::corners [file join $root signoff uxtaper.limits.toml]]
    set folder [file join $root build tests char_sessions]
    file delete -force $folder
    set jobs {}
    foreach job [char::jobs [method::cell uxt_inv_1] [dict get $corners tt_025C_1v80]] {
        dict set job result [file join $folder [file tail [dict get $job result]]]
        lappend jobs $job
    }
    set used [char::run $jobs 2]
    set results [lsort [lmap path [glob -directory $folder *.result] {file tail $path}]]
    file delete -force $folder
    list $results [llength [lmap seconds $used {if {$seconds > 0} {set seconds} else continue}]]
} -result {{A_Y.result static.result} 2}

# SECOND SIMULATION
# One point of the built typical Liberty of uxt_inv_1 (slew 0.15 ns, load
# 0.01 pF) against an ngspice run of its own with a 1 ps step, measured by
# ngspice's .meas and not by the characteriser. The input is the method's
# edge. It needs make liberty.

proc second_simulation {} {
    global root
    set netlist [file join $root build extracted uxt_inv_1.spice]
    set library [file join $root build lib uxtaper__tt_025C_1v80.lib]
    foreach path [list $netlist $library] {
        if {![file readable $path]} {
            error "no $path: run make liberty first"
        }
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set folder [file join $root build char second]
    file mkdir $folder
    set nodes {A in Y out VPWR vdd VPB vdd VGND 0 VNB 0}
    set connections [lmap port [method::ports $netlist uxt_inv_1] {dict get $nodes $port}]
    set lines [list "* uxt_inv_1 at one grid point"]
    lappend lines {*}[session::models $pdk $corner] ".include $netlist"
    lappend lines "Vsupply vdd 0 1.8" \
        "Vin in 0 pwl([join [session::pwl [session::shape] 1e-10 1.5e-10 3.1e-9 1.8]])" \
        "Xcell $connections uxt_inv_1" "Cload out 0 10f" ".tran 1p 6n 0 1p" \
        ".meas tran in_rise WHEN v(in)=0.9 RISE=1" \
        ".meas tran out_fall WHEN v(out)=0.9 FALL=1" \
        ".meas tran fall_delay PARAM='out_fall-in_rise'" \
        ".meas tran fall_slew TRIG v(out) VAL=1.44 FALL=1 TARG v(out) VAL=0.36 FALL=1" \
        ".meas tran in_fall WHEN v(in)=0.9 FALL=1" \
        ".meas tran out_rise WHEN v(out)=0.9 RISE=1" \
        ".meas tran rise_delay PARAM='out_rise-in_fall'" \
        ".meas tran rise_slew TRIG v(out) VAL=0.36 RISE=1 TARG v(out) VAL=1.44 RISE=1" \
        ".meas tran charge INTEG i(vin) FROM=0.05n TO=3n" ".end"
    session::write [file join $folder second.sp] [join $lines \n]\n
    set log [exec ngspice -b [file join $folder second.sp] 2>@1]
    set measured {}
    foreach name {fall_delay fall_slew rise_delay rise_slew charge} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name"
        }
        dict set measured $name $value
    }

    set cell {}
    foreach group [liberty::groups [lindex [liberty::read $library] 0 3] cell] {
        if {[lindex $group 2 0] eq "uxt_inv_1"} {
            set cell [lindex $group 3]
        }
    }
    set pins {}
    foreach pin [liberty::groups $cell pin] {
        dict set pins [lindex $pin 2 0] [lindex $pin 3]
    }
    set timing [lindex [liberty::groups [dict get $pins Y] timing] 0 3]
    set errors {}
    foreach {table name} {cell_fall fall_delay fall_transition fall_slew cell_rise rise_delay rise_transition rise_slew} {
        set entry [lindex [liberty::values [lindex [liberty::groups $timing $table] 0]] 3 3]
        lappend errors $table [expr {$entry / ([dict get $measured $name] * 1e9) - 1}]
    }
    set capacitance [liberty::attribute [dict get $pins A] rise_capacitance]
    lappend errors rise_capacitance [expr {$capacitance / (-[dict get $measured charge] / 1.8 * 1e12) - 1}]
    return $errors
}

test second-simulation {one table point agrees with a second simulation within 2 %} -body {
    set worse {}
    foreach {name error} [second_simulation] {
        if {abs($error) > 0.02} {
            lappend worse $name [format %.3f $error]
        }
    }
    set worse
} -result {}

cleanupTests
