set analog_here [file dirname [file normalize [info script]]]
source [file join $analog_here .. structures bench.tcl]
source [file join $analog_here .. structures walk.tcl]
source [file join $analog_here .. char session.tcl]
source [file join $analog_here .. char power.tcl]
source [file join $analog_here bank.tcl]

namespace eval analog {
    variable root [file dirname $::analog_here]
    variable folder [file join $root build block analog]
    variable netlist [file join $root build block analog uxt_bank.spice]
    variable verilog [file join $root build block uxt_bank.v]
    variable limits [file join $root signoff uxtaper.limits.toml]
    variable corner tt_025C_1v80

    # Period in ps of each ring structure at tt, from the Results of
    # doc/structures.md. A ring that is not listed prints no structure
    # period.
    variable structure_periods {
        uxt_ring_inv_1     2834.9
        uxt_ring_inv_2     2469.0
        uxt_ring_inv_4     2518.4
        uxt_ring_inv_8     2800.6
        uxt_ring_inv_16    2920.2
        uxt_ring_buf_4     2688.3
        uxt_ring_buf_8     3138.7
        uxt_ring_clkbuf_8  3671.3
        uxt_ring_clkbuf_16 5859.5
    }

    # EN reaches OUT through the select tree, the ring's NAND and tap, the
    # combining tree and the driver. On the nine rings the first full-swing
    # edge of OUT came 1.32 to 1.41 ns after EN rose, so each run allows
    # start_ns for it after the ring bench's hold_ns.
    variable start_ns 1.6

    # A ring then runs for running_periods of its walk on the bank's
    # wiring. The two periods timed and the swing after them take about
    # 2.1 periods, so the run is long enough for a ring up to 10 % slower
    # than its walk.
    variable running_periods 2.3

    # An address that selects no ring is watched for half a period of the
    # slowest ring's walk after start_ns. A ring enabled by mistake would
    # have moved OUT twice by then.
    variable idle_periods 0.5

    # With ngbehavior=hsa ngspice expanded and parsed the extracted bank
    # in about 20 s instead of 360 s. The uxt_ring_buf_4 bench wrote the same
    # waveform with it, byte for byte.
    variable defines {ngbehavior=hsa}

    variable workers 2
}

# THE BANK

proc analog::drawn_cells {} {
    variable root
    set cells {}
    foreach path [glob -nocomplain [file join $root cells uxt_* uxt_*.tcl]] {
        lappend cells [file tail [file dirname $path]]
    }
    return [lsort -unique $cells]
}

# The routed Verilog must be the one that the description writes now,
# because the addresses are read from the description.
proc analog::description {verilog} {
    set description [bank::describe [drawn_cells]]
    set lines [split [pool::read_text $verilog "analog: no routed Verilog"] \n]
    if {[join [lrange $lines 1 end] \n] ne [bank::verilog $description]} {
        error "analog: $verilog is not the bank that block/bank.tcl describes now; rebuild the block"
    }
    return $description
}

proc analog::addresses {description} {
    set count [expr {1 << [bank::address_bits [llength [dict get $description rings]]]}]
    set addresses {}
    for {set address 0} {$address < $count} {incr address} {
        lappend addresses $address
    }
    return $addresses
}

proc analog::ring_at {description address} {
    set rings [dict get $description rings]
    if {$address < [llength $rings]} {
        return [lindex $rings $address]
    }
    return ""
}

proc analog::prefix {cell} {
    return ring_[string range $cell 4 end]_
}

# SCHEMATIC
# The routed Verilog as a SPICE netlist of cell instances, each in its
# cell's port order, with the cells' own subcircuits after it. signoff
# extract matches the layout against it and names the extracted nets
# after it.

proc analog::schematic {verilog} {
    variable root
    set text [pool::read_text $verilog "analog: no routed Verilog"]
    set module ""
    set lines {}
    set cells {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line] || [regexp {^(input|output|wire) \w+;$} $line]} {
            continue
        }
        if {[regexp {^module (\w+) \(([\w, ]+)\);$} $line -> module ports]} {
            set ports [lmap port [split $ports ,] {string trim $port}]
            lappend lines ".subckt $module [join $ports] VPWR VGND"
            continue
        }
        if {$line eq "endmodule"} {
            lappend lines ".ends $module"
            continue
        }
        if {![regexp {^(uxt_\w+) (\w+) \(((?:\.\w+\(\w+\)(?:, )?)+)\);$} $line -> cell name pins]} {
            error "analog: cannot read '$line' in $verilog"
        }
        set connections {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\((\w+)\)} $pins] {
            dict set connections $pin $net
        }
        set nets {}
        foreach port [ring::ports $cell] {
            if {![dict exists $connections $port]} {
                error "analog: $name leaves port $port of $cell open in $verilog"
            }
            lappend nets [dict get $connections $port]
        }
        lappend lines "X$name [join $nets] $cell"
        dict set cells $cell {}
    }
    if {$module eq "" || [lindex $lines end] ne ".ends $module"} {
        error "analog: $verilog holds no whole module"
    }
    set text "* Generated by block/analog.tcl from [file tail $verilog]; do not edit.\n[join $lines \n]\n"
    foreach cell [lsort [dict keys $cells]] {
        append text \n[pool::read_text [file join $root build spice $cell.spice] "analog: no schematic netlist"]
    }
    return $text
}

# WIRING
# A ring's nets in the bank carry its prefix, and its OUT is the output
# of its last probe. Renamed to the structure's names, the bank's
# capacitors give each ring net its wiring as walk::net_wiring takes it
# for a structure. The bank's own OUT is renamed first, so that it cannot
# pass for the ring's.

proc analog::ring_name {node prefix last} {
    regexp {^(.*?)((?:__.*)?)$} $node -> net piece
    if {$net eq "OUT"} {
        set net uxt_bank.OUT
    } elseif {$net eq "$prefix${last}_y"} {
        set net OUT
    } elseif {[string match $prefix* $net]} {
        set net [string range $net [string length $prefix] end]
    }
    return $net$piece
}

proc analog::bank_wiring {description subcircuits path module {extracted ""}} {
    if {![dict exists $subcircuits $module]} {
        error "analog: $path holds no subcircuit $module"
    }
    set prefix [prefix [dict get $description cell]]
    set last [lindex [dict get $description probes] end 0]
    set capacitors {}
    foreach capacitor [dict get $subcircuits $module capacitors] {
        lassign $capacitor from to farads
        lappend capacitors [list [ring_name $from $prefix $last] [ring_name $to $prefix $last] $farads]
    }
    set ring [dict create ports {} capacitors $capacitors instances [dict get $subcircuits $module instances]]
    set renamed [dict merge $subcircuits [dict create [dict get $description name] $ring]]
    return [walk::net_wiring $description $renamed $path $extracted]
}

# Only the period is held to the walk, and the loop does not reach OUT,
# so OUT takes no load beyond its wiring.
proc analog::walk_period_ps {description library subcircuits path module} {
    set wiring [bank_wiring $description $subcircuits $path $module]
    return [expr {[dict get [walk::ring $description $library $wiring] period] * 1e3}]
}

# LIMITS
# The walk must meet the ring's period row of the locked limits.

proc analog::limits {path ring} {
    set rows {}
    set inside 0
    foreach line [split [pool::read_text $path "analog: no limits"] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[spec]]}}]
            if {$inside} {
                lappend rows {}
            }
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "analog: $path: cannot read spec line '$line'"
        }
        lset rows end [dict merge [lindex $rows end] [dict create $key [string trim $value {"}]]]
    }
    set name [string range $ring 4 end]_period
    foreach row $rows {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            set bounds {}
            foreach key {min max} {
                if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                    error "analog: $path gives $name no $key"
                }
                lappend bounds [dict get $row $key]
            }
            return $bounds
        }
    }
    error "analog: $path has no row $name"
}

proc analog::judge_period {ring period_ps walk_ps bounds} {
    set error_pct [bench::error_pct $walk_ps $period_ps]
    lassign $bounds least greatest
    if {$error_pct < $least || $error_pct > $greatest} {
        error [format "analog: %s runs at %.1f ps in ngspice, and the walk on the bank's wiring gives %.1f ps, %+.2f %%, past %s to %s %%" \
            $ring $period_ps $walk_ps $error_pct $least $greatest]
    }
    return $error_pct
}

# STEP
# A ring takes the step that halving fixed for its structure at the
# corner. The bank's ring nets carry more wiring than the structure's, so
# its edges are no faster. A ring that the table does not list yet takes
# the finest step of the table. An address with no ring has no period to
# time and takes the coarsest, because it only has to show that OUT
# stays at its rail.

proc analog::step {ring corner {given_ps ""}} {
    if {$given_ps ne ""} {
        return [list $given_ps given]
    }
    if {$ring ne "" && [dict exists $bench::rings $ring $corner]} {
        return [list [dict get $bench::rings $ring $corner step_ps] structure]
    }
    set steps {}
    dict for {name entry} $bench::rings {
        if {[dict exists $entry $corner]} {
            lappend steps [dict get $entry $corner step_ps]
        }
    }
    if {![llength $steps]} {
        error "analog: the ring bench fixes no step at $corner"
    }
    if {$ring eq ""} {
        return [list [tcl::mathfunc::max {*}$steps] coarsest]
    }
    return [list [tcl::mathfunc::min {*}$steps] finest]
}

# DECK

proc analog::vectors {job} {
    set vectors {v(en) v(out)}
    foreach node [dict get $job nodes] {
        lappend vectors v(xbank.$node)
    }
    return $vectors
}

proc analog::deck {job} {
    dict with job {}
    set rise_end [expr {$rise + $ramp}]
    set lines [list "* uxt_bank at address $address, $corner, maximum step [format %g [expr {$step * 1e12}]] ps"]
    lappend lines {*}$models ".include $netlist"
    lappend lines "Vsupply VPWR 0 $vdd"
    lappend lines [format "Ven EN 0 pwl(0 0 %.6g 0 %.6g %s)" $rise $rise_end $vdd]
    set connections {}
    foreach port $ports {
        if {[regexp {^ADDR(\d+)$} $port -> bit]} {
            lappend lines "Vaddress$bit $port 0 [expr {($address >> $bit) & 1 ? $vdd : 0}]"
            lappend connections $port
        } elseif {$port in {EN OUT VPWR}} {
            lappend connections $port
        } elseif {$port eq "VGND"} {
            lappend connections 0
        } else {
            error "analog: the bank's port $port is not known to the deck"
        }
    }
    lappend lines "Xbank [join $connections] uxt_bank"
    lappend lines "Cload OUT 0 [format %g [expr {$load * 1e3}]]f"
    lappend lines ".options [join $bench::options]"
    lappend lines ".save [join [vectors $job]]"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    lappend lines [format "tran %.6g %.6g 0 %.6g" $step $end $step]
    lappend lines "wrdata wave.txt [join [vectors $job]]"
    lappend lines "rusage all" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# RUNNING
# Runs go to a pool of workers, each one ngspice run at a time as a shell
# child, so that `times` gives each run's CPU time. A run that fails keeps
# its message, so that every other address is still measured.

proc analog::begin {job worker} {
    variable defines
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    bench::write [file join $folder deck.sp] [deck $job]
    return [pool::ngspice $folder [concat $bench::defines $defines]]
}

proc analog::failed {job message} {
    return [dict merge $job [dict create failure "ngspice failed: $message"]]
}

proc analog::label {job} {
    return "address [dict get $job address]"
}

proc analog::simulate {jobs count} {
    pool::run $jobs analog::begin {apply {{job worker} {return $job}}} \
        -workers $count -label analog::label -failed analog::failed
}

# MEASUREMENT
# Times are in seconds. Edges are timed where OUT crosses half of vdd, and
# a level within the ring bench's rail_share of vdd from a rail is at that
# rail.

# The waveform must reach the end of the run, because a transient that
# stops early leaves a shorter table behind it.
proc analog::wave {path names end step} {
    set wave [measure::read $path $names]
    set last [lindex [dict get $wave time] end]
    if {$last < $end - $step} {
        error [format "analog: %s ends at %.4g ns, short of the run's %.4g ns" $path [expr {$last * 1e9}] [expr {$end * 1e9}]]
    }
    return $wave
}

proc analog::en_rise {times en vdd} {
    set rise [bench::next_crossing $times $en [expr {$vdd / 2.0}] rise 0]
    if {$rise eq ""} {
        error "analog: EN never rises"
    }
    return $rise
}

# With EN low every ring node must lie at its idle level and OUT at 1
# until EN rises.
proc analog::check_settled {times en out nodes idle vdd} {
    set rise [en_rise $times $en $vdd]
    set band [expr {$bench::rail_share * $vdd}]
    dict for {node values} $nodes {
        if {![dict exists $idle $node]} {
            error "analog: no idle level for $node"
        }
        set level [measure::value_at $times $values $rise]
        set expected [expr {[dict get $idle $node] * $vdd}]
        if {abs($level - $expected) > $band} {
            error [format "analog: %s is at %.3f V when EN rises, not at its idle %g V" $node $level $expected]
        }
    }
    lassign [bench::span $times $out [lindex $times 0] $rise] least greatest
    if {$least < $vdd - $band || $greatest > $vdd + $band} {
        error [format "analog: OUT moves between %.3f and %.3f V before EN rises, and must hold 1" $least $greatest]
    }
    return $rise
}

# Period, high time, swing and start of a running ring. The periods are
# timed from the first full-swing edge on, because the first period of
# each ring structure matched the later ones within 0.005 %. Every edge
# timed must reach the far rail before OUT crosses back.
proc analog::ring_figures {times en out nodes idle vdd} {
    set averaged $bench::averaged_periods
    set needed [expr {2 * $averaged + 1}]
    set half [expr {$vdd / 2.0}]
    set low [expr {$bench::rail_share * $vdd}]
    set high [expr {$vdd - $low}]
    set rise [check_settled $times $en $out $nodes $idle $vdd]
    set edges [list [bench::first_edge $times $out $vdd $rise]]

    # crossings
    while {[llength $edges] < $needed} {
        lassign [lindex $edges end] time direction
        set next [bench::next_crossing $times $out $half [bench::opposite $direction] $time]
        if {$next eq ""} {
            error "analog: OUT crosses half of vdd [llength $edges] times from its first full-swing edge on, and two periods need $needed"
        }
        lappend edges [list $next [bench::opposite $direction]]
    }

    # full swing
    lassign [lindex $edges end] time direction
    set after [bench::next_crossing $times $out $half [bench::opposite $direction] $time]
    lappend edges [list [expr {$after eq "" ? [lindex $times end] : $after}] ""]
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lassign $edge time direction
        lassign [bench::span $times $out $time [lindex $next 0]] least greatest
        if {($direction eq "rise" && $greatest < $high) || ($direction eq "fall" && $least > $low)} {
            error [format "analog: OUT's %s at %.4g ns does not reach the far rail" $direction [expr {$time * 1e9}]]
        }
    }

    # figures
    set times_of [lmap edge [lrange $edges 0 end-1] {lindex $edge 0}]
    set first [lindex $times_of 0]
    set period [expr {([lindex $times_of end] - $first) / $averaged}]
    set offset [expr {[lindex $edges 0 1] eq "rise" ? 0 : 1}]
    set high_time 0.0
    set high_level 0.0
    set low_level 0.0
    for {set index 0} {$index < $averaged} {incr index} {
        lassign [lrange $times_of [expr {2 * $index + $offset}] end] up down
        set high_time [expr {$high_time + $down - $up}]
        set high_level [expr {$high_level + [measure::value_at $times $out [expr {($up + $down) / 2.0}]]}]
        lassign [lrange $times_of [expr {2 * $index + 1 - $offset}] end] down up
        set low_level [expr {$low_level + [measure::value_at $times $out [expr {($down + $up) / 2.0}]]}]
    }
    return [dict create period $period high [expr {$high_time / $averaged}] \
        swing_pct [expr {($high_level - $low_level) / $averaged / $vdd * 100.0}] \
        start_periods [expr {($first - $rise) / $period}]]
}

# With no ring selected OUT must hold 1 through the whole run.
proc analog::idle_figures {times en out vdd} {
    set rise [check_settled $times $en $out {} {} $vdd]
    set band [expr {$bench::rail_share * $vdd}]
    lassign [bench::span $times $out $rise [lindex $times end]] least greatest
    if {$least < $vdd - $band || $greatest > $vdd + $band} {
        error [format "analog: OUT moves between %.3f and %.3f V after EN rises, with no ring selected" $least $greatest]
    }
    return [dict create least $least greatest $greatest watched [expr {[lindex $times end] - $rise}]]
}

# ONE ADDRESS

proc analog::job {address description context {given_ps ""}} {
    variable folder
    variable corner
    variable start_ns
    variable running_periods
    variable idle_periods
    set cell [ring_at $description $address]
    set job [dict merge $context [dict create address $address cell $cell \
        folder [file join $folder $address] corner $corner]]
    if {$given_ps ne ""} {
        dict set job folder [file join $folder step_[string map {. _} [format %g $given_ps]]ps $address]
    }
    set hold [expr {$bench::hold_ns * 1e-9}]
    set start [expr {$start_ns * 1e-9}]
    dict set job rise $hold
    dict set job ramp [expr {$bench::ramp_ps * 1e-12}]
    if {$cell eq ""} {
        lassign [step "" $corner $given_ps] step_ps source
        set window [expr {$start + $idle_periods * [tcl::mathfunc::max {*}[dict values [dict get $context walks]]] * 1e-12}]
        return [dict merge $job [dict create ring "" nodes {} idle {} step_ps $step_ps step_source $source \
            step [expr {$step_ps * 1e-12}] end [expr {$hold + $window}]]]
    }
    set ring_description [ring::describe $cell]
    set ring [dict get $ring_description name]
    lassign [step $ring $corner $given_ps] step_ps source
    set prefix [prefix $cell]
    set nodes {}
    set idle {}
    foreach element [dict get $ring_description loop] level [dict get $ring_description idle] {
        set node $prefix[lindex $element 5]
        lappend nodes $node
        dict set idle $node $level
    }
    set window [expr {$start + $running_periods * [dict get $context walks $address] * 1e-12}]
    return [dict merge $job [dict create ring $ring nodes $nodes idle $idle step_ps $step_ps \
        step_source $source step [expr {$step_ps * 1e-12}] end [expr {$hold + $window}]]]
}

proc analog::outcome {job} {
    variable structure_periods
    set folder [dict get $job folder]
    bench::check_log [file join $folder deck.log]
    if {[dict exists $job failure]} {
        error "analog: [dict get $job failure]"
    }
    set cpu [pool::shell_seconds [file join $folder cpu.txt]]
    set vectors [vectors $job]
    set wave [wave [file join $folder wave.txt] [list time {*}$vectors] [dict get $job end] [dict get $job step]]
    set times [dict get $wave time]
    set vdd [dict get $job vdd]
    set result [dict create address [dict get $job address] ring [dict get $job ring] cpu_s $cpu \
        step_ps [dict get $job step_ps] step_source [dict get $job step_source]]
    if {[dict get $job ring] eq ""} {
        return [dict merge $result [idle_figures $times [dict get $wave v(en)] [dict get $wave v(out)] $vdd]]
    }
    set nodes {}
    foreach node [dict get $job nodes] {
        dict set nodes $node [dict get $wave v(xbank.$node)]
    }
    set figures [ring_figures $times [dict get $wave v(en)] [dict get $wave v(out)] $nodes [dict get $job idle] $vdd]
    set ring [dict get $job ring]
    set period_ps [expr {[dict get $figures period] * 1e12}]
    set walk_ps [dict get $job walks [dict get $job address]]
    set structure_ps ""
    if {[dict exists $structure_periods $ring]} {
        set structure_ps [dict get $structure_periods $ring]
    }
    dict set result period_ps $period_ps
    dict set result walk_ps $walk_ps
    dict set result structure_ps $structure_ps
    dict set result swing_pct [dict get $figures swing_pct]
    dict set result start_periods [dict get $figures start_periods]
    dict set result error_pct [bench::error_pct $walk_ps $period_ps]
    if {[catch {judge_period $ring $period_ps $walk_ps [dict get $job bounds [dict get $job address]]} message]} {
        dict set result failure $message
    }
    return $result
}

# REPORT

proc analog::line {result} {
    set text [format "analog: address %d" [dict get $result address]]
    if {[dict get $result ring] eq ""} {
        append text [format ": no ring, OUT holds between %.3f and %.3f V for %.2f ns with EN high" \
            [dict get $result least] [dict get $result greatest] [expr {[dict get $result watched] * 1e9}]]
    } else {
        set structure [dict get $result structure_ps]
        append text [format " (%s): period_ps = %.1f walk_period_ps = %.1f period_error_pct = %.2f structure_period_ps = %s swing_pct = %.2f start_periods = %.3f" \
            [dict get $result ring] [dict get $result period_ps] [dict get $result walk_ps] \
            [dict get $result error_pct] [expr {$structure eq "" ? "none" : $structure}] \
            [dict get $result swing_pct] [dict get $result start_periods]]
    }
    append text [format " step_ps = %g (%s) cpu_s = %.1f" [dict get $result step_ps] [dict get $result step_source] [dict get $result cpu_s]]
    return $text
}

proc analog::table {results} {
    set lines [list "| address | ring | period ps | walk ps | error % | structure ps | swing % | step ps | CPU s |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        set cpu [format %.1f [dict get $result cpu_s]]
        set step [format %g [dict get $result step_ps]]
        if {[dict get $result ring] eq ""} {
            lappend lines "| [dict get $result address] | none, OUT holds 1 | | | | | | $step | $cpu |"
            continue
        }
        set structure [dict get $result structure_ps]
        lappend lines [format "| %d | %s | %.1f | %.1f | %.2f | %s | %.2f | %s | %s |" \
            [dict get $result address] [dict get $result ring] [dict get $result period_ps] \
            [dict get $result walk_ps] [dict get $result error_pct] [expr {$structure eq "" ? "" : $structure}] \
            [dict get $result swing_pct] $step $cpu]
    }
    return [join $lines \n]
}

# COMMAND LINE

proc analog::choose {known arguments} {
    set chosen {}
    foreach address $arguments {
        if {![string is integer -strict $address] || $address ni $known} {
            error "analog: '$address' is not an address of the bank, which has 0 to [lindex $known end]"
        }
        if {$address in $chosen} {
            error "analog: address $address is named twice"
        }
        lappend chosen $address
    }
    if {![llength $chosen]} {
        return $known
    }
    return $chosen
}

proc analog::bank_netlist {path} {
    if {![file readable $path]} {
        error "analog: no extracted bank $path; make it with signoff extract block/analog_bank.toml uxt_bank"
    }
    return [walk::read_netlist $path]
}

# Without addresses every address of the bank runs. -step runs them at
# one given step, each in a folder of its own, to check the table's step
# as halving does. -report measures the runs already in the folders
# again, without ngspice.
proc analog::main {arguments} {
    variable root
    variable folder
    variable netlist
    variable verilog
    variable limits
    variable corner
    variable workers
    set usage "usage: tclsh block/analog.tcl ?-workers N? ?-step PS? ?-report? ?ADDRESS ...? | -schematic BANK.v OUTPUT.spice"
    if {[lindex $arguments 0] eq "-schematic"} {
        if {[llength $arguments] != 3} {
            error $usage
        }
        lassign $arguments - source path
        set text [schematic $source]
        file mkdir [file dirname $path]
        bench::write $path $text
        return
    }
    set count $workers
    set report 0
    set step_ps ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {$option eq "-report"} {
            set report 1
        } elseif {$option eq "-step"} {
            set arguments [lassign $arguments step_ps]
            if {![string is double -strict $step_ps] || $step_ps <= 0} {
                error $usage
            }
        } elseif {$option eq "-workers"} {
            set arguments [lassign $arguments count]
            if {![string is integer -strict $count] || $count < 1} {
                error $usage
            }
        } else {
            error $usage
        }
    }

    # addresses
    set description [description $verilog]
    set known [addresses $description]
    set chosen [choose $known $arguments]

    # walks
    set subcircuits [bank_netlist $netlist]
    set module [dict get [bank::netlist $description] module]
    set library [walk::library [file join $root build lib uxtaper__$corner.lib]]
    set walks {}
    set bounds {}
    foreach address $known {
        set cell [ring_at $description $address]
        if {$cell ne ""} {
            set ring_description [ring::describe $cell]
            dict set walks $address [walk_period_ps $ring_description $library $subcircuits $netlist $module]
            dict set bounds $address [limits $limits [dict get $ring_description name]]
        }
    }

    # runs
    set corners [method::corners $limits]
    if {![dict exists $corners $corner]} {
        error "analog: $limits has no corner $corner"
    }
    set settings [dict get $corners $corner]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set context [dict create models [session::models $pdk $settings] netlist [file normalize $netlist] \
        vdd [dict get $settings vdd] ports [dict get $subcircuits $module ports] load $power::load \
        walks $walks bounds $bounds]
    set jobs [lmap address $chosen {job $address $description $context $step_ps}]
    if {!$report} {
        set jobs [simulate $jobs $count]
    }
    set finished {}
    foreach job $jobs {
        dict set finished [dict get $job address] $job
    }

    # results
    set results {}
    set failures {}
    set total 0.0
    foreach address $chosen {
        set job [dict get $finished $address]
        if {![catch {pool::shell_seconds [file join [dict get $job folder] cpu.txt]} cpu]} {
            set total [expr {$total + $cpu}]
        }
        if {[catch {outcome $job} result]} {
            lappend failures $address
            puts "analog: address $address fails: $result"
            continue
        }
        lappend results $result
        puts [line $result]
        if {[dict exists $result failure]} {
            lappend failures $address
            puts "analog: address $address fails: [dict get $result failure]"
        }
    }
    puts [table $results]
    puts [format "analog: %d runs, ngspice cpu_s = %.1f in all" [llength $chosen] $total]
    if {[llength $failures]} {
        error "analog: addresses [join $failures {, }] failed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set env(OMP_NUM_THREADS) 1
    if {[catch {analog::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
