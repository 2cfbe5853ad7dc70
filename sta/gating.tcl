namespace eval gating {
    variable tolerance_ps 1.0
    variable mux fidmux__mux2i_1
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $gating::root tech area.tcl]
source [file join $gating::root char verilog.tcl]

# one set_clock_gating_check, its pins by name, to a declaration per pin
proc gating::declare {words} {
    set level ""
    set values [dict create]
    set pins {}
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        switch -- $word {
            -high - -low {
                if {$level ne ""} {
                    error "gating: set_clock_gating_check $words gives more than one of -high and -low"
                }
                set level [string range $word 1 end]
            }
            -setup - -hold {
                incr index
                set value [lindex $words $index]
                if {![string is double -strict $value]} {
                    error "gating: set_clock_gating_check $words has no number after $word"
                }
                dict set values [string range $word 1 end] $value
            }
            default {
                if {[string match -* $word]} {
                    error "gating: set_clock_gating_check option $word is not supported"
                }
                lappend pins {*}$word
            }
        }
    }

    if {[llength $pins] == 0} {
        error "gating: set_clock_gating_check $words names no pin"
    }
    if {$level eq ""} {
        error "gating: set_clock_gating_check on $pins gives neither -high nor -low"
    }
    foreach key {setup hold} {
        if {![dict exists $values $key]} {
            error "gating: set_clock_gating_check on $pins has no -$key value"
        }
    }
    set declared {}
    foreach pin $pins {
        lappend declared [dict create pin $pin level $level \
            setup [dict get $values setup] hold [dict get $values hold]]
    }
    return $declared
}

# the edges of S that select and deselect an input declared -high or -low
proc gating::edges {level} {
    if {$level eq "high"} {
        return {rise fall}
    }
    return {fall rise}
}

# the data checks and cycle relations that stand in for the declarations.
# each declaration carries the cell of its pin, and launch gives the edge of S
# at which each pin's data is launched
proc gating::commands {declared launch} {
    variable mux
    set seen {}
    set commands {}
    foreach declaration $declared {
        set pin [dict get $declaration pin]
        if {$pin in $seen} {
            error "gating: $pin is named twice"
        }
        lappend seen $pin

        set instance [join [lrange [split $pin /] 0 end-1] /]
        set port [lindex [split $pin /] end]
        if {[dict get $declaration cell] ne $mux || $port ni {A0 A1} || $instance eq ""} {
            error "gating: $pin is not a data pin (A0 or A1) of $mux"
        }
        if {![dict exists $launch $pin] || [dict get $launch $pin] ni {rise fall}} {
            error "gating: no launching edge for $pin"
        }

        lassign [edges [dict get $declaration level]] select deselect
        lappend commands [list set_data_check -${select}_from $instance/S -to $pin \
            -setup [dict get $declaration setup]]
        lappend commands [list set_data_check -${deselect}_from $instance/S -to $pin \
            -hold [dict get $declaration hold]]

        # data launched on the opposite edge is checked half a period later,
        # where OpenSTA takes a data check as zero-cycle
        if {[dict get $launch $pin] ne $select} {
            lappend commands [list set_multicycle_path -setup 1 -to $pin]
            lappend commands [list set_multicycle_path -hold -1 -to $pin]
        }
    }
    return $commands
}

# liberty groups, read by the verilog writer's parser

proc gating::Child {group kind name what} {
    foreach child [verilog::Children $group $kind] {
        if {[lindex $child 1 0] eq $name} {
            return $child
        }
    }
    error "gating: no $what"
}

proc gating::Pin {library cell name} {
    Child [Child $library cell $cell "cell $cell"] pin $name "pin $name of $cell"
}

# the timing group of an arc, from its related pin to an output
proc gating::arc {library cell output related types} {
    foreach timing [verilog::Children [Pin $library $cell $output] timing] {
        if {[verilog::Attribute $timing related_pin] eq $related
                && [verilog::Attribute $timing timing_type combinational] in $types} {
            return $timing
        }
    }
    error "gating: no arc of $cell from $related to $output"
}

# index_1 (input slew), index_2 (load) and rows of values of a table of an arc
proc gating::table {timing kind what} {
    set found [verilog::Children $timing $kind]
    if {[llength $found] != 1} {
        error "gating: no $kind of $what"
    }
    foreach key {index_1 index_2 values} {
        set text [verilog::Attribute [lindex $found 0] $key]
        if {$text eq ""} {
            error "gating: no $key in $kind of $what"
        }
        set $key [verilog::Numbers $text "gating: $kind of $what"]
    }
    if {[llength $values] != [llength $index_1] * [llength $index_2]} {
        error "gating: $kind of $what has [llength $values] values for a [llength $index_1] by [llength $index_2] table"
    }
    return [list $index_1 $index_2 $values]
}

proc gating::capacitance {library cell name kind} {
    set value [verilog::Attribute [Pin $library $cell $name] ${kind}_capacitance]
    if {![string is double -strict $value]} {
        error "gating: ${kind}_capacitance of $cell $name is \"$value\""
    }
    return $value
}

# bilinear, as the tables are read; nothing outside the axes
proc gating::interpolate {table x y} {
    lassign $table rows columns values
    lassign [Bracket $rows $x] row fx
    lassign [Bracket $columns $y] column fy
    set width [llength $columns]
    set at [expr {$row * $width + $column}]
    set v00 [lindex $values $at]
    set v01 [lindex $values [expr {$at + 1}]]
    set v10 [lindex $values [expr {$at + $width}]]
    set v11 [lindex $values [expr {$at + $width + 1}]]
    return [expr {(1 - $fx) * ((1 - $fy) * $v00 + $fy * $v01) + $fx * ((1 - $fy) * $v10 + $fy * $v11)}]
}

proc gating::Bracket {axis value} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1 || $value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "gating: $value lies outside the table's axis $axis"
    }
    for {set index 0} {$index < $last - 1 && $value > [lindex $axis $index+1]} {incr index} {}
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    return [list $index [expr {($value - $low) / double($high - $low)}]]
}

# clock-to-output of a flip-flop at a clock slew and rise and fall loads (ns, pF)
proc gating::clock_to_q {library cell output clock slew rise_load fall_load} {
    set timing [arc $library $cell $output $clock {rising_edge falling_edge}]
    set what "$cell $clock to $output"
    list [interpolate [table $timing cell_rise $what] $slew $rise_load] \
        [interpolate [table $timing cell_fall $what] $slew $fall_load]
}

# delay of a one-input cell to an output edge, and the input edge that makes it
proc gating::cell_delay {library cell input output edge slews load} {
    set timing [arc $library $cell $output $input combinational]
    switch -- [verilog::Attribute $timing timing_sense] {
        positive_unate {
            set from $edge
        }
        negative_unate {
            set from [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        default {
            error "gating: $cell $input to $output is not unate"
        }
    }
    set slew [dict get $slews $from]
    return [interpolate [table $timing cell_$edge "$cell $input to $output"] $slew $load]
}

# slack of a check from the liberty, in ps. setup is taken half a period after
# a launch on the opposite edge or at the launching edge itself, later by the
# delay to the select edge; hold only after an opposite launch, which OpenSTA
# pairs with the next launching edge, earlier by the delay to the deselect edge
proc gating::hand {check relation period_ps clock_to_q_ps value_ps edge_ps} {
    lassign $clock_to_q_ps rise fall
    switch -- $check/$relation {
        setup/opposite {
            return [expr {$period_ps / 2.0 + $edge_ps - max($rise, $fall) - $value_ps}]
        }
        setup/same {
            return [expr {$edge_ps - max($rise, $fall) - $value_ps}]
        }
        hold/opposite {
            return [expr {min($rise, $fall) - $edge_ps - $value_ps}]
        }
        hold/same {
            return -
        }
    }
    error "gating: no hand figure for a $check check with a $relation launch"
}

# rows of corner pin check slack hand (ps, hand - where there is none) to the
# worst slack of each check at each corner and the faults found
proc gating::judge {rows} {
    variable tolerance_ps
    set worst [dict create]
    set faults {}
    foreach row $rows {
        if {[llength $row] != 5} {
            error "gating: row \"$row\" is not corner, pin, check, slack and hand figure"
        }
        lassign $row corner pin check slack hand
        if {![string is double -strict $slack] || !([string is double -strict $hand] || $hand eq "-")} {
            error "gating: row \"$row\" holds no slack or hand figure"
        }
        if {$slack < 0} {
            lappend faults [format "%s at %s (%s) violated by %.2f ps" $check $pin $corner [expr {-$slack}]]
        }
        if {$hand ne "-" && abs($slack - $hand) > $tolerance_ps + 1e-9} {
            lappend faults [format "%s at %s (%s) is %.2f ps, %.2f ps from its hand figure of %.2f ps" \
                $check $pin $corner $slack [expr {abs($slack - $hand)}] $hand]
        }
        if {![dict exists $worst $corner $check] || $slack < [lindex [dict get $worst $corner $check] 0]} {
            dict set worst $corner $check [list $slack $pin]
        }
    }
    return [list $worst $faults]
}
