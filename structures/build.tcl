set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {ring floorplan chain chain_floorplan} {
    source [file join $root structures $part.tcl]
}
source [file join $root layout magic.tcl]

namespace eval structure {
    variable order {locali metal1 metal2 viali via1}
}

# Row 1 is turned through 180 degrees about its own frame.
proc structure::place_rect {row width rect} {
    lassign $rect x1 y1 x2 y2
    if {$row == 0} {
        return $rect
    }
    set top [expr {2 * $floorplan::height}]
    return [list [expr {$width - $x2}] [expr {$top - $y2}] [expr {$width - $x1}] [expr {$top - $y1}]]
}

proc structure::label_port {name rect index use direction} {
    paint::rect {*}$rect
    paint metal1
    label $name c metal1
    port make $index
    port use $use
    port class $direction
}

proc structure::draw {description build} {
    set name [dict get $description name]
    set plan [floorplan::plan $description [file join $build lef]]
    set rows [dict get $plan rows]
    set width [dict get $plan width]

    start $name

    # cells
    foreach row {0 1} {
        set row_width [dict get $rows $row width]
        foreach place [dict get $rows $row places] {
            lassign $place instance cell x
            set cell_width [dict get [floorplan::cell_abstract $cell] width]
            if {$row == 0} {
                paint::rect $x 0 $x 0
                set placed [getcell $cell]
            } else {
                set left [expr {$row_width - $x - $cell_width}]
                paint::rect $left $floorplan::height $left $floorplan::height
                set placed [getcell $cell 180]
            }
            select cell $placed
            identify $instance
            select clear
        }
    }

    # wiring
    set shapes {}
    foreach row {0 1} {
        set row_width [dict get $rows $row width]
        foreach shape [dict get $plan shapes $row] {
            lassign $shape layer
            dict lappend shapes $layer [place_rect $row $row_width [lrange $shape 1 end]]
        }
    }
    set top [expr {2 * $floorplan::height}]
    dict for {net crossing} [dict get $plan crossings] {
        lassign [lsearch -inline -index 0 $crossing 0] - lower_x
        lassign [lsearch -inline -index 0 $crossing 1] - upper_x
        set upper_x [expr {[dict get $rows 1 width] - $upper_x}]
        set half [expr {([lindex $floorplan::via1 0] + 2 * [lindex $floorplan::via1_enclosure 0]) / 2}]
        set lower_y $floorplan::landing_y
        set upper_y [expr {$top - $floorplan::landing_y}]
        dict lappend shapes metal2 [list [expr {$lower_x - $half}] $lower_y [expr {$lower_x + $half}] $upper_y]
        dict lappend shapes metal2 [list [expr {min($lower_x, $upper_x) - $half}] [expr {$upper_y - $half}] \
            [expr {max($lower_x, $upper_x) + $half}] [expr {$upper_y + $half}]]
    }
    paint_shapes $shapes

    # ports
    set where {}
    foreach place [dict get $rows 0 places] {
        dict set where [lindex $place 0] [lindex $place 2]
    }
    set gate_x [dict get $where enable]
    set enable {}
    foreach rect [dict get [floorplan::cell_abstract $ring::gate] pins B] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer eq "met1" && $y1 <= [lindex $floorplan::track_a 0] && $y2 >= [lindex $floorplan::track_a 1]} {
            set enable [list [expr {$x1 + $gate_x}] $y1 [expr {$x2 + $gate_x}] $y2]
            break
        }
    }
    if {$enable eq ""} {
        error "structure: $ring::gate has no met1 pad of B on the input track"
    }
    lassign [lindex [dict get $description probes] end] probe probe_cell - probe_pin
    set out [floorplan::met1_of [floorplan::shift \
        [floorplan::output_pad [floorplan::cell_abstract $probe_cell] $probe_pin] [dict get $where $probe]]]
    set half_rail 240
    set row_one [dict get $rows 1 width]
    label_port EN $enable 1 signal input
    label_port OUT $out 2 signal output
    label_port VPWR [list 0 [expr {$floorplan::height - $half_rail}] $width [expr {$floorplan::height + $half_rail}]] 3 power inout
    label_port VGND [list 0 -$half_rail [dict get $rows 0 width] $half_rail] 4 ground inout
    label_port VGND [list 0 [expr {$top - $half_rail}] $row_one [expr {$top + $half_rail}]] 4 ground inout

    write_views $name $width $top "from the ring description of [dict get $description cell]"
}

# BOUNDARY AND VIEWS

proc structure::write_views {name width top origin} {
    set unit $paint::unit
    property FIXED_BBOX "0 0 [expr {$width / $unit}] [expr {$top / $unit}]"
    property LEFclass BLOCK
    foreach folder {mag gds lef} {
        file mkdir [file join $::build $folder]
    }
    # Saving under a path renames the cell after the path, so the cell is
    # read back by name before its GDS and LEF are written.
    save [file join $::build mag $name.mag]
    load (scratch) -silent
    cellname delete $name
    load $name
    gds write [file join $::build gds $name.gds]
    set lef [file join $::build lef $name.lef]
    lef write $lef
    paint::rewrite $lef [list paint::add_header "# Generated by structures/build.tcl with Magic $origin"]
}

proc structure::start {name} {
    foreach {folder suffix} {mag mag gds gds lef lef} {
        file delete [file join $::build $folder $name.$suffix]
    }
    load $name -silent
    snap internal
}

proc structure::paint_shapes {shapes} {
    variable order
    foreach layer $order {
        if {![dict exists $shapes $layer]} {
            continue
        }
        foreach rect [dict get $shapes $layer] {
            paint::rect {*}$rect
            paint $layer
        }
    }
}

# CHAINS
# One row from the left, every cell as drawn.

proc structure::draw_chain {description} {
    set name [dict get $description name]
    set plan [chain_floorplan::plan $description [file join $::build lef]]
    set width [dict get $plan width]
    set height $floorplan::height
    start $name

    # cells
    foreach place [dict get $plan places] {
        lassign $place instance cell x
        paint::rect $x 0 $x 0
        set placed [getcell $cell]
        select cell $placed
        identify $instance
        select clear
    }

    # wiring
    set shapes {}
    foreach shape [dict get $plan shapes] {
        dict lappend shapes [lindex $shape 0] [lrange $shape 1 end]
    }
    paint_shapes $shapes

    # ports
    set half_rail 240
    set index 0
    foreach port [dict get $plan ports] {
        lassign $port port_name rect use direction
        label_port $port_name $rect [incr index] $use $direction
    }
    label_port VPWR [list 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}]] [incr index] power inout
    label_port VGND [list 0 -$half_rail $width $half_rail] [incr index] ground inout

    write_views $name $width $height "from the chain description of [dict get $description name]"
}

set build [file join $root build]
path search [concat [file join $build mag] [path search]]
set failed 0
foreach {variable kind} {RINGS ring CHAINS chain} {
    if {![info exists env($variable)]} {
        continue
    }
    foreach item $env($variable) {
        if {$kind eq "ring"} {
            set status [catch {structure::draw [ring::describe $item] $build} message]
            set name uxt_ring_[string range $item 4 end]
        } else {
            set status [catch {structure::draw_chain [chain::describe $item]} message]
            set name $item
        }
        if {$status} {
            puts stderr "structure: $item: $::errorInfo"
            set failed 1
        } else {
            puts "structure: $name drawn"
        }
    }
}
if {$failed} {
    exit 1
}
quit -noprompt
