namespace eval polarity {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable names {pn+ np+ pp+ nn+ pn- np- pp- nn-}
    variable header {configuration halves correct}
}

source [file join $polarity::root tech area.tcl]

# simulator output to a dict of its lines
proc polarity::parse {text} {
    variable names
    set run [dict create]
    set closed 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$closed} {
            error "polarity: line $number follows the end of the run: \"$line\""
        }
        if {$number == 1 && [string match {# *} $line]} {
            continue
        } elseif {[regexp {^(period|steps) (\d+)$} $line - key value]} {
            set keys [list $key]
        } elseif {[regexp {^(first|second|clock) ([01xz]+)$} $line - key value]} {
            set keys [list $key]
        } elseif {[regexp {^(select|q1|q2) (\S+) ([01xz]+)$} $line - key name value] && $name in $names} {
            set keys [list $key $name]
        } elseif {[regexp {^lane (\S+) (none|first|second) (\d+) ([01xz]+)$} $line - name late step value]
                && $name in $names && ($late eq "none") == ($step == 0)} {
            set keys [list lane $name $late [scan $step %d]]
        } elseif {$line eq "end"} {
            set closed 1
            continue
        } else {
            error "polarity: line $number is not understood: \"$line\""
        }
        if {[dict exists $run {*}$keys]} {
            error "polarity: line $number repeats [join $keys { }]"
        }
        dict set run {*}$keys $value
    }
    if {!$closed} {
        error "polarity: the run ended without its closing line after $number lines"
    }

    foreach key {period steps first second clock} {
        if {![dict exists $run $key]} {
            error "polarity: the run printed no $key line"
        }
    }
    set period [dict get $run period]
    set steps [dict get $run steps]
    if {$period == 0 || $steps == 0 || $period % $steps != 0} {
        error "polarity: a period of $period ps does not divide into $steps steps"
    }
    set cycles [string length [dict get $run first]]
    if {[string length [dict get $run second]] != $cycles || [string match *\[xz\]* [dict get $run first][dict get $run second]]} {
        error "polarity: the data patterns differ in length or are not all 0 and 1"
    }
    set halves [string length [dict get $run clock]]
    if {$halves != 2 * $cycles} {
        error "polarity: $halves clock samples for $cycles cycles"
    }

    # every string of samples has one character a half period
    set lanes [list [list none 0]]
    foreach late {first second} {
        for {set step 1} {$step <= $steps} {incr step} {
            lappend lanes [list $late $step]
        }
    }
    foreach name $names {
        foreach key {select q1 q2} {
            if {![dict exists $run $key $name]} {
                error "polarity: no $key line of $name"
            }
            if {[string length [dict get $run $key $name]] != $halves} {
                error "polarity: $key of $name has [string length [dict get $run $key $name]] samples, not $halves"
            }
        }
        foreach lane $lanes {
            if {![dict exists $run lane $name {*}$lane]} {
                error "polarity: no lane of $name with $lane"
            }
            if {[string length [dict get $run lane $name {*}$lane]] != $halves} {
                error "polarity: lane of $name with $lane has [string length [dict get $run lane $name {*}$lane]] samples, not $halves"
            }
        }
    }
    return $run
}

# order of the pairs on the output: first, second or none. The output is the
# mux2i_1's, so it is inverted, and the latency is free up to four cycles.
proc polarity::order {samples first second} {
    set values [string map {0 1 1 0} $samples]
    set cycles [string length $first]
    if {$cycles < 28} {
        error "polarity: $cycles cycles of data, fewer than the 28 that the order needs"
    }
    set found {}
    for {set latency 0} {$latency <= 8} {incr latency} {
        foreach {lead name} [list $first first $second second] {
            set trail [expr {$name eq "first" ? $second : $first}]
            set match 1
            for {set cycle 4} {$cycle <= $cycles - 8} {incr cycle} {
                set half [expr {$latency + 2 * $cycle}]
                if {[string index $values $half] ne [string index $lead $cycle]
                        || [string index $values $half+1] ne [string index $trail $cycle]} {
                    set match 0
                    break
                }
            }
            if {$match} {
                lappend found $name
            }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] > 1} {
        error "polarity: the output matches both orders"
    }
    return [expr {$found eq "" ? "none" : $found}]
}

# 1 when an input is selected in the half period that follows the edge which
# moves it, 2 when it is selected in the other half
proc polarity::half {what q select chosen clock} {
    set moved {}
    set selected {}
    for {set index 1} {$index < [string length $clock]} {incr index} {
        set level [string index $clock $index]
        set before [string index $q $index-1]
        set now [string index $q $index]
        if {$before in {0 1} && $now in {0 1} && $before ne $now} {
            lappend moved $level
        }
        if {[string index $select $index] eq $chosen} {
            lappend selected $level
        }
    }
    set moved [lsort -unique $moved]
    set selected [lsort -unique $selected]
    if {[llength $moved] != 1} {
        error "polarity: $what moves in [expr {$moved eq {} ? {no} : {both}}] clock phases"
    }
    if {[llength $selected] != 1} {
        error "polarity: $what is selected in [expr {$selected eq {} ? {no} : {more than one}}] clock phase"
    }
    return [expr {$moved eq $selected ? 1 : 2}]
}

# outcomes: step and 1 where the order holds, 0 where it breaks. Returns the
# largest step that holds and the step that breaks.
proc polarity::margin {outcomes steps} {
    for {set step 0} {$step <= $steps} {incr step} {
        if {![dict exists $outcomes $step]} {
            error "polarity: no outcome at step $step"
        }
        set held [dict get $outcomes $step]
        if {$held ni {0 1}} {
            error "polarity: outcome \"$held\" at step $step is neither 0 nor 1"
        }
        if {!$held} {
            if {$step == 0} {
                error "polarity: the order breaks with no extra delay"
            }
            return [list [expr {$step - 1}] $step]
        }
    }
    error "polarity: the order holds through all $steps steps"
}

# the configuration table and the margins of the correct configurations
proc polarity::study {text} {
    variable names
    set run [parse $text]
    set first [dict get $run first]
    set second [dict get $run second]
    set clock [dict get $run clock]
    set steps [dict get $run steps]
    set step [expr {[dict get $run period] / $steps}]

    set table {}
    set margins {}
    foreach name $names {
        set select [dict get $run select $name]
        set halves [half "first of $name" [dict get $run q1 $name] $select 0 $clock]
        append halves [half "second of $name" [dict get $run q2 $name] $select 1 $clock]
        set order [order [dict get $run lane $name none 0] $first $second]
        set correct [expr {$order eq "first" ? "yes" : "no"}]
        lappend table [list $name $halves $correct]
        if {$correct eq "no"} {
            continue
        }
        foreach late {first second} digit [split $halves {}] {
            # only a correct configuration gets here, so the plain lane holds
            set outcomes [dict create 0 1]
            for {set index 1} {$index <= $steps} {incr index} {
                dict set outcomes $index [expr {[order [dict get $run lane $name $late $index] $first $second] eq "first"}]
            }
            lassign [margin $outcomes $steps] held broken
            lappend margins [list $name $late $digit $held [expr {$held * $step}] [expr {$broken * $step}]]
        }
    }
    return [list $table $margins]
}

# the slides' table: a title line, the header, then one row a configuration
proc polarity::fixture {path} {
    variable names
    variable header
    set lines [split [string trimright [area::slurp $path "configuration table" polarity] \n] \n]

    if {![string match {# *} [lindex $lines 0]]} {
        error "polarity: $path does not begin with a line naming its source"
    }
    if {[lindex $lines 1] ne [join $header ,]} {
        error "polarity: $path has the header \"[lindex $lines 1]\", not \"[join $header ,]\""
    }
    set rows [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^([np][np][+-]),([12][12]),(yes|no)$} $line - name halves correct]} {
            error "polarity: line $number of $path is not understood: \"$line\""
        }
        if {[dict exists $rows $name]} {
            error "polarity: line $number of $path repeats $name"
        }
        dict set rows $name [list $halves $correct]
    }
    foreach name $names {
        if {![dict exists $rows $name]} {
            error "polarity: $path has no row for $name"
        }
    }
    return $rows
}

# rows of the study that differ from the slides
proc polarity::compare {table rows} {
    set differ {}
    foreach row $table {
        lassign $row name halves correct
        lassign [dict get $rows $name] slide_halves slide_correct
        if {$halves ne $slide_halves || $correct ne $slide_correct} {
            lappend differ "$name: study $halves,$correct, slides $slide_halves,$slide_correct"
        }
    }
    return $differ
}

proc polarity::simulate {folder} {
    variable here
    variable root
    set models {}
    foreach cell {dfp_1 dfn_1 inv_1 mux2i_1} {
        set path [file join $root verilog fidmux__$cell.v]
        if {![file readable $path]} {
            error "polarity: no cell model $path"
        }
        lappend models $path
    }

    file mkdir $folder
    set program [file join $folder polarity.vvp]
    set output [file join $folder run.txt]
    file delete -force $program $output

    # iverilog warns on stderr that it skips timing checks, so only its exit code counts
    if {[catch {exec iverilog -gspecify -s polarity_tb -o $program \
            [file join $here polarity_tb.v] {*}$models 2>@1} message]} {
        error "polarity: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $program > $output} message]} {
        error "polarity: vvp failed: $message"
    }
    return [area::slurp $output "simulator output" polarity]
}

proc polarity::report {table margins} {
    variable header
    set lines [list [join $header ,]]
    foreach row $table {
        lappend lines [join $row ,]
    }
    lappend lines "" "configuration,late,half,margin_steps,margin_ps,breaks_ps"
    foreach row $margins {
        lappend lines [join $row ,]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "polarity.tcl"} {
    set folder [file join $polarity::root build study polarity]
    if {[lindex $argv 0] eq "-scratch"} {
        set folder [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh studies/polarity/polarity.tcl ?-scratch FOLDER? CONFIGURATIONS.csv"
        exit 2
    }
    if {[catch {
        set rows [polarity::fixture [lindex $argv 0]]
        lassign [polarity::study [polarity::simulate $folder]] table margins
    } message]} {
        puts stderr $message
        exit 2
    }
    puts [polarity::report $table $margins]
    set differ [polarity::compare $table $rows]
    foreach line $differ {
        puts stderr "polarity: differs from the slides, $line"
    }
    exit [expr {[llength $differ] > 0}]
}
