namespace eval chain {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Stated loads in fF.
    variable loads {100 300 1000}

    variable first uxt_inv_1
    variable inverters {uxt_inv_1 uxt_inv_2 uxt_inv_4 uxt_inv_8 uxt_inv_16}

    # S_o of uxt_inv_1 at tt_025C_1v80 from the fitted model of the taper
    # study (Taper study, Results). The thesis's own figure stands beside it.
    variable scaling 3.51
    variable thesis_scaling 3.37

    # The chooser reads the committed typical Liberty, the view a user of
    # the library has.
    variable corner tt_025C_1v80
    variable liberty [file join $root lib uxtaper__tt_025C_1v80.lib]

    # Input edge of the chain, 20 to 80 % in ns, a point of the tables.
    variable input_slew 0.06

    # Candidates whose mean delays differ by less than this, in ns, are
    # equal, and the chain of fewer stages is built because it is smaller.
    variable tie 1e-6

    # A stage sum holds at most one of each inverter below uxt_inv_16, as
    # the binary digits of a count of uxt_inv_1 would.
    variable most 1
}

source [file join $chain::root structures walk.tcl]

# SIZES
# The input capacitance of a cell for sizing is the mean of its rise and
# fall capacitance on A.

proc chain::input {library cell} {
    set capacitance [walk::capacitance $library $cell A]
    return [expr {([dict get $capacitance rise] + [dict get $capacitance fall]) / 2.0}]
}

proc chain::counts {library load} {
    variable first
    variable scaling
    set ratio [expr {$load / [input $library $first]}]
    if {$ratio <= 1.0} {
        error "chain: a load of [expr {$load * 1e3}] fF is no more than the input of $first"
    }
    set optimum [expr {log($ratio) / log($scaling)}]
    return [dict create ratio $ratio optimum $optimum r [expr {int(floor($optimum))}]]
}

# The sum of library inverters whose input is nearest to the target, in
# pF. Among sums equally near, fewer cells win, then the sum written first
# with its larger cells first.
proc chain::stage_sum {library target} {
    variable inverters
    variable most
    set sizes [lmap cell $inverters {input $library $cell}]
    set largest [lindex $sizes end]
    set best {}
    set best_key {}
    set top [expr {int(ceil($target / $largest)) + 1}]
    for {set code 0} {$code < ($top + 1) * ($most + 1) ** ([llength $inverters] - 1)} {incr code} {
        set rest $code
        set counts {}
        foreach cell [lrange $inverters 0 end-1] {
            lappend counts [expr {$rest % ($most + 1)}]
            set rest [expr {$rest / ($most + 1)}]
        }
        lappend counts $rest
        set total [tcl::mathop::+ 0 {*}[lmap count $counts size $sizes {expr {$count * $size}}]]
        set cells [tcl::mathop::+ 0 {*}$counts]
        if {$cells == 0} {
            continue
        }
        set key [list [expr {abs($total - $target)}] $cells [lmap count [lreverse $counts] {expr {-$count}}]]
        if {$best_key eq "" || [compare_keys $key $best_key] < 0} {
            set best_key $key
            set best $counts
        }
    }
    set sum {}
    foreach cell [lreverse $inverters] count [lreverse $best] {
        lappend sum {*}[lrepeat $count $cell]
    }
    return $sum
}

proc chain::compare_keys {a b} {
    lassign $a distance_a cells_a order_a
    lassign $b distance_b cells_b order_b
    if {abs($distance_a - $distance_b) > 1e-12} {
        return [expr {$distance_a < $distance_b ? -1 : 1}]
    }
    if {$cells_a != $cells_b} {
        return [expr {$cells_a < $cells_b ? -1 : 1}]
    }
    foreach x $order_a y $order_b {
        if {$x != $y} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

# A chain of N stages at S = Y^(1/N): the first stage is uxt_inv_1 and
# stage i the sum nearest to S^i times its input.
proc chain::size {library load count} {
    variable first
    set ratio [expr {$load / [input $library $first]}]
    set scale [expr {$ratio ** (1.0 / $count)}]
    set stages [list [list $first]]
    for {set index 1} {$index < $count} {incr index} {
        lappend stages [stage_sum $library [expr {[input $library $first] * $scale ** $index}]]
    }
    return [dict create count $count scale $scale stages $stages]
}

# TIMING
# Each member of a stage of inverters in parallel takes the share of the
# net's load that its input capacitance is of the stage's, and the stage
# takes the mean of its members' delays and slews by the same shares.
# wiring is a list of extra pF for each net after a stage, or empty.

proc chain::walk_edge {library stages load wiring edge slew} {
    set time 0.0
    set delays {}
    foreach stage $stages index [lsearch -all $stages *] {
        set out_edge [walk::opposite $edge]
        if {$index + 1 < [llength $stages]} {
            set net_load 0.0
            foreach cell [lindex $stages $index+1] {
                set net_load [expr {$net_load + [dict get [walk::capacitance $library $cell A] $out_edge]}]
            }
        } else {
            set net_load $load
        }
        if {$wiring ne ""} {
            set net_load [expr {$net_load + [lindex $wiring $index]}]
        }
        set total [tcl::mathop::+ 0 {*}[lmap cell $stage {input $library $cell}]]
        set delay 0.0
        set next_slew 0.0
        foreach cell $stage {
            set share [expr {[input $library $cell] / $total}]
            set arc [walk::arc $library $cell A Y]
            if {[dict get $arc sense] ne "negative_unate"} {
                error "chain: $cell is not an inverter in [dict get $library path]"
            }
            set delay [expr {$delay + $share * [walk::lookup [dict get $arc cell_$out_edge] $slew [expr {$net_load * $share}]]}]
            set next_slew [expr {$next_slew + $share * [walk::lookup [dict get $arc ${out_edge}_transition] $slew [expr {$net_load * $share}]]}]
        }
        lappend delays $delay
        set time [expr {$time + $delay}]
        set edge $out_edge
        set slew $next_slew
    }
    return [dict create delay $time stages $delays edge $edge slew $slew]
}

# Delays in ns for a rising and a falling input edge, and their mean.
proc chain::timing {library stages load {wiring ""} {slew ""}} {
    variable input_slew
    if {$slew eq ""} {
        set slew $input_slew
    }
    set result {}
    foreach edge {rise fall} {
        dict set result $edge [walk_edge $library $stages $load $wiring $edge $slew]
    }
    dict set result mean [expr {([dict get $result rise delay] + [dict get $result fall delay]) / 2.0}]
    return $result
}

# CHOICE
# The thesis compares r and r + 1 stages (Performance Analysis and
# Optimized Design of CMOS Buffers, Section 3.3.2). Here both are timed
# from the Liberty tables and the faster is built.

proc chain::pick {fewer more} {
    variable tie
    if {[dict get $more mean] < [dict get $fewer mean] - $tie} {
        return more
    }
    return fewer
}

proc chain::choose {library load} {
    set counts [counts $library $load]
    set r [dict get $counts r]
    if {$r < 1} {
        set r 1
        dict set counts r $r
    }
    set candidates {}
    foreach count [list $r [expr {$r + 1}]] side {fewer more} {
        set sized [size $library $load $count]
        dict set sized timing [timing $library [dict get $sized stages] $load]
        dict set sized mean [dict get $sized timing mean]
        dict set candidates $side $sized
    }
    set chosen [pick [dict get $candidates fewer] [dict get $candidates more]]
    set other [expr {$chosen eq "fewer" ? "more" : "fewer"}]
    return [dict merge $counts [dict create load $load \
        built [dict get $candidates $chosen] alternate [dict get $candidates $other]]]
}

# The thesis's own choice at the same ratio: its S_o with the gamma that
# gives it, and its comparison of r[Y^(1/r) + gamma] with r + 1.
proc chain::thesis_choice {ratio} {
    variable thesis_scaling
    set gamma [expr {$thesis_scaling * (log($thesis_scaling) - 1.0)}]
    set optimum [expr {log($ratio) / log($thesis_scaling)}]
    set r [expr {max(1, int(floor($optimum)))}]
    set fewer [expr {$r * ($ratio ** (1.0 / $r) + $gamma)}]
    set more [expr {($r + 1) * ($ratio ** (1.0 / ($r + 1)) + $gamma)}]
    return [dict create optimum $optimum r $r gamma $gamma count [expr {$more < $fewer ? $r + 1 : $r}]]
}

# DESCRIPTION
# A chain by name: uxt_chain_100ff is the built chain for 100 fF and
# uxt_chain_100ff_alternate the rejected one. Nets run A, node_01 and on,
# and the output is Y for an odd count of stages and X for an even one.

proc chain::parse_name {name} {
    if {![regexp {^uxt_chain_([1-9][0-9]*)ff(_alternate)?$} $name -> load_ff alternate]} {
        error "chain: $name is not the name of a chain"
    }
    return [list $load_ff [expr {$alternate ne ""}]]
}

proc chain::describe {name {library ""}} {
    variable liberty
    lassign [parse_name $name] load_ff alternate
    if {$library eq ""} {
        set library [walk::library $liberty]
    }
    set choice [choose $library [expr {$load_ff / 1e3}]]
    set chain [dict get $choice [expr {$alternate ? "alternate" : "built"}]]
    set stages [dict get $chain stages]
    set count [llength $stages]
    set output [expr {$count % 2 ? "Y" : "X"}]
    set nets [list A]
    for {set index 1} {$index < $count} {incr index} {
        lappend nets [format node_%02d $index]
    }
    lappend nets $output
    set elements {}
    foreach stage $stages index [lsearch -all $stages *] {
        foreach cell $stage member [lsearch -all $stage *] {
            lappend elements [list stage_[expr {$index + 1}]_[expr {$member + 1}] $cell A Y \
                [lindex $nets $index] [lindex $nets $index+1]]
        }
    }
    return [dict create name $name load_ff $load_ff stages $stages nets $nets \
        output $output elements $elements choice $choice]
}

proc chain::instances {description} {
    set instances {}
    foreach element [dict get $description elements] {
        lassign $element name cell input output from to
        lappend instances [list $cell $name [list $input $from $output $to \
            VGND VGND VNB VGND VPB VPWR VPWR VPWR]]
    }
    return $instances
}

# NETLIST AND MODEL

proc chain::spice {description} {
    return [ring::subcircuit [dict get $description name] [list A [dict get $description output] VPWR VGND] \
        [instances $description] structures/chain.tcl]
}

proc chain::verilog {description} {
    set name [dict get $description name]
    set output [dict get $description output]
    set value [expr {$output eq "Y" ? "~A" : "A"}]
    return [join [list \
        "// Model of $name, written by structures/chain.tcl from the chain's description." \
        "module $name (A, $output);" \
        "    input A;" \
        "    output $output;" \
        "" \
        "    assign $output = $value;" \
        "endmodule" ""] \n]
}

# TABLE
# The choice for each stated load, as doc/structures.md gives it.

proc chain::area {library stages} {
    set area 0.0
    foreach cell [concat {*}$stages] {
        set area [expr {$area + [walk::number [liberty::attribute [walk::cell $library $cell] area] "area of $cell"]}]
    }
    return $area
}

proc chain::sum_text {stage} {
    set parts {}
    foreach cell $stage {
        if {[llength $parts] && [lindex $parts end 1] eq $cell} {
            lset parts end 0 [expr {[lindex $parts end 0] + 1}]
        } else {
            lappend parts [list 1 $cell]
        }
    }
    return [join [lmap part $parts {
        lassign $part count cell
        expr {$count > 1 ? "$count x $cell" : $cell}
    }] " + "]
}

proc chain::table {library} {
    variable loads
    variable scaling
    variable thesis_scaling
    set choices [list \
        "| load | Y | N_o at $scaling | r | built | N_o at $thesis_scaling | r | the thesis builds |" \
        "|---|---|---|---|---|---|---|---|"]
    set candidates [list \
        "| chain | stages | output | S | stages after uxt_inv_1 | cell area (um2) | rise (ps) | fall (ps) | mean (ps) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach load_ff $loads {
        set choice [choose $library [expr {$load_ff / 1e3}]]
        set thesis [thesis_choice [dict get $choice ratio]]
        lappend choices [format "| %s fF | %.1f | %.2f | %d | %d | %.2f | %d | %d |" \
            $load_ff [dict get $choice ratio] [dict get $choice optimum] [dict get $choice r] \
            [llength [dict get $choice built stages]] [dict get $thesis optimum] [dict get $thesis r] \
            [dict get $thesis count]]
        foreach side {built alternate} suffix {"" _alternate} {
            set chain [dict get $choice $side]
            set stages [dict get $chain stages]
            lappend candidates [format "| uxt_chain_%sff%s | %d | %s | %.3f | %s | %.3f | %.1f | %.1f | %.1f |" \
                $load_ff $suffix [llength $stages] \
                [expr {[llength $stages] % 2 ? "Y, inverting" : "X, buffering"}] [dict get $chain scale] \
                [join [lmap stage [lrange $stages 1 end] {sum_text $stage}] "; "] [area $library $stages] \
                [expr {[dict get $chain timing rise delay] * 1e3}] [expr {[dict get $chain timing fall delay] * 1e3}] \
                [expr {[dict get $chain mean] * 1e3}]]
        }
    }
    return "[join $choices \n]\n\n[join $candidates \n]\n"
}

proc chain::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc chain::main {arguments} {
    variable liberty
    switch -- [lindex $arguments 0] {
        spice - verilog {
            if {[llength $arguments] != 3} {
                error "usage: tclsh structures/chain.tcl spice|verilog NAME PATH"
            }
            lassign $arguments what name path
            write $path [$what [describe $name]]
        }
        table {
            if {[llength $arguments] > 2} {
                error "usage: tclsh structures/chain.tcl table ?LIBERTY?"
            }
            set path [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : $liberty}]
            puts -nonewline [table [walk::library $path]]
        }
        default {
            error "usage: tclsh structures/chain.tcl spice|verilog NAME PATH, or table ?LIBERTY?"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chain::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
