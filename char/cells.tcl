namespace eval char {
    variable kit sky130A

    variable corners {
        tt_025C_1v80 {process tt vdd 1.80 temp 25}
        ss_100C_1v60 {process ss vdd 1.60 temp 100}
        ff_n40C_1v95 {process ff vdd 1.95 temp -40}
    }

    # slews are 20-80% times in ns, loads in pF
    variable slews {0.01 0.023 0.0531 0.1224 0.2823 0.651 1.5}
    variable loads {0.0005 0.0013 0.0035 0.0094 0.0249 0.0662 0.176}

    variable supplies {VGND 0 VNB 0 VPB 1 VPWR 1}
    variable pgtypes {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}

    # S of mux2i_1 stops at 0.651 ns, because a slower select edge lets Y be pushed 5 to 8%
    # of VDD off its rail at ss_100C_1v60. The clock and D of a flip-flop stop at the last
    # slew of its setup, hold and width tables.
    variable cells {
        tap_1 {
            inputs {} outputs {} supplies {VGND VPWR} footprint tap
        }
        inv_1 {
            inputs A outputs Y supplies {VGND VNB VPB VPWR} footprint inv
            function {Y !A}
        }
        einv_1 {
            inputs {A TE} outputs Z supplies {VGND VNB VPB VPWR} footprint einv
            function {Z !A} three_state {Z !TE}
        }
        mux2i_1 {
            inputs {A0 A1 S} outputs Y supplies {VGND VNB VPB VPWR} footprint mux2i
            function {Y !((A0&!S)|(A1&S))}
            max_transition {S 0.651}
        }
        dfp_1 {
            inputs {D CLK} outputs Q supplies {VGND VNB VPB VPWR} footprint dfp
            function {Q IQ}
            ff {state IQ inverse IQ_N clocked_on CLK next_state D storage {m mb s sb}}
            max_transition {D 0.651 CLK 0.651}
        }
        dfn_1 {
            inputs {D CLK_N} outputs Q supplies {VGND VNB VPB VPWR} footprint dfn
            function {Q IQ}
            ff {state IQ inverse IQ_N clocked_on !CLK_N next_state D storage {m mb s sb}}
            max_transition {D 0.651 CLK_N 0.651}
        }
        inv_4 {
            inputs A outputs Y supplies {VGND VNB VPB VPWR} footprint inv
            function {Y !A}
        }
        buf_2 {
            inputs A outputs X supplies {VGND VNB VPB VPWR} footprint buf
            function {X A}
        }
        mux2_1 {
            inputs {A0 A1 S} outputs X supplies {VGND VNB VPB VPWR} footprint mux2
            function {X (A0&!S)|(A1&S)}
        }
    }
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "unknown cell $name (known: [join [dict keys $cells] {, }])"
    }
    set cell [dict merge {function {} three_state {} ff {} max_transition {}} [dict get $cells $name]]
    char::CheckLimits $name $cell
    return $cell
}

# A limit cuts the slews of an input pin short of the grid's longest, so it must be one
# of the grid's own slews, or the tables would end between grid points.
proc char::CheckLimits {name cell} {
    variable slews
    set limits [dict get $cell max_transition]
    if {[catch {dict size $limits}]} {
        error "max_transition of $name is garbled: \"$limits\" is no list of pins and slews"
    }
    dict for {pin limit} $limits {
        if {$pin ni [dict get $cell inputs]} {
            error "max_transition of $name names $pin, which is no input pin of the cell (its inputs: [join [dict get $cell inputs] {, }])"
        }
        if {![string is double -strict $limit]} {
            error "max_transition of $name pin $pin is \"$limit\", which is no number"
        }
        if {[lsearch -exact -real $slews $limit] < 0} {
            error "max_transition $limit ns of $name pin $pin is no slew of the grid ([join $slews {, }] ns)"
        }
    }
}

# the slews of a pin's own tables: those of the grid up to the pin's limit
proc char::pin_slews {cell pin slews} {
    if {![dict exists $cell max_transition $pin]} {
        return $slews
    }
    set limit [dict get $cell max_transition $pin]
    set found [lmap slew $slews {expr {$slew <= $limit ? $slew : [continue]}}]
    if {![llength $found]} {
        error "every slew of the grid ([join $slews {, }] ns) lies past the $limit ns limit of pin $pin"
    }
    return $found
}

# the clock of a flip-flop and the level that it takes at the storing edge
proc char::clock {cell} {
    set ff [dict get $cell ff]
    if {![dict size $ff]} {
        error "the cell has no clock"
    }
    set tree [logic::parse [dict get $ff clocked_on]]
    if {[lindex $tree 0] eq "pin"} {
        return [list pin [lindex $tree 1] edge rise active 1]
    }
    if {[lindex $tree 0] eq "not" && [lindex $tree 1 0] eq "pin"} {
        return [list pin [lindex $tree 1 1] edge fall active 0]
    }
    error "clocked_on \"[dict get $ff clocked_on]\" is neither a pin nor its inverse"
}

# the pin whose level a flip-flop stores
proc char::data {cell} {
    set next [dict get $cell ff next_state]
    set tree [logic::parse $next]
    if {[lindex $tree 0] ne "pin" || [lindex $tree 1] ni [dict get $cell inputs]} {
        error "next_state \"$next\" is no input pin, which the characteriser needs"
    }
    return [lindex $tree 1]
}

# the inputs and, in a flip-flop, the stored state
proc char::variables {cell} {
    set found [dict get $cell inputs]
    if {[dict size [dict get $cell ff]]} {
        lappend found [dict get $cell ff state]
    }
    return $found
}

# the state after an edge of one pin, from the levels before it
proc char::next {cell levels pin edge} {
    set ff [dict get $cell ff]
    if {![dict size $ff]} {
        return $levels
    }
    set state [dict get $ff state]
    set clock [char::clock $cell]
    if {$pin eq [dict get $clock pin] && $edge eq [dict get $clock edge]} {
        return [dict replace $levels $state [logic::evaluate [dict get $ff next_state] $levels]]
    }
    return $levels
}

# The kit is taken from PDK, as open_pdks sets it. The deck reads the corner's section
# of the kit's combined library with its parameters and continuous models, and leaves
# out the legacy discrete models (rf, sram, sonos, vpp capacitors), which no fidmux
# device uses and which took 6 s of every ngspice start to read.
proc char::models {corner} {
    variable kit
    global env
    set given [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : $kit}]
    if {$given ne $kit} {
        error "kit $given is not known to the characteriser, which models $kit only"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the $kit device models cannot be found"
    }
    set path [file join $env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no device models at $path"
    }
    return [char::section $path [dict get [char::corner $corner] process]]
}

# the .param lines and the continuous includes of one section of a library
proc char::section {path process} {
    set folder [file dirname $path]
    set state before
    set lines {}
    set included {}
    foreach line [split [char::read $path] \n] {
        set line [string trim $line]
        if {[regexp {^\.lib\s+(\S+)$} $line -> name] && $name eq $process} {
            if {$state ne "before"} {
                error "$path holds section $process twice"
            }
            set state inside
        } elseif {$state eq "inside" && [regexp {^\.endl\y} $line]} {
            set state after
        } elseif {$state eq "inside" && [regexp {^\.param\s} $line]} {
            lappend lines $line
        } elseif {$state eq "inside" && [regexp {^\.include\s+"?(continuous/[^"\s]+)"?$} $line -> file]} {
            set model [file join $folder $file]
            if {![file readable $model]} {
                error "section $process of $path includes $file, which is not readable"
            }
            lappend lines ".include \"$model\""
            lappend included [file tail $file]
        }
    }
    if {$state eq "before"} {
        error "$path has no section $process"
    }
    if {$state eq "inside"} {
        error "section $process of $path has no .endl"
    }
    foreach needed {models_global.spice models_fet.spice} {
        if {$needed ni $included} {
            error "section $process of $path includes no continuous/$needed"
        }
    }
    return $lines
}

# outputs of the cell at the given input levels: 0, 1 or z
proc char::outputs {cell levels} {
    set found {}
    set ff [dict get $cell ff]
    if {[dict size $ff]} {
        dict set levels [dict get $ff inverse] [expr {![dict get $levels [dict get $ff state]]}]
    }
    foreach output [dict get $cell outputs] {
        if {[dict exists $cell three_state $output]
                && [logic::evaluate [dict get $cell three_state $output] $levels]} {
            dict set found $output z
        } else {
            dict set found $output [logic::evaluate [dict get $cell function $output] $levels]
        }
    }
    return $found
}

# every assignment of levels to the pins, the first pin most significant
proc char::states {pins} {
    set found {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        for {set at 0} {$at < $count} {incr at} {
            dict set levels [lindex $pins $at] [expr {($code >> ($count - 1 - $at)) & 1}]
        }
        lappend found $levels
    }
    return $found
}

proc char::when {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc char::tables {name} {
    set cell [char::cell $name]
    if {[dict size [dict get $cell ff]]} {
        return [list static [dict get [char::clock $cell] pin] setup hold width]
    }
    return [concat static [dict get $cell inputs]]
}

# the grid must lie within the range that the Liberty states as max_transition and max_capacitance
proc char::check_grid {given_slews given_loads} {
    variable slews
    variable loads
    foreach {kind given range unit} [list slew $given_slews $slews ns load $given_loads $loads pF] {
        if {![llength $given]} {
            error "the grid has no $kind"
        }
        set low [lindex $range 0]
        set high [lindex $range end]
        set last {}
        foreach value $given {
            if {![string is double -strict $value]} {
                error "$kind \"$value\" of the grid is no number"
            }
            if {$value < $low || $value > $high} {
                error "$kind $value $unit lies outside the grid, which runs from $low to $high $unit"
            }
            if {$last ne {} && $value <= $last} {
                error "the ${kind}s of the grid do not rise: $given"
            }
            set last $value
        }
    }
}
