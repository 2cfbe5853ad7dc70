package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases polarity]
set fixture [file join $root tests fixtures ddr_configurations.csv]
source [file join $root studies polarity polarity.tcl]

set scratch [file join $root build tests polarity]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the fixture with one line replaced, or dropped when the new line is empty
proc edited {name old new} {
    set lines [split [string trimright [slurp $::fixture] \n] \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "no line \"$old\" in the fixture"
    }
    if {$new eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index $new]
    }
    return [spill $name [join $lines \n]\n]
}

# worst clock-to-output of a flop model into a mux pin, in ps, from the specify lines
proc path {flop pin} {
    regexp {=> \(Q \+: D\)\) = \(([0-9.]+), ([0-9.]+)\)} \
        [slurp [file join $::root verilog fidmux__$flop.v]] - q_rise q_fall
    regexp "\\($pin => Y\\) = \\((\[0-9.\]+), (\[0-9.\]+)\\)" \
        [slurp [file join $::root verilog fidmux__mux2i_1.v]] - y_rise y_fall
    return [expr {1000 * max($q_rise + $y_fall, $q_fall + $y_rise)}]
}

set run [slurp [file join $cases run.txt]]
set study [polarity::study [polarity::simulate [file join $scratch run]]]
lassign $study table margins

# the study against the slides

test polarity-table-1 {the simulated table equals the slides on all eight rows} -body {
    polarity::compare $table [polarity::fixture $fixture]
} -result {}

test polarity-table-2 {the planted row of a changed copy is named} -body {
    polarity::compare $table [polarity::fixture [file join $cases changed.csv]]
} -result {{np-: study 22,yes, slides 21,yes}}

test polarity-table-3 {the recorded run gives the same table and margins} -body {
    expr {[polarity::study $run] eq $study}
} -result 1

test polarity-table-4 {the study exits 1 and names the row that differs} -body {
    set status [catch {exec tclsh [file join $root studies polarity polarity.tcl] \
        -scratch [file join $scratch command] [file join $cases changed.csv]} output]
    list $status [lindex [split $output \n] end]
} -result {1 {polarity: differs from the slides, np-: study 22,yes, slides 21,yes}}

# margins against a hand figure: the order holds while the late input settles
# before the centre of its half period, a quarter period after the edge for a
# "1" input and three quarters for a "2" input, stepped by 250 ps
test polarity-margin-hand-1 {every margin equals the hand figure from the models' delays} -body {
    set differ {}
    foreach row $margins {
        lassign $row name late digit held
        set flop [expr {[string index $name [expr {$late eq "first" ? 0 : 1}]] eq "p" ? "dfp_1" : "dfn_1"}]
        set pin [expr {$late eq "first" ? "A0" : "A1"}]
        set centre [expr {$digit == 1 ? 1000 : 3000}]
        set hand [expr {int(floor(($centre - [path $flop $pin]) / 250.0))}]
        if {$held != $hand} {
            lappend differ "$name $late: study $held, hand $hand"
        }
    }
    list [llength $margins] $differ
} -result {8 {}}

test polarity-margin-hand-2 {a "2" input keeps eight steps more than a "1" input on the same flop} -body {
    lmap row $margins {lrange $row 0 3}
} -result {{np+ first 1 1} {np+ second 1 1} {nn+ first 1 1} {nn+ second 2 9} {np- first 2 9} {np- second 2 9} {pp- first 1 1} {pp- second 2 9}}

# margin search

test polarity-search-1 {a break at the last step passes with the step before it} -body {
    set outcomes [dict create]
    for {set step 0} {$step <= 16} {incr step} {
        dict set outcomes $step [expr {$step < 16}]
    }
    polarity::margin $outcomes 16
} -result {15 16}

test polarity-search-2 {a break a step earlier reports that step} -body {
    set outcomes [dict create]
    for {set step 0} {$step <= 16} {incr step} {
        dict set outcomes $step [expr {$step < 15}]
    }
    polarity::margin $outcomes 16
} -result {14 15}

test polarity-search-3 {an order that never breaks fails} -body {
    set outcomes [dict create]
    for {set step 0} {$step <= 16} {incr step} {
        dict set outcomes $step 1
    }
    polarity::margin $outcomes 16
} -returnCodes error -result {polarity: the order holds through all 16 steps}

test polarity-search-4 {an order broken with no delay fails} -body {
    polarity::margin {0 0 1 1 2 1} 2
} -returnCodes error -result {polarity: the order breaks with no extra delay}

test polarity-search-5 {of two breaks the earlier counts, given first} -body {
    polarity::margin {0 1 1 1 2 0 3 1 4 0} 4
} -result {1 2}

test polarity-search-6 {of two breaks the earlier counts, given last} -body {
    polarity::margin {4 0 3 1 2 0 1 1 0 1} 4
} -result {1 2}

test polarity-search-7 {a missing step fails} -body {
    polarity::margin {0 1 1 1 3 0} 3
} -returnCodes error -result {polarity: no outcome at step 2}

test polarity-search-8 {a garbled outcome fails} -body {
    polarity::margin {0 1 1 yes 2 0} 2
} -returnCodes error -result {polarity: outcome "yes" at step 1 is neither 0 nor 1}

# order and halves

# the recorded patterns interleaved three half periods late, as the mux2i_1 shows them
proc shown {lead trail} {
    set text xxx
    foreach a [split $lead {}] b [split $trail {}] {
        append text $a $b
    }
    string map {0 1 1 0} [string range $text 0 end-3]
}

regexp {\nfirst ([01]+)\n} $run - first
regexp {\nsecond ([01]+)\n} $run - second

test polarity-order-1 {pairs shown first before second} -body {
    polarity::order [shown $first $second] $first $second
} -result first

test polarity-order-2 {pairs shown second before first} -body {
    polarity::order [shown $second $first] $first $second
} -result second

test polarity-order-3 {one pair out of place breaks the order} -body {
    set samples [shown $first $second]
    set half 41
    set flipped [string map {0 1 1 0} [string index $samples $half]]
    polarity::order [string replace $samples $half $half $flipped] $first $second
} -result none

test polarity-order-4 {28 cycles are enough to judge} -body {
    set lead [string range $first 0 27]
    set trail [string range $second 0 27]
    polarity::order [shown $lead $trail] $lead $trail
} -result first

test polarity-order-5 {too few cycles to judge fail} -body {
    polarity::order [string repeat 0 54] [string range $first 0 26] [string range $second 0 26]
} -returnCodes error -result {polarity: 27 cycles of data, fewer than the 28 that the order needs}

test polarity-half-1 {an input that moves in both clock phases fails} -body {
    polarity::half "first of np-" 0100 0101 0 0101
} -returnCodes error -result {polarity: first of np- moves in both clock phases}

test polarity-half-2 {an input never selected fails} -body {
    polarity::half "second of np-" 0110 0000 1 0101
} -returnCodes error -result {polarity: second of np- is selected in no clock phase}

# simulator output

test polarity-run-1 {a run cut before its closing line fails} -body {
    polarity::study [string range $run 0 [string last "\nend" $run]]
} -returnCodes error -match glob -result {polarity: the run ended without its closing line after * lines}

test polarity-run-2 {an empty run fails} -body {
    polarity::study ""
} -returnCodes error -result {polarity: the run ended without its closing line after 0 lines}

test polarity-run-3 {a garbled line fails} -body {
    polarity::study [regsub {\nq1 np- [01x]+\n} $run "\nq1 np- 01?\n"]
} -returnCodes error -match glob -result {polarity: line * is not understood: "q1 np- 01?"}

test polarity-run-4 {a missing lane fails} -body {
    polarity::study [regsub {\nlane pp- second 9 [01x]+\n} $run "\n"]
} -returnCodes error -result {polarity: no lane of pp- with second 9}

test polarity-run-5 {a repeated line fails} -body {
    regexp {\n(select nn\+ [01x]+)\n} $run - line
    polarity::study [string map [list "\nend" "\n$line\nend"] $run]
} -returnCodes error -match glob -result {polarity: line * repeats select nn+}

test polarity-run-6 {a short lane fails} -body {
    polarity::study [regsub {\n(lane np\+ first 3 [01x]+)[01x]\n} $run "\n\\1\n"]
} -returnCodes error -result {polarity: lane of np+ with first 3 has 95 samples, not 96}

test polarity-run-7 {a model that does not compile fails} -body {
    set folder [file join $scratch broken]
    file mkdir $folder
    set saved $polarity::root
    set polarity::root $folder
    file mkdir [file join $folder verilog]
    foreach cell {dfp_1 dfn_1 inv_1} {
        file copy [file join $root verilog fidmux__$cell.v] [file join $folder verilog]
    }
    spill broken/verilog/fidmux__mux2i_1.v "module fidmux__mux2i_1 (A0, A1, S, Y);\n"
    set status [catch {polarity::simulate [file join $folder run]} message]
    set polarity::root $saved
    list $status [string match {polarity: iverilog failed: *} $message]
} -result {1 1}

test polarity-run-8 {a missing model fails} -body {
    set saved $polarity::root
    set polarity::root [file join $scratch nowhere]
    set status [catch {polarity::simulate [file join $scratch nowhere run]} message]
    set polarity::root $saved
    list $status $message
} -match glob -result {1 {polarity: no cell model */nowhere/verilog/fidmux__dfp_1.v}}

# the slides' table

test polarity-fixture-1 {a missing table fails} -body {
    polarity::fixture [file join $cases none.csv]
} -returnCodes error -match glob -result {polarity: no configuration table */none.csv}

test polarity-fixture-2 {a garbled row fails} -body {
    polarity::fixture [edited garbled.csv np-,22,yes np-,2x,yes]
} -returnCodes error -match glob -result {polarity: line 8 of */garbled.csv is not understood: "np-,2x,yes"}

test polarity-fixture-3 {a missing row fails} -body {
    polarity::fixture [edited short.csv nn-,21,no ""]
} -returnCodes error -match glob -result {polarity: */short.csv has no row for nn-}

test polarity-fixture-4 {a repeated row fails} -body {
    polarity::fixture [edited twice.csv pn-,11,no pp+,21,no]
} -returnCodes error -match glob -result {polarity: line 7 of */twice.csv repeats pp+}

test polarity-fixture-5 {a table without its source line fails} -body {
    set lines [split [slurp $fixture] \n]
    polarity::fixture [spill untitled.csv [join [lrange $lines 1 end] \n]]
} -returnCodes error -match glob -result {polarity: */untitled.csv does not begin with a line naming its source}

test polarity-fixture-6 {a wrong header fails} -body {
    polarity::fixture [edited header.csv configuration,halves,correct name,halves,correct]
} -returnCodes error -match glob -result {polarity: */header.csv has the header "name,halves,correct", not "configuration,halves,correct"}

cleanupTests
