# the select-energy study: reads the logs of studies/energy/energy.sp at the
# typical and the slow corner, and writes its table with the chosen point

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches compare.tcl]

namespace eval energy {
    variable sizes {inverter_n inverter_p select_n select_p}
    # the sized copy at the cell's own widths must read as the cell, within this share
    variable same 0.005
}

# point -> dict of sizes, circuit figures and held offset, from one log
proc energy::points {text} {
    variable sizes
    set points {}
    set expected ""
    set current ""
    set segments {}
    set texts {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^points (\S+)$} $line -> count]} {
            if {![string is integer -strict $count]} {
                error "garbled line \"$line\""
            }
            set expected $count
            set current ""
            continue
        }
        if {[string match "point *" $line]} {
            set words [lrange [regexp -all -inline {\S+} $line] 2 end]
            set point [lindex [regexp -all -inline {\S+} $line] 1]
            if {![string is integer -strict $point] || [dict exists $segments $point]
                    || [lmap {key value} $words {set key}] ne $sizes
                    || [llength [lmap {key value} $words {if {[string is double -strict $value]} continue; set value}]]} {
                error "garbled line \"$line\""
            }
            set current $point
            dict set segments $point [dict create sizes [dict create {*}$words]]
            dict set texts $point ""
            continue
        }
        if {[string match "glitch *" $line]} {
            if {[string match "glitch *: *" $line]} {
                error "ngspice: $line"
            }
            if {![regexp {^glitch (\S+) held (\S+)$} $line -> point held] || $point ne $current
                    || ![string is double -strict $held]} {
                error "garbled line \"$line\""
            }
            if {[dict exists $segments $point held]} {
                error "point $point has two glitch lines"
            }
            dict set segments $point held $held
            continue
        }
        if {$current ne ""} {
            dict append texts $current $line\n
        }
    }
    if {$expected eq ""} {
        error "the log has no line \"points N\": the deck did not finish"
    }
    if {!$expected} {
        error "the log has no points"
    }
    if {[dict size $segments] != $expected} {
        error "the deck ran $expected points but the log has [dict size $segments]"
    }
    dict for {point segment} $segments {
        if {![dict exists $segment held]} {
            error "point $point has no glitch line"
        }
        set circuits {}
        if {[catch {compare::phases [dict get $texts $point]} found]} {
            error "point $point: $found"
        }
        dict for {circuit measured} $found {
            dict set circuits $circuit [compare::circuit $measured]
        }
        foreach circuit {fidmux kit study} {
            if {![dict exists $circuits $circuit]} {
                error "point $point has no circuit $circuit"
            }
        }
        dict set points $point [dict create sizes [dict get $segment sizes] held [dict get $segment held] \
            circuits $circuits]
    }
    return $points
}

# the max of a row of the limits file
proc energy::limit {text row} {
    foreach block [split [string map {"\[\[" \x00} $text] \x00] {
        if {[regexp -line {^name = "([^"]*)"} $block -> name] && $name eq $row} {
            if {![regexp -line {^max = (\S+)$} $block -> value] || ![string is double -strict $value]} {
                error "row $row has no max"
            }
            return $value
        }
    }
    error "the limits have no row $row"
}

proc energy::ratio {point circuit name} {
    set circuits [dict get $point circuits]
    return [expr {double([dict get $circuits $circuit $name]) / [dict get $circuits kit $name]}]
}

# one line a point; within is 1 where both delay rows and the held row hold at both corners
proc energy::table {typical slow limits} {
    variable sizes
    if {[lsort -integer [dict keys $typical]] ne [lsort -integer [dict keys $slow]]} {
        error "the two corners ran other points"
    }
    set lines [list [join [concat point $sizes energy_fj slowest_ps energy_ratio select_ratio data_ratio \
        select_ratio_ss data_ratio_ss held_pct held_pct_ss within] ,]]
    set best ""
    foreach point [lsort -integer [dict keys $typical]] {
        set tt [dict get $typical $point]
        set ss [dict get $slow $point]
        if {![energy::Same [dict get $tt sizes] [dict get $ss sizes]]} {
            error "point $point has other sizes at the two corners"
        }
        set study [dict get $tt circuits study]
        set slowest [expr {max([dict get $study delay_s], [dict get $study delay_a])}]
        set ratios [list [energy::ratio $tt study energy_s] [energy::ratio $tt study delay_s] \
            [energy::ratio $tt study delay_a] [energy::ratio $ss study delay_s] [energy::ratio $ss study delay_a]]
        set within [expr {[lindex $ratios 1] <= [dict get $limits select_delay]
            && [lindex $ratios 2] <= [dict get $limits data_delay]
            && [lindex $ratios 3] <= [dict get $limits select_delay]
            && [lindex $ratios 4] <= [dict get $limits data_delay]
            && [dict get $tt held] <= [dict get $limits glitch_held]
            && [dict get $ss held] <= [dict get $limits glitch_held]}]
        set energy [dict get $study energy_s]
        if {$within && ($best eq "" || $energy < [lindex $best 1])} {
            set best [list $point $energy]
        }
        lappend lines [join [concat $point [dict values [dict get $tt sizes]] \
            [lmap value [concat $energy $slowest $ratios [dict get $tt held] [dict get $ss held]] {format %.4g $value}] \
            $within] ,]
    }
    # the cell and the kit's mux, as the first point read them
    set first [dict get $typical [lindex [lsort -integer [dict keys $typical]] 0]]
    foreach circuit {fidmux kit} {
        set figures [dict get $first circuits $circuit]
        lappend lines [join [list $circuit {} {} {} {} [format %.4g [dict get $figures energy_s]] \
            [format %.4g [expr {max([dict get $figures delay_s], [dict get $figures delay_a])}]] {} {} {} {} {} {} {} {}] ,]
    }
    if {$best eq ""} {
        error "no point holds the delay and held rows"
    }
    return [list $lines [lindex $best 0]]
}

# the select widths that the cell's layout script sets
proc energy::widths {text} {
    variable sizes
    set widths {}
    foreach size $sizes {
        if {![regexp -line "^set $size (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "the cell's layout sets no $size"
        }
        dict set widths $size $value
    }
    return $widths
}

proc energy::Same {one other} {
    dict for {size value} $one {
        if {abs($value - [dict get $other $size]) > 1e-6} {
            return 0
        }
    }
    return 1
}

# the sized copy at the cell's widths reads as the cell's schematic
proc energy::check {points widths} {
    variable same
    dict for {point figures} $points {
        if {![energy::Same [dict get $figures sizes] $widths]} {
            continue
        }
        foreach name {energy_s delay_s delay_a} {
            set cell [dict get $figures circuits fidmux $name]
            set copy [dict get $figures circuits study $name]
            if {abs($copy - $cell) > $same * abs($cell)} {
                error "point $point has the cell's widths but reads $name $copy against the cell's $cell"
            }
        }
        return $point
    }
    error "no point has the cell's widths $widths"
}

proc energy::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh studies/energy/energy.tcl LIMITS CELL_TCL TT_LOG SS_LOG"
    }
    lassign $arguments limits_path cell_path tt_path ss_path
    set text [post::read $limits_path "limits file"]
    set widths [energy::widths [post::read $cell_path "cell layout script"]]
    set limits {}
    foreach row {select_delay data_delay glitch_held} {
        dict set limits $row [energy::limit $text $row]
    }
    set typical [energy::points [post::read $tt_path]]
    set slow [energy::points [post::read $ss_path]]
    set cell [energy::check $typical $widths]
    energy::check $slow $widths
    lassign [energy::table $typical $slow $limits] lines chosen
    puts "# generated by studies/energy/energy.tcl from $tt_path and $ss_path"
    puts "# the cell's widths are point $cell; the chosen point is $chosen"
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {energy::main $argv} problem]} {
        puts stderr "energy: $problem"
        exit 1
    }
}
