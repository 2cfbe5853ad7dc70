source [file join [file dirname [file normalize [info script]]] char_setup.tcl]

# an ideal static flip-flop, whose leakage is known from its resistors

dict set char::cells hold_1 {
    inputs {D CLK} outputs Q supplies {VGND VNB VPB VPWR} footprint hold
    function {Q IQ} ff {state IQ inverse IQ_N clocked_on CLK next_state D storage {m mb s sb}}
}
set ideal [file join $cases fidmux__hold_1.spice]
set states [lsearch -all -inline -index 1 -exact [char::plan hold_1 static {0.05} {0.0005}] leakage]
set share [dict get $char::holding share]

set folder [scratch hold]
char::run_table hold_1 tt_025C_1v80 static [file join $folder static] [list netlist $ideal slews 0.05 loads 0.0005]
set transcript [char::read [file join $folder static.run leakage ngspice.log]]

# the shares of the leakage that the transcript gives for each case, in order
proc shares {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\* case (\d+) .*: largest hold share (\S+)} $line - id value]} {
            dict lappend found $id $value
        }
    }
    return $found
}

test leakage-1 {1.8 V across 1 Gohm in every state, twice that with Q low} -body {
    lmap state [dict get [char::read_table [file join $folder static]] leakage] {
        list [dict get $state when] [near [dict get $state value] [expr {[string match *!IQ [dict get $state when]] ? 6.48 : 3.24}] 0.001]
    }
} -result {{!D&!CLK&!IQ 1} {!D&!CLK&IQ 1} {!D&CLK&!IQ 1} {!D&CLK&IQ 1} {D&!CLK&!IQ 1} {D&!CLK&IQ 1} {D&CLK&!IQ 1} {D&CLK&IQ 1}}

test leakage-2 {s, left short of its DC level by its slow load, is brought to it: every hold ends under 0.1% of the leakage} -body {
    set loaded [lmap {id values} [shares $transcript] {lindex $values 0}]
    set final [lmap {id values} [shares $transcript] {lindex $values end}]
    list [llength $final] [expr {[tcl::mathfunc::max {*}$loaded] > $share}] [expr {[tcl::mathfunc::max {*}$final] < 0.001}]
} -result {8 1 1}

test leakage-3 {no transient of the static table steps more than 10 ps} -body {
    set lines [concat [split [char::read [file join $folder static.run deck.sp]] \n] \
        [lmap line [split $transcript \n] {string range $line 2 end}]]
    set steps [lmap line [lsearch -all -inline -regexp $lines {^tran\s}] {lindex $line 4}]
    list [expr {[llength $steps] > 8}] [lsort -unique [lmap step $steps {expr {$step ne "" && $step <= 1e-11}}]]
} -result {1 1}

test leakage-4 {a flip-flop's static deck holds no leakage run of its own} -body {
    set lines [char::control [char::cell dfp_1] tt_025C_1v80 [char::plan dfp_1 static {0.05} {0.0005}] 5]
    list [lsearch -exact $lines op] [lsearch -exact $lines "* leakage"]
} -result {-1 -1}

# flip-flops that do not keep their state

proc held {name map} {
    set folder [scratch $name]
    set netlist [file join $folder fidmux__hold_1.spice]
    char::write $netlist [string map $map [char::read $::ideal]]
    char::run_leakage hold_1 [char::cell hold_1] tt_025C_1v80 $netlist [char::ports $netlist fidmux__hold_1] \
        $::states [file join $folder leakage] "fidmux__hold_1 leakage"
}

test hold-1 {a slave without its keeper, where the hold on s takes what leaks from it, fails} -body {
    held unkept {"rskeep skeep s 100k" "rskeep s VGND 1g"}
} -returnCodes error -match glob -result {the hold on storage node s carries 1.*e-09 A, *% of the cell's leakage of 1.8e-09 A, where 2% is allowed, in case 18 (leakage with D=0 CLK=0 IQ=1)}

test hold-2 {a Q that shows the other state fails} -body {
    held inverted {"bq qdrive VGND v=v(VPWR)*(1-tanh(50*(v(sb)" "bq qdrive VGND v=v(VPWR)*(1-tanh(50*(v(s)"}
} -returnCodes error -match glob -result {the leakage run of case 17 (leakage with D=0 CLK=0 IQ=0) left Q at 1.8* V, not 0}

test hold-3 {a storage node that the netlist lacks fails before ngspice runs} -body {
    held renamed {" sb " " sbar " "(sb)" "(sbar)"}
} -returnCodes error -match glob -result {*fidmux__hold_1.spice has no storage node sb in fidmux__hold_1}

test hold-4 {a cell that names no storage nodes fails} -body {
    dict set char::cells bare_1 [dict get $char::cells hold_1]
    dict unset char::cells bare_1 ff storage
    char::storage [char::cell bare_1] $ideal fidmux__hold_1
} -returnCodes error -result {fidmux__hold_1 names no storage nodes, which its leakage needs}

# ngspice answers that are garbled or missing, through a stand-in that prints a log

proc faked {name log} {
    global env
    set path $env(PATH)
    set env(PATH) [file join $::cases fake]:$path
    set env(FIDMUX_FAKE_LOG) [file join $::cases $log]
    set failed [catch {held $name {}} result]
    set env(PATH) $path
    unset env(FIDMUX_FAKE_LOG)
    return [list $failed $result]
}

test answer-1 {a garbled leakage measure fails} -body {
    faked garbled leakage_garbled.log
} -result {1 {garbled measure "-1.8.0E-09" in ngspice's line "rec 2.1E-16 0 -4.4E-16 0 0 -1.8.0E-09 1.8" (case 17 (leakage with D=0 CLK=0 IQ=0))}}

test answer-2 {a missing leakage measure fails} -body {
    faked missing leakage_empty.log
} -result {1 {ngspice gave no measure (case 17 (leakage with D=0 CLK=0 IQ=0))}}

test answer-3 {a leakage line short of the output fails} -body {
    faked short leakage_short.log
} -result {1 {ngspice gave 6 measures, not 7, in its line "rec 2.1E-16 0 -4.4E-16 0 0 -1.8E-09" (case 17 (leakage with D=0 CLK=0 IQ=0))}}

# the Newton step

test solve-1 {a system that needs a row swap} -body {
    lmap value [char::solve {{0 2 1} {1 1 0} {2 0 3}} {7 3 11}] {format %.12g $value}
} -result {1 2 3}

test solve-2 {a singular system fails} -body {
    char::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {the matrix is singular}

cleanupTests
