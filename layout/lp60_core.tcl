# DEVICE SIZES (um)
set q1_nx 6                  ;# npn13G2, common emitter
set q2_nx 6                  ;# npn13G2, common base
set q3_nx 6                  ;# npn13G2, dump at node mid
set qf_nx 1                  ;# detector follower
set cin_size 16.3            ;# square cap_cmim sides
set cdec_size 31.6
set cout_size 4.32
set c2_size 25.8
set c4_size 1.8
set c5_size 14.1
set cc_size 3.6
set cd_size 11.5
set ch_size 14.0
set r1_w 1.0                 ;# cascode base feed, rppd
set r1_l 7.6
set rfeed_w 1.0              ;# Q2 base feed from vdd, rppd
set rfeed_l 3.6
set cdump_size 25.8          ;# Q3 collector supply bypass
set cdump_pitch 3.0          ;# its plate up to the gnd line
set cdamp3_size 51.6         ;# Q3 collector supply bypass, damped
set rdamp3_w 40.0            ;# its damping resistor, rppd, about 5 ohm
set rdamp3_l 0.5
set rdamp3_stacks 12         ;# vias from its pad to the damping cap's plate
set dump_run_w 10.0          ;# TopMetal1 from the damping cap to Cdump
set rdin_w 12.0              ;# input damper, rppd, about 17 ohm
set rdin_l 0.5
set cdin_size 6.5            ;# its tank cap, about 65 fF with the lumped 100 pH
set cbypass_size 25.8        ;# Lc top bypass, direct
set cdamp_size 51.6          ;# Lc top bypass, damped
set rdamp_w 20.0             ;# its damping resistor, rppd
set rdamp_l 0.5
set rdamp_stacks 8           ;# vias from its pad to the damping cap's plate
set rsw_w 0.5                ;# switch cell R1 and R2
set rsw_l 19.0
set rf_w 0.5                 ;# detector base feed
set rf_l 38.0
set rf_segments 2            ;# even, so both ends sit at the bottom
set rc_w 0.5                 ;# detector collector load
set rc_l 25.0
set rc_segments 2            ;# even, so both ends sit at the bottom
set m1_w 44.0                ;# switch, total width
set m1_l 0.13
set m1_nf 22
set ms_w 15.0                ;# detector sink, total width
set ms_l 1.0
set ms_nf 2

set pdk $env(PDK_ROOT)/ihp-sg13g2
set out_dir build/gds

if {$rf_segments % 2 || $rc_segments % 2} {
    error "rf_segments and rc_segments must be even"
}

# PAINT HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Square pads on every metal from lo to hi (6 is TopMetal1) with one via between each pair.
proc stack {x y lo hi} {
    set pad {0 0.6 0.6 0.6 0.6 0.9 1.7}
    for {set m $lo} {$m <= $hi} {incr m} {
        set h [expr {[lindex $pad $m] / 2.0}]
        rect m$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set h [expr {$m == 5 ? 0.31 : 0.15}]
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc via {n x y} {
    rect via$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc place {cell x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# DEVICE CELLS
# The HBTs come from the kit's PCell, because Magic's own npn generator draws GDS that
# the DRC deck refuses. They are read read-only so that their layers pass through unchanged.
file mkdir $out_dir
set env(KLAYOUT_PATH) $pdk/libs.tech/klayout
gds readonly true
foreach nx [lsort -unique [list $q1_nx $q2_nx $q3_nx $qf_nx]] {
    set npn_gds $out_dir/npn13G2_nx$nx.gds
    exec klayout -zz -rd nx=$nx -rd out=$npn_gds -r layout/npn13g2.py >@ stdout 2>@ stderr
    gds read $npn_gds
}

cellname create lp60_core
load lp60_core
units microns
drc off

# No guard ring: 'guard 1' turns a cap_cmim into a cap_rfcmim.
proc cap {size} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
}

# 'bar 0' keeps the head contacts legal (CntB.h1). Magic writes no EXTBlock, which
# layout/extblock.py adds to the GDS afterwards.
proc rppd {w l nx} {
    return [magic::gencell_makecell sg13g2::rppd w $w l $l nx $nx bar 0]
}

# Per-finger width on the 5 nm grid. Gate pads on top only and Metal2 on the odd strips only,
# to keep the drain away from the source wiring.
proc nmos {w l nf} {
    set finger [snap [expr {double($w) / $nf}]]
    return [magic::gencell_makecell sg13g2::sg13_lv_nmos w $finger l $l nf $nf \
        viagate 0 viadrn 0 botc 0]
}

set cin_cell [cap $cin_size]
set cdec_cell [cap $cdec_size]
set cout_cell [cap $cout_size]
set c2_cell [cap $c2_size]
set c4_cell [cap $c4_size]
set c5_cell [cap $c5_size]
set cc_cell [cap $cc_size]
set cd_cell [cap $cd_size]
set ch_cell [cap $ch_size]
set r1_cell [rppd $r1_w $r1_l 1]
set rfeed_cell [rppd $rfeed_w $rfeed_l 1]
set cdump_cell [cap $cdump_size]
set cbypass_cell [cap $cbypass_size]
set cdamp_cell [cap $cdamp_size]
set rdamp_cell [rppd $rdamp_w $rdamp_l 1]
set cdamp3_cell [cap $cdamp3_size]
set rdamp3_cell [rppd $rdamp3_w $rdamp3_l 1]
set rdin_cell [rppd $rdin_w $rdin_l 1]
set cdin_cell [cap $cdin_size]
set rsw_cell [rppd $rsw_w $rsw_l 1]
set rf_seg [snap [expr {double($rf_l) / $rf_segments}]]
set rc_seg [snap [expr {double($rc_l) / $rc_segments}]]
set rf_cell [rppd $rf_w $rf_seg [expr {$rf_segments + 2}]]
set rc_cell [rppd $rc_w $rc_seg [expr {$rc_segments + 2}]]
set m1_cell [nmos $m1_w $m1_l $m1_nf]
set ms_cell [nmos $ms_w $ms_l $ms_nf]

# The generators leave the box in their own cells, so the top cell is loaded again.
load lp60_core
box values 0 0 0 0

# GENERATOR GEOMETRY
# Offsets measured on the kit generators' output, relative to each cell's origin.
proc npn_span {nx} { return [expr {1.85 * ($nx - 1)}] }
proc cap_plate {size} { return [expr {$size + 1.2}] }                  ;# Metal5 side
proc cap_top {size} { return [expr {max($size - 0.4, 1.64)}] }         ;# TopMetal1 side
proc res_half_width {w nx} { return [expr {($nx - 1) * ($w + 0.48) / 2.0 + $w / 2.0 + 0.74}] }
proc res_half_height {l} { return [expr {$l / 2.0 + 1.17}] }
proc res_pad {l} { return [expr {$l / 2.0 + 0.24}] }                  ;# terminal pad centre
proc res_ring {l} { return [expr {$l / 2.0 + 0.99}] }                 ;# guard ring centre
proc res_bar {w nx i} { return [expr {($i - ($nx - 1) / 2.0) * ($w + 0.48)}] }
proc mos_pitch {l} { return [expr {$l + 0.38}] }
proc mos_strip {l nf k} { return [expr {($k - $nf / 2.0) * [mos_pitch $l]}] }
proc mos_half_width {l nf} { return [expr {$nf * [mos_pitch $l] / 2.0 + 0.15}] }

# Resistor terminal tied to its own guard ring, for dummies and grounded ends.
proc ring_tie {x pad_y ring_y} {
    set lo [expr {min($pad_y, $ring_y)}]
    set hi [expr {max($pad_y, $ring_y)}]
    rect m2 [expr {$x - 0.18}] [expr {$lo - 0.15}] [expr {$x + 0.18}] [expr {$hi + 0.15}]
    via 1 $x $ring_y
}

# Strips of an nmos drawn with viadrn 0 and botc 0: odd strips carry Metal2 up over the
# gate bar to a drain bar, even strips run down on Metal1 to a ptap strip, which is the
# source. Returns the heights of the gate bar, the drain bar and the ptap.
proc mos_wiring {cx cy w l nf} {
    set finger [snap [expr {double($w) / $nf}]]
    set half [expr {$finger / 2.0}]
    set dc [expr {$cy - 0.095}]                  ;# diffusion centre, below the cell's
    set first [expr {$cx + [mos_strip $l $nf 0]}]
    set last [expr {$cx + [mos_strip $l $nf $nf]}]
    set inset [expr {[mos_pitch $l] / 2.0 - max(0.13, $l / 2.0 - 0.02)}]
    set gate_y [expr {$dc + $half + 0.29}]
    set drain_y [expr {$dc + $half + 0.95}]
    set source_y [expr {$dc - $half - 0.85}]
    rect m1 [expr {$first + $inset}] [expr {$gate_y - 0.15}] [expr {$last - $inset}] [expr {$gate_y + 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + [mos_strip $l $nf $k]}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.13}] $source_y [expr {$x + 0.13}] $dc
        } elseif {$nf > 2} {
            rect m2 [expr {$x - 0.1}] $dc [expr {$x + 0.1}] [expr {$drain_y + 0.2}]
        }
    }
    # A lone drain strip is reached from above on Metal3 instead.
    if {$nf > 2} {
        rect m2 [expr {$first - 0.1}] [expr {$drain_y - 0.2}] [expr {$last + 0.1}] [expr {$drain_y + 0.2}]
    }
    ptap [expr {$first - 0.3}] [expr {$source_y - 0.25}] [expr {$last + 0.3}] [expr {$source_y + 0.25}]
    return [list $gate_y $drain_y $source_y]
}

# STEER DRIVER CELL
# Its script runs inside a procedure, so that its sizes stay apart from the core's.
proc steer_driver {} { source layout/lp60_steer.tcl }
set steer_ports [steer_driver]

# RF STAGE
set cdec_plate [cap_plate $cdec_size]
set cin_plate [cap_plate $cin_size]
set cout_plate [cap_plate $cout_size]
set span1 [npn_span $q1_nx]
set span2 [npn_span $q2_nx]

set q1y [expr {$cdec_plate + 0.5 + 3.33}]
set cin_left 0.0
set cin_right [expr {$cin_left + $cin_plate}]
set q1x [expr {$cin_right + 2.4 + 3.35}]
set q2x [expr {$q1x + 3.35 + $span1 + 0.6 + 3.35}]
set q2_right [expr {$q2x + 3.35 + $span2}]
set cdec_left [expr {$q2_right - $cdec_plate}]

place npn13G2_nx$q1_nx $q1x $q1y
place npn13G2_nx$q2_nx $q2x $q1y
place $cdec_cell [expr {$cdec_left + $cdec_plate / 2.0}] [expr {$cdec_plate / 2.0}]
set cin_y [expr {$cdec_plate + 1.0 + $cin_plate / 2.0}]
place $cin_cell [expr {$cin_left + $cin_plate / 2.0}] $cin_y

# rf on the input cap's top plate
set cin_top [expr {[cap_top $cin_size] / 2.0}]
pin rf m6 [expr {$cin_left + $cin_plate / 2.0 - $cin_top}] [expr {$cin_y - 0.85}] \
    [expr {$cin_left + $cin_plate / 2.0 - $cin_top + 1.7}] [expr {$cin_y + 0.85}]

# base1: Q1 base bar, input cap bottom plate and R1
set b1x [expr {$cin_right + 1.2}]
set b1y [expr {$q1y - 1.14}]
rect m1 [expr {$b1x - 0.3}] [expr {$q1y - 1.29}] [expr {$q1x - 0.9}] [expr {$q1y - 0.99}]
stack $b1x $b1y 1 5
rect m5 [expr {$cin_right - 0.5}] [expr {$b1y - 0.45}] $b1x [expr {$b1y + 0.45}]

set r1_hw [res_half_width $r1_w 1]
set r1_hh [res_half_height $r1_l]
set r1x [expr {min($b1x, $cdec_left - $r1_hw - 1.0)}]
set r1y [expr {$cdec_plate - $r1_hh}]
place $r1_cell $r1x $r1y
set r1_pad_top [expr {$r1y + [res_pad $r1_l]}]
set r1_pad_half [expr {$r1_w / 2.0 - 0.07}]
rect m2 [expr {$r1x - $r1_pad_half}] [expr {$r1_pad_top - 0.2}] \
    [expr {$r1x + $r1_pad_half}] [expr {$b1y + 0.3}]
rect m2 [expr {min($r1x, $b1x) - 0.3}] [expr {$b1y - 0.3}] [expr {max($r1x, $b1x) + 0.3}] [expr {$b1y + 0.3}]
set r1_pad_bottom [expr {$r1y - [res_pad $r1_l]}]
pin vb1 m2 [expr {$r1x - $r1_pad_half}] [expr {$r1_pad_bottom - 0.2}] \
    [expr {$r1x + $r1_pad_half}] [expr {$r1_pad_bottom + 0.2}]

# R1 guard ring to the decoupling cap's plate (gnd)
set r1_ring_x [expr {$r1x + $r1_w / 2.0 + 0.56}]
stack [expr {$cdec_left + 0.3}] $r1y 1 5
rect m1 [expr {$r1_ring_x - 0.08}] [expr {$r1y - 0.3}] [expr {$cdec_left + 0.3}] [expr {$r1y + 0.3}]

# emit: Q1 emitter down to a pin beside a gnd pin on the decoupling cap's plate
set ex [expr {$q1x + $span1}]
rect m2 [expr {$ex - 0.35}] [expr {$q1y - 3.25}] [expr {$ex + 0.35}] [expr {$q1y - 0.7}]
pin emit m2 [expr {$ex - 0.35}] [expr {$q1y - 3.25}] [expr {$ex + 0.35}] [expr {$q1y - 2.65}]
set gnd_x [expr {max($ex, $cdec_left + 0.6)}]
pin gnd m5 [expr {$gnd_x - 0.3}] [expr {$cdec_plate - 0.55}] [expr {$gnd_x + 0.3}] [expr {$cdec_plate - 0.05}]

# Substrate tie under both HBTs, over the decoupling cap's plate edge
set tie_left [expr {max($q1x - 3.35, $cdec_left + 0.6)}]
set tie_right [expr {$q2_right - 0.6}]
ptap $tie_left [expr {$q1y - 4.33}] $tie_right [expr {$q1y - 3.83}]
foreach x [list [expr {$tie_left + 0.45}] [expr {$tie_right - 0.45}]] {
    stack $x [expr {$q1y - 4.08}] 1 5
}

# mid: Q1 collector bar to Q2 emitter
set xm [expr {($q1x + 0.975 + $span1 + $q2x - 0.975) / 2.0}]
rect m1 [expr {$q1x + 0.9 + $span1}] [expr {$q1y + 1.02}] [expr {$xm + 0.3}] [expr {$q1y + 1.46}]
rect m1 [expr {$xm - 0.3}] [expr {$q1y - 0.4}] [expr {$xm + 0.3}] [expr {$q1y + 1.46}]
via 1 $xm $q1y
rect m2 [expr {$xm - 0.3}] [expr {$q1y - 0.4}] [expr {$q2x - 0.7}] [expr {$q1y + 0.4}]
pin mid m2 [expr {$xm - 0.3}] [expr {$q1y - 0.4}] [expr {$xm + 0.3}] [expr {$q1y + 0.4}]

# base2: Q2 base bar down to a pin above vb2 on the decoupling cap's top plate
set bx [expr {$q2x + $span2 / 2.0}]
rect m1 [expr {$bx - 0.3}] [expr {$q1y - 3.25}] [expr {$bx + 0.3}] [expr {$q1y - 1.02}]
pin base2 m1 [expr {$bx - 0.3}] [expr {$q1y - 3.25}] [expr {$bx + 0.3}] [expr {$q1y - 2.65}]
set cdec_top_edge [expr {($cdec_plate + [cap_top $cdec_size]) / 2.0}]
pin vb2 m6 [expr {$bx - 0.5}] [expr {$cdec_top_edge - 0.8}] [expr {$bx + 0.5}] $cdec_top_edge

# coll: Q2 collector bar up to TopMetal1, the output cap and the detector
set cx [expr {$q2_right + 1.2}]
set cy [expr {$q1y + 1.24}]
rect m1 [expr {$q2x + 0.9 + $span2}] [expr {$q1y + 1.02}] [expr {$cx + 0.3}] [expr {$q1y + 1.46}]
stack $cx $cy 1 6
pin coll m6 [expr {$cx - 0.85}] [expr {$cy - 0.85}] [expr {$cx + 0.85}] [expr {$cy + 0.85}]

set cout_x [expr {$q2x + $span2 / 2.0}]
set cout_y [expr {$q1y + 3.78 + 0.5 + $cout_plate / 2.0}]
place $cout_cell $cout_x $cout_y
rect m6 $cout_x [expr {$cout_y - 0.85}] [expr {$cx + 0.85}] [expr {$cout_y + 0.85}]
set cout_left [expr {$cout_x - $cout_plate / 2.0}]
pin out m5 $cout_left [expr {$cout_y - 0.3}] [expr {$cout_left + 0.5}] [expr {$cout_y + 0.3}]

# Decoupling cap plate to the frame below
foreach x [list [expr {$cdec_left + 2.0}] [expr {$q2_right - 2.0}]] {
    stack $x 0.3 1 5
    rect m1 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] 0.3
}

# DUMP DEVICE
# Q3 sits above the gap between Q1 and Q2, its last emitter over the mid strap, and faces
# its collector away from coll. Cdump lies on top of it. The steer driver fills the space
# above the input cap and under Cdump's plate, with RL in the notch left of Q3.
set span3 [npn_span $q3_nx]
set q3x [expr {$xm - $span3}]
set q3y [expr {$q1y + 3.78 + 0.6 + 3.33}]
place npn13G2_nx$q3_nx $q3x $q3y

# mid: up from the strap between Q1 and Q2 to Q3's emitter
rect m2 [expr {$xm - 0.4}] [expr {$q1y - 0.4}] [expr {$xm + 0.4}] $q3y

# base3: base bar out to the left
rect m1 [expr {$q3x - 2.0}] [expr {$q3y - 1.29}] [expr {$q3x - 0.9}] [expr {$q3y - 0.99}]
pin base3 m1 [expr {$q3x - 2.0}] [expr {$q3y - 1.29}] [expr {$q3x - 1.4}] [expr {$q3y - 0.99}]

# Steer driver, its output pad level with the base bar and overlapping its end by 0.1 um
lassign [dict get $steer_ports base3] layer x1 y1 x2 y2
set steer_x [expr {$q3x - 2.0 - $x2 + 0.1}]
set steer_y [expr {$q3y - 1.14 - ($y1 + $y2) / 2.0}]
place lp60_steer $steer_x $steer_y

# coll3: collector bar up to a pin just below vdd_dump on Cdump's top plate
set coll3_x [expr {$q3x + $span3 / 2.0}]
rect m1 [expr {$coll3_x - 0.3}] [expr {$q3y + 1.02}] [expr {$coll3_x + 0.3}] [expr {$q3y + 3.25}]
pin coll3 m1 [expr {$coll3_x - 0.3}] [expr {$q3y + 2.65}] [expr {$coll3_x + 0.3}] [expr {$q3y + 3.25}]

set cdump_plate [cap_plate $cdump_size]
set cdump_left [expr {max($cin_right + 1.0, $coll3_x - $cdump_plate / 2.0)}]
set cdump_x [expr {$cdump_left + $cdump_plate / 2.0}]
set cdump_y [expr {$q3y + 3.78 + 0.5 + $cdump_plate / 2.0}]
place $cdump_cell $cdump_x $cdump_y
set cdump_top_low [expr {$cdump_y - [cap_top $cdump_size] / 2.0}]
pin vdd_dump m6 [expr {$coll3_x - 0.5}] $cdump_top_low [expr {$coll3_x + 0.5}] [expr {$cdump_top_low + 0.8}]

# SWITCH CELL
set xs0 [expr {$q2_right + 3.2}]
set c2_plate [cap_plate $c2_size]
set c5_plate [cap_plate $c5_size]
set c4_plate [cap_plate $c4_size]
set rsw_hw [res_half_width $rsw_w 1]
set rsw_hh [res_half_height $rsw_l]
set rsw_pad_half [expr {$rsw_w / 2.0 - 0.07}]

set rla_x [expr {$xs0 + $rsw_hw}]
set rlb_x [expr {$xs0 + 3 * $rsw_hw + 0.4}]
set rsw_y [expr {0.5 + $rsw_hh}]
place $rsw_cell $rla_x $rsw_y
place $rsw_cell $rlb_x $rsw_y
set rsw_top [expr {$rsw_y + [res_pad $rsw_l]}]
foreach x [list $rla_x $rlb_x] {
    ring_tie $x [expr {$rsw_y - [res_pad $rsw_l]}] [expr {$rsw_y - [res_ring $rsw_l]}]
    rect m1 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] [expr {$rsw_y - [res_ring $rsw_l]}]
}

# Switch transistor above its gate cap, source bar on a ptap strip
set m1_finger [snap [expr {double($m1_w) / $m1_nf}]]
set m1_hw [mos_half_width $m1_l $m1_nf]
set dev_left [expr {$rlb_x + $rsw_hw + 1.0}]
set m1_strips [expr {$m1_nf * [mos_pitch $m1_l] / 2.0}]
set m1x [expr {max($dev_left + $m1_hw + 0.3, $dev_left + $c4_plate + $c5_plate - 1.7 - $m1_strips)}]
set m1y [expr {0.5 + $c5_plate + 1.0 + 1.1 + $m1_finger / 2.0 + 0.095}]
place $m1_cell $m1x $m1y
lassign [mos_wiring $m1x $m1y $m1_w $m1_l $m1_nf] gate_y drain_y source_y
set m1_left [expr {$m1x + [mos_strip $m1_l $m1_nf 0]}]
set m1_right [expr {$m1x + [mos_strip $m1_l $m1_nf $m1_nf]}]

# Source ptap down to the gate cap's plate
set tie_x [expr {$m1_right - 0.3}]
stack $tie_x $source_y 1 5
rect m5 [expr {$tie_x - 0.45}] [expr {0.5 + $c5_plate - 0.3}] [expr {$tie_x + 0.45}] $source_y

# lb: drain bar, R2 top and C4
rect m2 [expr {$rlb_x - $rsw_pad_half}] [expr {min($rsw_top, $drain_y) - 0.2}] \
    [expr {$rlb_x + $rsw_pad_half}] [expr {max($rsw_top, $drain_y) + 0.2}]
rect m2 [expr {$rlb_x - $rsw_pad_half}] [expr {$drain_y - 0.2}] [expr {$m1_right + 0.1}] [expr {$drain_y + 0.2}]
pin lb m2 [expr {$rlb_x + 0.5}] [expr {$drain_y - 0.2}] [expr {$rlb_x + 1.3}] [expr {$drain_y + 0.2}]

# gate: gate bar to C5 and the pin
set gx [expr {$m1_right + 1.0}]
set gy $gate_y
rect m1 [expr {$m1_right - 0.3}] [expr {$gate_y - 0.15}] [expr {$gx + 0.3}] [expr {$gate_y + 0.15}]
stack $gx $gy 1 6
pin gate m6 [expr {$gx - 0.85}] [expr {$gy - 0.85}] [expr {$gx + 0.85}] [expr {$gy + 0.85}]
set c5_x [expr {$gx + 1.7 - $c5_plate / 2.0}]
set c5_y [expr {0.5 + $c5_plate / 2.0}]
place $c5_cell $c5_x $c5_y
rect m6 [expr {$gx - 0.85}] $c5_y [expr {$gx + 0.85}] $gy

# C4 left of C5, its top plate reached from the drain bar
set c4_x [expr {$c5_x - $c5_plate / 2.0 - 1.0 - $c4_plate / 2.0}]
set c4_y [expr {0.5 + $c4_plate / 2.0 + 1.0}]
place $c4_cell $c4_x $c4_y
stack $c4_x $drain_y 2 6
rect m6 [expr {$c4_x - 0.85}] $c4_y [expr {$c4_x + 0.85}] $drain_y

# C4 and C5 plates to the frame
foreach {x y} [list $c4_x [expr {$c4_y - $c4_plate / 2.0 + 0.3}] $c5_x [expr {$c5_y - $c5_plate / 2.0 + 0.3}]] {
    stack $x $y 1 5
    rect m1 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] $y
}

# la: C2 bottom plate to R1 top
set c2_y [expr {max($rsw_y + $rsw_hh + 1.0, $drain_y + 2.0) + $c2_plate / 2.0}]
set c2_x [expr {$xs0 + $c2_plate / 2.0}]
place $c2_cell $c2_x $c2_y
stack $rla_x $rsw_top 2 5
set c2_bottom [expr {$c2_y - $c2_plate / 2.0}]
pin la m5 [expr {$rla_x - 0.45}] $rsw_top [expr {$rla_x + 0.45}] [expr {$c2_bottom + 0.3}]

# cell on C2's top plate, next to coll
set c2_top_left [expr {$c2_x - [cap_top $c2_size] / 2.0}]
set c2_reach [expr {[cap_top $c2_size] / 2.0 - 0.85}]
set cell_y [expr {min(max($cy, $c2_y - $c2_reach), $c2_y + $c2_reach)}]
pin cell m6 $c2_top_left [expr {$cell_y - 0.85}] [expr {$c2_top_left + 1.7}] [expr {$cell_y + 0.85}]

# DETECTOR PAIR
set cc_plate [cap_plate $cc_size]
set cd_plate [cap_plate $cd_size]
set ch_plate [cap_plate $ch_size]
set spanf [npn_span $qf_nx]
set ms_finger [snap [expr {double($ms_w) / $ms_nf}]]
set ms_hw [mos_half_width $ms_l $ms_nf]
set rf_bars [expr {$rf_segments + 2}]
set rc_bars [expr {$rc_segments + 2}]
set rf_hw [res_half_width $rf_w $rf_bars]
set rc_hw [res_half_width $rc_w $rc_bars]

# Local positions, origin at the block's lower left
set d_qfx [expr {max($cc_plate + 1.4, 2 * $rf_hw + 0.6) + 3.35}]
set d_qfy 3.63
set d_msx [expr {$d_qfx + 3.35 + $spanf + 1.0 + $ms_hw}]
set d_msy [expr {0.3 + 1.1 + $ms_finger / 2.0 + 0.095}]
set d_outx [expr {$d_msx + $ms_hw + 1.7}]
set d_chx [expr {$d_outx + 1.25}]
set d_rfx $rf_hw
set d_rfy [expr {$cc_plate + 0.6 + [res_half_height $rf_seg]}]
set d_rcx [expr {2 * $rf_hw + 0.5 + $rc_hw}]
set d_rcy [expr {max($d_msy + $ms_finger / 2.0 + 1.55, $d_qfy + 4.3) + [res_half_height $rc_seg]}]
set d_width [expr {$d_chx + $ch_plate}]
set d_height [expr {max(max($d_rfy + [res_half_height $rf_seg], $d_rcy + [res_half_height $rc_seg]), \
    $ch_plate + 1.0 + $cd_plate)}]

# Both detectors are drawn by this one procedure, so they match by construction.
proc detector {x0 y0 out_name vdet_name} {
    foreach name {cc_cell cd_cell ch_cell rf_cell rc_cell ms_cell qf_nx cc_plate cd_plate ch_plate \
                  spanf ms_finger ms_hw ms_l ms_w ms_nf rf_w rc_w rf_bars rc_bars rf_seg rc_seg \
                  d_qfx d_qfy d_msx d_msy d_outx d_chx d_rfx d_rfy d_rcx d_rcy d_height} {
        upvar #0 $name $name
    }
    set qfx [expr {$x0 + $d_qfx}]
    set qfy [expr {$y0 + $d_qfy}]
    set msx [expr {$x0 + $d_msx}]
    set msy [expr {$y0 + $d_msy}]
    set outx [expr {$x0 + $d_outx}]
    set chx [expr {$x0 + $d_chx}]
    set rfx [expr {$x0 + $d_rfx}]
    set rfy [expr {$y0 + $d_rfy}]
    set rcx [expr {$x0 + $d_rcx}]
    set rcy [expr {$y0 + $d_rcy}]

    place $cc_cell [expr {$x0 + $cc_plate / 2.0}] [expr {$y0 + $cc_plate / 2.0}]
    place npn13G2_nx$qf_nx $qfx $qfy
    place $ms_cell $msx $msy
    place $ch_cell [expr {$chx + $ch_plate / 2.0}] [expr {$y0 + $ch_plate / 2.0}]
    set cdx [expr {$chx + 1.0 + $cd_plate / 2.0}]
    set cdy [expr {$y0 + $ch_plate + 1.0 + $cd_plate / 2.0}]
    place $cd_cell $cdx $cdy
    place $rf_cell $rfx $rfy
    place $rc_cell $rcx $rcy

    # Resistor strings: bars 1..n-2 in series, outer bars are dummies tied to the ring
    foreach {x y w bars seg} [list $rfx $rfy $rf_w $rf_bars $rf_seg $rcx $rcy $rc_w $rc_bars $rc_seg] {
        set top [expr {$y + [res_pad $seg]}]
        set bottom [expr {$y - [res_pad $seg]}]
        set half [expr {$w / 2.0 - 0.07}]
        foreach i [list 0 [expr {$bars - 1}]] {
            set bar [expr {$x + [res_bar $w $bars $i]}]
            ring_tie $bar $top [expr {$y + [res_ring $seg]}]
            ring_tie $bar $bottom [expr {$y - [res_ring $seg]}]
        }
        for {set i 1} {$i < $bars - 2} {incr i} {
            set pad_y [expr {$i % 2 ? $top : $bottom}]
            rect m2 [expr {$x + [res_bar $w $bars $i] - $half}] [expr {$pad_y - 0.185}] \
                [expr {$x + [res_bar $w $bars [expr {$i + 1}]] + $half}] [expr {$pad_y + 0.185}]
        }
        # Ring top to the frame
        set ring_top [expr {$y + [res_ring $seg]}]
        rect m1 [expr {$x - 0.3}] $ring_top [expr {$x + 0.3}] [expr {$y0 + $d_height + 1.0}]
    }
    set rf_pad [expr {$rfy - [res_pad $rf_seg]}]
    set rc_pad [expr {$rcy - [res_pad $rc_seg]}]
    set rf_first [expr {$rfx + [res_bar $rf_w $rf_bars 1]}]
    set rf_last [expr {$rfx + [res_bar $rf_w $rf_bars [expr {$rf_bars - 2}]]}]
    set rc_first [expr {$rcx + [res_bar $rc_w $rc_bars 1]}]
    set rc_last [expr {$rcx + [res_bar $rc_w $rc_bars [expr {$rc_bars - 2}]]}]

    # b: CC bottom plate, RF end and QF base
    set bx [expr {max($x0 + $cc_plate + 0.5, $rf_last + 1.2)}]
    set by [expr {$qfy - 1.14}]
    stack $bx $by 1 5
    rect m5 [expr {$x0 + $cc_plate - 0.3}] [expr {$by - 0.45}] $bx [expr {$by + 0.45}]
    rect m1 [expr {$bx - 0.3}] [expr {$qfy - 1.29}] [expr {$qfx - 0.9}] [expr {$qfy - 0.99}]
    rect m2 [expr {$rf_first - 0.18}] [expr {$by - 0.3}] [expr {$rf_first + 0.18}] $rf_pad
    rect m2 [expr {$rf_first - 0.18}] [expr {$by - 0.3}] $bx [expr {$by + 0.3}]

    # base: RF other end down to the det_base line
    stack $rf_last $rf_pad 2 4

    # vdet: QF collector, RC end and CD top plate
    set vx $qfx
    set vy [expr {$qfy + 2.9}]
    rect m1 [expr {$vx - 0.3}] [expr {$qfy + 1.2}] [expr {$vx + 0.3}] $vy
    stack $vx $vy 1 3
    pin $vdet_name m3 [expr {$vx - 0.3}] [expr {$vy - 0.3}] [expr {$vx + 0.3}] [expr {$vy + 0.3}]
    rect m2 [expr {$rc_first - 0.18}] [expr {$vy - 0.3}] [expr {$rc_first + 0.18}] $rc_pad
    rect m2 [expr {min($rc_first, $vx) - 0.18}] [expr {$vy - 0.3}] [expr {max($rc_first, $vx)}] [expr {$vy + 0.3}]
    set vcx [expr {$chx - 0.3}]
    rect m3 $vx [expr {$vy - 0.3}] [expr {$vcx + 0.3}] [expr {$vy + 0.3}]
    rect m3 [expr {$vcx - 0.3}] [expr {$vy - 0.3}] [expr {$vcx + 0.3}] $cdy
    stack $vcx $cdy 3 6
    rect m6 $vcx [expr {$cdy - 0.85}] $cdx [expr {$cdy + 0.85}]

    # vdd: RC other end, down to the vdd line
    stack $rc_last $rc_pad 2 4

    # out: QF emitter, MS drain and CH top plate
    set ms_half [expr {$ms_finger / 2.0}]
    set ms_via [expr {min(max($qfy, $msy - $ms_half + 0.2), $msy + $ms_half - 0.4)}]
    set ms_drain [expr {$msx + [mos_strip $ms_l $ms_nf 1]}]
    via 2 $qfx $qfy
    via 2 $ms_drain $ms_via
    rect m3 [expr {$qfx - 0.3}] [expr {$qfy - 0.3}] $outx [expr {$qfy + 0.3}]
    rect m3 [expr {$ms_drain - 0.3}] $qfy [expr {$ms_drain + 0.3}] $ms_via
    stack $outx $qfy 3 6
    rect m6 $outx [expr {$qfy - 0.85}] [expr {$chx + 1.5}] [expr {$qfy + 0.85}]
    pin $out_name m6 [expr {$outx - 0.85}] [expr {$qfy - 0.85}] [expr {$outx + 0.85}] [expr {$qfy + 0.85}]

    # MS: gate bar down its right side to the sink stack, below the Metal3 of out
    lassign [mos_wiring $msx $msy $ms_w $ms_l $ms_nf] gate_y drain_y source_y
    set sx [expr {$msx + $ms_hw + 0.8}]
    set sy [expr {$qfy - 1.2}]
    rect m1 $msx [expr {$gate_y - 0.15}] [expr {$sx + 0.3}] [expr {$gate_y + 0.15}]
    rect m1 [expr {$sx - 0.3}] $sy [expr {$sx + 0.3}] $gate_y
    stack $sx $sy 1 4

    # gnd: MS source bar and the CH and CD plates
    rect m1 [expr {$msx - 0.3}] [expr {$y0 - 0.9}] [expr {$msx + 0.3}] $source_y
    stack $msx [expr {$y0 - 0.9}] 1 3
    set gx [expr {$chx + $ch_plate - 1.0}]
    stack $gx [expr {$y0 + 0.3}] 3 5
    rect m3 [expr {$gx - 0.3}] [expr {$y0 - 1.3}] [expr {$gx + 0.3}] [expr {$y0 + 0.3}]
    rect m5 [expr {$chx + 1.0}] [expr {$y0 + $ch_plate - 0.3}] [expr {$chx + 1.0 + $cd_plate}] \
        [expr {$y0 + $ch_plate + 1.3}]

    # Drops to the bias lines, one Metal4 wire each
    return [list $rf_last $rf_pad $sx $sy $rc_last $rc_pad]
}

set low_top [expr {max($cdec_plate + 1.0 + $cin_plate, $c2_y + $c2_plate / 2.0, $cout_y + $cout_plate / 2.0, \
    $cdump_y + $cdump_plate / 2.0)}]
set line_y [list]
for {set k 0} {$k < 4} {incr k} {
    lappend line_y [expr {$low_top + 1.0 + 1.6 * $k}]
}
lassign $line_y vdd_y base_y sink_y gnd_y
set d_y0 [expr {$gnd_y + 0.8 + 0.5}]
set main_x0 [expr {$cx - $cc_plate / 2.0}]
set replica_x0 [expr {$main_x0 - $d_width - 2.0}]

set drops [list]
lappend drops [detector $main_x0 $d_y0 det det_vdet]
lappend drops [detector $replica_x0 $d_y0 rep rep_vdet]
foreach d $drops {
    lassign $d base_x base_top sink_x sink_top vdd_x vdd_top
    foreach {x top line} [list $base_x $base_top $base_y $sink_x $sink_top $sink_y $vdd_x $vdd_top $vdd_y] {
        rect m4 [expr {$x - 0.25}] [expr {$line + 0.1}] [expr {$x + 0.25}] $top
        via 3 $x [expr {$line + 0.4}]
    }
}

# gnd: Cdump's plate up to the gnd line on Metal4, clear of the drops
set drop_x [list]
foreach d $drops {
    lassign $d base_x base_top sink_x sink_top vdd_x vdd_top
    lappend drop_x $base_x $sink_x $vdd_x
}
set cdump_edge [expr {$cdump_y + $cdump_plate / 2.0 - 0.45}]
for {set x [expr {$cdump_left + 1.0}]} {$x <= $cdump_left + $cdump_plate - 1.0} {set x [expr {$x + $cdump_pitch}]} {
    set clear 1
    foreach drop $drop_x {
        if {abs($x - $drop) < 1.0} { set clear 0 }
    }
    if {!$clear} continue
    stack $x $cdump_edge 4 5
    rect m4 [expr {$x - 0.3}] $cdump_edge [expr {$x + 0.3}] [expr {$gnd_y + 0.7}]
    via 3 $x [expr {$gnd_y + 0.4}]
}

# Main detector's coupling cap on coll, the replica's on vdd
rect m6 [expr {$cx - 0.85}] $cy [expr {$cx + 0.85}] [expr {$d_y0 + 1.0}]
# A TopMetal1 bridge narrower than the plate would leave a neck under the 1.64 um width rule.
set rvx [expr {$replica_x0 - 1.2}]
set rvy [expr {$d_y0 + $cc_plate / 2.0}]
set bridge [expr {min(0.85, [cap_top $cc_size] / 2.0)}]
stack $rvx $rvy 4 6
rect m6 $rvx [expr {$rvy - $bridge}] [expr {$replica_x0 + $cc_plate / 2.0}] [expr {$rvy + $bridge}]
rect m4 [expr {$rvx - 0.25}] [expr {$vdd_y + 0.1}] [expr {$rvx + 0.25}] $rvy
via 3 $rvx [expr {$vdd_y + 0.4}]

# Q2 BASE FEED
# Left of R1, its lower end on the decoupling cap's top plate (vb2) by TopMetal1 and its upper
# end up the left edge to the vdd line, clear of the input cap.
set rfeed_hw [res_half_width $rfeed_w 1]
set rfeed_x [expr {$r1x - $r1_hw - 1.0 - $rfeed_hw}]
set rfeed_y [expr {$cdec_plate - [res_half_height $rfeed_l] - 1.0}]
place $rfeed_cell $rfeed_x $rfeed_y
set rfeed_pad_half [expr {$rfeed_w / 2.0 - 0.07}]
set rfeed_top [expr {$rfeed_y + [res_pad $rfeed_l]}]
set rfeed_bottom [expr {$rfeed_y - [res_pad $rfeed_l]}]
set feed_y [expr {$rfeed_bottom - 2.0}]
rect m2 [expr {$rfeed_x - $rfeed_pad_half}] [expr {$feed_y - 0.3}] [expr {$rfeed_x + $rfeed_pad_half}] \
    [expr {$rfeed_bottom + 0.2}]
stack $rfeed_x $feed_y 2 6
rect m6 [expr {$rfeed_x - 0.85}] [expr {$feed_y - 0.85}] [expr {$cdec_left + 2.0}] [expr {$feed_y + 0.85}]

set corridor_x [expr {$cin_left - 1.2}]
rect m2 [expr {$corridor_x - 0.25}] [expr {$rfeed_top - 0.2}] [expr {$rfeed_x + $rfeed_pad_half}] \
    [expr {$rfeed_top + 0.2}]
rect m2 [expr {$corridor_x - 0.25}] [expr {$rfeed_top - 0.2}] [expr {$corridor_x + 0.25}] [expr {$vdd_y + 0.6}]
via 2 $corridor_x [expr {$vdd_y + 0.4}]

# Ring to the frame on the left
set rfeed_ring_x [expr {$rfeed_x - $rfeed_w / 2.0 - 0.56}]
rect m1 [expr {$cin_left - 4.0}] [expr {$rfeed_y - 0.3}] [expr {$rfeed_ring_x + 0.08}] [expr {$rfeed_y + 0.3}]

# LC TOP BYPASS
# A column right of the core: the damped cap at the bottom, its resistor above it, the direct
# cap on top. lc_top is the two caps' top plates, joined on TopMetal1 over the resistor.
set col_x0 [expr {max(max($xs0 + $c2_plate, $c5_x + $c5_plate / 2.0), $main_x0 + $d_width) + 2.0}]
set cdamp_plate [cap_plate $cdamp_size]
set cbypass_plate [cap_plate $cbypass_size]
set col_cx [expr {$col_x0 + $cdamp_plate / 2.0}]
set cdamp_y [expr {$cdamp_plate / 2.0}]
place $cdamp_cell $col_cx $cdamp_y

set rdamp_hw [res_half_width $rdamp_w 1]
set rdamp_y [expr {$cdamp_plate + 0.5 + [res_half_height $rdamp_l]}]
place $rdamp_cell $col_cx $rdamp_y
set rdamp_pad_half [expr {$rdamp_w / 2.0 - 0.07}]
set rdamp_bottom [expr {$rdamp_y - [res_pad $rdamp_l]}]
set rdamp_top [expr {$rdamp_y + [res_pad $rdamp_l]}]

set cbypass_y [expr {$rdamp_y + [res_half_height $rdamp_l] + 1.0 + $cbypass_plate / 2.0}]
place $cbypass_cell $col_cx $cbypass_y

# damp: resistor's lower pad to the damped cap's bottom plate, through several stacks
set plate_edge [expr {$cdamp_plate - 0.3}]
for {set k 0} {$k < $rdamp_stacks} {incr k} {
    set x [expr {$col_cx - $rdamp_pad_half + 0.4 + $k * (2.0 * $rdamp_pad_half - 0.8) / ($rdamp_stacks - 1)}]
    stack $x $plate_edge 2 5
    rect m2 [expr {$x - 0.3}] $plate_edge [expr {$x + 0.3}] $rdamp_bottom
}

# gnd: resistor's upper pad, its ring and the direct cap's bottom plate, to the frame on the right
set col_right [expr {$col_x0 + $cdamp_plate}]
rect m2 [expr {$col_cx - $rdamp_pad_half}] [expr {$rdamp_top - 0.2}] [expr {$col_right + 2.0}] [expr {$rdamp_top + 0.2}]
stack [expr {$col_right + 1.6}] $rdamp_top 1 2
set rdamp_ring_x [expr {$col_cx + $rdamp_w / 2.0 + 0.56}]
rect m1 [expr {$rdamp_ring_x - 0.08}] [expr {$rdamp_y - 0.3}] [expr {$col_right + 2.0}] [expr {$rdamp_y + 0.3}]
set cbypass_right [expr {$col_cx + $cbypass_plate / 2.0}]
stack [expr {$cbypass_right - 0.3}] [expr {$cbypass_y - $cbypass_plate / 2.0 + 0.3}] 1 5
rect m1 [expr {$cbypass_right - 0.6}] [expr {$cbypass_y - $cbypass_plate / 2.0}] [expr {$col_right + 2.0}] \
    [expr {$cbypass_y - $cbypass_plate / 2.0 + 0.6}]

# lc_top: both top plates
rect m6 [expr {$col_cx - 0.85}] [expr {$cdamp_y}] [expr {$col_cx + 0.85}] $cbypass_y
pin lc_top m6 [expr {$col_cx - 0.85}] [expr {$cbypass_y - 0.85}] [expr {$col_cx + 0.85}] [expr {$cbypass_y + 0.85}]

# DUMP BYPASS, DAMPED
# There is no room for the damping cap beside Cdump inside the core, so it stands in a column
# left of the core's frame, level with Cdump, and its top plate reaches Cdump's on TopMetal1
# only, over the steer driver, which keeps its own TopMetal1 clear of the run. Its resistor
# sits below it, grounded to the frame underneath.
set core_left [expr {min(min($cin_left, $r1x - $r1_hw), $replica_x0) - 3.5}]
set cdamp3_plate [cap_plate $cdamp3_size]
set cdamp3_right [expr {$core_left - 1.0}]
set cdamp3_left [expr {$cdamp3_right - $cdamp3_plate}]
set cdamp3_x [expr {$cdamp3_left + $cdamp3_plate / 2.0}]
set cdamp3_y [expr {$cdump_y + ($cdump_plate - $cdamp3_plate) / 2.0}]
place $cdamp3_cell $cdamp3_x $cdamp3_y

set cdamp3_bottom [expr {$cdamp3_y - $cdamp3_plate / 2.0}]
set rdamp3_y [expr {$cdamp3_bottom - 0.5 - [res_half_height $rdamp3_l]}]
place $rdamp3_cell $cdamp3_x $rdamp3_y
set rdamp3_pad_half [expr {$rdamp3_w / 2.0 - 0.07}]
set rdamp3_top [expr {$rdamp3_y + [res_pad $rdamp3_l]}]
set rdamp3_bottom [expr {$rdamp3_y - [res_pad $rdamp3_l]}]

# damp3: resistor's upper pad to the damping cap's bottom plate, through several stacks
set plate_edge [expr {$cdamp3_bottom + 0.3}]
for {set k 0} {$k < $rdamp3_stacks} {incr k} {
    set x [expr {$cdamp3_x - $rdamp3_pad_half + 0.4 + $k * (2.0 * $rdamp3_pad_half - 0.8) / ($rdamp3_stacks - 1)}]
    stack $x $plate_edge 2 5
    rect m2 [expr {$x - 0.3}] $rdamp3_top [expr {$x + 0.3}] $plate_edge
}

# gnd: resistor's lower pad and its ring down to the frame, on a sheet as wide as the pad
set frame_y -1.5
set rdamp3_ring_y [expr {$rdamp3_y - [res_ring $rdamp3_l]}]
rect m2 [expr {$cdamp3_x - $rdamp3_pad_half}] [expr {$frame_y - 0.3}] \
    [expr {$cdamp3_x + $rdamp3_pad_half}] [expr {$rdamp3_bottom + 0.185}]
for {set x [expr {$cdamp3_x - $rdamp3_pad_half + 0.4}]} {$x <= $cdamp3_x + $rdamp3_pad_half - 0.4} \
    {set x [expr {$x + 1.0}]} {
    via 1 $x $frame_y
    via 1 $x $rdamp3_ring_y
}

# vdd_dump: the damping cap's top plate to Cdump's
set cdamp3_top_right [expr {$cdamp3_x + [cap_top $cdamp3_size] / 2.0}]
set cdump_top_left [expr {$cdump_x - [cap_top $cdump_size] / 2.0}]
set cdump_top_high [expr {$cdump_y + [cap_top $cdump_size] / 2.0}]
rect m6 [expr {$cdamp3_top_right - 1.0}] [expr {$cdump_top_high - $dump_run_w}] \
    [expr {$cdump_top_left + 1.0}] $cdump_top_high

# INPUT DAMPER
# Below the input cap, right of the core's left strip. din and dtank are pins for the level
# above, which brings rf_in to din and hangs the tank's 100 pH on dtank. The two pads sit 1 um
# apart, so din leaves from the left end of the lower pad and dtank from the right end of the
# upper one.
set rdin_x [expr {$core_left + 1.5 + [res_half_width $rdin_w 1]}]
set rdin_y 3.0
place $rdin_cell $rdin_x $rdin_y
set rdin_pad_half [expr {$rdin_w / 2.0 - 0.07}]
set rdin_low [expr {$rdin_y - [res_pad $rdin_l]}]
set rdin_high [expr {$rdin_y + [res_pad $rdin_l]}]
foreach y [list $rdin_low $rdin_high] {
    rect m2 [expr {$rdin_x - $rdin_pad_half}] [expr {$y - 0.2}] [expr {$rdin_x + $rdin_pad_half}] [expr {$y + 0.2}]
}

set din_x [expr {$rdin_x - $rdin_pad_half + 0.4}]
stack $din_x $rdin_low 2 6
pin din m6 [expr {$din_x - 0.85}] [expr {$rdin_low - 0.85}] [expr {$din_x + 0.85}] [expr {$rdin_low + 0.85}]

# Ring to the core's left strip
set rdin_ring_x [expr {$rdin_x - $rdin_w / 2.0 - 0.56}]
rect m1 [expr {$core_left + 0.2}] [expr {$rdin_y - 0.3}] [expr {$rdin_ring_x + 0.08}] [expr {$rdin_y + 0.3}]

# dtank: upper pad up to the tank cap's top plate on TopMetal1
set cdin_plate [cap_plate $cdin_size]
set cdin_x $rdin_x
set cdin_y [expr {$rdin_y + 1.24 + 1.5 + $cdin_plate / 2.0}]
place $cdin_cell $cdin_x $cdin_y
set tank_x [expr {$rdin_x + $rdin_pad_half - 0.4}]
stack $tank_x $rdin_high 2 6
rect m6 [expr {$tank_x - 0.85}] [expr {$rdin_high - 0.85}] [expr {$tank_x + 0.85}] [expr {$cdin_y + 0.85}]
rect m6 $cdin_x [expr {$cdin_y - [cap_top $cdin_size] / 2.0}] [expr {$tank_x + 0.85}] [expr {$cdin_y + 0.85}]
pin dtank m6 [expr {$cdin_x - 0.85}] [expr {$cdin_y - 0.85}] [expr {$cdin_x + 0.85}] [expr {$cdin_y + 0.85}]

# gnd: the tank cap's plate to the left strip
set cdin_left [expr {$cdin_x - $cdin_plate / 2.0}]
stack [expr {$core_left + 0.5}] $cdin_y 1 5
rect m5 [expr {$core_left + 0.5}] [expr {$cdin_y - 0.45}] [expr {$cdin_left + 0.5}] [expr {$cdin_y + 0.45}]

# FRAME
# A ptap ring around the core and the dump bypass column carries gnd. The core's own left side
# stays as a strip between the two, and the bias lines' pins sit on it.
set x_min [expr {$cdamp3_left - 2.5}]
set x_max [expr {$col_right + 2.5}]
set y_min -2.0
set y_max [expr {$d_y0 + $d_height + 2.0}]
ptap $x_min $y_min $x_max [expr {$y_min + 1.0}]
ptap $x_min [expr {$y_max - 1.0}] $x_max $y_max
ptap $x_min $y_min [expr {$x_min + 1.0}] $y_max
ptap [expr {$x_max - 1.0}] $y_min $x_max $y_max
ptap $core_left $y_min [expr {$core_left + 1.0}] $y_max
pin gnd m1 $core_left $y_min [expr {$core_left + 1.0}] [expr {$y_min + 1.0}]

# The bias lines stop short of the bypass column.
set lines_right [expr {$col_x0 - 1.0}]
foreach {name y} [list vdd $vdd_y det_base $base_y det_sink $sink_y] {
    rect m3 [expr {$core_left + 1.6}] $y $lines_right [expr {$y + 0.8}]
    pin $name m3 [expr {$core_left + 1.6}] $y [expr {$core_left + 2.6}] [expr {$y + 0.8}]
}
rect m3 [expr {$core_left + 0.2}] $gnd_y $lines_right [expr {$gnd_y + 0.8}]
stack [expr {$core_left + 0.5}] [expr {$gnd_y + 0.4}] 1 3

# STEER DRIVER ROUTES
# Its gnd is Cdump's plate overhead. vdd rises on Metal4 to the vdd line. vb2 runs on Metal4
# down the core's left strip, 2 um from the input cap's plate, to the feed resistor's stack.
lassign [dict get $steer_ports vdd] layer x1 y1 x2 y2
set trunk_x [expr {$steer_x + ($x1 + $x2) / 2.0}]
rect m4 [expr {$steer_x + $x1}] [expr {$steer_y + $y1}] [expr {$steer_x + $x2}] [expr {$vdd_y + 0.7}]
via 3 $trunk_x [expr {$vdd_y + 0.4}]

lassign [dict get $steer_ports vb2] layer x1 y1 x2 y2
set vb2_x [expr {$core_left + 1.35}]
rect m4 [expr {$vb2_x - 0.25}] [expr {$steer_y + $y1}] [expr {$steer_x + $x2}] [expr {$steer_y + $y2}]
rect m4 [expr {$vb2_x - 0.25}] [expr {$feed_y - 0.3}] [expr {$vb2_x + 0.25}] [expr {$steer_y + $y2}]
rect m4 [expr {$vb2_x - 0.25}] [expr {$feed_y - 0.3}] $rfeed_x [expr {$feed_y + 0.3}]

# Inputs out to pins on the core's left strip, beside the bias lines' pins. This gate pin and
# the switch cell's are joined by the level above.
foreach name {iso_l gate_b gate vddl ibias pd_l} {
    lassign [dict get $steer_ports $name] layer x1 y1 x2 y2
    rect m3 [expr {$core_left + 1.6}] [expr {$steer_y + $y1}] [expr {$steer_x + $x2}] [expr {$steer_y + $y2}]
    pin $name m3 [expr {$core_left + 1.6}] [expr {$steer_y + $y1}] [expr {$core_left + 2.6}] [expr {$steer_y + $y2}]
}

gds write $out_dir/lp60_core.gds
quit -noprompt
