namespace eval ring {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Ring stages after the enabling uxt_nand2_1, by kind of cell. With the
    # NAND's inversion the loop is odd, and a taper adds inverters in pairs.
    variable stages {inverter 30 buffer 15}

    # The NAND has the drive of uxt_inv_1. A cell whose input is more than
    # about four times that of uxt_inv_1 is reached through a pair of
    # inverters, so that no stage drives more than about four times the
    # input of a cell of its own drive. tests/ring.test holds each taper to
    # the typical Liberty.
    variable tapers {
        uxt_inv_1     {}
        uxt_inv_2     {}
        uxt_inv_4     {}
        uxt_inv_8     {uxt_inv_2 uxt_inv_4}
        uxt_inv_16    {uxt_inv_4 uxt_inv_8}
        uxt_buf_4     {}
        uxt_buf_8     {}
        uxt_clkbuf_8  {uxt_inv_2 uxt_inv_4}
        uxt_clkbuf_16 {uxt_inv_2 uxt_inv_4}
    }

    # Signal pins of the cells a ring is made of.
    variable pins {
        inverter {A Y}
        buffer {A X}
    }

    variable gate uxt_nand2_1
    variable probe uxt_inv_1
}

# DESCRIPTION
# A ring is uxt_nand2_1 with the feedback on A and EN on B, its taper and
# its stages. node_00 is the NAND's output and node_NN the output of the
# NN-th element after it; the last node returns to A. With EN low the NAND
# output is 1 and every node settles. uxt_inv_1 taps node_01, and a second
# uxt_inv_1 restores the level wherever OUT would otherwise idle at 0.

proc ring::kind {cell} {
    if {[regexp {^uxt_inv_[0-9]+$} $cell]} {
        return inverter
    }
    if {[regexp {^uxt_(clk)?buf_[0-9]+$} $cell]} {
        return buffer
    }
    error "ring: $cell cannot drive a ring"
}

proc ring::describe {cell} {
    variable stages
    variable tapers
    variable pins
    variable gate
    variable probe
    set kind [kind $cell]
    if {![dict exists $tapers $cell]} {
        error "ring: no taper is set for $cell"
    }
    set elements {}
    foreach taper [dict get $tapers $cell] index [lsearch -all [dict get $tapers $cell] *] {
        if {[kind $taper] ne "inverter"} {
            error "ring: taper stage $taper of $cell is not an inverter"
        }
        lappend elements [list taper_[expr {$index + 1}] $taper A Y]
    }
    set count [dict get $stages $kind]
    lassign [dict get $pins $kind] input output
    for {set index 1} {$index <= $count} {incr index} {
        lappend elements [list [format stage_%02d $index] $cell $input $output]
    }
    set inversions 1
    foreach element $elements {
        incr inversions [expr {[kind [lindex $element 1]] eq "inverter"}]
    }
    if {$inversions % 2 == 0} {
        error "ring: the ring of $cell has $inversions inversions and would latch"
    }

    # loop
    set last [format node_%02d [llength $elements]]
    set loop [list [list enable $gate A Y $last node_00]]
    set level 1
    set levels [list $level]
    foreach element $elements index [lsearch -all $elements *] {
        lassign $element name element_cell input output
        lappend loop [list $name $element_cell $input $output \
            [format node_%02d $index] [format node_%02d [expr {$index + 1}]]]
        if {[kind $element_cell] eq "inverter"} {
            set level [expr {!$level}]
        }
        lappend levels $level
    }

    # probe
    set tapped node_01
    if {[lindex $levels 1] == 0} {
        set probes [list [list tap $probe A Y $tapped OUT]]
    } else {
        set probes [list [list tap $probe A Y $tapped tap_y] [list restore $probe A Y tap_y OUT]]
    }
    return [dict create name uxt_ring_[string range $cell 4 end] cell $cell \
        loop $loop probes $probes tapped $tapped idle $levels]
}

# The instances of a description, each {cell name {pin net ...}}, with
# EN on the NAND's B and the bodies on the rails.
proc ring::instances {description} {
    set instances {}
    foreach element [concat [dict get $description loop] [dict get $description probes]] {
        lassign $element name cell input output from to
        set connections [list $input $from]
        if {$name eq "enable"} {
            lappend connections B EN
        }
        lappend connections $output $to VGND VGND VNB VGND VPB VPWR VPWR VPWR
        lappend instances [list $cell $name $connections]
    }
    return $instances
}

# NETLIST
# The LVS reference: cell instances only, in each cell's port order as its
# schematic netlist gives it. Taps hold no device and are left out.

proc ring::ports {cell} {
    variable root
    set path [file join $root build spice $cell.spice]
    if {![file readable $path]} {
        error "ring: no schematic netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell (.+)$" $text -> ports]} {
        error "ring: $path holds no subcircuit $cell"
    }
    return [string trim $ports]
}

proc ring::spice {description} {
    return [subcircuit [dict get $description name] {EN OUT VPWR VGND} [instances $description] structures/ring.tcl]
}

# A subcircuit of cell instances, each {cell name {pin net ...}}, as the
# structures write their LVS references.
proc ring::subcircuit {name ports instances writer} {
    set lines [list "* $name, written by $writer" ".subckt $name [join $ports]"]
    foreach instance $instances {
        lassign $instance cell instance_name connections
        set nets {}
        foreach port [ports $cell] {
            if {![dict exists $connections $port]} {
                error "$name: $instance_name leaves port $port of $cell open"
            }
            lappend nets [dict get $connections $port]
        }
        lappend lines "X$instance_name [join $nets] $cell"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh structures/ring.tcl CELL OUTPUT.spice"
        exit 1
    }
    lassign $argv cell path
    if {[catch {
        set text [ring::spice [ring::describe $cell]]
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    } message]} {
        puts stderr $message
        exit 1
    }
}
