package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases compare]
source [file join $root benches compare.tcl]

# run the measure deck once, beside the bench's own sources, run fragment and measures
proc measured {} {
    if {[info exists ::measured]} {
        return $::measured
    }
    set folder [file join $::root build tests compare]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases measure.sp] [file join $::root benches compare.drive] \
        [file join $::root benches compare.run] [file join $::root benches compare.meas] $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b measure.sp 2>@1} output]
    cd $here
    set ::output $output
    set ::measured [compare::phases $output]
    return $::measured
}

proc figure {circuit phase field} {
    return [dict get [measured] $circuit $phase $field]
}

proc near {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# output of an RC of time constant tau, as a share of VDD, driven by a linear ramp of 100 ps
proc level {time tau} {
    set ramp 100.0
    if {$time < $ramp} {
        return [expr {($time - $tau * (1 - exp(-$time / $tau))) / $ramp}]
    }
    return [expr {1 - ($tau / $ramp) * (exp($ramp / $tau) - 1) * exp(-$time / $tau)}]
}

# from the middle of the ramp to the output's 50 % point, in ps
proc delay {tau} {
    set low 0.0
    set high [expr {100.0 + 10 * $tau}]
    for {set i 0} {$i < 60} {incr i} {
        set time [expr {($low + $high) / 2}]
        if {[level $time $tau] < 0.5} {
            set low $time
        } else {
            set high $time
        }
    }
    return [expr {$time - 50.0}]
}

# exit code and output of the post script on a log
proc post {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root benches compare.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc figures {path} {
    lassign [post $path] status output
    if {$status} {
        error $output
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# 10 fF at 1.8 V, in fC and fJ
set charge [expr {10.0 * 1.8}]
set energy [expr {10.0 * 1.8 ** 2}]

# output edge of each arc, rising fast and falling slow
set arcs {
    follower {diff01 {rise fast fall slow} diff10 {rise slow fall fast} data0 {rise fast fall slow} data1 {rise fast fall slow}}
    inverter {diff01 {rise slow fall fast} diff10 {rise fast fall slow} data0 {rise slow fall fast} data1 {rise slow fall fast}}
}

test measure-1 {a bare 10 fF reads C V^2 / 2 a transition and C V of charge, on S and on A0} -body {
    set found {}
    foreach phase {same0 data1} {
        lappend found [near [figure cap $phase transition] [expr {$energy / 2}] 0.02]
        lappend found [near [figure cap $phase charge] $charge 0.02]
    }
    set found
} -result {1 1 1 1}

test measure-2 {10 fF switched from VPWR on every edge reads C V^2 a cycle and draws nothing from the input} -body {
    lmap phase $compare::phases {
        list [near [figure switched $phase energy] $energy 0.02] \
            [expr {abs([figure switched $phase charge]) < 0.01 * $charge}]
    }
} -result [lrepeat 6 {1 1}]

test measure-3 {an input that draws C V only while it falls reads no charge} -body {
    lmap phase $compare::phases {
        expr {abs([figure falling $phase charge]) < 0.01 * $charge}
    }
} -result {1 1 1 1 1 1}

test measure-4 {each edge of the input is timed to its own output edge, 100 ps rising and 200 ps falling} -body {
    set fast [delay 100.0]
    set slow [delay 200.0]
    list [near [figure cap diff01 rise] $fast 0.02] [near [figure cap diff01 fall] $slow 0.02] \
        [near [figure cap diff10 rise] $slow 0.02] [near [figure cap diff10 fall] $fast 0.02] \
        [near [figure cap data0 rise] $fast 0.02] [near [figure cap data0 fall] $slow 0.02]
} -result {1 1 1 1 1 1}

test measure-6 {every arc of a following and of an inverting mux ends on its own output edge} -body {
    set fast [delay 100.0]
    set slow [delay 200.0]
    set found {}
    foreach circuit {follower inverter} {
        foreach phase {diff01 diff10 data0 data1} {
            foreach edge {rise fall} {
                lappend found [near [figure $circuit $phase $edge] [set [dict get $::arcs $circuit $phase $edge]] 0.02]
            }
        }
    }
    set found
} -result [lrepeat 16 1]

test measure-5 {the same input does draw C V while it falls, outside the counted window} -body {
    measured
    if {![regexp -line {^falling edge charge (\S+)$} $::output -> fell]} {
        error "ngspice printed no falling edge charge"
    }
    near $fell $charge 0.02
} -result 1

test slowest-1 {the slower of two delays is picked in either order} -body {
    list [compare::slowest 100 200] [compare::slowest 200 100] [compare::slowest 75 120 90 100]
} -result {200 200 120}

test figures-1 {the slowest arc sets delay_s and delay_a, a rise in the first phase or a fall in the second} -body {
    set rise [figures $cases/slowest_rise.log]
    set fall [figures $cases/slowest_fall.log]
    list [dict get $rise fidmux_delay_s_ps] [dict get $rise fidmux_delay_a_ps] \
        [dict get $fall fidmux_delay_s_ps] [dict get $fall fidmux_delay_a_ps] [expr {$rise eq $fall}]
} -result {120 72 120 72 1}

test figures-14 {the slowest arc of mux2_1 sets its delays in either order} -body {
    set rise [figures $cases/slowest_rise.log]
    set fall [figures $cases/slowest_fall.log]
    list [dict get $rise mux2_delay_s_ps] [dict get $rise mux2_delay_a_ps] \
        [dict get $fall mux2_delay_s_ps] [dict get $fall mux2_delay_a_ps]
} -result {255 180 255 180}

test figures-2 {fidmux at half the kit's energy gives an energy ratio of 0.5} -body {
    set found [figures $cases/ratios.log]
    list [dict get $found energy_s_ratio] [dict get $found aoi_energy_s_ratio]
} -result [list 0.5 [format %.4g [expr {(12.6 + 13.6) / (9.6 + 10.6)}]]]

test figures-3 {fidmux slower than the kit gives delay ratios above 1} -body {
    set found [figures $cases/ratios.log]
    lmap name {delay_s_ratio delay_a_ratio aoi_delay_s_ratio aoi_delay_a_ratio} {
        dict get $found $name
    }
} -result [list [expr {120.0 / 80}] [expr {72.0 / 48}] [expr {100.0 / 80}] [expr {60.0 / 48}]]

test figures-15 {mux2_1 is held to the kit's mux2_1, at a quarter of its select energy and 1.25 of its delays} -body {
    set found [figures $cases/ratios.log]
    lmap name {mux2_energy_s_fj kit_mux2_energy_s_fj mux2_energy_s_ratio mux2_delay_s_ratio mux2_delay_a_ratio} {
        dict get $found $name
    }
} -result {4.25 17 0.25 1.25 1.25}

test figures-4 {a measure that finds no point fails the run instead of printing a figure} -body {
    post $cases/no_point.log
} -result {1 {compare: ngspice: phase diff10 circuit kit: a measure found no point}}

test figures-5 {a garbled number fails} -body {
    post $cases/garbled.log
} -result {1 {compare: garbled line "phase same1 circuit aoi energy 20 charge 4 transition 13..6"}}

test figures-6 {a switching phase without its rise and fall fails} -body {
    post $cases/no_arcs.log
} -result {1 {compare: garbled line "phase diff01 circuit kit energy 30 charge 5 transition 19.5"}}

test figures-7 {a log that the deck did not finish fails} -body {
    post $cases/unfinished.log
} -result {1 {compare: the log has no line "phases N": the deck did not finish}}

test figures-8 {a line missing from the log fails} -body {
    post $cases/lost_line.log
} -result {1 {compare: the deck measured 30 phases but the log has 29}}

test figures-9 {a circuit without one of its phases fails} -body {
    post $cases/lost_phase.log
} -result {1 {compare: the log has no phase data1 of aoi}}

test figures-10 {a log without the kit, the reference of every ratio, fails} -body {
    post $cases/no_kit.log
} -result {1 {compare: the log has no circuit kit}}

test figures-16 {a log of the deck without mux2_1 fails} -body {
    post $cases/no_mux2.log
} -result {1 {compare: the log has no circuit mux2}}

test figures-17 {a log without the kit's mux2_1, the reference of the mux2 ratios, fails} -body {
    post $cases/no_kit_mux2.log
} -result {1 {compare: the log has no circuit kit_mux2}}

test figures-11 {a phase measured twice fails} -body {
    post $cases/twice.log
} -result {1 {compare: phase data0 of fidmux is in the log twice}}

test figures-13 {a deck whose output never switches prints no figures, and the post script fails on it} -body {
    set folder [file join $::root build tests compare_dead]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases dead.sp] [file join $::root benches compare.drive] \
        [file join $::root benches compare.run] [file join $::root benches compare.meas] $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b dead.sp > run.log 2>@1}
    cd $here
    lindex [post [file join $folder run.log]] 1
} -result {compare: ngspice: phase diff01 circuit dead: a measure found no point}

test figures-12 {a missing log fails} -body {
    post $cases/none.log
} -result [list 1 "compare: no log $cases/none.log"]

test table-1 {the table gives a line for each circuit and phase, with arcs in the switching phases only} -body {
    lassign [post table $cases/ratios.log] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [lsearch -inline $lines kit,same0,*] [lsearch -inline $lines kit,diff10,*] \
        [lsearch -inline $lines kit_mux2,diff01,*]
} -result {0 31 circuit,phase,energy,charge,transition,rise,fall kit,same0,12.000,4.000,9.600,, kit,diff10,28.000,5.000,18.500,80.000,50.000 kit_mux2,diff01,39.000,5.000,24.000,150.000,204.000}

test table-2 {the table of a log without mux2_1 fails} -body {
    post table $cases/no_mux2.log
} -result {1 {compare: the log has no circuit mux2}}

cleanupTests
