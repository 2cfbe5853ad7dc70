source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char cells.tcl]

namespace eval glitch {
    variable fields {skew fall data slew neighbour fidmux aoi kit fidmux_held fidmux_peak aoi_held aoi_peak
        kit_held kit_peak mux2 mux2_held mux2_peak float_held float_peak}

    # the a22oi mux is judged from this skew on, in ns
    variable aoi_skew 0.2

    # each circuit is judged over the S slews that its cell's Liberty allows,
    # and the kit's mux2i_1 over those of ours
    variable cells {fidmux mux2i_1 kit mux2i_1 mux2 mux2_1}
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

# the longest S slew, in ns, that the Liberty of a cell allows
proc glitch::limit {cell} {
    return [lindex [char::pin_slews [char::cell $cell] S $char::slews] end]
}

proc glitch::Within {limit lane} {
    return [expr {[dict get $lane slew] <= $limit + 1e-6}]
}

proc glitch::At {limit lane} {
    return [expr {abs([dict get $lane slew] - $limit) <= 1e-6}]
}

# worst excursion, held offset and peak of a circuit within its cell's S
# limit, and its worst held offset at that limit
proc glitch::Circuit {lanes circuit} {
    variable cells
    set cell [dict get $cells $circuit]
    set limit [glitch::limit $cell]
    set within [list glitch::Within $limit]
    set at [list glitch::At $limit]
    set found 0
    foreach lane $lanes {
        if {[{*}$at $lane]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "no lane has S at the $limit ns limit of $cell"
    }
    return [dict create \
        pct [glitch::Extreme $lanes $circuit max $within] \
        held_pct [glitch::Extreme $lanes ${circuit}_held max $within] \
        peak_pct [glitch::Extreme $lanes ${circuit}_peak max $within] \
        slow_held_pct [glitch::Extreme $lanes ${circuit}_held max $at]]
}

proc glitch::figures {lanes} {
    set fidmux [glitch::Circuit $lanes fidmux]
    set kit [glitch::Circuit $lanes kit]
    set mux2 [glitch::Circuit $lanes mux2]
    return [list \
        fidmux_pct [dict get $fidmux pct] \
        aoi_pct [glitch::Extreme $lanes aoi max glitch::Late] \
        kit_pct [dict get $kit pct] \
        mux2_pct [dict get $mux2 pct] \
        fidmux_held_pct [dict get $fidmux held_pct] \
        fidmux_peak_pct [dict get $fidmux peak_pct] \
        mux2_held_pct [dict get $mux2 held_pct] \
        mux2_peak_pct [dict get $mux2 peak_pct] \
        float_held_pct [glitch::Extreme $lanes float_held min] \
        kit_held_pct [dict get $kit held_pct] \
        kit_peak_pct [dict get $kit peak_pct] \
        fidmux_slow_held_pct [dict get $fidmux slow_held_pct] \
        kit_slow_held_pct [dict get $kit slow_held_pct] \
        mux2_slow_held_pct [dict get $mux2 slow_held_pct]]
}

# worst of each circuit by skew (fast edges) and by neighbour offset (each slow edge)
proc glitch::table {lanes} {
    set columns {fidmux aoi kit mux2 fidmux_held aoi_held kit_held mux2_held float_held}
    set fastest [glitch::Extreme $lanes slew min]
    set groups {}
    foreach lane $lanes {
        set slew [dict get $lane slew]
        if {[glitch::Slow $fastest $lane]} {
            dict lappend groups [list slow $slew [dict get $lane neighbour]] $lane
        } else {
            dict lappend groups [list fast $slew [dict get $lane skew]] $lane
        }
    }
    set lines [list [join [concat edge slew at $columns] ,]]
    foreach key [lsort -index 1 -real [lsort -index 2 -real [dict keys $groups]]] {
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
