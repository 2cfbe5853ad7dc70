package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sta]
source [file join $root sta gating.tcl]

set scratch [file join $root build tests gating]
file delete -force $scratch
file mkdir $scratch

set path [file join $root lib fidmux__tt_025C_1v80.lib]
set liberty [area::slurp $path Liberty gating]
set library [verilog::parse $liberty $path]

# exit status and output of the study on a stage and constraint set
proc study {sdc {netlist np_stage.v} {top np_stage}} {
    set command [list env GATING_SDC=$sdc GATING_NETLIST=[file join $::cases $netlist] GATING_TOP=$top \
        sta -no_init -no_splash -exit [file join $::root sta run.tcl]]
    if {[catch {exec {*}$command 2>@1} output options] == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error $output
    }
    return [list [lindex $code 2] $output]
}

# table rows of a run: corner pin check launch slack hand
proc rows {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(tt|ss)\s+(\S+)\s+(setup|hold)\s+(same|opposite)\s+(-?[0-9.]+)\s+(\S+)$} $line - \
                corner pin check launch slack hand]} {
            lappend found [list $corner $pin $check $launch $slack $hand]
        }
    }
    return $found
}

proc declaration {pin level {cell fidmux__mux2i_1} {setup 0.05} {hold 0.02}} {
    dict create pin $pin level $level setup $setup hold $hold cell $cell
}

# declarations

test gating-declare-1 {a -high declaration keeps its level and both values} -body {
    gating::declare {-high -setup 0.05 -hold 0.02 out_mux/A1}
} -result {{pin out_mux/A1 level high setup 0.05 hold 0.02}}

test gating-declare-2 {one command on two pins declares each} -body {
    llength [gating::declare {-low -setup 0 -hold 0 {out_mux/A0 other_mux/A0}}]
} -result 2

test gating-declare-3 {a declaration without -setup fails} -body {
    gating::declare {-high -hold 0 out_mux/A1}
} -returnCodes error -result {gating: set_clock_gating_check on out_mux/A1 has no -setup value}

test gating-declare-4 {a declaration without -hold fails} -body {
    gating::declare {-low -setup 0 out_mux/A0}
} -returnCodes error -result {gating: set_clock_gating_check on out_mux/A0 has no -hold value}

test gating-declare-5 {a declaration with neither -high nor -low fails} -body {
    gating::declare {-setup 0 -hold 0 out_mux/A0}
} -returnCodes error -match glob -result {*gives neither -high nor -low}

test gating-declare-6 {a declaration with both -high and -low fails} -body {
    gating::declare {-high -low -setup 0 -hold 0 out_mux/A0}
} -returnCodes error -match glob -result {*more than one of -high and -low}

test gating-declare-7 {a value that is not a number fails} -body {
    gating::declare {-high -setup fast -hold 0 out_mux/A1}
} -returnCodes error -match glob -result {*no number after -setup}

test gating-declare-8 {an option the stand-in cannot follow fails} -body {
    gating::declare {-high -rise -setup 0 -hold 0 out_mux/A1}
} -returnCodes error -result {gating: set_clock_gating_check option -rise is not supported}

test gating-declare-9 {a declaration on no pin fails} -body {
    gating::declare {-high -setup 0 -hold 0}
} -returnCodes error -match glob -result {*names no pin}

# the stand-in

test gating-commands-1 {-high with the launch on the opposite edge: setup on rise, hold on fall, one cycle} -body {
    gating::commands [list [declaration out_mux/A1 high]] {out_mux/A1 fall}
} -result {{set_data_check -rise_from out_mux/S -to out_mux/A1 -setup 0.05} {set_data_check -fall_from out_mux/S -to out_mux/A1 -hold 0.02} {set_multicycle_path -setup 1 -to out_mux/A1} {set_multicycle_path -hold -1 -to out_mux/A1}}

test gating-commands-2 {-low with the launch on the opposite edge: setup on fall, hold on rise, one cycle} -body {
    gating::commands [list [declaration out_mux/A0 low]] {out_mux/A0 rise}
} -result {{set_data_check -fall_from out_mux/S -to out_mux/A0 -setup 0.05} {set_data_check -rise_from out_mux/S -to out_mux/A0 -hold 0.02} {set_multicycle_path -setup 1 -to out_mux/A0} {set_multicycle_path -hold -1 -to out_mux/A0}}

test gating-commands-3 {-high with the launch on the selecting edge stays zero-cycle} -body {
    gating::commands [list [declaration out_mux/A1 high]] {out_mux/A1 rise}
} -result {{set_data_check -rise_from out_mux/S -to out_mux/A1 -setup 0.05} {set_data_check -fall_from out_mux/S -to out_mux/A1 -hold 0.02}}

test gating-commands-4 {-low with the launch on the selecting edge stays zero-cycle} -body {
    gating::commands [list [declaration top/out_mux/A0 low]] {top/out_mux/A0 fall}
} -result {{set_data_check -fall_from top/out_mux/S -to top/out_mux/A0 -setup 0.05} {set_data_check -rise_from top/out_mux/S -to top/out_mux/A0 -hold 0.02}}

test gating-commands-5 {a pin other than A0 and A1 fails} -body {
    gating::commands [list [declaration out_mux/S high]] {out_mux/S rise}
} -returnCodes error -result {gating: out_mux/S is not a data pin (A0 or A1) of fidmux__mux2i_1}

test gating-commands-6 {a pin of another cell fails} -body {
    gating::commands [list [declaration out_inv/A1 high fidmux__inv_1]] {out_inv/A1 rise}
} -returnCodes error -match glob -result {*out_inv/A1 is not a data pin*}

test gating-commands-7 {a pin named twice fails} -body {
    gating::commands [list [declaration out_mux/A1 high] [declaration out_mux/A1 low]] {out_mux/A1 fall}
} -returnCodes error -result {gating: out_mux/A1 is named twice}

test gating-commands-8 {a pin without its launching edge fails} -body {
    gating::commands [list [declaration out_mux/A1 high]] {out_mux/A0 fall}
} -returnCodes error -result {gating: no launching edge for out_mux/A1}

# liberty figures

test gating-interpolate-1 {a grid point gives its own value} -body {
    gating::interpolate {{0.1 0.2 0.4} {1 2} {10 20 30 40 50 60}} 0.2 2
} -result 40.0

test gating-interpolate-2 {the centre of a cell gives the mean of its corners} -body {
    gating::interpolate {{0.1 0.2 0.4} {1 2} {10 20 30 40 50 60}} 0.3 1.5
} -result 45.0

test gating-interpolate-3 {a slew below the axis fails} -body {
    gating::interpolate {{0.1 0.2 0.4} {1 2} {10 20 30 40 50 60}} 0.05 1.5
} -returnCodes error -match glob -result {*0.05 lies outside*}

test gating-interpolate-4 {a load above the axis fails} -body {
    gating::interpolate {{0.1 0.2 0.4} {1 2} {10 20 30 40 50 60}} 0.2 2.5
} -returnCodes error -match glob -result {*2.5 lies outside*}

test gating-liberty-1 {dfn_1's clock-to-output at tt equals the hand interpolation of its four table values} -body {
    set slew [expr {(0.1 - 0.0531) / (0.1224 - 0.0531)}]
    set rise_load [expr {(0.0029925300 - 0.0013) / (0.0035 - 0.0013)}]
    set fall_load [expr {(0.0029853700 - 0.0013) / (0.0035 - 0.0013)}]
    set rise [expr {(1 - $slew) * (0.26039 + $rise_load * (0.27926 - 0.26039))
        + $slew * (0.29039 + $rise_load * (0.30926 - 0.29039))}]
    set fall [expr {(1 - $slew) * (0.28043 + $fall_load * (0.29244 - 0.28043))
        + $slew * (0.31260 + $fall_load * (0.32461 - 0.31260))}]
    lassign [gating::clock_to_q $library fidmux__dfn_1 Q CLK_N 0.1 0.0029925300 0.0029853700] found_rise found_fall
    list [expr {abs($found_rise - $rise) < 1e-9}] [expr {abs($found_fall - $fall) < 1e-9}] \
        [format %.4f $rise] [format %.4f $fall]
} -result {1 1 0.2952 0.3114}

test gating-liberty-2 {a pin's rise and fall capacitance} -body {
    list [gating::capacitance $library fidmux__mux2i_1 A1 rise] [gating::capacitance $library fidmux__mux2i_1 A1 fall]
} -result {0.0029925300 0.0029853700}

test gating-liberty-3 {an inverter's rising output takes the slew of its falling input, in both orders} -body {
    list [gating::cell_delay $library fidmux__inv_1 A Y rise {rise 0.0531 fall 0.1224} 0.0035] \
        [gating::cell_delay $library fidmux__inv_1 A Y rise {rise 0.1224 fall 0.0531} 0.0035]
} -result {0.099563 0.067546}

test gating-liberty-4 {a cell the library lacks fails} -body {
    gating::clock_to_q $library fidmux__dfx_1 Q CLK 0.1 0.003 0.003
} -returnCodes error -result {gating: no cell fidmux__dfx_1}

test gating-liberty-5 {a flip-flop without an arc from the named clock fails} -body {
    gating::clock_to_q $library fidmux__dfn_1 Q CLK 0.1 0.003 0.003
} -returnCodes error -result {gating: no arc of fidmux__dfn_1 from CLK to Q}

test gating-liberty-6 {a garbled table value fails} -body {
    set garbled [string map {0.2379000000 0.23x9} $liberty]
    gating::clock_to_q [verilog::parse $garbled garbled] fidmux__dfn_1 Q CLK_N 0.1 0.003 0.003
} -returnCodes error -match glob -result {*holds "0.23x9", which is no number}

test gating-liberty-7 {a table cut short fails} -body {
    set short [string map {{"0.2379000000, 0.2457700000, } {"0.2457700000, }} $liberty]
    gating::clock_to_q [verilog::parse $short short] fidmux__dfn_1 Q CLK_N 0.1 0.003 0.003
} -returnCodes error -match glob -result {*has 41 values for a 6 by 7 table}

# hand figures, with rise and fall unequal in both orders

test gating-hand-1 {setup after an opposite launch: half a period, later by the select delay, less the worse clock-to-output} -body {
    list [gating::hand setup opposite 4000 {300 320} 10 5] [gating::hand setup opposite 4000 {320 300} 10 5]
} -result {1675.0 1675.0}

test gating-hand-2 {hold after an opposite launch: the better clock-to-output, less the deselect delay} -body {
    list [gating::hand hold opposite 4000 {300 320} 10 5] [gating::hand hold opposite 4000 {320 300} 10 5]
} -result {285 285}

test gating-hand-3 {setup at the launching edge itself is short by the clock-to-output} -body {
    gating::hand setup same 4000 {300 320} 0 0
} -result -320

test gating-hand-4 {no hand figure for the hold of an input launched on its selecting edge} -body {
    gating::hand hold same 4000 {300 320} 0 0
} -result -

# the judgement

test gating-judge-1 {a slack 1 ps from its hand figure passes, above and below} -body {
    lindex [gating::judge {{tt out_mux/A1 setup 1001.0 1000.0} {tt out_mux/A0 setup 999.0 1000.0}}] 1
} -result {}

test gating-judge-2 {a slack 1.5 ps from its hand figure fails, above and below} -body {
    lindex [gating::judge {{tt out_mux/A1 setup 1001.5 1000.0} {ss out_mux/A0 hold 298.5 300.0}}] 1
} -result {{setup at out_mux/A1 (tt) is 1001.50 ps, 1.50 ps from its hand figure of 1000.00 ps} {hold at out_mux/A0 (ss) is 298.50 ps, 1.50 ps from its hand figure of 300.00 ps}}

test gating-judge-3 {the worse of two pins is reported, in both orders} -body {
    set first [lindex [gating::judge {{tt out_mux/A1 setup 1700 -} {tt out_mux/A0 setup 1650 -}}] 0]
    set second [lindex [gating::judge {{tt out_mux/A0 setup 1650 -} {tt out_mux/A1 setup 1700 -}}] 0]
    list $first $second
} -result {{tt {setup {1650 out_mux/A0}}} {tt {setup {1650 out_mux/A0}}}}

test gating-judge-4 {a negative slack is a violation} -body {
    lindex [gating::judge {{ss out_mux/A1 setup -311.56 -311.56}}] 1
} -result {{setup at out_mux/A1 (ss) violated by 311.56 ps}}

test gating-judge-5 {a garbled slack fails} -body {
    gating::judge {{tt out_mux/A1 setup n/a 1000.0}}
} -returnCodes error -match glob -result {*holds no slack or hand figure}

test gating-judge-6 {a short row fails} -body {
    gating::judge {{tt out_mux/A1 setup 1000.0}}
} -returnCodes error -match glob -result {*is not corner, pin, check, slack and hand figure}

# the study in OpenSTA

set clean [study [file join $root sta ddr_gating.sdc]]

test gating-run-1 {the clean stage meets all eight checks at tt and ss, each within 1 ps of its hand figure} -body {
    lassign $clean status output
    set within 0
    foreach row [rows $output] {
        lassign $row corner pin check launch slack hand
        if {$launch eq "opposite" && $slack > 0 && abs($slack - $hand) <= 1.0} {
            incr within
        }
    }
    list $status $within [llength [rows $output]]
} -result {0 8 8}

test gating-run-2 {A1's setup at tt is half the period less dfn_1's falling clock-to-output from the hand interpolation} -body {
    set slack [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 2 [rows [lindex $clean 1]] setup] out_mux/A1] 4]
    expr {abs($slack - (2000.0 - 311.40)) < 0.1}
} -result 1

test gating-run-3 {OpenSTA makes no check of its own from the gating commands on mux2i_1} -body {
    regexp -all {made 0 checks at (tt|ss)} [lindex $clean 1]
} -result 2

test gating-run-4 {the swapped constraints report a setup violation on both pins at both corners} -body {
    set copy [file join $::scratch swap]
    file mkdir [file join $copy sta]
    file copy -force [file join $root sta ddr_gating.sdc] [file join $copy sta]
    exec patch -s -p1 -d $copy -i [file join $root tests faults swap_gating.patch]
    lassign [study [file join $copy sta ddr_gating.sdc]] status output
    list $status [regexp -all {setup at out_mux/A[01] \((tt|ss)\) violated by} $output]
} -result {1 4}

test gating-run-5 {np- with the select through an inverter equals its hand figures, the inverter's delay included} -body {
    lassign [study [file join $cases np_inverted.sdc] np_inverted.v np_inverted] status output
    set within 0
    foreach row [rows $output] {
        lassign $row corner pin check launch slack hand
        if {$launch eq "opposite" && abs($slack - $hand) <= 1.0} {
            incr within
        }
    }
    list $status $within
} -result {0 8}

test gating-run-6 {the inverted select with no slew on the clock port gives no hand figure and fails} -body {
    lassign [study [file join $cases np_inverted_bare.sdc] np_inverted.v np_inverted] status output
    list $status [regexp {0.000000 lies outside the table's axis} $output]
} -result {2 1}

test gating-run-7 {a select two cells from the clock gives no hand figure and fails} -body {
    lassign [study [file join $cases np_inverted.sdc] two_inverters.v two_inverters] status output
    list $status [regexp {select passes more than one cell} $output]
} -result {2 1}

test gating-run-8 {constraints with no gating declaration fail} -body {
    lassign [study [file join $cases clock_only.sdc]] status output
    list $status [regexp {declares no set_clock_gating_check} $output]
} -result {2 1}

test gating-run-9 {without a clock the report holds no check on the mux pins, and the run fails} -body {
    lassign [study [file join $cases no_clock.sdc]] status output
    list $status [regexp {no register launches the data of out_mux/A1} $output]
} -result {2 1}

test gating-run-10 {a report without the hold check of a pin fails} -body {
    lassign [study [file join $cases false_hold.sdc]] status output
    list $status [regexp -all {no hold check on out_mux/A1 at (tt|ss)} $output]
} -result {1 2}

test gating-run-11 {an error in OpenSTA fails the run} -body {
    lassign [study [file join $cases misspelt.sdc]] status output
    list $status [regexp {invalid command name "set_clock_gating_chek"} $output]
} -result {2 1}

test gating-run-12 {a gating declaration on the select pin fails} -body {
    lassign [study [file join $cases select_pin.sdc]] status output
    list $status [regexp {out_mux/S is not a data pin} $output]
} -result {2 1}

test gating-run-13 {a missing constraint file fails} -body {
    lassign [study [file join $cases none.sdc]] status output
    expr {$status != 0}
} -result 1

test gating-run-14 {setup and hold values of 100 and 50 ps take exactly that much from the clean slacks} -body {
    lassign [study [file join $cases margins.sdc]] status output
    set moved {}
    foreach row [rows $output] base [rows [lindex $clean 1]] {
        lappend moved [format %.2f [expr {[lindex $base 4] - [lindex $row 4]}]]
    }
    list $status [lsort -unique $moved]
} -result {0 {100.00 50.00}}

cleanupTests
