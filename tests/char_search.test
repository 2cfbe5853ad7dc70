source [file join [file dirname [file normalize [info script]]] char_setup.tcl]

# a cell whose setup and hold are written down: at least edge ns, counting each probe
proc known {edge x} {
    lappend ::probed $x
    return [expr {$x >= $edge}]
}

# outcomes read off a written list, one for each probe
proc written {x} {
    lappend ::probed $x
    set outcome [lindex $::outcomes 0]
    set ::outcomes [lrange $::outcomes 1 end]
    return $outcome
}

set tolerance [dict get $char::search tolerance]

# searches on written outcomes

test search-1 {a setup of 37 ps is found within one step, from below} -body {
    set probed {}
    set found [char::search {known 0.037} 0 "setup"]
    list [expr {$found >= 0.037 && $found - 0.037 <= $tolerance}] [llength $probed]
} -result {1 10}

test search-2 {a hold of -213 ps is found within one step, from above} -body {
    set probed {}
    set found [char::search {known -0.213} 0 "hold"]
    expr {$found >= -0.213 && $found + 0.213 <= $tolerance}
} -result 1

test search-3 {a written sequence of outcomes gives the probes and the edge that it implies} -body {
    set probed {}
    set outcomes {0 1 0 1 1 0 0 1 0 1}
    set found [char::search written 0 "setup"]
    list $found $probed
} -result {0.302734375 {0 0.5 0.25 0.375 0.3125 0.28125 0.296875 0.3046875 0.30078125 0.302734375}}

test bisect-1 {a bracket given with the passing end above or below gives the same edge} -body {
    set up [char::bisect {known 0.1234} 0.5 0.0 "setup"]
    proc mirrored {x} {known 0.1234 [expr {-$x}]}
    set down [char::bisect mirrored -0.5 0.0 "mirrored setup"]
    list [expr {$up == -$down}] [expr {$up - 0.1234 <= $tolerance}]
} -result {1 1}

test bisect-2 {a bracket of 1 ns needs a ninth step, which fails} -body {
    char::bisect {known 0.4} 1.0 0.0 "setup D rise"
} -returnCodes error -result {setup D rise has not converged after 8 steps: it lies between 0.398438 and 0.402344 ns, wider than the tolerance of 0.002 ns}

test bisect-3 {a bracket of 0.5 ns converges in exactly eight steps} -body {
    set probed {}
    char::bisect {known 0.4} 0.5 0.0 "setup"
    llength $probed
} -result 8

test search-4 {a cell that passes at every step below the start fails} -body {
    char::search {known -10} 0 "hold D fall"
} -returnCodes error -result {hold D fall still passes at -3 ns, 6 steps of 0.5 ns below its start}

test search-5 {a cell that never passes fails} -body {
    char::search {known 10} 0 "setup D rise"
} -returnCodes error -result {setup D rise still fails at 3 ns, 6 steps of 0.5 ns above its start}

# searches from a seed

test search-6 {from a seed above or below the edge, the search ends where the fixed start's does, in fewer probes} -body {
    set probed {}
    set fixed [char::search {known 0.1234} 0 "setup"]
    set full [llength $probed]
    set found {}
    foreach seed {0.15625 0.09375} {
        set probed {}
        lappend found [expr {[char::search {known 0.1234} $seed "setup" 1] == $fixed}] [expr {[llength $probed] < $full}]
    }
    set found
} -result {1 1 1 1}

test search-7 {a seed far from the edge doubles its step each probe} -body {
    set probed {}
    char::search {known 0.4} 0.0 "setup" 1
    lrange $probed 0 4
} -result {0.0 0.03125 0.09375 0.21875 0.46875}

test search-8 {a seeded search that never turns fails} -body {
    char::search {known 10} 0 "setup D rise" 1
} -returnCodes error -result {setup D rise still fails at 1.46875 ns, 6 steps from 0.03125 ns, doubling, above its start}

test search-9 {the step stops doubling at 0.5 ns, so an edge at the last probe still converges} -body {
    set probed {}
    set found [char::search {known 1.4} 0 "setup" 1]
    list [expr {$found >= 1.4 && $found - 1.4 <= $tolerance}] [lrange $probed 0 7]
} -result {1 {0 0.03125 0.09375 0.21875 0.46875 0.96875 1.46875 1.21875}}

test search-10 {an edge just past the last probe fails} -body {
    char::search {known 1.47} 0 "setup D rise" 1
} -returnCodes error -result {setup D rise still fails at 1.46875 ns, 6 steps from 0.03125 ns, doubling, above its start}

test seed-1 {the corner is taken from the two neighbours at lower slews} -body {
    char::seed {{0 0} 0.1 {0 1} 0.15 {1 0} 0.08} 1 1
} -result 0.130859375

test seed-2 {with one neighbour, its answer; the left one before the one below} -body {
    list [char::seed {{0 0} 0.25 {1 0} 0.5} 1 1] [char::seed {{0 0} 0.25} 0 1] [char::seed {{0 0} 0.25} 1 0] \
        [char::seed {{0 1} 0.5 {1 0} 0.25} 1 1]
} -result {0.5 0.25 0.25 0.25}

test seed-3 {no neighbour gives no seed} -body {
    char::seed {{2 2} 0.25} 0 0
} -result {}

# one definition of pass and fail

test verdict-1 {a delay 10% over the reference passes, and the two swapped fail} -body {
    list [char::verdict {end 1.8 delay 0.22} 0.2 1 1.8] [char::verdict {end 1.8 delay 0.2} 0.22 1 1.8] \
        [char::verdict {end 1.8 delay 0.2} 0.18 1 1.8] [char::verdict {end 1.8 delay 0.18} 0.2 1 1.8]
} -result {1 1 0 1}

test verdict-2 {just past 10% fails, for a rising and a falling Q alike} -body {
    list [char::verdict {end 1.8 delay 0.2201} 0.2 1 1.8] [char::verdict {end 0.0 delay 0.2201} 0.2 0 1.8] \
        [char::verdict {end 1.8 delay 0.2199} 0.2 1 1.8] [char::verdict {end 0.0 delay 0.2199} 0.2 0 1.8]
} -result {0 0 1 1}

test verdict-3 {Q more than 10% of the swing short of its new level fails at any delay} -body {
    list [char::verdict {end 1.61 delay 0.1} 0.2 1 1.8] [char::verdict {end 1.63 delay 0.1} 0.2 1 1.8] \
        [char::verdict {end 0.19 delay 0.1} 0.2 0 1.8] [char::verdict {end 0.17 delay 0.1} 0.2 0 1.8]
} -result {0 1 0 1}

# the ideal flip-flop: 100 ps of line before its first stage

dict set char::cells delay_1 {
    inputs {D CLK} outputs Q supplies {VGND VNB VPB VPWR} footprint delay
    function {Q IQ} ff {state IQ inverse IQ_N clocked_on CLK next_state D}
}
set ideal [file join $cases fidmux__delay_1.spice]

proc constraints {table} {
    set folder [scratch ideal_$table]
    char::run_table delay_1 tt_025C_1v80 $table [file join $folder $table] \
        [list netlist $::ideal constraint_slews 0.01]
    lindex [dict get [char::read_table [file join $folder $table]] constraints] 0
}

test ideal-1 {the setup of the ideal flip-flop is its line's 100 ps, within one step, for either edge} -body {
    set group [constraints setup]
    list [dict get $group type] [lmap kind {rise_constraint fall_constraint} {
        set value [dict get $group $kind]
        expr {$value >= 0.1 && $value - 0.1 <= $tolerance}
    }]
} -result {setup_rising {1 1}}

test ideal-2 {the hold of the ideal flip-flop is -100 ps, within one step, for either edge} -body {
    set group [constraints hold]
    list [dict get $group type] [lmap kind {rise_constraint fall_constraint} {
        set value [dict get $group $kind]
        expr {$value >= -0.1 - $tolerance && $value <= -0.1 + $tolerance}
    }]
} -result {hold_rising {1 1}}

# ngspice answers that are garbled or missing, through a stand-in that prints a log

proc searched {name log} {
    global env
    set folder [scratch $name]
    file mkdir [file join $folder build extracted]
    char::write [file join $folder build extracted fidmux__dfp_1.spice] \
        [string map {fidmux__delay_1 fidmux__dfp_1} [char::read $::ideal]]
    set path $env(PATH)
    set env(PATH) [file join $::cases fake]:$path
    set env(FIDMUX_FAKE_LOG) [file join $::cases $log]
    set result [cli $folder char.tcl table dfp_1 tt_025C_1v80 setup out/setup]
    set env(PATH) $path
    unset env(FIDMUX_FAKE_LOG)
    return [list {*}$result [glob -nocomplain -tails -directory [file join $folder out] *]]
}

test answer-1 {a garbled measure in a search fails and leaves only the run folder} -body {
    searched garbled search_garbled.log
} -result {1 {char: garbled measure "1.8.0" in ngspice's line "rec 1.8.0 1.8" (setup D rise storing 1 at clock slew 0.01 ns, data slew 0.01 ns, reference)} setup.run}

test answer-2 {a missing measure in a search fails} -body {
    searched missing search_empty.log
} -result {1 {char: ngspice gave no measure (setup D rise storing 1 at clock slew 0.01 ns, data slew 0.01 ns, reference)} setup.run}

test answer-3 {an ngspice that ends before it answers fails} -body {
    lassign [searched ended search_ended.log] code message left
    list $code [string match "char: ngspice ended before it answered (see *ngspice.log)" $message] $left
} -result {1 1 setup.run}

test answer-4 {a line of too few measures fails} -body {
    char::Answer {{rec 1.8}} 2 "hold D fall"
} -returnCodes error -result {ngspice gave 1 measures, not 2, in its line "rec 1.8" (hold D fall)}

# waveforms

test pulse-1 {a pulse as wide as its ramp reaches the rail, a narrower one turns back} -body {
    list [char::Pulse 0 1 0 0.2 0.2] [char::Pulse 0 1 0 0.1 0.2]
} -result {{-0.1 0 0.1 1 0.1 1 0.30000000000000004 0} {-0.1 0 0.05 0.75 0.2 0}}

test plan-1 {hold searches store the value that the data edge leaves} -body {
    lmap case [char::plan dfp_1 hold {0.01} {0.0005} {0.01}] {
        list [dict get $case edge] [dict get $case value]
    }
} -result {{rise 0} {fall 1}}

test plan-2 {setup tables search 3 by 3 for each data edge, widths both stored values at each clock slew} -body {
    list [llength [char::plan dfp_1 setup {0.01} {0.0005}]] [llength [char::plan dfn_1 width {0.01} {0.0005}]]
} -result {18 12}

test plan-3 {the clock-to-Q arcs of dfn_1 are falling_edge, loaded from the other level} -body {
    lmap case [char::plan dfn_1 CLK_N {0.01} {0.0005}] {
        list [dict get $case type] [char::when [dict get $case levels]] [dict get $case to] [dict get $case pull]
    }
} -result {{falling_edge !D&CLK_N&IQ fall 1} {falling_edge D&CLK_N&!IQ rise 0}}

test plan-4 {a flip-flop's tables and its leakage states} -body {
    list [char::tables dfp_1] [char::tables dfn_1] \
        [lmap case [lsearch -all -inline -index 1 -exact [char::plan dfp_1 static {0.05} {0.0005}] leakage] {
            char::when [dict get $case levels]
        }]
} -result {{static CLK setup hold width} {static CLK_N setup hold width} {!D&!CLK&!IQ !D&!CLK&IQ !D&CLK&!IQ !D&CLK&IQ D&!CLK&!IQ D&!CLK&IQ D&CLK&!IQ D&CLK&IQ}}

test plan-5 {a clock edge is quiet unless it stores a new value} -body {
    lmap case [char::plan dfp_1 static {0.05} {0.0005}] {
        if {[dict get $case kind] ne "edge" || [dict get $case pin] ne "CLK"} continue
        string cat [dict get $case edge] " " [char::when [dict get $case side]] " " [dict get $case quiet]
    }
} -result {{rise !D&!IQ 1} {fall !D&!IQ 1} {rise !D&IQ 0} {fall !D&IQ 1} {rise D&!IQ 0} {fall D&!IQ 1} {rise D&IQ 1} {fall D&IQ 1}}

cleanupTests
