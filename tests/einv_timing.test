package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases einv]
source [file join $root char char.tcl]

set scratch [file join $root build tests einv_timing]
file delete -force $scratch
file mkdir $scratch

# a grid slew and a grid load, so that the committed tables are read at a point
set slew 0.1224
set load 0.0094

# within 5% or 2 ps, in ns
proc agrees {timed simulated} {
    expr {abs($timed - $simulated) <= max(0.05 * abs($simulated), 0.002)}
}

# delay and slew of each Z edge from report_dcalc, in ns
proc dcalc {text} {
    set found {}
    set edge {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^A (\^|v) -> Z (\^|v)$} $line - - to]} {
            set edge [expr {$to eq "^" ? "rise" : "fall"}]
        } elseif {$edge ne "" && [regexp {^(Delay|Slew) = (\S+)$} $line - kind value]} {
            if {![string is double -strict $value]} {
                error "report_dcalc gave \"$value\" for the $edge [string tolower $kind]"
            }
            dict set found $edge [string tolower $kind] $value
        }
    }
    foreach edge {rise fall} {
        foreach kind {delay slew} {
            if {![dict exists $found $edge $kind]} {
                error "report_dcalc gave no $edge $kind"
            }
        }
    }
    return $found
}

# OpenSTA's A to Z arcs of einv_1 with TE = 1, from a ramp into a plain capacitor
proc timed {liberty name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    char::write [file join $folder top.v] [join {
        "module top (a, te, z);"
        "  input a, te;"
        "  output z;"
        "  fidmux__einv_1 u (.A(a), .TE(te), .Z(z));"
        "endmodule"
    } \n]\n
    char::write [file join $folder run.tcl] [join [list \
        "read_liberty $liberty" \
        "read_verilog [file join $folder top.v]" \
        "link_design top" \
        "set_input_transition $::slew \[get_ports a\]" \
        "set_load $::load \[get_ports z\]" \
        "set_case_analysis 1 \[get_ports te\]" \
        "report_dcalc -from u/A -to u/Z -digits 6"] \n]\n
    dcalc [exec sta -no_init -no_splash -exit [file join $folder run.tcl] 2>@1]
}

# the measures of an ngspice log, in ns
proc measures {text} {
    set found {}
    foreach edge {rise fall} {
        foreach kind {delay slew} {
            if {![regexp -line "^${edge}_$kind\\s*=\\s*(\\S+)" $text - value]
                    || ![string is double -strict $value]} {
                error "ngspice gave no ${edge}_$kind"
            }
            dict set found $edge $kind [expr {$value * 1e9}]
        }
    }
    return $found
}

# the same arcs in ngspice on the netlist of signoff extract, one run a corner
proc simulated {corner} {
    global simulations
    if {[info exists simulations($corner)]} {
        return $simulations($corner)
    }
    set netlist [file join $::root build extracted fidmux__einv_1.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist"
    }
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]
    set ramp [expr {$::slew / 0.6}]
    set half [expr {$vdd / 2}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set levels [dict create te $vdd vgnd 0 vnb 0 vpb $vdd vpwr $vdd]
    set ports [lmap port [char::ports $netlist fidmux__einv_1] {string tolower $port}]
    set deck [list "* einv_1 A to Z with TE = 1 into a plain capacitor" \
        {*}[char::models $corner] \
        ".temp [dict get $conditions temp]" \
        ".include \"[file normalize $netlist]\"" \
        ".option method=gear"]
    dict for {node volts} $levels {
        lappend deck "v$node $node 0 $volts"
    }
    lappend deck "va a 0 pwl(0 0 1n 0 [expr {1e-9 + $ramp * 1e-9}] $vdd 5n $vdd [expr {5e-9 + $ramp * 1e-9}] 0)" \
        "xdut $ports fidmux__einv_1" \
        "cz z 0 [expr {$::load * 1e-12}]" \
        ".tran 1p 10n 0 2p" \
        ".meas tran fall_delay trig v(a) val=$half rise=1 targ v(z) val=$half fall=1" \
        ".meas tran fall_slew trig v(z) val=$high fall=1 targ v(z) val=$low fall=1" \
        ".meas tran rise_delay trig v(a) val=$half fall=1 targ v(z) val=$half rise=1" \
        ".meas tran rise_slew trig v(z) val=$low rise=1 targ v(z) val=$high rise=1"
    set simulations($corner) [measures [char::simulate [file join $::scratch spice_$corner] $deck]]
}

# the figures that disagree, each with OpenSTA's value and ngspice's in ps
proc misses {timed simulated} {
    set found {}
    foreach edge {rise fall} {
        foreach kind {delay slew} {
            set table [dict get $timed $edge $kind]
            set spice [dict get $simulated $edge $kind]
            if {![agrees $table $spice]} {
                lappend found [list $edge $kind [format %.1f [expr {$table * 1e3}]] [format %.1f [expr {$spice * 1e3}]]]
            }
        }
    }
    return $found
}

proc named {misses} {
    lmap miss $misses {lrange $miss 0 1}
}

# the bound

test agree-1 {5% either side of the simulation agrees, a little more does not} -body {
    list [agrees 0.1049 0.1] [agrees 0.0951 0.1] [agrees 0.1051 0.1] [agrees 0.0949 0.1]
} -result {1 1 0 0}

test agree-2 {under 40 ps the bound is 2 ps either side} -body {
    list [agrees 0.0219 0.02] [agrees 0.0181 0.02] [agrees 0.0221 0.02] [agrees 0.0179 0.02]
} -result {1 1 0 0}

test agree-3 {a miss names the edge and figure that is off, in either sense} -body {
    set timed {rise {delay 0.2 slew 0.1} fall {delay 0.1 slew 0.05}}
    set simulated {rise {delay 0.2 slew 0.12} fall {delay 0.12 slew 0.05}}
    list [misses $timed $simulated] [named [misses $simulated $timed]]
} -result {{{rise slew 100.0 120.0} {fall delay 100.0 120.0}} {{rise slew} {fall delay}}}

# readers

set report {
A ^ -> Z v
Delay = 0.122377
Slew = 0.101939
A v -> Z ^
Delay = 0.266955
Slew = 0.284016
}

test dcalc-1 {both arcs are read by the edge of Z} -body {
    dcalc $report
} -result {fall {delay 0.122377 slew 0.101939} rise {delay 0.266955 slew 0.284016}}

test dcalc-2 {a report without the rising arc fails} -body {
    dcalc [join [lrange [split [string trim $report] \n] 0 2] \n]
} -returnCodes error -result {report_dcalc gave no rise delay}

test dcalc-3 {a garbled delay fails} -body {
    dcalc [string map {0.266955 0.26x} $report]
} -returnCodes error -result {report_dcalc gave "0.26x" for the rise delay}

test dcalc-4 {an empty report fails} -body {
    dcalc ""
} -returnCodes error -result {report_dcalc gave no rise delay}

test measures-1 {measures are read in ns} -body {
    measures "rise_delay = 2.1e-10 targ= 1\nrise_slew = 3e-10\nfall_delay = 1e-10\nfall_slew = 9e-11"
} -result {rise {delay 0.21 slew 0.3} fall {delay 0.1 slew 0.09}}

test measures-2 {a failed measure fails} -body {
    measures "rise_delay = 2.1e-10\nrise_slew = failed\nfall_delay = 1e-10\nfall_slew = 9e-11"
} -returnCodes error -result {ngspice gave no rise_slew}

# einv_1 at 9.4 fF and 0.1224 ns, OpenSTA against ngspice

foreach corner {tt_025C_1v80 ss_100C_1v60} number {1 2} {
    test timing-$number "the committed Liberty times einv_1 within 5% or 2 ps at $corner" -body {
        misses [timed [file join $root lib fidmux__$corner.lib] committed_$corner] [simulated $corner]
    } -result {}
}

# Z's own capacitance counted twice: the case of the fault, which must keep failing
foreach corner {tt_025C_1v80 ss_100C_1v60} number {3 4} {
    test timing-$number "tables indexed by the load outside Z are slow at $corner" -body {
        named [misses [timed [file join $cases external_$corner.lib] external_$corner] [simulated $corner]]
    } -result {{rise delay} {rise slew} {fall delay} {fall slew}}
}

cleanupTests
