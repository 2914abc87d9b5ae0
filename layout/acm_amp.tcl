# ============================================================================
# acm_amp.tcl  Symmetrical feedback OTA of the active mirrors
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
start acm_amp

# ----------------------------------------------------------------------------
# Row helpers
# ----------------------------------------------------------------------------

proc span {nf l} {
    expr {$nf * ($l + 0.38) + 0.3}
}

# Devices left to right from diffusion edge x, returns the right edge
proc row {generator x y w l gap devices} {
    foreach {name nf} $devices {
        set width [span $nf $l]
        mos $name $generator [expr {$x + $width / 2.0}] $y $nf $w $l
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: tail and bias NMOS, then the input pair, the output
# cascode NMOS and the output mirror, then the PMOS cascodes and the PMOS
# loads in one n-well. R1 stands on the right, outside the well.

set tie0_y    0.0
set tie1_y    5.2
set tie2_y    18.6
set bias_y    2.4
set mirror_y  8.6
set pair_y    11.6
set casc_y    26.6
set diode_y   30.5
set load_y    38.6
set ring_y1   20.2
set ring_y2   45.9
set res_x     72.7
set res_y     16.6

# ----------------------------------------------------------------------------
# Tail, bias unit and power-down switch
# ----------------------------------------------------------------------------
# M9 is sixteen 2u/2u units as two eight-finger devices.

set x [row sg13_lv_nmos 1.4 $bias_y 2 2 0.5 {ND4 1 M9A 8 M9B 8 M16 1 ND5 1}]
mos M10 sg13_lv_nmos [expr {$x + 1.0 + 0.405}] 1.9 1 1 0.13

foreach name {ND4 ND5} { drop $name all 0.6 }
foreach name {M9A M9B M16 M10} { drop $name sources 0.6 }
tie_gate ND4 left
tie_gate ND5 right
gates M9A M16

strap $bias_y {M9A M9B} drains
set pc_x [lindex [strips M16 drains] 0]
rect via2 [expr {$pc_x - 0.1}] [expr {$bias_y - 0.3}] [expr {$pc_x + 0.1}] [expr {$bias_y + 0.3}]
vias 3 4 $pc_x $bias_y

# BN from the M16 gate over ND5 to the M10 drain
set bn_x [lindex [strips M10 drains] 0]
set bn_y [gate_via M16 46.0 2]
wire metal2 0.5 46.0 $bn_y $bn_x $bn_y
rect metal2 [expr {$bn_x - 0.15}] -1.4 [expr {$bn_x + 0.15}] [expr {$bn_y + 0.25}]

set pd_x [expr {[edge M10 right] + 0.7}]
lassign [bar M10] y1 y2
rect metal1 [lindex [strips M10 all] 0] $y1 $pd_x $y2
set pd_y [gate_via M10 $pd_x 2]
rect metal2 [expr {$pd_x - 0.15}] -1.4 [expr {$pd_x + 0.15}] $pd_y

# ----------------------------------------------------------------------------
# Input pair, ABBA
# ----------------------------------------------------------------------------

set pair_end [row sg13_lv_nmos 1.4 $pair_y 10 0.18 0.5 {ND0 2 M1A 9 M2A 9 M2B 9 M1B 9 ND1 2}]
foreach name {ND0 ND1} { drop $name all [expr {$tie1_y + 0.6}] }
tie_gate ND0 left
tie_gate ND1 right
gates M2A M2B

strap [expr {$pair_y + 3.6}] {M1A M1B} drains
strap $pair_y {M2A M2B} drains {} 22.3
strap [expr {$pair_y - 3.6}] {M1A M2A M2B M1B} sources

set inp_y [expr {[lindex [bar M1A] 1] + 1.1}]
foreach {name x} [list M1A [lindex $::shape(M1A) 0] M1B [lindex $::shape(M1B) 0]] {
    gate_via $name $x 2
    rect metal2 [expr {$x - 0.25}] [lindex [bar $name] 1] [expr {$x + 0.25}] $inp_y
}
set inm_y [gate_via M2A 14.5 3]
rect metal2 0.0 [expr {$inp_y - 0.3}] [expr {[lindex $::shape(M1B) 0] + 0.25}] [expr {$inp_y + 0.3}]
rect metal3 0.0 [expr {$inm_y - 0.25}] 14.5 [expr {$inm_y + 0.25}]

# tail down to M9
set tail_x 12.5
vias 3 4 $tail_x [expr {$pair_y - 3.6}]
vias 3 4 $tail_x $bias_y
wire metal4 0.6 $tail_x $bias_y $tail_x [expr {$pair_y - 3.6}]

# ----------------------------------------------------------------------------
# Output cascodes and output mirror, ABBA
# ----------------------------------------------------------------------------

set cascode_end [row sg13_lv_nmos [expr {$pair_end + 2.2}] $pair_y 10 0.5 0.5 {ND2 2 M11A 2 M12A 2 M12B 2 M11B 2 ND3 2}]
set mirror_end [row sg13_lv_nmos [expr {$cascode_end + 2.2}] $mirror_y 4 2 0.5 {ND6 1 M7A 1 M8A 1 M8B 1 M7B 1 ND7 1}]
set right_tie [expr {$mirror_end + 2.5}]

foreach name {ND2 ND3 ND6 ND7} { drop $name all [expr {$tie1_y + 0.6}] }
foreach name {M7A M8A M8B M7B} { drop $name sources [expr {$tie1_y + 0.6}] }
foreach {name side} {ND2 left ND3 right ND6 left ND7 right} { tie_gate $name $side }
gates M11A M11B
gates M7A M7B

set dc_y [expr {$pair_y + 3.6}]
set out_y [expr {$pair_y + 1.2}]
strap $dc_y {M11A M11B} drains {} [expr {$res_x + 0.25}]
strap $out_y {M12A M12B} drains {} 40.3
strap 9.9 {M11A M11B} sources {} [expr {[lindex [strips M7B drains] 0] + 0.3}]
strap 7.7 {M12A M12B} sources {} [expr {[lindex [strips M8B drains] 0] + 0.3}]

# M7 and M8 drains sit on the same straps as the cascode sources
foreach {name y} {M7A 9.9 M7B 9.9 M8A 7.7 M8B 7.7} {
    foreach x [strips $name drains] {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    }
}

# dc to the mirror gates and R1
set dc_x 57.5
set y [gate_via M8B $dc_x 4]
vias 3 4 $dc_x $dc_y
wire metal4 0.6 $dc_x $y $dc_x $dc_y

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------

foreach y [list $tie0_y $tie1_y $tie2_y] {
    tie 0 $y $right_tie [expr {$y + 0.6}]
}
tie 0 0 0.6 [expr {$tie2_y + 0.6}]
tie [expr {$right_tie - 0.6}] 0 $right_tie [expr {$tie2_y + 0.6}]
rect metal1 0 -1.4 $right_tie 0.6

# ----------------------------------------------------------------------------
# PMOS loads and mirrors, ABCD DCBA
# ----------------------------------------------------------------------------

set load_x1 2.0
set load_x2 [row sg13_lv_pmos $load_x1 $load_y 10 0.5 0.5 {PD0 2 M3A 8 M5A 8 M4A 8 M6A 8 M6B 8 M4B 8 M5B 8 M3B 8 PD1 2}]
tie_gate PD0 left
tie_gate PD1 right
gates M3A M5A
gates M4A M4B
gates M5B M3B
set well_x2 [expr {$load_x2 + 1.8}]

set vdd1_y [expr {$load_y + 3.9}]
strap $vdd1_y {PD0 PD1} all 0.65 [expr {$well_x2 - 0.45}]
strap $vdd1_y {M3A M5A M4A M6A M6B M4B M5B M3B} sources
strap [expr {$load_y + 1.95}] {M3A M3B} drains
strap $load_y {M5A M5B} drains
strap [expr {$load_y - 1.95}] {M4A M4B} drains
strap [expr {$load_y - 3.9}] {M6A M6B} drains {} 55.0

# ----------------------------------------------------------------------------
# PMOS cascodes and bias diode
# ----------------------------------------------------------------------------
# The row ends at the right side of the well. M15 is a 1 um device centred
# on the VDD strap of the row so that its source can drop onto it.

mos M15 sg13_lv_pmos [expr {$load_x2 - [span 1 4] / 2.0}] $diode_y 1 1 4
set x [expr {[edge M15 left] - 1.6 - [span 2 0.3]}]
row sg13_lv_pmos $x $casc_y 10 0.3 0.5 {PD3 2}
set x [expr {$x - 0.5 - 4 * [span 4 0.3] - 3 * 0.5}]
row sg13_lv_pmos $x $casc_y 10 0.3 0.5 {M13A 4 M14A 4 M14B 4 M13B 4}
row sg13_lv_pmos [expr {$x - 0.5 - [span 2 0.3]}] $casc_y 10 0.3 0.5 {PD2 2}

tie_gate PD2 left
tie_gate PD3 right
tie_gate M15 left
gates M13A M13B

set vdd2_y [expr {$casc_y + 3.9}]
set ca_y $casc_y
strap $vdd2_y {PD2 PD3} all
strap $vdd2_y {M15} sources [expr {[edge PD2 left] + 0.2}]
strap [expr {$casc_y + 1.95}] {M13A M13B} drains 39.7
strap $ca_y {M14A M14B} drains 35.7 [expr {$res_x + 0.25}]
strap [expr {$casc_y - 1.95}] {M13A M13B} sources
strap [expr {$casc_y - 3.9}] {M14A M14B} sources

# PC from M13 and M14 over PD3 to the M15 diode, and down to M16
set pc_y [expr {[lindex [bar M13A] 1] + 1.1}]
set gate_x [expr {[edge M13B right] - 0.6}]
gate_via M13B $gate_x 2
set m15_x [lindex $::shape(M15) 0]
set y [gate_via M15 $m15_x 2]
rect metal2 [expr {$gate_x - 0.25}] [lindex [bar M13B] 1] [expr {$gate_x + 0.25}] $pc_y
rect metal2 [expr {$m15_x - 0.25}] $y [expr {$m15_x + 0.25}] [expr {$pc_y + 0.3}]
wire metal2 0.6 $pc_x $pc_y [expr {$m15_x + 0.25}] $pc_y
vias 2 4 $pc_x $pc_y
wire metal4 0.6 $pc_x $bias_y $pc_x $pc_y

# OUT from the PMOS cascode to the NMOS cascode and the pin
set out_x 40.0
vias 3 4 $out_x [expr {$casc_y + 1.95}]
vias 3 4 $out_x $out_y
wire metal4 0.6 $out_x -0.9 $out_x [expr {$casc_y + 1.95}]
vias 3 4 $out_x -0.9

# ca to the NMOS cascode gates
set ca_x 36.0
set y [gate_via M11A $ca_x 4]
vias 3 4 $ca_x $ca_y
wire metal4 0.6 $ca_x $y $ca_x $ca_y

# ----------------------------------------------------------------------------
# Load wiring
# ----------------------------------------------------------------------------

# da: diode gates, drains of M3 and of the input pair
set da_x 5.0
set da_y [expr {[lindex [bar M3A] 1] + 1.1}]
foreach {name x} {M3A 10.0 M3B 60.0} {
    gate_via $name $x 2
    rect metal2 [expr {$x - 0.25}] [lindex [bar $name] 1] [expr {$x + 0.25}] $da_y
}
wire metal2 0.6 [expr {$da_x - 0.25}] $da_y 60.25 $da_y
vias 2 4 $da_x $da_y
vias 3 4 $da_x [expr {$load_y + 1.95}]
vias 3 4 $da_x [expr {$pair_y + 3.6}]
wire metal4 0.6 $da_x [expr {$pair_y + 3.6}] $da_x $da_y

# db likewise
set db_x 22.0
set y [gate_via M4A $db_x 4]
vias 3 4 $db_x [expr {$load_y - 1.95}]
vias 3 4 $db_x $pair_y
wire metal4 0.6 $db_x $pair_y $db_x $y

# pa and pb to the PMOS cascode sources
foreach {x y1 y2} [list 52.5 [expr {$casc_y - 1.95}] $load_y 54.3 [expr {$casc_y - 3.9}] [expr {$load_y - 3.9}]] {
    vias 3 4 $x $y1
    vias 3 4 $x $y2
    wire metal4 0.6 $x $y1 $x $y2
}

# cascode row VDD up to the load row
set x 66.0
vias 3 4 $x $vdd2_y
vias 3 4 $x $vdd1_y
wire metal4 0.6 $x $vdd2_y $x $vdd1_y

# ----------------------------------------------------------------------------
# N-well and its tie ring
# ----------------------------------------------------------------------------

rect nwell 0.2 [expr {$ring_y1 - 0.4}] $well_x2 [expr {$ring_y2 + 1.0}]
ring ntie 0.6 $ring_y1 [expr {$well_x2 - 0.4}] [expr {$ring_y2 + 0.6}]
rect metal1 0.2 $ring_y2 $well_x2 [expr {$ring_y2 + 2.0}]
vias 1 3 0.9 $vdd1_y
vias 1 3 [expr {$well_x2 - 0.7}] $vdd1_y

# ----------------------------------------------------------------------------
# R1
# ----------------------------------------------------------------------------

device R1 rppd $res_x $res_y w 1 l 30 bar 0 guard 0
set r1_top [expr {$res_y + 15.28}]
set r1_bottom [expr {$res_y - 15.28}]
wire metal3 0.5 $res_x $ca_y $res_x $r1_top
rect via2 [expr {$res_x - 0.1}] [expr {$r1_top - 0.1}] [expr {$res_x + 0.1}] [expr {$r1_top + 0.1}]
wire metal3 0.5 $res_x $r1_bottom $res_x $dc_y
rect via2 [expr {$res_x - 0.1}] [expr {$r1_bottom - 0.1}] [expr {$res_x + 0.1}] [expr {$r1_bottom + 0.1}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin VDD metal1 1 0.2 [expr {$ring_y2 + 0.6}] $well_x2 [expr {$ring_y2 + 2.0}]
pin VSS metal1 2 0.0 -1.4 $right_tie 0.0
pin INP metal2 3 0.0 [expr {$inp_y - 0.3}] 0.6 [expr {$inp_y + 0.3}]
pin INM metal3 4 0.0 [expr {$inm_y - 0.25}] 0.6 [expr {$inm_y + 0.25}]
pin OUT metal3 5 [expr {$out_x - 0.3}] -1.4 [expr {$out_x + 0.3}] -0.4
pin BN  metal2 6 [expr {$bn_x - 0.3}] -1.4 [expr {$bn_x + 0.3}] -0.4
pin PD  metal2 7 [expr {$pd_x - 0.3}] -1.4 [expr {$pd_x + 0.3}] -0.4

finish acm_amp
quit -noprompt
