namespace eval logic {
    variable stream {}
    variable at 0
}

# tokens of a Liberty boolean expression
proc logic::tokens {text} {
    set found {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        set rest [string range $text $at end]
        if {[regexp {^\s+} $rest space]} {
            incr at [string length $space]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?} $rest name]} {
            lappend found [list name $name]
            incr at [string length $name]
        } elseif {[regexp {^[01]} $rest digit]} {
            lappend found [list const $digit]
            incr at
        } elseif {[string first [string index $rest 0] "!'&*|+^()"] >= 0} {
            lappend found [list op [string index $rest 0]]
            incr at
        } else {
            error "cannot read the expression \"$text\" at \"$rest\""
        }
    }
    return $found
}

proc logic::parse {text} {
    variable stream [tokens $text]
    variable at 0
    if {![llength $stream]} {
        error "the expression \"$text\" is empty"
    }
    set tree [Or $text]
    if {$at < [llength $stream]} {
        error "cannot read the expression \"$text\" past \"[lindex $stream $at 1]\""
    }
    return $tree
}

proc logic::Peek {} {
    variable stream
    variable at
    return [lindex $stream $at]
}

proc logic::Or {text} {
    variable at
    set tree [Xor $text]
    while {[Peek] in {{op |} {op +}}} {
        incr at
        set tree [list or $tree [Xor $text]]
    }
    return $tree
}

proc logic::Xor {text} {
    variable at
    set tree [And $text]
    while {[Peek] eq {op ^}} {
        incr at
        set tree [list xor $tree [And $text]]
    }
    return $tree
}

# two factors side by side are ANDed, as Liberty allows
proc logic::And {text} {
    variable at
    set tree [Factor $text]
    while 1 {
        set next [Peek]
        if {$next in {{op &} {op *}}} {
            incr at
        } elseif {[lindex $next 0] ni {name const} && $next ni {{op !} {op (}}} {
            break
        }
        set tree [list and $tree [Factor $text]]
    }
    return $tree
}

proc logic::Factor {text} {
    variable at
    set next [Peek]
    incr at
    switch -- [lindex $next 0] {
        name {set tree [list pin [lindex $next 1]]}
        const {set tree $next}
        op {
            switch -- [lindex $next 1] {
                ! {return [list not [Factor $text]]}
                ( {
                    set tree [Or $text]
                    if {[Peek] ne {op )}} {
                        error "the expression \"$text\" has an unclosed parenthesis"
                    }
                    incr at
                }
                default {error "cannot read the expression \"$text\" at \"[lindex $next 1]\""}
            }
        }
        default {error "the expression \"$text\" ends too early"}
    }
    while {[Peek] eq {op '}} {
        incr at
        set tree [list not $tree]
    }
    return $tree
}

proc logic::value {tree levels} {
    switch -- [lindex $tree 0] {
        const {return [lindex $tree 1]}
        pin {
            set name [lindex $tree 1]
            if {![dict exists $levels $name]} {
                error "the expression names $name, which is no pin of the cell"
            }
            return [dict get $levels $name]
        }
        not {return [expr {![value [lindex $tree 1] $levels]}]}
        and {return [expr {[value [lindex $tree 1] $levels] && [value [lindex $tree 2] $levels]}]}
        or {return [expr {[value [lindex $tree 1] $levels] || [value [lindex $tree 2] $levels]}]}
        xor {return [expr {[value [lindex $tree 1] $levels] ^ [value [lindex $tree 2] $levels]}]}
    }
}

proc logic::evaluate {text levels} {
    return [value [parse $text] $levels]
}

proc logic::verilog {tree {top 1}} {
    switch -- [lindex $tree 0] {
        const {return "1'b[lindex $tree 1]"}
        pin {return [lindex $tree 1]}
        not {return "~[verilog [lindex $tree 1] 0]"}
    }
    set operator [dict get {and & or | xor ^} [lindex $tree 0]]
    set text "[verilog [lindex $tree 1] 0] $operator [verilog [lindex $tree 2] 0]"
    return [expr {$top ? $text : "($text)"}]
}

proc logic::pins {tree} {
    switch -- [lindex $tree 0] {
        const {return {}}
        pin {return [list [lindex $tree 1]]}
        not {return [pins [lindex $tree 1]]}
    }
    return [lsort -unique [concat [pins [lindex $tree 1]] [pins [lindex $tree 2]]]]
}
