# DEVICE SIZES (um)
set logic_l 0.13
set inverter_n_w 0.5         ;# iso_b for the NOR, small load
set inverter_p_w 1.0
set nand_w 4.0               ;# lift_b, one gate before MA
set nor_n_w 2.0              ;# lift, one gate before MB
set nor_p_w 8.0              ;# series PMOS, two fingers each
set switch_w 16.0            ;# MA, MB: 1 mA at 1.08 V gate drive
set switch_nf 4
set rl_w 2.0                 ;# 1 mA gives the 0.55 V swing, edge near 30 ps with Q3's base
set rl_l 4.0
set rc_w 0.5                 ;# 50 uA puts vc about 0.29 V under vdd
set rc_l 12.0
set rc_bars 2                ;# folded once, both ends at the bottom
set cc_size 10.0             ;# holds vc through the edges
set mirror_l 1.0
set md_w 2.0                 ;# diode, about 52 uA from the bias's flat line
set mt_w 40.0                ;# 20x MD, 1 mA tail
set mt_nf 8
set bleed_w 0.8              ;# MKA, MKB: 0.4x MD, so the idle side does not float up
set mt3_w 2.0                ;# 1x MD, 50 uA into RC
set mt2_w 9.2                ;# 4.6x MD, drop at most 0.25 V at fast
set mt2_nf 4
set hv_l 0.45
set mc_w 4.0                 ;# hv, gate on vddl, keeps vc off MT3
set ms_w 80.0                ;# hv, as vb2 sits near vdd, and wide enough for MT2 to stay in saturation at ss
set ms_nf 8
set mpd_w 0.5                ;# grounds the mirror in pd

# Gate pads on one side only, no gate vias, Metal2 on the odd strips only.
proc fet {type w l nf side} {
    set pads [expr {$side eq "top" ? {botc 0} : {topc 0}}]
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf viagate 0 viadrn 0 {*}$pads]
}

proc finger {w nf} { return [snap [expr {double($w) / $nf}]] }

# DEVICE CELLS
set inverter_n_cell [fet sg13_lv_nmos $inverter_n_w $logic_l 1 top]
set inverter_p_cell [fet sg13_lv_pmos $inverter_p_w $logic_l 1 bottom]
set nand_n_cell [fet sg13_lv_nmos $nand_w $logic_l 2 top]
set nand_p_cell [fet sg13_lv_pmos $nand_w $logic_l 2 bottom]
set nor_n_cell [fet sg13_lv_nmos $nor_n_w $logic_l 2 top]
set nor_p_cell [fet sg13_lv_pmos [finger $nor_p_w 2] $logic_l 2 bottom]
set switch_cell [fet sg13_lv_nmos [finger $switch_w $switch_nf] $logic_l $switch_nf bottom]
set mt_cell [fet sg13_lv_nmos [finger $mt_w $mt_nf] $mirror_l $mt_nf bottom]
set mt2_cell [fet sg13_lv_nmos [finger $mt2_w $mt2_nf] $mirror_l $mt2_nf bottom]
set md_cell [fet sg13_lv_nmos $md_w $mirror_l 1 bottom]
set mt3_cell [fet sg13_lv_nmos $mt3_w $mirror_l 1 bottom]
set bleed_cell [fet sg13_lv_nmos $bleed_w $mirror_l 1 bottom]
set mpd_cell [fet sg13_lv_nmos $mpd_w $logic_l 1 bottom]
set mc_cell [fet sg13_hv_nmos $mc_w $hv_l 1 top]
set ms_cell [fet sg13_hv_nmos [finger $ms_w $ms_nf] $hv_l $ms_nf top]
set rl_cell [rppd $rl_w $rl_l 1]
set rc_segment [snap [expr {double($rc_l) / $rc_bars}]]
set rc_cell [rppd $rc_w $rc_segment $rc_bars]
set cc_cell [cap $cc_size]

cellname create lp60_steer
load lp60_steer
box values 0 0 0 0

# PLACEMENT HELPERS
# Transistors are placed by their diffusion: centre x, bottom edge and finger width. Their gate
# pads lie 0.14 to 0.30 um beyond the diffusion's top or bottom edge.
proc place_fet {cell x bottom w side} {
    place $cell $x [expr {$bottom + $w / 2.0 + ($side eq "top" ? 0.095 : -0.095)}]
}

proc strip {x l nf k} { return [expr {$x + [mos_strip $l $nf $k]}] }

proc gate_bar {x l nf y1 y2} {
    set inset [expr {[mos_pitch $l] / 2.0 - max(0.13, $l / 2.0 - 0.02)}]
    rect m1 [expr {[strip $x $l $nf 0] + $inset}] $y1 [expr {[strip $x $l $nf $nf] - $inset}] $y2
}

proc place_flipped {cell x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell v child 0 0
}

proc ntap {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect nsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# FLOORPLAN
# The cell is drawn for its place in the core, origin at RL's output pad. RL hangs into the
# notch left of Q3, CC keeps its TopMetal1 under the core's dump run, and right of CC nothing
# rises above Metal4, because Cdump's plate (gnd) lies over it.
set pair_pitch 7.1           ;# QA to QB and MA to MB
set axis [expr {$pair_pitch / 2.0}]
set rl_y [res_pad $rl_l]
set cascode_y [expr {$rl_y + [res_half_height $rl_l] + 3.84}]
set base_top [expr {$cascode_y + 1.26}]
set switch_finger [finger $switch_w $switch_nf]
set switch_bottom [expr {$cascode_y + 2.43 + 1.3}]     ;# gates 0.9 um clear of QA's TRANS
set switch_top [expr {$switch_bottom + $switch_finger}]
set line_y [list]
for {set k 0} {$k < 4} {incr k} {
    lappend line_y [expr {$switch_top + 1.45 + 0.8 * $k}]
}
lassign $line_y vddl_y gate_y gate_b_y iso_y
set drain_y [expr {$iso_y + 1.7}]           ;# drain bars of the mirror row and the hv tops
set hv_top [expr {$drain_y - 0.95}]
set row_bottom [expr {$drain_y + 0.95}]
set row_gate [expr {$row_bottom - 0.29}]
set mt_finger [finger $mt_w $mt_nf]
set row_tap [expr {$row_bottom + $mt_finger + 0.85}]
set left -21.8
set trunk_x -3.1             ;# vdd on Metal4, up to the core's vdd line

# CASCODE PAIR AND LOAD
# QA and QB are drawn upside down, collectors towards RL and bases towards MA and MB.
place $rl_cell 0 $rl_y
place_flipped npn13G2_nx1 0 $cascode_y
place_flipped npn13G2_nx1 $pair_pitch $cascode_y

# base3: QA collector down to RL's lower pad on Metal3, out to Q3's base bar
rect m1 -0.15 [expr {$cascode_y - 1.65}] 0.15 [expr {$cascode_y - 1.1}]
via 1 0 [expr {$cascode_y - 1.5}]
via 2 0 [expr {$cascode_y - 1.5}]
rect m2 -0.15 [expr {$cascode_y - 1.75}] 0.15 [expr {$cascode_y - 1.25}]
rect m3 -0.15 -0.15 0.15 [expr {$cascode_y - 1.35}]
via 2 0 0
rect m2 0 -0.185 3.3 0.185
via 1 3.15 0
rect m1 2.85 -0.15 3.7 0.15

# vdd: RL's upper pad and QB's collector to the trunk
set rl_top_pad [expr {$rl_y + [res_pad $rl_l]}]
rect m2 [expr {$trunk_x - 0.3}] [expr {$rl_top_pad - 0.185}] 0 [expr {$rl_top_pad + 0.185}]
stack $trunk_x $rl_top_pad 2 4
set qb_tap [expr {$cascode_y - 1.9}]
rect m1 [expr {$pair_pitch - 0.15}] [expr {$qb_tap - 0.3}] [expr {$pair_pitch + 0.15}] [expr {$cascode_y - 1.1}]
stack $pair_pitch $qb_tap 1 4
rect m4 $trunk_x [expr {$qb_tap - 0.3}] $pair_pitch [expr {$qb_tap + 0.3}]

# RL's guard ring up to Cdump's plate
stack -1.3 [expr {$rl_y + [res_ring $rl_l]}] 1 5

# vc: both bases
set vc_x -5.0
rect m1 [expr {$vc_x - 0.15}] [expr {$cascode_y + 1.02}] [expr {$pair_pitch + 0.975}] $base_top

# SWITCH PAIR
# Gate bars at the bottom, drains down on Metal2 onto the emitters, sources up to the tail bar.
foreach x [list 0 $pair_pitch] {
    place_fet $switch_cell $x $switch_bottom $switch_finger bottom
    gate_bar $x $logic_l $switch_nf [expr {$switch_bottom - 0.44}] [expr {$switch_bottom - 0.14}]
    for {set k 0} {$k <= $switch_nf} {incr k} {
        set sx [strip $x $logic_l $switch_nf $k]
        if {$k % 2} {
            rect m2 [expr {$sx - 0.1}] $cascode_y [expr {$sx + 0.1}] [expr {$switch_bottom + 0.1}]
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$switch_top - 0.2}] [expr {$sx + 0.13}] [expr {$switch_top + 0.5}]
        }
    }
}
rect m1 [expr {[strip 0 $logic_l $switch_nf 0] - 0.13}] [expr {$switch_top + 0.2}] \
    [expr {[strip $pair_pitch $logic_l $switch_nf $switch_nf] + 0.13}] [expr {$switch_top + 0.5}]

# ea and eb: drain bars over the emitters, out to the bleeds on either side
set bleed_offset 7.8
set ea_x [expr {$axis - $bleed_offset}]
set eb_x [expr {$axis + $bleed_offset}]
set emitter_y [expr {$cascode_y + 0.75}]
rect m2 [expr {$ea_x - 0.1}] [expr {$emitter_y - 0.3}] [expr {[strip 0 $logic_l $switch_nf 3] + 0.1}] \
    [expr {$emitter_y + 0.3}]
rect m2 [expr {[strip $pair_pitch $logic_l $switch_nf 1] - 0.1}] [expr {$emitter_y - 0.3}] \
    [expr {$eb_x + 0.1}] [expr {$emitter_y + 0.3}]
foreach x [list $ea_x $eb_x] {
    rect m2 [expr {$x - 0.1}] [expr {$emitter_y - 0.3}] [expr {$x + 0.1}] $row_bottom
}

# lift_b and lift: gate bars out to the sides, stacks for the logic's outputs
set gate_tap [expr {$switch_bottom + 0.65}]
set ma_gate_x -1.7
set mb_gate_x [expr {$pair_pitch + 1.7}]
foreach x [list $ma_gate_x $mb_gate_x] side {-1 1} {
    set inner [strip [expr {$side < 0 ? 0 : $pair_pitch}] $logic_l $switch_nf [expr {$side < 0 ? 0 : $switch_nf}]]
    rect m1 [expr {min($x, $inner) - 0.15}] [expr {$switch_bottom - 0.44}] [expr {max($x, $inner) + 0.15}] \
        [expr {$switch_bottom - 0.14}]
    rect m1 [expr {$x - 0.15}] [expr {$switch_bottom - 0.44}] [expr {$x + 0.15}] [expr {$gate_tap + 0.3}]
}
stack $ma_gate_x $gate_tap 1 4
stack $mb_gate_x $gate_tap 1 3

# tail: up the pair's axis to MT's drain bar
via 1 $axis [expr {$switch_top + 0.35}]
rect m2 [expr {$axis - 0.15}] [expr {$switch_top + 0.2}] [expr {$axis + 0.15}] [expr {$drain_y + 0.2}]

# VC BIAS
# CC's plate is gnd and lies over MS, RC and MC. Its top plate reaches vc through a stack
# beside it, which also takes RC's lower end, MC's drain and both bases.
set cc_plate [cap_plate $cc_size]
set cc_x [expr {$vc_x - 0.75 - $cc_plate / 2.0}]
set cc_y [expr {$cascode_y + 0.25 + $cc_plate / 2.0}]     ;# plate 1.4 um above the input cap's
place $cc_cell $cc_x $cc_y
set vc_y [expr {$cc_y - [cap_top $cc_size] / 2.0 + 0.9}]
stack $vc_x $vc_y 1 6
rect m6 [expr {$cc_x + [cap_top $cc_size] / 2.0 - 0.2}] [expr {$vc_y - 0.85}] $vc_x [expr {$vc_y + 0.85}]
rect m1 [expr {$vc_x - 0.15}] [expr {$cascode_y + 1.02}] [expr {$vc_x + 0.15}] $vc_y
rect m5 [expr {$cc_x + $cc_plate / 2.0 - 0.3}] [expr {$cc_y + $cc_plate / 2.0 - 1.5}] -2.6 \
    [expr {$cc_y + $cc_plate / 2.0}]

# Mirror row positions, leftwards from MKA, whose drain sits on ea
set gap 0.6
set single [mos_half_width $mirror_l 1]
set mka_x [expr {$ea_x - [mos_strip $mirror_l 1 1]}]
set mkb_x [expr {$eb_x - [mos_strip $mirror_l 1 1]}]
set md_x [expr {$mka_x - 2 * $single - $gap}]
set mt3_x [expr {$md_x - 2 * $single - $gap}]
set mt2_x [expr {$mt3_x - $single - $gap - [mos_half_width $mirror_l $mt2_nf]}]

# MC under MT3, MS at the left edge, RC between them
set mc_x [expr {[strip $mt3_x $mirror_l 1 1] - [mos_pitch $hv_l] / 2.0}]
set ms_x [expr {$left + [mos_half_width $hv_l $ms_nf] + 0.33}]
set rc_x [expr {($ms_x + [mos_half_width $hv_l $ms_nf] + $mc_x - [mos_half_width $hv_l 1]) / 2.0}]
set rc_hh [res_half_height $rc_segment]
set rc_y [expr {$cascode_y - 0.35 + $rc_hh}]
place $rc_cell $rc_x $rc_y
set rc_bottom [expr {$rc_y - [res_pad $rc_segment]}]
set rc_top [expr {$rc_y + [res_pad $rc_segment]}]
set rc_first [expr {$rc_x + [res_bar $rc_w $rc_bars 0]}]
set rc_last [expr {$rc_x + [res_bar $rc_w $rc_bars 1]}]
set rc_half [expr {$rc_w / 2.0 - 0.07}]
rect m2 [expr {$rc_first - $rc_half}] [expr {$rc_top - 0.185}] [expr {$rc_last + $rc_half}] [expr {$rc_top + 0.185}]

# vc run on Metal2: RC, MC's drain, the stack
set run_y [expr {$cascode_y + 0.95}]
rect m2 [expr {$rc_last - $rc_half}] [expr {min($rc_bottom, $run_y) - 0.2}] [expr {$rc_last + $rc_half}] \
    [expr {max($rc_bottom, $run_y) + 0.2}]
rect m2 [expr {$rc_last - $rc_half}] [expr {$run_y - 0.2}] [expr {$vc_x + 0.15}] [expr {$run_y + 0.2}]
rect m2 [expr {$vc_x - 0.15}] [expr {$run_y - 0.2}] [expr {$vc_x + 0.15}] $vc_y
set mc_drain [strip $mc_x $hv_l 1 0]
set mc_bottom [expr {$hv_top - $mc_w}]
rect m1 [expr {$mc_drain - 0.13}] [expr {$run_y - 0.15}] [expr {$mc_drain + 0.13}] [expr {$mc_bottom + 0.1}]
via 1 $mc_drain $run_y

# vdd: RC's other end to the trunk, above the vc stack and away from the input cap
set rc_vdd_y [expr {$vc_y + 1.4}]
stack $rc_first $rc_bottom 2 4
rect m4 [expr {$rc_first - 0.3}] $rc_bottom [expr {$rc_first + 0.3}] [expr {$rc_vdd_y + 0.3}]
rect m4 [expr {$rc_first - 0.3}] [expr {$rc_vdd_y - 0.3}] $trunk_x [expr {$rc_vdd_y + 0.3}]

# MC: source up to MT3's drain, gate bar over to a Metal2 drop onto the vddl line
place_fet $mc_cell $mc_x $mc_bottom $mc_w top
set mc_source [strip $mc_x $hv_l 1 1]
rect m2 [expr {$mc_source - 0.1}] [expr {$hv_top - 0.1}] [expr {$mc_source + 0.1}] [expr {$drain_y + 0.2}]
set mc_tap [expr {$mc_x + 1.025}]
rect m1 [expr {$mc_x - 0.2}] [expr {$hv_top + 0.14}] [expr {$mc_tap + 0.15}] [expr {$hv_top + 0.44}]
via 1 $mc_tap [expr {$hv_top + 0.29}]
rect m2 [expr {$mc_tap - 0.15}] [expr {$vddl_y - 0.15}] [expr {$mc_tap + 0.15}] [expr {$hv_top + 0.44}]
via 2 $mc_tap $vddl_y

# DROP SINK
# MS has its sources on the odd strips, up to the sink bar that runs on into MT2's drain bar.
# Its drains go down to the vb2 bar, which leaves the cell on Metal4 at its left edge.
set ms_finger [finger $ms_w $ms_nf]
set ms_bottom [expr {$hv_top - $ms_finger}]
place_fet $ms_cell $ms_x $ms_bottom $ms_finger top
gate_bar $ms_x $hv_l $ms_nf [expr {$hv_top + 0.14}] [expr {$hv_top + 0.44}]
rect m1 [expr {$left}] [expr {$hv_top + 0.14}] [strip $ms_x $hv_l $ms_nf 1] [expr {$hv_top + 0.44}]
for {set k 0} {$k <= $ms_nf} {incr k} {
    set sx [strip $ms_x $hv_l $ms_nf $k]
    if {$k % 2} {
        rect m2 [expr {$sx - 0.1}] [expr {$hv_top - 0.1}] [expr {$sx + 0.1}] [expr {$drain_y + 0.2}]
    } else {
        rect m1 [expr {$sx - 0.13}] [expr {$ms_bottom - 0.6}] [expr {$sx + 0.13}] [expr {$ms_bottom + 0.1}]
    }
}
set vb2_y [expr {$ms_bottom - 0.45}]
rect m1 [expr {$left - 0.1}] [expr {$vb2_y - 0.15}] [strip $ms_x $hv_l $ms_nf $ms_nf] [expr {$vb2_y + 0.15}]
stack [expr {$left + 0.2}] $vb2_y 1 4
set iso_tap [expr {$left + 0.3}]
rect m1 [expr {$iso_tap - 0.15}] [expr {$hv_top + 0.14}] [expr {$iso_tap + 0.15}] [expr {$hv_top + 0.9}]
stack $iso_tap [expr {$hv_top + 0.6}] 1 3
rect m3 [expr {$iso_tap - 0.15}] [expr {$iso_y - 0.2}] [expr {$iso_tap + 0.15}] [expr {$hv_top + 0.75}]

# MIRROR
# One row, every device the same way up: drains down to their bars under the ibias gate line,
# sources up to a common ptap. MT sits on the pair's axis, MKA and MKB either side of it.
set row [list \
    mt2 $mt2_x $mt2_cell [finger $mt2_w $mt2_nf] $mt2_nf \
    mt3 $mt3_x $mt3_cell $mt3_w 1 \
    md $md_x $md_cell $md_w 1 \
    mka $mka_x $bleed_cell $bleed_w 1 \
    mt $axis $mt_cell $mt_finger $mt_nf \
    mkb $mkb_x $bleed_cell $bleed_w 1]
foreach {name x cell w nf} $row {
    place_fet $cell $x $row_bottom $w bottom
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $x $mirror_l $nf $k]
        if {$k % 2} {
            rect m2 [expr {$sx - 0.1}] [expr {$drain_y - 0.2}] [expr {$sx + 0.1}] [expr {$row_bottom + 0.1}]
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$row_bottom + $w - 0.1}] [expr {$sx + 0.13}] $row_tap
        }
    }
    if {$nf > 1} {
        rect m2 [expr {[strip $x $mirror_l $nf 1] - 0.1}] [expr {$drain_y - 0.2}] \
            [expr {[strip $x $mirror_l $nf [expr {$nf - 1}]] + 0.1}] [expr {$drain_y + 0.2}]
    }
    set edge($name) [list [strip $x $mirror_l $nf 0] [strip $x $mirror_l $nf $nf]]
}
set row_left [expr {[lindex $edge(mt2) 0] - 0.95}]
set row_right [expr {[lindex $edge(mkb) 1] + 0.15}]

# ibias: the gate line along the row, MD's drain on it, a stack at its left end
rect m1 $row_left [expr {$row_gate - 0.15}] [expr {[lindex $edge(mkb) 1] - 0.21}] [expr {$row_gate + 0.15}]
via 1 [lindex $edge(md) 1] $row_gate
set ibias_y [expr {$row_gate + 0.94}]
rect m1 [expr {$row_left - 0.15}] [expr {$row_gate - 0.15}] [expr {$row_left + 0.15}] [expr {$ibias_y + 0.3}]
stack $row_left $ibias_y 1 3

# sink: MS's bar into MT2's
rect m2 [expr {[strip $ms_x $hv_l $ms_nf 1] - 0.1}] [expr {$drain_y - 0.2}] \
    [expr {[strip $mt2_x $mirror_l $mt2_nf 1] + 0.1}] [expr {$drain_y + 0.2}]

# gnd: the row's ptap, tied up to Cdump's plate over MT
ptap [expr {$left + 1.4}] [expr {$row_tap - 0.25}] $row_right [expr {$row_tap + 0.25}]
for {set k 1} {$k < $mt_nf} {incr k 2} {
    stack [strip $axis $mirror_l $mt_nf $k] $row_tap 1 5
}

# MPD above MS, left of the row: drain onto the ibias stack, gate out to the pd_l pin
set mpd_x [expr {$left + 2.0}]
set mpd_bottom [expr {$ibias_y + 1.0}]
place_fet $mpd_cell $mpd_x $mpd_bottom $mpd_w bottom
set pd_y [expr {$mpd_bottom - 0.29}]
rect m1 $left [expr {$pd_y - 0.15}] [expr {$mpd_x + 0.13}] [expr {$pd_y + 0.15}]
stack [expr {$left + 0.3}] $pd_y 1 3
set mpd_drain [strip $mpd_x $logic_l 1 1]
rect m2 [expr {$mpd_drain - 0.1}] [expr {$ibias_y - 0.15}] [expr {$mpd_drain + 0.1}] [expr {$mpd_bottom + 0.1}]
rect m2 [expr {$mpd_drain - 0.1}] [expr {$ibias_y - 0.15}] $row_left [expr {$ibias_y + 0.15}]
set mpd_source [strip $mpd_x $logic_l 1 0]
rect m1 [expr {$mpd_source - 0.13}] [expr {$mpd_bottom + $mpd_w - 0.1}] [expr {$mpd_source + 0.13}] $row_tap

# LOGIC
# NMOS row under PMOS row, gate pads facing each other across a channel where the
# inputs arrive on Metal3. Columns: the inverter, the NAND, the NOR.
set n_top [expr {$gate_tap - 0.7}]
set n_tap [expr {$cascode_y - 3.15}]
set p_bottom [expr {$drain_y + 0.1}]
set inverter_x [expr {$eb_x + 1.85}]
set nand_x [expr {$inverter_x + 2.5}]
set mp4_x [expr {$inverter_x + 5.1}]
set nor_n_x [expr {$inverter_x + 6.1}]
set mp5_x [expr {$inverter_x + 7.1}]
set nand_pitch [mos_pitch $logic_l]
set nor_p_finger [finger $nor_p_w 2]
set p_top [expr {$p_bottom + $nand_w}]
set n_tap_y [expr {$p_top + 1.2}]
set logic_left [expr {$inverter_x - 0.6}]
set logic_right [expr {$mp5_x + 2.6}]

place_fet $inverter_n_cell $inverter_x [expr {$n_top - $inverter_n_w}] $inverter_n_w top
place_fet $inverter_p_cell $inverter_x $p_bottom $inverter_p_w bottom
place_fet $nand_n_cell $nand_x [expr {$n_top - $nand_w}] $nand_w top
place_fet $nand_p_cell $nand_x $p_bottom $nand_w bottom
place_fet $nor_n_cell $nor_n_x [expr {$n_top - $nor_n_w}] $nor_n_w top
place_fet $nor_p_cell $mp4_x $p_bottom $nor_p_finger bottom
place_fet $nor_p_cell $mp5_x $p_bottom $nor_p_finger bottom

# Rails: ptap under the NMOS, ntap in the well over the PMOS
ptap $logic_left [expr {$n_tap - 0.25}] [expr {$logic_right - 0.7}] [expr {$n_tap + 0.25}]
foreach x [list [expr {$logic_left + 1.6}] [expr {$logic_right - 1.9}]] {
    stack $x $n_tap 1 5
}
rect nwell [expr {$logic_left - 0.2}] [expr {$p_bottom - 0.31}] [expr {$logic_right + 0.3}] [expr {$n_tap_y + 0.55}]
ntap $logic_left [expr {$n_tap_y - 0.25}] $logic_right [expr {$n_tap_y + 0.25}]
foreach {x bottom} [list [strip $inverter_x $logic_l 1 0] [expr {$n_top - $inverter_n_w}] \
                        [strip $nand_x $logic_l 2 2] [expr {$n_top - $nand_w}] \
                        [strip $nor_n_x $logic_l 2 0] [expr {$n_top - $nor_n_w}] \
                        [strip $nor_n_x $logic_l 2 2] [expr {$n_top - $nor_n_w}]] {
    rect m1 [expr {$x - 0.13}] $n_tap [expr {$x + 0.13}] [expr {$bottom + 0.1}]
}
foreach {x top} [list [strip $inverter_x $logic_l 1 0] [expr {$p_bottom + $inverter_p_w}] \
                     [strip $nand_x $logic_l 2 0] $p_top [strip $nand_x $logic_l 2 2] $p_top \
                     [strip $mp5_x $logic_l 2 0] $p_top [strip $mp5_x $logic_l 2 2] $p_top] {
    rect m1 [expr {$x - 0.13}] [expr {$top - 0.1}] [expr {$x + 0.13}] $n_tap_y
}

# Gate columns from NMOS pad to PMOS pad
set pad_low [expr {$n_top + 0.14}]
set pad_high [expr {$p_bottom - 0.14}]
proc column {x y1 y2} { rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
column $inverter_x $pad_low $pad_high
set nand_g0 [expr {$nand_x - $nand_pitch / 2.0}]
set nand_g1 [expr {$nand_x + $nand_pitch / 2.0}]
column $nand_g0 $pad_low $pad_high
column $nand_g1 $pad_low $pad_high

# iso_b: inverter drains on Metal2, over to the NOR's left gate and MP4
rect m2 [expr {[strip $inverter_x $logic_l 1 1] - 0.1}] [expr {$n_top - 0.4}] \
    [expr {[strip $inverter_x $logic_l 1 1] + 0.1}] [expr {$p_bottom + 0.4}]
set nor_g0 [expr {$nor_n_x - $nand_pitch / 2.0}]
set nor_g1 [expr {$nor_n_x + $nand_pitch / 2.0}]
set jog_y [expr {$n_top + 1.9}]
set iso_b_x [expr {$mp4_x - 0.9}]
set iso_b_y [expr {$jog_y + 0.8}]
column $nor_g0 $pad_low [expr {$jog_y + 0.15}]
rect m1 [expr {$iso_b_x - 0.13}] [expr {$jog_y - 0.15}] [expr {$nor_g0 + 0.13}] [expr {$jog_y + 0.15}]
column $iso_b_x [expr {$jog_y - 0.15}] $pad_high
gate_bar $mp4_x $logic_l 2 [expr {$p_bottom - 0.44}] [expr {$p_bottom - 0.14}]
rect m1 [expr {$iso_b_x - 0.13}] [expr {$p_bottom - 0.44}] $mp4_x [expr {$p_bottom - 0.14}]
via 2 [strip $inverter_x $logic_l 1 1] $iso_b_y
stack $iso_b_x $iso_b_y 1 3
rect m3 [strip $inverter_x $logic_l 1 1] [expr {$iso_b_y - 0.15}] $iso_b_x [expr {$iso_b_y + 0.15}]

# gate: the NOR's right gate and MP5
set gate_x [expr {$mp5_x + 1.1}]
column $nor_g1 $pad_low [expr {$jog_y + 0.15}]
rect m1 [expr {$nor_g1 - 0.13}] [expr {$jog_y - 0.15}] [expr {$gate_x + 0.13}] [expr {$jog_y + 0.15}]
column $gate_x [expr {$jog_y - 0.15}] $pad_high
gate_bar $mp5_x $logic_l 2 [expr {$p_bottom - 0.44}] [expr {$p_bottom - 0.14}]
rect m1 $mp5_x [expr {$p_bottom - 0.44}] [expr {$gate_x + 0.13}] [expr {$p_bottom - 0.14}]

# Inputs: each line drops onto its columns through a stack on a short Metal1 jog
set iso_stack [expr {$nand_x - 1.1}]
set gate_b_stack [expr {$nand_x + 1.0}]
set gate_stack [expr {$gate_x + 0.75}]
foreach {x column_x y} [list [expr {$inverter_x - 0.75}] $inverter_x $iso_y $iso_stack $nand_g0 $iso_y \
                            $gate_b_stack $nand_g1 $gate_b_y $gate_stack $gate_x $gate_y] {
    rect m1 [expr {min($x, $column_x) - 0.13}] [expr {$y - 0.15}] [expr {max($x, $column_x) + 0.13}] [expr {$y + 0.15}]
    stack $x $y 1 3
}

# lift_b: NAND drains on Metal2 to a Metal3 strap, out on Metal4 to MA
set nand_out [strip $nand_x $logic_l 2 0]
set lift_b_y [expr {$gate_tap + 0.6}]
set lift_b_x [expr {$iso_stack - 0.3}]
via 1 $nand_out [expr {$n_top - 0.4}]
rect m2 [expr {$nand_out - 0.1}] [expr {$n_top - 0.4}] [expr {$nand_out + 0.1}] $lift_b_y
rect m2 [expr {$nand_x - 0.1}] $lift_b_y [expr {$nand_x + 0.1}] [expr {$p_bottom + 0.1}]
via 2 $nand_out $lift_b_y
via 2 $nand_x $lift_b_y
rect m3 [expr {$lift_b_x - 0.15}] [expr {$lift_b_y - 0.15}] [expr {$nand_x + 0.15}] [expr {$lift_b_y + 0.15}]
via 3 $lift_b_x $lift_b_y
rect m4 [expr {$ma_gate_x - 0.3}] [expr {$gate_tap - 0.3}] [expr {$lift_b_x + 0.15}] [expr {$gate_tap + 0.3}]
rect m4 [expr {$lift_b_x - 0.15}] [expr {$gate_tap - 0.3}] [expr {$lift_b_x + 0.15}] [expr {$lift_b_y + 0.15}]

# lift: NOR drains to the Metal3 line that runs out to MB
rect m2 [expr {$nor_n_x - 0.1}] [expr {$n_top - 0.1}] [expr {$nor_n_x + 0.1}] [expr {$gate_tap + 0.15}]
rect m2 [expr {$mp4_x - 0.1}] [expr {$gate_tap - 0.15}] [expr {$mp4_x + 0.1}] [expr {$p_bottom + 0.1}]
via 2 $nor_n_x $gate_tap
via 2 $mp4_x $gate_tap
rect m3 [expr {$mb_gate_x - 0.15}] [expr {$gate_tap - 0.15}] [expr {$nor_n_x + 0.15}] [expr {$gate_tap + 0.15}]

# p1: MP4's outer strips over the top to MP5's middle strip
set p1_y [expr {$p_top + 0.4}]
foreach k {0 2} {
    set sx [strip $mp4_x $logic_l 2 $k]
    rect m1 [expr {$sx - 0.13}] [expr {$p_top - 0.1}] [expr {$sx + 0.13}] [expr {$p1_y + 0.15}]
}
rect m1 [expr {[strip $mp4_x $logic_l 2 0] - 0.13}] [expr {$p1_y - 0.15}] \
    [expr {[strip $mp4_x $logic_l 2 2] + 0.13}] [expr {$p1_y + 0.15}]
via 1 $mp4_x $p1_y
rect m2 [expr {$mp4_x - 0.15}] [expr {$p1_y - 0.15}] [expr {$mp5_x + 0.1}] [expr {$p1_y + 0.15}]
rect m2 [expr {$mp5_x - 0.1}] [expr {$p_top - 0.1}] [expr {$mp5_x + 0.1}] [expr {$p1_y + 0.15}]

# vddl: from its line up the right edge to the ntap
set vddl_x [expr {$logic_right - 0.3}]
rect m3 $left [expr {$vddl_y - 0.2}] [expr {$vddl_x + 0.15}] [expr {$vddl_y + 0.2}]
via 3 $vddl_x $vddl_y
rect m4 [expr {$vddl_x - 0.3}] [expr {$vddl_y - 0.3}] [expr {$vddl_x + 0.3}] $n_tap_y
stack $vddl_x $n_tap_y 1 4

# INPUT LINES
foreach {y x2} [list $gate_y $gate_stack $gate_b_y $gate_b_stack $iso_y $iso_stack] {
    rect m3 $left [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
rect m3 $left [expr {$ibias_y - 0.15}] $row_left [expr {$ibias_y + 0.15}]
rect m3 $left [expr {$pd_y - 0.15}] [expr {$left + 0.45}] [expr {$pd_y + 0.15}]

# vdd trunk
set steer_top [expr {$row_tap + 1.0}]
rect m4 [expr {$trunk_x - 0.3}] [expr {$rl_top_pad - 0.3}] [expr {$trunk_x + 0.3}] $steer_top

# PORTS
# In the cell's own coordinates, for the core to route to.
load lp60_core
box values 0 0 0 0
return [dict create \
    base3 [list m1 3.4 -0.15 3.7 0.15] \
    vb2 [list m4 [expr {$left - 0.1}] [expr {$vb2_y - 0.3}] [expr {$left + 0.5}] [expr {$vb2_y + 0.3}]] \
    vdd [list m4 [expr {$trunk_x - 0.3}] [expr {$steer_top - 0.3}] [expr {$trunk_x + 0.3}] $steer_top] \
    iso_l [list m3 $left [expr {$iso_y - 0.2}] [expr {$left + 0.3}] [expr {$iso_y + 0.2}]] \
    gate_b [list m3 $left [expr {$gate_b_y - 0.2}] [expr {$left + 0.3}] [expr {$gate_b_y + 0.2}]] \
    gate [list m3 $left [expr {$gate_y - 0.2}] [expr {$left + 0.3}] [expr {$gate_y + 0.2}]] \
    vddl [list m3 $left [expr {$vddl_y - 0.2}] [expr {$left + 0.3}] [expr {$vddl_y + 0.2}]] \
    ibias [list m3 $left [expr {$ibias_y - 0.15}] [expr {$left + 0.3}] [expr {$ibias_y + 0.15}]] \
    pd_l [list m3 $left [expr {$pd_y - 0.15}] [expr {$left + 0.3}] [expr {$pd_y + 0.15}]]]
