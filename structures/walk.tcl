source [file join [file dirname [file normalize [info script]]] .. char pool.tcl]

namespace eval walk {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # The one conversion from the netlists' farads to the Liberty's pF.
    variable picofarads_per_farad 1e12

    # A net's wiring down to 0.01 fF below zero, about 0.4 % of the input
    # of uxt_inv_1, is taken as zero. Anything lower is an error.
    variable wiring_tolerance 1e-5

    # Slews in ns. The first walk starts from a guess and the loop is
    # walked until a start slew comes back within the tolerance.
    variable start_slew 0.1
    variable settle_tolerance 1e-6
    variable walk_limit 40
}

source [file join $walk::root char liberty.tcl]
source [file join $walk::root structures ring.tcl]

# LIBERTY
# A library is a dict of its path and the statements of its library group.

proc walk::library {path} {
    set statements [liberty::read $path]
    set libraries [liberty::groups $statements library]
    if {[llength $libraries] != 1} {
        error "walk: $path holds [llength $libraries] library groups, not one"
    }
    set body [lindex $libraries 0 3]
    if {[catch {liberty::attribute $body time_unit} time_unit] || $time_unit ne "1ns"} {
        error "walk: $path does not give its times in ns"
    }
    if {[catch {liberty::attribute $body capacitive_load_unit} load_unit]
        || [string tolower [join $load_unit]] ne "1 pf"} {
        error "walk: $path does not give its capacitances in pF"
    }
    return [dict create path $path body $body]
}

proc walk::number {text what} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value] || abs($value) == Inf} {
        error "walk: $what holds '$text', which is not a number"
    }
    return $value
}

proc walk::cell {library cell} {
    foreach group [liberty::groups [dict get $library body] cell] {
        if {[lindex $group 2] eq [list $cell]} {
            return [lindex $group 3]
        }
    }
    error "walk: no cell $cell in [dict get $library path]"
}

proc walk::pin {library cell pin} {
    foreach group [liberty::groups [cell $library $cell] pin] {
        if {[lindex $group 2] eq [list $pin]} {
            return [lindex $group 3]
        }
    }
    error "walk: no pin $pin on $cell in [dict get $library path]"
}

proc walk::capacitance {library cell pin} {
    set body [pin $library $cell $pin]
    set capacitance {}
    foreach edge {rise fall} {
        if {[catch {liberty::attribute $body ${edge}_capacitance} value]} {
            error "walk: pin $pin of $cell has no ${edge}_capacitance in [dict get $library path]"
        }
        dict set capacitance $edge [number $value "${edge}_capacitance of $cell $pin"]
    }
    return $capacitance
}

# A table is a dict of index_1 (input slew, ns), index_2 (load, pF) and
# values, a row for each index_1 point.
proc walk::table {group what} {
    set body [lindex $group 3]
    set table {}
    foreach index {index_1 index_2} {
        if {[catch {liberty::attribute $body $index} arguments]} {
            error "walk: $what has no $index"
        }
        set points {}
        foreach text [split [string map {" " ""} [join $arguments ,]] ,] {
            lappend points [number $text "$index of $what"]
        }
        if {[llength $points] < 2} {
            error "walk: $index of $what has fewer than two points"
        }
        foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
            if {$upper <= $lower} {
                error "walk: $index of $what does not rise at $upper"
            }
        }
        dict set table $index $points
    }
    if {[catch {liberty::values $group} rows]} {
        error "walk: $what has no values"
    }
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        error "walk: $what has [llength $rows] rows for an index_1 of [llength [dict get $table index_1]]"
    }
    set values {}
    foreach row $rows {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            error "walk: $what has a row of [llength $row] values for an index_2 of [llength [dict get $table index_2]]"
        }
        lappend values [lmap text $row {number $text "values of $what"}]
    }
    dict set table values $values
    return $table
}

# The arc from one input pin to one output pin: its sense and its four
# tables by name, whatever order the file writes them in.
proc walk::arc {library cell input output} {
    set found {}
    foreach timing [liberty::groups [pin $library $cell $output] timing] {
        if {![catch {liberty::attribute [lindex $timing 3] related_pin} related] && $related eq $input} {
            lappend found [lindex $timing 3]
        }
    }
    set path [dict get $library path]
    if {[llength $found] != 1} {
        error "walk: $cell has [llength $found] arcs from $input to $output in $path, not one"
    }
    set body [lindex $found 0]
    if {[catch {liberty::attribute $body timing_sense} sense] || $sense ni {positive_unate negative_unate}} {
        error "walk: the arc of $cell from $input to $output in $path is not unate"
    }
    set arc [dict create sense $sense]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set groups [liberty::groups $body $name]
        if {[llength $groups] != 1} {
            error "walk: the arc of $cell from $input to $output has [llength $groups] $name tables in $path"
        }
        dict set arc $name [table [lindex $groups 0] "$name of $cell $input to $output in $path"]
    }
    return $arc
}

# LOOKUP
# Bilinear between the two index points around each coordinate. Past
# either end of an index, the line through the two points at that end is
# extended.

proc walk::bracket {points value} {
    set index 0
    while {$index < [llength $points] - 2 && $value > [lindex $points $index+1]} {
        incr index
    }
    set lower [lindex $points $index]
    set upper [lindex $points $index+1]
    return [list $index [expr {($value - $lower) / ($upper - $lower)}]]
}

proc walk::lookup {table slew load} {
    lassign [bracket [dict get $table index_1] $slew] row slew_share
    lassign [bracket [dict get $table index_2] $load] column load_share
    set values [dict get $table values]
    set sides {}
    foreach index [list $row [expr {$row + 1}]] {
        set near [lindex $values $index $column]
        set far [lindex $values $index $column+1]
        lappend sides [expr {$near + $load_share * ($far - $near)}]
    }
    lassign $sides near far
    return [expr {$near + $slew_share * ($far - $near)}]
}

# NETLISTS
# A netlist is a dict of subcircuits by name, each a dict of its ports,
# its capacitors {node node farads} and its instances {name cell nets}.

proc walk::netlist {text source} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subcircuits {}
    set current {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "walk: subcircuit [lindex $words 1] opens inside $current in $source"
            }
            set current [lindex $words 1]
            dict set subcircuits $current [dict create ports [lrange $words 2 end] capacitors {} instances {}]
        } elseif {$first eq ".ends"} {
            set current {}
        } elseif {$current eq ""} {
            continue
        } elseif {[string match c* $first]} {
            if {[llength $words] != 4} {
                error "walk: capacitor line '$line' in $source is not NAME NODE NODE FARADS"
            }
            lassign $words name from to value
            dict with subcircuits $current {
                lappend capacitors [list $from $to [number $value "capacitor $name in $source"]]
            }
        } elseif {[string match x* $first]} {
            set nets [lrange [lmap word $words {
                if {[string first = $word] >= 0} break
                set word
            }] 1 end]
            dict with subcircuits $current {
                lappend instances [list [lindex $words 0] [lindex $nets end] [lrange $nets 0 end-1]]
            }
        }
    }
    if {$current ne ""} {
        error "walk: subcircuit $current in $source has no .ends"
    }
    return $subcircuits
}

proc walk::read_text {path} {
    return [pool::read_text $path "walk: cannot read netlist"]
}

proc walk::read_netlist {path} {
    return [netlist [read_text $path] $path]
}

# Every capacitor of a subcircuit with the instances of subcircuits that
# the netlist defines opened in place. Inside an instance a piece PORT__x
# of a port becomes NET__INSTANCE_x of the net on that port and an inner
# node n becomes INSTANCE_n, so a piece keeps its net's name before the
# first __ and pieces of different instances stay apart.
proc walk::flat_name {node bindings prefix} {
    if {[dict exists $bindings $node]} {
        return [dict get $bindings $node]
    }
    if {[regexp {^(.+?)__(.*)$} $node -> port piece] && [dict exists $bindings $port]} {
        return "[dict get $bindings $port]__$prefix$piece"
    }
    return $prefix$node
}

proc walk::flat_capacitors {subcircuits name source {prefix ""} {bindings {}}} {
    set capacitors {}
    foreach capacitor [dict get $subcircuits $name capacitors] {
        lassign $capacitor from to farads
        lappend capacitors [list [flat_name $from $bindings $prefix] [flat_name $to $bindings $prefix] $farads]
    }
    foreach instance [dict get $subcircuits $name instances] {
        lassign $instance instance_name cell nets
        if {![dict exists $subcircuits $cell]} {
            continue
        }
        set ports [dict get $subcircuits $cell ports]
        if {[llength $ports] != [llength $nets]} {
            error "walk: $instance_name gives [llength $nets] nets to the [llength $ports] ports of $cell in $source"
        }
        set inner {}
        foreach port $ports net $nets {
            dict set inner $port [flat_name $net $bindings $prefix]
        }
        lappend capacitors {*}[flat_capacitors $subcircuits $cell $source $prefix${instance_name}_ $inner]
    }
    return $capacitors
}

# Each net's capacitance in farads: every capacitor with one terminal on a
# piece of the net (NET or NET__*), coupling capacitors counted whole. A
# capacitor between two pieces of one net carries no charge and is left out.
proc walk::net_totals {capacitors} {
    set totals {}
    foreach capacitor $capacitors {
        lassign $capacitor from to farads
        set from [regsub {__.*$} $from ""]
        set to [regsub {__.*$} $to ""]
        if {$from eq $to} {
            continue
        }
        foreach net [list $from $to] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $farads}]
        }
    }
    return $totals
}

proc walk::picofarads {farads} {
    variable picofarads_per_farad
    return [expr {$farads * $picofarads_per_farad}]
}

# WIRING
# The ring's nets, each with its driver {cell pin} and receivers.

proc walk::nets {description} {
    set nets {}
    foreach element [concat [dict get $description loop] [dict get $description probes]] {
        lassign $element name cell input output from to
        if {[dict exists $nets $to]} {
            error "walk: net $to of [dict get $description name] has a second driver, $name"
        }
        dict set nets $to driver [list $cell $output]
        dict lappend receivers $from [list $cell $input]
    }
    foreach net [dict keys $nets] {
        dict set nets $net receivers {}
        if {[dict exists $receivers $net]} {
            dict set nets $net receivers [dict get $receivers $net]
        }
    }
    return $nets
}

# The capacitance of one pin's node in the cell's own extraction, in farads.
proc walk::cell_node {extracted cell pin} {
    set path [file join $extracted $cell.spice]
    set subcircuits [read_netlist $path]
    if {![dict exists $subcircuits $cell]} {
        error "walk: $path holds no subcircuit $cell"
    }
    set totals [net_totals [flat_capacitors $subcircuits $cell $path]]
    if {![dict exists $totals $pin]} {
        error "walk: $path has no capacitance on pin $pin of $cell"
    }
    return [dict get $totals $pin]
}

# Wiring of each net in pF: its total in the structure's netlist less the
# node of every pin on it as the cells' own extractions give them, which
# the Liberty tables already hold. ends holds each net's pins, each
# {cell pin}, drivers and receivers alike.
proc walk::wiring {description path {extracted ""}} {
    return [net_wiring $description [read_netlist $path] $path $extracted]
}

proc walk::net_wiring {description subcircuits path extracted} {
    set ends {}
    dict for {net entry} [nets $description] {
        dict set ends $net [concat [list [dict get $entry driver]] [dict get $entry receivers]]
    }
    return [subtracted [dict get $description name] $ends $subcircuits $path $extracted]
}

proc walk::subtracted {name ends subcircuits path extracted} {
    variable root
    variable wiring_tolerance
    if {$extracted eq ""} {
        set extracted [file join $root build extracted]
    }
    if {![dict exists $subcircuits $name]} {
        error "walk: $path holds no subcircuit $name"
    }
    foreach cell [lsort -unique [lmap end [concat {*}[dict values $ends]] {lindex $end 0}]] {
        if {![dict exists $subcircuits $cell]
            && [lsearch -index 1 [dict get $subcircuits $name instances] $cell] >= 0} {
            error "walk: $path places $cell in $name but does not define it"
        }
    }
    set totals [net_totals [flat_capacitors $subcircuits $name $path]]
    set nodes {}
    set wiring {}
    dict for {net pins} $ends {
        if {![dict exists $totals $net]} {
            error "walk: $path has no capacitance on net $net of $name"
        }
        set farads [dict get $totals $net]
        foreach end $pins {
            if {![dict exists $nodes $end]} {
                dict set nodes $end [cell_node $extracted {*}$end]
            }
            set farads [expr {$farads - [dict get $nodes $end]}]
        }
        set picofarads [picofarads $farads]
        if {$picofarads < -$wiring_tolerance} {
            error "walk: net $net of $name comes out at [format %.4f [expr {$picofarads * 1e3}]] fF of wiring in $path"
        }
        dict set wiring $net [expr {max($picofarads, 0.0)}]
    }
    return $wiring
}

# The stand-in for a ring not yet drawn: the LVS reference netlist with
# each cell's own extraction, so no net carries wiring.
proc walk::stand_in {description {extracted ""}} {
    set cells [lmap element [concat [dict get $description loop] [dict get $description probes]] {
        lindex $element 1
    }]
    return [with_cells [ring::spice $description] $cells $extracted]
}

# A netlist of cell instances with each cell's own extraction after it.
proc walk::with_cells {text cells extracted} {
    variable root
    if {$extracted eq ""} {
        set extracted [file join $root build extracted]
    }
    foreach cell [lsort -unique $cells] {
        append text [read_text [file join $extracted $cell.spice]]
    }
    return $text
}

# THE WALK

proc walk::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

# Everything a walk needs: each element's arc, each net's load of pins
# by edge, and the wiring. OUT takes its wiring and out_load (pF) only.
proc walk::prepare {description library wiring out_load} {
    set arcs {}
    foreach element [concat [dict get $description loop] [dict get $description probes]] {
        lassign $element name cell input output
        dict set arcs $name [arc $library $cell $input $output]
    }
    set loads {}
    dict for {net ends} [nets $description] {
        if {![dict exists $wiring $net]} {
            error "walk: no wiring is given for net $net of [dict get $description name]"
        }
        set extra [dict get $wiring $net]
        if {$net eq "OUT"} {
            set extra [expr {$extra + $out_load}]
        }
        foreach edge {rise fall} {
            set load $extra
            foreach end [dict get $ends receivers] {
                set load [expr {$load + [dict get [capacitance $library {*}$end] $edge]}]
            }
            dict set loads $net $edge $load
        }
    }
    return [dict create description $description arcs $arcs loads $loads]
}

# One stage: the edge at its output, its delay and its output slew.
proc walk::stage {prepared element edge slew} {
    lassign $element name cell input output from to
    set arc [dict get $prepared arcs $name]
    if {[dict get $arc sense] eq "negative_unate"} {
        set edge [opposite $edge]
    }
    set load [dict get $prepared loads $to $edge]
    set delay [lookup [dict get $arc cell_$edge] $slew $load]
    set slew [lookup [dict get $arc ${edge}_transition] $slew $load]
    return [list $edge $delay $slew]
}

# Once round the loop from an edge at the NAND's A, whose Liberty arc is
# timed with B high as EN holds it. Each net's edge is kept with its time
# from the start and its slew.
proc walk::once {prepared edge slew} {
    set walk [dict create start $edge start_slew $slew]
    set time 0.0
    foreach element [dict get $prepared description loop] {
        lassign [stage $prepared $element $edge $slew] edge delay slew
        set time [expr {$time + $delay}]
        dict set walk nets [lindex $element 5] [list $edge $time $slew]
    }
    dict set walk time $time
    dict set walk slew $slew
    return $walk
}

# Rising and falling starts in turn, each from the slew the last one
# ended on, until a walk ends on the slew that the walk before it started
# from. Those two walks are the settled pair.
proc walk::settle {prepared {limit ""}} {
    variable start_slew
    variable settle_tolerance
    variable walk_limit
    if {$limit eq ""} {
        set limit $walk_limit
    }
    set edge rise
    set slew $start_slew
    set previous {}
    for {set count 1} {$count <= $limit} {incr count} {
        set walk [once $prepared $edge $slew]
        if {$previous ne "" && abs([dict get $walk slew] - [dict get $previous start_slew]) <= $settle_tolerance} {
            return [dict create count $count [dict get $previous start] $previous [dict get $walk start] $walk]
        }
        set previous $walk
        set edge [opposite [dict get $walk start]]
        set slew [dict get $walk slew]
    }
    error "walk: [dict get $prepared description name] has not settled after $limit walks"
}

# The period and the high time of OUT in ns, from the rising walk at 0
# and the falling walk after it. Each edge of the tapped node runs down
# the probes to OUT.
proc walk::ring {description library wiring {out_load 0.0} {limit ""}} {
    set prepared [prepare $description $library $wiring $out_load]
    set settled [settle $prepared $limit]
    set rise [dict get $settled rise]
    set fall [dict get $settled fall]
    set period [expr {[dict get $rise time] + [dict get $fall time]}]
    set tapped [dict get $description tapped]
    set out {}
    foreach walk [list $rise $fall] offset [list 0.0 [dict get $rise time]] {
        if {![dict exists $walk nets $tapped]} {
            error "walk: the tapped net $tapped is not on the loop of [dict get $description name]"
        }
        lassign [dict get $walk nets $tapped] edge time slew
        set time [expr {$time + $offset}]
        foreach element [dict get $description probes] {
            lassign [stage $prepared $element $edge $slew] edge delay slew
            set time [expr {$time + $delay}]
        }
        dict set out $edge $time
    }
    set high [expr {[dict get $out fall] - [dict get $out rise]}]
    set high [expr {$high - $period * floor($high / $period)}]
    return [dict create period $period high $high rise_walk [dict get $rise time] \
        fall_walk [dict get $fall time] walks [dict get $settled count] wiring $wiring out_load $out_load]
}

# RING BY NAME
# For the bench: NETLIST is the flat ring extraction, or stand-in for the
# cells' own extractions with no wiring. out_load is in pF.

proc walk::predict {cell corner netlist {out_load 0.0}} {
    variable root
    set description [ring::describe $cell]
    set library [library [file join $root build lib uxtaper__$corner.lib]]
    if {$netlist eq "stand-in"} {
        set wiring [net_wiring $description [netlist [stand_in $description] stand-in] stand-in ""]
    } else {
        set wiring [wiring $description $netlist]
    }
    return [dict merge [ring $description $library $wiring $out_load] \
        [dict create name [dict get $description name] corner $corner netlist $netlist]]
}

proc walk::main {arguments} {
    if {[llength $arguments] ni {3 4}} {
        error "usage: tclsh structures/walk.tcl CELL CORNER FLAT_NETLIST|stand-in ?OUT_LOAD_FF?"
    }
    lassign $arguments cell corner netlist out_load_ff
    if {$out_load_ff eq ""} {
        set out_load_ff 0
    }
    set out_load [expr {[number $out_load_ff "the load on OUT"] / 1e3}]
    set result [predict $cell $corner $netlist $out_load]
    puts "walk: [dict get $result name] at $corner on $netlist"
    dict for {net picofarads} [dict get $result wiring] {
        puts [format "walk: wiring_ff %s = %.4f" $net [expr {$picofarads * 1e3}]]
    }
    puts [format "walk: out_load_ff = %.4f beyond the wiring of OUT" $out_load_ff]
    puts "walk: walks = [dict get $result walks]"
    foreach name {rise_walk fall_walk period high} {
        puts [format "walk: %s_ps = %.2f" $name [expr {[dict get $result $name] * 1e3}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {walk::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
