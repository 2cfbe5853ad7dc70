source [file join [file dirname [file dirname [file normalize [info script]]]] tech area.tcl]

namespace eval antennas {
    variable prefix plan:block:antenna:
}

# violating nets of a check_antennas report, in the order given
proc antennas::read_report {path} {
    set text [area::slurp $path report antennas]
    set nets {}
    set level none
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^Net: (\S+)$} $line - net]} {
            Close $path $level "before line $number"
            if {$net in $nets} {
                error "antennas: $path lists net $net twice"
            }
            lappend nets $net
            set level net
        } elseif {[regexp {^  Pin: +\S+/\S+ \(\S+\)$} $line]} {
            if {$level ni {net layer}} {
                error "antennas: line $number of $path has a pin outside a net: \"$line\""
            }
            set level pin
        } elseif {[regexp {^    Layer: \S+$} $line]} {
            if {$level ni {pin layer}} {
                error "antennas: line $number of $path has a layer outside a pin: \"$line\""
            }
            set level layer
        } elseif {[regexp {^      (Partial|Cumulative) area ratio: +\d+\.\d+$} $line]
                || [regexp {^      Required ratio: +\d+\.\d+ \((Gate|Side|Cumulative|Cumulative side) area\)( \(VIOLATED\))? ?$} $line]} {
            if {$level ne "layer"} {
                error "antennas: line $number of $path has a ratio outside a layer: \"$line\""
            }
        } elseif {[string trim $line] ne ""} {
            error "antennas: line $number of $path is not understood: \"$line\""
        }
    }
    Close $path $level "at its end"
    return $nets
}

# a net needs a pin, and a pin a layer, before the next net or the end
proc antennas::Close {path level where} {
    if {$level in {net pin}} {
        error "antennas: $path has a $level with nothing under it $where"
    }
}

# the count that the flow printed from check_antennas
proc antennas::count {path} {
    set lines [regexp -all -inline -line {^antenna violations: .*$} [area::slurp $path log antennas]]
    if {[llength $lines] != 1} {
        error "antennas: $path has [llength $lines] lines \"antenna violations: N\", not one"
    }
    if {![regexp {^antenna violations: (\d+)$} [lindex $lines 0] - count]} {
        error "antennas: $path has a garbled count: \"[lindex $lines 0]\""
    }
    return $count
}

# nets that signoff/pending lists under plan:block:antenna:NET, exactly as named
proc antennas::listed {path} {
    variable prefix
    set nets {}
    foreach line [split [area::slurp $path "pending list" antennas] \n] {
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {[string first $prefix $key] == 0} {
            lappend nets [string range $key [string length $prefix] end]
        }
    }
    return $nets
}

# {violating listed} when every violating net has its row and every row its violation
proc antennas::check {report log pending} {
    variable prefix
    set nets [read_report $report]
    set count [count $log]
    if {[llength $nets] != $count} {
        error "antennas: $report lists [llength $nets] nets but check_antennas counted $count"
    }
    set listed [listed $pending]
    foreach net $nets {
        if {$net ni $listed} {
            return -code error -errorcode {ANTENNAS MISSED} \
                "antennas: net $net violates and $pending has no row $prefix$net"
        }
    }
    foreach net $listed {
        if {$net ni $nets} {
            return -code error -errorcode {ANTENNAS STALE} \
                "antennas: $pending has the row $prefix$net but net $net does not violate"
        }
    }
    return [list $count $nets]
}

if {[info exists argv0] && [file tail $argv0] eq "antennas.tcl"} {
    if {$argc != 3} {
        puts stderr "usage: tclsh block/antennas.tcl REPORT LOG PENDING"
        exit 2
    }
    if {[catch {antennas::check {*}$argv} result]} {
        puts stderr $result
        exit [expr {[lindex $errorCode 0] eq "ANTENNAS" ? 1 : 2}]
    }
    lassign $result count nets
    if {$count == 0} {
        puts "antennas: no violation"
    } else {
        puts "antennas: $count violating nets, each with its row: [join $nets {, }]"
    }
}
