package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flops]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]

set scratch [file join $root build tests flop_window]
file delete -force $scratch
file mkdir $scratch

# D is moved at these slews and at the slowest that its pin accepts, into 9.4 fF on Q
set data_slews {0.01 0.1224 0.651}
set load 0.0094

# max_transition of a pin of a cell, from a Liberty read by the Verilog writer's parser
proc limit {library cell pin} {
    foreach group [verilog::Children $library cell] {
        if {[lindex $group 1 0] ne "fidmux__$cell"} {
            continue
        }
        foreach child [verilog::Children $group pin] {
            if {[lindex $child 1 0] ne $pin} {
                continue
            }
            set value [verilog::Attribute $child max_transition]
            if {$value eq ""} {
                error "the Liberty gives $cell pin $pin no max_transition"
            }
            return [lindex [verilog::Numbers $value "max_transition of $cell pin $pin"] 0]
        }
        error "the Liberty gives $cell no pin $pin"
    }
    error "the Liberty has no cell $cell"
}

# setup and hold of each D edge and slew from report_checks, in ns, after a marker line
# "@@ edge slew kind" for each report
proc library {text} {
    set found {}
    set at {}
    foreach line [split $text \n] {
        if {[regexp {^@@ (rise|fall) (\S+) (setup|hold)$} $line - edge slew kind]} {
            set at [list $edge $slew $kind]
        } elseif {[regexp {^\s*(\S+)\s+\S+\s+library (setup|hold) time$} $line - value kind]} {
            if {![llength $at] || [lindex $at 2] ne $kind} {
                error "report_checks gave a library $kind time out of place"
            }
            if {![string is double -strict $value]} {
                error "report_checks gave \"$value\" for the [join $at { }] time"
            }
            lassign $at edge slew
            dict set found $edge $slew $kind [expr {$kind eq "setup" ? -$value : $value}]
            set at {}
        }
    }
    return $found
}

proc complete {found slews} {
    foreach edge {rise fall} {
        foreach slew $slews {
            foreach kind {setup hold} {
                if {![dict exists $found $edge $slew $kind]} {
                    error "report_checks gave no $kind time for D $edge at $slew ns"
                }
            }
        }
    }
    return $found
}

# pins violating max slew in report_check_types
proc violators {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^u/(\S+)\s+\S+\s+\S+\s+\S+ \(VIOLATED\)$} [string trim $line] - pin]} {
            lappend found $pin
        }
    }
    lsort $found
}

# one OpenSTA run on a flip-flop alone, its clock propagated from a port at clock_slew;
# returns the text of report_checks for each D edge and slew, then report_check_types
# with the clock and D at 1.5 ns
proc sta_run {liberty cell clock_slew slews name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set clock [dict get [char::clock [char::cell $cell]] pin]
    char::write [file join $folder top.v] [join [list \
        "module top (d, clk, q);" \
        "  input d, clk;" \
        "  output q;" \
        "  fidmux__$cell u (.D(d), .$clock\(clk), .Q(q));" \
        "endmodule"] \n]\n
    set lines [list \
        "read_liberty $liberty" \
        "read_verilog [file join $folder top.v]" \
        "link_design top" \
        "create_clock -name clk -period 20 \[get_ports clk\]" \
        "set_propagated_clock \[get_clocks clk\]" \
        "set_input_transition $clock_slew \[get_ports clk\]" \
        "set_input_delay 0 -clock clk \[get_ports d\]" \
        "set_load $::load \[get_ports q\]"]
    foreach slew $slews {
        lappend lines "set_input_transition $slew \[get_ports d\]"
        foreach edge {rise fall} {
            foreach kind {setup hold} delay {max min} {
                lappend lines "puts \"@@ $edge $slew $kind\"" \
                    "report_checks -path_delay $delay -${edge}_to \[get_pins u/D\] -digits 6"
            }
        }
    }
    lappend lines "set_input_transition 1.5 \[get_ports {clk d}\]" \
        "puts \"@@ slews\"" \
        "report_check_types -max_slew -violators"
    char::write [file join $folder run.tcl] [join $lines \n]\n
    exec sta -no_init -no_splash -exit [file join $folder run.tcl] 2>@1
}

# D's 50% point from the clock's (ns), the level that D leaves and the level that Q must
# end at, for a case {kind edge slew}. At the setup D moves to the new level before the
# clock; at the hold D comes back after the clock, and Q keeps the level it left.
proc placed {window case} {
    lassign $case kind edge slew
    set x [dict get $window $edge $slew $kind]
    set up [expr {$edge eq "rise"}]
    if {$kind eq "setup"} {
        return [list [expr {-$x}] [expr {1 - $up}] $up]
    }
    return [list $x [expr {1 - $up}] [expr {1 - $up}]]
}

# Each case is one flip-flop of one deck, all on one clock. A store edge at 0.3 ns sets
# each to the level opposite the one it must end at; the tested edge has its 50% point at
# 6 ns. Returns Q before the tested edge and at 11 ns for each case, in V.
proc bench {cell corner clock_slew window slews name} {
    set netlist [file join $::root build extracted fidmux__$cell.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist"
    }
    set flop [char::cell $cell]
    set clock [char::clock $flop]
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]
    set active [dict get $clock active]
    set idle [expr {1 - $active}]
    set edge 6.0
    set ramp [expr {$clock_slew / 0.6}]
    set deck [list "* $cell at the setup and hold of its Liberty, clock slew $clock_slew ns" \
        {*}[char::models $corner] \
        ".temp [dict get $conditions temp]" \
        ".include \"[file normalize $netlist]\"" \
        ".option method=gear"]
    foreach {node volts} [list vgnd 0 vnb 0 vpb $vdd vpwr $vdd] {
        lappend deck "v$node $node 0 $volts"
    }
    set points [list 0 $idle 0.3 $idle 0.35 $active 1.3 $active 1.35 $idle \
        [expr {$edge - $ramp / 2}] $idle [expr {$edge + $ramp / 2}] $active]
    lappend deck "vclk clk 0 pwl([char::Wave $points $vdd])"
    set ports [char::ports $netlist fidmux__$cell]
    set cases [cases $slews]
    set i 0
    foreach case $cases {
        incr i
        lassign [placed $window $case] x from to
        set data_ramp [expr {[lindex $case 2] / 0.6}]
        set old [expr {1 - $to}]
        set wave [list 0 $old]
        if {[lindex $case 0] eq "hold"} {
            # D takes the level to be kept well before the clock
            lappend wave {*}[char::Ramp $old $from [expr {$edge - 3.5}] $data_ramp]
        }
        lappend wave {*}[char::Ramp $from [expr {1 - $from}] [expr {$edge + $x}] $data_ramp]
        lappend deck "vd$i d$i 0 pwl([char::Wave $wave $vdd])"
        set nodes [lmap port $ports {
            switch -- $port D {set _ d$i} Q {set _ q$i} [dict get $clock pin] {set _ clk} default {string tolower $port}
        }]
        lappend deck "x$i $nodes fidmux__$cell" "cq$i q$i 0 [expr {$::load * 1e-12}]" \
            ".meas tran before$i find v(q$i) at=[char::seconds [expr {$edge - $ramp / 2}]]" \
            ".meas tran end$i find v(q$i) at=11n"
    }
    lappend deck ".tran 1p 11n 0 10p"
    set text [char::simulate [file join $::scratch $name] $deck]
    set found {}
    set i 0
    foreach case $cases {
        incr i
        foreach kind {before end} {
            if {![regexp -line "^$kind$i\\s*=\\s*(\\S+)" $text - value] || ![string is double -strict $value]} {
                error "ngspice gave no $kind$i"
            }
            dict set found $case $kind $value
        }
    }
    return $found
}

proc cases {slews} {
    set found {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            foreach slew $slews {
                lappend found [list $kind $edge $slew]
            }
        }
    }
    return $found
}

# the cases whose Q ends off the level that it must end at; Q off the opposite level
# before the tested edge fails the bench
proc wrong {window levels vdd} {
    set found {}
    dict for {case measured} $levels {
        lassign [placed $window $case] - - to
        if {abs([dict get $measured before] - (1 - $to) * $vdd) > 0.1 * $vdd} {
            error "Q of [join $case { }] was at [dict get $measured before] V before the tested edge"
        }
        if {abs([dict get $measured end] - $to * $vdd) > 0.1 * $vdd} {
            lappend found $case
        }
    }
    return $found
}

# the slowest edges that the Liberty accepts on the clock and on D, D's slews, the
# window OpenSTA reads there, the cases that take the wrong bit and the pins that
# OpenSTA flags at 1.5 ns
proc judge {liberty cell corner name} {
    set library [verilog::parse [char::read $liberty] $liberty]
    set clock [dict get [char::clock [char::cell $cell]] pin]
    set clock_slew [limit $library $cell $clock]
    set data_limit [limit $library $cell D]
    set slews [lsort -real -unique [concat $::data_slews $data_limit]]
    set slews [lmap slew $slews {expr {$slew <= $data_limit ? $slew : [continue]}}]
    set text [sta_run $liberty $cell $clock_slew $slews $name]
    set at [string first "@@ slews" $text]
    if {$at < 0} {
        error "OpenSTA ended before its slew report"
    }
    set window [complete [library [string range $text 0 $at]] $slews]
    set levels [bench $cell $corner $clock_slew $window $slews $name]
    set vdd [dict get [char::corner $corner] vdd]
    list $clock_slew [wrong $window $levels $vdd] [violators [string range $text $at end]]
}

# readers

set report {
@@ rise 0.1224 setup
  -0.856786    9.143214   library setup time
@@ rise 0.1224 hold
  -0.890584    9.109417   library hold time
@@ fall 0.1224 setup
   0.120000   10.120000   library setup time
@@ fall 0.1224 hold
   0.250000   10.250000   library hold time
}

test library-1 {setup is the time before the clock, hold the time after it, both signs} -body {
    complete [library $report] 0.1224
} -result {rise {0.1224 {setup 0.856786 hold -0.890584}} fall {0.1224 {setup -0.12 hold 0.25}}}

test library-2 {a report without the hold of one edge fails} -body {
    complete [library [string map {{library hold time} {}} $report]] 0.1224
} -returnCodes error -result {report_checks gave no hold time for D rise at 0.1224 ns}

test library-3 {a garbled time fails} -body {
    library [string map {-0.890584 -0.89x} $report]
} -returnCodes error -result {report_checks gave "-0.89x" for the rise 0.1224 hold time}

test library-4 {a setup time under a hold marker fails} -body {
    library "@@ rise 0.01 hold\n  -0.1 9.9 library setup time"
} -returnCodes error -result {report_checks gave a library setup time out of place}

test library-5 {an empty report fails} -body {
    complete [library ""] 0.01
} -returnCodes error -result {report_checks gave no setup time for D rise at 0.01 ns}

set liberty [verilog::parse {
library ("test") {
    cell ("fidmux__dfp_1") {
        pin ("D") {
            max_transition : 0.6510000000;
        }
        pin ("CLK") {
            max_transition : 1.5000000000;
        }
    }
    cell ("fidmux__dfn_1") {
        pin ("D") {
            max_transition : 0.0100000000;
        }
        pin ("CLK_N") {
            capacitance : 0.0040000000;
        }
        pin ("Q") {
            max_transition : 1.5x;
        }
    }
}
} test]

test limit-1 {each pin's max_transition is read within its own cell} -body {
    list [limit $liberty dfp_1 D] [limit $liberty dfp_1 CLK] [limit $liberty dfn_1 D]
} -result {0.6510000000 1.5000000000 0.0100000000}

test limit-2 {a pin without max_transition fails} -body {
    limit $liberty dfn_1 CLK_N
} -returnCodes error -result {the Liberty gives dfn_1 pin CLK_N no max_transition}

test limit-3 {a garbled max_transition fails} -body {
    limit $liberty dfn_1 Q
} -returnCodes error -result {max_transition of dfn_1 pin Q holds "1.5x", which is no number}

test limit-4 {a pin or cell that the Liberty lacks fails} -body {
    list [catch {limit $liberty dfp_1 CLK_N} problem] $problem [catch {limit $liberty einv_1 A} problem] $problem
} -result {1 {the Liberty gives dfp_1 no pin CLK_N} 1 {the Liberty has no cell einv_1}}

test violators-1 {the pins that break max slew, in either order} -body {
    set text "u/D  0.65 1.50 -0.85 (VIOLATED)\nu/CLK_N 0.65 1.50 -0.85 (VIOLATED)\nu/Q 0.65 0.50 0.15 (MET)"
    list [violators $text] [violators [join [lreverse [split $text \n]] \n]]
} -result {{CLK_N D} {CLK_N D}}

test wrong-1 {Q 10% of VDD off its level is wrong, just inside it is right, in both senses} -body {
    set window {rise {0.01 {setup 0.1 hold 0}}}
    set levels [dict create {setup rise 0.01} {before 0.17 end 1.61} {hold rise 0.01} {before 1.63 end 0.17}]
    list [wrong $window $levels 1.8] \
        [wrong $window [dict create {setup rise 0.01} {before 0.17 end 1.62} {hold rise 0.01} {before 1.63 end 0.19}] 1.8]
} -result {{{setup rise 0.01}} {{hold rise 0.01}}}

test wrong-2 {Q off the opposite level before the tested edge fails the bench} -body {
    wrong {rise {0.01 {setup 0.1}}} [dict create {setup rise 0.01} {before 0.9 end 1.8}] 1.8
} -returnCodes error -result {Q of setup rise 0.01 was at 0.9 V before the tested edge}

# each flip-flop at the slowest clock and D edges that the committed Liberty accepts,
# with D at the setup and the hold that OpenSTA reads there

set number 0
foreach corner {tt_025C_1v80 ss_100C_1v60} {
    foreach cell {dfp_1 dfn_1} {
        test window-[incr number] "$cell at $corner takes and keeps the right bit at its slowest accepted edges" -body {
            lrange [judge [file join $root lib fidmux__$corner.lib] $cell $corner committed_${cell}_$corner] 1 end
        } -result [list {} [expr {$cell eq "dfp_1" ? {CLK D} : {CLK_N D}}]]
    }
}

# the flip-flops of the Liberty committed at 00872c8, whose tables end at 0.651 ns while
# the clock and D accept 1.5 ns: the cases of the fault, which must keep failing

set extrapolated {
    tt_025C_1v80 dfp_1 {{setup rise 0.01} {setup rise 0.1224} {setup rise 0.651} {setup rise 1.5}
        {hold rise 1.5} {hold fall 0.01} {hold fall 0.1224} {hold fall 0.651} {hold fall 1.5}}
    tt_025C_1v80 dfn_1 {{setup fall 0.01} {setup fall 0.1224} {setup fall 0.651} {setup fall 1.5}
        {hold rise 0.01} {hold rise 0.1224} {hold rise 0.651} {hold rise 1.5} {hold fall 1.5}}
    ss_100C_1v60 dfp_1 {{setup rise 0.01} {setup rise 0.1224} {setup rise 0.651} {setup rise 1.5}
        {hold rise 1.5} {hold fall 0.01} {hold fall 0.1224} {hold fall 0.651} {hold fall 1.5}}
    ss_100C_1v60 dfn_1 {{setup fall 0.651} {hold rise 0.01} {hold rise 0.1224} {hold rise 0.651}
        {hold rise 1.5} {hold fall 1.5}}
}

set number 0
foreach {corner cell misses} $extrapolated {
    test extrapolated-[incr number] "$cell at $corner takes the wrong bit at a 1.5 ns clock edge with tables that end at 0.651 ns" -body {
        judge [file join $cases extrapolated_$corner.lib] $cell $corner extrapolated_${cell}_$corner
    } -result [list 1.5000000000 [lrange $misses 0 end] {}]
}

cleanupTests
