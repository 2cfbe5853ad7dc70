set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sta gating.tcl]
package require json

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set sdc [setting GATING_SDC sta/ddr_gating.sdc]
set netlist [setting GATING_NETLIST tests/cases/sta/np_stage.v]
set top [setting GATING_TOP np_stage]
set corners {tt tt_025C_1v80 ss ss_100C_1v60}

# every set_clock_gating_check, with its pins by name, as it reaches OpenSTA
set calls {}
rename ::set_clock_gating_check {}
proc ::set_clock_gating_check {args} {
    set words {}
    foreach word $args {
        set names {}
        foreach item $word {
            if {[string match {_*_p_*} $item] && ![catch {get_full_name $item} name]} {
                lappend names $name
            } else {
                lappend names $item
            }
        }
        lappend words $names
    }
    lappend ::calls $words
    ::sta::set_clock_gating_check {*}$args
}

proc json_checks {args} {
    sta::redirect_string_begin
    set status [catch {report_checks {*}$args -format json -group_path_count 100 -endpoint_path_count 100} message]
    set text [sta::redirect_string_end]
    if {$status} {
        error $message
    }
    if {[string trim $text] eq ""} {
        return {}
    }
    return [dict get [json::json2dict $text] checks]
}

# launching edge of a pin's data, in terms of S, from a zero-cycle probe
proc launch {pin} {
    set select [join [lrange [split $pin /] 0 end-1] /]/S
    set_data_check -rise_from $select -to $pin -setup 0
    set checks [json_checks -to $pin -path_delay max]
    unset_data_check -rise_from $select -to $pin -setup

    set found {}
    set edges {}
    foreach check $checks {
        if {[dict get $check type] ne "data_check"} {
            continue
        }
        set path [dict get $check source_path]
        set clock_path [dict get $check source_clock_path]
        dict set found edge [expr {[dict get $check source_clock_edge] eq [dict get $check target_clock_edge] ? "rise" : "fall"}]
        dict set found clock [dict get $check source_clock]
        dict set found clock_edge [dict get $check source_clock_edge]
        dict set found driver [dict get [lindex $path 0] pin]
        dict set found cell [dict get [lindex $path 0] cell]
        dict set found clock_path [lmap point $clock_path {dict get $point pin}]
        dict set found select_path [lmap point [dict get $check target_clock_path] {dict get $point pin}]
        dict set found direct [expr {[llength $path] == 2}]
        lappend edges [dict get $found edge]
    }
    if {[dict size $found] == 0} {
        error "no register launches the data of $pin"
    }
    if {[llength [lsort -unique $edges]] > 1} {
        error "the data of $pin is launched on both edges of its select"
    }
    return $found
}

proc main {} {
    global root sdc netlist top corners calls
    puts "gating: $sdc on $top of $netlist"

    define_corners {*}[dict keys $corners]
    dict for {corner name} $corners {
        read_liberty -corner $corner [file join $root lib fidmux__$name.lib]
    }
    read_verilog [file join $root $netlist]
    link_design $top
    read_sdc [file join $root $sdc]

    set declared {}
    foreach call $calls {
        foreach declaration [gating::declare $call] {
            set pin [dict get $declaration pin]
            set cell ""
            set found [get_pins -quiet $pin]
            if {[llength $found] == 1} {
                set cell [get_property [get_cells -of_objects $found] ref_name]
            }
            dict set declaration cell $cell
            lappend declared $declaration
        }
    }
    if {[llength $declared] == 0} {
        error "$sdc declares no set_clock_gating_check"
    }

    # the stand-in
    set launched [dict create]
    set edges [dict create]
    foreach declaration $declared {
        set pin [dict get $declaration pin]
        if {[dict get $declaration cell] eq $gating::mux && [lindex [split $pin /] end] in {A0 A1}} {
            dict set launched $pin [launch $pin]
            dict set edges $pin [dict get $launched $pin edge]
        }
    }
    foreach command [gating::commands $declared $edges] {
        puts "gating: $command"
        uplevel #0 $command
    }

    # slacks of the data checks and of any gating check OpenSTA made
    set rows {}
    set faults {}
    dict for {corner name} $corners {
        set path [file join $root lib fidmux__$name.lib]
        set library [verilog::parse [area::slurp $path Liberty gating] $path]
        set slacks [dict create]
        set gated 0
        foreach end [find_timing_paths -corner $corner -path_delay min_max \
                -group_path_count 1000 -endpoint_path_count 1000] {
            set pin [get_full_name [$end pin]]
            set check [expr {[$end min_max] eq "max" ? "setup" : "hold"}]
            if {[$end is_gated_clock]} {
                incr gated
                set check "gating $check"
            } elseif {![$end is_data_check]} {
                continue
            }
            set slack [expr {[$end slack] * 1e12}]
            if {![dict exists $slacks $pin $check] || $slack < [dict get $slacks $pin $check]} {
                dict set slacks $pin $check $slack
            }
        }
        puts "gating: set_clock_gating_check made $gated checks at $corner"

        foreach declaration $declared {
            set pin [dict get $declaration pin]
            set found [dict get $launched $pin]
            lassign [gating::edges [dict get $declaration level]] select deselect
            set relation [expr {[dict get $found edge] eq $select ? "same" : "opposite"}]
            set hand [hand $library $found $pin]
            foreach check {setup hold} edge [list $select $deselect] {
                if {![dict exists $slacks $pin $check]} {
                    lappend faults "no $check check on $pin at $corner"
                    continue
                }
                set figure [gating::hand $check $relation [dict get $hand period] [dict get $hand clock_to_q] \
                    [expr {[dict get $declaration $check] * 1000.0}] [dict get $hand select $edge]]
                lappend rows [list $corner $pin $check [dict get $slacks $pin $check] $figure $relation]
            }
            foreach check {"gating setup" "gating hold"} {
                if {[dict exists $slacks $pin $check]} {
                    lappend rows [list $corner $pin $check [dict get $slacks $pin $check] - $relation]
                }
            }
        }
    }

    puts [format "%-7s %-12s %-13s %-9s %10s %10s" corner pin check launch slack_ps hand_ps]
    foreach row $rows {
        lassign $row corner pin check slack hand relation
        if {$hand ne "-"} {
            set hand [format %.2f $hand]
        }
        puts [format "%-7s %-12s %-13s %-9s %10.2f %10s" $corner $pin $check $relation $slack $hand]
    }
    lassign [gating::judge [lmap row $rows {lrange $row 0 4}]] worst judged
    dict for {corner checks} $worst {
        dict for {check found} $checks {
            puts [format "gating: worst %s slack at %s %.2f ps (%s)" $check $corner {*}$found]
        }
    }
    return [concat $faults $judged]
}

# input capacitance on a pin's net, rise and fall, from the liberty
proc loads {library pin} {
    set loads {0.0 0.0}
    foreach load [get_pins -of_objects [get_nets -of_objects [get_pins $pin]] -filter "direction == input"] {
        set cell [get_property [get_cells -of_objects $load] ref_name]
        set name [get_property $load lib_pin_name]
        set loads [list [expr {[lindex $loads 0] + [gating::capacitance $library $cell $name rise]}] \
            [expr {[lindex $loads 1] + [gating::capacitance $library $cell $name fall]}]]
    }
    return $loads
}

# the launching flop's clock-to-output into the pin's net and the delay of the
# select path to each edge of S, from the liberty
proc hand {library found pin} {
    if {![dict get $found direct]} {
        error "no hand figure for $pin, which is not driven straight from a flip-flop"
    }
    if {[llength [dict get $found clock_path]] != 2} {
        error "no hand figure for $pin, whose flip-flop is clocked through logic"
    }
    set clock [get_clocks [dict get $found clock]]
    lassign [$clock waveform] rise fall
    set period [$clock period]
    if {abs(($fall - $rise) - $period / 2.0) > 1e-15} {
        error "no hand figure for a clock that is not high for half its period"
    }
    set slews [dict create]
    foreach edge {rise fall} {
        dict set slews $edge [expr {[$clock slew $edge max] * 1e9}]
    }

    set cell [dict get $found cell]
    set delays [gating::clock_to_q $library $cell [lindex [split [dict get $found driver] /] end] \
        [lindex [split [dict get $found clock_path] /] end] [dict get $slews [dict get $found clock_edge]] \
        {*}[loads $library $pin]]

    # the select straight from the clock, or through one cell
    set path [dict get $found select_path]
    set select [dict create rise 0.0 fall 0.0]
    if {[llength $path] == 4} {
        lassign [lrange $path 1 2] input output
        set instance [get_cells -of_objects [get_pins $input]]
        if {[get_full_name $instance] ne [get_full_name [get_cells -of_objects [get_pins $output]]]} {
            error "no hand figure for $pin, whose select path is not one cell"
        }
        set cell [get_property $instance ref_name]

        # the select's cell sees the port's own slew, where a flip-flop's
        # clock pin takes the ideal clock's transition
        set input_slews [dict create]
        foreach edge {rise fall} {
            dict set input_slews $edge [get_property [get_pins $input] slew_max_$edge]
        }
        lassign [loads $library [lindex $path end]] rise_load fall_load
        foreach edge {rise fall} load [list $rise_load $fall_load] {
            dict set select $edge [expr {1000.0 * [gating::cell_delay $library $cell \
                [lindex [split $input /] end] [lindex [split $output /] end] $edge $input_slews $load]}]
        }
    } elseif {[llength $path] != 2} {
        error "no hand figure for $pin, whose select passes more than one cell"
    }
    return [dict create period [expr {$period * 1e12}] select $select \
        clock_to_q [lmap delay $delays {expr {$delay * 1000.0}}]]
}

if {[catch main faults]} {
    if {![string match "gating: *" $faults]} {
        set faults "gating: $faults"
    }
    puts $faults
    exit 2
}
foreach fault $faults {
    puts "gating: $fault"
}
if {[llength $faults] > 0} {
    exit 1
}
puts "gating: every check met and within $gating::tolerance_ps ps of its hand figure"
exit 0
