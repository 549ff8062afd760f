set compare_here [file dirname [file normalize [info script]]]
source [file join $compare_here .. char session.tcl]
source [file join $compare_here .. char char.tcl]
source [file join $compare_here .. structures bench.tcl]

namespace eval compare {
    variable root [file dirname $::compare_here]

    # Our cell uxt_NAME runs beside the kit's sky130_fd_sc_hd__NAME.
    variable pairs {inv_1 inv_2 inv_4 inv_8 inv_16 buf_4 buf_8 clkbuf_8 clkbuf_16 nand2_1}
    variable ours_prefix uxt_
    variable kit_prefix sky130_fd_sc_hd__
    variable kit_netlists [file join build study kit]

    # In these pairs our resistance from pin A to the gates must be at most
    # the kit's, or the study fails.
    variable strapped {inv_8 inv_16}

    # bench
    # The input is a straight ramp timed 20 to 80 %. The pin capacitance and
    # the energy are read at the 20 fF point, and the fanout load is a
    # multiple of that capacitance.
    variable ramp_ps 50
    variable loads_ff {5 20 100}
    variable capacitance_load_ff 20
    variable energy_load_ff 20
    variable fanout 4
    variable path_load_ff 100

    # The fanout load is not known when the deck is written, so its run is
    # timed for this bound on the pin capacitance for each unit of drive.
    variable capacitance_bound_ff 5

    # Leakage is read with this gmin. At the default of 1e-12 S the kit's
    # inv_16 with A low drew 30.6 pA at tt, of which 1.8 pA was its own;
    # 1e-18 S is within 0.01 % of 1e-21 S on both inv_16 cells.
    variable leakage_gmin 1e-18

    # The kit's inv_1 is also run at this grid point of its own Liberty,
    # the one nearest the ramp and the 20 fF load.
    variable liberty_pair inv_1
    variable liberty_point {slew_ns 0.05 load_pf 0.02}

    # The tables list where ours is over the kit's by more than this share.
    variable loss_share 0.05

    variable vectors {v(in) v(out) i(vsupply) i(vin) v(path_out)}
}

# NETLISTS
# A cell's extracted netlist as signoff extract writes it: its ports, its
# devices and its resistors. Any line that is not one of these, a capacitor
# or a comment makes the netlist garbled.

proc compare::number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "compare: $what '$text' is not a number"
    }
    return $text
}

proc compare::netlist {path name} {
    if {![file readable $path]} {
        error "compare: no extracted netlist $path"
    }
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set ports {}
    set devices {}
    set resistors {}
    set inside 0
    set ended 0
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $name} {
                set ports [lrange $words 2 end]
                set inside 1
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} {
                set inside 0
                set ended 1
            }
            continue
        }
        if {!$inside} {
            continue
        }
        switch -glob -- $head {
            x* {
                if {[llength $words] < 6 || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
                    error "compare: $path line $count is not a transistor: '$line'"
                }
                lappend devices [dict create name [lindex $words 0] drain [lindex $words 1] \
                    gate [lindex $words 2] source [lindex $words 3] model [lindex $words 5]]
            }
            r* {
                if {[llength $words] != 4} {
                    error "compare: $path line $count is not a resistor: '$line'"
                }
                lappend resistors [list [lindex $words 1] [lindex $words 2] \
                    [number [lindex $words 3] "resistance on line $count of $path"]]
            }
            c* {
                if {[llength $words] != 4} {
                    error "compare: $path line $count is not a capacitor: '$line'"
                }
                number [lindex $words 3] "capacitance on line $count of $path"
            }
            default {
                error "compare: $path line $count cannot be read: '$line'"
            }
        }
    }
    if {!$ended} {
        error "compare: $path holds no whole subcircuit $name"
    }
    if {[llength $devices] == 0} {
        error "compare: $path holds no transistor in $name"
    }
    foreach port {A VPWR VGND} {
        if {$port ni $ports} {
            error "compare: $name in $path has no port $port"
        }
    }
    return [dict create ports $ports devices $devices resistors $resistors]
}

# PIN RESISTANCE
# The two-point resistance from a pin to each gate on its net, from the
# resistor network of the net's pieces (PIN and PIN__*): the pin is held
# at 0 V, a unit current enters the gate's node, and the node's voltage is
# the resistance.

proc compare::resistances {resistors from targets} {
    set index {}
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$ohms <= 0} {
            error "compare: resistor $a to $b of $ohms ohm"
        }
        foreach node [list $a $b] {
            if {$node ne $from && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    foreach target $targets {
        if {$target ne $from && ![dict exists $index $target]} {
            error "compare: $target has no resistor to $from"
        }
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    foreach resistor $resistors {
        lassign $resistor a b ohms
        set conductance [expr {1.0 / $ohms}]
        set ends {}
        foreach node [list $a $b] {
            if {$node ne $from} {
                lappend ends [dict get $index $node]
            }
        }
        foreach i $ends {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $conductance}]
        }
        if {[llength $ends] == 2} {
            lassign $ends i j
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $conductance}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $conductance}]
        }
    }

    # right-hand sides
    set columns {}
    foreach target $targets {
        if {$target ne $from} {
            lappend columns [dict get $index $target]
        }
    }
    set width [llength $columns]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $matrix $i]
        foreach column $columns {
            lappend row [expr {$i == $column ? 1.0 : 0.0}]
        }
        lappend rows $row
    }

    # Gauss-Jordan with partial pivoting
    set total [expr {$size + $width}]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $k]) < 1e-15} {
            error "compare: the resistors do not join every node to $from"
        }
        if {$pivot != $k} {
            set swap [lindex $rows $k]
            lset rows $k [lindex $rows $pivot]
            lset rows $pivot $swap
        }
        set lead [lindex $rows $k]
        set scale [lindex $lead $k]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} {
                continue
            }
            set factor [expr {[lindex $rows $i $k] / $scale}]
            if {$factor == 0} {
                continue
            }
            set row [lindex $rows $i]
            for {set j $k} {$j < $total} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $lead $j]}]
            }
            lset rows $i $row
        }
    }

    set result {}
    set column $size
    foreach target $targets {
        if {$target eq $from} {
            lappend result 0.0
            continue
        }
        set i [dict get $index $target]
        lappend result [expr {[lindex $rows $i $column] / [lindex $rows $i $i]}]
        incr column
    }
    return $result
}

proc compare::pin_resistance {netlist pin} {
    set pieces {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b
        set on_a [expr {$a eq $pin || [string match ${pin}__* $a]}]
        set on_b [expr {$b eq $pin || [string match ${pin}__* $b]}]
        if {$on_a != $on_b} {
            error "compare: resistor $a to $b joins net $pin to another net"
        }
        if {$on_a} {
            lappend pieces $resistor
        }
    }
    set gates {}
    foreach device [dict get $netlist devices] {
        set gate [dict get $device gate]
        if {$gate eq $pin || [string match ${pin}__* $gate]} {
            lappend gates $gate
        }
    }
    if {[llength $gates] == 0} {
        error "compare: no gate on net $pin"
    }
    set values [resistances $pieces $pin $gates]
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [dict create gates [llength $gates] mean [expr {$total / [llength $gates]}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# The inner net of a two-stage cell, the one that the devices gated by the
# pin drive: the mean resistance from the first stage's drains, joined as
# one node, to the output stage's gates.
proc compare::inner_resistance {netlist pin} {
    set nets {}
    set drains {}
    foreach device [dict get $netlist devices] {
        set gate [dict get $device gate]
        if {$gate ne $pin && ![string match ${pin}__* $gate]} {
            continue
        }
        foreach terminal {drain source} {
            set node [dict get $device $terminal]
            set net [regsub {__.*$} $node ""]
            if {$net ni {VPWR VGND}} {
                dict set nets $net 1
                lappend drains $node
            }
        }
    }
    if {[dict size $nets] != 1} {
        error "compare: the devices on $pin drive [dict size $nets] inner nets, not one: [dict keys $nets]"
    }
    set net [lindex [dict keys $nets] 0]
    set joined "$net drains"
    set pieces {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohms
        if {[regsub {__.*$} $a ""] ne $net || [regsub {__.*$} $b ""] ne $net} {
            continue
        }
        if {$a in $drains} {
            set a $joined
        }
        if {$b in $drains} {
            set b $joined
        }
        if {$a ne $b} {
            lappend pieces [list $a $b $ohms]
        }
    }
    set gates {}
    foreach device [dict get $netlist devices] {
        set gate [dict get $device gate]
        if {[regsub {__.*$} $gate ""] eq $net} {
            lappend gates [expr {$gate in $drains ? $joined : $gate}]
        }
    }
    if {[llength $gates] == 0} {
        error "compare: no gate on the inner net $net"
    }
    set values [resistances $pieces $joined $gates]
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [dict create net $net gates [llength $gates] mean [expr {$total / [llength $gates]}]]
}

# AREA

proc compare::area {path name} {
    set text [pool::read_text $path "compare: no LEF for the area of $name:"]
    set start [string first "\nMACRO $name\n" $text]
    if {$start < 0} {
        error "compare: $path has no MACRO $name"
    }
    set end [string first "\nEND $name" $text $start]
    if {$end < 0} {
        error "compare: MACRO $name in $path has no END"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $start $end] -> width height]} {
        error "compare: MACRO $name in $path has no SIZE"
    }
    return [expr {[number $width "width of $name"] * [number $height "height of $name"]}]
}

# CELLS

proc compare::cell {pair side} {
    variable ours_prefix
    variable kit_prefix
    if {![regexp {^([a-z]+[0-9]*)_([0-9]+)$} $pair -> family drive]} {
        error "compare: pair $pair is not FAMILY_DRIVE"
    }
    if {![dict exists $method::families $family]} {
        error "compare: pair $pair is of no known family"
    }
    set prefix [expr {$side eq "ours" ? $ours_prefix : $kit_prefix}]
    return [dict merge [dict get $method::families $family] \
        [dict create name $prefix$pair family $family drive $drive]]
}

proc compare::netlist_path {name side} {
    variable root
    variable kit_netlists
    if {$side eq "ours"} {
        return [file join $root build extracted $name.spice]
    }
    return [file join $root $kit_netlists $name.spice]
}

proc compare::lef_path {name side} {
    variable root
    if {$side eq "ours"} {
        return [file join $root lef $name.lef]
    }
    return [file join [char::pdk] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

# The common driver is the kit's inverter of a quarter of the drive, at
# least inv_1.
proc compare::driver {cell} {
    variable kit_prefix
    set drive [expr {max(1, [dict get $cell drive] / 4)}]
    if {$drive ni {1 2 4}} {
        error "compare: no kit inverter of drive $drive to drive [dict get $cell name]"
    }
    return ${kit_prefix}inv_$drive
}

# The arc from A: its output, sense and the levels of the other inputs.
proc compare::arc {cell} {
    foreach arc [method::arcs $cell] {
        if {[dict get $arc input] eq "A"} {
            return $arc
        }
    }
    error "compare: [dict get $cell name] has no arc from A"
}

# KIT LIBERTY
# One cell's group from the kit's Liberty of a corner, cut out of the file
# before it is parsed.

proc compare::liberty_path {corner} {
    return [file join [char::pdk] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

proc compare::liberty_cell {path name} {
    set text [pool::read_text $path "compare: cannot read"]
    set start [string first "cell (\"$name\")" $text]
    if {$start < 0} {
        error "compare: $path has no cell $name"
    }
    set depth 0
    set length [string length $text]
    for {set position [string first "\{" $text $start]} {$position < $length} {incr position} {
        switch -- [string index $text $position] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    break
                }
            }
        }
    }
    if {$depth != 0} {
        error "compare: cell $name in $path is not closed"
    }
    set statements [liberty::parse [string range $text $start $position]]
    return [lindex $statements 0 3]
}

# The grid point of the cell's A to Y tables nearest the wanted slew and
# load, with the table delays there, in ns and pF.
proc compare::liberty_delays {cell_body slew_ns load_pf} {
    set timing {}
    foreach pin [liberty::groups $cell_body pin] {
        foreach group [liberty::groups [lindex $pin 3] timing] {
            if {[liberty::attribute [lindex $group 3] related_pin] eq "A"} {
                set timing [lindex $group 3]
            }
        }
    }
    if {$timing eq ""} {
        error "compare: the kit's Liberty has no timing from A"
    }
    set result {}
    foreach table {cell_rise cell_fall} edge {rise fall} {
        set found [liberty::groups $timing $table]
        if {[llength $found] != 1} {
            error "compare: the kit's Liberty has [llength $found] $table tables from A"
        }
        set group [lindex $found 0]
        set slews [split [string map {" " ""} [lindex [liberty::attribute [lindex $group 3] index_1] 0]] ,]
        set loads [split [string map {" " ""} [lindex [liberty::attribute [lindex $group 3] index_2] 0]] ,]
        set row [nearest $slews $slew_ns]
        set column [nearest $loads $load_pf]
        dict set result slew_ns [lindex $slews $row]
        dict set result load_pf [lindex $loads $column]
        dict set result $edge [lindex [liberty::values $group] $row $column]
    }
    return $result
}

proc compare::nearest {values wanted} {
    set best 0
    set index 0
    foreach value $values {
        if {abs($value - $wanted) < abs([lindex $values $best] - $wanted)} {
            set best $index
        }
        incr index
    }
    return $best
}

# TIMING
# Each point runs the input up and then down, each edge given a window of
# the ramp, a settling time for each stage and one more for the common
# driver, and a time in proportion to load over drive at the slower
# output's rate. Times in ns, loads in pF.

proc compare::plan {cell slew_ns load_pf} {
    set points {{0 0} {1 1}}
    set ramp [expr {$slew_ns * [dict get [session::measures $points] length]}]
    set rate [tcl::mathfunc::max {*}[dict values $method::settle_ns_per_pf]]
    set window [expr {$ramp + $method::settle_ns * ([dict get $cell stages] + 1) \
        + $rate * $load_pf / [dict get $cell drive]}]
    set first $method::first_edge_ns
    set second [expr {$first + $window}]
    return [dict create slew $slew_ns ramp $ramp first $first second $second stop [expr {$second + $window}]]
}

# The points of a session: a label, the load in pF (or the fanout's bound)
# and the input slew in ns.
proc compare::points {job} {
    variable ramp_ps
    variable loads_ff
    variable capacitance_load_ff
    variable energy_load_ff
    variable path_load_ff
    variable fanout
    variable capacitance_bound_ff
    foreach load [list $capacitance_load_ff $energy_load_ff $path_load_ff] {
        if {[lsearch -exact $loads_ff $load] < 0} {
            error "compare: the load $load fF that a figure is read at is not one of $loads_ff"
        }
    }
    set slew [expr {$ramp_ps / 1000.0}]
    set points {}
    set bound [expr {$fanout * $capacitance_bound_ff * [dict get $job cell drive] / 1000.0}]
    foreach load $loads_ff {
        lappend points [dict create label $load load [expr {$load / 1000.0}] slew $slew]
        if {$load eq $capacitance_load_ff} {
            lappend points [dict create label fanout load $bound slew $slew]
        }
    }
    if {[dict exists $job liberty]} {
        lappend points [dict create label liberty load [dict get $job liberty load_pf] \
            slew [dict get $job liberty slew_ns]]
    }
    return $points
}

# DECK
# One session a cell and corner: the cell with its load, and beside it the
# common driver feeding a second copy of the cell loaded with the path
# load, on supplies of their own. The points step the loads, and then the
# operating point of every input state gives the leakage.

proc compare::instance {label cell ports nodes supply} {
    set connections {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend connections $supply}
            VGND - VNB {lappend connections 0}
            default {
                if {![dict exists $nodes $port]} {
                    error "compare: [dict get $cell name] has port $port that its family does not name"
                }
                lappend connections [dict get $nodes $port]
            }
        }
    }
    return "$label [join $connections] [dict get $cell name]"
}

proc compare::deck {job} {
    variable fanout
    variable path_load_ff
    variable capacitance_load_ff
    variable leakage_gmin
    variable vectors
    set cell [dict get $job cell]
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set arc [arc $cell]
    set output [dict get $arc output]
    set step [expr {$method::max_step_ps * 1e-12}]
    set first [expr {$method::first_edge_ns * 1e-9}]
    set ramp [session::pwl {{0 0} {1 1}} $first slew second vdd]

    set lines [list "* [dict get $job side] [dict get $cell name] at [dict get $corner name]"]
    lappend lines {*}[session::models [dict get $job pdk] $corner]
    foreach path [lsort -unique [list [dict get $job netlist] [dict get $job driver netlist]]] {
        lappend lines ".include $path"
    }
    set parameters {slew=1e-10 second=1e-9 load=1e-15}
    foreach pin [dict get $cell inputs] {
        lappend parameters level_$pin=0
    }
    lappend lines ".param [join $parameters]"

    # cell
    # An op analysis takes a source's dc value and a transient its
    # waveform, so the same sources serve the leakage states and the edges.
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines "Vin in 0 dc {level_A} pwl([join $ramp])"
    set nodes [dict create A in $output out]
    set path_nodes [dict create A path_mid $output path_out]
    dict for {pin level} [dict get $arc side] {
        set held [expr {$level ? "{vdd}" : 0}]
        lappend lines "Vside_$pin side_$pin 0 dc {level_$pin} pwl(0 $held 1 $held)"
        dict set nodes $pin side_$pin
        dict set path_nodes $pin [expr {$level ? "vpath" : 0}]
    }
    lappend lines [instance Xcell $cell [dict get $job ports] $nodes vdd]
    lappend lines "Cload out 0 {load}"

    # path
    set driver [dict get $job driver]
    lappend lines "Vpath vpath 0 {vdd}"
    lappend lines "Vpath_in path_in 0 pwl([join $ramp])"
    lappend lines [instance Xdriver [dict create name [dict get $driver name]] [dict get $driver ports] \
        {A path_in Y path_mid} vpath]
    lappend lines [instance Xpath $cell [dict get $job ports] $path_nodes vpath]
    lappend lines "Cpath path_out 0 ${path_load_ff}f"

    lappend lines ".options klu"
    lappend lines ".save [join $vectors]"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    foreach point [points $job] {
        set label [dict get $point label]
        set plan [plan $cell [dict get $point slew] [dict get $point load]]
        lappend lines "alterparam slew=[expr {[dict get $point slew] * 1e-9}]"
        lappend lines "alterparam second=[expr {[dict get $plan second] * 1e-9}]"
        if {$label ne "fanout"} {
            lappend lines "alterparam load=[expr {[dict get $point load] * 1e-12}]"
        }
        lappend lines "reset"
        lappend lines "tran $step [expr {[dict get $plan stop] * 1e-9}] 0 $step"
        lappend lines "wrdata point_$label.txt [join $vectors]"

        # The fanout load is four times the pin capacitance of this point,
        # measured here in ngspice; the study measures it again from the
        # waveform and checks the two.
        if {$label eq $capacitance_load_ff} {
            set from [expr {[dict get $plan first] * 1e-9}]
            set middle [expr {[dict get $plan second] * 1e-9}]
            set to [expr {[dict get $plan stop] * 1e-9}]
            lappend lines "meas tran charge_rise integ i(vin) from=$from to=$middle"
            lappend lines "meas tran charge_fall integ i(vin) from=$middle to=$to"
            lappend lines "let fanout_load = $fanout * (charge_fall - charge_rise) / (2 * $vdd)"
            lappend lines "print fanout_load"
            lappend lines "alterparam load=\$&fanout_load"
        }
        lappend lines "destroy all"
    }

    # leakage
    set index 0
    foreach state [method::states [dict get $cell inputs]] {
        dict for {pin level} $state {
            lappend lines "alterparam level_$pin=[expr {$level ? $vdd : 0}]"
        }
        # An option set before reset is lost, so gmin follows it.
        lappend lines "reset" "option gmin=$leakage_gmin" "op" "echo state $index" "print i(vsupply)"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# MEASURING
# Both edges of one point. The input rises at `first` and falls at
# `second`; each edge is timed from the input's crossing of half vdd to the
# output's, and its charges are taken over its window. Results are keyed
# by the output's edge, times in ns and charges in C.

proc compare::edges {wave plan vdd inverting {output v(out)}} {
    set times [dict get $wave time]
    set input [dict get $wave v(in)]
    set values [dict get $wave $output]
    set delay [dict get $method::thresholds delay]
    set lower [dict get $method::thresholds lower]
    set upper [dict get $method::thresholds upper]
    set limit [expr {$method::settle_share * $vdd}]
    set result {}
    foreach name {first second} next {second stop} in_direction {rise fall} {
        set from [expr {[dict get $plan $name] * 1e-9}]
        set to [expr {[dict get $plan $next] * 1e-9}]
        set out_direction [expr {($in_direction eq "rise") != $inverting ? "rise" : "fall"}]
        set out_start [expr {$out_direction eq "rise" ? 0.0 : $vdd}]
        set out_end [expr {$vdd - $out_start}]
        set level [measure::value_at $times $values $from]
        if {abs($level - $out_start) > $limit} {
            error "compare: $output at [format %.4g $level] V, not at its rail, when the input starts to $in_direction"
        }
        set level [measure::value_at $times $values $to]
        if {abs($level - $out_end) > $limit} {
            error "compare: $output at [format %.4g $level] V has not settled [format %.3f [dict get $plan $next]] ns into the run"
        }
        set input_slew [expr {[measure::slew $times $input $in_direction $from $vdd $lower $upper] * 1e9}]
        if {abs($input_slew - [dict get $plan slew]) > 0.01 * [dict get $plan slew]} {
            error "compare: input slew [format %.4f $input_slew] ns is not the planned [dict get $plan slew] ns"
        }
        set t_in [measure::crossing $times $input [expr {$delay * $vdd}] $in_direction $from]
        set t_out [measure::crossing $times $values [expr {$delay * $vdd}] $out_direction $from]
        set edge [dict create \
            delay [expr {($t_out - $t_in) * 1e9}] \
            slew [expr {[measure::slew $times $values $out_direction $from $vdd $lower $upper] * 1e9}]]
        if {$output eq "v(out)"} {
            dict set edge supply_charge [expr {-[measure::integral $times [dict get $wave i(vsupply)] $from $to]}]
            dict set edge input_charge [expr {-[measure::integral $times [dict get $wave i(vin)] $from $to]}]
        }
        dict set result $out_direction $edge
    }
    return $result
}

# Pin capacitance: the charge into the pin over the swing, mean of the
# rising and the falling input.
proc compare::capacitance {edges vdd inverting} {
    set rising [expr {$inverting ? "fall" : "rise"}]
    set falling [expr {$inverting ? "rise" : "fall"}]
    return [expr {([dict get $edges $rising input_charge] - [dict get $edges $falling input_charge]) / (2.0 * $vdd)}]
}

# Energy a transition: the supply's energy over a whole cycle, less the
# C V^2 that the load takes from it, halved.
proc compare::energy {edges vdd load} {
    set charge [expr {[dict get $edges rise supply_charge] + [dict get $edges fall supply_charge]}]
    return [expr {($vdd * $charge - $load * $vdd * $vdd) / 2.0}]
}

proc compare::mean {edges key} {
    return [expr {([dict get $edges rise $key] + [dict get $edges fall $key]) / 2.0}]
}

# Leakage: one power for each input state, every state once. Gives the
# mean in W.
proc compare::leakage {inputs states} {
    set wanted [method::states $inputs]
    set seen {}
    set total 0.0
    foreach pair $states {
        lassign $pair state watts
        if {[lsearch -exact $wanted $state] < 0} {
            error "compare: leakage state '$state' is not a state of inputs '$inputs'"
        }
        if {[lsearch -exact $seen $state] >= 0} {
            error "compare: leakage state '$state' is given twice"
        }
        lappend seen $state
        set total [expr {$total + [number $watts "leakage at '$state'"]}]
    }
    foreach state $wanted {
        if {[lsearch -exact $seen $state] < 0} {
            error "compare: no leakage for input state '$state'"
        }
    }
    return [expr {$total / [llength $wanted]}]
}

# The value that ngspice printed for a vector, from its log.
proc compare::printed {log name} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
        error "compare: $log holds no value of $name"
    }
    return [number $value "$name in $log"]
}

# The figures of one session from the files in its run folder.
proc compare::session_result {job folder} {
    variable vectors
    variable fanout
    variable capacitance_load_ff
    variable energy_load_ff
    variable path_load_ff
    set cell [dict get $job cell]
    set vdd [dict get $job corner vdd]
    set inverting [expr {[dict get [arc $cell] sense] eq "negative_unate"}]
    set log [file join $folder deck.log]
    bench::check_log $log

    set result [dict create]
    set loads {}
    foreach point [points $job] {
        set label [dict get $point label]
        set path [file join $folder point_$label.txt]
        set wave [measure::read $path [list time {*}$vectors]]
        set load [dict get $point load]
        if {$label eq "fanout"} {
            set load [expr {[printed $log fanout_load] * 1e12}]
            set bound [dict get $point load]
            set wanted [expr {$fanout * [dict get $result capacitance] * 1e12}]
            if {abs($load - $wanted) > 0.005 * $wanted} {
                error "compare: the fanout load [format %.4g $load] pF is not $fanout times the pin capacitance, [format %.4g $wanted] pF ($path)"
            }
            if {$load > $bound} {
                error "compare: the fanout load [format %.4g $load] pF is over the bound [format %.4g $bound] pF that timed its run ($path)"
            }
        }
        set plan [plan $cell [dict get $point slew] [dict get $point load]]
        if {[catch {edges $wave $plan $vdd $inverting} edges]} {
            error "$edges ($path)"
        }
        dict set result points $label [dict create load_pf $load edges $edges]
        if {$label eq $capacitance_load_ff} {
            dict set result capacitance [capacitance $edges $vdd $inverting]
        }
        if {$label eq $energy_load_ff} {
            dict set result energy [energy $edges $vdd [expr {$load * 1e-12}]]
        }
        if {$label eq $path_load_ff} {
            if {[catch {edges $wave $plan $vdd [expr {!$inverting}] v(path_out)} path_edges]} {
                error "$path_edges ($path)"
            }
            dict set result path $path_edges
        }
    }

    set states [method::states [dict get $cell inputs]]
    set currents [session::supply_currents $log [llength $states]]
    set pairs {}
    foreach state $states current $currents {
        lappend pairs [list $state [expr {-$current * $vdd}]]
    }
    dict set result states $pairs
    dict set result leakage [leakage [dict get $cell inputs] $pairs]
    return $result
}

# WORKERS
# Each worker has its own run folder and runs one ngspice session at a
# time on one thread. A session's figures are read from its folder before
# the worker takes the next one.

proc compare::run {jobs workers} {
    set results {}
    set outcomes [pool::run $jobs compare::begin compare::finish -workers $workers -label compare::session_label]
    foreach job $jobs outcome $outcomes {
        dict set results [dict get $job corner name] [dict get $job pair] [dict get $job side] $outcome
    }
    return $results
}

proc compare::folder {worker} {
    variable root
    return [file join $root build study compare work $worker]
}

proc compare::begin {job worker} {
    set folder [folder $worker]
    file delete -force $folder
    file mkdir $folder
    session::write [file join $folder deck.sp] [deck $job]
    return [pool::ngspice $folder $bench::defines]
}

proc compare::session_label {job} {
    return "[dict get $job cell name] at [dict get $job corner name]"
}

proc compare::finish {job worker} {
    set used [pool::shell_seconds [file join [folder $worker] cpu.txt]]
    set result [session_result $job [folder $worker]]
    puts [format "compare: %s done in %.1f CPU-s" [session_label $job] $used]
    return $result
}

# TABLES
# Ratios are ours over the kit's, so a ratio over 1 is where we spend more
# (area, load, time, energy, leakage or resistance) than the kit.

proc compare::ratio {ours kit} {
    if {$kit == 0} {
        error "compare: the kit's value is zero, so no ratio"
    }
    return [expr {double($ours) / $kit}]
}

# A markdown table. Each row is {label pair edge}, and each quantity
# {heading format key}; a value is found under the pair's side by the key
# and then the edge, if the row names one. Each quantity takes a column of
# ours and the kit's and a column of the ratio.
proc compare::table {figures quantities rows {first cell}} {
    set heading [list $first]
    set rule [list ---]
    foreach quantity $quantities {
        lappend heading "[lindex $quantity 0], ours / kit" ratio
        lappend rule ---: ---:
    }
    set lines [list "| [join $heading { | }] |" "| [join $rule { | }] |"]
    foreach row $rows {
        lassign $row label pair edge
        set cells [list $label]
        foreach quantity $quantities {
            lassign $quantity title format key
            set ours [dict get $figures $pair ours {*}$key {*}$edge]
            set kit [dict get $figures $pair kit {*}$key {*}$edge]
            lappend cells "[format $format $ours] / [format $format $kit]" [format %.2f [ratio $ours $kit]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Where ours exceeds the kit's by more than `share`: a list of {pair
# heading ratio}.
proc compare::losses {figures quantities pairs share} {
    set found {}
    foreach pair $pairs {
        foreach quantity $quantities {
            lassign $quantity title format key short
            set value [ratio [dict get $figures $pair ours {*}$key] [dict get $figures $pair kit {*}$key]]
            if {$value > 1.0 + $share} {
                lappend found [list $pair [expr {$short eq "" ? $title : $short}] [format %.2f $value]]
            }
        }
    }
    return $found
}

# The pairs of `held` whose pin resistance is over the kit's, each as
# {pair ours kit}.
proc compare::unstrapped {figures held} {
    set over {}
    foreach pair $held {
        set ours [dict get $figures $pair ours resistance]
        set kit [dict get $figures $pair kit resistance]
        if {$ours > $kit} {
            lappend over [list $pair $ours $kit]
        }
    }
    return $over
}

# Figures in the tables' units: um2, fF, ps, fJ, pW and ohm.
proc compare::figures {session static} {
    set figures [dict create \
        area [dict get $static area] \
        resistance [dict get $static resistance mean] \
        capacitance [expr {[dict get $session capacitance] * 1e15}] \
        energy [expr {[dict get $session energy] * 1e15}] \
        leakage [expr {[dict get $session leakage] * 1e12}]]
    if {[dict exists $static inner]} {
        dict set figures inner [dict get $static inner mean]
    }
    dict for {label point} [dict get $session points] {
        foreach key {delay slew} {
            foreach edge {rise fall} {
                dict set figures $key $label $edge [expr {[dict get $point edges $edge $key] * 1000}]
            }
            dict set figures $key $label mean [expr {[mean [dict get $point edges] $key] * 1000}]
        }
    }
    foreach edge {rise fall} {
        dict set figures path $edge [expr {[dict get $session path $edge delay] * 1000}]
    }
    dict set figures path mean [expr {[mean [dict get $session path] delay] * 1000}]
    return $figures
}

proc compare::label {pair} {
    if {$pair eq "nand2_1"} {
        return "nand2_1, A with B high"
    }
    return $pair
}

proc compare::report {figures corner pairs} {
    variable fanout
    variable loss_share
    set loads [list fanout "$fanout C_A" 5 "5 fF" 20 "20 fF" 100 "100 fF"]
    set cell_quantities {
        {"area, um2" %.2f area area}
        {"C_A, fF" %.2f capacitance C_A}
        {"energy at 20 fF, fJ" %.2f energy energy}
        {"leakage, pW" %.1f leakage leakage}
        {"A to gates, ohm" %.0f resistance "pin resistance"}
    }
    set rows {}
    set edge_rows {}
    foreach pair $pairs {
        lappend rows [list [label $pair] $pair {}]
        foreach edge {rise fall} {
            lappend edge_rows [list "[label $pair], output $edge" $pair $edge]
        }
    }
    set every $cell_quantities
    set text "### $corner\n\n"
    append text "Area, load, energy and leakage:\n\n[table $figures $cell_quantities $rows]\n\n"
    foreach {key name} {delay Delay slew Slew} {
        set mean {}
        set each {}
        dict for {label heading} $loads {
            lappend mean [list "$heading, ps" %.1f [list $key $label mean] "$key at $heading"]
            lappend each [list "$heading, ps" %.1f [list $key $label]]
        }
        if {$key eq "delay"} {
            lappend mean [list "path into 100 fF, ps" %.1f {path mean} "path delay"]
        }
        lappend every {*}$mean
        append text "$name, mean of both output edges:\n\n[table $figures $mean $rows]\n\n"
        append text "$name of each output edge:\n\n[table $figures $each $edge_rows]\n\n"
    }
    set inner_quantity {{"inner net to gates, ohm" %.0f inner "inner resistance"}}
    set staged {}
    set staged_rows {}
    foreach pair $pairs {
        if {[dict exists $figures $pair ours inner]} {
            lappend staged $pair
            lappend staged_rows [list [label $pair] $pair {}]
        }
    }
    if {[llength $staged] > 0} {
        append text "Inner net of the two-stage cells, from the first stage's drains to the output stage's gates:\n\n"
        append text "[table $figures $inner_quantity $staged_rows]\n\n"
    }
    set found {}
    foreach item [concat [losses $figures $every $pairs $loss_share] [losses $figures $inner_quantity $staged $loss_share]] {
        lassign $item pair title value
        dict lappend found $pair "$title $value"
    }
    set items {}
    dict for {pair list} $found {
        lappend items "[label $pair] ([join $list {, }])"
    }
    if {[llength $items] == 0} {
        lappend items none
    }
    append text "Ratios over [format %.2f [expr {1 + $loss_share}]]: [join $items {; }].\n\n"
    return $text
}

# RUN

# What a run ran on: the commit, whether the tree had changes, ngspice's
# version and a digest of the netlists.
proc compare::provenance {netlists} {
    variable root
    set commit unknown
    set changed ""
    catch {
        set commit [exec git -C $root rev-parse --short HEAD]
        if {[exec git -C $root status --porcelain] ne ""} {
            set changed " with uncommitted changes"
        }
    }
    set version unknown
    catch {exec ngspice -v} text
    regexp {ngspice-[0-9.]+} $text version
    set digest [string range [lindex [exec sh -c "cat [join $netlists] | sha256sum"] 0] 0 11]
    return "commit $commit$changed, $version, netlists digest $digest"
}

proc compare::main {arguments} {
    variable root
    variable pairs
    variable ours_prefix
    variable strapped
    variable liberty_pair
    variable liberty_point
    set command [string trim "tclsh study/compare.tcl $arguments"]
    set workers 2
    set chosen_pairs $pairs
    set chosen_corners {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -workers {set arguments [lassign $arguments workers]}
            -pairs {set arguments [lassign $arguments chosen_pairs]}
            -corners {set arguments [lassign $arguments chosen_corners]}
            default {error "usage: tclsh study/compare.tcl ?-workers N? ?-pairs PAIRS? ?-corners CORNERS?"}
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "compare: -workers needs a count of one or more"
    }
    foreach pair $chosen_pairs {
        if {$pair ni $pairs} {
            error "compare: $pair is not a pair of the study"
        }
    }
    set corners [method::corners [file join $root signoff uxtaper.limits.toml]]
    if {[llength $chosen_corners] == 0} {
        set chosen_corners [dict keys $corners]
    }
    foreach name $chosen_corners {
        if {![dict exists $corners $name]} {
            error "compare: no corner $name in the locked limits"
        }
    }
    set started [clock milliseconds]
    set own_before [pool::cpu_seconds own]
    set children_before [pool::cpu_seconds children]

    # netlists, areas and pin resistances
    set static {}
    set netlists {}
    foreach pair $chosen_pairs {
        foreach side {ours kit} {
            set cell [cell $pair $side]
            set name [dict get $cell name]
            set path [netlist_path $name $side]
            set netlist [netlist $path $name]
            lappend netlists $path
            dict set static $pair $side [dict create cell $cell path $path netlist $netlist \
                area [area [lef_path $name $side] $name] \
                resistance [pin_resistance $netlist A]]
            if {[dict get $cell stages] == 2} {
                dict set static $pair $side inner [inner_resistance $netlist A]
            }
        }
    }

    # jobs
    set jobs {}
    set liberty {}
    foreach corner_name $chosen_corners {
        set corner [dict get $corners $corner_name]
        if {$liberty_pair in $chosen_pairs} {
            set body [liberty_cell [liberty_path $corner_name] [dict get $static $liberty_pair kit cell name]]
            dict set liberty $corner_name [liberty_delays $body \
                [dict get $liberty_point slew_ns] [dict get $liberty_point load_pf]]
        }
        foreach pair $chosen_pairs {
            foreach side {ours kit} {
                set cell [dict get $static $pair $side cell]
                set driver_name [driver $cell]
                set driver_path [netlist_path $driver_name kit]
                set driver_netlist [netlist $driver_path $driver_name]
                lappend netlists $driver_path
                set job [dict create side $side pair $pair cell $cell corner $corner pdk [char::pdk] \
                    netlist [dict get $static $pair $side path] \
                    ports [dict get $static $pair $side netlist ports] \
                    driver [dict create name $driver_name netlist $driver_path \
                        ports [dict get $driver_netlist ports]]]
                if {$side eq "kit" && $pair eq $liberty_pair} {
                    dict set job liberty [dict get $liberty $corner_name]
                }
                lappend jobs $job
            }
        }
    }

    # sessions
    puts "compare: [llength $jobs] sessions on $workers workers"
    if {[catch {run $jobs $workers} results]} {
        error "compare: $results"
    }
    set children [expr {[pool::cpu_seconds children] - $children_before}]

    # figures
    set text "Run: `$command` on [provenance [lsort -unique $netlists]],\
        pairs [join $chosen_pairs {, }], corners [join $chosen_corners {, }].\n\n"
    foreach corner_name $chosen_corners {
        set figures {}
        foreach pair $chosen_pairs {
            foreach side {ours kit} {
                dict set figures $pair $side [figures [dict get $results $corner_name $pair $side] \
                    [dict get $static $pair $side]]
            }
        }
        append text [report $figures $corner_name $chosen_pairs]
        if {[dict exists $liberty $corner_name]} {
            set table [dict get $liberty $corner_name]
            set point [dict get $results $corner_name $liberty_pair kit points liberty edges]
            foreach edge {rise fall} {
                set bench [dict get $point $edge delay]
                append text [format "The kit's %s at %s, %.4f ns ramp into %.4f pF: %s delay %.1f ps in the bench, %.1f ps in its Liberty (%+.1f %%).\n" \
                    [dict get $static $liberty_pair kit cell name] $corner_name [dict get $table slew_ns] \
                    [dict get $table load_pf] $edge [expr {$bench * 1000}] [expr {[dict get $table $edge] * 1000}] \
                    [expr {($bench / [dict get $table $edge] - 1) * 100}]]
            }
            append text \n
        }
    }
    set folder [file join $root build study compare]
    file mkdir $folder
    session::write [file join $folder tables.md] $text
    session::write [file join $folder results.tcl] "[list results $results]\n"
    puts $text
    puts "compare: wrote build/study/compare/tables.md"

    # resistances
    foreach pair $chosen_pairs {
        set ours [dict get $static $pair ours resistance]
        set kit [dict get $static $pair kit resistance]
        puts [format "compare: %s pin A to its %d gates %.0f ohm mean (%.0f to %.0f), the kit's %d gates %.0f ohm mean (%.0f to %.0f)" \
            $pair [dict get $ours gates] [dict get $ours mean] [dict get $ours least] [dict get $ours greatest] \
            [dict get $kit gates] [dict get $kit mean] [dict get $kit least] [dict get $kit greatest]]
        if {[dict exists $static $pair ours inner]} {
            set ours [dict get $static $pair ours inner]
            set kit [dict get $static $pair kit inner]
            puts [format "compare: %s inner net %s to its %d gates %.0f ohm mean, the kit's %s to its %d gates %.0f ohm mean" \
                $pair [dict get $ours net] [dict get $ours gates] [dict get $ours mean] \
                [dict get $kit net] [dict get $kit gates] [dict get $kit mean]]
        }
    }
    set own [expr {[pool::cpu_seconds own] - $own_before}]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "compare: study took %.1f CPU-s (%.2f CPU-min): ngspice %.1f CPU-s, Tcl %.1f CPU-s, in %.1f s wall, %d sessions on %d workers" \
        [expr {$children + $own}] [expr {($children + $own) / 60.0}] $children $own $wall [llength $jobs] $workers]

    # strapped inputs
    set held {}
    foreach pair $strapped {
        if {$pair in $chosen_pairs} {
            lappend held $pair
        }
    }
    set resistances {}
    foreach pair $held {
        foreach side {ours kit} {
            dict set resistances $pair $side resistance [dict get $static $pair $side resistance mean]
        }
    }
    set over [unstrapped $resistances $held]
    if {[llength $over] > 0} {
        set lines {}
        foreach item $over {
            lassign $item pair ours kit
            lappend lines [format "%s%s pin A to gates %.0f ohm, over the kit's %.0f ohm" $ours_prefix $pair $ours $kit]
        }
        error "compare: [join $lines "; "]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set env(OMP_NUM_THREADS) 1
    if {[catch {compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
