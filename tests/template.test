package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]

# magic's paint commands, recorded instead of drawn
set painted {}
proc box {args} {set ::box $args}
proc paint {layer} {lappend ::painted $layer}

proc eight_sites {} {
    set template::width 3.84
    set template::cell fidmux__mux2i_1
    set ::painted {}
}

test npc-right-1 {a poly contact whose npc ends 0.27 from the right edge is drawn} -setup eight_sites -body {
    template::npc_clear 3.3 3.47
} -result {}

test npc-right-2 {one grid step nearer the right edge fails} -setup eight_sites -body {
    template::npc_clear 3.305 3.475
} -returnCodes error -result {template: fidmux__mux2i_1: npc round the poly contact from 3.305 to 3.475 comes nearer than 0.27 to a side edge}

test npc-left-1 {a poly contact whose npc starts 0.27 from the left edge is drawn} -setup eight_sites -body {
    template::npc_clear 0.37 0.54
} -result {}

test npc-left-2 {one grid step nearer the left edge fails} -setup eight_sites -body {
    template::npc_clear 0.365 0.535
} -returnCodes error -match glob -result {*from 0.365 to 0.535 comes nearer than 0.27*}

test npc-order-1 {the edges may come in either order} -setup eight_sites -body {
    list [catch {template::npc_clear 3.47 3.3}] \
        [catch {template::npc_clear 3.475 3.305} right] [string match {*from 3.475 to 3.305 comes nearer*} $right] \
        [catch {template::npc_clear 0.535 0.365} left] [string match {*from 0.535 to 0.365 comes nearer*} $left]
} -result {0 1 1 1 1}

test npc-garbled-1 {an edge that is not a number fails} -setup eight_sites -body {
    template::npc_clear 0.5 0.67um
} -returnCodes error -result {template: poly contact edge "0.67um" is not a number}

test npc-begin-1 {a poly contact before the cell is begun fails} -setup {
    eight_sites
    set template::width 0
} -body {
    template::npc_clear 1.0 1.17
} -returnCodes error -result {template: poly contact drawn before begin}

test npc-rect-1 {rect refuses a poly contact at the edge and paints nothing} -setup eight_sites -body {
    list [catch {template::rect polycont 3.4 1.0 3.57 1.17} said] [string match {*npc round the poly contact*} $said] \
        $::painted
} -result {1 1 {}}

test npc-rect-2 {rect paints a poly contact inside the rule, and other layers at the edge} -setup eight_sites -body {
    template::rect polycont 3.3 1.0 3.47 1.17
    template::rect poly 3.5 1.0 3.84 1.17
    set ::painted
} -result {polycont poly}

test npc-rect-3 {poly_contact draws through the same rule} -setup eight_sites -body {
    template::poly_contact 3.5 1.2
} -returnCodes error -match glob -result {*npc round the poly contact from 3.415 to 3.585*}

cleanupTests
