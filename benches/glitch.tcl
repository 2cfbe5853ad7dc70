source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval glitch {
    variable fields {skew fall data slew neighbour fidmux aoi kit fidmux_held fidmux_peak aoi_held aoi_peak
        kit_held kit_peak float_held float_peak}

    # the a22oi mux is judged from this skew on, in ns
    variable aoi_skew 0.2
}

# lanes of an ngspice log, each a dict of the fields
proc glitch::lanes {text} {
    variable fields
    set lanes {}
    set expected ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "lane *: *" $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^lanes (\S+)$} $line -> count]} {
            if {![string is integer -strict $count]} {
                error "garbled line \"$line\""
            }
            set expected $count
            continue
        }
        if {![string match "lane *" $line]} {
            continue
        }
        set words [lrange $line 1 end]
        if {[llength $words] != 2 * [llength $fields] || [lmap {key value} $words {set key}] ne [list {*}$fields]} {
            error "garbled line \"$line\""
        }
        foreach {key value} $words {
            if {![string is double -strict $value]} {
                error "garbled line \"$line\""
            }
        }
        lappend lanes [dict create {*}$words]
    }
    if {$expected eq ""} {
        error "the log has no line \"lanes N\": the deck did not finish"
    }
    if {![llength $lanes]} {
        error "the log has no lanes"
    }
    if {[llength $lanes] != $expected} {
        error "the deck ran $expected lanes but the log has [llength $lanes]"
    }
    return $lanes
}

proc glitch::Extreme {lanes field pick {select {}}} {
    set best ""
    foreach lane $lanes {
        if {$select ne "" && ![{*}$select $lane]} {
            continue
        }
        set value [dict get $lane $field]
        if {$best eq "" || ($pick eq "max" ? $value > $best : $value < $best)} {
            set best $value
        }
    }
    if {$best eq ""} {
        error "no lane gives $field[expr {$select ne "" ? " among those selected" : ""}]"
    }
    return $best
}

proc glitch::Late {lane} {
    variable aoi_skew
    return [expr {[dict get $lane skew] >= $aoi_skew - 1e-6}]
}

proc glitch::Slow {fastest lane} {
    return [expr {[dict get $lane slew] > $fastest + 1e-6}]
}

proc glitch::figures {lanes} {
    set slow [list glitch::Slow [glitch::Extreme $lanes slew min]]
    return [list \
        fidmux_pct [glitch::Extreme $lanes fidmux max] \
        aoi_pct [glitch::Extreme $lanes aoi max glitch::Late] \
        kit_pct [glitch::Extreme $lanes kit max] \
        fidmux_held_pct [glitch::Extreme $lanes fidmux_held max] \
        fidmux_peak_pct [glitch::Extreme $lanes fidmux_peak max] \
        float_held_pct [glitch::Extreme $lanes float_held min] \
        kit_held_pct [glitch::Extreme $lanes kit_held max] \
        kit_peak_pct [glitch::Extreme $lanes kit_peak max] \
        fidmux_slow_held_pct [glitch::Extreme $lanes fidmux_held max $slow] \
        kit_slow_held_pct [glitch::Extreme $lanes kit_held max $slow]]
}

# worst of each circuit by skew (fast edges) and by neighbour offset (slowest edge)
proc glitch::table {lanes} {
    set columns {fidmux aoi kit fidmux_held aoi_held kit_held float_held}
    set fastest [glitch::Extreme $lanes slew min]
    set groups {}
    foreach lane $lanes {
        if {[glitch::Slow $fastest $lane]} {
            dict lappend groups [list slow [dict get $lane neighbour]] $lane
        } else {
            dict lappend groups [list fast [dict get $lane skew]] $lane
        }
    }
    set lines [list [join [concat edge at $columns] ,]]
    foreach key [lsort -index 1 -real [dict keys $groups]] {
        set group [dict get $groups $key]
        set values [lmap column $columns {
            format %.3f [glitch::Extreme $group $column [expr {$column eq "float_held" ? "min" : "max"}]]
        }]
        lappend lines [join [concat $key $values] ,]
    }
    return $lines
}

proc glitch::main {arguments} {
    lassign [post::log "tclsh benches/glitch.tcl ?table? ?LOG?" $arguments] mode text
    set lanes [glitch::lanes $text]
    if {$mode eq "table"} {
        puts [join [glitch::table $lanes] \n]
        return
    }
    foreach {name value} [glitch::figures $lanes] {
        puts "$name = [format %.4g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {glitch::main $argv} problem]} {
        puts stderr "glitch: $problem"
        exit 1
    }
}
