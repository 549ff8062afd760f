namespace eval chain_floorplan {
    # A chain is one row of the same height and tracks as a ring's rows.
    # Each stage takes its input net on the input track and drives its
    # output net on the output track above its pads, so that the nets of a
    # stage of cells in parallel never cross. The output track clears the
    # VPWR rail by the widened met1 spacing.
    variable output_track {2055 2285}
    variable output_pad_y 1950

    # A net steps from the output track down to the input track in the tap
    # that opens the next stage, on a met1 jog of this width.
    variable jog_width 230
}

# CONNECTIONS
# Where a pin meets its track: the pin's own met1 where the cell has some
# on the track, or else a pad on its li1. Each is {shapes x1 x2}, the
# shapes in the cell's frame. A pad on a strapped pin would lay its cuts
# over the cell's own, so such a pin always takes the bar directly.

proc chain_floorplan::own_met1 {abstract pin track} {
    lassign $track low high
    set left {}
    set right {}
    foreach rect [dict get $abstract pins $pin] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer eq "met1" && $y1 < $high && $y2 > $low} {
            lappend left $x1
            lappend right $x2
        }
    }
    if {$left eq ""} {
        return {}
    }
    return [list {} [tcl::mathfunc::min {*}$left] [tcl::mathfunc::max {*}$right]]
}

proc chain_floorplan::input_connection {abstract} {
    set own [own_met1 $abstract A $::floorplan::track_a]
    if {$own ne ""} {
        return $own
    }
    set pad [::floorplan::input_pad $abstract A]
    lassign [::floorplan::met1_of $pad] x1 - x2
    return [list $pad $x1 $x2]
}

# The output pad stands along y on the rightmost li1 piece of Y that holds
# its two cuts at the pad's height.
proc chain_floorplan::output_connection {abstract} {
    variable output_track
    variable output_pad_y
    set own [own_met1 $abstract Y $output_track]
    if {$own ne ""} {
        return $own
    }
    lassign $::floorplan::mcon size space
    set reach [expr {$size + $space / 2}]
    set best {}
    set best_x -1
    foreach rect [dict get $abstract pins Y] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer eq "li1" && $x2 - $x1 >= $size && $y1 <= $output_pad_y - $reach && $y2 >= $output_pad_y + $reach
            && $x2 > $best_x} {
            set best [::floorplan::pad y [expr {($x1 + $x2) / 2}] $output_pad_y]
            set best_x $x2
        }
    }
    if {$best eq ""} {
        error "chain_floorplan: pin Y has no li1 piece that holds two cuts at $output_pad_y"
    }
    lassign [::floorplan::met1_of $best] x1 - x2
    return [list $best $x1 $x2]
}

# PLACES
# A tap opens the row and every stage, and closes the row. More taps go
# into a stage wherever a cell would lie farther than the tap distance
# from one.

proc chain_floorplan::places {description} {
    set tap $::floorplan::tap
    set tap_width [dict get [::floorplan::cell_abstract $tap] width]
    set limit [expr {2 * $::floorplan::tap_distance}]
    set places {}
    set openings {}
    set x 0
    set taps 0
    foreach stage [dict get $description stages] index [lsearch -all [dict get $description stages] *] {
        set number [expr {$index + 1}]
        lappend places [list tap_stage_$number $tap $x]
        lappend openings $x
        incr x $tap_width
        set gap 0
        foreach cell $stage member [lsearch -all $stage *] {
            set width [dict get [::floorplan::cell_abstract $cell] width]
            if {$width > $limit} {
                error "chain_floorplan: a cell of $width nm does not fit between two taps"
            }
            if {$gap + $width > $limit} {
                lappend places [list tap_[incr taps] $tap $x]
                incr x $tap_width
                set gap 0
            }
            lappend places [list stage_${number}_[expr {$member + 1}] $cell $x]
            incr x $width
            incr gap $width
        }
    }
    lappend places [list tap_end $tap $x]
    incr x $tap_width
    return [dict create places $places openings $openings width $x]
}

# PLAN
# Shapes by layer in the chain's frame, the port rects and the width.

proc chain_floorplan::plan {description lef_folder_path} {
    variable output_track
    variable jog_width
    set ::floorplan::lef_folder $lef_folder_path
    set ::floorplan::abstracts {}
    set tap_width [dict get [::floorplan::cell_abstract $::floorplan::tap] width]
    set placed [places $description]
    set where {}
    foreach place [dict get $placed places] {
        lassign $place instance cell x
        dict set where $instance [list $cell $x]
    }

    # met1 of the cells by net
    set connections {}
    foreach instance [chain::instances $description] {
        dict set connections [lindex $instance 1] [lindex $instance 2]
    }
    set taken {}
    dict for {instance entry} $where {
        lassign $entry cell x
        dict for {pin rects} [dict get [::floorplan::cell_abstract $cell] pins] {
            set owner [expr {[dict exists $connections $instance $pin] ? [dict get $connections $instance $pin] : $pin}]
            foreach rect $rects {
                lassign $rect layer x1 y1 x2 y2
                if {$layer eq "met1"} {
                    lappend taken [list $owner [list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]]
                }
            }
        }
    }

    # pads and the reach of each net on its tracks
    set shapes {}
    set wires {}
    set stages [dict get $description stages]
    set nets [dict get $description nets]
    set input_ends {}
    set output_ends {}
    foreach stage $stages index [lsearch -all $stages *] {
        foreach cell $stage member [lsearch -all $stage *] {
            set x [lindex [dict get $where stage_[expr {$index + 1}]_[expr {$member + 1}]] 1]
            set abstract [::floorplan::cell_abstract $cell]
            foreach {side connection net} [list input [input_connection $abstract] [lindex $nets $index] \
                    output [output_connection $abstract] [lindex $nets $index+1]] {
                lassign $connection pad x1 x2
                foreach shape [::floorplan::shift $pad $x] {
                    lappend shapes $shape
                    if {[lindex $shape 0] eq "metal1"} {
                        lappend wires [list $net [lrange $shape 1 end]]
                    }
                }
                dict lappend ${side}_ends $net [expr {$x1 + $x}] [expr {$x2 + $x}]
            }
        }
    }

    # bars, and a jog in the tap that opens each stage after the first
    lassign $::floorplan::track_a input_low input_high
    lassign $output_track output_low output_high
    foreach net [lrange $nets 1 end] index [lsearch -all [lrange $nets 1 end] *] {
        set drive [dict get $output_ends $net]
        set left [tcl::mathfunc::min {*}$drive]
        set right [tcl::mathfunc::max {*}$drive]
        if {$index + 1 < [llength $stages]} {
            set opening [lindex [dict get $placed openings] $index+1]
            set jog_left [expr {$opening + ($tap_width - $jog_width) / 2}]
            set jog_right [expr {$jog_left + $jog_width}]
            set receive [dict get $input_ends $net]
            lappend wires [list $net [list $left $output_low $jog_right $output_high]]
            lappend wires [list $net [list $jog_left $input_low $jog_right $output_high]]
            lappend wires [list $net [list $jog_left $input_low [tcl::mathfunc::max {*}$receive] $input_high]]
        } else {
            set output [list $left $output_low $right $output_high]
            lappend wires [list $net $output]
        }
    }
    foreach wire $wires {
        if {![::floorplan::clear [lindex $wire 1] [lindex $wire 0] [concat $taken $wires]]} {
            error "chain_floorplan: met1 of net [lindex $wire 0] at [lindex $wire 1] comes too close to another net"
        }
    }
    foreach wire $wires {
        lappend shapes [list metal1 {*}[lindex $wire 1]]
    }

    # ports
    lassign [dict get $input_ends A] input_left input_right
    set ports [list \
        [list A [list $input_left $input_low $input_right $input_high] signal input] \
        [list [dict get $description output] $output signal output]]
    return [dict create places [dict get $placed places] shapes $shapes ports $ports \
        width [dict get $placed width]]
}
