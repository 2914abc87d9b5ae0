# ============================================================================
# tia_core.tcl  Drawn core: Miller OTA, both mirrors, Rf and Cf
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
start tia_core

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The mirrors stand along the top over a channel of Metal4 tracks. Below
# them the input pair sits at the left edge with tia_fb under it, so that
# INN and FB leave side by side on that edge. The loads, the second stage
# and R1 follow to the right, then Cc and the mirror-OTA bias.
#
# The pair and the bias are drawn in their own coordinates, shifted by the
# origin below, which rect and device add to every shape.

set edge_left   -54.2
set edge_right  186.5
set edge_bottom -67.0

set origin {0 0}
rename rect rect_at
proc rect {layer x1 y1 x2 y2} {
    lassign $::origin dx dy
    rect_at $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}
rename device device_at
proc device {name generator x y args} {
    lassign $::origin dx dy
    device_at $name $generator [expr {$x + $dx}] [expr {$y + $dy}] {*}$args
}

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# ABBA row of four 15-finger halves with a dummy at each end, in one n-well
# tied to the tail. A is M1 (INN, d1), B is M2 (INP, o1). Every gap between
# diffusions is 1.0 um, the dummies' included.

set pair_dx  -41.5
set origin   [list $pair_dx 0]

set pair_w   10
set pair_l   0.3
set pair_nf  15
set pair_row {M1A 0 d1 3.0 M2A 11.5 o1 0.5 M2B 23 o1 0.5 M1B 34.5 d1 3.0}
set tail_y   -2.0
set inn_y    7.0
set inp_y    8.0
set gate_y   [gate 0 $pair_w]

foreach {name x net y} $pair_row {
    device $name sg13_lv_pmos $x 0 w $pair_w l $pair_l nf $pair_nf guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0
    for {set k 0} {$k <= $pair_nf} {incr k} {
        tap $x $pair_nf $pair_l $k [expr {$k % 2 ? $tail_y : $y}]
    }
    set track [expr {$net eq "d1" ? $inn_y : $inp_y}]
    wire metal2 0.3 $x [expr {$gate_y + 0.1}] $x $track
    stack 2 3 $x $track
}

foreach {name x} {MD1 -7.08 MD2 41.58} {
    device $name sg13_lv_pmos $x 0 w $pair_w l $pair_l nf 2 guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    foreach k {0 1 2} { tap $x 2 $pair_l $k $tail_y }
    rect metal1 [expr {$x - 0.81}] 4.7 [expr {$x + 0.81}] 5.25
}

wire metal2 0.5 -5.5 3.0 44.75 3.0
wire metal2 0.5 6.0 0.5 45.75 0.5
wire metal2 1.0 -9.9 $tail_y 43.5 $tail_y
wire metal3 0.4 -9.8 $inn_y 46.0 $inn_y
wire metal3 0.4 -9.0 $inp_y 46.0 $inp_y
stack 2 3 44.5 3.0
stack 2 3 45.5 0.5

rect nwell -10.6 -7.6 47.6 10.6
ring ntie -10.0 -7.0 47.0 10.0
rect via1 -9.85 [expr {$tail_y - 0.2}] -9.55 [expr {$tail_y + 0.2}]

# p+ guard ring on the quiet VSS, 1.0 um outside the n-well
ring tie -12.2 -9.2 49.2 12.2

# INN down the left end to its pin, INP out in Metal4 above it
set inn_pin_y -11.0
set inp_pin_x [expr {$edge_left - $pair_dx}]
wire metal3 0.4 -9.8 $inn_y -9.8 $inn_pin_y
wire metal3 0.4 -9.8 $inn_pin_y [expr {$inp_pin_x + 0.2}] $inn_pin_y
stack 3 4 -9.0 $inp_y
wire metal4 0.4 -9.0 $inp_y [expr {$inp_pin_x + 0.2}] $inp_y

pin INP metal4 3 $inp_pin_x [expr {$inp_y - 0.2}] [expr {$inp_pin_x + 0.4}] [expr {$inp_y + 0.2}]
pin INN metal3 4 $inp_pin_x [expr {$inn_pin_y - 0.2}] [expr {$inp_pin_x + 0.4}] [expr {$inn_pin_y + 0.2}]
set origin {0 0}

# ----------------------------------------------------------------------------
# Feedback network
# ----------------------------------------------------------------------------
# Its left edge is the cell's, with FB 2.8 um below INN.

set fb_x [expr {$edge_left + 3.03}]
set fb_y -39.385
instance xfb tia_fb $fb_x $fb_y

set fb_pin_y [expr {$fb_y + 24.255 + 1.35}]
set cf_right [expr {$fb_x + 82.35}]

# ----------------------------------------------------------------------------
# First-stage load and power-down switch
# ----------------------------------------------------------------------------
# M3 and M4 sit between two dummies at equal gaps, so each has a device on
# both sides. Their sources return on a Metal2 bus of their own. The tie
# strip below carries no current and joins the guard ring.

set r1_y  -2.0
set d1_y   5.5
set o1_y   4.5
set bus_y -5.3

wire metal3 0.4 [expr {44.5 + $pair_dx}] 3.0 [expr {44.5 + $pair_dx}] $d1_y
wire metal3 0.4 [expr {45.5 + $pair_dx}] 0.5 [expr {45.5 + $pair_dx}] $o1_y
wire metal3 0.4 [expr {44.5 + $pair_dx}] $d1_y 12.68 $d1_y
wire metal3 0.4 [expr {45.5 + $pair_dx}] $o1_y 61.5 $o1_y

foreach {name x} {MD3 10.5 M3 12.68 M4 14.86 MD4 17.04} {
    set via [expr {[string match MD* $name] ? 0 : 100}]
    device $name sg13_lv_nmos $x $r1_y w 5 l 0.5 nf 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate $via
}
device M13 sg13_lv_nmos 20.5 $r1_y w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0

# dummies, every terminal to the tie strip
foreach x {10.5 17.04} {
    rect metal1 [expr {$x - 0.57}] [expr {$r1_y + 2.3}] [expr {$x - 0.31}] [expr {$r1_y + 2.73}]
    rect metal1 [expr {$x - 0.57}] [expr {$r1_y + 2.52}] [expr {$x + 0.215}] [expr {$r1_y + 2.73}]
    foreach dx {-0.44 0.44} {
        rect metal1 [expr {$x + $dx - 0.13}] [expr {$r1_y - 4.2}] [expr {$x + $dx + 0.13}] [expr {$r1_y - 2.4}]
    }
}

# M3 diode and M4 gate on d1
set gate_pad [expr {$r1_y + 2.625}]
tap 12.68 1 0.5 0 [expr {$r1_y + 1.0}]
wire metal2 0.3 12.24 [expr {$r1_y + 1.0}] 12.24 $gate_pad
rect metal2 12.09 [expr {$gate_pad - 0.15}] 15.0 [expr {$gate_pad + 0.15}]
wire metal2 0.3 12.68 $gate_pad 12.68 $d1_y
stack 2 3 12.68 $d1_y

# M4 drain on o1
tap 14.86 1 0.5 0 [expr {$r1_y + 1.0}]
wire metal2 0.3 14.42 [expr {$r1_y + 1.0}] 16.0 [expr {$r1_y + 1.0}]
wire metal2 0.3 16.0 [expr {$r1_y + 1.0}] 16.0 $o1_y
stack 2 3 16.0 $o1_y

# M13, o1 to the source bus under PD
tap 20.5 1 0.13 0 $r1_y
wire metal2 0.3 20.245 $r1_y 20.245 $o1_y
stack 2 3 20.245 $o1_y
rect metal1 20.37 [expr {$r1_y + 0.545}] 20.63 [expr {$r1_y + 2.35}]
wire metal1 0.5 20.5 [expr {$r1_y + 2.6}] 21.2 [expr {$r1_y + 2.6}]
vias 1 4 21.2 [expr {$r1_y + 2.6}]
set pd13_y [expr {$r1_y + 2.6}]

# sources onto the bus
foreach x {12.68 14.86} {
    tap $x 1 0.5 1 [expr {$r1_y - 2.0}]
    wire metal2 0.3 [expr {$x + 0.44}] [expr {$r1_y - 2.0}] [expr {$x + 0.44}] $bus_y
}
rect metal1 20.6 [expr {$bus_y - 0.35}] 20.91 [expr {$r1_y - 0.5}]
rect via1 20.655 [expr {$bus_y - 0.25}] 20.855 [expr {$bus_y + 0.25}]
wire metal2 1.0 12.9 $bus_y 36.0 $bus_y

tie 7.1 [expr {$r1_y - 4.5}] 22.0 [expr {$r1_y - 3.9}]

# ----------------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------------
# M6 stands 37 um right of the pair's n-well, behind the guard ring. Its
# drains meet on a 1.2 um Metal2 bus that drops to OUT through 3 x 3 cuts on
# every via layer, and its sources return on a 5 um Metal2 strap straight to
# the VSS pin.

set m6_x  47.0
set r2_y -30.0
device M6 sg13_lv_nmos $m6_x $r2_y w 9.375 l 0.5 nf 8 guard 0 topc 0 botc 1 \
    conn_gates 1 viasrc 100 viadrn 100 viagate 0
device M14 sg13_lv_nmos 53.5 $r2_y w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0

set drain_y  -24.0
set source_y -36.0
set out_x    58.0
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$m6_x - 3.52 + 0.88 * $k}]
    if {$k % 2} {
        rect metal2 [expr {$x - 0.1}] $source_y [expr {$x + 0.1}] [expr {$r2_y - 4.5}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$r2_y + 4.7}] [expr {$x + 0.1}] $drain_y
    }
}
wire metal2 1.2 [expr {$m6_x - 3.52}] $drain_y $out_x $drain_y
wire metal2 1.2 [expr {$m6_x - 3.52}] $source_y 53.755 $source_y
stack 2 5 $out_x $drain_y 1.2
wire metal5 1.5 $out_x $drain_y 66.5 $drain_y

# gate bar out to the o1 column
rect metal1 41.9 [expr {$r2_y - 4.895}] [expr {$m6_x - 3.4}] [expr {$r2_y - 4.735}]
vias 1 3 41.9 [expr {$r2_y - 4.815}]
wire metal3 0.4 41.9 [expr {$r2_y - 4.815}] 41.9 $o1_y

# M14, OUT to the strap under PD
set m14_drain 53.245
set m14_source 53.755
rect via1 [expr {$m14_drain - 0.1}] -29.9 [expr {$m14_drain + 0.1}] -29.4
wire metal2 0.3 $m14_drain -29.65 $m14_drain $drain_y
rect via1 [expr {$m14_source - 0.1}] -30.775 [expr {$m14_source + 0.1}] -30.275
wire metal2 0.3 $m14_source -30.525 $m14_source $source_y
rect metal1 53.37 [expr {$r2_y + 1.045}] 53.63 [expr {$r2_y + 1.8}]
wire metal1 0.5 53.5 [expr {$r2_y + 1.8}] 55.2 [expr {$r2_y + 1.8}]
vias 1 4 55.2 [expr {$r2_y + 1.8}]
set pd14_y [expr {$r2_y + 1.8}]

# VSS strap and the row's tie strip
set strap_x1 44.5
set strap_x2 49.5
rect metal2 $strap_x1 [expr {$edge_bottom + 1.0}] $strap_x2 [expr {$source_y + 0.6}]
tie 34.0 -38.6 60.0 -38.0

# ----------------------------------------------------------------------------
# Miller network
# ----------------------------------------------------------------------------
# Four Cc units share one Metal5 bottom plate on OUT. Their top plates are
# joined in TopMetal1 and fed from R1.

device R1 rppd 60.0 -18.0 w 2 l 2.5 bar 0 guard 0
wire metal2 0.3 60.93 -19.53 61.5 -19.53
wire metal2 0.3 61.5 -19.53 61.5 $o1_y
stack 2 3 61.5 $o1_y
wire metal2 0.3 60.0 -16.47 60.0 -13.0
stack 2 6 60.0 -13.0

set cc_units {C1A 76 -19.5 C1B 98.5 -19.5 C1C 76 3.0 C1D 98.5 3.0}
foreach {name x y} $cc_units {
    device $name cap_cmim $x $y w 19.5 l 19.5
}
rect metal5 65.65 -29.85 108.85 13.35
wire metal6 2.0 76.0 -19.5 98.5 -19.5
wire metal6 2.0 76.0 3.0 98.5 3.0
wire metal6 2.0 76.0 -19.5 76.0 3.0
wire metal6 2.0 60.0 -13.0 70.0 -13.0

# Cf's bottom plate over to the drain bus and Cc
wire metal5 1.5 [expr {$cf_right - 0.75}] $drain_y $out_x $drain_y

# ----------------------------------------------------------------------------
# Mirror-OTA bias and power-down pull-ups
# ----------------------------------------------------------------------------
# PMOS in one n-well on VDD, gates at the bottom. Each drain jogs left of its
# gate before it drops to the tracks below. IA and PDB leave at the right
# edge.

set bias_dx 168.0
set origin [list $bias_dx 0]

set bx -40.0
set bn_y   -5.0
set gt_y   -6.0
set go_y   -7.0
set ia_y   -8.0
set pdb_y  -9.0
set vdd_y  3.8
set bias_edge [expr {$edge_right - $bias_dx}]

foreach {name dx w l gate drain track} {
    M7  0  2 2    ia  ia    ia
    M8  4  2 2    ia  bn    bn
    M12 8  1 0.13 pdb ia    ia
    M10 12 1 0.13 pdb gtail gt
    M11 16 1 0.13 pdb gout  go
} {
    set x [expr {$bx + $dx}]
    device $name sg13_lv_pmos $x 0 w $w l $l nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0
    set sx [strip $x 1 $l 1]
    wire metal1 0.26 $sx [expr {$w / 2.0}] $sx $vdd_y
    set dx0 [strip $x 1 $l 0]
    set jog [expr {$x - ($l > 1 ? 1.7 : 0.8)}]
    tap $x 1 $l 0 0
    wire metal2 0.3 $dx0 0 $jog 0
    set gy [expr {-$w / 2.0 - 0.125}]
    if {$gate eq $drain} {
        wire metal2 0.28 $jog $gy $x $gy
        wire metal2 0.3 $jog 0 $jog [set ${track}_y]
        stack 2 3 $jog [set ${track}_y]
    } else {
        wire metal2 0.3 $x [expr {$gy - 0.1}] $x [set ${gate}_y]
        stack 2 3 $x [set ${gate}_y]
        if {$name ne "M8"} {
            wire metal2 0.3 $jog 0 $jog [set ${track}_y]
            stack 2 3 $jog [set ${track}_y]
        }
    }
}

wire metal3 0.4 [expr {$bx - 1.7}] $ia_y [expr {$bias_edge - 0.2}] $ia_y
wire metal3 0.4 [expr {$bx + 8}] $pdb_y [expr {$bias_edge - 0.2}] $pdb_y

rect nwell [expr {$bx - 3.0}] -2.2 [expr {$bx + 18.5}] 4.8
ntie [expr {$bx - 2.4}] [expr {$vdd_y - 0.3}] [expr {$bx + 17.9}] [expr {$vdd_y + 0.3}]

# M9, the feedback OTAs' tail diode, shares M8's drain column
set bn_x [expr {$bx + 2.3}]
device M9 sg13_lv_nmos [expr {$bx + 4}] -14 w 2 l 2 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0
tap [expr {$bx + 4}] 1 2 0 -14
wire metal2 0.3 [strip [expr {$bx + 4}] 1 2 0] -14 $bn_x -14
wire metal2 0.28 $bn_x [gate -14 2] [expr {$bx + 4}] [gate -14 2]
wire metal2 0.3 $bn_x 0 $bn_x -14
stack 2 3 $bn_x $bn_y

# M9's source, its tie and the line up to acm_out's VSS rail
set sx [strip [expr {$bx + 4}] 1 2 1]
wire metal1 0.26 $sx -15 $sx -17.3
tie [expr {$bx + 1.0}] -17.6 [expr {$bx + 20.6}] -17.0
wire metal1 1.0 [expr {$bx + 20.0}] -17.3 [expr {$bx + 20.0}] 23.0

pin IA  metal3 9  [expr {$bias_edge - 0.4}] [expr {$ia_y - 0.2}] $bias_edge [expr {$ia_y + 0.2}]
pin PDB metal3 11 [expr {$bias_edge - 0.4}] [expr {$pdb_y - 0.2}] $bias_edge [expr {$pdb_y + 0.2}]

set bias_x [expr {$bx + $bias_dx}]
set bn_x   [expr {$bn_x + $bias_dx}]
set origin {0 0}

# ----------------------------------------------------------------------------
# Active mirrors
# ----------------------------------------------------------------------------
# Both sit above the amplifier with their bias ports facing it. Below them a
# channel carries Metal4 tracks, reached by Metal3 columns.

set tail_x -45.0
set out_x  70.0
set top_y  22.0
instance xtail acm_tail $tail_x $top_y
instance xout  acm_out  $out_x  $top_y

set pd_y   14.0
set gtl_y  15.0
set gou_y  16.0
set bnc_y  17.0
set it_y   18.0
set io_y   19.0
set port_y [expr {$top_y + 0.5}]
set left   [expr {$edge_left + 0.2}]

# port columns of the mirrors: x, Metal2 pad or Metal3, track
foreach {x layer track} [list \
    [expr {$tail_x + 30.2}]  2 $it_y \
    [expr {$tail_x + 73.5}]  3 $gtl_y \
    [expr {$tail_x + 84.77}] 2 $bnc_y \
    [expr {$tail_x + 86.13}] 2 $pd_y \
    [expr {$out_x + 12.1}]   2 $io_y \
    [expr {$out_x + 54.5}]   3 $gou_y \
    [expr {$out_x + 65.77}]  2 $bnc_y \
    [expr {$out_x + 67.13}]  2 $pd_y] {
    if {$layer == 2} { stack 2 3 $x $port_y }
    wire metal3 0.4 $x $port_y $x $track
    stack 3 4 $x $track
}

# columns up from the bias block and the core
set gt_x [expr {$bias_x + 12 - 0.8}]
set go_x [expr {$bias_x + 16 - 0.8}]
foreach {x from track} [list $gt_x $gt_y $gtl_y $go_x $go_y $gou_y $bn_x $bn_y $bnc_y] {
    wire metal3 0.4 $x $from $x $track
    stack 3 4 $x $track
}
wire metal4 0.4 21.2 $pd13_y 21.2 $pd_y
wire metal4 0.4 55.2 $pd14_y 55.2 $pd_y

wire metal4 0.4 $left $pd_y  [expr {$out_x + 67.13}] $pd_y
wire metal4 0.4 -51.5 $gtl_y $gt_x $gtl_y
wire metal4 0.4 65.8 $gou_y $go_x $gou_y
wire metal4 0.4 [expr {$tail_x + 84.77}] $bnc_y [expr {$out_x + 65.77}] $bnc_y
wire metal4 0.4 $left $it_y [expr {$tail_x + 30.2}] $it_y
wire metal4 0.4 $left $io_y [expr {$out_x + 12.1}] $io_y

# acm_tail's D to the pair's tail bus, around the left side and down in
# Metal4 over the INN and INP tracks
set d_x [expr {$tail_x + 36.5}]
set d_top [expr {$top_y + 103.16}]
set d_drop [expr {$pair_dx - 6.0}]
wire metal3 2.0 $d_x [expr {$d_top - 0.5}] $d_x [expr {$d_top + 2.0}]
wire metal3 2.0 $d_x [expr {$d_top + 2.0}] -49.5 [expr {$d_top + 2.0}]
wire metal3 2.0 -49.5 [expr {$d_top + 2.0}] -49.5 12.8
stack 3 4 -49.5 12.8 1.0
wire metal4 1.0 -49.5 12.8 $d_drop 12.8
wire metal4 1.0 $d_drop 12.8 $d_drop $tail_y
stack 2 4 $d_drop $tail_y 1.0

# acm_tail's G to the gtail track, around the left side
set g_x [expr {$tail_x + 42.0}]
wire metal3 0.4 $g_x [expr {$d_top - 0.5}] $g_x [expr {$d_top + 3.8}]
wire metal3 0.4 $g_x [expr {$d_top + 3.8}] -51.5 [expr {$d_top + 3.8}]
wire metal3 0.4 -51.5 [expr {$d_top + 3.8}] -51.5 $gtl_y
stack 3 4 -51.5 $gtl_y

# acm_out's G to the gout track, and D to Cc's bottom plate (OUT)
set g_y [expr {$top_y + 40.9}]
wire metal3 0.4 [expr {$out_x + 0.5}] $g_y 65.8 $g_y
wire metal3 0.4 65.8 $g_y 65.8 $gou_y
stack 3 4 65.8 $gou_y

set od_y [expr {$top_y + 32.5}]
wire metal3 2.0 [expr {$out_x + 0.5}] $od_y 67.5 $od_y
stack 3 5 67.5 $od_y 1.2
wire metal5 1.2 67.5 $od_y 67.5 13.0

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# VDD comes down between the mirrors to the bias block. Every VSS line
# meets the others only at the pin: the strap of M6, the loads' bus, the
# quiet line of the guard and tie strips, and the mirrors' rails.

set vdd_x   69.0
set vdd_top [expr {$top_y + 101.16}]
set edge_top [expr {$d_top + 4.0}]
rect metal2 [expr {$tail_x + 109.5}] $vdd_top $out_x [expr {$top_y + 102.5}]
rect metal1 [expr {$tail_x + 109.5}] $top_y $out_x [expr {$top_y + 2.0}]
wire metal2 1.0 $vdd_x [expr {$edge_top - 0.5}] $vdd_x 12.6
wire metal2 1.0 $vdd_x 12.6 [expr {$bias_x - 2.0}] 12.6
wire metal2 1.0 [expr {$bias_x - 2.0}] 12.6 [expr {$bias_x - 2.0}] $vdd_y
rect via1 [expr {$bias_x - 2.3}] [expr {$vdd_y - 0.2}] [expr {$bias_x - 1.9}] [expr {$vdd_y + 0.2}]

set vss_y [expr {$edge_bottom + 1.0}]
rect metal1 33.0 $edge_bottom 65.0 [expr {$edge_bottom + 2.0}]
rect via1 33.2 [expr {$edge_bottom + 0.2}] 64.8 [expr {$edge_bottom + 1.8}]

# quiet line from tia_fb's ring and the guard ring, with the tie strips
wire metal1 0.6 5.5 -12.3 5.5 -8.9
wire metal1 0.6 5.5 -10.4 34.0 -10.4
wire metal1 0.6 34.0 -10.4 34.0 $vss_y

# the loads' bus and the mirrors' rails
wire metal2 1.0 36.0 $bus_y 36.0 $vss_y
wire metal1 1.0 64.0 [expr {$top_y + 1.0}] 64.0 $vss_y

# ----------------------------------------------------------------------------
# No-fill
# ----------------------------------------------------------------------------
# TopMetal2 over the pair with INN, Cc and R1, and the resistor rows of
# both mirrors

nofill tia_core [list \
    [list $edge_left -11.5 [expr {$pair_dx + 49.2}] 12.2] \
    [list 58.5 -29.85 108.85 13.35] \
    [list $tail_x [expr {$top_y + 2.0}] [expr {$tail_x + 28.6}] [expr {$top_y + 100.76}]] \
    [list $out_x [expr {$top_y + 50.3}] [expr {$out_x + 63.8}] [expr {$top_y + 87.14}]]]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin VDD  metal2 1  [expr {$vdd_x - 0.5}] [expr {$edge_top - 1.0}] [expr {$vdd_x + 0.5}] $edge_top
pin VSS  metal2 2  33.0 $edge_bottom 65.0 [expr {$edge_bottom + 2.0}]
pin FB   metal2 5  $edge_left [expr {$fb_pin_y - 0.3}] [expr {$edge_left + 0.6}] [expr {$fb_pin_y + 0.3}]
pin OUT  metal5 6  86.0 $edge_bottom 88.0 [expr {$edge_bottom + 1.0}]
pin IT   metal4 7  $edge_left [expr {$it_y - 0.2}] [expr {$edge_left + 0.4}] [expr {$it_y + 0.2}]
pin IO   metal4 8  $edge_left [expr {$io_y - 0.2}] [expr {$edge_left + 0.4}] [expr {$io_y + 0.2}]
pin PD   metal4 10 $edge_left [expr {$pd_y - 0.2}] [expr {$edge_left + 0.4}] [expr {$pd_y + 0.2}]

wire metal5 2.0 87.0 -30.0 87.0 [expr {$edge_bottom + 1.0}]

finish tia_core
quit -noprompt
