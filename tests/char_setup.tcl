package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]

# a fresh folder under build/tests for one test
proc scratch {name} {
    set folder [file join $::root build tests char $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# run a command line of the characteriser in a folder: {exit code, what it said}
proc cli {folder script args} {
    set here [pwd]
    cd $folder
    set messages [file join [pwd] stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root char $script] {*}$args 2> $messages} output]
    cd $here
    set said [string trim [char::read $messages]]
    file delete $messages
    return [list $code [expr {$said ne "" ? $said : $output}]]
}

proc near {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}
