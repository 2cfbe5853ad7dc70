set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# each file runs in its own interpreter, so that one file's state never leaks into the next
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "[file tail $path] ended without its summary"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
