package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases glitch]
source [file join $root benches glitch.tcl]

# run the measure deck once, with the bench's own measure file beside it
proc measured {} {
    if {[info exists ::measured]} {
        return $::measured
    }
    set folder [file join $::root build tests glitch]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases measure.sp] [file join $::root benches glitch.meas] $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b measure.sp 2>@1} output]
    cd $here
    set ::measured {}
    foreach line [split $output \n] {
        if {[regexp {^node (\S+) found (\S+)(?: excursion (\S+) held (\S+))?$} $line -> node found excursion held]} {
            dict set ::measured $node [list found $found excursion $excursion held $held]
        }
    }
    return $::measured
}

proc figure {node name} {
    set nodes [measured]
    if {![dict exists $nodes $node]} {
        error "ngspice printed nothing for $node"
    }
    return [dict get $nodes $node $name]
}

proc near {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# exit code and output of the post script on a log
proc post {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root benches glitch.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test measure-1 {an undriven node keeps VDD Cc / (Cc + C) after the neighbour's edge} -body {
    set expected [expr {100.0 * 3 / (3 + 10)}]
    list [near [figure float_low held] $expected 0.05] [near [figure float_high held] $expected 0.05]
} -result {1 1}

test measure-2 {a 0.3 V pulse toward the wrong rail reads 0.3 V over VDD, from either rail} -body {
    set expected [expr {100.0 * 0.3 / 1.8}]
    list [near [figure low_up excursion] $expected 0.02] [near [figure high_down excursion] $expected 0.02]
} -result {1 1}

test measure-3 {a 0.3 V pulse toward the right rail reads zero} -body {
    list [expr {abs([figure low_down excursion]) < 1e-6}] [expr {abs([figure high_up excursion]) < 1e-6}]
} -result {1 1}

test measure-4 {a node that never leaves its rail reads zero, held and peak} -body {
    list [figure still found] [expr {abs([figure still excursion]) < 1e-6}] [expr {abs([figure still held]) < 1e-6}]
} -result {1 1 1}

test measure-5 {a neighbour that never switches leaves the measure unfound} -body {
    figure unswitched found
} -result 0

set worst [join {
    {fidmux_pct = 5} {aoi_pct = 60} {kit_pct = 2} {mux2_pct = 2.5} {fidmux_held_pct = 4}
    {fidmux_peak_pct = 20} {mux2_held_pct = 1.2} {mux2_peak_pct = 19} {float_held_pct = 20.5}
    {kit_held_pct = 1.5} {kit_peak_pct = 14} {fidmux_slow_held_pct = 3} {kit_slow_held_pct = 1}
    {mux2_slow_held_pct = 1.2}} \n]

test figures-1 {the figures are the worst lanes, in either order of the lanes} -body {
    list [post $cases/lanes_forward.log] [post $cases/lanes_reverse.log]
} -result [lrepeat 2 [list 0 $worst]]

test limits-1 {mux2i_1 and the kit's mux are judged up to 0.651 ns, mux2_1 up to 1.5 ns} -body {
    list [glitch::limit mux2i_1] [glitch::limit mux2_1]
} -result {0.651 1.5}

# the lanes at 0.652 and 1.501 ns hold the largest values of mux2i_1, the kit's mux and mux2_1
test limits-2 {lanes just past the S limit of each cell leave its figures as they were} -body {
    post $cases/past_limits.log
} -result [list 0 $worst]

test limits-3 {a log without lanes at the S limit of mux2_1 fails} -body {
    post $cases/no_slow_limit.log
} -result {1 {glitch: no lane has S at the 1.5 ns limit of mux2_1}}

test limits-4 {a log without lanes at the S limit of mux2i_1 fails} -body {
    post $cases/no_fidmux_limit.log
} -result {1 {glitch: no lane has S at the 0.651 ns limit of mux2i_1}}

test figures-2 {the a22oi mux is judged from a skew of 0.2 ns, and 0.19 ns is left out} -body {
    dict get [glitch::figures [glitch::lanes [post::read $cases/lanes_forward.log]]] aoi_pct
} -result 60

test figures-3 {a log without a skew of 0.2 ns or more fails} -body {
    post $cases/no_late_skew.log
} -result {1 {glitch: no lane gives aoi among those selected}}

test figures-4 {a measure that finds no point fails the run instead of printing a zero} -body {
    post $cases/no_point.log
} -result {1 {glitch: ngspice: lane skew 0.2 fall 1 data 0: a measure found no point}}

test figures-5 {a garbled number fails} -body {
    lindex [post $cases/garbled.log] 0
} -result 1

test figures-6 {a lane without its last field fails} -body {
    lindex [post $cases/short_lane.log] 0
} -result 1

test figures-7 {a log that the deck did not finish fails} -body {
    post $cases/unfinished.log
} -result {1 {glitch: the log has no line "lanes N": the deck did not finish}}

test figures-8 {a lane missing from the log fails} -body {
    post $cases/lost_lane.log
} -result {1 {glitch: the deck ran 4 lanes but the log has 3}}

test figures-9 {a missing log fails} -body {
    post $cases/none.log
} -result [list 1 "glitch: no log $cases/none.log"]

test figures-10 {a log of the bench without mux2_1 fails} -body {
    post $cases/old_fields.log
} -result [list 1 "glitch: garbled line \"[lindex [split [post::read $cases/old_fields.log] \n] 0]\""]

test table-1 {the table gives the worst of each skew and of each slew and neighbour offset} -body {
    lindex [post table $cases/lanes_reverse.log] 1
} -result [join {
    edge,slew,at,fidmux,aoi,kit,mux2,fidmux_held,aoi_held,kit_held,mux2_held,float_held
    fast,0.06,0.19,2.000,90.000,1.000,1.000,0.500,0.100,0.200,0.300,23.000
    fast,0.06,0.2,5.000,60.000,0.500,2.500,4.000,0.200,1.500,0.600,21.000
    slow,0.651,-0.5,3.000,1.000,2.000,1.500,3.000,0.300,1.000,0.900,22.000
    slow,1.5,-1.25,9.000,1.200,4.000,2.000,8.000,0.400,2.500,1.200,20.500} \n]

# two lanes of one skew, each the worst in some columns, and two slews at the same offset
test table-2 {each row takes the worst lane of its group, in either order of the lanes} -body {
    set lanes [glitch::lanes [post::read $cases/table.log]]
    list [join [glitch::table $lanes] \n] [join [glitch::table [lreverse $lanes]] \n]
} -result [lrepeat 2 [join {
    edge,slew,at,fidmux,aoi,kit,mux2,fidmux_held,aoi_held,kit_held,mux2_held,float_held
    fast,0.06,0.2,5.000,70.000,0.700,2.500,4.500,0.200,1.500,0.800,21.000
    slow,0.651,-0.5,3.000,1.000,2.000,1.500,3.000,0.300,1.000,0.900,22.000
    slow,1.5,-0.5,9.000,1.200,4.000,2.000,8.000,0.400,2.500,1.200,20.500} \n]]

proc deck {} {
    set channel [open [file join $::root benches glitch.sp]]
    set text [read $channel]
    close $channel
    return $text
}

# the bench's slow lanes use the slowest S edges that the Liberty allows
test deck-1 {the slow S edges of the bench are the S limits of mux2i_1 and mux2_1} -body {
    if {![regexp {\nforeach slow 0 ([0-9. ]+)\n} [deck] -> slews] || ![string match {*let ramp = {$slow}n / 0.6*} [deck]]} {
        error "benches/glitch.sp has no slow ramps"
    }
    list [lsort -real $slews] [lsort -real -unique [lmap cell {mux2i_1 mux2_1} {glitch::limit $cell}]]
} -result {{0.651 1.5} {0.651 1.5}}

test deck-2 {the Liberty gives S of mux2i_1 and mux2_1 the limits that the bench judges them by, at every corner} -body {
    set found {}
    foreach path [lsort [glob [file join $root lib fidmux__*.lib]]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach name {mux2i_1 mux2_1} {
            set start [string first "cell (\"fidmux__$name\")" $text]
            if {$start < 0} {
                error "[file tail $path] has no fidmux__$name"
            }
            set cell [string range $text $start end]
            set pin [string range $cell [string first {pin ("S")} $cell] end]
            if {![regexp {max_transition : ([0-9.]+);} $pin -> limit]} {
                error "[file tail $path] gives S of $name no max_transition"
            }
            lappend found [expr {abs($limit - [glitch::limit $name]) < 1e-6}]
        }
    }
    set found
} -result {1 1 1 1}

cleanupTests
