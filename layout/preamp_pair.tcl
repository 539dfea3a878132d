# ----------------------------------------------------------------------------
# preamp_pair.tcl          Magic layout of the matched preamp pair
# ----------------------------------------------------------------------------
# Run from the project root, see layout/layout.mk. Only build/gds is written.

load preamp_pair_drawn -force
snap internal
set grid 200.0

# ============================================================================
# Drawing primitives, in um
# ============================================================================

proc iu {x} {
    global grid
    return [expr {int(round($x * $grid))}]
}

proc on_grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values [iu $xa] [iu $ya] [iu $xb] [iu $yb]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias with their landing pads
proc via1 {x y} {
    square m1 $x $y 0.43
    square m2 $x $y 0.43
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.46
    square m3 $x $y 0.46
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.52
    square m4 $x $y 0.52
    square via3 $x $y 0.32
}

proc via4 {x y} {
    square m4 $x $y 1.3
    square m5 $x $y 1.6
    square via4 $x $y 1.18
}

# vertical and horizontal wires of a given width
proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc hwire {layer y x0 x1 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc port_label {name layer x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name c $layer
    port make
}

# ============================================================================
# Transistors
# ============================================================================
# Each device comes from the kit generator with its guard ring, which is its
# body contact. The gate contacts and the guard ring's metal face the routing
# channel, and the body contact sits at the ring's corner on side -s, toward
# the array. Every terminal gets a via1 pad, recorded in the global list
# "terminals" as {half net x y}, and is later run to its track in metal2.

set terminals {}

# gate contact offset from the diffusion edge
set gate_offset(p) 0.32
set gate_offset(n) 0.275

proc mos {half type name x_ring y_edge w l nf nets gate body spread s {dir ""}} {
    global terminals gate_offset
    set gpc $gate_offset($type)
    set pitch [expr {$l + 2.0 * $spread}]
    set gx [expr {$nf * $pitch + 1.14}]
    set gy [expr {$w + $gpc + 0.985}]

    # pfets sit above the channel and face down, nfets below it and face up
    if {$dir eq ""} {
        set dir [expr {$type eq "p" ? -1 : 1}]
    }
    if {$dir < 0} {
        set options [list topc 0 botc 1 viagb 100]
    } else {
        set options [list topc 1 botc 0 viagt 100]
    }
    if {$type eq "p"} {
        set device sky130::sky130_fd_pr__pfet_01v8
    } else {
        set device sky130::sky130_fd_pr__nfet_01v8
    }
    set params [dict merge [${device}_defaults] \
        [list w $w l $l nf $nf gate_to_diffcont $spread] $options]

    # ring centre from the channel-side edge of the row
    set x_ring [on_grid $x_ring]
    set y_ring [on_grid [expr {$y_edge - $dir * $gy / 2.0}]]
    box values [iu [expr {$x_ring - $gx / 2.0}]] [iu [expr {$y_ring - $gy / 2.0}]] \
        [iu [expr {$x_ring - $gx / 2.0}]] [iu [expr {$y_ring - $gy / 2.0}]]
    set lower_left [lrange [box values] 0 1]
    magic::gencell $device $name {*}$params
    set bbox [cellname property [instance list celldef $name] FIXED_BBOX]
    set x0 [expr {([lindex $lower_left 0] - [lindex $bbox 0]) / 200.0}]
    set y0 [expr {([lindex $lower_left 1] - [lindex $bbox 1]) / 200.0}]
    set gx [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set gy [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]

    # diffusion centre, shifted off the ring centre by the one-sided gate contact
    set yc [expr {$y0 - $dir * ($gpc + 0.035) / 2.0}]
    mos_terminals $half $type $x0 $yc $w $nf $pitch $nets $gate $dir

    # body, at the corner of the guard ring
    set x_b [on_grid [expr {$x0 - $s * ($gx / 2.0 + 0.05)}]]
    set y_b [on_grid [expr {$y0 + $dir * $gy / 2.0}]]
    via1 $x_b $y_b
    lappend terminals [list $half $body $x_b $y_b]

    return [list $x0 $y0 $gx $gy]
}

# Contacts are moved off short gates so that neighbouring terminal pads, a
# half pitch apart, keep their metal2 spacing.
proc contact_spread {l} {
    return [expr {max(0.145, (1.29 - $l) / 2.0)}]
}

# source, drain and gate pads of a device centred on (x0, yc)
proc mos_terminals {half type x0 yc w nf pitch nets gate {dir ""}} {
    global terminals gate_offset
    if {$dir eq ""} {
        set dir [expr {$type eq "p" ? -1 : 1}]
    }
    set y_sd [on_grid [expr {$yc + $dir * max(0.0, $w / 2.0 - 0.215)}]]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [on_grid [expr {$x0 + ($j - $nf / 2.0) * $pitch}]]
        via1 $x $y_sd
        lappend terminals [list $half [lindex $nets $j] $x $y_sd]
    }
    set y_g [on_grid [expr {$yc + $dir * ($w / 2.0 + $gate_offset($type))}]]
    for {set k 0} {$k < $nf} {incr k} {
        set x [on_grid [expr {$x0 + ($k + 0.5 - $nf / 2.0) * $pitch}]]
        via1 $x $y_g
        lappend terminals [list $half $gate $x $y_g]
    }
}

# A device without guard ring or well of its own, for the small wells of the
# pseudo-resistors, with its diffusion centred on (xc, yc)
proc bare_mos {half type name xc yc w l nf nets gate spread} {
    global gate_offset
    set gpc $gate_offset($type)
    if {$type eq "p"} {
        set device sky130::sky130_fd_pr__pfet_01v8
        set options [list guard 0 dev_sub_type "" topc 0 botc 1]
    } else {
        set device sky130::sky130_fd_pr__nfet_01v8
        set options [list guard 0 topc 1 botc 0]
    }
    set params [dict merge [${device}_defaults] \
        [list w $w l $l nf $nf gate_to_diffcont $spread] $options]
    box values 0 0 0 0
    magic::gencell $device $name {*}$params

    # the cell spans the gate contacts on one side and the poly ends on the other
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set half_width [expr {($bx1 - $bx0) / 400.0}]
    set contact_side [expr {$w / 2.0 + $gpc + 0.165}]
    set y_low [expr {$type eq "p" ? $yc - $contact_side : $yc - $w / 2.0 - 0.13}]
    move to [iu [expr {$xc - $half_width}]] [iu $y_low]
    select clear
    mos_terminals $half $type $xc $yc $w $nf [expr {$l + 2.0 * $spread}] $nets $gate
}

# Pseudo-resistor pair: two single-finger devices end to end, their middle
# terminals joined by a well tap butted between the two diffusions, so the
# well is hardly larger than the devices. Returns the diffusion outline.
proc resistor_pair {half type name x_start s yc w l nets gate} {
    lassign $nets left_net mid_net right_net
    # the butted tap must stay 0.3 um from either gate
    set spread 0.155
    set half_length [expr {$l / 2.0 + $spread + 0.145}]
    set tap_length 0.4

    # the pair spans x_start to x_end, away from the array in direction s
    set length [expr {4 * $half_length + $tap_length}]
    set x_end [expr {$x_start + $s * $length}]
    set x_lo [expr {min($x_start, $x_end)}]
    bare_mos $half $type ${name}1 [expr {$x_lo + $half_length}] $yc $w $l 1 \
        [list $left_net $mid_net] $gate $spread
    bare_mos $half $type ${name}2 [expr {$x_lo + 3 * $half_length + $tap_length}] $yc $w $l 1 \
        [list $mid_net $right_net] $gate $spread
    set x_tap [expr {$x_lo + 2 * $half_length + $tap_length / 2.0}]
    set tap [expr {$type eq "p" ? "nsd" : "psd"}]
    set cut [expr {$type eq "p" ? "nsc" : "psc"}]
    rect $tap [expr {$x_tap - $tap_length / 2.0}] [expr {$yc - $w / 2.0}] \
        [expr {$x_tap + $tap_length / 2.0}] [expr {$yc + $w / 2.0}]
    square $cut $x_tap $yc 0.17
    rect li [expr {$x_tap - $tap_length / 2.0 - 0.2}] [expr {$yc - 0.085}] \
        [expr {$x_tap + $tap_length / 2.0 + 0.2}] [expr {$yc + 0.085}]
    return [list $x_lo [expr {$yc - $w / 2.0}] [expr {$x_lo + $length}] [expr {$yc + $w / 2.0}]]
}

# Isolated p-well: the hole rectangle gets a p-well, a deep n-well 1.1 um
# beyond it and an n-well ring 1.5 um wide, tapped on VREF in the corner
# that faces direction s. Returns the deep n-well outline.
proc isolated_pwell {half hx0 hy0 hx1 hy1 s} {
    global terminals
    rect pwell $hx0 $hy0 $hx1 $hy1
    rect dnwell [expr {$hx0 - 1.1}] [expr {$hy0 - 1.1}] [expr {$hx1 + 1.1}] [expr {$hy1 + 1.1}]
    rect nwell [expr {$hx0 - 1.5}] [expr {$hy0 - 1.5}] $hx0 [expr {$hy1 + 1.5}]
    rect nwell $hx1 [expr {$hy0 - 1.5}] [expr {$hx1 + 1.5}] [expr {$hy1 + 1.5}]
    rect nwell $hx0 [expr {$hy0 - 1.5}] $hx1 $hy0
    rect nwell $hx0 $hy1 $hx1 [expr {$hy1 + 1.5}]
    set xt [expr {$s > 0 ? $hx1 + 0.75 : $hx0 - 0.75}]
    set yt [expr {$hy1 + 0.75}]
    square nsd $xt $yt 0.6
    square nsc $xt $yt 0.17
    square li $xt $yt 0.43
    square mcon $xt $yt 0.17
    via1 $xt $yt
    lappend terminals [list $half VREF $xt $yt]
    return [list [expr {$hx0 - 1.1}] [expr {$hy0 - 1.1}] [expr {$hx1 + 1.1}] [expr {$hy1 + 1.1}]]
}

# Pseudo-resistor strip: one n-diffusion 0.42 um wide crossed by the gates
# of the pair, the fast-start switch and its dummies, so that SUM and FOL
# each sit on two short shared diffusions with one contact each. The ends
# carry a butted p-tap with the MIDN contact. Gate contacts alternate above
# (dummies) and below (switch) the strip, the pair's at the outer ends, and
# the metal pads of SUM and FOL sit on their own diffusions while those of
# RST and RSTB are carried out over the long gates. Returns the outline to
# be held by the p-well.
proc strip_tab {x y up {neck 0.15}} {
    # gate contact on a poly tab, its licon 0.22 um clear of the diffusion,
    # joined to the gate by a neck as wide as the gate
    set yc [expr {$y + $up * 0.52}]
    rect poly [expr {$x - $neck / 2.0}] [expr {$y + $up * 0.2}] [expr {$x + $neck / 2.0}] $yc
    rect poly [expr {$x - 0.135}] [expr {$yc - 0.165}] [expr {$x + 0.135}] [expr {$yc + 0.165}]
    square pc $x $yc 0.17
    rect li [expr {$x - 0.165}] [expr {$yc - 0.165}] [expr {$x + 0.165}] [expr {$yc + 0.165}]
    return $yc
}

# li over a diffusion or tap contact, 0.08 um past it towards +x and +y
proc contact_li {x0 x1 y} {
    rect li [expr {min($x0, $x1) - 0.165}] [expr {$y - 0.085}] [expr {max($x0, $x1) + 0.165}] [expr {$y + 0.165}]
}

proc strip_pad {half net x y} {
    global terminals
    square mcon $x $y 0.17
    via1 $x $y
    lappend terminals [list $half $net $x $y]
}

proc pseudo_strip {half x_start s yc gates nets {lengths {}}} {
    array set seg_len $lengths
    set w 0.42
    set contact_seg 0.28
    set end_seg 0.31
    set tap_len 0.4
    proc ux {u} "return \[expr {$x_start + $s * \$u}\]"

    # segment layout along u, from the array outward
    set u 0.0
    set gate_spans {}
    set contacts {}
    set n [expr {[llength $gates] / 3}]
    set u [expr {$u + $tap_len}]
    lappend contacts [list [lindex $nets 0] [expr {$u + 0.06 + 0.085}]]
    set u [expr {$u + $end_seg}]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lrange $gates [expr {3 * $k}] [expr {3 * $k + 2}]] name l gate
        lappend gate_spans [list $name $gate $u [expr {$u + $l}]]
        set u [expr {$u + $l}]
        if {$k < $n - 1} {
            set net [lindex $nets [expr {$k + 1}]]
            lappend contacts [list $net [expr {$u + 0.055 + 0.085}]]
            set u [expr {$u + ([info exists seg_len($net)] ? $seg_len($net) : $contact_seg)}]
        }
    }
    lappend contacts [list [lindex $nets end] [expr {$u + 0.055 + 0.085}]]
    set u_diff1 [expr {$u + $end_seg}]
    set u_end [expr {$u_diff1 + $tap_len}]

    # diffusion and butted taps
    rect ndiff [ux $tap_len] [expr {$yc - $w / 2.0}] [ux $u_diff1] [expr {$yc + $w / 2.0}]
    foreach {t0 t1} [list 0.0 $tap_len $u_diff1 $u_end] {
        rect psd [ux $t0] [expr {$yc - $w / 2.0}] [ux $t1] [expr {$yc + $w / 2.0}]
        square psc [ux [expr {($t0 + $t1) / 2.0}]] $yc 0.17
    }

    # gates, each 0.13 um past the diffusion
    foreach g $gate_spans {
        lassign $g name gate g0 g1
        rect poly [ux $g0] [expr {$yc - $w / 2.0 - 0.13}] [ux $g1] [expr {$yc + $w / 2.0 + 0.13}]
    }

    # diffusion contacts
    foreach c $contacts {
        lassign $c net uc
        square ndc [ux $uc] $yc 0.17
    }

    # MIDN at both ends: tap, end contact and the long gate's tab joined in li
    set first [lindex $gate_spans 0]
    set last [lindex $gate_spans end]
    foreach {t_mid c_u g_u} [list [expr {$tap_len / 2.0}] [lindex $contacts 0 1] [expr {[lindex $first 2] + 0.5}] \
                                  [expr {($u_diff1 + $u_end) / 2.0}] [lindex $contacts end 1] [expr {[lindex $last 3] - 0.5}]] {
        set y_tab [strip_tab [ux $g_u] $yc 1 0.27]
        contact_li [ux $t_mid] [ux $c_u] $yc
        rect li [ux [expr {$c_u - 0.085}]] $yc [ux [expr {$c_u + 0.085}]] [expr {$y_tab + 0.085}]
        rect li [ux [expr {$c_u - 0.085}]] [expr {$y_tab - 0.085}] [ux $g_u] [expr {$y_tab + 0.085}]
        strip_pad $half MIDN [on_grid [ux $c_u]] $yc
    }

    # SUM and FOL: the two contacts of each net joined in li over the dummy
    set inner [lrange $contacts 1 end-1]
    set inner_nets {}
    foreach c $inner {
        lassign $c net uc
        if {$net ni $inner_nets} {lappend inner_nets $net}
        lappend spots($net) $uc
    }
    foreach net $inner_nets {
        set ua [tcl::mathfunc::min {*}$spots($net)]
        set ub [tcl::mathfunc::max {*}$spots($net)]
        contact_li [ux $ua] [ux $ub] $yc
        strip_pad $half $net [on_grid [ux [expr {($ua + $ub) / 2.0}]]] $yc
    }

    # short gates: dummies' tabs above, the switch's below
    set dummy_tabs {}
    foreach g [lrange $gate_spans 1 end-1] {
        lassign $g name gate g0 g1
        set up [expr {$gate eq "RST" ? -1 : 1}]
        set x_tab [ux [expr {($g0 + $g1) / 2.0}]]
        set y_tab [strip_tab $x_tab $yc $up [expr {$g1 - $g0}]]
        if {$gate eq "RST"} {
            set rst_tab [list $x_tab $y_tab]
        } else {
            lappend dummy_tabs [list $x_tab $y_tab]
        }
    }

    # RSTB: tabs joined in li, carried out in metal1 over the outer long gate
    lassign [lindex $dummy_tabs 0] xa y_b
    lassign [lindex $dummy_tabs end] xb -
    rect li [expr {min($xa, $xb) - 0.085}] [expr {$y_b - 0.085}] [expr {max($xa, $xb) + 0.085}] [expr {$y_b + 0.085}]
    square mcon $xb $y_b 0.17
    set x_rstb [on_grid [ux [expr {[lindex $last 2] + 2.0}]]]
    hwire m1 $y_b [expr {min($xb, $x_rstb) - 0.2}] [expr {max($xb, $x_rstb) + 0.2}] 0.29
    via1 $x_rstb $y_b
    global terminals
    lappend terminals [list $half RSTB $x_rstb $y_b]

    # RST: carried out the other way, over the inner long gate
    lassign $rst_tab xr y_r
    square mcon $xr $y_r 0.17
    set x_rst [on_grid [ux [expr {[lindex $first 3] - 2.0}]]]
    hwire m1 $y_r [expr {min($xr, $x_rst) - 0.2}] [expr {max($xr, $x_rst) + 0.2}] 0.29
    via1 $x_rst $y_r
    lappend terminals [list $half RST $x_rst $y_r]

    # a well tap under the middle, within 15 um of every diffusion
    set x_mid [ux [lindex $inner 0 1]]
    set y_tap [expr {$yc - 1.25}]
    square psd $x_mid $y_tap 0.42
    square psc $x_mid $y_tap 0.17
    contact_li $x_mid $x_mid $y_tap

    return [list [expr {min($x_start, [ux $u_end])}] [expr {$yc - 1.7}] \
                 [expr {max($x_start, [ux $u_end])}] [expr {$yc + 0.9}]]
}

# ============================================================================
# MIM capacitor array
# ============================================================================
# Active units fill 11 columns by 7 rows around the array centre, with one
# ring of dummy units around them. Each active row holds one channel's units
# (channel A rows -3, 1 and 2, channel B rows 3, -1 and -2), and each row's
# middle unit is a feedback unit, so both channels' input and feedback units
# share the centre. The map is its own mirror image about the horizontal axis
# with the channels exchanged. Row 0 is dummies. Dummies have both plates on
# AVSS. The input units' bottom plates are the preamp inputs behind the input
# switches (PA, PB).

set pitch_x 18.0
set pitch_y 17.0
set cap_params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 15 l 15}]

# bottom plate of a unit facing right, about the unit's centre
set plate_near -7.7
set plate_far   9.16
set strip_dx    8.3

set channel_rows(A) {-3 1 2}
set channel_rows(B) {3 -1 -2}
set feedback_units(A) {{0 -3} {0 1} {0 2}}
set feedback_units(B) {{0 3} {0 -1} {0 -2}}

proc unit_role {c r} {
    global channel_rows feedback_units
    if {abs($c) == 6 || abs($r) == 4 || $r == 0} {return dummy}
    foreach channel {A B} {
        if {[lsearch -exact $feedback_units($channel) [list $c $r]] >= 0} {return OUT$channel}
    }
    foreach channel {A B} {
        if {[lsearch -exact $channel_rows($channel) $r] >= 0} {return IN$channel}
    }
    error "row $r belongs to no channel"
}

# Units right of the axis face right and those left of it are flipped, so the
# plates are mirrored about the axis. The middle column faces left above the
# centre, so the array is also its own image through the centre.
proc unit_facing {c r} {
    if {$c > 0 || ($c == 0 && $r <= 0)} {return 1}
    return -1
}

proc plate_edges {c r} {
    global pitch_x plate_near plate_far
    set x [expr {$c * $pitch_x}]
    set f [unit_facing $c $r]
    return [lsort -real [list [expr {$x + $f * $plate_near}] [expr {$x + $f * $plate_far}]]]
}

# where the bottom plate leaves the top plate, and its vias land
proc strip_x {c r} {
    global pitch_x strip_dx
    return [expr {$c * $pitch_x + [unit_facing $c $r] * $strip_dx}]
}

# Bottom plate straps in metal2 under a row of channel A, offset from the row
# centre; channel B's are mirrored about the row centre, so each row of B is
# the image of a row of A through the array centre. Summing node straps run
# on metal5 along the row centre.
array set strap_dy {IN -5.0 OUT 5.0}
array set channel_sign {A 1 B -1}

proc strap_y {net r} {
    global pitch_y strap_dy channel_sign
    set channel [string index $net end]
    set kind [string range $net 0 end-1]
    return [expr {$r * $pitch_y + $channel_sign($channel) * $strap_dy($kind)}]
}

# bus positions beside the array
set array_half [expr {6 * $pitch_x + $plate_far}]
set x_in(A)  [expr {-$array_half - 1.5}]
set x_out(A) [expr {$x_in(A) - 1.5}]
set x_sum(A) [expr {$x_out(A) - 2.5}]
set x_in(B)  [expr {$array_half + 1.5}]
set x_out(B) [expr {$x_in(B) + 1.5}]
set x_sum(B) [expr {$x_out(B) + 2.5}]

# A strap stops the build if it would touch another net's strap in its row.
proc strap {layer net y x0 x1 width} {
    global row_straps
    foreach other $row_straps {
        lassign $other o_layer o_net o_y o_x0 o_x1 o_width
        if {$o_layer ne $layer || $o_net eq $net} continue
        set gap [expr {abs($y - $o_y) - ($width + $o_width) / 2.0}]
        if {$gap < 1.6 && $x0 < $o_x1 + 1.6 && $o_x0 < $x1 + 1.6} {
            error "straps of $net and $o_net meet at y = $y"
        }
    }
    lappend row_straps [list $layer $net $y $x0 $x1 $width]
    hwire $layer $y $x0 $x1 $width
}

proc place_unit {index c r} {
    global pitch_x pitch_y cap_params plate_near plate_far
    set x [expr {$c * $pitch_x}]
    set y [expr {$r * $pitch_y}]
    box values [iu [expr {$x + $plate_near}]] [iu [expr {$y - 7.7}]] \
        [iu [expr {$x + $plate_near}]] [iu [expr {$y - 7.7}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$index {*}$cap_params
    if {[unit_facing $c $r] < 0} {
        select cell C$index
        sideways
        move to [iu [expr {$x - $plate_far}]] [iu [expr {$y - 7.7}]]
        select clear
    }
}

proc draw_array {} {
    global pitch_x pitch_y x_in x_out x_sum row_straps
    set index 0
    for {set r -4} {$r <= 4} {incr r} {
        set y [expr {$r * $pitch_y}]
        set row_straps {}
        foreach net {INA OUTA AVSS OUTB INB} {set reach($net) {}}
        set sum_reach(A) {}
        set sum_reach(B) {}
        set ring_avss {}
        for {set c -6} {$c <= 6} {incr c} {
            set x [expr {$c * $pitch_x}]
            set f [unit_facing $c $r]
            set role [unit_role $c $r]
            place_unit $index $c $r
            incr index
            if {$role eq "dummy"} {
                # top plate to bottom plate
                rect m4 [expr {$x + $f * 7.0}] [expr {$y - 1.0}] [expr {$x + $f * 8.9}] [expr {$y + 1.0}]
                if {abs($c) == 6 || abs($r) == 4} {
                    # ring units joined in metal3
                    if {abs($r) == 4 && $c < 6} {
                        set right [lindex [plate_edges $c $r] 1]
                        set left [lindex [plate_edges [expr {$c + 1}] $r] 0]
                        rect m3 [expr {$right - 0.16}] [expr {$y - 7.7}] [expr {$left + 0.2}] [expr {$y + 7.7}]
                    }
                    if {abs($c) == 6 && $r < 4} {
                        lassign [plate_edges $c $r] x0 x1
                        rect m3 $x0 [expr {$y + 7.5}] $x1 [expr {$y + $pitch_y - 7.5}]
                    }
                    if {abs($c) == 6 && abs($r) < 4} {lappend ring_avss [strip_x $c $r]}
                } else {
                    via2 [strip_x $c $r] $y
                    lappend reach(AVSS) [strip_x $c $r]
                }
                continue
            }
            set channel [string index $role end]
            via2 [strip_x $c $r] [strap_y $role $r]
            lappend reach($role) [strip_x $c $r]
            via4 $x $y
            lappend sum_reach($channel) $x
        }

        # bottom plate straps to the buses beside the array
        foreach net {INA OUTA INB OUTB} {
            if {$reach($net) eq {}} continue
            set channel [string index $net end]
            set bus [expr {[string match IN* $net] ? $x_in($channel) : $x_out($channel)}]
            set ys [strap_y $net $r]
            set xs [concat $reach($net) $bus]
            strap m2 $net $ys [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] 0.5
            via2 $bus $ys
        }
        if {$reach(AVSS) ne {}} {
            foreach xv $ring_avss {via2 $xv $y}
            set xs [concat $reach(AVSS) $ring_avss]
            strap m2 AVSS $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] 0.5
        }

        # summing node straps
        foreach channel {A B} {
            if {$sum_reach($channel) eq {}} continue
            set xs [concat $sum_reach($channel) $x_sum($channel)]
            strap m5 SUM$channel $y [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] 1.6
        }
    }
}

# ============================================================================
# One channel
# ============================================================================
# Rows run outward from the array, pfets above the routing channel and nfets
# below it. Every net of a row has its own metal3 track in that row's half
# of the channel. Nets of both halves meet on a vertical metal4 jumper, and
# the shared nets continue on metal4 spines to the bus under the array.

# device rows, from the array outward: name w l nf {contact nets} gate body
# Contact nets run away from the array in channel B and are mirrored in A.
# Each matched group has a dummy of its own size at either end, all of whose
# terminals sit on the supply.
set p_row {
    XDP1  10    1    1 {AVDD AVDD}            AVDD AVDD
    XM1a  10    1    2 {N1 CS N1}             SUM  CS
    XM2a  10    1    2 {N2 CS N2}             VREF CS
    XM2b  10    1    2 {N2 CS N2}             VREF CS
    XM1b  10    1    2 {N1 CS N1}             SUM  CS
    XDP2  10    1    1 {AVDD AVDD}            AVDD AVDD
    XDP3  10.42 1    1 {AVDD AVDD}            AVDD AVDD
    XM7Ca 10.42 1    3 {X D7 X D7}            VBPC AVDD
    XM8Ca 10.42 1    3 {OUT D8 OUT D8}        VBPC AVDD
    XM8Cb 10.42 1    3 {OUT D8 OUT D8}        VBPC AVDD
    XM7Cb 10.42 1    3 {X D7 X D7}            VBPC AVDD
    XDP4  10.42 1    1 {AVDD AVDD}            AVDD AVDD
    XDP5  12.5  4    1 {AVDD AVDD}            AVDD AVDD
    XM7a  12.5  4    1 {D7 AVDD}              X    AVDD
    XM8a  12.5  4    1 {D8 AVDD}              X    AVDD
    XM8b  12.5  4    1 {D8 AVDD}              X    AVDD
    XM7b  12.5  4    1 {D7 AVDD}              X    AVDD
    XDP6  12.5  4    1 {AVDD AVDD}            AVDD AVDD
    XMT   10.42 8    6 {CS AVDD CS AVDD CS AVDD CS} VBP AVDD
    XDP7  4     16   1 {AVDD AVDD}            AVDD AVDD
    XML3  4     16   1 {M3 AVDD}              LD   AVDD
    XML4  4     16   1 {M4 AVDD}              LD   AVDD
    XDP8  4     16   1 {AVDD AVDD}            AVDD AVDD
    XML3C 8     1    1 {LD M3}                LD   AVDD
    XML4C 8     1    1 {LP M4}                LD   AVDD
    XMLSP 0.42  0.15 1 {LP OUT}               RSTB AVDD
}
set n_row {
    XMF   4     12.5 1 {VFD FOL}              LP   AVSS
    XMFS  8.1   8    1 {FOL AVSS}             VBN  AVSS
    XM5C  10    1    1 {X D5}                 VBNC AVSS
    XM6C  10    1    1 {OUT D6}               VBNC AVSS
    XDN1  10    5    1 {AVSS AVSS}            AVSS AVSS
    XM3a  10    5    1 {N1 AVSS}              N1   AVSS
    XM4a  10    5    1 {N2 AVSS}              N2   AVSS
    XM4b  10    5    1 {N2 AVSS}              N2   AVSS
    XM3b  10    5    1 {N1 AVSS}              N1   AVSS
    XDN2  10    5    1 {AVSS AVSS}            AVSS AVSS
    XM5a  10    5    2 {D5 AVSS D5}           N1   AVSS
    XM6a  10    5    2 {D6 AVSS D6}           N2   AVSS
    XM6b  10    5    2 {D6 AVSS D6}           N2   AVSS
    XM5b  10    5    2 {D5 AVSS D5}           N1   AVSS
    XDN3  10    5    1 {AVSS AVSS}            AVSS AVSS
    XDN4  4     16   1 {AVSS AVSS}            AVSS AVSS
    XML1  4     16   1 {M1 LT}                OUT  AVSS
    XML2  4     16   1 {M2 LT}                LP   AVSS
    XDN5  4     16   1 {AVSS AVSS}            AVSS AVSS
    XML1C 4     1    1 {LD M1}                OUT  AVSS
    XML2C 4     1    1 {LP M2}                LP   AVSS
    XMLT1 0.42  16   1 {LT LT1}               VBN  AVSS
    XMLT2 0.42  16   1 {LT1 LT2}              VBN  AVSS
    XMLT3 0.42  16   1 {LT2 LT3}              VBN  AVSS
    XMLT4 0.42  16   1 {LT3 AVSS}             VBN  AVSS
    XMLS  0.42  0.15 1 {LP OUT}               RST  AVSS
}
# low-pass capacitor of each channel, a row of its own under the n row:
# name w l nf count
set lp_capacitor {XMLC 20 10 4 6}
# the pseudo-resistor strip, nearest the array, in an isolated p-well:
# gates from the array outward as name l gate, with the diffusion net before
# each gate and after the last
set strip_gates {
    XMN1  18    MIDN
    XMSD  0.15  RSTB
    XMSW  0.3   RST
    XMN2  18    MIDN
}
set strip_nets {MIDN SUM SUM FOL MIDN}
# FOL's one diffusion is drawn as long as SUM's two, so both ends of the
# pseudo-resistor carry about the same junction to the p-well
set strip_lengths {FOL 1.40}
# input switch and clamp of each channel, between the pin IN and the
# preamp input PIN on the input capacitors
set input_row {
    XMC   2     0.15 1 {IN PIN}               CONN AVSS
    XMG   0.42  0.15 1 {PIN AVSS}             RST  AVSS
}
# reset and input connect drivers, shared by both channels and drawn once on
# the array's axis above the bus, left to right: name type w l nf {contact
# nets} gate body
set drivers {
    XMDP  p 0.42  4    1 {CONN AVDD}          RST   AVDD
    XMIP  p 0.42  2    1 {RST AVDD}           RST_N AVDD
    XMIN  n 0.42  0.15 1 {RST AVSS}           RST_N AVSS
    XMDN  n 0.42  0.15 1 {CONN AVSS}          RST   AVSS
    XMBN  n 0.42  0.15 1 {RSTB AVSS}          RST   AVSS
    XMBP  p 0.42  0.15 1 {RSTB AVDD}          RST   AVDD
}

set device_gap 2.2

# metal3 tracks of each half, top to bottom; SUM lies between quiet nets
set p_tracks {AVDD VBP CS D7 D8 X OUT N1 N2 LD M3 M4 LP RSTB VBPC SUM VREF}
set n_tracks {VREF SUM MIDN VBNC FOL OUT X N1 N2 D5 D6 VFD LP LD M1 M2 LT LT1 LT2 LT3 RSTB RST CONN PIN IN VBN AVSS}
set track_pitch 1.0
set row_p_edge 24.0
set row_n_edge [expr {$row_p_edge - 3.0 - ([llength $p_tracks] + [llength $n_tracks]) * $track_pitch}]

# shared nets on the bus under the array, top to bottom; RST_N runs only
# under the drivers
set bus_nets {VREF VFD VBNC VBN VBPC VBP CONN RST RSTB AVSS AVDD RST_N}
set bus_top -80.0
set bus_pitch 2.0

# A net without a track stops the build, so that a device added to a row
# cannot land on another net's track.
proc track_y {half net} {
    global p_tracks n_tracks row_p_edge row_n_edge track_pitch
    set tracks [expr {$half eq "p" ? $p_tracks : $n_tracks}]
    set k [lsearch -exact $tracks $net]
    if {$k < 0} {error "net $net has no track in the $half half of the channel"}
    if {$half eq "p"} {
        return [expr {$row_p_edge - 1.5 - $k * $track_pitch}]
    }
    return [expr {$row_n_edge + 1.5 + ([llength $tracks] - 1 - $k) * $track_pitch}]
}

proc bus_y {net} {
    global bus_nets bus_top bus_pitch
    set k [lsearch -exact $bus_nets $net]
    if {$k < 0} {error "net $net has no bus track"}
    return [expr {$bus_top - $k * $bus_pitch}]
}

# nets listed from the array outward, in drawing order on side s
proc facing {s nets} {
    return [expr {$s > 0 ? $nets : [lreverse $nets]}]
}

# one row of devices from cursor outward on side; returns the row's end
proc device_row {type side s devices edge cursor} {
    global device_gap
    foreach {name w l nf nets gate body} $devices {
        set spread [contact_spread $l]
        set gx [expr {$nf * ($l + 2 * $spread) + 1.14}]
        set x [expr {$cursor + $s * $gx / 2.0}]
        mos $type $type ${name}_$side $x $edge $w $l $nf [facing $s $nets] $gate $body $spread $s
        set cursor [expr {$cursor + $s * ($gx + $device_gap)}]
    }
    return $cursor
}

proc draw_channel {side} {
    global terminals p_row n_row strip_gates strip_nets strip_lengths input_row lp_capacitor
    global device_gap x_in
    global row_p_edge row_n_edge p_tracks n_tracks x_sum x_out bus_nets bus_top

    # side is A (left of the array) or B (right)
    set s [expr {$side eq "A" ? -1 : 1}]
    set terminals {}
    set start [expr {$x_sum($side) + $s * 6.0}]

    # pfet row
    set p_end [device_row p $side $s $p_row $row_p_edge [expr {$start + $s * 2.0}]]

    # pseudo-resistor strip in the isolated p-well on MIDN, inside a deep
    # n-well with its n-well ring on VREF
    set yc [expr {$row_n_edge - 1.4}]
    lassign [pseudo_strip n [expr {$start + $s * 0.4}] $s $yc $strip_gates $strip_nets $strip_lengths] hx0 hy0 hx1 hy1
    set hx0 [on_grid [expr {$hx0 - 0.4}]]
    set hx1 [on_grid [expr {$hx1 + 0.4}]]
    set well(pw) [list $hx0 [on_grid $hy0] $hx1 [on_grid $hy1]]
    set well(dnw) [isolated_pwell n {*}$well(pw) [expr {-$s}]]
    set cursor [expr {$s > 0 ? $hx1 : $hx0}]

    # nfet row
    set cursor [expr {$cursor + $s * 5.0}]
    set n_end [device_row n $side $s [concat $input_row $n_row] $row_n_edge $cursor]
    set outer [expr {$s > 0 ? max($p_end, $n_end) : min($p_end, $n_end)}]

    # jumpers between the halves: near the array for the preamp's own nodes,
    # spines at the outer edge for the rest
    set jumper(SUM) [expr {$x_sum($side) + $s * 2.0}]
    set jumper(OUT) [expr {$x_sum($side) + $s * 3.2}]
    set jumper(FOL) [expr {$x_sum($side) + $s * 4.4}]
    set k 0
    foreach net {VREF VFD VBNC VBN VBPC VBP CONN RST RSTB AVSS AVDD X N1 N2 LD LP} {
        set jumper($net) [expr {$outer + $s * (1.0 + $k * 1.2)}]
        incr k
    }

    # stubs from the terminals to their tracks
    foreach t $terminals {
        lassign $t half net x y
        set yt [track_y $half $net]
        vwire m2 $x $y $yt 0.43
        via2 $x $yt
        lappend reach($half,$net) $x
    }

    # jumpers and spines
    foreach net [array names jumper] {
        set ys {}
        foreach half {p n} {
            if {[info exists reach($half,$net)]} {
                set yt [track_y $half $net]
                lappend ys $yt
                lappend reach($half,$net) $jumper($net)
                via3 $jumper($net) $yt
            }
        }
        if {[lsearch -exact $bus_nets $net] >= 0} {
            set yb [bus_y $net]
            lappend ys $yb
            via3 $jumper($net) $yb
        }
        if {[llength $ys] > 1} {
            vwire m4 $jumper($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.6
        }
    }

    # low-pass capacitor row over the bus, terminals facing the bus: the
    # sources, drains and rings drop to AVSS on the bus, the gates join on a
    # metal3 line of their own that climbs in metal4 to the LP track
    set terminals {}
    lassign $lp_capacitor name w l nf count
    set spread 0.145
    set gx [expr {$nf * ($l + 2 * $spread) + 1.14}]
    set cursor [expr {$start + $s * 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set nets [lrepeat [expr {$nf + 1}] AVSS]
        mos n n ${name}${k}_$side [expr {$cursor + $s * $gx / 2.0}] [expr {$bus_top + 6.0}] \
            $w $l $nf $nets LP AVSS $spread $s -1
        set cursor [expr {$cursor + $s * ($gx + $device_gap)}]
    }
    set y_lp [expr {$bus_top + 2.5}]
    set lp_xs {}
    foreach t $terminals {
        lassign $t half net x y
        if {$net eq "LP"} {
            vwire m2 $x $y $y_lp 0.43
            via2 $x $y_lp
            lappend lp_xs $x
        } else {
            vwire m2 $x $y [bus_y $net] 0.43
            via2 $x [bus_y $net]
        }
    }
    hwire m3 $y_lp [expr {[tcl::mathfunc::min {*}$lp_xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$lp_xs] + 0.3}] 0.52
    set x_lp [lindex $lp_xs 0]
    via3 $x_lp $y_lp
    via3 $x_lp [track_y n LP]
    vwire m4 $x_lp $y_lp [track_y n LP] 0.6
    lappend reach(n,LP) $x_lp

    # connections to the array: summing node up to metal5, output on metal3
    lappend reach(p,SUM) $x_sum($side)
    via3 $x_sum($side) [track_y p SUM]
    via4 $x_sum($side) [track_y p SUM]
    lappend reach(p,OUT) $x_out($side)

    # the preamp input hops over the output bus in metal4 to the input bus
    set x_hop [expr {$x_out($side) + $s * 1.0}]
    set y_pin [track_y n PIN]
    lappend reach(n,PIN) $x_hop
    via3 $x_hop $y_pin
    hwire m4 $y_pin $x_hop $x_in($side) 0.52
    via3 $x_in($side) $y_pin

    # tracks
    foreach key [array names reach] {
        lassign [split $key ,] half net
        set xs $reach($key)
        hwire m3 [track_y $half $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.52
    }

    # well port, its label just past the track's first via
    set midn_name [expr {$side eq "A" ? "PWA" : "PWB"}]
    port_label $midn_name m3 [expr {[tcl::mathfunc::min {*}$reach(n,MIDN)] - 0.25}] [track_y n MIDN]
    port_label IN$side m3 [expr {[tcl::mathfunc::min {*}$reach(n,IN)] - 0.25}] [track_y n IN]
    return [list [expr {$outer + $s * 18.0}] [array get well]]
}

# ============================================================================
# Shared drivers
# ============================================================================
# The drivers sit centred on the array's axis between the array and the bus,
# facing the bus, and every terminal drops in metal2 straight to its bus
# track. Returns the span of the RST_N track.

proc draw_drivers {} {
    global drivers device_gap terminals bus_top
    set total [expr {-$device_gap}]
    foreach {name type w l nf nets gate body} $drivers {
        set total [expr {$total + $nf * ($l + 2 * [contact_spread $l]) + 1.14 + $device_gap}]
    }

    set terminals {}
    set cursor [expr {-$total / 2.0}]
    foreach {name type w l nf nets gate body} $drivers {
        set spread [contact_spread $l]
        set gx [expr {$nf * ($l + 2 * $spread) + 1.14}]
        set x [expr {$cursor + $gx / 2.0}]
        set s [expr {$x < 0 ? -1 : 1}]
        mos $type $type $name $x [expr {$bus_top + 1.0}] $w $l $nf $nets $gate $body $spread $s -1
        set cursor [expr {$cursor + $gx + $device_gap}]
    }

    set reach {}
    foreach t $terminals {
        lassign $t half net x y
        set yb [bus_y $net]
        vwire m2 $x $y $yb 0.43
        via2 $x $yb
        if {$net eq "RST_N"} {lappend reach $x}
    }
    return [list [tcl::mathfunc::min {*}$reach] [tcl::mathfunc::max {*}$reach]]
}

# ============================================================================
# Build
# ============================================================================

draw_array
set extent(A) [draw_channel A]
set extent(B) [draw_channel B]
set rst_n_span [draw_drivers]

# summing node and output buses beside the array
foreach side {A B} {
    set y_lo [expr {-3 * $pitch_y - 6.5}]
    set y_hi [expr {3 * $pitch_y + 6.5}]
    vwire m5 $x_sum($side) [expr {min($y_lo, [track_y p SUM] - 0.8)}] $y_hi 1.6
    vwire m3 $x_out($side) [expr {min($y_lo, [track_y p OUT])}] $y_hi 0.6
    vwire m3 $x_in($side) $y_lo $y_hi 0.6
}

# dummy ring to AVSS
foreach c {-6 6} {
    set x [expr {$c * $pitch_x + [unit_facing $c -4] * 8.9}]
    set y [expr {-4 * $pitch_y}]
    vwire m4 $x [bus_y AVSS] $y 0.6
    via3 $x [bus_y AVSS]
}

# bus under the array
set bus_left  [expr {[lindex $extent(A) 0] - 0.5}]
set bus_right [expr {[lindex $extent(B) 0] + 0.5}]
foreach net $bus_nets {
    if {$net eq "RST_N"} continue
    set width [expr {[string match AV* $net] ? 1.2 : 0.6}]
    hwire m3 [bus_y $net] $bus_left $bus_right $width
}
lassign $rst_n_span x0 x1
hwire m3 [bus_y RST_N] [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] 0.6

# ports
foreach net $bus_nets {
    if {$net in {RST RSTB CONN RST_N}} continue
    port_label $net m3 [expr {$bus_left + 1.0}] [bus_y $net]
}
port_label RST_N m3 $x0 [bus_y RST_N]
port_label OUTA m3 $x_out(A) 0
port_label OUTB m3 $x_out(B) 0

# well figures for the well junction netlist
foreach side {A B} {
    array unset well
    array set well [lindex $extent($side) 1]
    foreach kind [lsort [array names well]] {
        lassign $well($kind) x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set perim [expr {2 * (($x1 - $x0) + ($y1 - $y0))}]
        puts [format "well %s %s area %.2f um2 perimeter %.2f um" $side $kind $area $perim]
    }
}

select top cell
set size [box values]
puts [format "pair %.2f x %.2f um" [expr {([lindex $size 2] - [lindex $size 0]) / 200.0}] \
    [expr {([lindex $size 3] - [lindex $size 1]) / 200.0}]]

# One flat cell, so that the implants of the butted well taps are generated
# against the diffusions of the devices beside them.
flatten preamp_pair
load preamp_pair
file mkdir build/gds
gds write build/gds/preamp_pair.gds
quit -noprompt
