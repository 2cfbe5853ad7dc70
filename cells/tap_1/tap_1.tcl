source tech/template.tcl

namespace eval template {
    begin tap_1 1
    rails
    tap_wells

    # substrate tap to VGND
    rect psubdiff 0.135 0.32 0.345 0.73
    tap_contact ptap 0.155 0.44 0.325 0.61
    rect locali 0.155 0 0.325 0.69

    # well tap to VPWR
    rect nsubdiff 0.135 2.6 0.345 3.01
    tap_contact ntap 0.155 2.72 0.325 2.89
    rect locali 0.155 2.64 0.325 3.33

    finish {VGND VPWR} 0
}
