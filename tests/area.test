package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases area]
source [file join $root tech area.tcl]

test area-limit-1 {eight sites meet the row} -body {
    area::check $cases/eight_sites.lef fidmux__mux2i_1 $cases/limits.toml mux_area
} -result {12.7872 12.7872 1}

test area-limit-2 {one grid step past eight sites misses} -body {
    lindex [area::check $cases/past_eight_sites.lef fidmux__mux2i_1 $cases/limits.toml mux_area] 2
} -result 0

test area-missing-1 {a missing LEF fails} -body {
    area::check $cases/none.lef fidmux__mux2i_1 $cases/limits.toml mux_area
} -returnCodes error -match glob -result {area: no LEF*}

test area-garbled-1 {a SIZE without a height fails} -body {
    area::check $cases/garbled.lef fidmux__mux2i_1 $cases/limits.toml mux_area
} -returnCodes error -match glob -result {*has no SIZE for fidmux__mux2i_1}

test area-garbled-2 {a cell that the LEF lacks fails} -body {
    area::check $cases/eight_sites.lef fidmux__inv_1 $cases/limits.toml mux_area
} -returnCodes error -match glob -result {*has no SIZE for fidmux__inv_1}

test area-row-1 {a row with no max fails} -body {
    area::spec_max $cases/limits.toml no_bound
} -returnCodes error -match glob -result {*has no max}

test area-row-2 {an unknown row fails} -body {
    area::spec_max $cases/limits.toml mux_size
} -returnCodes error -match glob -result {*has no row mux_size}

test area-library-1 {the committed mux2i_1 meets the specification's area row} -body {
    lindex [area::check $root/lef/fidmux__mux2i_1.lef fidmux__mux2i_1 $root/signoff/fidmux.limits.toml mux_area] 2
} -result 1

cleanupTests
