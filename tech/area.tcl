# cell outline from LEF against a row's bound in the locked limits
namespace eval area {}

proc area::slurp {path what {reader area}} {
    if {![file readable $path]} {
        error "$reader: no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc area::lef_size {path cell} {
    set text [slurp $path LEF]
    set pattern "MACRO\\s+$cell\\s.*?\\sSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;"
    if {![regexp $pattern $text - width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "area: $path has no SIZE for $cell"
    }
    return [list $width $height]
}

proc area::spec_max {path row} {
    set text [slurp $path "limits file"]
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp {(?n)^name\s*=\s*"([^"]+)"} $block - name] && $name eq $row} {
            if {[regexp {(?n)^max\s*=\s*([-0-9.eE+]+)\s*$} $block - limit] && [string is double -strict $limit]} {
                return $limit
            }
            error "area: row $row in $path has no max"
        }
    }
    error "area: $path has no row $row"
}

# area in um2 rounded to the 5 nm grid squared, and whether it meets the row
proc area::check {lef cell limits row} {
    lassign [lef_size $lef $cell] width height
    set value [expr {round($width * $height * 1e6) / 1e6}]
    set limit [spec_max $limits $row]
    return [list $value $limit [expr {$value <= $limit}]]
}

if {[info exists argv0] && [file tail $argv0] eq "area.tcl"} {
    lassign $argv lef cell limits row
    if {[catch {area::check $lef $cell $limits $row} result]} {
        puts stderr $result
        exit 2
    }
    lassign $result value limit ok
    puts "$row: $cell outline $value um2, at most $limit: [expr {$ok ? "met" : "missed"}]"
    exit [expr {!$ok}]
}
