# ============================================================================
# tia_core.tcl  Drawn core: Miller OTA, both mirrors, Rf and Cf
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
start tia_core

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# ABBA row of four 15-finger halves with a dummy at each end, in one n-well
# tied to the tail. A is M1 (INN, d1), B is M2 (INP, o1).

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

foreach {name x} {MD1 -7.6 MD2 42.1} {
    device $name sg13_lv_pmos $x 0 w $pair_w l $pair_l nf 2 guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    foreach k {0 1 2} { tap $x 2 $pair_l $k $tail_y }
    rect metal1 [expr {$x - 0.81}] 4.7 [expr {$x + 0.81}] 5.25
}

wire metal2 0.5 -5.5 3.0 44.75 3.0
wire metal2 0.5 6.0 0.5 45.75 0.5
wire metal2 0.5 -9.9 $tail_y 43.5 $tail_y
wire metal3 0.4 -9.0 $inn_y 46.0 $inn_y
wire metal3 0.4 -9.0 $inp_y 46.0 $inp_y

rect nwell -10.6 -7.6 47.6 10.6
ntie -10.0 -7.0 47.0 -6.4
ntie -10.0 9.4 47.0 10.0
ntie -10.0 -7.0 -9.4 10.0
ntie 46.4 -7.0 47.0 10.0
rect via1 -9.85 [expr {$tail_y - 0.2}] -9.55 [expr {$tail_y + 0.2}]

# ----------------------------------------------------------------------------
# Channel below the pair
# ----------------------------------------------------------------------------

set d1_y -9.0
set o1_y -10.0
set pd_y -11.0

stack 2 3 44.5 3.0
wire metal3 0.4 44.5 3.0 44.5 $d1_y
stack 2 3 45.5 0.5
wire metal3 0.4 45.5 0.5 45.5 $o1_y

wire metal3 0.4 28.8 $d1_y 44.5 $d1_y
wire metal3 0.4 32.3 $o1_y 59.5 $o1_y
wire metal3 0.4 37.0 $pd_y 53.0 $pd_y

# ----------------------------------------------------------------------------
# First-stage load, second stage and power-down switches
# ----------------------------------------------------------------------------

set row_y -18.0
set vss_y -25.3

device M3  sg13_lv_nmos 30   $row_y w 5 l 0.5 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0
device M4  sg13_lv_nmos 33.5 $row_y w 5 l 0.5 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0
device M13 sg13_lv_nmos 37   $row_y w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0
device M6  sg13_lv_nmos 46   $row_y w 9.375 l 0.5 nf 8 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0
device M14 sg13_lv_nmos 53   $row_y w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0

# sources down to the substrate rail
foreach {x nf l w} {30 1 0.5 5 33.5 1 0.5 5 37 1 0.13 1 53 1 0.13 2} {
    set sx [strip $x $nf $l 1]
    wire metal1 0.26 $sx [expr {$row_y - $w / 2.0}] $sx $vss_y
}
foreach k {1 3 5 7} {
    set sx [strip 46 8 0.5 $k]
    wire metal1 0.26 $sx [expr {$row_y - 4.6}] $sx $vss_y
}
tie -45.0 [expr {$vss_y - 0.3}] 60.0 [expr {$vss_y + 0.3}]

# M3, diode on d1
tap 30 1 0.5 0 $row_y
wire metal2 0.3 [strip 30 1 0.5 0] $row_y 28.8 $row_y
wire metal2 0.3 28.8 $row_y 28.8 $d1_y
wire metal2 0.28 28.8 [gate $row_y 5] 30.0 [gate $row_y 5]
stack 2 3 28.8 $d1_y

# M4, gate d1, drain o1
wire metal2 0.3 33.5 [expr {[gate $row_y 5] + 0.1}] 33.5 $d1_y
stack 2 3 33.5 $d1_y
tap 33.5 1 0.5 0 $row_y
wire metal2 0.3 [strip 33.5 1 0.5 0] $row_y 32.3 $row_y
wire metal2 0.3 32.3 $row_y 32.3 $o1_y
stack 2 3 32.3 $o1_y

# M13, o1 to VSS under PD
tap 37 1 0.13 0 $row_y
wire metal2 0.3 [strip 37 1 0.13 0] $row_y 36.0 $row_y
wire metal2 0.3 36.0 $row_y 36.0 $o1_y
stack 2 3 36.0 $o1_y
wire metal2 0.3 37.0 [expr {[gate $row_y 1] + 0.1}] 37.0 $pd_y
stack 2 3 37.0 $pd_y

# M6, gate o1, drains on OUT
foreach k {0 2 4 6 8} { tap 46 8 0.5 $k $row_y }
wire metal2 0.5 42.3 $row_y 52.9 $row_y
wire metal2 0.3 47.5 [expr {[gate $row_y 9.375] + 0.1}] 47.5 $o1_y
stack 2 3 47.5 $o1_y

# M14, OUT to VSS under PD
tap 53 1 0.13 0 $row_y
wire metal2 0.3 53.0 [expr {[gate $row_y 2] + 0.1}] 53.0 $pd_y
stack 2 3 53.0 $pd_y

# ----------------------------------------------------------------------------
# Miller network
# ----------------------------------------------------------------------------
# Four Cc units share one Metal5 bottom plate on OUT; their top plates are
# joined in TopMetal1 and fed from Rz.

device R1 rppd 58 $row_y w 2 l 2.5 bar 0 guard 0
wire metal2 0.3 58.93 [expr {$row_y - 1.53}] 59.5 [expr {$row_y - 1.53}]
wire metal2 0.3 59.5 [expr {$row_y - 1.53}] 59.5 $o1_y
stack 2 3 59.5 $o1_y
wire metal2 0.3 58.0 [expr {$row_y + 1.53}] 58.0 -13.0
stack 2 6 58.0 -13.0

set cc_units {C1A 76 -19.5 C1B 98.5 -19.5 C1C 76 3.0 C1D 98.5 3.0}
foreach {name x y} $cc_units {
    device $name cap_cmim $x $y w 19.5 l 19.5
}
rect metal5 65.65 -29.85 108.85 13.35
wire metal6 2.0 76.0 -19.5 98.5 -19.5
wire metal6 2.0 76.0 3.0 98.5 3.0
wire metal6 2.0 76.0 -19.5 76.0 3.0
wire metal6 2.0 58.0 -13.0 70.0 -13.0

wire metal2 0.3 51.2 $row_y 51.2 -21.5
stack 2 5 51.2 -21.5
wire metal5 1.0 51.2 -21.5 66.0 -21.5

# ----------------------------------------------------------------------------
# Mirror-OTA bias and power-down pull-ups
# ----------------------------------------------------------------------------
# PMOS in one n-well on VDD, gates at the bottom. Each drain jogs left of its
# gate before it drops to the tracks below.

set bx -40.0
set bn_y   -5.0
set gt_y   -6.0
set go_y   -7.0
set ia_y   -8.0
set pdb_y  -9.0
set vdd_y  3.8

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

wire metal3 0.4 -44.0 $ia_y [expr {$bx + 7.2}] $ia_y
wire metal3 0.4 -44.0 $pdb_y [expr {$bx + 16}] $pdb_y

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
set sx [strip [expr {$bx + 4}] 1 2 1]
wire metal1 0.26 $sx -15 $sx $vss_y

# ----------------------------------------------------------------------------
# Feedback network
# ----------------------------------------------------------------------------
# Right of Cc, so that Cf's bottom plate joins Cc's in Metal5 on OUT. Its
# substrate ring reaches VSS through acm_out's rail above it.

set fb_x 115.0
set fb_y -40.0
instance xfb tia_fb $fb_x $fb_y

set fb_out_x [expr {$fb_x + 3.2}]
set fb_pin_y [expr {$fb_y + 28.755}]
wire metal5 1.0 $fb_out_x $fb_pin_y 108.0 $fb_pin_y
set fb_ring_x [expr {$fb_x + 57.1}]
wire metal1 1.0 $fb_ring_x [expr {$fb_y + 27.1}] $fb_ring_x 23.0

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
set left   -54.0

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
foreach {x from track} [list \
    [expr {$bx + 12 - 0.8}] $gt_y $gtl_y \
    [expr {$bx + 16 - 0.8}] $go_y $gou_y \
    $bn_x $bn_y $bnc_y] {
    wire metal3 0.4 $x $from $x $track
    stack 3 4 $x $track
}
stack 3 4 37.0 -11.0
wire metal4 0.4 37.0 -11.0 37.0 $pd_y

wire metal4 0.4 $left $pd_y  [expr {$out_x + 67.13}] $pd_y
wire metal4 0.4 -51.5 $gtl_y [expr {$tail_x + 73.5}] $gtl_y
wire metal4 0.4 [expr {$bx + 15.2}] $gou_y [expr {$out_x + 54.5}] $gou_y
wire metal4 0.4 $bn_x $bnc_y [expr {$out_x + 65.77}] $bnc_y
wire metal4 0.4 $left $it_y [expr {$tail_x + 30.2}] $it_y
wire metal4 0.4 $left $io_y [expr {$out_x + 12.1}] $io_y

# acm_tail's D to the pair's n-well ring (tail), around the left side
set d_x [expr {$tail_x + 36.5}]
set d_top [expr {$top_y + 103.16}]
wire metal3 2.0 $d_x [expr {$d_top - 0.5}] $d_x [expr {$d_top + 2.0}]
wire metal3 2.0 $d_x [expr {$d_top + 2.0}] -49.5 [expr {$d_top + 2.0}]
wire metal3 2.0 -49.5 [expr {$d_top + 2.0}] -49.5 9.7
stack 3 4 -49.5 9.7 1.0
wire metal4 0.6 -49.5 9.7 -9.7 9.7
stack 1 4 -9.7 9.7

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
wire metal4 0.4 65.8 $gou_y [expr {$bx + 15.2}] $gou_y

set od_y [expr {$top_y + 32.5}]
wire metal3 2.0 [expr {$out_x + 0.5}] $od_y 67.5 $od_y
stack 3 5 67.5 $od_y 1.0
wire metal5 1.0 67.5 $od_y 67.5 13.0

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

set vdd_rail [expr {$top_y + 101.16 + 1.0}]
rect metal2 [expr {$tail_x + 109.5}] [expr {$top_y + 101.16}] $out_x [expr {$top_y + 102.5}]
rect metal1 [expr {$tail_x + 109.5}] $top_y $out_x [expr {$top_y + 2.0}]
wire metal2 1.0 -47.0 $vdd_rail -47.0 $vdd_y
wire metal2 1.0 -47.0 $vdd_rail $tail_x $vdd_rail
wire metal2 0.6 -47.0 $vdd_y [expr {$bx - 2.0}] $vdd_y
rect via1 [expr {$bx - 2.3}] [expr {$vdd_y - 0.2}] [expr {$bx - 1.9}] [expr {$vdd_y + 0.2}]
wire metal1 1.0 -44.0 [expr {$top_y + 1.0}] -44.0 $vss_y
wire metal1 1.0 -44.0 [expr {$top_y + 1.0}] $tail_x [expr {$top_y + 1.0}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin VDD  metal2 1  -47.5 [expr {$vdd_rail - 0.5}] -46.5 [expr {$vdd_rail + 0.5}]
pin VSS  metal1 2  -44.5 [expr {$vss_y - 0.3}] -43.5 [expr {$vss_y + 0.3}]
pin INP  metal3 3  -9.0 [expr {$inp_y - 0.2}] -8.6 [expr {$inp_y + 0.2}]
pin INN  metal3 4  -9.0 [expr {$inn_y - 0.2}] -8.6 [expr {$inn_y + 0.2}]
pin FB   metal2 5  [expr {$fb_x + 50.9}] [expr {$fb_pin_y - 1.2}] [expr {$fb_x + 51.5}] [expr {$fb_pin_y - 0.6}]
pin OUT  metal5 6  67.0 30.0 68.0 31.0
pin IT   metal4 7  $left [expr {$it_y - 0.2}] [expr {$left + 0.4}] [expr {$it_y + 0.2}]
pin IO   metal4 8  $left [expr {$io_y - 0.2}] [expr {$left + 0.4}] [expr {$io_y + 0.2}]
pin IA   metal3 9  -44.0 [expr {$ia_y - 0.2}] -43.6 [expr {$ia_y + 0.2}]
pin PD   metal4 10 $left [expr {$pd_y - 0.2}] [expr {$left + 0.4}] [expr {$pd_y + 0.2}]
pin PDB  metal3 11 -44.0 [expr {$pdb_y - 0.2}] -43.6 [expr {$pdb_y + 0.2}]

finish tia_core
quit -noprompt
