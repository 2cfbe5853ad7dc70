namespace eval template {
    variable site 0.48
    variable height 3.33
    variable rail_width 0.48
    variable rail_li 0.17
    variable well_bottom 1.66
    variable well_overhang 0.19
    variable implant_overhang 0.19
    variable track_x0 0.24
    variable met1_y0 0.185
    variable met1_pitch 0.37
    variable gate_length 0.15
    variable endcap 0.13
    variable cut 0.17
    variable npc_space 0.27
    variable npc_enclosure 0.1
    variable implant_space 0.38
    variable width 0
    variable cell ""
    variable hints {}
}

proc template::units {um} {
    return [expr {round($um * 200)}]
}

proc template::rect {layer x1 y1 x2 y2} {
    if {$layer eq "polycont"} {
        npc_clear $x1 $x2
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc template::erase_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

# npc grows round every poly contact, and the kit's high-speed cells carry
# theirs to both side edges, so a whole npc spacing is kept from each edge
proc template::npc_clear {x1 x2} {
    variable width
    variable cell
    variable npc_space
    variable npc_enclosure
    foreach x [list $x1 $x2] {
        if {![string is double -strict $x]} {
            error "template: poly contact edge \"$x\" is not a number"
        }
    }
    if {$width <= 0} {
        error "template: poly contact drawn before begin"
    }
    set margin [units [expr {$npc_space + $npc_enclosure}]]
    if {[units [expr {min($x1, $x2)}]] < $margin || [units [expr {max($x1, $x2)}]] > [units $width] - $margin} {
        error "template: $cell: npc round the poly contact from $x1 to $x2 comes nearer than $npc_space to a side edge"
    }
}

# x of vertical track k, y of met1 track k
proc template::track {k} {
    variable track_x0
    variable site
    return [expr {$track_x0 + $k * $site}]
}

proc template::met1_track {k} {
    variable met1_y0
    variable met1_pitch
    return [expr {$met1_y0 + $k * $met1_pitch}]
}

proc template::begin {name sites} {
    variable site
    variable width
    variable cell
    variable hints
    set width [expr {$sites * $site}]
    set cell fidmux__$name
    set hints {}
    drc off
    snap internal
    load $cell -silent
    select top cell
    erase *
    return $width
}

# rails, wells, implants

proc template::rails {} {
    variable width
    variable height
    variable rail_width
    variable rail_li
    variable site
    set half [expr {$rail_width / 2.0}]
    set li [expr {$rail_li / 2.0}]
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        for {set x [track 0]} {$x < $width} {set x [expr {$x + $site}]} {
            via $x $y
        }
    }
}

# implant hints are set last, because later paint trims them
proc template::hint {layer rects} {
    variable hints
    dict set hints $layer $rects
}

proc template::apply_hints {} {
    variable hints
    dict for {layer rects} $hints {
        apply_hint $layer $rects
    }
}

proc template::apply_hint {layer rects} {
    set values {}
    foreach r $rects {
        foreach v $r {lappend values [units $v]}
    }
    property MASKHINTS_$layer $values
}

proc template::well_layers {} {
    variable width
    variable height
    variable well_bottom
    variable well_overhang
    rect nwell -$well_overhang $well_bottom [expr {$width + $well_overhang}] [expr {$height + $well_overhang}]
    rect pwell 0 0 $width [expr {$well_bottom - 0.36}]
    hint STDCELL [list [list 0 0 $width $height]]
}

proc template::wells {} {
    variable width
    variable height
    variable well_bottom
    variable implant_overhang
    set top [expr {$height + $implant_overhang}]
    well_layers
    hint NSDM [list [list 0 -$implant_overhang $width $well_bottom]]
    hint PSDM [list [list 0 $well_bottom $width $top]]
    hint HVTP [list [list 0 $well_bottom $width $top]]
}

# The tap's implant islands stop 0.38 short of the well edge and of the outer
# implant edges, as in the kit's tap cells, so that a neighbour's implant never
# joins them through a neck under 0.38. The kit's fill and decap cells start
# their psdm 5 nm below the well edge, hence the psdm island's 0.385.
proc template::tap_wells {} {
    variable width
    variable height
    variable well_bottom
    variable implant_overhang
    variable implant_space
    set bottom [expr {-$implant_overhang}]
    set top [expr {$height + $implant_overhang}]
    set p_top [expr {$well_bottom - 0.005 - $implant_space}]
    well_layers
    hint NSDM [list [list 0 $bottom $width [expr {$bottom + $implant_space}]] \
        [list 0 [expr {$well_bottom + $implant_space}] $width [expr {$top - $implant_space}]]]
    hint PSDM [list [list 0 [expr {$bottom + $implant_space}] $width $p_top] \
        [list 0 [expr {$top - $implant_space}] $width $top]]
}

# devices

# a diffusion strip: kind n or p, from x1 to x2, y1 to y2
proc template::diffusion {kind x1 y1 x2 y2} {
    rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
}

# a gate at x across the diffusion from y1 to y2; poly runs on to py1 and py2
proc template::gate {kind x y1 y2 {py1 ""} {py2 ""}} {
    variable gate_length
    variable endcap
    set half [expr {$gate_length / 2.0}]
    if {$py1 eq ""} {set py1 [expr {$y1 - $endcap}]}
    if {$py2 eq ""} {set py2 [expr {$y2 + $endcap}]}
    rect poly [expr {$x - $half}] $py1 [expr {$x + $half}] $py2
    rect [expr {$kind eq "n" ? "nfet" : "pfethvt"}] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# a diffusion contact column at x from y1 to y2 (the cut area), li1 over it
proc template::contact {kind x y1 y2} {
    variable cut
    set half [expr {$cut / 2.0}]
    rect [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect locali [expr {$x - $half}] [expr {$y1 - 0.08}] [expr {$x + $half}] [expr {$y2 + 0.08}]
}

# a tap contact: kind ntap or ptap
proc template::tap_contact {kind x1 y1 x2 y2} {
    rect [expr {$kind eq "ntap" ? "nsubdiffcont" : "psubdiffcont"}] $x1 $y1 $x2 $y2
    rect locali $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
}

# a poly contact at x y; the poly pad's long enclosure runs along dir and the li1's along li
proc template::poly_contact {x y {dir y} {li ""}} {
    variable cut
    set half [expr {$cut / 2.0}]
    if {$li eq ""} {set li $dir}
    lassign [expr {$dir eq "y" ? {0.05 0.08} : {0.08 0.05}}] px py
    rect poly [expr {$x - $half - $px}] [expr {$y - $half - $py}] [expr {$x + $half + $px}] [expr {$y + $half + $py}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$li eq "y"} {
        rect locali [expr {$x - $half}] [expr {$y - $half - 0.08}] [expr {$x + $half}] [expr {$y + $half + 0.08}]
    } else {
        rect locali [expr {$x - $half - 0.08}] [expr {$y - $half}] [expr {$x + $half + 0.08}] [expr {$y + $half}]
    }
}

# a diffusion contact with its li1 run to the rail: kind n (VGND) or p (VPWR)
proc template::tie {kind x y1 y2} {
    variable height
    contact $kind $x $y1 $y2
    if {$kind eq "n"} {
        rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] $height
    }
}

# an mcon at x y with its met1 pad
proc template::via {x y {dir x}} {
    variable cut
    set half [expr {$cut / 2.0}]
    rect locali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$dir eq "x"} {
        rect metal1 [expr {$x - $half - 0.06}] [expr {$y - $half - 0.03}] [expr {$x + $half + 0.06}] [expr {$y + $half + 0.03}]
    } else {
        rect metal1 [expr {$x - $half - 0.03}] [expr {$y - $half - 0.06}] [expr {$x + $half + 0.03}] [expr {$y + $half + 0.06}]
    }
}

proc template::wire {layer x1 y1 x2 y2 {w 0.17}} {
    set half [expr {$w / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# a signal pin: li1 on track k from y1 to y2
proc template::pin {name k y1 y2 direction} {
    set x [track $k]
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    label_port $name locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 signal $direction
}

proc template::label_port {name layer x1 y1 x2 y2 use direction} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    select area label
    port make
    port use $use
    port class $direction
    select clear
}

# port order as in the schematic's subcircuit
proc template::order {names} {
    set index 1
    foreach name $names {
        port $name index $index
        incr index
    }
}

# supply ports, outline and save
proc template::finish {ports {wells 1}} {
    variable width
    variable height
    variable cell
    variable well_bottom
    variable rail_width
    set half [expr {$rail_width / 2.0}]
    label_port VGND metal1 0 -$half $width $half ground inout
    label_port VPWR metal1 0 [expr {$height - $half}] $width [expr {$height + $half}] power inout
    if {$wells} {
        label_port VNB pwell 0.1 0.1 0.3 0.3 ground inout
        label_port VPB nwell 0.1 [expr {$height - 0.3}] 0.3 [expr {$height - 0.1}] power inout
    }
    property FIXED_BBOX "0 0 [units $width] [units $height]"
    property LEFclass CORE
    property LEFsite fidmux_unit
    property LEFsymmetry "X Y"
    order $ports
    apply_hints
    select top cell
    file mkdir build/mag build/gds build/lef
    set here [pwd]
    cd build/mag
    save $cell
    cd $here
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef
}
