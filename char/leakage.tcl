namespace eval char {
    # Each storage node is tied through closed ohms to an ideal source, and the tie is
    # opened to open ohms while a transient to loaded seconds sets the state. Newton steps
    # on the sources' levels, each Jacobian from moves of probe volts, go on until every
    # source carries at most aim of the cell's leakage, at most steps times. A source left
    # with more than share, or a level that would move by more than reach of the supply,
    # fails the run.
    variable holding {loaded 3e-9 probe 1e-7 steps 4 aim 0.001 share 0.02 reach 0.01 open 1e15 closed 1}
}

# the lines of a subcircuit, without its .subckt and .ends
proc char::body {path subcircuit} {
    return [lindex [char::subcircuit $path $subcircuit] 1]
}

# the storage nodes of a flip-flop, each of which the netlist must name
proc char::storage {cell netlist subcircuit} {
    if {![dict exists $cell ff storage]} {
        error "$subcircuit names no storage nodes, which its leakage needs"
    }
    set words [concat {*}[lmap line [char::body $netlist $subcircuit] {regexp -all -inline {\S+} $line}]]
    set nodes [dict get $cell ff storage]
    foreach node $nodes {
        if {[lsearch -exact -nocase $words $node] < 0} {
            error "$netlist has no storage node $node in $subcircuit"
        }
    }
    return $nodes
}

proc char::HoldLines {nodes} {
    variable holding
    set lines {}
    foreach node $nodes {
        set name [char::node $node]
        lappend lines "vhold_$name hold_$name 0 0" \
            "rhold_$name xdut.[string tolower $node] hold_$name [dict get $holding open]"
    }
    return $lines
}

# one operating point: the currents of the holds and the powered supplies, and the outputs
proc char::Balance {session cell nodes vdd commands what} {
    set fields {}
    set at 0
    lappend commands op
    foreach node $nodes {
        lappend commands "let f[incr at] = i(vhold_[char::node $node])"
        lappend fields "\$&f$at"
    }
    foreach port [char::Powered $cell $vdd] {
        lappend commands "let f[incr at] = i(v[char::node $port])"
        lappend fields "\$&f$at"
    }
    foreach output [dict get $cell outputs] {
        lappend commands "let f[incr at] = v([char::node $output])"
        lappend fields "\$&f$at"
    }
    lappend commands "echo \"rec [join $fields]\"" "destroy all"
    set values [char::Answer [char::ask $session $commands] [llength $fields] $what]
    set count [llength $nodes]
    set supplies [llength [char::Powered $cell $vdd]]
    return [dict create holds [lrange $values 0 $count-1] \
        supplies [lrange $values $count [expr {$count + $supplies - 1}]] \
        outputs [lrange $values [expr {$count + $supplies}] end]]
}

# the largest share of the leakage that one hold carries
proc char::Share {reading} {
    set leakage [expr {abs([tcl::mathop::+ 0.0 {*}[dict get $reading supplies]])}]
    set worst 0.0
    foreach current [dict get $reading holds] {
        set share [expr {$leakage > 0 ? abs($current) / $leakage : ($current == 0 ? 0.0 : Inf)}]
        set worst [expr {max($worst, $share)}]
    }
    return $worst
}

# x of matrix x = vector, by elimination with partial pivoting
proc char::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "the matrix is singular"
        }
        foreach list {matrix vector} {
            set swap [lindex [set $list] $column]
            lset $list $column [lindex [set $list] $pivot]
            lset $list $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {double([lindex $matrix $row $column]) / [lindex $matrix $column $column]}]
            for {set at $column} {$at < $size} {incr at} {
                lset matrix $row $at [expr {[lindex $matrix $row $at] - $factor * [lindex $matrix $column $at]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set found [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set at [expr {$row + 1}]} {$at < $size} {incr at} {
            set sum [expr {$sum - [lindex $matrix $row $at] * [lindex $found $at]}]
        }
        lset found $row [expr {double($sum) / [lindex $matrix $row $row]}]
    }
    return $found
}

proc char::Shift {nodes moves} {
    return [lmap node $nodes move $moves {
        set name [char::node $node]
        string cat "alter @vhold_$name\[dc\] = @vhold_$name\[dc\] + " [format %.9g $move]
    }]
}

# the hold currents' change with each level, a column for each node
proc char::Jacobian {session cell nodes vdd base what} {
    variable holding
    set probe [dict get $holding probe]
    set columns {}
    foreach node $nodes {
        set moves [lmap other $nodes {expr {$other eq $node ? $probe : 0.0}}]
        set reading [char::Balance $session $cell $nodes $vdd [char::Shift $nodes $moves] $what]
        char::ask $session [char::Shift $nodes [lmap move $moves {expr {-$move}}]]
        lappend columns [lmap now [dict get $reading holds] was [dict get $base holds] {
            expr {($now - $was) / $probe}
        }]
    }
    set rows {}
    for {set row 0} {$row < [llength $nodes]} {incr row} {
        lappend rows [lmap column $columns {lindex $column $row}]
    }
    return $rows
}

# A fresh operating point settles a latch either way, and so can one that starts from held
# levels and lets them go, so the sources stay tied for the reading. Each starts at the
# level that the loading left. Stack nodes between off devices take milliseconds to
# settle, so those levels lie up to 0.2 mV from the DC state, where the sources carry
# about as much as the cell leaks. Hence the Newton steps.
proc char::hold_leakage {session cell nodes case vdd} {
    variable holding
    set levels [dict get $case levels]
    set what "case [dict get $case id] ([char::describe $case])"

    # loading
    set commands {}
    foreach node $nodes {
        lappend commands "alter rhold_[char::node $node] = [dict get $holding open]"
    }
    dict for {pin points} [char::Loading $cell $levels $vdd] {
        lappend commands "alter @v[char::node $pin]\[pwl\] = \[ $points \]"
    }
    lappend commands "tran 1e-12 [dict get $holding loaded] 0 1e-11"
    foreach node $nodes {
        set name [char::node $node]
        lappend commands "alter @vhold_$name\[dc\] = v(xdut.[string tolower $node])\[length(time) - 1\]"
    }
    lappend commands "destroy all"
    foreach node $nodes {
        lappend commands "alter rhold_[char::node $node] = [dict get $holding closed]"
    }
    dict for {pin level} $levels {
        if {$pin in [dict get $cell inputs]} {
            lappend commands [char::Level $pin $level $vdd]
        }
    }

    # refinement
    set reading [char::Balance $session $cell $nodes $vdd $commands $what]
    set log [dict get $session log]
    puts $log "* $what: largest hold share [format %.3g [char::Share $reading]] at the loaded levels"
    set moved [lrepeat [llength $nodes] 0.0]
    for {set step 0} {$step < [dict get $holding steps]} {incr step} {
        if {[char::Share $reading] <= [dict get $holding aim]} {
            break
        }
        # a singular Jacobian or a move past reach leaves the levels, and the check below fails
        set jacobian [char::Jacobian $session $cell $nodes $vdd $reading $what]
        if {[catch {char::solve $jacobian [lmap current [dict get $reading holds] {expr {-$current}}]} moves]} {
            break
        }
        set total [lmap was $moved move $moves {expr {$was + $move}}]
        if {[tcl::mathfunc::max {*}[lmap move $total {expr {abs($move)}}]] > [dict get $holding reach] * $vdd} {
            break
        }
        set moved $total
        set reading [char::Balance $session $cell $nodes $vdd [char::Shift $nodes $moves] $what]
        puts $log "* $what: largest hold share [format %.3g [char::Share $reading]] after step [expr {$step + 1}],\
            levels moved by up to [format %.3g [tcl::mathfunc::max {*}[lmap move $moved {expr {abs($move)}}]]] V"
    }

    # checks
    set supplies [dict get $reading supplies]
    set leakage [expr {abs([tcl::mathop::+ 0.0 {*}$supplies])}]
    foreach node $nodes current [dict get $reading holds] {
        if {abs($current) > [dict get $holding share] * $leakage} {
            set share [expr {$leakage > 0 ? [format "%.3g%% of" [expr {100 * abs($current) / $leakage}]] : "more than"}]
            error "the hold on storage node $node carries [format %.3g [expr {abs($current)}]] A, $share the cell's\
                leakage of [format %.3g $leakage] A, where [format %g [expr {100 * [dict get $holding share]}]]% is allowed, in $what"
        }
    }
    foreach volts [dict get $reading outputs] {output level} [dict get $case held] {
        if {$level ne "z" && abs($volts - $level * $vdd) > 0.1 * $vdd} {
            error "the leakage run of $what left $output at $volts V, not $level"
        }
    }
    return $supplies
}

# One ngspice session runs every leakage case of a flip-flop, each from its own loading.
proc char::run_leakage {name cell corner netlist ports cases folder title} {
    variable leaking
    set vdd [dict get [char::corner $corner] vdd]
    set nodes [char::storage $cell $netlist fidmux__$name]
    set deck [concat [char::testbench $name $cell $corner $netlist $ports $title] \
        [list ".option $leaking"] [char::HoldLines $nodes]]
    set session [char::open_session $folder $deck]
    set records {}
    set failed [catch {
        foreach case $cases {
            dict set records [dict get $case id] {0 0} [char::hold_leakage $session $cell $nodes $case $vdd]
        }
    } problem options]
    char::close_session $session
    if {$failed} {
        return -options $options $problem
    }
    return $records
}
