package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases antennas]
source [file join $root block antennas.tcl]

set scratch [file join $root build tests antennas]
set written 0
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

# a report of the case nets in the order given, and a log with the flow's count
proc report {args} {
    spill [join [concat $args rpt] .] [join [lmap net $args {slurp [file join $::cases $net.rpt]}] ""]
}

proc log {count} {
    spill log_$count.txt [string map [list "violations: 0" "violations: $count"] [slurp [file join $::cases block.txt]]]
}

# the case's pending list with a row for each net given
proc pending {args} {
    spill pending_[incr ::written] [join [concat [list [slurp [file join $::cases pending]]] \
        [lmap net $args {format "plan:block:antenna:%-12s listed" $net}]] \n]
}

proc run {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root block antennas.tcl] {*}$args} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code [lindex [split $output \n] 0]]
}

# verdicts

test antennas-clean-1 {no violation passes} -body {
    antennas::check [file join $cases empty.rpt] [file join $cases block.txt] [file join $cases pending]
} -result {0 {}}

test antennas-listed-1 {one violation on a listed net passes} -body {
    antennas::check [report oe] [log 1] [pending oe]
} -result {1 oe}

test antennas-unlisted-1 {one violation on a net without its row fails} -body {
    antennas::check [report load] [log 1] [pending oe]
} -returnCodes error -match glob -result {antennas: net load violates and */pending_* has no row plan:block:antenna:load}

test antennas-unlisted-2 {the unlisted net is found when it comes second} -body {
    antennas::check [report oe load] [log 2] [pending oe]
} -returnCodes error -match glob -result {antennas: net load violates and *}

test antennas-unlisted-3 {the unlisted net is found when it comes first} -body {
    antennas::check [report load oe] [log 2] [pending oe]
} -returnCodes error -match glob -result {antennas: net load violates and *}

test antennas-listed-2 {two listed nets pass in either order} -body {
    list [antennas::check [report oe load] [log 2] [pending oe load]] \
        [antennas::check [report load oe] [log 2] [pending load oe]]
} -result {{2 {oe load}} {2 {load oe}}}

test antennas-listed-3 {a bus bit is matched by its whole name} -body {
    antennas::check [report d0] [log 1] [pending {d[0]}]
} -result {1 {{d[0]}}}

test antennas-listed-4 {a row with a wildcard covers no net} -body {
    antennas::check [report d0] [log 1] [pending {d*}]
} -returnCodes error -match glob -result {antennas: net d\[0\] violates and * has no row plan:block:antenna:d\[0\]}

test antennas-stale-1 {a row for a net that no longer violates fails} -body {
    antennas::check [file join $cases empty.rpt] [file join $cases block.txt] [pending load]
} -returnCodes error -match glob -result {antennas: * has the row plan:block:antenna:load but net load does not violate}

# reports that cannot be read

test antennas-read-1 {a missing report fails} -body {
    antennas::check [file join $cases none.rpt] [file join $cases block.txt] [file join $cases pending]
} -returnCodes error -match glob -result {antennas: no report */none.rpt}

test antennas-read-2 {a garbled line fails} -body {
    set path [spill garbled.rpt [string map {"Partial area ratio:    2.58" "Partial area ratio:    2,58"} \
        [slurp [file join $cases oe.rpt]]]]
    antennas::check $path [log 1] [pending oe]
} -returnCodes error -match glob -result {antennas: line 18 of * is not understood: "      Partial area ratio:    2,58"}

test antennas-read-3 {a report cut after a net's pin fails} -body {
    set path [spill cut.rpt [join [lrange [split [slurp [file join $cases oe.rpt]] \n] 0 1] \n]]
    antennas::check $path [log 1] [file join $cases pending]
} -returnCodes error -match glob -result {antennas: * has a pin with nothing under it at its end}

test antennas-read-8 {a net with no pin before the next net fails} -body {
    set path [spill bare.rpt "Net: oe\n[slurp [file join $cases load.rpt]]"]
    antennas::check $path [log 2] [pending oe load]
} -returnCodes error -match glob -result {antennas: * has a net with nothing under it before line 2}

test antennas-read-4 {a report that lists fewer nets than the flow counted fails} -body {
    antennas::check [report oe] [log 2] [pending oe load]
} -returnCodes error -match glob -result {antennas: * lists 1 nets but check_antennas counted 2}

test antennas-read-5 {an empty report after a count of one fails} -body {
    antennas::check [file join $cases empty.rpt] [log 1] [file join $cases pending]
} -returnCodes error -match glob -result {antennas: * lists 0 nets but check_antennas counted 1}

test antennas-read-6 {a ratio before any layer fails} -body {
    set path [spill orphan.rpt [string map {"    Layer: li1\n" ""} [slurp [file join $cases oe.rpt]]]]
    antennas::check $path [log 1] [file join $cases pending]
} -returnCodes error -match glob -result {antennas: line 3 of * has a ratio outside a layer: *}

test antennas-read-7 {a net listed twice fails} -body {
    antennas::check [report oe oe] [log 2] [file join $cases pending]
} -returnCodes error -match glob -result {antennas: * lists net oe twice}

test antennas-log-1 {a log without the count fails} -body {
    set path [spill nocount.txt [string map {"antenna violations: 0\n" ""} [slurp [file join $cases block.txt]]]]
    antennas::check [file join $cases empty.rpt] $path [file join $cases pending]
} -returnCodes error -match glob -result {antennas: * has 0 lines "antenna violations: N", not one}

test antennas-log-2 {a garbled count fails} -body {
    set path [spill badcount.txt [string map {"violations: 0" "violations: none"} [slurp [file join $cases block.txt]]]]
    antennas::check [file join $cases empty.rpt] $path [file join $cases pending]
} -returnCodes error -match glob -result {antennas: * has a garbled count: "antenna violations: none"}

test antennas-log-3 {a missing pending list fails} -body {
    antennas::check [file join $cases empty.rpt] [file join $cases block.txt] [file join $cases none]
} -returnCodes error -match glob -result {antennas: no pending list */none}

# command line

test antennas-command-1 {the command line passes a clean block with one line} -body {
    run [file join $cases empty.rpt] [file join $cases block.txt] [file join $cases pending]
} -result {0 {antennas: no violation}}

test antennas-command-2 {the command line exits 1 on an unlisted net} -body {
    lindex [run [report load] [log 1] [pending oe]] 0
} -result 1

test antennas-command-3 {the command line exits 2 on a report it cannot read} -body {
    lindex [run [file join $cases none.rpt] [file join $cases block.txt] [file join $cases pending]] 0
} -result 2

# fails rather than skips, because the routed block must be judged before sign-off
test antennas-block-1 {the routed block has no antenna violation without its row} -body {
    set report [file join $root build block antennas.rpt]
    if {![file exists $report]} {
        error "no antenna report build/block/antennas.rpt, which make block writes"
    }
    lindex [antennas::check $report [file join $root build log block.txt] [file join $root signoff pending]] 0
} -match regexp -result {^\d+$}

cleanupTests
