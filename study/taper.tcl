set taper_here [file dirname [file normalize [info script]]]
source [file join $taper_here .. char session.tcl]
source [file join $taper_here .. structures bench.tcl]

namespace eval taper {
    variable root [file dirname $::taper_here]
    variable cells {uxt_inv_1 uxt_inv_4 uxt_inv_16}

    # fanout
    variable fanout_first 1.0
    variable fanout_last 8.0
    variable fanout_step 0.25

    # chain
    # Seven stages of one cell, each driving S times its own input. The
    # fifth is measured. The fourth and the sixth are timed as well and must
    # agree with it within agreement_pct, which shows that the edge has
    # become the cell's own. With two stages ahead of the stage before
    # the measured one instead of three, uxt_inv_16 at ss reached 0.2 %.
    variable stages 7
    variable measured 5
    variable agreement_pct 0.2

    # input edge
    # The characteriser's shaped edge, with a 20 to 80 % slew of slew_ps
    # times S + slew_offset, within about a fifth of the chain's own.
    variable slew_ps 25
    variable slew_offset 0.6
    variable first_edge_ps 50

    # time
    # A stage is given allowance_ps times S + 2. The second edge starts
    # `spacing` stages after the first, while the first is still in the
    # chain, and taper::point checks that each node had settled before the
    # second edge came near it.
    # Halving fixed max_step_ps at 4 ps. From 4 to 2 ps no t(S) of any cell
    # at either corner moved by 0.1 %, half the agreement limit, and from 8
    # to 4 ps some did. Note that the allowance must not be cut to what the
    # settle check needs: at 28 ps uxt_inv_16 at tt failed the neighbour
    # agreement at S = 1, though every stage output had settled.
    variable max_step_ps 4
    variable allowance_ps {tt_025C_1v80 34 ss_100C_1v60 50}
    variable spacing 4
    variable settle_share 0.01

    # optimum
    variable range_pct 1
    variable newton_limit 100
    variable newton_tolerance 1e-12

    # sessions
    variable workers 2
    variable folder [file join build study taper]
    variable figure [file join doc taper.svg]
}

# NUMBERS

proc taper::number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "taper: $what '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc taper::fanouts {} {
    variable fanout_first
    variable fanout_last
    variable fanout_step
    set count [expr {round(($fanout_last - $fanout_first) / $fanout_step)}]
    set fanouts {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend fanouts [expr {$fanout_first + $index * $fanout_step}]
    }
    return $fanouts
}

# DECK
# Node n0 is the input edge and n1 to n7 are the stage outputs.
#
# A stage drives the next stage and S - 1 more cells like it. Those cells
# would switch as the next stage does, so a current-controlled source draws
# the next stage's own input current S - 1 times more. That holds the Miller
# charge of a loaded stage at the right time. A scaled copy with its output
# open swings too early and put the mean delay of uxt_inv_1 at S = 4 6 %
# high. m on an instance of the extracted cell is not used either: m = 2.5
# gave 1.25 times the input charge of one instance in a deck with no
# subcircuit parameters.

proc taper::connect {ports input output} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            A {lappend nodes $input}
            Y {lappend nodes $output}
            VPWR - VPB {lappend nodes vdd}
            VGND - VNB {lappend nodes 0}
            default {error "taper: an inverter has port $port"}
        }
    }
    return [join $nodes]
}

# The stage `name` and the cells beside it, whose count the gain of
# Fbeside$name sets.
proc taper::fanout_lines {cell ports name input output} {
    return [list \
        "Vsense$name $input sense$name 0" \
        "X$name [connect $ports sense$name $output] $cell" \
        "Fbeside$name $input 0 Vsense$name 0"]
}

proc taper::stage_names {} {
    variable stages
    set names {}
    for {set stage 2} {$stage <= $stages} {incr stage} {
        lappend names stage$stage
    }
    lappend names end
    return $names
}

# Times in ps of one point: the slew of the input edge, the start of its
# rise and of its fall, and the end of the run.
proc taper::plan {corner fanout} {
    variable slew_ps
    variable slew_offset
    variable first_edge_ps
    variable allowance_ps
    variable spacing
    variable measured
    if {![dict exists $allowance_ps $corner]} {
        error "taper: no time allowance for corner $corner"
    }
    set slew [expr {$slew_ps * ($fanout + $slew_offset)}]
    set lead [expr {$slew * [dict get [session::measures $method::waveform] lead]}]
    set stage [expr {[dict get $allowance_ps $corner] * ($fanout + 2)}]
    set second [format %.2f [expr {$first_edge_ps + $lead + $spacing * $stage}]]
    set stop [format %.2f [expr {$second + $lead + $measured * $stage}]]
    return [dict create slew $slew first $first_edge_ps second $second stop $stop]
}

# The input edge as numbers for alter: PWL pairs in seconds and volts.
proc taper::input_pwl {plan vdd} {
    set points [session::check_shape $method::waveform]
    set span [session::span $points]
    set start [lindex $points 0 0]
    set slew [expr {[dict get $plan slew] * 1e-12}]
    set pairs [list 0 0]
    foreach from {first second} falling {0 1} {
        set from [expr {[dict get $plan $from] * 1e-12}]
        foreach point $points {
            lassign $point time share
            lappend pairs [format %.10g [expr {$from + $slew * ($time - $start) / $span}]] \
                [format %.10g [expr {$vdd * ($falling ? 1.0 - $share : $share)}]]
        }
    }
    return $pairs
}

proc taper::vectors {} {
    variable stages
    set vectors {}
    for {set node 0} {$node <= $stages} {incr node} {
        lappend vectors v(n$node)
    }
    return $vectors
}

# Each point alters the gains and the input edge and runs again, so that
# the netlist is expanded once a session.
proc taper::deck {job} {
    variable stages
    variable max_step_ps
    set cell [dict get $job cell]
    set ports [dict get $job ports]
    set corner [dict get $job corner]
    set vdd [dict get $job vdd]
    set step [expr {$max_step_ps * 1e-12}]
    set lines [list "* $cell in a chain of fanout S at $corner"]
    lappend lines {*}[dict get $job models]
    lappend lines ".include [dict get $job netlist]"
    lappend lines "Vsupply vdd 0 $vdd"
    lappend lines "Vin n0 0 pwl([join [input_pwl [plan $corner 1] $vdd]])"
    lappend lines "Xstage1 [connect $ports n0 n1] $cell"
    for {set stage 2} {$stage <= $stages} {incr stage} {
        lappend lines {*}[fanout_lines $cell $ports stage$stage n[expr {$stage - 1}] n$stage]
    }
    lappend lines {*}[fanout_lines $cell $ports end n$stages open]
    lappend lines ".options klu"
    lappend lines ".save [join [vectors]]"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    set index 0
    foreach fanout [dict get $job fanouts] {
        set plan [plan $corner $fanout]
        foreach name [stage_names] {
            lappend lines "alter fbeside$name gain=[format %.10g [expr {$fanout - 1}]]"
        }
        lappend lines "alter @vin\[pwl\] = \[ [join [input_pwl $plan $vdd]] \]"
        lappend lines "tran $step [format %.10g [expr {[dict get $plan stop] * 1e-12}]] 0 $step"
        lappend lines "wrdata point_$index.txt [join [vectors]]"
        lappend lines "destroy all"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ONE POINT
# Delays at half of vdd, in ps, of the measured stage and its two
# neighbours, for the output's rise and fall, and their mean. n0 rises at
# the first edge, so an even node rises then and an odd one falls.

proc taper::point {path corner fanout vdd} {
    variable stages
    variable measured
    variable settle_share
    set wave [measure::read $path [list time {*}[vectors]]]
    set times [dict get $wave time]
    set plan [plan $corner $fanout]
    set first [expr {[dict get $plan first] * 1e-12}]
    set second [expr {[dict get $plan second] * 1e-12}]
    set half [expr {$vdd / 2.0}]

    # settling
    # A node is checked when the second edge leaves the node two stages
    # before it, because the stage between kicks it through its Miller
    # charge as soon as that stage's own input moves.
    measure::value_at $times [dict get $wave v(n$stages)] [expr {[dict get $plan stop] * 1e-12}]
    set limit [expr {$settle_share * $vdd}]
    for {set node [expr {$measured - 1}]} {$node <= $stages} {incr node} {
        set upstream [expr {$node - 2}]
        set high [expr {$upstream % 2 == 0}]
        set departure [measure::crossing $times [dict get $wave v(n$upstream)] \
            [expr {$high ? $vdd - $limit : $limit}] [expr {$high ? "fall" : "rise"}] $second]
        set level [measure::value_at $times [dict get $wave v(n$node)] $departure]
        set rail [expr {$node % 2 == 0 ? $vdd : 0.0}]
        if {abs($level - $rail) > $limit} {
            error [format "taper: n%d at %.4g V, not at its rail, when the second edge leaves n%d at S = %g (%s)" \
                $node $level $upstream $fanout $path]
        }
    }

    # delays
    set result {}
    foreach stage [list [expr {$measured - 1}] $measured [expr {$measured + 1}]] {
        set input [dict get $wave v(n[expr {$stage - 1}])]
        set output [dict get $wave v(n$stage)]
        set delays {}
        foreach from [list $first $second] input_rises [list [expr {$stage % 2}] [expr {1 - $stage % 2}]] {
            set in_direction [expr {$input_rises ? "rise" : "fall"}]
            set out_direction [expr {$input_rises ? "fall" : "rise"}]
            set t_in [measure::crossing $times $input $half $in_direction $from]
            set t_out [measure::crossing $times $output $half $out_direction $t_in]
            dict set delays $out_direction [expr {($t_out - $t_in) * 1e12}]
        }
        dict set delays mean [expr {([dict get $delays rise] + [dict get $delays fall]) / 2.0}]
        dict set result $stage $delays
    }
    return $result
}

# The difference in % of the stages before and after from the measured
# one, the greater in size of the two.
proc taper::agreement {point} {
    variable measured
    set centre [dict get $point $measured mean]
    set worst 0.0
    foreach stage [list [expr {$measured - 1}] [expr {$measured + 1}]] {
        set difference [expr {([dict get $point $stage mean] / $centre - 1.0) * 100.0}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    return $worst
}

proc taper::check_agreement {point what} {
    variable agreement_pct
    set difference [agreement $point]
    if {abs($difference) > $agreement_pct} {
        error [format "taper: %s: a neighbouring stage differs from the measured one by %.3f %%, more than %g %%" \
            $what $difference $agreement_pct]
    }
    return $difference
}

# FIT AND OPTIMUM
# Least squares of t = tau0 (S + gamma) over the points, each a pair of S
# and t. The fit error is the greatest distance of a point from the line,
# in % of the point.

proc taper::fit {points} {
    if {[llength $points] < 3} {
        error "taper: a fit needs three points or more, not [llength $points]"
    }
    set pairs {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "taper: point '$point' is not {S t}"
        }
        set s [number [lindex $point 0] "the fanout of point '$point'"]
        set t [number [lindex $point 1] "the delay of point '$point'"]
        if {$t <= 0} {
            error "taper: point '$point' has a delay that is not positive"
        }
        lappend pairs [list $s $t]
    }
    set count [llength $pairs]
    set mean_s [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / $count}]
    set mean_t [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach pair $pairs {
        lassign $pair s t
        set covariance [expr {$covariance + ($s - $mean_s) * ($t - $mean_t)}]
        set variance [expr {$variance + ($s - $mean_s) ** 2}]
    }
    if {$variance == 0} {
        error "taper: the points of a fit must have more than one fanout"
    }
    set tau0 [expr {$covariance / $variance}]
    if {$tau0 <= 0} {
        error "taper: the delay does not grow with the fanout (tau0 = $tau0)"
    }
    set gamma [expr {($mean_t - $tau0 * $mean_s) / $tau0}]
    set worst -1.0
    foreach pair $pairs {
        lassign $pair s t
        set distance [expr {abs($tau0 * ($s + $gamma) - $t) / $t * 100.0}]
        if {$distance > $worst} {
            set worst $distance
            set worst_fanout $s
        }
    }
    return [dict create tau0 $tau0 gamma $gamma error_pct $worst error_fanout $worst_fanout]
}

# S_o = exp((S_o + gamma) / S_o), as S ln S - S = gamma. The left side
# rises from -1 at S = 1 and is convex, so there is one root above 1 for
# every gamma above -1, and Newton's method from the right of the root
# walks down to it without overshooting. From S = e + max(gamma, 0) it
# starts to the right.
proc taper::optimum {gamma} {
    variable newton_limit
    variable newton_tolerance
    set gamma [number $gamma "gamma"]
    if {$gamma <= -1.0} {
        error "taper: gamma $gamma is -1 or less, so t / ln S has no least value above S = 1"
    }
    set s [expr {exp(1.0) + max($gamma, 0.0)}]
    for {set count 0} {$count < $newton_limit} {incr count} {
        set next [expr {$s - ($s * log($s) - $s - $gamma) / log($s)}]
        if {abs($next - $s) <= $newton_tolerance * $s} {
            return $next
        }
        set s $next
    }
    error "taper: S_o for gamma $gamma did not settle in $newton_limit steps"
}

# The least measured t / ln S, and the range of S around it whose t / ln S
# lies within range_pct of that least. Points at S = 1 and below have no
# t / ln S. A least at an end of the sweep is not bracketed, and a point
# within the range that is cut off from it by points outside means the
# curve has a second dip. Both fail.
proc taper::least {points} {
    variable range_pct
    set ratios {}
    foreach point $points {
        lassign $point s t
        set s [number $s "the fanout of point '$point'"]
        set t [number $t "the delay of point '$point'"]
        if {$s > 1.0} {
            lappend ratios [list $s [expr {$t / log($s)}]]
        }
    }
    set ratios [lsort -real -index 0 $ratios]
    if {[llength $ratios] < 3} {
        error "taper: [llength $ratios] points above S = 1 cannot bracket a least"
    }
    set best 0
    for {set index 1} {$index < [llength $ratios]} {incr index} {
        if {[lindex $ratios $index 1] < [lindex $ratios $best 1]} {
            set best $index
        }
    }
    if {$best == 0 || $best == [llength $ratios] - 1} {
        error [format "taper: the least t / ln S lies at the end of the sweep, S = %g" [lindex $ratios $best 0]]
    }
    set least [lindex $ratios $best 1]
    set bound [expr {$least * (1.0 + $range_pct / 100.0)}]
    set low $best
    while {$low > 0 && [lindex $ratios $low-1 1] <= $bound} {
        incr low -1
    }
    set high $best
    while {$high < [llength $ratios] - 1 && [lindex $ratios $high+1 1] <= $bound} {
        incr high
    }
    set index 0
    foreach ratio $ratios {
        if {($index < $low || $index > $high) && [lindex $ratio 1] <= $bound} {
            error [format "taper: S = %g lies within %g %% of the least but apart from it" [lindex $ratio 0] $range_pct]
        }
        incr index
    }
    return [dict create least [lindex $ratios $best 0] ratio $least \
        from [lindex $ratios $low 0] to [lindex $ratios $high 0]]
}

# RUNNING
# Sessions run as shell children so that `times` gives each one's CPU time.

proc taper::begin {job worker} {
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    bench::write [file join $folder deck.sp] [deck $job]
    return [pool::ngspice $folder $bench::defines]
}

proc taper::finish {job worker} {
    return [dict get $job folder]
}

proc taper::label {job} {
    return "[dict get $job cell] at [dict get $job corner]"
}

proc taper::simulate {jobs} {
    variable workers
    if {[catch {pool::run $jobs taper::begin taper::finish -workers $workers -label taper::label} message]} {
        error "taper: $message"
    }
}

# The result of one session: every point, the fit, the optimum, the
# least point and the agreement of the neighbouring stages.
proc taper::analyse {job} {
    variable measured
    set folder [dict get $job folder]
    bench::check_log [file join $folder deck.log]
    set cpu [pool::shell_seconds [file join $folder cpu.txt]]
    set points {}
    set pairs {}
    set worst 0.0
    set index 0
    foreach fanout [dict get $job fanouts] {
        set path [file join $folder point_$index.txt]
        set point [point $path [dict get $job corner] $fanout [dict get $job vdd]]
        set difference [check_agreement $point "[dict get $job cell] at [dict get $job corner], S = $fanout"]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
        lappend points [list $fanout $point]
        lappend pairs [list $fanout [dict get $point $measured mean]]
        incr index
    }
    set fit [fit $pairs]
    return [dict create cell [dict get $job cell] corner [dict get $job corner] \
        run [dict get $job run] points $points fit $fit \
        optimum [optimum [dict get $fit gamma]] least [least $pairs] \
        agreement_pct $worst cpu_s $cpu]
}

proc taper::job {cell corner vdd models netlist run} {
    variable root
    return [dict create cell $cell corner $corner vdd $vdd models $models \
        netlist [file normalize $netlist] ports [method::ports $netlist $cell] \
        fanouts [fanouts] \
        folder [file join $root $run] run $run]
}

# REPORT

proc taper::short {cell} {
    regsub {^uxt_} $cell {}
}

proc taper::table {results} {
    set lines [list \
        "| cell | corner | tau0 (ps) | gamma | S_o from the model | least measured | within 1 % | fit error (%) | run |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        set fit [dict get $result fit]
        set least [dict get $result least]
        lappend lines [format "| %s | %s | %.2f | %.3f | %.2f | %g | %g to %g | %.2f | %s |" \
            [dict get $result cell] [dict get $result corner] [dict get $fit tau0] [dict get $fit gamma] \
            [dict get $result optimum] [dict get $least least] [dict get $least from] [dict get $least to] \
            [dict get $fit error_pct] [dict get $result run]]
    }
    return [join $lines \n]
}

# The plot of t(S) / ln S over its least for each cell at one corner, with
# e, the thesis's range and each cell's S_o from the model. Coordinates are
# written to two decimals, so the same results give the same file.

namespace eval taper {
    variable frame {
        width 640 height 400 left 70 right 170 top 20 bottom 50
        s_low 2.0 s_high 8.0 y_low 1.0 y_high 1.3
    }
    variable colours {uxt_inv_1 #1f5fa8 uxt_inv_4 #c2571a uxt_inv_16 #2e8540}
}

proc taper::x_of {s} {
    variable frame
    dict with frame {}
    format %.2f [expr {$left + ($s - $s_low) / ($s_high - $s_low) * ($width - $left - $right)}]
}

proc taper::y_of {value} {
    variable frame
    dict with frame {}
    format %.2f [expr {$height - $bottom - ($value - $y_low) / ($y_high - $y_low) * ($height - $top - $bottom)}]
}

proc taper::svg {results corner} {
    variable frame
    variable colours
    variable measured
    dict with frame {}
    set base [y_of $y_low]
    set ceiling [y_of $y_high]
    set right_edge [x_of $s_high]

    set lines [list "<!-- doc/taper.svg, written by tclsh study/taper.tcl from its runs at $corner; do not edit -->"]
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"

    # thesis range and e
    set from [x_of 3.27]
    set to [x_of 3.49]
    lappend lines [format {<rect x="%s" y="%s" width="%.2f" height="%.2f" fill="#e8e8e8"/>} $from $ceiling [expr {$to - $from}] [expr {$base - $ceiling}]]
    lappend lines [format {<text x="%.2f" y="%.2f" fill="#555">thesis 3.27 to 3.49</text>} [expr {$to + 4}] [expr {$ceiling + 14}]]
    set e [x_of [expr {exp(1.0)}]]
    lappend lines "<line x1=\"$e\" y1=\"$ceiling\" x2=\"$e\" y2=\"$base\" stroke=\"#555\" stroke-dasharray=\"2,3\"/>"
    lappend lines [format {<text x="%.2f" y="%.2f" text-anchor="end" fill="#555">e</text>} [expr {$e - 4}] [expr {$ceiling + 14}]]

    # axes
    lappend lines "<line x1=\"$left\" y1=\"$base\" x2=\"$right_edge\" y2=\"$base\" stroke=\"black\"/>"
    lappend lines "<line x1=\"$left\" y1=\"$ceiling\" x2=\"$left\" y2=\"$base\" stroke=\"black\"/>"
    for {set s 2} {$s <= $s_high} {incr s} {
        set x [x_of $s]
        lappend lines [format {<line x1="%s" y1="%s" x2="%s" y2="%.2f" stroke="black"/>} $x $base $x [expr {$base + 5}]]
        lappend lines [format {<text x="%s" y="%.2f" text-anchor="middle">%d</text>} $x [expr {$base + 18}] $s]
    }
    set middle [format %.2f [expr {($left + $right_edge) / 2}]]
    lappend lines "<text x=\"$middle\" y=\"[expr {$height - 10}]\" text-anchor=\"middle\">fanout S</text>"
    for {set tick 0} {$tick <= 6} {incr tick} {
        set value [expr {$y_low + $tick * 0.05}]
        set y [y_of $value]
        lappend lines [format {<line x1="%d" y1="%s" x2="%d" y2="%s" stroke="black"/>} [expr {$left - 5}] $y $left $y]
        lappend lines [format {<text x="%d" y="%.2f" text-anchor="end">%.2f</text>} [expr {$left - 8}] [expr {$y + 4}] $value]
    }
    set centre [format %.2f [expr {($base + $ceiling) / 2}]]
    lappend lines "<text x=\"16\" y=\"$centre\" text-anchor=\"middle\" transform=\"rotate(-90 16 $centre)\">t(S) / ln S over its least</text>"

    # curves
    set row 0
    foreach result $results {
        if {[dict get $result corner] ne $corner} {
            continue
        }
        set cell [dict get $result cell]
        set colour [dict get $colours $cell]
        set least [dict get $result least ratio]
        set coordinates {}
        foreach entry [dict get $result points] {
            lassign $entry s point
            set value [expr {$s > 1.0 ? [dict get $point $measured mean] / log($s) / $least : Inf}]
            if {$s >= $s_low && $value <= $y_high} {
                lappend coordinates "[x_of $s],[y_of $value]"
            }
        }
        lappend lines "<polyline points=\"[join $coordinates]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        foreach pair $coordinates {
            lassign [split $pair ,] x y
            lappend lines "<circle cx=\"$x\" cy=\"$y\" r=\"2\" fill=\"$colour\"/>"
        }
        set optimum [x_of [dict get $result optimum]]
        lappend lines "<line x1=\"$optimum\" y1=\"$ceiling\" x2=\"$optimum\" y2=\"$base\" stroke=\"$colour\" stroke-dasharray=\"6,3\"/>"
        set legend_x [expr {$width - $right + 15}]
        set legend_y [expr {$top + 20 + $row * 36}]
        lappend lines "<line x1=\"$legend_x\" y1=\"$legend_y\" x2=\"[expr {$legend_x + 20}]\" y2=\"$legend_y\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        lappend lines "<text x=\"[expr {$legend_x + 26}]\" y=\"[expr {$legend_y + 4}]\">[short $cell]</text>"
        lappend lines [format {<text x="%d" y="%d" fill="#333">S_o %.2f, dashed</text>} [expr {$legend_x + 26}] [expr {$legend_y + 18}] [dict get $result optimum]]
        incr row
    }
    if {$row == 0} {
        error "taper: no results at $corner to plot"
    }
    lappend lines "</svg>"
    return [join $lines \n]\n
}

# MAIN

proc taper::print_figures {results} {
    foreach result $results {
        set name [short [dict get $result cell]]
        set fit [dict get $result fit]
        set least [dict get $result least]
        puts [format "fit_error_%s_pct = %.3f" $name [dict get $fit error_pct]]
        puts [format "s_opt_%s = %.3f" $name [dict get $result optimum]]
        puts [format "tau0_%s_ps = %.3f" $name [dict get $fit tau0]]
        puts [format "gamma_%s = %.4f" $name [dict get $fit gamma]]
        puts [format "s_least_%s = %g" $name [dict get $least least]]
        puts [format "s_within_%s_from = %g" $name [dict get $least from]]
        puts [format "s_within_%s_to = %g" $name [dict get $least to]]
        puts [format "neighbour_%s_pct = %.3f" $name [dict get $result agreement_pct]]
    }
}

# The bench that signoff runs at each corner. signoff gives the netlist of
# uxt_inv_1 only, so the other two come from signoff extract's output.
proc taper::bench {} {
    variable cells
    variable root
    set settings [bench::environment]
    set corner [dict get $settings corner]
    set jobs {}
    foreach cell $cells {
        if {$cell eq "uxt_inv_1"} {
            set netlist [dict get $settings netlist]
        } else {
            set netlist [file join $root build extracted $cell.spice]
        }
        set run [file join [dict get $settings folder] $cell]
        lappend jobs [job $cell $corner [dict get $settings vdd] [list ".include [dict get $settings header]"] $netlist $run]
    }
    simulate $jobs
    set results [lmap job $jobs {analyse $job}]
    print_figures $results
    puts [format "cpu_s = %.1f" [pool::cpu_seconds all]]
}

proc taper::study_jobs {} {
    variable cells
    variable root
    variable folder
    set corners [method::corners [file join $root signoff uxtaper.limits.toml]]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set jobs {}
    foreach cell $cells {
        dict for {name corner} $corners {
            set netlist [file join $root build extracted $cell.spice]
            lappend jobs [job $cell $name [dict get $corner vdd] [session::models $pdk $corner] \
                $netlist [file join $folder $cell $name]]
        }
    }
    return $jobs
}

proc taper::report {results} {
    variable root
    variable folder
    variable figure
    bench::write [file join $root $figure] [svg $results tt_025C_1v80]
    set table [table $results]
    bench::write [file join $root $folder table.md] $table\n
    puts $table
    foreach result $results {
        puts [format "taper: %s at %s: neighbouring stages within %.3f %%, %.1f CPU-s" \
            [dict get $result cell] [dict get $result corner] [dict get $result agreement_pct] [dict get $result cpu_s]]
    }
}

# Without an option the study simulates every cell at every corner and
# writes the table and the figure. -report reads the runs again and writes
# them without simulating.
proc taper::main {arguments} {
    switch -- $arguments {
        "" - -report {
            set started [clock milliseconds]
            set jobs [study_jobs]
            if {$arguments eq ""} {
                simulate $jobs
            }
            report [lmap job $jobs {analyse $job}]
            set wall [expr {([clock milliseconds] - $started) / 1000.0}]
            set cpu [pool::cpu_seconds all]
            puts [format "taper: %d sessions, %.1f CPU-s (%.2f CPU-min) in %.1f s wall" \
                [llength $jobs] $cpu [expr {$cpu / 60.0}] $wall]
        }
        -bench {bench}
        default {error "usage: tclsh study/taper.tcl ?-bench | -report?"}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set env(OMP_NUM_THREADS) 1
    cd $taper::root
    if {[catch {taper::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
