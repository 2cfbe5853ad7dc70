source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval compare {
    variable phases {same0 same1 diff01 diff10 data0 data1}
    # phases in which the output switches, and so has delays
    variable switching {diff01 diff10 data0 data1}
    variable circuits {fidmux kit aoi mux2 kit_mux2}
    # prefix of each ratio's name, its circuit and the kit's cell it is held to
    variable ratios {
        "" fidmux kit
        aoi_ aoi kit
        mux2_ mux2 kit_mux2
    }
}

# circuit -> phase -> fields of an ngspice log
proc compare::phases {text} {
    variable phases
    variable switching
    set found {}
    set lines 0
    set expected ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "phase *: *" $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^phases (\S+)$} $line -> count]} {
            if {![string is integer -strict $count]} {
                error "garbled line \"$line\""
            }
            set expected $count
            continue
        }
        if {![string match "phase *" $line]} {
            continue
        }
        if {![regexp {^phase (\S+) circuit (\S+) (.*)$} $line -> phase circuit words]} {
            error "garbled line \"$line\""
        }
        set keys {energy charge transition}
        if {$phase in $switching} {
            lappend keys rise fall
        }
        if {$phase ni $phases || [llength $words] != 2 * [llength $keys]
                || [lmap {key value} $words {set key}] ne $keys} {
            error "garbled line \"$line\""
        }
        foreach {key value} $words {
            if {![string is double -strict $value]} {
                error "garbled line \"$line\""
            }
        }
        if {[dict exists $found $circuit $phase]} {
            error "phase $phase of $circuit is in the log twice"
        }
        dict set found $circuit $phase [dict create {*}$words]
        incr lines
    }
    if {$expected eq ""} {
        error "the log has no line \"phases N\": the deck did not finish"
    }
    if {$lines != $expected} {
        error "the deck measured $expected phases but the log has $lines"
    }
    if {![dict size $found]} {
        error "the log has no phases"
    }
    dict for {circuit measured} $found {
        foreach phase $phases {
            if {![dict exists $measured $phase]} {
                error "the log has no phase $phase of $circuit"
            }
        }
    }
    return $found
}

proc compare::slowest {args} {
    if {![llength $args]} {
        error "no delay to pick from"
    }
    return [tcl::mathfunc::max {*}$args]
}

proc compare::mean {args} {
    return [expr {[tcl::mathop::+ {*}$args] / double([llength $args])}]
}

# one circuit's figures: energies of one transition in fJ, slowest delays in ps
proc compare::circuit {measured} {
    set figures {}
    foreach {name phases} {energy_s {same0 same1} energy_s_diff {diff01 diff10} energy_a {data0 data1}} {
        dict set figures $name [compare::mean {*}[lmap phase $phases {dict get $measured $phase transition}]]
    }
    foreach {name phases} {delay_s {diff01 diff10} delay_a {data0 data1}} {
        set arcs {}
        foreach phase $phases {
            lappend arcs [dict get $measured $phase rise] [dict get $measured $phase fall]
        }
        dict set figures $name [compare::slowest {*}$arcs]
    }
    return $figures
}

proc compare::present {found} {
    variable circuits
    foreach circuit $circuits {
        if {![dict exists $found $circuit]} {
            error "the log has no circuit $circuit"
        }
    }
}

proc compare::figures {found} {
    variable circuits
    variable ratios
    compare::present $found
    foreach circuit $circuits {
        set figures($circuit) [compare::circuit [dict get $found $circuit]]
    }
    set result {}
    foreach circuit $circuits {
        dict for {name value} $figures($circuit) {
            lappend result ${circuit}_${name}_[expr {[string match delay* $name] ? "ps" : "fj"}] $value
        }
    }
    foreach name {energy_s delay_s delay_a} {
        foreach {prefix circuit reference} $ratios {
            lappend result $prefix${name}_ratio [expr {double([dict get $figures($circuit) $name]) / [dict get $figures($reference) $name]}]
        }
    }
    return $result
}

# each circuit's phases, in fJ and ps, for the documents
proc compare::table {found} {
    variable circuits
    variable phases
    compare::present $found
    set lines [list circuit,phase,energy,charge,transition,rise,fall]
    foreach circuit $circuits {
        foreach phase $phases {
            set measured [dict get $found $circuit $phase]
            set values [lmap key {energy charge transition rise fall} {
                if {![dict exists $measured $key]} {
                    list
                } else {
                    format %.3f [dict get $measured $key]
                }
            }]
            lappend lines [join [concat $circuit $phase $values] ,]
        }
    }
    return $lines
}

proc compare::main {arguments} {
    lassign [post::log "tclsh benches/compare.tcl ?table? ?LOG?" $arguments] mode text
    set found [compare::phases $text]
    if {$mode eq "table"} {
        puts [join [compare::table $found] \n]
        return
    }
    foreach {name value} [compare::figures $found] {
        puts "$name = [format %.4g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} problem]} {
        puts stderr "compare: $problem"
        exit 1
    }
}
