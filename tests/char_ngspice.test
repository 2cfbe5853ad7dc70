source [file join [file dirname [file normalize [info script]]] char_setup.tcl]

# A switched RC stands in for a cell: 100 kohm up, 50 kohm down, 10 fF inside and the
# lightest load outside, so each edge is an exponential of known time constant.
dict set char::cells rc_1 {inputs A outputs Y supplies {VGND VNB VPB VPWR} footprint rc function {Y A}}
set switched [file join $cases fidmux__rc_1.spice]
set capacitance 10.5e-15

set folder [scratch rc]
char::run_table rc_1 tt_025C_1v80 A [file join $folder A] [list netlist $switched slews 0.01 loads 0.0005]
set table [dict create {*}[join [lsearch -all -inline -not -glob [split [char::read [file join $folder A]] \n] #*] \n]]
set arc [lindex [dict get $table arcs] 0]
set power [lindex [dict get $table power] 0]

proc entry {group name} {
    return [lindex [dict get $group $name] 0 0]
}

# hand calculations

test rc-1 {rising delay is ln2 RC, with 100 kohm} -body {
    near [entry $arc cell_rise] [expr {log(2) * 100e3 * $capacitance * 1e9}] 0.01
} -result 1

test rc-2 {falling delay is ln2 RC, with 50 kohm} -body {
    near [entry $arc cell_fall] [expr {log(2) * 50e3 * $capacitance * 1e9}] 0.01
} -result 1

test rc-3 {slews are ln4 RC between 20% and 80%} -body {
    list [near [entry $arc rise_transition] [expr {log(4) * 100e3 * $capacitance * 1e9}] 0.01] \
        [near [entry $arc fall_transition] [expr {log(4) * 50e3 * $capacitance * 1e9}] 0.01]
} -result {1 1}

test rc-4 {the follower is positive unate} -body {
    dict get $arc sense
} -result positive_unate

test energy-1 {charging 10 fF to 1.8 V takes 32.4 fJ from the supply, twice the 16.2 fJ stored} -body {
    set stored [expr {0.5 * 10e-15 * 1.8 * 1.8 * 1e12}]
    near [entry $power rise_power] [expr {2 * $stored}] 0.02
} -result 1

test energy-2 {discharging to ground takes nothing from the supply} -body {
    expr {abs([entry $power fall_power]) < 0.0002}
} -result 1

test energy-3 {an input edge that leaves the output still: 32.4 fJ to charge 10 fF, nothing to discharge it} -body {
    dict set char::cells charge_1 {inputs {A B} outputs Y supplies {VGND VNB VPB VPWR} footprint charge function {Y B}}
    set folder [scratch charge]
    char::run_table charge_1 tt_025C_1v80 static [file join $folder static] \
        [list netlist [file join $cases fidmux__charge_1.spice] slews 0.05 loads 0.0005]
    set static [char::read_table [file join $folder static]]
    set groups [lsearch -all -inline -index 1 -exact [dict get $static input_power] A]
    lmap group $groups {
        list [dict get $group when] [near [dict get $group rise] 0.0324 0.02] [expr {abs([dict get $group fall]) < 0.0002}]
    }
} -result {{!B 1 1} {B 1 1}}

# The current of tri_1 falls to a tenth when its gate, 100 kohm and 10 fF behind TE,
# has come down to 0.86 V, so the turn-off is RC ln(1.8 / 0.86) after TE's edge.
test disable-1 {turn-off follows the gate's RC after the enable falls} -body {
    dict set char::cells tri_1 {inputs TE outputs Z supplies {VGND VNB VPB VPWR} footprint tri function {Z 1} three_state {Z !TE}}
    set folder [scratch tri]
    char::run_table tri_1 tt_025C_1v80 TE [file join $folder TE] \
        [list netlist [file join $cases fidmux__tri_1.spice] slews 0.01 loads 0.0005]
    set arcs [dict get [char::read_table [file join $folder TE]] arcs]
    set disable [lsearch -inline -index 5 -exact $arcs three_state_disable]
    list [dict get $disable sense] [near [dict get $disable cell_fall] [expr {log(1.8 / 0.86) * 100e3 * 10e-15 * 1e9}] 0.01]
} -result {negative_unate 1}

# limits and failures

test window-1 {an output that has not settled by the end of the window fails} -body {
    set folder [scratch window]
    char::run_table rc_1 tt_025C_1v80 A [file join $folder A] [list netlist $switched slews 0.01 loads 0.0005 tries 1]
} -returnCodes error -match glob -result {the output had not settled at the end of the simulated window (*after 1 tries) in case 1 (arc A rise)*}

test window-2 {no table is left behind} -body {
    file exists [file join [scratch window] A]
} -result 0

test ngspice-1 {an ngspice error fails} -body {
    set folder [scratch broken]
    char::run_table inv_1 tt_025C_1v80 A [file join $folder A] \
        [list netlist [file join $cases fidmux__broken_1.spice] slews 0.01 loads 0.0005]
} -returnCodes error -match glob -result {ngspice failed: Error: unknown subckt*}

# decks

test deck-1 {the static deck of einv_1 ramps its floating output from outside} -body {
    set lines [char::control [char::cell einv_1] tt_025C_1v80 [char::plan einv_1 static {0.05} {0.0005}] 5]
    llength [lsearch -all -glob $lines {alter @vpullv_z\[pwl\] = \[ 0 * $&t0 * $&t1 * \]}]
} -result 4

test deck-2 {a clock-to-Q run loads the other value first: D stores it at 0.1 ns and moves at 1.2 ns} -body {
    set arcs [char::plan dfp_1 CLK {0.01} {0.0005}]
    set lines [char::control [char::cell dfp_1] tt_025C_1v80 [lrange $arcs 0 0] 5]
    list [char::describe [lindex $arcs 0]] [lsearch -inline -glob $lines {alter @vd*}] \
        [lsearch -inline -glob $lines {alter @vclk*}] [lsearch -inline -glob $lines {let t0 =*}]
} -result {{arc CLK rise with D=0 IQ=1} {alter @vd[pwl] = [ 0 1.8 1.2e-09 1.8 1.22e-09 0 ]} {alter @vclk[pwl] = [ 0 0 1e-10 0 1.2e-10 1.8 8e-10 1.8 8.2e-10 0 $&t0 0 $&t1 1.80 ]} {let t0 = 2e-9}}

# the command line

proc project {name} {
    set folder [scratch $name]
    file mkdir [file join $folder build extracted]
    file copy [file join $::cases fidmux__inv_1.spice] [file join $folder build extracted]
    return $folder
}

test cli-1 {a missing netlist fails and writes nothing} -body {
    set folder [scratch missing]
    lassign [cli $folder char.tcl table inv_1 tt_025C_1v80 A out/A] code message
    list $code $message [file exists [file join $folder out A]]
} -result {1 {char: no extracted netlist build/extracted/fidmux__inv_1.spice for inv_1 (signoff extract writes it)} 0}

test cli-2 {an unknown corner fails and writes nothing} -body {
    set folder [project corner]
    lassign [cli $folder char.tcl table inv_1 tt_025C_1v90 A out/A] code message
    list $code $message [file exists [file join $folder out A]]
} -result {1 {char: unknown corner tt_025C_1v90 (known: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)} 0}

test cli-3 {another kit fails and writes nothing} -setup {
    set saved [array get env PDK]
    set env(PDK) nokit
} -body {
    set folder [project kit]
    lassign [cli $folder char.tcl table inv_1 tt_025C_1v80 A out/A] code message
    list $code $message [file exists [file join $folder out A]]
} -cleanup {
    unset env(PDK)
    array set env $saved
} -result {1 {char: kit nokit is not known to the characteriser, which models sky130A only} 0}

proc faked {name log} {
    global env
    set folder [project $name]
    set path $env(PATH)
    set env(PATH) [file join $::cases fake]:$path
    set env(FIDMUX_FAKE_LOG) [file join $::cases $log]
    set result [cli $folder char.tcl table inv_1 tt_025C_1v80 A out/A]
    set env(PATH) $path
    unset env(FIDMUX_FAKE_LOG)
    return [list {*}$result [glob -nocomplain -tails -directory [file join $folder out] *]]
}

test cli-4 {a garbled measure fails and leaves only the run folder} -body {
    faked garbled garbled.log
} -match glob -result {1 {char: garbled measure "6.79.064E-11" in ngspice's line*} A.run}

test cli-5 {a missing measure fails and leaves only the run folder} -body {
    faked empty empty.log
} -result {1 {char: ngspice gave no measure for case 1 (arc A rise) at slew 0.01 ns, load 0.0005 pF} A.run}

test cli-6 {the table names of a cell} -body {
    cli [scratch names] char.tcl tables einv_1
} -result {0 {static
A
TE}}


# the models: the corner's section of the kit's library without its legacy part

set sections [file join $cases models sections.lib.spice]

test models-1 {a section gives its parameters and continuous models, with paths from the library's folder} -body {
    set folder [file join $cases models]
    string map [list $folder LIB] [char::section $sections tt]
} -result {{.param corner_factor=1} {.include "LIB/continuous/parameters_fet_tt.spice"} {.include "LIB/continuous/models_global.spice"} {.include "LIB/continuous/models_fet.spice"}}

test models-2 {a library without the section fails} -body {
    char::section $sections ss
} -returnCodes error -match glob -result {*sections.lib.spice has no section ss}

test models-3 {a section with no fet models fails} -body {
    char::section $sections nofet
} -returnCodes error -match glob -result {section nofet of *sections.lib.spice includes no continuous/models_fet.spice}

test models-4 {a section that includes a missing file fails} -body {
    char::section $sections unreadable
} -returnCodes error -match glob -result {section unreadable of * includes continuous/models_absent.spice, which is not readable}

test models-5 {a section written twice, or left open, fails} -body {
    list [catch {char::section $sections twice} one] $one [catch {char::section $sections open} two] $two
} -match glob -result {1 {*sections.lib.spice holds section twice twice} 1 {section open of *sections.lib.spice has no .endl}}

test models-6 {the kit's own sections of both corners read} -body {
    lmap corner {tt_025C_1v80 ss_100C_1v60} {
        set lines [char::models $corner]
        list [llength [lsearch -all $lines {.include*continuous/models_fet.spice"}]] [llength [lsearch -all $lines {*corners/*}]]
    }
} -result {{1 0} {1 0}}

# a second simulation: the same arcs with the kit's whole library
test models-7 {inv_1's arcs and energies with the section equal those with the whole library} -body {
    set folder [scratch models]
    set netlist [file join $cases fidmux__inv_1.spice]
    set options [list netlist $netlist slews {0.0531 0.651} loads {0.0035 0.0662}]
    char::run_table inv_1 tt_025C_1v80 A [file join $folder section] $options
    rename char::models char::section_models
    proc char::models {corner} {
        return [list ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt"]
    }
    set failed [catch {char::run_table inv_1 tt_025C_1v80 A [file join $folder whole] $options} problem]
    rename char::models {}
    rename char::section_models char::models
    if {$failed} {
        error $problem
    }
    expr {[char::read [file join $folder section]] eq [char::read [file join $folder whole]]}
} -result 1

cleanupTests
