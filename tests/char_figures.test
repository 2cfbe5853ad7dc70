source [file join [file dirname [file normalize [info script]]] char_setup.tcl]

# slowest side state

test slowest-1 {the larger value is kept at each point, in either order} -body {
    set first {{1.0 5.0} {3.0 2.0}}
    set second {{2.0 4.0} {3.0 1.0}}
    list [char::slowest [list $first $second]] [char::slowest [list $second $first]]
} -result {{{2.0 5.0} {3.0 2.0}} {{2.0 5.0} {3.0 2.0}}}

test slowest-2 {three side states, the slowest in a different one at each point} -body {
    char::slowest {{{1 9 2}} {{7 1 3}} {{4 4 8}}}
} -result {{7 9 8}}

test slowest-3 {one side state is its own slowest} -body {
    char::slowest {{{0.5 0.25}}}
} -result {{0.5 0.25}}

test slowest-4 {no side state at all fails} -body {
    char::slowest {}
} -returnCodes error -match glob -result {no table*}

test slowest-5 {tables of different shapes fail} -body {
    char::slowest {{{1 2}} {{1 2 3}}}
} -returnCodes error -match glob -result {tables of different shapes*}

test mean-1 {energy is the mean of the side states} -body {
    char::mean {{{1.0 2.0}} {{3.0 6.0}}}
} -result {{2.0 4.0}}

# grid limits

test grid-1 {the full grid passes} -body {
    char::check_grid $char::slews $char::loads
} -result {}

test grid-2 {a slew just past the longest fails} -body {
    char::check_grid {0.01 1.5001} {0.0005}
} -returnCodes error -result {slew 1.5001 ns lies outside the grid, which runs from 0.01 to 1.5 ns}

test grid-3 {a slew just short of the shortest fails} -body {
    char::check_grid {0.0099} {0.0005}
} -returnCodes error -match glob -result {slew 0.0099 ns lies outside the grid*}

test grid-4 {a load just past the heaviest fails} -body {
    char::check_grid {0.01} {0.0005 0.17601}
} -returnCodes error -result {load 0.17601 pF lies outside the grid, which runs from 0.0005 to 0.176 pF}

test grid-5 {a load just short of the lightest fails} -body {
    char::check_grid {0.01} {0.00049}
} -returnCodes error -match glob -result {load 0.00049 pF lies outside*}

test grid-6 {slews must rise} -body {
    char::check_grid {0.1 0.05} {0.0005}
} -returnCodes error -match glob -result {the slews of the grid do not rise*}

# ngspice's records

set inverter [char::plan inv_1 A {0.01} {0.0005}]

test records-1 {a garbled number fails} -body {
    char::records [char::read [file join $cases garbled.log]] $inverter 5
} -returnCodes error -match glob -result {garbled measure "6.79.064E-11"*}

test records-2 {nan is no measure} -body {
    char::records "rec 1 1e-11 5e-16 nan 1 2" $inverter 5
} -returnCodes error -match glob -result {garbled measure "nan"*}

test records-3 {a run whose output had not settled fails} -body {
    char::records "unsettled 2 1e-11 5e-16 3.5e-10" $inverter 1
} -returnCodes error -result {the output had not settled at the end of the simulated window (3.5e-10 s after 1 tries) in case 2 (arc A fall) at slew 1e-11 s, load 5e-16 F}

test records-4 {a missing measure fails} -body {
    set records [char::records [char::read [file join $cases empty.log]] $inverter 5]
    char::arc_figures $inverter $records {0.0005} 1.8
} -returnCodes error -result {ngspice gave no measure for case 1 (arc A rise) at slew 0.01 ns, load 0.0005 pF}

test records-5 {a measure outside the window is a missing one} -body {
    set records [char::records "rec 1 1e-11 5e-16 1 2 3" $inverter 5]
    char::arc_figures $inverter $records {0.0005} 1.8
} -returnCodes error -match glob -result {an arc run gave 3 figures}

# arithmetic of one run

test edge-1 {delay from the input's 50% point, slew from 20% to 80%} -body {
    set fields {1e-10 2e-10 3e-10 5e-10 0 0 0 0 0 1.8 0 1e-9}
    set figures [char::edge_figures $fields 0.01 1.8]
    list [format %.4f [dict get $figures delay]] [format %.4f [dict get $figures slew]]
} -result {0.2000 0.3000}

test edge-2 {a rising output pays the load's CV^2 out of the supply} -body {
    # 10 fF charged to 1.8 V draws 18 fC, all of it into the load
    set fields {0 0 0 0 -1.8e-14 0 0 0 0 1.8 0 1e-9}
    expr {abs([dict get [char::edge_figures $fields 0.01 1.8] energy]) < 1e-9}
} -result 1

test edge-3 {a falling output keeps what the supply gave} -body {
    set fields {0 0 0 0 -1e-15 0 0 0 1.8 0 0 1e-9}
    format %.6f [dict get [char::edge_figures $fields 0.01 1.8] energy]
} -result {0.001800}

test edge-4 {standing current is taken out over the window} -body {
    set fields {0 0 0 0 -1e-15 -1e-6 0 0 1.8 0 0 1e-9}
    expr {abs([dict get [char::edge_figures $fields 0.01 1.8] energy]) < 1e-9}
} -result 1

test static-1 {a pin's capacitance is the mean over its side states, from charge over swing} -body {
    set cases {}
    set records {}
    foreach id {1 2 3 4} edge {rise rise fall fall} side {0 1 0 1} charge {1.8e-15 3.6e-15 -2.7e-15 -2.7e-15} {
        lappend cases [list id $id kind edge pin A edge $edge side [list B $side] levels {} quiet 0 slews 0.05 loads 0.0005]
        dict set records $id [list 5e-11 5e-16] [list $charge 0 0 0 0 1e-9]
    }
    dict get [char::static_figures $cases $records {0.0005} 1.8] capacitance
} -result {A {rise 0.0015 fall 0.0015}}

# runs of each table

proc summary {name table} {
    lmap case [char::plan $name $table {0.01} {0.0005}] {
        string cat [dict get $case kind] " " [char::when [dict get $case levels]] \
            [expr {[dict exists $case to] ? " [dict get $case to]" : ""}]
    }
}

test plan-1 {select arcs of mux2i_1 run with A0 and A1 apart} -body {
    summary mux2i_1 S
} -result {{arc !A0&A1&!S fall} {arc !A0&A1&S rise} {arc A0&!A1&!S rise} {arc A0&!A1&S fall}}

test plan-2 {data arcs of mux2i_1 run in both states of the other input} -body {
    summary mux2i_1 A0
} -result {{arc !A0&!A1&!S fall} {arc A0&!A1&!S rise} {arc !A0&A1&!S fall} {arc A0&A1&!S rise}}

test plan-3 {TE of einv_1 enables from the other rail and disables} -body {
    lmap case [char::plan einv_1 TE {0.01} {0.0005}] {
        list [dict get $case kind] [expr {[dict exists $case pull] ? [dict get $case pull] : [dict get $case from]}]
    }
} -result {{arc 0} {disable 1} {arc 1} {disable 0}}

test plan-4 {static runs: quiet edges of mux2i_1 and every state's leakage} -body {
    set cases [char::plan mux2i_1 static {0.01 0.1} {0.0005}]
    set quiet [lmap case [lsearch -all -inline -index 1 -exact $cases edge] {
        if {![dict get $case quiet]} continue
        string cat [dict get $case pin] " " [char::when [dict get $case side]]
    }]
    list [lsort -unique $quiet] [llength [lsearch -all -index 1 -exact $cases leakage]]
} -result {{{A0 !A1&S} {A0 A1&S} {A1 !A0&!S} {A1 A0&!S} {S !A0&!A1} {S A0&A1}} 8}

test plan-5 {Z of einv_1 is driven from outside while TE is low} -body {
    lmap case [lsearch -all -inline -index 1 -exact [char::plan einv_1 static {0.05} {0.0005}] output] {
        string cat [char::when [dict get $case levels]] " " [dict get $case edge]
    }
} -result {{!A&!TE rise} {!A&!TE fall} {A&!TE rise} {A&!TE fall}}

# slew limits of input pins

proc ends {name table} {
    lsort -unique [lmap case [char::plan $name $table $char::slews $char::loads] {
        if {![dict exists $case slews]} continue
        string cat [dict get $case kind] " " [dict get $case pin] " " [lindex [dict get $case slews] end]
    }]
}

test limit-1 {the select arcs of mux2i_1 end at the 0.651 ns limit of S, the data arcs at 1.5 ns} -body {
    list [ends mux2i_1 S] [ends mux2i_1 A0] [ends mux2i_1 A1]
} -result {{{arc S 0.651}} {{arc A0 1.5}} {{arc A1 1.5}}}

test limit-2 {quiet edges of S end at its limit, and its capacitance keeps the run nearest 50 ps} -body {
    ends mux2i_1 static
} -result {{edge A0 0.0531} {edge A0 1.5} {edge A1 0.0531} {edge A1 1.5} {edge S 0.0531} {edge S 0.651}}

test limit-3 {the decks of S simulate no 1.5 ns slew, those of A0 do} -body {
    lmap table {S A0} {
        set lines [char::control [char::cell mux2i_1] tt_025C_1v80 [char::plan mux2i_1 $table $char::slews $char::loads] 5]
        set sweeps [lsearch -all -inline -glob $lines {foreach slew *}]
        list [llength $sweeps] [llength [lsearch -all -glob $sweeps {* 1.5e-09*}]]
    }
} -result {{4 0} {4 4}}

test limit-4 {a pin without a limit keeps the whole grid} -body {
    list [char::pin_slews [char::cell mux2i_1] A0 $char::slews] [char::pin_slews [char::cell inv_1] A {0.01 1.5}]
} -result {{0.01 0.023 0.0531 0.1224 0.2823 0.651 1.5} {0.01 1.5}}

test limit-5 {a slew of a run grid just past the limit is left out, the limit itself is kept} -body {
    char::pin_slews [char::cell mux2i_1] S {0.01 0.651 0.6511}
} -result {0.01 0.651}

test limit-6 {a run grid that lies wholly past the limit fails} -body {
    char::pin_slews [char::cell mux2i_1] S {0.6511 1.5}
} -returnCodes error -result {every slew of the grid (0.6511, 1.5 ns) lies past the 0.651 ns limit of pin S}

proc limited {limits} {
    set saved $char::cells
    dict set char::cells mux2i_1 max_transition $limits
    set code [catch {char::tables mux2i_1} result]
    set char::cells $saved
    return [list $code $result]
}

test limit-7 {a limit on the last slew of the grid or on the first passes} -body {
    list [limited {S 1.5}] [limited {A0 0.01 S 0.651}]
} -result {{0 {static A0 A1 S}} {0 {static A0 A1 S}}}

test limit-8 {a limit just past a grid point fails} -body {
    limited {S 0.652}
} -result {1 {max_transition 0.652 ns of mux2i_1 pin S is no slew of the grid (0.01, 0.023, 0.0531, 0.1224, 0.2823, 0.651, 1.5 ns)}}

test limit-9 {a limit just short of a grid point fails} -body {
    limited {S 0.6509}
} -result {1 {max_transition 0.6509 ns of mux2i_1 pin S is no slew of the grid (0.01, 0.023, 0.0531, 0.1224, 0.2823, 0.651, 1.5 ns)}}

test limit-10 {a limit past the grid fails} -body {
    lindex [limited {S 1.5001}] 0
} -result 1

test limit-11 {a limit on a pin that the cell does not have fails} -body {
    limited {S0 0.651}
} -result {1 {max_transition of mux2i_1 names S0, which is no input pin of the cell (its inputs: A0, A1, S)}}

test limit-12 {a limit on the output fails} -body {
    limited {Y 0.651}
} -result {1 {max_transition of mux2i_1 names Y, which is no input pin of the cell (its inputs: A0, A1, S)}}

test limit-13 {a limit that is no number fails} -body {
    limited {S 0.6x51}
} -result {1 {max_transition of mux2i_1 pin S is "0.6x51", which is no number}}

test limit-14 {a pin without its limit fails} -body {
    limited {S}
} -result {1 {max_transition of mux2i_1 is garbled: "S" is no list of pins and slews}}

test sense-1 {senses follow the edges} -body {
    list [char::Sense combinational {{rise fall} {fall rise}}] \
        [char::Sense combinational {{rise rise} {fall fall}}] \
        [char::Sense combinational {{rise rise} {rise fall}}] \
        [char::Sense three_state_enable {{rise rise} {rise fall}}] \
        [char::Sense three_state_disable {{fall rise} {fall fall}}]
} -result {negative_unate positive_unate non_unate positive_unate negative_unate}

# cells and expressions

test cells-1 {table names} -body {
    list [char::tables tap_1] [char::tables mux2i_1]
} -result {static {static A0 A1 S}}

test cells-2 {an unknown cell fails} -body {
    char::tables nand2_1
} -returnCodes error -match glob -result {unknown cell nand2_1*}

test logic-1 {mux2i_1 inverts the selected input} -body {
    lmap levels [char::states {A0 A1 S}] {logic::evaluate "!((A0&!S)|(A1&S))" $levels}
} -result {1 1 1 0 0 1 0 0}

test logic-2 {Liberty forms: space for AND, quote for NOT, plus for OR} -body {
    logic::verilog [logic::parse "A B' + C"]
} -result {(A & ~B) | C}

test logic-3 {an unclosed parenthesis fails} -body {
    logic::parse "!(A&B"
} -returnCodes error -match glob -result {*unclosed parenthesis}

cleanupTests
