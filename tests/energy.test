package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies energy energy.tcl]

set cell {0.42 0.42 0.42 0.74}
set limits {}
foreach row {select_delay data_delay glitch_held} {
    dict set limits $row [energy::limit [post::read [file join $root signoff fidmux.limits.toml]] $row]
}

# the phase lines of one circuit, from its select energy and slowest delays
proc circuit {name energy select data} {
    set lines {}
    foreach phase {same0 same1} {
        lappend lines "phase $phase circuit $name energy [expr {2 * $energy}] charge 1 transition $energy"
    }
    foreach phase {diff01 diff10 data0 data1} delay [list $select $select $data $data] {
        set fall [expr {0.9 * $delay}]
        lappend lines "phase $phase circuit $name energy [expr {3 * $energy}] charge 1 transition $energy rise $delay fall $fall"
    }
    return $lines
}

# one point of the deck's log, in which the sized copy reads above the cell by the shares in off
proc point {number energy select data held {kit {10 100 100}} {sizes {0.42 0.42 0.42 0.74}} {off {0 0 0}}} {
    set figures [list $energy $select $data]
    set fidmux [lmap value $figures share $off {expr {$value / (1 + $share)}}]
    set lines [list "point $number [join [lmap size $energy::sizes width $sizes {list $size $width}]]"]
    set circuits [list [circuit fidmux {*}$fidmux] [circuit kit {*}$kit] [circuit study {*}$figures]]
    foreach phase $compare::phases {
        foreach phases $circuits {
            lappend lines [lsearch -inline $phases "phase $phase *"]
        }
    }
    lappend lines "phases 18" "glitch $number held $held"
    return [join $lines \n]
}

# a log with a point for each argument, numbered from 1
proc log {args} {
    set points {}
    foreach figures $args {
        lappend points [point [expr {[llength $points] + 1}] {*}$figures]
    }
    return "[join $points \n]\npoints [llength $points]\n"
}

# the within column and the chosen point
proc choose {typical slow} {
    lassign [energy::table [energy::points [log {*}$typical]] [energy::points [log {*}$slow]] $::limits] lines chosen
    set within [lmap line [lrange $lines 1 end] {
        if {![string is integer [lindex [split $line ,] 0]]} continue
        lindex [split $line ,] end
    }]
    return [list $within $chosen]
}

proc post {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root studies energy energy.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc write {name text} {
    set path [file join $::root build tests energy $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

file delete -force [file join $root build tests energy]
file mkdir [file join $root build tests energy]

test choice-1 {the point of lower energy at tt is chosen, in either order, whatever ss reads} -body {
    list [choose {{8 100 100 2} {9 100 100 2}} {{9 100 100 2} {8 100 100 2}}] \
        [choose {{9 100 100 2} {8 100 100 2}} {{8 100 100 2} {9 100 100 2}}]
} -result {{{1 1} 1} {{1 1} 2}}

test choice-2 {the table gives each point its sizes, figures and ratios over the kit} -body {
    lindex [energy::table [energy::points [log {8 120 110 2.5}]] [energy::points [log {9 125 130 3}]] $limits] 0
} -result [list \
    point,inverter_n,inverter_p,select_n,select_p,energy_fj,slowest_ps,energy_ratio,select_ratio,data_ratio,select_ratio_ss,data_ratio_ss,held_pct,held_pct_ss,within \
    1,0.42,0.42,0.42,0.74,8,120,0.8,1.2,1.1,1.25,1.3,2.5,3,1 \
    fidmux,,,,,8,120,,,,,,,, \
    kit,,,,,10,100,,,,,,,,]

test limits-1 {a select delay of exactly 1.3 times the kit's is within at tt, 1.31 is not} -body {
    lmap delay {130 131} {choose [list [list 8 $delay 100 2] {9 100 100 2}] {{8 100 100 2} {9 100 100 2}}}
} -result {{{1 1} 1} {{0 1} 2}}

test limits-2 {a data delay of exactly 1.3 times the kit's is within at tt, 1.31 is not} -body {
    lmap delay {130 131} {choose [list [list 8 100 $delay 2] {9 100 100 2}] {{8 100 100 2} {9 100 100 2}}}
} -result {{{1 1} 1} {{0 1} 2}}

test limits-3 {a select delay of exactly 1.3 times the kit's is within at ss, 1.31 is not} -body {
    lmap delay {130 131} {choose {{8 100 100 2} {9 100 100 2}} [list [list 8 $delay 100 2] {9 100 100 2}]}
} -result {{{1 1} 1} {{0 1} 2}}

test limits-4 {a data delay of exactly 1.3 times the kit's is within at ss, 1.31 is not} -body {
    lmap delay {130 131} {choose {{8 100 100 2} {9 100 100 2}} [list [list 8 100 $delay 2] {9 100 100 2}]}
} -result {{{1 1} 1} {{0 1} 2}}

test limits-5 {a held offset of 5.0 % is within at tt, 5.01 % is not} -body {
    lmap held {5.0 5.01} {choose [list [list 8 100 100 $held] {9 100 100 2}] {{8 100 100 2} {9 100 100 2}}}
} -result {{{1 1} 1} {{0 1} 2}}

test limits-6 {a held offset of 5.0 % is within at ss, 5.01 % is not} -body {
    lmap held {5.0 5.01} {choose {{8 100 100 2} {9 100 100 2}} [list [list 8 100 100 $held] {9 100 100 2}]}
} -result {{{1 1} 1} {{0 1} 2}}

test limits-7 {the ratios are taken over the kit's figures of the same corner} -body {
    choose {{8 130 130 2 {10 100 100}}} {{8 260 260 2 {10 200 200}}}
} -result {1 1}

test limits-8 {a study without a point within every row fails} -body {
    choose {{8 131 100 2} {9 100 100 6}} {{8 100 100 2} {9 100 100 2}}
} -returnCodes error -result {no point holds the delay and held rows}

test check-1 {the point at the cell's widths passes with its copy 0.4 % off the cell, above or below} -body {
    lmap off {{0.004 0.004 0.004} {-0.004 -0.004 -0.004}} {
        energy::check [energy::points [log {9 100 100 2 {10 100 100} {0.42 0.42 0.5 0.84}} [list 8 120 110 2 {10 100 100} $cell $off]]] \
            [energy::widths "set inverter_n 0.42\nset inverter_p 0.42\nset select_n 0.42\nset select_p 0.74\n"]
    }
} -result {2 2}

test check-2 {a copy 0.6 % off the cell on any figure fails} -body {
    lmap off {{0.006 0 0} {0 0.006 0} {0 0 0.006} {-0.006 0 0}} {
        catch {energy::check [energy::points [log [list 8 120 110 2 {10 100 100} $::cell $off]]] \
            {inverter_n 0.42 inverter_p 0.42 select_n 0.42 select_p 0.74}} message
        lrange $message 0 8
    }
} -result [list {point 1 has the cell's widths but reads energy_s} {point 1 has the cell's widths but reads delay_s} \
    {point 1 has the cell's widths but reads delay_a} {point 1 has the cell's widths but reads energy_s}]

test check-3 {a study without a point at the cell's widths fails} -body {
    energy::check [energy::points [log {8 100 100 2 {10 100 100} {0.42 0.42 0.5 0.84}}]] \
        {inverter_n 0.42 inverter_p 0.42 select_n 0.42 select_p 0.74}
} -returnCodes error -result {no point has the cell's widths inverter_n 0.42 inverter_p 0.42 select_n 0.42 select_p 0.74}

test limit-1 {the rows are read from the project's limits} -body {
    set limits
} -result {select_delay 1.3 data_delay 1.3 glitch_held 5}

test limit-2 {a row missing from the limits fails} -body {
    energy::limit [post::read [file join $root signoff fidmux.limits.toml]] select_width
} -returnCodes error -result {the limits have no row select_width}

test limit-3 {a row with a min and no max fails} -body {
    energy::limit "\[\[spec\]\]\nname = \"glitch_seen\"\nmin = 50\n\n\[\[spec\]\]\nname = \"glitch\"\nmax = 10\n" glitch_seen
} -returnCodes error -result {row glitch_seen has no max}

test widths-1 {the widths are read from the cell's layout script} -body {
    energy::widths [post::read [file join $root tech mux.tcl]]
} -result {inverter_n 0.42 inverter_p 0.42 select_n 0.42 select_p 0.74}

test widths-2 {a layout that sets no select_p fails} -body {
    energy::widths "set inverter_n 0.42\nset inverter_p 0.42\nset select_n 0.42\nset p_select 2.355\n"
} -returnCodes error -result {the cell's layout sets no select_p}

test input-1 {a missing log fails} -body {
    post [file join $root signoff fidmux.limits.toml] [file join $root tech mux.tcl] \
        [write tt.log [log {8 100 100 2}]] [file join $root build tests energy none.log]
} -result [list 1 "energy: no log [file join $root build tests energy none.log]"]

test input-15 {a missing limits file is named as such} -body {
    post [file join $root build tests energy none.toml] [file join $root tech mux.tcl] \
        [write tt.log [log {8 100 100 2}]] [write ss.log [log {8 100 100 2}]]
} -result [list 1 "energy: no limits file [file join $root build tests energy none.toml]"]

test input-16 {a missing cell layout script is named as such} -body {
    post [file join $root signoff fidmux.limits.toml] [file join $root build tests energy none.tcl] \
        [write tt.log [log {8 100 100 2}]] [write ss.log [log {8 100 100 2}]]
} -result [list 1 "energy: no cell layout script [file join $root build tests energy none.tcl]"]

test input-2 {a log that the deck did not finish fails} -body {
    energy::points [string map {"points 2\n" ""} [log {8 100 100 2} {9 100 100 2}]]
} -returnCodes error -result {the log has no line "points N": the deck did not finish}

test input-3 {a point missing from the log fails} -body {
    energy::points [string map {"points 2" "points 3"} [log {8 100 100 2} {9 100 100 2}]]
} -returnCodes error -result {the deck ran 3 points but the log has 2}

test input-4 {a point without its glitch line fails} -body {
    energy::points [string map {"glitch 1 held 2\n" ""} [log {8 100 100 2} {9 100 100 2}]]
} -returnCodes error -result {point 1 has no glitch line}

test input-5 {a glitch line of another point fails} -body {
    energy::points [string map {"glitch 1 held" "glitch 2 held"} [log {8 100 100 2} {9 100 100 2}]]
} -returnCodes error -result {garbled line "glitch 2 held 2"}

test input-6 {a glitch measure that finds no point fails the run} -body {
    energy::points [string map {"glitch 2 held 2" "glitch 2: a measure found no point"} [log {8 100 100 2} {9 100 100 2}]]
} -returnCodes error -result {ngspice: glitch 2: a measure found no point}

test input-7 {a garbled number or a missing size on a point line fails} -body {
    lmap {from to} {"select_n 0.42" "select_n 0..42" " select_p 0.74" ""} {
        catch {energy::points [string map [list $from $to] [log {8 100 100 2}]]} message
        set message
    }
} -result {{garbled line "point 1 inverter_n 0.42 inverter_p 0.42 select_n 0..42 select_p 0.74"} {garbled line "point 1 inverter_n 0.42 inverter_p 0.42 select_n 0.42"}}

test input-8 {a point measured twice fails} -body {
    energy::points [string map {"point 2 " "point 1 "} [log {8 100 100 2} {9 100 100 2}]]
} -returnCodes error -result {garbled line "point 1 inverter_n 0.42 inverter_p 0.42 select_n 0.42 select_p 0.74"}

test input-9 {a point without one of its phase lines fails} -body {
    energy::points [regsub -line {^phase data1 circuit kit .*\n} [log {8 100 100 2}] {}]
} -returnCodes error -result {point 1: the deck measured 18 phases but the log has 17}

test input-12 {a second glitch line of a point fails instead of replacing the first} -body {
    energy::points [string map {"glitch 1 held 2\n" "glitch 1 held 2\nglitch 1 held 1\n"} [log {8 100 100 2}]]
} -returnCodes error -result {point 1 has two glitch lines}

test input-13 {a stray quote on a point line reads as a garbled line} -body {
    energy::points [string map {"select_p 0.74" "select_p \"0.74"} [log {8 100 100 2}]]
} -returnCodes error -result {garbled line "point 1 inverter_n 0.42 inverter_p 0.42 select_n 0.42 select_p "0.74"}

test input-14 {a log of no points fails} -body {
    energy::points "points 0\n"
} -returnCodes error -result {the log has no points}

test input-10 {corners that ran other points fail} -body {
    energy::table [energy::points [log {8 100 100 2} {9 100 100 2}]] [energy::points [log {8 100 100 2}]] $limits
} -returnCodes error -result {the two corners ran other points}

test input-11 {corners that ran a point at other sizes fail} -body {
    energy::table [energy::points [log {8 100 100 2} {9 100 100 2}]] \
        [energy::points [log {8 100 100 2} {9 100 100 2 {10 100 100} {0.42 0.55 0.42 0.74}}]] $limits
} -returnCodes error -result {point 2 has other sizes at the two corners}

test script-1 {the script prints where the table came from, the table and its chosen point} -body {
    set typical [write tt.log [log {9 100 100 2} {8 110 120 3 {10 100 100} {0.42 0.42 0.5 0.84}}]]
    set slow [write ss.log [log {9 100 100 2} {8 120 125 3.5 {10 100 100} {0.42 0.42 0.5 0.84}}]]
    lassign [post [file join $root signoff fidmux.limits.toml] [file join $root tech mux.tcl] $typical $slow] status output
    set lines [split $output \n]
    list $status [lrange $lines 0 2] [lindex $lines 4]
} -result [list 0 [list \
    "# generated by studies/energy/energy.tcl from [file join $root build tests energy tt.log] and [file join $root build tests energy ss.log]" \
    "# the cell's widths are point 1; the chosen point is 2" \
    point,inverter_n,inverter_p,select_n,select_p,energy_fj,slowest_ps,energy_ratio,select_ratio,data_ratio,select_ratio_ss,data_ratio_ss,held_pct,held_pct_ss,within] \
    2,0.42,0.42,0.5,0.84,8,120,0.8,1.1,1.2,1.2,1.25,3,3.5,1]

test script-2 {a script run without its four paths fails} -body {
    post [file join $root signoff fidmux.limits.toml]
} -result {1 {energy: usage: tclsh studies/energy/energy.tcl LIMITS CELL_TCL TT_LOG SS_LOG}}

test deck-1 {the study's slowest-edge lanes use the glitch bench's slow S ramp of mux2i_1} -body {
    source [file join $root benches glitch.tcl]
    if {![regexp {\nforeach slow 0 ([0-9. ]+)\n} [post::read [file join $root benches glitch.sp] file] -> slews]} {
        error "benches/glitch.sp has no slow ramps"
    }
    if {![regexp {let ramp = ([0-9.]+)n / 0\.6} [post::read [file join $root studies energy energy.sp] file] -> ramp]} {
        error "studies/energy/energy.sp has no slow ramp"
    }
    list [expr {[lsearch -exact -real $slews $ramp] >= 0}] [expr {$ramp == [glitch::limit mux2i_1]}]
} -result {1 1}

cleanupTests
