set here [file dirname [file normalize [info script]]]
source [file join $here logic.tcl]

namespace eval verilog {
    variable tokens {}
    variable at 0
    variable source ""
}

# Liberty text as tokens: words, strings, punctuation
proc verilog::tokenize {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set pattern {"([^"]*)"|([{}():;,])|([^\s"{}():;,]+)}
    set rest [string trim [regsub -all $pattern $text ""]]
    if {$rest ne ""} {
        error "stray \"[string range $rest 0 20]\""
    }
    set found {}
    foreach {whole string punctuation word} [regexp -all -inline $pattern $text] {
        if {$punctuation ne ""} {
            lappend found [list punct $punctuation]
        } elseif {$word ne ""} {
            lappend found [list word $word]
        } else {
            lappend found [list string $string]
        }
    }
    return $found
}

# a group is {kind arguments attributes children}
proc verilog::parse {text path} {
    if {[catch {tokenize $text} found]} {
        error "$path is garbled: $found"
    }
    variable tokens $found
    variable at 0
    variable source $path
    set group [Group]
    if {$at < [llength $tokens]} {
        Garbled "text after the library group"
    }
    return $group
}

proc verilog::Garbled {what} {
    variable source
    variable tokens
    variable at
    set near [lrange $tokens [expr {max(0, $at - 3)}] [expr {$at + 2}]]
    error "$source is garbled: $what (near \"[join [lmap token $near {lindex $token 1}]]\")"
}

proc verilog::Next {} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        Garbled "it ends inside a group"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc verilog::Is {token punctuation} {
    return [expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $punctuation}]
}

proc verilog::Expect {punctuation} {
    set token [Next]
    if {![Is $token $punctuation]} {
        Garbled "\"$punctuation\" expected"
    }
}

proc verilog::Arguments {} {
    set found {}
    Expect (
    while 1 {
        set token [Next]
        if {[Is $token )]} {
            return $found
        }
        if {[Is $token ,]} {
            continue
        }
        if {[lindex $token 0] eq "punct"} {
            Garbled "unexpected \"[lindex $token 1]\" in a list"
        }
        lappend found [lindex $token 1]
    }
}

proc verilog::Group {} {
    set name [Next]
    if {[lindex $name 0] ne "word"} {
        Garbled "a group name expected"
    }
    set arguments [Arguments]
    Expect "\{"
    set attributes {}
    set children {}
    while 1 {
        set token [Next]
        if {[Is $token "\}"]} {
            break
        }
        if {[lindex $token 0] ne "word"} {
            Garbled "an attribute expected"
        }
        variable tokens
        variable at
        set following [lindex $tokens $at]
        if {[Is $following :]} {
            incr at
            set value [Next]
            if {[lindex $value 0] eq "punct"} {
                Garbled "attribute [lindex $token 1] has no value"
            }
            Expect ";"
            lappend attributes [list [lindex $token 1] [lindex $value 1]]
        } elseif {[Is $following (]} {
            incr at -1
            set start $at
            incr at
            set values [Arguments]
            if {[Is [lindex $tokens $at] "\{"]} {
                set at $start
                lappend children [Group]
            } else {
                if {[Is [lindex $tokens $at] ";"]} {
                    incr at
                }
                lappend attributes [list [lindex $token 1] $values]
            }
        } else {
            Garbled "\":\" or \"(\" expected after [lindex $token 1]"
        }
    }
    return [list [lindex $name 1] $arguments $attributes $children]
}

proc verilog::Attribute {group name {default ""}} {
    foreach pair [lindex $group 2] {
        if {[lindex $pair 0] eq $name} {
            return [lindex $pair 1]
        }
    }
    return $default
}

proc verilog::Children {group kind} {
    return [lsearch -all -inline -index 0 -exact [lindex $group 3] $kind]
}

proc verilog::Numbers {text where} {
    set found {}
    foreach word [split [string map {, " "} [join $text " "]]] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            error "$where holds \"$word\", which is no number"
        }
        lappend found $word
    }
    return $found
}

# nanoseconds per Liberty time unit
proc verilog::TimeScale {library} {
    set unit [Attribute $library time_unit 1ns]
    if {![regexp {^([0-9.]+)\s*(ns|ps)$} $unit - count prefix]} {
        error "cannot read time_unit \"$unit\""
    }
    return [expr {$count * ($prefix eq "ns" ? 1.0 : 1e-3)}]
}

# The entry at the centre of a table's template, with the index values that lead to it.
# A table with its own index is read at the same place in it, or at its last entry where
# it stops short of that centre, as at a pin's max_transition.
proc verilog::Centre {library table where} {
    set template [lindex $table 1 0]
    set shape {}
    set point {}
    foreach axis {1 2} {
        set own [Attribute $table index_$axis]
        set common {}
        foreach other [Children $library lu_table_template] {
            if {[lindex $other 1 0] eq $template} {
                set common [Attribute $other index_$axis]
            }
        }
        if {$own eq "" && $common eq ""} {
            break
        }
        set values [Numbers [expr {$own ne "" ? $own : $common}] "$where index_$axis"]
        set middle [expr {([llength $values] - 1) / 2}]
        if {$own ne "" && $common ne ""} {
            set grid [Numbers $common "$template index_$axis"]
            set middle [expr {min(([llength $grid] - 1) / 2, [llength $values] - 1)}]
        }
        lappend shape [llength $values]
        lappend point $middle [lindex $values $middle]
    }
    set values [Numbers [Attribute $table values] "$where values"]
    set count 1
    foreach length $shape {
        set count [expr {$count * $length}]
    }
    if {[llength $values] != $count} {
        error "$where has [llength $values] values for a table of [join $shape { by }]"
    }
    set offset 0
    foreach {middle -} $point length [lrange [concat $shape 1] 1 end] {
        set offset [expr {($offset + $middle) * $length}]
    }
    return [list [lindex $values $offset] $point]
}

proc verilog::Delay {value} {
    return [format %.4f $value]
}

proc verilog::module {library cell corner} {
    set name [lindex $cell 1 0]
    set scale [TimeScale $library]
    set inputs {}
    set outputs {}
    set assigns {}
    set paths {}
    set entry {}
    set points {}
    set disabling 0
    if {[llength [Children $cell latch]] || [llength [Children $cell statetable]] || [llength [Children $cell ff]] > 1} {
        error "$name holds storage other than one ff group, which this writer does not model"
    }
    set storage [Storage $name [lindex [Children $cell ff] 0]]
    foreach pin [Children $cell pin] {
        set pinname [lindex $pin 1 0]
        switch [Attribute $pin direction] {
            input {lappend inputs $pinname}
            output {lappend outputs $pinname}
            default {error "$name pin $pinname has direction \"[Attribute $pin direction]\""}
        }
    }
    foreach pin [Children $cell pin] {
        set pinname [lindex $pin 1 0]
        if {$pinname ni $outputs} {
            continue
        }
        set function [Attribute $pin function]
        if {$function eq ""} {
            error "$name output $pinname has no function"
        }
        set expression [logic::verilog [logic::parse $function]]
        set disabled [Attribute $pin three_state]
        if {$disabled ne ""} {
            set expression "[logic::verilog [logic::parse $disabled] 0] ? 1'bz : [logic::verilog [logic::parse $function] 0]"
        }
        lappend assigns "    assign $pinname = $expression;"

        set delays {}
        foreach timing [Children $pin timing] {
            set related [Attribute $timing related_pin]
            set type [Attribute $timing timing_type combinational]
            if {$type in {rising_edge falling_edge}} {
                if {![dict size $storage] || $related ne [dict get $storage clock]
                        || ($type eq "rising_edge") != ([dict get $storage edge] eq "posedge")} {
                    error "$name $related to $pinname is $type, which does not fit its ff group"
                }
            } elseif {$type ni {combinational three_state_enable three_state_disable}} {
                error "$name $related to $pinname is $type, which this writer does not model"
            }
            foreach edge {rise fall} {
                set tables [Children $timing cell_$edge]
                if {![llength $tables]} {
                    error "$name $related to $pinname has no cell_$edge"
                }
                lassign [Centre $library [lindex $tables 0] "$name $related to $pinname cell_$edge"] value point
                set value [expr {$value * $scale}]
                set key [expr {$type eq "three_state_disable" ? "off" : $edge}]
                if {![dict exists $delays $related $key] || $value > [dict get $delays $related $key]} {
                    dict set delays $related $key $value
                }
                if {$type eq "three_state_disable"} {
                    set disabling 1
                    continue
                }
                if {$entry eq ""} {
                    set entry $point
                }
                dict set points $related $edge $point
            }
        }
        dict for {related edges} $delays {
            if {![dict exists $edges rise] || ![dict exists $edges fall]} {
                error "$name $related to $pinname has a turn-off delay alone"
            }
            set values [list [Delay [dict get $edges rise]] [Delay [dict get $edges fall]]]
            if {[dict exists $edges off]} {
                lappend values [Delay [dict get $edges off]]
            }
            set note ""
            if {[dict exists $points $related]} {
                set read [dict map {edge point} [dict get $points $related] {Where $point}]
                if {[llength [lsort -unique [dict values $read]]] > 1} {
                    set note " // [join [lmap {edge where} $read {string cat "cell_$edge at $where"}] {; }]"
                } elseif {[lindex $read 1] ne [Where $entry]} {
                    set note " // [lindex $read 1]"
                }
            }
            if {[dict size $storage] && $related eq [dict get $storage clock]} {
                lappend paths "        ([dict get $storage edge] $related => ($pinname +: [dict get $storage data])) = ([join $values {, }]);$note"
            } else {
                lappend paths "        ($related => $pinname) = ([join $values {, }]);$note"
            }
        }
    }
    lassign [Checks $library $cell $storage $scale] checks checked

    set supplies [lmap pin [Children $cell pg_pin] {lindex $pin 1 0}]
    set signals [concat $inputs $outputs]
    set lines [list "`celldefine"]
    if {[llength $signals]} {
        lappend lines "module $name ([join $signals {, }]"
        if {[llength $supplies]} {
            lappend lines "`ifdef USE_POWER_PINS" "    , [join $supplies {, }]" "`endif"
        }
    } else {
        lappend lines "module $name ("
        if {[llength $supplies]} {
            lappend lines "`ifdef USE_POWER_PINS" "    [join $supplies {, }]" "`endif"
        }
    }
    lappend lines ");"
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    if {[llength $supplies]} {
        lappend lines "`ifdef USE_POWER_PINS"
        foreach pin $supplies {
            lappend lines "    input $pin;"
        }
        lappend lines "`endif"
    }
    if {[dict size $storage]} {
        set state [dict get $storage state]
        lappend lines "" "    reg $state;"
        if {[dict get $storage inverse] ne ""} {
            lappend lines "    wire [dict get $storage inverse];"
        }
        lappend lines "" "    always @([dict get $storage edge] [dict get $storage clock])" \
            "        $state <= [dict get $storage next];"
        if {[dict get $storage inverse] ne ""} {
            lappend lines "    assign [dict get $storage inverse] = ~$state;"
        }
    }
    if {[llength $assigns]} {
        lappend lines "" {*}$assigns
    }
    if {[llength $paths]} {
        lappend lines "" "    // cell_rise and cell_fall of $corner at the centre entry of each table ([Where $entry])"
        if {$disabling} {
            lappend lines "    // turn-off is the larger of the disable arc's cell_rise and cell_fall"
        }
    }
    if {[llength $checks]} {
        if {![llength $paths]} {
            lappend lines ""
        }
        lappend lines {*}$checked
    }
    if {[llength $paths] || [llength $checks]} {
        lappend lines "    specify" {*}$paths {*}$checks "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return $lines
}

# the ff group as {state inverse clock edge data next}, or nothing
proc verilog::Storage {name group} {
    if {$group eq ""} {
        return {}
    }
    lassign [lindex $group 1] state inverse
    set clocked [Attribute $group clocked_on]
    set next [Attribute $group next_state]
    if {$state eq "" || $clocked eq "" || $next eq ""} {
        error "$name has an ff group without its variable, clocked_on or next_state"
    }
    set tree [logic::parse $clocked]
    if {[lindex $tree 0] eq "pin"} {
        set edge posedge
        set clock [lindex $tree 1]
    } elseif {[lindex $tree 0] eq "not" && [lindex $tree 1 0] eq "pin"} {
        set edge negedge
        set clock [lindex $tree 1 1]
    } else {
        error "$name is clocked on \"$clocked\", which is neither a pin nor its inverse"
    }
    set tree [logic::parse $next]
    set data [expr {[lindex $tree 0] eq "pin" ? [lindex $tree 1] : [lindex [logic::pins $tree] 0]}]
    return [dict create state $state inverse $inverse clock $clock edge $edge data $data \
        next [logic::verilog $tree]]
}

# $setuphold for each edge of each constrained input and $width for each level of the
# clock, with the centre entry of each table; also the comment lines that say so
proc verilog::Checks {library cell storage scale} {
    set name [lindex $cell 1 0]
    set checks {}
    set comments {}
    set found {}
    foreach pin [Children $cell pin] {
        set pinname [lindex $pin 1 0]
        foreach timing [Children $pin timing] {
            set type [Attribute $timing timing_type]
            if {![regexp {^(setup|hold)_(rising|falling)$|^min_pulse_width$} $type - check edge]} {
                continue
            }
            set related [Attribute $timing related_pin]
            if {![dict size $storage] || $related ne [dict get $storage clock]} {
                error "$name $pinname has a $type check against $related, which is not its clock"
            }
            foreach kind {rise_constraint fall_constraint} {
                set tables [Children $timing $kind]
                if {![llength $tables]} {
                    error "$name $pinname $type has no $kind"
                }
                set where "$name $pinname $type $kind"
                lassign [Centre $library [lindex $tables 0] $where] value point
                set key [expr {$type eq "min_pulse_width" ? "width" : $check}]
                dict set found $pinname $key $kind [format %.10g [expr {$value * $scale}]]
                dict set found $pinname $key point $point
                if {$key ne "width" && ($edge eq "rising") != ([dict get $storage edge] eq "posedge")} {
                    error "$where is taken on the other edge than the ff group's"
                }
            }
        }
    }
    dict for {pinname kinds} $found {
        if {[dict exists $kinds width]} {
            set point [dict get $kinds width point]
            lappend comments "    // \$width of $pinname: [Axes $point] of min_pulse_width, high from rise_constraint and low from fall_constraint"
            lappend checks "        \$width(posedge $pinname, [dict get $kinds width rise_constraint]);" \
                "        \$width(negedge $pinname, [dict get $kinds width fall_constraint]);"
        }
        if {[dict exists $kinds setup] != [dict exists $kinds hold]} {
            error "$name $pinname has [expr {[dict exists $kinds setup] ? "a setup without a hold" : "a hold without a setup"}]"
        }
        if {[dict exists $kinds setup]} {
            set point [dict get $kinds setup point]
            lappend comments "    // \$setuphold of $pinname: [Axes $point] of the setup and hold tables, posedge from rise_constraint and negedge from fall_constraint"
            set clock "[dict get $storage edge] [dict get $storage clock]"
            foreach edge {posedge negedge} kind {rise_constraint fall_constraint} {
                lappend checks "        \$setuphold($clock, $edge $pinname,\
                    [dict get $kinds setup $kind], [dict get $kinds hold $kind]);"
            }
        }
    }
    return [list $checks $comments]
}

# the index values of an entry as words
proc verilog::Where {point} {
    set words {}
    set axis 0
    foreach {position value} $point {
        lappend words "index_[incr axis] [format %g $value]"
    }
    return [join $words {, }]
}

proc verilog::Axes {point} {
    return "the centre entry ([Where $point])"
}

proc verilog::write_all {path folder} {
    if {![file isfile $path]} {
        error "no Liberty $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set library [parse $text $path]
    if {[lindex $library 0] ne "library"} {
        error "$path holds no library group"
    }
    set corner [lindex $library 1 0]
    set cells [Children $library cell]
    if {![llength $cells]} {
        error "$path holds no cell"
    }
    set texts {}
    foreach cell $cells {
        set name [lindex $cell 1 0]
        set lines [list "// generated by char/verilog.tcl from $corner; do not edit" "`timescale 1ns / 1ps" ""]
        dict set texts $name "[join [concat $lines [module $library $cell $corner]] \n]\n"
    }
    file mkdir $folder
    dict for {name text} $texts {
        set target [file join $folder $name.v]
        set draft $target.[pid].tmp
        set channel [open $draft w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $draft $target
    }
    return [dict keys $texts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY OUTDIR"
        exit 1
    }
    if {[catch {verilog::write_all {*}$argv} problem]} {
        puts stderr "verilog: $problem"
        exit 1
    }
}
