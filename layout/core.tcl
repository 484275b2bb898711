# ----------------------------------------------------------------------------
# core.tcl
# Magic drawing of the core, three RFBA cells and the CE stage
# ----------------------------------------------------------------------------

# Run from the project root by make, which first writes the npn13G2 GDS that
# the table asks for. Lengths are in um.

# ----------------------------------------------------------------------------
# Device table, as in rfba_cell.sch and ce_stage.sch
# ----------------------------------------------------------------------------

#   name       device     w       l       nx
set table {
    rfba_q     npn13G2    -       -       2
    rfba_cp    cap_cmim   14.09   14.09   -
    rfba_cce   cap_cmim   3.125   3.125   -
    rfba_rb    rppd       1       3.6     -
    rfba_rc    rppd       12      1.81    -
    rfba_cvb   cap_cmim   15      15      -
    rfba_cvf   cap_cmim   25      25      -
    ce_q       npn13G2    -       -       4
    ce_rb      rppd       1       4.18    -
    ce_rs      rppd       1       0.82    -
    ce_cs      cap_cmim   13.1    13.1    -
    ce_cp      cap_cmim   2.51    2.51    -
    ce_rd      rppd       2       1.2     -
    ce_cd      cap_cmim   6.03    6.03    -
    ce_rc      rppd       24      3.45    -
    ce_cvf     cap_cmim   36.5    36.5    -
    ce_cvb     cap_cmim   20      20      -
}

# ----------------------------------------------------------------------------
# Spacings
# ----------------------------------------------------------------------------

set margin      1.0
set pad         2.4
set rail        2.4
set cell_gap    6.0
set npn_pitch   1.85

drc off
gds readonly true

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Pads and vias from metal $low up to metal $high, with TopMetal1 as metal6
# and TopMetal2 as metal7. TopVia1 is drawn 0.35 inside its pads, because
# TopMetal1 must enclose it by 0.42 and Magic places its cuts 0.15 in.
proc stack {low high x1 y1 x2 y2} {
    rect metal$low $x1 $y1 $x2 $y2
    rect metal$high $x1 $y1 $x2 $y2
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            rect metal5 $x1 $y1 $x2 $y2
            rect metal6 $x1 $y1 $x2 $y2
            rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] \
                [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
        } else {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

# Pin rectangle of a cell, labelled again in the top cell
proc pin {cell name layer x1 y1 x2 y2} {
    global pins
    set pins($cell,$name) [list $layer $x1 $y1 $x2 $y2]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Magic's cap_cmim has a Metal5 plate 0.6 beyond the MIM and a TopMetal1
# plate 0.2 inside it. Its rppd lies along y with Metal2 terminal pads
# centred l/2 + 0.24 from its middle. Both are centred on their origin.
proc cap_half {name} {
    global width length
    return [list [expr {$width($name) / 2.0 + 0.6}] [expr {$length($name) / 2.0 + 0.6}]]
}

proc plate_half {name} {
    global width length
    return [list [expr {$width($name) / 2.0 - 0.2}] [expr {$length($name) / 2.0 - 0.2}]]
}

proc res_half {name} {
    global width length
    return [list [expr {$width($name) / 2.0 + 0.2}] [expr {$length($name) / 2.0 + 0.61}]]
}

proc res_end {name} {
    global length
    return [expr {$length($name) / 2.0 + 0.24}]
}

proc res_pad {name} {
    global width
    return [expr {$width($name) / 2.0 - 0.07}]
}

# The PCell's first emitter is at its origin. Its ring reaches 3.35 beyond
# the outer emitters, its collector bar lies 1.02 to 1.46 above the emitters,
# its base bar 1.02 to 1.26 below, and the emitters join on Metal2.
proc npn_span {name} {
    global multiplier npn_pitch
    return [expr {$npn_pitch * ($multiplier($name) - 1)}]
}

foreach {name device w l nx} $table {
    switch $device {
        npn13G2 {
            set multiplier($name) $nx
            set cell($name) npn13G2_nx$nx
            if {[cellname list exists npn13G2_nx$nx] == 0} {
                gds read build/layout/npn13G2_nx$nx.gds
            }
        }
        cap_cmim {
            set width($name) $w
            set length($name) $l
            set cell($name) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        }
        rppd {
            set width($name) $w
            set length($name) $l
            set cell($name) [magic::gencell_makecell sg13g2::rppd \
                w $w l $l bar 0 guard 0]
        }
        default {
            error "unknown device $device in the table"
        }
    }
}

# ----------------------------------------------------------------------------
# HBT pair
# ----------------------------------------------------------------------------

# Two instances side by side at height y. Collector bars rise on Metal1 to
# a bar 3.5 above the emitters that carries the collector stack, base bars
# widen into a Metal1 strip, and the emitters join on Metal2 with a stack up
# to Metal5 between the two. Between the instances the collector and base
# metal keeps 2.7 and 1.1 away from the emitter, which keeps the drawn c-e
# and b-e capacitance small. Returns the x of the first origin, of the
# middle and of the east ring edge.
proc hbt_pair {name x y} {
    global cell pad
    set span [npn_span $name]
    set first [expr {$x + 3.35}]
    set second [expr {$first + $span + 7.3}]
    set middle [expr {($first + $span + $second) / 2.0}]
    set east [expr {$second + $span + 3.35}]
    place $cell($name) $first $y
    place $cell($name) $second $y

    # collector bars and stack
    foreach origin [list $first $second] {
        rect metal1 [expr {$origin - 0.925}] [expr {$y + 1.02}] \
            [expr {$origin + $span + 0.925}] [expr {$y + 4.0 + $pad}]
        rect metal1 [expr {$origin - 0.975}] [expr {$y - 2.6}] \
            [expr {$origin + $span + 0.975}] [expr {$y - 1.02}]
    }
    rect metal1 [expr {$first - 0.925}] [expr {$y + 3.5}] \
        [expr {$second + $span + 0.925}] [expr {$y + 4.0 + $pad}]
    stack 1 7 [expr {$middle - $pad / 2.0}] [expr {$y + 4.0}] \
        [expr {$middle + $pad / 2.0}] [expr {$y + 4.0 + $pad}]

    # emitters
    rect metal2 [expr {$first + $span + 0.5}] [expr {$y - 0.785}] \
        [expr {$second - 0.5}] [expr {$y + 0.77}]
    stack 2 5 [expr {$middle - 0.7}] [expr {$y - 0.7}] \
        [expr {$middle + 0.7}] [expr {$y + 0.7}]

    # base strip
    rect metal1 [expr {$first - 0.975}] [expr {$y - 2.6}] \
        [expr {$second + $span + 0.975}] [expr {$y - 1.9}]
    return [list $first $middle $east]
}

# ----------------------------------------------------------------------------
# Bias row
# ----------------------------------------------------------------------------

# Above the ground rail at yg: C_vcf on the west, C_vb east of it, and R_C
# over C_vb. vb arrives on Metal2 from (xv, yv). Returns the east edge and
# the x of the vcf and vb stacks, and keeps the top of R_C for the rail.
proc bias_row {prefix yg xv yv} {
    global cell margin pad rail top_of vcc_x vcf_y
    set base [expr {$yg + $rail}]
    lassign [cap_half ${prefix}_cvf] fx fy
    lassign [cap_half ${prefix}_cvb] bx by
    set tfy [lindex [plate_half ${prefix}_cvf] 1]
    set rx [lindex [res_half ${prefix}_rc] 0]

    # decoupling caps on the rail
    set vf_x [expr {$margin + $fx}]
    set vf_y [expr {$base - 0.5 + $fy}]
    set stack_x [expr {$vf_x + $fx + 0.8}]
    set vb_x [expr {max($vf_x + $fx + 1.5 + $bx, $stack_x + max(3.0 + $rx, 5.2))}]
    set vb_y [expr {$base - 0.5 + $by}]
    place $cell(${prefix}_cvf) $vf_x $vf_y
    place $cell(${prefix}_cvb) $vb_x $vb_y

    # R_C over C_vb, its lower end to C_vcf through a stack
    set end [res_end ${prefix}_rc]
    set lower [expr {$vb_y + $by + 2.2}]
    set rc_y [expr {$lower + $end}]
    place $cell(${prefix}_rc) $vb_x $rc_y
    if {$lower + $pad / 2.0 > $vf_y + $tfy || $lower - $pad / 2.0 < $vf_y - $tfy} {
        error "$prefix: the vcf stack misses the C_vcf plate"
    }
    stack 2 6 $stack_x [expr {$lower - $pad / 2.0}] [expr {$stack_x + $pad}] \
        [expr {$lower + $pad / 2.0}]
    rect metal2 [expr {$stack_x + $pad / 2.0}] [expr {$lower - 0.185}] $vb_x \
        [expr {$lower + 0.185}]
    rect metal6 [expr {$vf_x}] [expr {$lower - $pad / 2.0}] [expr {$stack_x + $pad}] \
        [expr {$lower + $pad / 2.0}]

    # vb from R_B to a stack east of C_vb, then onto its plate
    set vbs_x [expr {$vb_x + $bx + 0.8}]
    set vbs_y [expr {$base + 0.8}]
    rect metal2 [expr {$xv - 0.4}] $yv [expr {$xv + 0.4}] [expr {$vbs_y + 1.6}]
    rect metal2 [expr {$xv - 0.4}] [expr {$vbs_y + 0.8}] [expr {$vbs_x + 1.2}] \
        [expr {$vbs_y + 1.6}]
    stack 2 6 $vbs_x $vbs_y [expr {$vbs_x + $pad}] [expr {$vbs_y + $pad}]
    rect metal6 $vb_x $vbs_y [expr {$vbs_x + $pad}] [expr {$vbs_y + $pad}]

    set top_of($prefix) [expr {$rc_y + $end + 0.185}]
    set vcf_y($prefix) [expr {$lower - $pad / 2.0}]
    set vcc_x($prefix) $vb_x
    set east [expr {max($vbs_x + $pad, $vb_x + $rx) + $margin}]
    return [list $east $stack_x $vbs_x]
}

# Supply rail at the top with R_C's upper end, the vb and vcf pins under
# it, and the ground rail with its substrate tie
proc rails {prefix cell_name yg height width stack_x vbs_x} {
    global margin pad rail top_of vcc_x vcf_y
    set x $vcc_x($prefix)
    rect metal2 [expr {$x - 0.5}] [expr {$top_of($prefix) - 0.37}] [expr {$x + 0.5}] \
        [expr {$height - $rail / 2.0}]
    stack 2 7 [expr {$x - $pad / 2.0}] [expr {$height - $rail}] [expr {$x + $pad / 2.0}] $height
    rect metal7 0 [expr {$height - $rail}] $width $height
    pin $cell_name vcc metal7 0 [expr {$height - $rail}] 2 $height

    rect metal6 [expr {$stack_x + 0.2}] $vcf_y($prefix) [expr {$stack_x + 2.2}] $height
    pin $cell_name vcf metal6 [expr {$stack_x + 0.2}] [expr {$height - 1}] \
        [expr {$stack_x + 2.2}] $height
    rect metal6 [expr {$vbs_x + 0.2}] [expr {$yg + $rail + 1}] [expr {$vbs_x + 2.2}] $height
    pin $cell_name vb metal6 [expr {$vbs_x + 0.2}] [expr {$height - 1}] \
        [expr {$vbs_x + 2.2}] $height

    # Ground rail on Metal5 over a psubstrate contact strip, tied at the west end
    rect metal5 0 $yg $width [expr {$yg + $rail}]
    rect psd $margin [expr {$yg + 0.6}] [expr {$width - $margin}] [expr {$yg + 1.8}]
    rect psc [expr {$margin + 0.1}] [expr {$yg + 0.7}] [expr {$width - $margin - 0.1}] \
        [expr {$yg + 1.7}]
    stack 1 5 $margin [expr {$yg + 0.4}] [expr {$margin + 1.6}] [expr {$yg + 2.0}]
    pin $cell_name gnd metal5 0 $yg 2 [expr {$yg + $rail}]
}

# ----------------------------------------------------------------------------
# RFBA cell
# ----------------------------------------------------------------------------

# C_p on the west under the TopMetal2 collector bus, the HBT pair, C_ce on
# the emitter stack, the base to the east with R_B above it.
proc rfba_rf {} {
    global cell margin pad
    lassign [cap_half rfba_cp] px py
    lassign [plate_half rfba_cp] tpx tpy
    lassign [cap_half rfba_cce] ex ey
    set ry [lindex [res_half rfba_rb] 1]

    set y [expr {max($margin + 3.83, $margin + $py - 5.2)}]
    set bus_low [expr {$y + 4.0}]
    set bus_high [expr {$bus_low + $pad}]
    set cp_x [expr {$margin + $px}]
    set cp_y [expr {$y + 5.2}]
    place $cell(rfba_cp) $cp_x $cp_y
    lassign [hbt_pair rfba_q [expr {$cp_x + $px + 1.5}] $y] first middle east

    # collector bus, onto C_p through TopVia2
    rect metal7 0 $bus_low [expr {$middle + $pad / 2.0}] $bus_high
    rect via6 [expr {$cp_x - $tpx}] [expr {max($bus_low, $cp_y - $tpy)}] \
        [expr {$cp_x + $tpx}] [expr {min($bus_high, $cp_y + $tpy)}]
    pin rfba_cell c metal7 0 $bus_low 1 $bus_high

    # Metal1 under C_p on the collector net, so that the bottom plate's
    # capacitance goes to c, in parallel with C_p, and not to the substrate.
    # 3.6 fF from p to ground lowers K at 150 GHz by 0.10 and the same on c
    # by under 0.01 (core_cell bench, slow_cold, schematic with the added
    # capacitor). The shield raised the extracted K there from 1.05 to 1.10.
    rect metal1 [expr {$cp_x - $px - 0.5}] [expr {$cp_y - $py - 1}] \
        [expr {$cp_x + $px + 1}] [expr {$cp_y + $py + 1}]
    rect metal1 [expr {$cp_x + $px}] [expr {$y + 3.5}] [expr {$first - 0.925}] \
        [expr {$y + 4.0 + $pad}]

    # C_p bottom plate to the p pin
    rect metal5 0 [expr {$cp_y - $py}] [expr {$cp_x - $px + 0.5}] [expr {$cp_y - $py + 2}]
    pin rfba_cell p metal5 0 [expr {$cp_y - $py}] 0.5 [expr {$cp_y - $py + 2}]

    # C_ce on the emitter stack, its top plate reached from the collector
    # stack in TopMetal2, which couples less to its bottom plate than a
    # TopMetal1 link
    place $cell(rfba_cce) $middle $y
    rect metal7 [expr {$middle - $pad / 2.0}] [expr {$y - $pad / 2.0}] \
        [expr {$middle + $pad / 2.0}] $bus_high
    rect via6 [expr {$middle - $pad / 2.0}] [expr {$y - $pad / 2.0}] \
        [expr {$middle + $pad / 2.0}] [expr {$y + $pad / 2.0}]
    rect metal5 [expr {$middle - $ex}] 0 [expr {$middle + $ex}] [expr {$y - $ey + 0.5}]
    pin rfba_cell e metal5 [expr {$middle - 1}] 0 [expr {$middle + 1}] 0.5

    # base stack and b pin
    set base_x [expr {$east + 0.5}]
    rect metal1 [expr {$east - 2.5}] [expr {$y - 1.76}] $base_x [expr {$y - 1.02}]
    stack 1 5 $base_x [expr {$y - 2.19}] [expr {$base_x + 1.6}] [expr {$y - 0.59}]
    set b_end [expr {$base_x + 3.0}]
    rect metal5 $base_x [expr {$y - 2.19}] $b_end [expr {$y - 0.59}]
    pin rfba_cell b metal5 [expr {$b_end - 0.5}] [expr {$y - 2.19}] $b_end [expr {$y - 0.59}]

    # R_B over the base stack
    set rb_x [expr {$base_x + 0.8}]
    set rb_y [expr {$y - 0.59 + 0.4 + $ry}]
    set end [res_end rfba_rb]
    set half [res_pad rfba_rb]
    place $cell(rfba_rb) $rb_x $rb_y
    rect metal2 [expr {$rb_x - $half}] [expr {$y - 1.0}] [expr {$rb_x + $half}] \
        [expr {$rb_y - $end + 0.185}]

    set top [expr {max($cp_y + $py, $bus_high, $rb_y + $ry) + 1.5}]
    return [list $top $b_end $rb_x [expr {$rb_y + $end}]]
}

# ----------------------------------------------------------------------------
# CE stage
# ----------------------------------------------------------------------------

# C_S on the west under the TopMetal2 base bus, R_S below the bus and R_B
# above it on one stack, the HBT pair, then C_P under the collector bus with
# C_D below it and R_D east of both. C_P and C_D are kept 1.64 apart in
# TopMetal1 and share one Metal5 plate.
proc ce_rf {} {
    global cell margin pad
    lassign [cap_half ce_cs] sx sy
    lassign [plate_half ce_cs] tsx tsy
    lassign [cap_half ce_cp] px py
    lassign [plate_half ce_cp] tpx tpy
    lassign [cap_half ce_cd] dx dy
    set rsy [lindex [res_half ce_rs] 1]
    set rby [lindex [res_half ce_rb] 1]
    set rdy [lindex [res_half ce_rd] 1]

    set y [expr {max($margin + 3.83, $margin - 5.1 + $py + 2 * $dy)}]
    set bus_low [expr {$y + 4.0}]
    set bus_high [expr {$bus_low + $pad}]

    # C_S spans the base link and the bus
    set cs_x [expr {$margin + $sx}]
    set cs_y [expr {($y - 2.19 + $bus_high) / 2.0}]
    if {$cs_y - $sy > $y - 2.19 || $cs_y + $tsy - 0.5 < $bus_high} {
        error "ce_stage: C_S is too small to reach both the bus and the base link"
    }
    place $cell(ce_cs) $cs_x $cs_y
    set column [expr {$cs_x + $sx + 1.8}]
    rect metal7 0 $bus_low [expr {$column + $pad / 2.0}] $bus_high
    rect via6 [expr {$cs_x - $tsx}] $bus_low [expr {$cs_x + $tsx}] $bus_high
    stack 2 7 [expr {$column - $pad / 2.0}] $bus_low [expr {$column + $pad / 2.0}] $bus_high
    rect metal6 $cs_x $bus_low $column $bus_high
    pin ce_stage b metal7 0 $bus_low 1 $bus_high

    # inner base: C_S bottom plate, R_S and the HBT base strip
    stack 1 5 [expr {$column - 0.8}] [expr {$y - 2.19}] [expr {$column + 0.8}] [expr {$y - 0.59}]
    rect metal5 [expr {$cs_x + $sx - 0.5}] [expr {$y - 2.19}] $column [expr {$y - 0.59}]
    set end [res_end ce_rs]
    set half [res_pad ce_rs]
    set rs_y [expr {$y - 0.59 + 0.4 + $rsy}]
    place $cell(ce_rs) $column $rs_y
    rect metal2 [expr {$column - $half}] [expr {$y - 1.0}] [expr {$column + $half}] \
        [expr {$rs_y - $end + 0.185}]
    rect metal2 [expr {$column - $half}] [expr {$rs_y + $end - 0.185}] \
        [expr {$column + $half}] [expr {$bus_low + 0.4}]
    if {$rs_y + $rsy > $bus_low} {
        error "ce_stage: R_S does not fit under the base bus"
    }

    # R_B above the bus
    set end [res_end ce_rb]
    set half [res_pad ce_rb]
    set rb_y [expr {$bus_high + 0.4 + $rby}]
    place $cell(ce_rb) $column $rb_y
    rect metal2 [expr {$column - $half}] [expr {$bus_high - 0.4}] [expr {$column + $half}] \
        [expr {$rb_y - $end + 0.185}]
    set vb_start [list $column [expr {$rb_y + $end}]]

    lassign [hbt_pair ce_q [expr {$column + 1.3}] $y] first middle east
    rect metal1 [expr {$column - 0.8}] [expr {$y - 1.76}] [expr {$first - 0.975}] [expr {$y - 1.02}]
    rect metal5 [expr {$middle - 2}] 0 [expr {$middle + 2}] $y
    pin ce_stage e metal5 [expr {$middle - 1}] 0 [expr {$middle + 1}] 0.5

    # C_P under the collector bus, C_D below it sharing the p plate
    set side [expr {$east + 1.0}]
    set wide [expr {max($px, $dx)}]
    set cp_x [expr {$side + $wide}]
    set cp_y [expr {$y + 5.2}]
    set cd_y [expr {$cp_y - $py - $dy - 0.1}]
    place $cell(ce_cp) $cp_x $cp_y
    place $cell(ce_cd) $cp_x $cd_y
    set narrow [expr {min($px, $dx)}]
    rect metal5 [expr {$cp_x - $narrow}] [expr {$cd_y + $dy - 0.1}] [expr {$cp_x + $narrow}] \
        [expr {$cp_y - $py + 0.1}]
    rect via6 [expr {$cp_x - $tpx}] [expr {max($bus_low, $cp_y - $tpy)}] \
        [expr {$cp_x + $tpx}] [expr {min($bus_high, $cp_y + $tpy)}]
    rect metal5 [expr {$cp_x - 1}] 0 [expr {$cp_x + 1}] [expr {$cd_y - $dy + 0.5}]
    pin ce_stage p metal5 [expr {$cp_x - 1}] 0 [expr {$cp_x + 1}] 0.5

    # R_D from the bus down to a stack onto C_D's top plate
    set rd_x [expr {$cp_x + $wide + 0.8 + $pad / 2.0}]
    set end [res_end ce_rd]
    set half [res_pad ce_rd]
    set rd_y [expr {$bus_low - 0.4 - $rdy}]
    place $cell(ce_rd) $rd_x $rd_y
    stack 2 7 [expr {$rd_x - $pad / 2.0}] $bus_low [expr {$rd_x + $pad / 2.0}] $bus_high
    rect metal2 [expr {$rd_x - $half}] [expr {$rd_y + $end - 0.185}] [expr {$rd_x + $half}] \
        [expr {$bus_low + 0.4}]
    set lower [expr {$rd_y - $end + 0.185}]
    stack 2 6 [expr {$rd_x - $pad / 2.0}] [expr {$lower - $pad}] [expr {$rd_x + $pad / 2.0}] $lower
    rect metal6 $cp_x [expr {$lower - $pad}] [expr {$rd_x + $pad / 2.0}] $lower
    if {$lower > $cd_y + $dy - 0.8 || $lower - $pad < $cd_y - $dy + 0.8} {
        error "ce_stage: the R_D stack misses the C_D plate"
    }

    # collector bus to the c pin
    set c_end [expr {$rd_x + $pad / 2.0 + 1.0}]
    rect metal7 [expr {$middle - $pad / 2.0}] $bus_low $c_end $bus_high
    pin ce_stage c metal7 [expr {$c_end - 1}] $bus_low $c_end $bus_high

    set top [expr {max($cs_y + $sy, $bus_high, $rb_y + $rby, $cp_y + $py) + 1.5}]
    return [list $top $c_end {*}$vb_start]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

load rfba_cell
lassign [rfba_rf] rfba_top rfba_east rfba_vx rfba_vy
load ce_stage
lassign [ce_rf] ce_top ce_east ce_vx ce_vy
set ground [expr {max($rfba_top, $ce_top)}]

load rfba_cell
lassign [bias_row rfba $ground $rfba_vx $rfba_vy] rfba_bias rfba_vcf rfba_vb
load ce_stage
lassign [bias_row ce $ground $ce_vx $ce_vy] ce_bias ce_vcf ce_vb
set height [expr {max($top_of(rfba), $top_of(ce)) + 0.6 + $rail}]
set rfba_width [expr {max($rfba_bias, $rfba_east + $margin)}]
set ce_width [expr {max($ce_bias, $ce_east + $margin)}]

load rfba_cell
rails rfba rfba_cell $ground $height $rfba_width $rfba_vcf $rfba_vb
load ce_stage
rails ce ce_stage $ground $height $ce_width $ce_vcf $ce_vb

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

# Three identical RFBA instances in one orientation and the CE stage, with
# the supply and ground rails joined across the gaps. Every pin is drawn
# and labelled again in the top cell.
load core
set pitch [expr {$rfba_width + $cell_gap}]
set instances {}
for {set index 1} {$index <= 3} {incr index} {
    lappend instances rfba_cell [expr {($index - 1) * $pitch}] $index
}
lappend instances ce_stage [expr {3 * $pitch}] ce

foreach {cell_name x suffix} $instances {
    place $cell_name $x 0
    foreach port {c b p e vb vcf} {
        lassign $pins($cell_name,$port) layer x1 y1 x2 y2
        rect $layer [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
        box [snap [expr {$x + ($x1 + $x2) / 2.0}]]um [snap [expr {($y1 + $y2) / 2.0}]]um \
            [snap [expr {$x + ($x1 + $x2) / 2.0}]]um [snap [expr {($y1 + $y2) / 2.0}]]um
        label $port$suffix c $layer
    }
}

for {set index 1} {$index <= 3} {incr index} {
    set x1 [expr {$index * $pitch - $cell_gap}]
    set x2 [expr {$index * $pitch}]
    rect metal5 $x1 $ground $x2 [expr {$ground + $rail}]
    rect metal7 $x1 [expr {$height - $rail}] $x2 $height
}
foreach port {vcc gnd} {
    lassign $pins(rfba_cell,$port) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    box [snap [expr {($x1 + $x2) / 2.0}]]um [snap [expr {($y1 + $y2) / 2.0}]]um \
        [snap [expr {($x1 + $x2) / 2.0}]]um [snap [expr {($y1 + $y2) / 2.0}]]um
    label $port c $layer
}

select top cell
gds write build/layout/core_magic.gds
quit -noprompt
