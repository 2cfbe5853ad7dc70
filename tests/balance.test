package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases balance]

# the balance deck on a stand-in for buf_2 at 1.8 V: {ngspice's exit code, its output}
proc balance {name stand_in} {
    set folder [file join $::root build tests balance $name]
    file delete -force $folder
    file mkdir $folder
    set lines [split [string trimright [read [set handle [open [file join $::root benches balance.sp]]]] \n] \n]
    close $handle
    set deck [concat [lrange $lines 0 0] [list ".param vdd=1.8" ".include [file join $::cases $stand_in]"] [lrange $lines 1 end]]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set code [catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output]
    return [list $code $output]
}

proc values {output name} {
    return [regexp -all -inline "(?n)^$name\\s*=\\s*(\\S+)" $output]
}

proc figures {output} {
    return [lmap {- value} [values $output skew_pct] {set value}]
}

# rise and fall delays of one run, in ps
proc delays {output name} {
    return [lmap {- value} [values $output $name] {expr {$value * 1e12}}]
}

set loads {5 10 20 30 40 50 60}

# the switches close about 2 ps early, within 3% of the hand figures
test balance-1 {rise twice as slow: each delay is ln2 R C and the gap is 100% at every load} -body {
    lassign [balance rise slow_rise.spice] code output
    set found {}
    foreach load $loads rise [delays $output rise_delay] fall [delays $output fall_delay] skew [figures $output] {
        set c [expr {(100 + $load) * 1e-15}]
        lappend found [expr {abs($rise - log(2) * 2e3 * $c * 1e12) < 0.03 * $rise}] \
            [expr {abs($fall - log(2) * 1e3 * $c * 1e12) < 0.03 * $fall}] [expr {abs($skew - 100) < 3}]
    }
    list $code [llength [figures $output]] [lsort -unique $found]
} -result {0 7 1}

test balance-2 {fall twice as slow gives the same gaps: the smaller delay is taken in either order} -body {
    lassign [balance rise slow_rise.spice] - first
    lassign [balance fall slow_fall.spice] code second
    set found {}
    foreach a [figures $first] b [figures $second] rise [delays $second rise_delay] fall [delays $second fall_delay] {
        lappend found [expr {abs($a - $b) < 0.05}] [expr {$fall > $rise}]
    }
    list $code [llength [figures $second]] [lsort -unique $found]
} -result {0 7 1}

test balance-3 {an output that never rises gives no figure} -body {
    lassign [balance stuck stuck.spice] code output
    list [llength [figures $output]] [regexp {rise_delay} $output]
} -result {0 1}

cleanupTests
