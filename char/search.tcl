namespace eval char {
    # Setup, hold and pulse width are taken at three slews of the grid. The middle one is
    # the centre of the delay tables too, so that the Verilog's clock-to-Q, setup, hold
    # and width come from one slew. The last is 0.651 ns, not 1.5 ns, because a clock or
    # data edge slower than that has no place in a serializer, and each search at 1.5 ns
    # would run twice as long; the clock and D of each flip-flop accept no slower edge.
    variable constraint_slews {0.01 0.1224 0.651}

    # A capture fails when Q misses its new value or arrives more than pushout later than
    # with ample margin. A search steps 0.5 ns at a time from its start until the outcome
    # turns, at most probes times, and then bisects. Eight halvings of 0.5 ns leave 1.95 ps.
    # A search seeded from its neighbours starts with a sixteenth of the step.
    variable search {step 0.5 probes 6 steps 8 tolerance 0.002 pushout 0.1 fine 16}

    # where a search starts, in ns
    variable starts {setup 0 hold 0 width 0.5}

    # the reply that closes each exchange with ngspice
    variable marker "@@ answered"
}

# whether a capture worked: Q ended within 10% of the swing from its new level, and its
# delay from the capturing edge is at most pushout over the reference delay
proc char::verdict {run reference level vdd} {
    variable search
    set target [expr {$level ? $vdd : 0.0}]
    if {abs([dict get $run end] - $target) > 0.1 * $vdd} {
        return 0
    }
    return [expr {[dict get $run delay] <= (1.0 + [dict get $search pushout]) * $reference}]
}

# The least value (ns) at which probe passes, where probe is a command that takes the
# value and says 1 or 0. From the fixed start the search moves step at a time. From a
# seed, a guess on the grid of the bisection's last step, it moves a fine step at first
# and doubles it at each probe up to the fixed step, so that the bisection still
# converges; every probe stays on that grid, so where the outcome turns once, both
# searches end on the same value.
proc char::search {probe start what {seeded 0}} {
    variable search
    set most [dict get $search step]
    set step $most
    set probes [dict get $search probes]
    set grow 1
    if {$seeded} {
        set step [expr {$step / [dict get $search fine]}]
        set grow 2
    }
    set stepping [expr {$seeded ? "steps from $step ns, doubling," : "steps of $step ns"}]
    if {[{*}$probe $start]} {
        set passing $start
        set failing [expr {$start - $step}]
        set taken 1
        while {[{*}$probe $failing]} {
            if {[incr taken] > $probes} {
                error "$what still passes at [format %.6g $failing] ns, $probes $stepping below its start"
            }
            set passing $failing
            set step [expr {min($step * $grow, $most)}]
            set failing [expr {$failing - $step}]
        }
    } else {
        set failing $start
        set passing [expr {$start + $step}]
        set taken 1
        while {![{*}$probe $passing]} {
            if {[incr taken] > $probes} {
                error "$what still fails at [format %.6g $passing] ns, $probes $stepping above its start"
            }
            set failing $passing
            set step [expr {min($step * $grow, $most)}]
            set passing [expr {$passing + $step}]
        }
    }
    return [char::bisect $probe $passing $failing $what]
}

# A seed from the answers found so far for one kind of case, keyed by the indices of
# clock slew and data slew: from the neighbours at lower indices, the corner between
# them taken away, else the nearest one; on the bisection's grid, or none.
proc char::seed {found i j} {
    variable search
    set grid [expr {[dict get $search step] / (1 << [dict get $search steps])}]
    set left [list $i [expr {$j - 1}]]
    set below [list [expr {$i - 1}] $j]
    set corner [list [expr {$i - 1}] [expr {$j - 1}]]
    if {[dict exists $found $left] && [dict exists $found $below] && [dict exists $found $corner]} {
        set guess [expr {[dict get $found $left] + [dict get $found $below] - [dict get $found $corner]}]
    } elseif {[dict exists $found $left]} {
        set guess [dict get $found $left]
    } elseif {[dict exists $found $below]} {
        set guess [dict get $found $below]
    } else {
        return {}
    }
    return [expr {round($guess / $grid) * $grid}]
}

# halve the bracket between a passing and a failing value, in either order
proc char::bisect {probe passing failing what} {
    variable search
    set steps [dict get $search steps]
    set tolerance [dict get $search tolerance]
    for {set taken 0} {$taken < $steps && abs($passing - $failing) > $tolerance} {incr taken} {
        set middle [expr {($passing + $failing) / 2.0}]
        if {[{*}$probe $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    if {abs($passing - $failing) > $tolerance} {
        error "$what has not converged after $steps steps: it lies between [format %.6g $failing] and\
            [format %.6g $passing] ns, wider than the tolerance of $tolerance ns"
    }
    return $passing
}

# pwl points (ns, fraction of the swing) of a ramp whose half-swing point is at time
proc char::Ramp {from to time ramp} {
    return [list [expr {$time - $ramp / 2.0}] $from [expr {$time + $ramp / 2.0}] $to]
}

# A pulse narrower than its ramp turns back before the rail, at 0.5 + width / (2 ramp)
# of the swing, so that it still crosses half the swing width apart.
proc char::Pulse {from to time width ramp} {
    if {$width >= $ramp} {
        return [concat [char::Ramp $from $to $time $ramp] [char::Ramp $to $from [expr {$time + $width}] $ramp]]
    }
    set peak [expr {$from + ($to - $from) * (0.5 + $width / (2.0 * $ramp))}]
    return [list [expr {$time - $ramp / 2.0}] $from [expr {$time + $width / 2.0}] $peak \
        [expr {$time + $width + $ramp / 2.0}] $from]
}

# Inputs of one capture, in ns from the capturing edge. The flip-flop holds the opposite
# of value from the store edge at 0.1 ns, and the test starts at 1.2 ns.
proc char::Stimulus {cell case x ample} {
    variable loading
    set clock [char::clock $cell]
    set active [dict get $clock active]
    set idle [expr {1 - $active}]
    set value [dict get $case value]
    set old [expr {1 - $value}]
    set clock_ramp [expr {[dict get $case clock_slew] / 0.6}]
    set data_ramp [expr {[dict exists $case data_slew] ? [dict get $case data_slew] / 0.6 : $clock_ramp}]
    set kind [dict get $case kind]

    set clock_points {}
    set data_points {}
    set returns 1
    switch $kind {
        setup {
            set data_points [char::Ramp $old $value [expr {-$x}] $data_ramp]
            set clock_points [char::Ramp $idle $active 0 $clock_ramp]
        }
        hold {
            set early [expr {min(-$ample, $x - $data_ramp - 0.5)}]
            set data_points [concat [char::Ramp $old $value $early $data_ramp] [char::Ramp $value $old $x $data_ramp]]
            set clock_points [char::Ramp $idle $active 0 $clock_ramp]
        }
        width {
            if {([dict get $case level] eq "high") == $active} {
                set data_points [char::Ramp $old $value [expr {-$ample}] $data_ramp]
                set clock_points [char::Pulse $idle $active 0 $x $clock_ramp]
            } else {
                # the clock stays at its storing level after the store edge, so the data
                # may move before the pulse that opens the first stage
                set returns 0
                set data_points [char::Ramp $old $value [expr {-$x - $ample}] $data_ramp]
                set clock_points [char::Pulse $active $idle [expr {-$x}] $x $clock_ramp]
            }
        }
    }

    set times [concat [lmap {time -} $clock_points {set time}] [lmap {time -} $data_points {set time}]]
    set shift [expr {1.2 - min(0.0, [tcl::mathfunc::min {*}$times])}]
    set start [expr {[dict get $loading store] * 1e9}]
    set rise [expr {[dict get $loading ramp] * 1e9}]
    set clock_wave [list 0 $idle $start $idle [expr {$start + $rise}] $active]
    if {$returns} {
        set back [expr {[dict get $loading clock] * 1e9}]
        lappend clock_wave $back $active [expr {$back + $rise}] $idle
    }
    foreach {time level} $clock_points {
        lappend clock_wave [expr {$time + $shift}] $level
    }
    set data_wave [list 0 $old]
    foreach {time level} $data_points {
        lappend data_wave [expr {$time + $shift}] $level
    }
    return [list [dict get $clock pin] $clock_wave [char::data $cell] $data_wave \
        edge $shift first [expr {[tcl::mathfunc::min {*}$times] + $shift}] last [expr {[tcl::mathfunc::max {*}$times] + $shift}]]
}

# one line of pwl points in seconds and volts
proc char::Wave {points vdd} {
    set words {}
    foreach {time level} $points {
        lappend words [format %.9g [expr {$time * 1e-9}]] [format %.6g [expr {$level * $vdd}]]
    }
    return [join $words]
}

# an ngspice process that answers commands on a pipe, with a transcript in folder
proc char::open_session {folder deck} {
    global env
    char::Prepare $folder $deck
    set here [pwd]
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    cd $folder

    # ngspice -p keeps its command history in HOME, and a long history there
    # made a later session crash in malloc, so each session keeps its own
    file delete .ngspice_history
    set failed [catch {open [list |env HOME=[file normalize $folder] ngspice -p deck.sp 2>@1] r+} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set log [open [file join $folder ngspice.log] w]
    return [dict create channel $channel log $log path [file join $folder ngspice.log]]
}

proc char::close_session {session} {
    catch {puts [dict get $session channel] quit}
    catch {close [dict get $session channel]}
    close [dict get $session log]
}

# send commands and return ngspice's lines up to the marker
proc char::ask {session commands} {
    variable marker
    set channel [dict get $session channel]
    set log [dict get $session log]
    foreach command $commands {
        puts $log "> $command"
    }
    # a write to an ngspice that has quit fails; what it printed is still read below
    catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $marker"
        flush $channel
    }
    set lines {}
    while 1 {
        if {[gets $channel line] < 0} {
            flush $log
            set found [char::errors [join $lines \n]]
            if {[llength $found]} {
                error "ngspice failed: [join [lrange $found 0 2] {; }] (see [dict get $session path])"
            }
            error "ngspice ended before it answered (see [dict get $session path])"
        }
        puts $log $line
        if {[string trim $line] eq $marker} {
            break
        }
        lappend lines $line
    }
    set found [char::errors [join $lines \n]]
    if {[llength $found]} {
        flush $log
        error "ngspice failed: [join [lrange $found 0 2] {; }] (see [dict get $session path])"
    }
    return $lines
}

# the numbers of the one rec line among lines
proc char::Answer {lines count what} {
    set found {}
    foreach line $lines {
        set line [string trim $line]
        if {![string match "rec *" $line]} {
            continue
        }
        set words [lrange [split [regsub -all {\s+} $line " "]] 1 end]
        foreach word $words {
            if {![string is double -strict $word] || [string tolower $word] in {nan inf -inf}} {
                error "garbled measure \"$word\" in ngspice's line \"$line\" ($what)"
            }
        }
        if {[llength $words] != $count} {
            error "ngspice gave [llength $words] measures, not $count, in its line \"$line\" ($what)"
        }
        lappend found $words
    }
    if {[llength $found] != 1} {
        error "ngspice gave [expr {[llength $found] ? "[llength $found] lines of measures" : "no measure"}] ($what)"
    }
    return [lindex $found 0]
}

# One transient of a capture. Q must stand at the old level before the test starts, and
# the delay is that of its last crossing of half the swing after the capturing edge.
proc char::capture {session cell case x window ample vdd what} {
    set stimulus [char::Stimulus $cell $case $x $ample]
    set node [char::node [lindex [dict get $cell outputs] 0]]
    set value [dict get $case value]
    variable loads
    set commands [list "alter cload_$node = [char::farads [lindex $loads 0]]"]
    foreach pin [dict get $cell inputs] {
        lappend commands "alter @v[char::node $pin]\[pwl\] = \[ [char::Wave [dict get $stimulus $pin] $vdd] \]"
    }
    set edge [dict get $stimulus edge]
    set end [expr {[dict get $stimulus last] + $window}]
    lappend commands "tran 1e-12 [format %.9g [expr {$end * 1e-9}]] 0 1e-11" \
        "meas tran qstart find v($node) at=[format %.9g [expr {[dict get $stimulus first] * 1e-9}]]" \
        "let qend = v($node)\[length(time) - 1\]" \
        {echo "rec $&qstart $&qend"}
    lassign [char::Answer [char::ask $session $commands] 2 $what] start finish
    if {abs($start - (1 - $value) * $vdd) > 0.1 * $vdd} {
        char::ask $session {{destroy all}}
        error "Q was at $start V before the capture, not at [expr {1 - $value}] ($what)"
    }
    set run [dict create end $finish delay Inf]
    if {abs($finish - $value * $vdd) <= 0.1 * $vdd} {
        set direction [expr {$value ? "rise" : "fall"}]
        set lines [char::ask $session [list \
            "meas tran tq when v($node)=[format %g [expr {$vdd / 2.0}]] $direction=last" \
            {echo "rec $&tq"} "destroy all"]]
        set crossing [char::Answer $lines 1 $what]
        dict set run delay [expr {$crossing * 1e9 - $edge}]
    } else {
        char::ask $session {{destroy all}}
    }
    return $run
}

proc char::Probe {context x} {
    dict with context {}
    if {$kind eq "width" && $x <= 0} {
        return 0
    }
    set run [char::capture $session $cell $case $x $window $ample $vdd "$what at [format %.6g $x] ns"]
    set passed [char::verdict $run $reference [dict get $case value] $vdd]
    puts [dict get $session log] "* $what at [format %.6g $x] ns: end [dict get $run end] V,\
        delay [dict get $run delay] ns, [expr {$passed ? "passes" : "fails"}]"
    return $passed
}

# the edge of one case: a reference capture with ample margin, then the search
proc char::constraint {session cell case vdd {seed {}}} {
    variable starts
    set what [char::describe $case]
    set clock_ramp [expr {[dict get $case clock_slew] / 0.6}]
    set data_ramp [expr {[dict exists $case data_slew] ? [dict get $case data_slew] / 0.6 : 0}]
    set ample [expr {1.0 + $clock_ramp + $data_ramp}]

    set reference [char::capture $session $cell $case $ample 3.0 $ample $vdd "$what, reference"]
    if {abs([dict get $reference end] - [dict get $case value] * $vdd) > 0.1 * $vdd} {
        error "the reference capture of $what with $ample ns of margin ended at [dict get $reference end] V"
    }
    set delay [dict get $reference delay]
    set context [dict create session $session cell $cell case $case vdd $vdd ample $ample \
        reference $delay window [expr {2.0 * $delay + 0.3}] kind [dict get $case kind] what $what]
    if {$seed eq ""} {
        set found [char::search [list char::Probe $context] [dict get $starts [dict get $case kind]] $what]
    } else {
        set found [char::search [list char::Probe $context] $seed $what 1]
    }
    if {$found >= $ample - 0.5} {
        error "$what needs [format %.6g $found] ns, too close to the ample margin of $ample ns"
    }
    return $found
}

# tables of one constraint kind: setup and hold by clock slew and data slew, width by
# clock slew, the larger of the two stored values
proc char::constraint_figures {cell cases results} {
    set constraint_slews [lsort -real -unique [lmap case $cases {dict get $case clock_slew}]]
    set clock [char::clock $cell]
    set groups {}
    foreach case $cases {
        set kind [dict get $case kind]
        if {$kind eq "width"} {
            set key [list [dict get $case pin] min_pulse_width]
            set name [expr {[dict get $case level] eq "high" ? "rise_constraint" : "fall_constraint"}]
            set at [list [dict get $case clock_slew]]
        } else {
            set key [list [dict get $case pin] ${kind}_[expr {[dict get $clock edge] eq "rise" ? "rising" : "falling"}]]
            set name [dict get $case edge]_constraint
            set at [list [dict get $case clock_slew] [dict get $case data_slew]]
        }
        set value [dict get $results [dict get $case id]]
        if {[dict exists $groups $key $name $at]} {
            set value [expr {max($value, [dict get $groups $key $name $at])}]
        }
        dict set groups $key $name $at $value
    }
    set found {}
    dict for {key names} $groups {
        lassign $key pin type
        set group [list pin $pin related [dict get $clock pin] type $type]
        dict for {name points} $names {
            set table {}
            foreach clock_slew $constraint_slews {
                if {$type eq "min_pulse_width"} {
                    lappend table [format %.6g [dict get $points [list $clock_slew]]]
                    continue
                }
                set row {}
                foreach data_slew $constraint_slews {
                    lappend row [format %.6g [dict get $points [list $clock_slew $data_slew]]]
                }
                lappend table $row
            }
            dict set group $name $table
        }
        lappend found $group
    }
    return [list constraint_slews $constraint_slews constraints $found]
}

# One ngspice session searches every case of a table, each kind of case (pin, edge or
# level, stored value) seeded from its answers at lower slews.
proc char::run_constraints {name cell corner netlist ports cases folder title} {
    set vdd [dict get [char::corner $corner] vdd]
    set slews [lsort -real -unique [lmap case $cases {dict get $case clock_slew}]]
    set deck [char::testbench $name $cell $corner $netlist $ports $title]
    set session [char::open_session $folder $deck]
    set results {}
    set answers {}
    set failed [catch {
        foreach case $cases {
            set kind [list [dict get $case kind] [dict get $case pin] [dict get $case value] \
                [expr {[dict exists $case edge] ? [dict get $case edge] : [dict get $case level]}]]
            set i [lsearch -exact -real $slews [dict get $case clock_slew]]
            set j [expr {[dict exists $case data_slew] ? [lsearch -exact -real $slews [dict get $case data_slew]] : 0}]
            set known [expr {[dict exists $answers $kind] ? [dict get $answers $kind] : {}}]
            set found [char::constraint $session $cell $case $vdd [char::seed $known $i $j]]
            dict set answers $kind [list $i $j] $found
            dict set results [dict get $case id] $found
        }
    } problem options]
    char::close_session $session
    if {$failed} {
        return -options $options $problem
    }
    return [char::constraint_figures $cell $cases $results]
}
