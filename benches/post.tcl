# the log of a bench's post script: LOG, or run.log in $SIGNOFF_DIR

namespace eval post {}

proc post::read {path {what log}} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# mode (figures, or table with a first word table) and the log's text
proc post::log {usage arguments} {
    set mode figures
    if {[lindex $arguments 0] eq "table"} {
        set mode table
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] > 1} {
        error "usage: $usage"
    }
    if {[llength $arguments]} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        error "no log: give its path or set SIGNOFF_DIR"
    }
    return [list $mode [post::read $path]]
}
