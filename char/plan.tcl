namespace eval char {}

# runs of one table, numbered
proc char::plan {name table slews loads {constraint_grid {}}} {
    variable constraint_slews
    if {![llength $constraint_grid]} {
        set constraint_grid $constraint_slews
    }
    set cell [char::cell $name]
    if {$table ni [char::tables $name]} {
        error "$name has no table $table (its tables: [join [char::tables $name] {, }])"
    }
    set cases {}
    if {$table in {setup hold width}} {
        set cases [char::ConstraintCases $cell $table $constraint_grid]
    } elseif {$table eq "static"} {
        set cases [concat [char::EdgeCases $cell $slews $loads] [char::OutputCases $cell $slews] [char::LeakageCases $cell]]
    } else {
        set cases [char::ArcCases $cell $table [char::pin_slews $cell $table $slews] $loads]
    }
    set numbered {}
    set id 0
    foreach case $cases {
        lappend numbered [dict set case id [incr id]]
    }
    return $numbered
}

proc char::Sides {cell pin} {
    set others [lsearch -all -inline -not -exact [char::variables $cell] $pin]
    return [char::states $others]
}

proc char::Toggle {cell pin side edge} {
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set before {}
    foreach input [char::variables $cell] {
        dict set before $input [expr {$input eq $pin ? $from : [dict get $side $input]}]
    }
    set after [dict replace [char::next $cell $before $pin $edge] $pin [expr {1 - $from}]]
    return [list $before [char::outputs $cell $before] [char::outputs $cell $after]]
}

# a flip-flop's output moves only at the storing edge of its clock
proc char::ArcType {cell pin was} {
    if {[dict size [dict get $cell ff]] && $pin eq [dict get [char::clock $cell] pin]} {
        return [expr {[dict get [char::clock $cell] edge] eq "rise" ? "rising_edge" : "falling_edge"}]
    }
    return [expr {$was eq "z" ? "three_state_enable" : "combinational"}]
}

# An input edge times an arc where an output moves between 0 and 1 or leaves high
# impedance. An edge that takes an output to high impedance is timed apart.
proc char::ArcCases {cell pin slews loads} {
    set cases {}
    foreach side [char::Sides $cell $pin] {
        foreach edge {rise fall} {
            lassign [char::Toggle $cell $pin $side $edge] levels before after
            dict for {output was} $before {
                set now [dict get $after $output]
                if {$was eq $now} {
                    continue
                }
                set case [list pin $pin edge $edge levels $levels side $side output $output]
                if {$now eq "z"} {
                    lappend cases [dict merge $case [list kind disable from $was slews $slews loads [lrange $loads 0 0]]]
                    continue
                }
                set type [char::ArcType $cell $pin $was]
                # a flip-flop's output is pulled while it is loaded, so that heavy loads start settled
                set pulled [expr {$was eq "z" || [dict size [dict get $cell ff]]}]
                lappend cases [dict merge $case [list kind arc type $type to [expr {$now ? "rise" : "fall"}] \
                    pull [expr {$pulled ? 1 - $now : ""}] slews $slews loads $loads]]
            }
        }
    }
    return $cases
}

# the grid slew nearest 50 ps, the edge that leads up to a measurement in sign-off
proc char::CapacitanceSlew {slews} {
    set best [lindex $slews 0]
    foreach slew $slews {
        if {abs($slew - 0.05) < abs($best - 0.05)} {
            set best $slew
        }
    }
    return $best
}

# An input edge is quiet where no output moves between 0 and 1 or leaves high impedance.
# Quiet edges get their energy at every slew, the others only the capacitance run.
proc char::EdgeCases {cell slews loads} {
    set cases {}
    foreach pin [dict get $cell inputs] {
        set own [char::pin_slews $cell $pin $slews]
        foreach side [char::Sides $cell $pin] {
            foreach edge {rise fall} {
                lassign [char::Toggle $cell $pin $side $edge] levels before after
                set quiet 1
                dict for {output was} $before {
                    set now [dict get $after $output]
                    if {$was ne $now && $now ne "z"} {
                        set quiet 0
                    }
                }
                lappend cases [list kind edge pin $pin edge $edge levels $levels side $side quiet $quiet \
                    settle $after slews [expr {$quiet ? $own : [char::CapacitanceSlew $own]}] \
                    loads [lrange $loads 0 0]]
            }
        }
    }
    return $cases
}

# three-state outputs are driven from outside while their driver is off
proc char::OutputCases {cell slews} {
    set cases {}
    foreach output [dict get $cell outputs] {
        if {![dict exists $cell three_state $output]} {
            continue
        }
        foreach levels [char::states [dict get $cell inputs]] {
            if {[dict get [char::outputs $cell $levels] $output] ne "z"} {
                continue
            }
            foreach edge {rise fall} {
                lappend cases [list kind output output $output edge $edge levels $levels \
                    slews [char::CapacitanceSlew $slews] loads 0]
            }
        }
    }
    return $cases
}

proc char::LeakageCases {cell} {
    set cases {}
    foreach levels [char::states [char::variables $cell]] {
        set case [list kind leakage levels $levels]
        if {[dict size [dict get $cell ff]]} {
            dict set case held [char::outputs $cell $levels]
        }
        lappend cases $case
    }
    return $cases
}

# Setup and hold are searched for each edge of each data pin, and pulse widths for
# both levels of the clock, each storing either value.
proc char::ConstraintCases {cell table constraint_slews} {
    set clock [char::clock $cell]
    set related [dict get $clock pin]
    set cases {}
    if {$table eq "width"} {
        foreach level {high low} {
            foreach slew $constraint_slews {
                foreach value {1 0} {
                    lappend cases [list kind width pin $related level $level related $related \
                        clock_slew $slew value $value]
                }
            }
        }
        return $cases
    }
    foreach pin [dict get $cell inputs] {
        if {$pin eq $related} {
            continue
        }
        foreach edge {rise fall} {
            # the data edge that a hold search moves comes after the clock, away from the stored value
            set value [expr {($edge eq "rise") == ($table eq "setup")}]
            foreach clock_slew $constraint_slews {
                foreach data_slew $constraint_slews {
                    lappend cases [list kind $table pin $pin edge $edge related $related \
                        clock_slew $clock_slew data_slew $data_slew value $value]
                }
            }
        }
    }
    return $cases
}

proc char::describe {case} {
    set text [dict get $case kind]
    if {[dict exists $case clock_slew]} {
        append text " [dict get $case pin] " [expr {[dict exists $case edge] ? [dict get $case edge] : [dict get $case level]}]
        append text " storing [dict get $case value] at clock slew [dict get $case clock_slew] ns"
        if {[dict exists $case data_slew]} {
            append text ", data slew [dict get $case data_slew] ns"
        }
        return $text
    }
    if {[dict exists $case pin]} {
        append text " [dict get $case pin] [dict get $case edge]"
    } elseif {[dict exists $case output]} {
        append text " [dict get $case output] driven [dict get $case edge]"
    }
    set side [expr {[dict exists $case side] ? [dict get $case side] : [dict get $case levels]}]
    if {[dict size $side]} {
        append text " with"
        dict for {pin level} $side {
            append text " $pin=$level"
        }
    }
    return $text
}
