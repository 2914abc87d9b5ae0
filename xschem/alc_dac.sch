v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
alc_dac.sch  Ambient-light DAC, 7 bits, 62.5 nA LSB into IN
==============================================================} -200 -900 0 0 0.4 0.4 {}

T {ports} -200 -820 0 0 0.3 0.3 {}
C {iopin.sym} -160 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -720 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -680 0 0 {name=p3 lab=IN}
C {iopin.sym} -160 -640 0 0 {name=p4 lab=IREF}
C {ipin.sym} -160 -600 0 0 {name=p5 lab=CODE6}
C {ipin.sym} -160 -560 0 0 {name=p6 lab=CODE5}
C {ipin.sym} -160 -520 0 0 {name=p7 lab=CODE4}
C {ipin.sym} -160 -480 0 0 {name=p8 lab=CODE3}
C {ipin.sym} -160 -440 0 0 {name=p9 lab=CODE2}
C {ipin.sym} -160 -400 0 0 {name=p10 lab=CODE1}
C {ipin.sym} -160 -360 0 0 {name=p11 lab=CODE0}
C {ipin.sym} -160 -320 0 0 {name=p12 lab=HALF}
C {ipin.sym} -160 -280 0 0 {name=p13 lab=ALC}
C {ipin.sym} -160 -240 0 0 {name=p14 lab=PD}
T {reference, 16 units with their cascodes} 200 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -760 0 0 {name=MR l=41u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -790 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -760 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 -730 0 1 {name=l3 lab=xr}
C {lab_pin.sym} 220 -760 0 1 {name=l4 lab=VDD}
T {16 units, 1 uA from IL. L = 41 um against the units' 40 um puts the LSB 2.5 % high,
which the array's gate leakage into IREF takes back (0.8 % at tt, 2.4 % at ff_hot)} 320 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -620 0 0 {name=MRC l=1u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -650 0 1 {name=l5 lab=xr}
C {lab_pin.sym} 180 -620 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 220 -590 0 1 {name=l7 lab=IREF}
C {lab_pin.sym} 220 -620 0 1 {name=l8 lab=xr}
T {self-cascode: gate on IREF, body on its source, as every unit's} 320 -650 0 0 0.2 0.2 {}
T {IREF stands 0.29 V above VSS at ss_hot, where the IL sink still holds 1.7 %:
longer units, quieter, would leave it below 0.25 V} 200 -520 0 0 0.2 0.2 {}
T {power-down} 1200 -860 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 -760 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1200 -760 0 0 {name=l9 lab=PD}
C {lab_pin.sym} 1280 -760 0 1 {name=l10 lab=pdb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1260 -640 0 0 {name=xdo1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1200 -660 0 0 {name=l11 lab=pdb}
C {lab_pin.sym} 1200 -620 0 0 {name=l12 lab=ALC}
C {lab_pin.sym} 1320 -640 0 1 {name=l13 lab=stop}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 -640 0 0 {name=xdo2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400 -640 0 0 {name=l14 lab=stop}
C {lab_pin.sym} 1480 -640 0 1 {name=l187 lab=stop_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -540 0 0 {name=MPD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 1580 -540 0 0 {name=l189 lab=stop_b}
C {lab_pin.sym} 1620 -510 0 1 {name=l190 lab=IREF}
C {lab_pin.sym} 1620 -540 0 1 {name=l191 lab=VDD}
T {With ALC high the DAC keeps running through power-down, so a held
code is valid as soon as PD falls. With ALC low, PD pulls the gate line
to VDD and every unit stops, because units merely cut off at their
drains kick the line on both edges of PD and, hot, still leak through
the dump's junctions} 1720 -580 0 0 0.2 0.2 {}
T {dump} 1200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=MDUMP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l15 lab=dump}
C {lab_pin.sym} 1180 -440 0 0 {name=l16 lab=dump}
C {lab_pin.sym} 1220 -410 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1220 -440 0 1 {name=l18 lab=VSS}
T {the off bits' current holds the dump near VREF,
so an off switch at IN has its gate 0.3 V below its source} 1320 -470 0 0 0.2 0.2 {}
T {bits, MSB first: units, cascode, steering switches and their gate drive} 200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MU6 l=40u w=0.5u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 180 -240 0 0 {name=l20 lab=IREF}
C {lab_pin.sym} 220 -210 0 1 {name=l21 lab=x6}
C {lab_pin.sym} 220 -240 0 1 {name=l22 lab=VDD}
T {64 units, 0.5 um x 40 um each: 20 um2 for 0.9 % sigma,
gm/ID 7 /V for the noise. The kit draws one mismatch for m units
with the sigma of their whole area, as for a bit of separate units} 320 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MC6 l=1u w=1u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l23 lab=x6}
C {lab_pin.sym} 180 -100 0 0 {name=l24 lab=IREF}
C {lab_pin.sym} 220 -70 0 1 {name=l25 lab=d6}
C {lab_pin.sym} 220 -100 0 1 {name=l26 lab=x6}
T {unit cascode W/L = 1: a narrower one costs
0.4 LSB of DNL and 0.1 V of compliance} 320 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MSI6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l27 lab=IN}
C {lab_pin.sym} 180 40 0 0 {name=l28 lab=on6}
C {lab_pin.sym} 220 70 0 1 {name=l29 lab=d6}
C {lab_pin.sym} 220 40 0 1 {name=l30 lab=VSS}
T {one switch per bit at IN: 8 drains leak pA where 127 leaked 1 nA.
Width with the bit: 4 um drops 20 mV at 4 uA at ss_cold, where
the gate stands only 0.7 V above a 0.3 V channel} 320 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MSD6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l31 lab=d6}
C {lab_pin.sym} 180 180 0 0 {name=l32 lab=nb6}
C {lab_pin.sym} 220 210 0 1 {name=l33 lab=dump}
C {lab_pin.sym} 220 180 0 1 {name=l34 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 300 0 0 {name=xn61 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 280 0 0 {name=l35 lab=CODE6}
C {lab_pin.sym} 160 320 0 0 {name=l36 lab=ALC}
C {lab_pin.sym} 280 300 0 1 {name=l37 lab=nb6}
T {ALC low steers every bit to the dump} 320 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 220 400 0 0 {name=xn62 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=nb6}
C {lab_pin.sym} 260 400 0 1 {name=l39 lab=on6}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MU5 l=40u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 880 -240 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} 920 -210 0 1 {name=l42 lab=x5}
C {lab_pin.sym} 920 -240 0 1 {name=l43 lab=VDD}
T {32 units} 1020 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MC5 l=1u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l44 lab=x5}
C {lab_pin.sym} 880 -100 0 0 {name=l45 lab=IREF}
C {lab_pin.sym} 920 -70 0 1 {name=l46 lab=d5}
C {lab_pin.sym} 920 -100 0 1 {name=l47 lab=x5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MSI5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l48 lab=IN}
C {lab_pin.sym} 880 40 0 0 {name=l49 lab=on5}
C {lab_pin.sym} 920 70 0 1 {name=l50 lab=d5}
C {lab_pin.sym} 920 40 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MSD5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l52 lab=d5}
C {lab_pin.sym} 880 180 0 0 {name=l53 lab=nb5}
C {lab_pin.sym} 920 210 0 1 {name=l54 lab=dump}
C {lab_pin.sym} 920 180 0 1 {name=l55 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 920 300 0 0 {name=xn51 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 280 0 0 {name=l56 lab=CODE5}
C {lab_pin.sym} 860 320 0 0 {name=l57 lab=ALC}
C {lab_pin.sym} 980 300 0 1 {name=l58 lab=nb5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 400 0 0 {name=xn52 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 880 400 0 0 {name=l59 lab=nb5}
C {lab_pin.sym} 960 400 0 1 {name=l60 lab=on5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=MU4 l=40u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1580 -240 0 0 {name=l62 lab=IREF}
C {lab_pin.sym} 1620 -210 0 1 {name=l63 lab=x4}
C {lab_pin.sym} 1620 -240 0 1 {name=l64 lab=VDD}
T {16 units} 1720 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MC4 l=1u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l65 lab=x4}
C {lab_pin.sym} 1580 -100 0 0 {name=l66 lab=IREF}
C {lab_pin.sym} 1620 -70 0 1 {name=l67 lab=d4}
C {lab_pin.sym} 1620 -100 0 1 {name=l68 lab=x4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 0 {name=MSI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 10 0 1 {name=l69 lab=IN}
C {lab_pin.sym} 1580 40 0 0 {name=l70 lab=on4}
C {lab_pin.sym} 1620 70 0 1 {name=l71 lab=d4}
C {lab_pin.sym} 1620 40 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=MSD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l73 lab=d4}
C {lab_pin.sym} 1580 180 0 0 {name=l74 lab=nb4}
C {lab_pin.sym} 1620 210 0 1 {name=l75 lab=dump}
C {lab_pin.sym} 1620 180 0 1 {name=l76 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1620 300 0 0 {name=xn41 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 280 0 0 {name=l77 lab=CODE4}
C {lab_pin.sym} 1560 320 0 0 {name=l78 lab=ALC}
C {lab_pin.sym} 1680 300 0 1 {name=l79 lab=nb4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1620 400 0 0 {name=xn42 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1580 400 0 0 {name=l80 lab=nb4}
C {lab_pin.sym} 1660 400 0 1 {name=l81 lab=on4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -240 0 0 {name=MU3 l=40u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2280 -240 0 0 {name=l83 lab=IREF}
C {lab_pin.sym} 2320 -210 0 1 {name=l84 lab=x3}
C {lab_pin.sym} 2320 -240 0 1 {name=l85 lab=VDD}
T {8 units} 2420 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MC3 l=1u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l86 lab=x3}
C {lab_pin.sym} 2280 -100 0 0 {name=l87 lab=IREF}
C {lab_pin.sym} 2320 -70 0 1 {name=l88 lab=d3}
C {lab_pin.sym} 2320 -100 0 1 {name=l89 lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 40 0 0 {name=MSI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 10 0 1 {name=l90 lab=IN}
C {lab_pin.sym} 2280 40 0 0 {name=l91 lab=on3}
C {lab_pin.sym} 2320 70 0 1 {name=l92 lab=d3}
C {lab_pin.sym} 2320 40 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=MSD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 150 0 1 {name=l94 lab=d3}
C {lab_pin.sym} 2280 180 0 0 {name=l95 lab=nb3}
C {lab_pin.sym} 2320 210 0 1 {name=l96 lab=dump}
C {lab_pin.sym} 2320 180 0 1 {name=l97 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2320 300 0 0 {name=xn31 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2260 280 0 0 {name=l98 lab=CODE3}
C {lab_pin.sym} 2260 320 0 0 {name=l99 lab=ALC}
C {lab_pin.sym} 2380 300 0 1 {name=l100 lab=nb3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2320 400 0 0 {name=xn32 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2280 400 0 0 {name=l101 lab=nb3}
C {lab_pin.sym} 2360 400 0 1 {name=l102 lab=on3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -240 0 0 {name=MU2 l=40u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2980 -240 0 0 {name=l104 lab=IREF}
C {lab_pin.sym} 3020 -210 0 1 {name=l105 lab=x2}
C {lab_pin.sym} 3020 -240 0 1 {name=l106 lab=VDD}
T {4 units} 3120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MC2 l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l107 lab=x2}
C {lab_pin.sym} 2980 -100 0 0 {name=l108 lab=IREF}
C {lab_pin.sym} 3020 -70 0 1 {name=l109 lab=d2}
C {lab_pin.sym} 3020 -100 0 1 {name=l110 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 40 0 0 {name=MSI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 10 0 1 {name=l111 lab=IN}
C {lab_pin.sym} 2980 40 0 0 {name=l112 lab=on2}
C {lab_pin.sym} 3020 70 0 1 {name=l113 lab=d2}
C {lab_pin.sym} 3020 40 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 180 0 0 {name=MSD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 150 0 1 {name=l115 lab=d2}
C {lab_pin.sym} 2980 180 0 0 {name=l116 lab=nb2}
C {lab_pin.sym} 3020 210 0 1 {name=l117 lab=dump}
C {lab_pin.sym} 3020 180 0 1 {name=l118 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3020 300 0 0 {name=xn21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960 280 0 0 {name=l119 lab=CODE2}
C {lab_pin.sym} 2960 320 0 0 {name=l120 lab=ALC}
C {lab_pin.sym} 3080 300 0 1 {name=l121 lab=nb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3020 400 0 0 {name=xn22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2980 400 0 0 {name=l122 lab=nb2}
C {lab_pin.sym} 3060 400 0 1 {name=l123 lab=on2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -240 0 0 {name=MU1 l=40u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -270 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 3680 -240 0 0 {name=l125 lab=IREF}
C {lab_pin.sym} 3720 -210 0 1 {name=l126 lab=x1}
C {lab_pin.sym} 3720 -240 0 1 {name=l127 lab=VDD}
T {2 units} 3820 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -100 0 0 {name=MC1 l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -130 0 1 {name=l128 lab=x1}
C {lab_pin.sym} 3680 -100 0 0 {name=l129 lab=IREF}
C {lab_pin.sym} 3720 -70 0 1 {name=l130 lab=d1}
C {lab_pin.sym} 3720 -100 0 1 {name=l131 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 40 0 0 {name=MSI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 10 0 1 {name=l132 lab=IN}
C {lab_pin.sym} 3680 40 0 0 {name=l133 lab=on1}
C {lab_pin.sym} 3720 70 0 1 {name=l134 lab=d1}
C {lab_pin.sym} 3720 40 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 180 0 0 {name=MSD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 150 0 1 {name=l136 lab=d1}
C {lab_pin.sym} 3680 180 0 0 {name=l137 lab=nb1}
C {lab_pin.sym} 3720 210 0 1 {name=l138 lab=dump}
C {lab_pin.sym} 3720 180 0 1 {name=l139 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3720 300 0 0 {name=xn11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3660 280 0 0 {name=l140 lab=CODE1}
C {lab_pin.sym} 3660 320 0 0 {name=l141 lab=ALC}
C {lab_pin.sym} 3780 300 0 1 {name=l142 lab=nb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3720 400 0 0 {name=xn12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3680 400 0 0 {name=l143 lab=nb1}
C {lab_pin.sym} 3760 400 0 1 {name=l144 lab=on1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -240 0 0 {name=MU0 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -270 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 4380 -240 0 0 {name=l146 lab=IREF}
C {lab_pin.sym} 4420 -210 0 1 {name=l147 lab=x0}
C {lab_pin.sym} 4420 -240 0 1 {name=l148 lab=VDD}
T {1 unit} 4520 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -100 0 0 {name=MC0 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -130 0 1 {name=l149 lab=x0}
C {lab_pin.sym} 4380 -100 0 0 {name=l150 lab=IREF}
C {lab_pin.sym} 4420 -70 0 1 {name=l151 lab=d0}
C {lab_pin.sym} 4420 -100 0 1 {name=l152 lab=x0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 40 0 0 {name=MSI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 10 0 1 {name=l153 lab=IN}
C {lab_pin.sym} 4380 40 0 0 {name=l154 lab=on0}
C {lab_pin.sym} 4420 70 0 1 {name=l155 lab=d0}
C {lab_pin.sym} 4420 40 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 180 0 0 {name=MSD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 150 0 1 {name=l157 lab=d0}
C {lab_pin.sym} 4380 180 0 0 {name=l158 lab=nb0}
C {lab_pin.sym} 4420 210 0 1 {name=l159 lab=dump}
C {lab_pin.sym} 4420 180 0 1 {name=l160 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4420 300 0 0 {name=xn01 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4360 280 0 0 {name=l161 lab=CODE0}
C {lab_pin.sym} 4360 320 0 0 {name=l162 lab=ALC}
C {lab_pin.sym} 4480 300 0 1 {name=l163 lab=nb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4420 400 0 0 {name=xn02 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4380 400 0 0 {name=l164 lab=nb0}
C {lab_pin.sym} 4460 400 0 1 {name=l165 lab=on0}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -240 0 0 {name=MUH l=80u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -270 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 5080 -240 0 0 {name=l167 lab=IREF}
C {lab_pin.sym} 5120 -210 0 1 {name=l168 lab=xh}
C {lab_pin.sym} 5120 -240 0 1 {name=l169 lab=VDD}
T {half unit: twice the length} 5220 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -100 0 0 {name=MCH l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -130 0 1 {name=l170 lab=xh}
C {lab_pin.sym} 5080 -100 0 0 {name=l171 lab=IREF}
C {lab_pin.sym} 5120 -70 0 1 {name=l172 lab=dh}
C {lab_pin.sym} 5120 -100 0 1 {name=l173 lab=xh}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 40 0 0 {name=MSIH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 10 0 1 {name=l174 lab=IN}
C {lab_pin.sym} 5080 40 0 0 {name=l175 lab=onh}
C {lab_pin.sym} 5120 70 0 1 {name=l176 lab=dh}
C {lab_pin.sym} 5120 40 0 1 {name=l177 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 180 0 0 {name=MSDH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 150 0 1 {name=l178 lab=dh}
C {lab_pin.sym} 5080 180 0 0 {name=l179 lab=nbh}
C {lab_pin.sym} 5120 210 0 1 {name=l180 lab=dump}
C {lab_pin.sym} 5120 180 0 1 {name=l181 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 5120 300 0 0 {name=xnh1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5060 280 0 0 {name=l182 lab=HALF}
C {lab_pin.sym} 5060 320 0 0 {name=l183 lab=ALC}
C {lab_pin.sym} 5180 300 0 1 {name=l184 lab=nbh}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5120 400 0 0 {name=xnh2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5080 400 0 0 {name=l185 lab=nbh}
C {lab_pin.sym} 5160 400 0 1 {name=l186 lab=onh}
