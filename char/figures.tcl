namespace eval char {}

# the larger value at each grid point, so that a table serves every side state
proc char::slowest {tables} {
    if {![llength $tables]} {
        error "no table to choose the slowest side state from"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set result [char::Elementwise $result $table max]
    }
    return $result
}

proc char::mean {tables} {
    if {![llength $tables]} {
        error "no table to average"
    }
    set sum [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set sum [char::Elementwise $sum $table +]
    }
    return [char::Scale $sum [expr {1.0 / [llength $tables]}]]
}

proc char::Elementwise {first second operation} {
    if {[llength $first] != [llength $second]} {
        error "tables of different shapes: $first and $second"
    }
    set result {}
    foreach one $first other $second {
        if {[llength $one] != [llength $other]} {
            error "tables of different shapes: $first and $second"
        }
        set row {}
        foreach a $one b $other {
            lappend row [expr {$operation eq "max" ? max($a, $b) : $a + $b}]
        }
        lappend result $row
    }
    return $result
}

proc char::Scale {table factor} {
    return [lmap row $table {lmap value $row {expr {$value * $factor}}}]
}

# delay and slew in ns, energy in pJ, from one arc run
proc char::edge_figures {fields load vdd} {
    if {[llength $fields] < 8 || [llength $fields] % 2} {
        error "an arc run gave [llength $fields] figures"
    }
    lassign $fields input low middle high
    lassign [lrange $fields end-3 end] before after from to
    set energy [char::Drawn $vdd [lrange $fields 4 end-4] [expr {$to - $from}]]
    # the supply that charges the load pays its CV^2 as well
    if {$after > $before} {
        set energy [expr {$energy - $vdd * $load * 1e-12 * ($after - $before)}]
    }
    return [dict create \
        delay [expr {($middle - $input) * 1e9}] \
        slew [expr {abs($high - $low) * 1e9}] \
        energy [expr {$energy * 1e12}]]
}

# energy from the supplies over the window, less what they give standing
proc char::Drawn {vdd pairs window} {
    set energy 0.0
    foreach {charge current} $pairs {
        set energy [expr {$energy - $vdd * ($charge - $current * $window)}]
    }
    return $energy
}

proc char::disable_delay {fields} {
    lassign $fields input off
    return [expr {($off - $input) * 1e9}]
}

# pF, from the charge that the ramped source gave over the swing
proc char::capacitance {fields vdd} {
    lassign $fields charge current
    lassign [lrange $fields end-1 end] from to
    return [expr {abs($charge - $current * ($to - $from)) / $vdd * 1e12}]
}

proc char::Grid {records case slews loads field vdd} {
    set id [dict get $case id]
    set table {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set key [list [char::seconds $slew] [char::farads $load]]
            if {![dict exists $records $id $key]} {
                error "ngspice gave no measure for case $id ([char::describe $case]) at slew $slew ns, load $load pF"
            }
            lappend row [char::Figure $case [dict get $records $id $key] $load $field $vdd]
        }
        lappend table $row
    }
    return $table
}

proc char::Figure {case fields load field vdd} {
    switch [dict get $case kind] {
        arc {return [dict get [char::edge_figures $fields $load $vdd] $field]}
        disable {return [char::disable_delay $fields]}
        edge {
            if {$field eq "capacitance"} {
                return [char::capacitance $fields $vdd]
            }
            lassign [lrange $fields end-1 end] from to
            return [expr {[char::Drawn $vdd [lrange $fields 2 end-2] [expr {$to - $from}]] * 1e12}]
        }
        output {return [char::capacitance $fields $vdd]}
        leakage {
            set watts 0.0
            foreach current $fields {
                set watts [expr {$watts - $vdd * $current}]
            }
            return [expr {$watts * 1e9}]
        }
    }
}

proc char::Column {table} {
    return [lmap row $table {lindex $row 0}]
}

proc char::Format {table} {
    return [lmap row $table {lmap value $row {format %.6g $value}}]
}

proc char::arc_figures {cases records loads vdd} {
    set found {}
    set power {}
    set senses {}
    foreach case $cases {
        set kind [dict get $case kind]
        if {$kind ni {arc disable}} {
            continue
        }
        set type [expr {$kind eq "disable" ? "three_state_disable" : [dict get $case type]}]
        set key [list [dict get $case output] [dict get $case pin] $type]
        set own [dict get $case slews]
        if {$kind eq "disable"} {
            set edge [expr {[dict get $case from] ? "fall" : "rise"}]
            char::Collect found $key cell_$edge [char::Grid $records $case $own [lrange $loads 0 0] delay $vdd]
        } else {
            set edge [dict get $case to]
            char::Collect found $key cell_$edge [char::Grid $records $case $own $loads delay $vdd]
            char::Collect found $key ${edge}_transition [char::Grid $records $case $own $loads slew $vdd]
            char::Collect power [lrange $key 0 1] ${edge}_power [char::Grid $records $case $own $loads energy $vdd]
        }
        dict lappend senses $key [list [dict get $case edge] $edge]
    }
    set arcs {}
    foreach {key tables} $found {
        lassign $key output related type
        set arc [list pin $output related $related type $type sense [char::Sense $type [dict get $senses $key]]]
        foreach name [lsort [dict keys $tables]] {
            set table [char::Format [char::slowest [dict get $tables $name]]]
            dict set arc $name [expr {$type eq "three_state_disable" ? [char::Column $table] : $table}]
        }
        lappend arcs $arc
    }
    set powers {}
    foreach {key tables} $power {
        set group [list pin [lindex $key 0] related [lindex $key 1]]
        foreach name [lsort [dict keys $tables]] {
            dict set group $name [char::Format [char::mean [dict get $tables $name]]]
        }
        lappend powers $group
    }
    return [list arcs $arcs power $powers]
}

# append to the list at found(key, name)
proc char::Collect {variable key name value} {
    upvar 1 $variable found
    set values [expr {[dict exists $found $key $name] ? [dict get $found $key $name] : {}}]
    dict set found $key $name [linsert $values end $value]
}

# pairs of input edge and output edge give the sense
proc char::Sense {type pairs} {
    if {$type in {rising_edge falling_edge}} {
        return non_unate
    }
    set edges [lsort -unique [lmap pair $pairs {lindex $pair 0}]]
    if {$type ne "combinational"} {
        return [expr {$edges eq "rise" ? "positive_unate" : $edges eq "fall" ? "negative_unate" : "non_unate"}]
    }
    set same [lsort -unique [lmap pair $pairs {expr {[lindex $pair 0] eq [lindex $pair 1]}}]]
    return [expr {$same eq "1" ? "positive_unate" : $same eq "0" ? "negative_unate" : "non_unate"}]
}

proc char::static_figures {cases records loads vdd} {
    set capacitance {}
    set energies {}
    set leakage {}
    foreach case $cases {
        switch [dict get $case kind] {
            edge {
                set pin [dict get $case pin]
                set edge [dict get $case edge]
                set own [dict get $case slews]
                set grid [char::Grid $records $case $own [lrange $loads 0 0] capacitance $vdd]
                set at [lsearch -exact $own [char::CapacitanceSlew $own]]
                char::Collect capacitance $pin $edge [lindex $grid $at 0]
                if {[dict get $case quiet]} {
                    set when [char::when [dict get $case side]]
                    dict set energies [list $pin $when] $edge \
                        [char::Column [char::Format [char::Grid $records $case $own [lrange $loads 0 0] energy $vdd]]]
                }
            }
            output {
                set grid [char::Grid $records $case [dict get $case slews] 0 capacitance $vdd]
                char::Collect capacitance [dict get $case output] [dict get $case edge] [lindex $grid 0 0]
            }
            leakage {
                set watts [lindex [char::Grid $records $case 0 0 leakage $vdd] 0 0]
                lappend leakage [list when [char::when [dict get $case levels]] value [format %.6g $watts]]
            }
        }
    }
    set pins {}
    dict for {pin edges} $capacitance {
        set rise [char::Average [dict get $edges rise]]
        set fall [char::Average [dict get $edges fall]]
        dict set pins $pin [list rise [format %.6g $rise] fall [format %.6g $fall]]
    }
    set groups {}
    dict for {key edges} $energies {
        lappend groups [dict merge [list pin [lindex $key 0] when [lindex $key 1]] $edges]
    }
    return [list capacitance $pins input_power $groups leakage $leakage]
}

proc char::Average {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}
