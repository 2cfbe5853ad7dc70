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

test verilog-10 {a table cut short by a max_transition is read at its last slew, which its path names} -body {
    set folder [scratch short]
    set path [file join $folder short.lib]
    char::write $path [string map {
        {values ("1, 2, 3", "4, 0.31, 6", "7, 8, 9");} {index_1 ("0.01, 0.05"); values ("1, 2, 3", "4, 0.33, 6");}
        {values ("1, 2, 3", "4, 0.32, 6", "7, 8, 9");} {index_1 ("0.01, 0.05"); values ("1, 2, 3", "4, 0.34, 6");}
    } [char::read $small]]
    verilog::write_all $path [file join $folder out]
    set text [char::read [file join $folder out fidmux__einv_1.v]]
    list [regexp -all -inline {\(\w+ => Z\) = [^\n]*} $text] [regexp -inline {// cell_rise[^\n]*} $text]
} -result {{{(A => Z) = (0.2050, 0.1050);} {(TE => Z) = (0.3300, 0.3400, 0.0420); // index_1 0.05, index_2 0.01}} {{// cell_rise and cell_fall of small_tt at the centre entry of each table (index_1 0.1, index_2 0.01)}}}

test verilog-11 {a table whose load index is shifted by the pin's own capacitance is read at its centre entry} -body {
    set folder [scratch shifted]
    set path [file join $folder shifted.lib]
    char::write $path [string map {
        {values ("1, 2, 3", "4, 0.205, 6", "7, 8, 9");} {index_2 ("0.003, 0.012, 0.102"); values ("1, 2, 3", "4, 0.205, 6", "7, 8, 9");}
        {values ("1, 2, 3", "4, 0.105, 6", "7, 8, 9");} {index_2 ("0.003, 0.012, 0.102"); values ("1, 2, 3", "4, 0.105, 6", "7, 8, 9");}
    } [char::read $small]]
    verilog::write_all $path [file join $folder out]
    set text [char::read [file join $folder out fidmux__einv_1.v]]
    list [regexp -all -inline {\(\w+ => Z\) = [^\n]*} $text] [regexp -inline {// cell_rise[^\n]*} $text]
} -result {{{(A => Z) = (0.2050, 0.1050);} {(TE => Z) = (0.3100, 0.3200, 0.0420); // index_1 0.1, index_2 0.01}} {{// cell_rise and cell_fall of small_tt at the centre entry of each table (index_1 0.1, index_2 0.012)}}}

test verilog-12 {rise and fall read at different loads are named apart, in either order} -body {
    set folder [scratch edges]
    set found {}
    foreach {rise fall} {0.012 0.011 0.011 0.012} {
        set path [file join $folder $rise.lib]
        char::write $path [string map [list \
            {values ("1, 2, 3", "4, 0.31, 6", "7, 8, 9");} "index_2 (\"0.003, $rise, 0.102\"); values (\"1, 2, 3\", \"4, 0.31, 6\", \"7, 8, 9\");" \
            {values ("1, 2, 3", "4, 0.32, 6", "7, 8, 9");} "index_2 (\"0.003, $fall, 0.102\"); values (\"1, 2, 3\", \"4, 0.32, 6\", \"7, 8, 9\");" \
        ] [char::read $small]]
        verilog::write_all $path [file join $folder $rise]
        lappend found [regexp -inline {\(TE => Z\) = [^\n]*} [char::read [file join $folder $rise fidmux__einv_1.v]]]
    }
    set found
} -result {{{(TE => Z) = (0.3100, 0.3200, 0.0420); // cell_rise at index_1 0.1, index_2 0.012; cell_fall at index_1 0.1, index_2 0.011}} {{(TE => Z) = (0.3100, 0.3200, 0.0420); // cell_rise at index_1 0.1, index_2 0.011; cell_fall at index_1 0.1, index_2 0.012}}}

# flip-flops

set flops [file join $cases flop.lib]

# the centre of each constraint table of a Liberty, read as plain text: the fifth of nine
# values, or the second of three
proc centres {path} {
    set found {}
    foreach body [lrange [split [string map [list "cell (" \x01] [char::read $path]] \x01] 1 end] {
        regexp {^"(\w+)"} $body - cell
        foreach {- type rise fall} [regexp -all -inline {timing_type : "(\w+)";\s*rise_constraint \("\w+"\) \{\s*values \(([^;]*)\);\s*\}\s*fall_constraint \("\w+"\) \{\s*values \(([^;]*)\);} $body] {
            foreach kind {rise fall} {
                set values [regexp -all -inline {[-0-9.]+} [set $kind]]
                dict set found $cell $type $kind [lindex $values [expr {[llength $values] / 2}]]
            }
        }
    }
    return $found
}

test flop-1 {each flip-flop of a small Liberty gives the expected module} -body {
    set folder [scratch flop]
    verilog::write_all $flops $folder
    lmap name {fidmux__dfp_1 fidmux__dfn_1} {
        expr {[char::read [file join $folder $name.v]] eq [char::read [file join $expected $name.v]]}
    }
} -result {1 1}

test flop-2 {$setuphold and $width take the centre entries of the Liberty's tables} -body {
    set folder [scratch centres]
    verilog::write_all $flops $folder
    set centres [centres $flops]
    set found {}
    foreach name {fidmux__dfp_1 fidmux__dfn_1} edge {rising falling} {
        set text [char::read [file join $folder $name.v]]
        regexp {\$setuphold\(\w+ \w+, posedge D, ([-0-9.]+), ([-0-9.]+)\);} $text - setup_rise hold_rise
        regexp {\$setuphold\(\w+ \w+, negedge D, ([-0-9.]+), ([-0-9.]+)\);} $text - setup_fall hold_fall
        regexp {\$width\(posedge \w+, ([-0-9.]+)\);} $text - high
        regexp {\$width\(negedge \w+, ([-0-9.]+)\);} $text - low
        lappend found [expr {$setup_rise == [dict get $centres $name setup_$edge rise]
            && $setup_fall == [dict get $centres $name setup_$edge fall]
            && $hold_rise == [dict get $centres $name hold_$edge rise]
            && $hold_fall == [dict get $centres $name hold_$edge fall]
            && $high == [dict get $centres $name min_pulse_width rise]
            && $low == [dict get $centres $name min_pulse_width fall]}]
    }
    list $found [dict get $centres fidmux__dfp_1 hold_rising rise] [dict get $centres fidmux__dfn_1 setup_falling fall]
} -result {{1 1} -0.0352 0.0925}

test flop-3 {dfp_1 stores on the rising edge and dfn_1 on the falling edge} -body {
    set folder [scratch store]
    verilog::write_all $flops $folder
    set bench [file join $folder bench.v]
    char::write $bench {
module bench;
    reg d, clk;
    wire p, n;
    fidmux__dfp_1 rising (.D(d), .CLK(clk), .Q(p));
    fidmux__dfn_1 falling (.D(d), .CLK_N(clk), .Q(n));
    initial begin
        d = 0; clk = 1; #5 clk = 0; #5 $write("%b%b ", p, n);
        d = 1; #5 $write("%b%b ", p, n);
        clk = 1; #5 $write("%b%b ", p, n);
        clk = 0; #5 $write("%b%b ", p, n);
        d = 0; #5 clk = 1; #5 $display("%b%b", p, n);
    end
endmodule
}
    set files [list $bench [file join $folder fidmux__dfp_1.v] [file join $folder fidmux__dfn_1.v]]
    exec iverilog -g2012 -o [file join $folder bench.vvp] {*}$files
    exec iverilog -g2012 -DUSE_POWER_PINS -o [file join $folder powered.vvp] {*}$files
    string trim [exec vvp -n [file join $folder bench.vvp]]
} -result {00 00 10 11 01}

test flop-4 {a setup without its hold fails} -body {
    set folder [scratch lonely]
    set path [file join $folder lonely.lib]
    char::write $path [string map {hold_rising setup_rising} [char::read $flops]]
    verilog::write_all $path [file join $folder out]
} -returnCodes error -result {fidmux__dfp_1 D has a setup without a hold}

cleanupTests
