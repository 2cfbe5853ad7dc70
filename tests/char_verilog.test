source [file join [file dirname [file normalize [info script]]] char_setup.tcl]

set small [file join $cases small.lib]
set expected [file join $cases verilog]

test verilog-1 {each cell of a small Liberty gives the expected module} -body {
    set folder [scratch verilog]
    verilog::write_all $small $folder
    lmap name {fidmux__tap_1 fidmux__inv_1 fidmux__einv_1} {
        expr {[char::read [file join $folder $name.v]] eq [char::read [file join $expected $name.v]]}
    }
} -result {1 1 1}

test verilog-2 {the modules compile, with and without power pins} -body {
    set folder [scratch compile]
    verilog::write_all $small $folder
    set files [glob -directory $folder *.v]
    exec iverilog -g2012 -o [file join $folder plain.vvp] {*}$files
    exec iverilog -g2012 -DUSE_POWER_PINS -o [file join $folder powered.vvp] {*}$files
    list [file exists [file join $folder plain.vvp]] [file exists [file join $folder powered.vvp]]
} -result {1 1}

test verilog-3 {a three-state output drives z while disabled} -body {
    set folder [scratch simulate]
    verilog::write_all $small $folder
    set bench [file join $folder bench.v]
    char::write $bench {
module bench;
    reg a, te;
    wire z;
    fidmux__einv_1 dut (.A(a), .TE(te), .Z(z));
    initial begin
        a = 0; te = 0; #5 $write("%b", z);
        te = 1; #5 $write("%b", z);
        a = 1; #5 $display("%b", z);
    end
endmodule
}
    exec iverilog -g2012 -o [file join $folder bench.vvp] $bench [file join $folder fidmux__einv_1.v]
    string trim [exec vvp -n [file join $folder bench.vvp]]
} -result z10

proc corrupted {name from to} {
    set folder [scratch $name]
    set path [file join $folder garbled.lib]
    char::write $path [string map [list $from $to] [char::read $::small]]
    return [list $folder $path]
}

test verilog-4 {a Liberty cut short fails and writes nothing} -body {
    set folder [scratch cut]
    set path [file join $folder cut.lib]
    set text [char::read $small]
    char::write $path [string range $text 0 [expr {[string length $text] / 2}]]
    set code [catch {verilog::write_all $path [file join $folder out]} message]
    list $code [string match "*cut.lib is garbled: *" $message] [file exists [file join $folder out]]
} -result {1 1 0}

test verilog-5 {a value that is no number fails and writes nothing} -body {
    lassign [corrupted number "0.055" "0.0x55"] folder path
    set code [catch {verilog::write_all $path [file join $folder out]} message]
    list $code $message [file exists [file join $folder out]]
} -result {1 {fidmux__inv_1 A to Y cell_rise values holds "0.0x55", which is no number} 0}

test verilog-6 {a table of the wrong size fails} -body {
    lassign [corrupted size {"7, 8, 9");} {"7, 8");}] folder path
    verilog::write_all $path [file join $folder out]
} -returnCodes error -result {fidmux__einv_1 A to Z cell_rise has 8 values for a table of 3 by 3}

test verilog-9 {an unclosed string fails} -body {
    lassign [corrupted quote {"0.17, 0.18, 0.19"} {"0.17, 0.18, 0.19}] folder path
    verilog::write_all $path [file join $folder out]
} -returnCodes error -match glob -result {*garbled.lib is garbled: stray "\"*}

test verilog-7 {a missing Liberty fails} -body {
    verilog::write_all [file join [scratch none] none.lib] [file join [scratch none] out]
} -returnCodes error -match glob -result {no Liberty */none.lib}

test verilog-8 {the command line names its inputs} -body {
    lassign [cli [scratch usage] verilog.tcl only.lib] code message
    list $code $message
} -result {1 {usage: tclsh char/verilog.tcl LIBERTY OUTDIR}}

cleanupTests
