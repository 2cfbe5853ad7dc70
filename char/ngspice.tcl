namespace eval char {
    variable start 5e-11

    # An output that is enabled floats at its high-impedance level, is pulled to the other
    # rail from 0.2 to 1.8 ns and is let go before the edge at 2 ns. Its inner stack nodes
    # then hold what they took in that time, not their DC level, as in sign-off's runs.
    variable history {2e-10 1.8e-9 1.9e-9 2e-9}

    # A flip-flop is loaded before its edge at 2 ns. The clock stores the state at 0.1 ns
    # and takes its own level at 0.8 ns, and the other inputs take theirs at 1.2 ns.
    variable loading {store 1e-10 clock 8e-10 data 1.2e-9 ramp 2e-11}

    # window after the input ramp: extra + growth * load, tripled on each retry
    variable extra {arc 3e-10 disable 5e-10 edge 1.5e-9 output 1e-9}
    variable growth 2e4
    variable tries 5

    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable leaking "gmin=1e-15 abstol=1e-15 vntol=1e-7 itl1=1000"
    variable init {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
}

proc char::node {port} {
    return [regsub -all {\W} [string tolower $port] _]
}

proc char::seconds {nanoseconds} {
    return [format %.6g [expr {$nanoseconds * 1e-9}]]
}

proc char::farads {picofarads} {
    return [format %.6g [expr {$picofarads * 1e-12}]]
}

# the ports and the lines of a subcircuit, joined over continuation lines
proc char::subcircuit {path subcircuit} {
    set text [regsub -all {\n\+} [char::read $path] " "]
    set ports {}
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $subcircuit]} {
            set inside 1
            set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        } elseif {$inside && $first eq ".ends"} {
            return [list $ports $lines]
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "$path holds no .subckt $subcircuit"
}

proc char::ports {path subcircuit} {
    return [lindex [char::subcircuit $path $subcircuit] 0]
}

proc char::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc char::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# write through a temporary name, so that a reader never sees half a file
proc char::publish {path text} {
    set draft $path.[pid].tmp
    if {[catch {char::write $draft $text; file rename -force $draft $path} problem]} {
        file delete $draft
        error $problem
    }
}

proc char::supply_sources {cell vdd} {
    variable supplies
    set found {}
    foreach port [dict get $cell supplies] {
        dict set found $port [expr {[dict get $supplies $port] ? $vdd : 0}]
    }
    return $found
}

proc char::testbench {name cell corner netlist ports title} {
    variable options
    set models [char::models $corner]
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]

    set expected [concat [dict get $cell inputs] [dict get $cell supplies] [dict get $cell outputs]]
    set upper [lmap port $ports {string toupper $port}]
    if {[lsort $upper] ne [lsort [lmap port $expected {string toupper $port}]]} {
        error "$netlist has ports \"$ports\", and fidmux__$name needs \"$expected\""
    }

    set lines [list "* $title" \
        {*}$models \
        ".option seed=1" \
        ".temp [dict get $conditions temp]" \
        ".param vdd=$vdd" \
        ".include \"[file normalize $netlist]\"" \
        ".option noinit $options"]
    dict for {port volts} [char::supply_sources $cell $vdd] {
        set node [char::node $port]
        lappend lines "v$node $node 0 $volts"
    }
    foreach pin [dict get $cell inputs] {
        set node [char::node $pin]
        lappend lines "v$node $node 0 pwl(0 0 1 0)"
    }
    foreach pin [dict get $cell outputs] {
        set node [char::node $pin]
        lappend lines "vsense_$node $node ${node}load 0" \
            "cload_$node ${node}load 0 1f" \
            "bpull_$node ${node}load 0 i=v(pullg_$node)*(v(${node}load)-v(pullv_$node))" \
            "vpullg_$node pullg_$node 0 pwl(0 0 1 0)" \
            "vpullv_$node pullv_$node 0 pwl(0 0 1 0)"
    }
    lappend lines "xdut [join [lmap port $ports {char::node $port}]] fidmux__$name"
    return $lines
}

proc char::Level {pin level vdd} {
    set volts [expr {$level ? $vdd : 0}]
    return "alter @v[char::node $pin]\[pwl\] = \[ 0 $volts 1 $volts \]"
}

# pwl points of each input that leave a flip-flop in the state of levels before 2 ns
proc char::Loading {cell levels vdd} {
    variable loading
    set clock [char::clock $cell]
    set state [dict get $cell ff state]
    set ramp [dict get $loading ramp]
    set found {}
    foreach pin [dict get $cell inputs] {
        set level [dict get $levels $pin]
        if {$pin eq [dict get $clock pin]} {
            set active [dict get $clock active]
            set steps [list 0 [expr {1 - $active}] [dict get $loading store] $active [dict get $loading clock] $level]
        } elseif {$pin eq [char::data $cell]} {
            set steps [list 0 [dict get $levels $state] [dict get $loading data] $level]
        } else {
            set steps [list 0 $level]
        }
        set points {}
        set was {}
        foreach {time value} $steps {
            set volts [expr {$value ? $vdd : 0}]
            if {$was ne "" && $time > 0} {
                lappend points [format %.6g $time] $was
                set time [expr {$time + $ramp}]
            }
            lappend points [format %.6g $time] $volts
            set was $volts
        }
        dict set found $pin $points
    }
    return $found
}

proc char::Pull {output conductance {level 0}} {
    set node [char::node $output]
    return [list "alter @vpullg_$node\[pwl\] = \[ 0 $conductance 1 $conductance \]" \
        "alter @vpullv_$node\[pwl\] = \[ 0 $level 1 $level \]"]
}

# the powered supplies, whose charge gives the energy
proc char::Powered {cell vdd} {
    set found {}
    dict for {port volts} [char::supply_sources $cell $vdd] {
        if {$volts != 0} {
            lappend found $port
        }
    }
    return $found
}

proc char::control {cell corner cases tries} {
    variable start
    variable leaking
    variable history
    variable extra
    variable growth
    set vdd [dict get [char::corner $corner] vdd]
    set lines [list .control]
    set leakage {}
    foreach case $cases {
        set kind [dict get $case kind]
        # a flip-flop's leakage has a session of its own
        if {$kind eq "leakage"} {
            if {![dict size [dict get $cell ff]]} {
                lappend leakage $case
            }
            continue
        }
        set id [dict get $case id]
        lassign $history on off from edge
        set waves {}
        set pulled [expr {$kind eq "arc" && [dict get $case pull] ne ""}]
        if {[dict size [dict get $cell ff]]} {
            set waves [char::Loading $cell [dict get $case levels] $vdd]
        }
        if {$pulled || [dict size $waves]} {
            lappend lines "* case $id: [char::describe $case]" "let t0 = $edge" "let tfrom = $from"
        } else {
            lappend lines "* case $id: [char::describe $case]" "let t0 = $start" "let tfrom = 0"
        }
        dict for {pin level} [dict get $case levels] {
            if {[dict exists $case pin] && $pin eq [dict get $case pin]} {
                continue
            }
            if {[dict exists $waves $pin]} {
                lappend lines "alter @v[char::node $pin]\[pwl\] = \[ [dict get $waves $pin] \]"
            } elseif {$pin in [dict get $cell inputs]} {
                lappend lines [char::Level $pin $level $vdd]
            }
        }
        foreach output [dict get $cell outputs] {
            lappend lines {*}[char::Pull $output 0]
        }
        if {$pulled} {
            set node [char::node [dict get $case output]]
            set level [expr {[dict get $case pull] ? $vdd : 0}]
            set rising [expr {$on + 1e-11}]
            set falling [expr {$off + 1e-11}]
            lappend lines "alter @vpullg_$node\[pwl\] = \[ 0 0 $on 0 $rising 1e-3 $off 1e-3 $falling 0 \]" \
                "alter @vpullv_$node\[pwl\] = \[ 0 $level 1 $level \]"
        }
        if {$kind eq "disable"} {
            lappend lines {*}[char::Pull [dict get $case output] 1 [expr {$vdd / 2.0}]]
        }
        if {$kind eq "output"} {
            set ramped "vpullv_[char::node [dict get $case output]]"
            lappend lines "alter @vpullg_[char::node [dict get $case output]]\[pwl\] = \[ 0 1 1 1 \]"
        } else {
            set ramped "v[char::node [dict get $case pin]]"
        }
        lassign [expr {[dict get $case edge] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
        set lead "0 $from"
        if {[dict exists $case pin] && [dict exists $waves [dict get $case pin]]} {
            set lead [dict get $waves [dict get $case pin]]
        }
        set loads [lmap output [dict get $cell outputs] {
            string cat "alter cload_[char::node $output] = \$load"
        }]
        set sweep [string map [list \
            @GROWTH@ $growth \
            @SLEWS@ [lmap slew [dict get $case slews] {char::seconds $slew}] \
            @LOADS@ [lmap load [dict get $case loads] {char::farads $load}] \
            @EDGE@ "alter @$ramped\[pwl\] = \[ $lead \$&t0 $from \$&t1 $to \]" \
            @OUTPUTS@ [join $loads "\n"] \
            @EXTRA@ [dict get $extra $kind] \
            @SETTLED@ [join [char::Settled $case $vdd] "\n"] \
            @TRIES@ $tries \
            @MEASURES@ [join [char::Measures $cell $case $vdd] "\n"] \
            @ID@ $id] [char::Sweep]]
        lappend lines {*}[split $sweep \n]
    }
    if {[llength $leakage]} {
        # the default gmin of 1e-12 S carries more than a stack of hvt devices leaks
        lappend lines "* leakage" "option $leaking"
        foreach output [dict get $cell outputs] {
            lappend lines {*}[char::Pull $output 0]
        }
        foreach case $leakage {
            dict for {pin level} [dict get $case levels] {
                lappend lines [char::Level $pin $level $vdd]
            }
            set fields {}
            set at 0
            lappend lines op
            foreach port [char::Powered $cell $vdd] {
                lappend lines "let i[incr at] = i(v[char::node $port])"
                lappend fields "\$&i$at"
            }
            lappend lines "echo \"rec [dict get $case id] 0 0 [join $fields]\"" "destroy all"
        }
    }
    lappend lines quit .endc
    return $lines
}

# The window is tripled until the output has settled, and the growth with load is kept
# for the heavier loads that follow. A run still short after the last try is reported.
proc char::Sweep {} {
    return [string trim {
let growth = @GROWTH@
foreach slew @SLEWS@
foreach load @LOADS@
let ramp = $slew / 0.6
let t1 = t0 + ramp
let tin = t0 + ramp / 2
@EDGE@
@OUTPUTS@
let extra = @EXTRA@ + growth * $load
let tend = t1 + extra
let tries = 0
let done = 0
while done = 0
tran 1e-12 $&tend 0 1e-11
@SETTLED@
if settled
let done = 1
else
let tries = tries + 1
if tries >= @TRIES@
let done = 2
else
destroy all
let growth = growth * 3
let extra = extra * 3
let tend = t1 + extra
end
end
end
if done = 1
@MEASURES@
else
echo "unsettled @ID@ $slew $load $&tend"
end
destroy all
end
end
}]
}

proc char::Settled {case vdd} {
    set last {[length(time) - 1]}
    set lines [list "let settled = 1"]
    switch [dict get $case kind] {
        arc {
            set node [char::node [dict get $case output]]
            if {[dict get $case to] eq "rise"} {
                lappend lines "let settled = v($node)$last gt [format %g [expr {0.95 * $vdd}]]"
            } else {
                lappend lines "let settled = v($node)$last lt [format %g [expr {0.05 * $vdd}]]"
            }
        }
        disable {
            set node [char::node [dict get $case output]]
            lappend lines "let settled = abs(i(vsense_$node)$last) lt 0.05 * abs(i(vsense_$node)\[0\])"
        }
        edge {
            dict for {output level} [dict get $case settle] {
                set node [char::node $output]
                if {$level eq "1"} {
                    lappend lines "let settled = settled * (v($node)$last gt [format %g [expr {0.98 * $vdd}]])"
                } elseif {$level eq "0"} {
                    lappend lines "let settled = settled * (v($node)$last lt [format %g [expr {0.02 * $vdd}]])"
                }
            }
        }
    }
    return $lines
}

# every record ends with the start and end of the window that its charges cover
proc char::Measures {cell case vdd} {
    set id [dict get $case id]
    set lines {}
    set fields {}
    set supplies [char::Powered $cell $vdd]
    switch [dict get $case kind] {
        arc {
            set node [char::node [dict get $case output]]
            set edge [dict get $case to]
            lappend fields {$&tin}
            foreach name {low mid high} share {0.2 0.5 0.8} {
                lappend lines "meas tran t$name when v($node)=[format %g [expr {$share * $vdd}]] $edge=1"
                lappend fields "\$&t$name"
            }
        }
        disable {
            set node [char::node [dict get $case output]]
            lappend lines "let ion = i(vsense_$node)\[0\]" \
                "let ioff = 0.1 * ion" \
                "meas tran toff when i(vsense_$node)=\$&ioff cross=LAST" \
                "let iend = i(vsense_$node)\[length(time) - 1\]"
            lappend fields {$&tin} {$&toff} {$&ion} {$&iend}
            set supplies {}
        }
        edge {
            set node [char::node [dict get $case pin]]
            lappend lines "meas tran qpin integ i(v$node) from=\$&tfrom to=\$&tend" \
                "meas tran ipin find i(v$node) at=\$&tfrom"
            lappend fields {$&qpin} {$&ipin}
        }
        output {
            set node [char::node [dict get $case output]]
            lappend lines "meas tran qpin integ i(vsense_$node) from=\$&tfrom to=\$&tend" \
                "meas tran ipin find i(vsense_$node) at=\$&tfrom"
            lappend fields {$&qpin} {$&ipin}
            set supplies {}
        }
    }
    set at 0
    foreach port $supplies {
        set node [char::node $port]
        incr at
        lappend lines "meas tran q$at integ i(v$node) from=\$&tfrom to=\$&tend" \
            "meas tran i$at find i(v$node) at=\$&tfrom"
        lappend fields "\$&q$at" "\$&i$at"
    }
    if {[dict get $case kind] eq "arc"} {
        set node [char::node [dict get $case output]]
        lappend lines "meas tran vstart find v($node) at=\$&tfrom" "let vend = v($node)\[length(time) - 1\]"
        lappend fields {$&vstart} {$&vend}
    }
    lappend fields {$&tfrom} {$&tend}
    lappend lines "echo \"rec $id \$slew \$load [join $fields]\""
    return $lines
}

# lines of a log that make its results worthless
proc char::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
                || [regexp {simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line|^\s*Undefined parameter|Unable to open|No such file or directory|could not find a valid modelname|^Too (few|many) parameters for subcircuit|meas.* failed!} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# the run folder: the deck and the settings that ngspice reads at its start
proc char::Prepare {folder deck} {
    variable init
    file mkdir $folder
    set lines [concat [list "* generated by char/char.tcl"] [lmap line [split [string trim $init] \n] {string trim $line}]]
    char::write [file join $folder .spiceinit] "[join $lines \n]\n"
    char::write [file join $folder deck.sp] "[join $deck \n]\n.end\n"
}

proc char::simulate {folder deck} {
    global env
    char::Prepare $folder $deck
    set log [file join $folder ngspice.log]
    set messages [file join $folder ngspice.err]
    set here [pwd]
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp > ngspice.log 2> ngspice.err} problem]
    cd $here
    if {![file exists $log]} {
        error "ngspice did not run: $problem"
    }
    set text "[char::read $messages]\n[char::read $log]"
    set found [char::errors $text]
    if {[llength $found]} {
        error "ngspice failed: [join [lrange $found 0 2] {; }] (see $log)"
    }
    if {$failed} {
        error "ngspice failed: [lindex [split $problem \n] 0] (see $log)"
    }
    return $text
}

# {id {slew load} fields} from the rec lines; unsettled runs fail here
proc char::records {text cases tries} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "unsettled *" $line]} {
            lassign $line - id slew load tend
            set case [lindex $cases [lsearch -exact [lmap one $cases {dict get $one id}] $id]]
            error "the output had not settled at the end of the simulated window ($tend s after $tries tries) in case $id ([char::describe $case]) at slew $slew s, load $load F"
        }
        if {![string match "rec *" $line]} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "]]
        lassign $words - id slew load
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word] || [string tolower $word] in {nan inf -inf}} {
                error "garbled measure \"$word\" in ngspice's line \"$line\""
            }
        }
        dict set found $id [list $slew $load] [lrange $words 4 end]
    }
    return $found
}
