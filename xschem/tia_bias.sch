v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
tia_bias.sch  Bias sinks and power-down inverter
==============================================================} -200 -700 0 0 0.4 0.4 {}

T {ports} -200 -560 0 0 0.3 0.3 {}
C {iopin.sym} -160 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -420 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -160 -380 0 0 {name=p4 lab=PD}
C {opin.sym} -160 -340 0 0 {name=p5 lab=PDB}
C {iopin.sym} -160 -300 0 0 {name=p6 lab=IT}
C {iopin.sym} -160 -260 0 0 {name=p7 lab=IO}
C {iopin.sym} -160 -220 0 0 {name=p8 lab=IA}
C {iopin.sym} -160 -180 0 0 {name=p9 lab=IL}

T {input diode, self-biased cascode} 200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -460 0 0 {name=RB[3:0] w=1u l=92.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -490 0 0 {name=l1 lab=IBIAS,rb[2:0]}
C {lab_pin.sym} 200 -430 0 0 {name=l2 lab=rb[2:0],b}
T {96 kOhm x 1 uA: the bottom VDS is this drop plus VGS2 - VGS1} 240 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l3 lab=b}
C {lab_pin.sym} 180 -300 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} 220 -270 0 1 {name=l5 lab=s0}
C {lab_pin.sym} 220 -300 0 1 {name=l6 lab=VSS}
T {cascode, W/L = 10 in weak inversion, long for a low DIBL.
M1 runs linear at ff_hot (VDS near 35 mV), because VGS2 there
cannot hold both devices saturated. The sinks stay within 0.5 %.} 260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=M2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l7 lab=s0}
C {lab_pin.sym} 180 -160 0 0 {name=l8 lab=b}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 220 -160 0 1 {name=l10 lab=VSS}
T {W/L = 1/8 in strong inversion keeps VGS2 near 0.37 V at ff_hot,
so every bottom VDS clears VDSAT by 70 mV or more (32 um2)} 260 -120 0 0 0.2 0.2 {}

T {sinks IT, IO, IA and IL, one cascoded copy each} 600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l11 lab=IT}
C {lab_pin.sym} 580 -300 0 0 {name=l12 lab=IBIAS}
C {lab_pin.sym} 620 -270 0 1 {name=l13 lab=st_c}
C {lab_pin.sym} 620 -300 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=M4 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l15 lab=st}
C {lab_pin.sym} 580 -160 0 0 {name=l16 lab=b}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 -160 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M5 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l19 lab=IO}
C {lab_pin.sym} 880 -300 0 0 {name=l20 lab=IBIAS}
C {lab_pin.sym} 920 -270 0 1 {name=l21 lab=so_c}
C {lab_pin.sym} 920 -300 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -160 0 0 {name=M6 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l23 lab=so}
C {lab_pin.sym} 880 -160 0 0 {name=l24 lab=b}
C {lab_pin.sym} 920 -130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 920 -160 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M7 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l27 lab=IA}
C {lab_pin.sym} 1180 -300 0 0 {name=l28 lab=IBIAS}
C {lab_pin.sym} 1220 -270 0 1 {name=l29 lab=sa_c}
C {lab_pin.sym} 1220 -300 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=M8 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l31 lab=sa}
C {lab_pin.sym} 1180 -160 0 0 {name=l32 lab=b}
C {lab_pin.sym} 1220 -130 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 -160 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M13 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l51 lab=IL}
C {lab_pin.sym} 1480 -300 0 0 {name=l52 lab=IBIAS}
C {lab_pin.sym} 1520 -270 0 1 {name=l53 lab=sl}
C {lab_pin.sym} 1520 -300 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=M14 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 1 {name=l55 lab=sl}
C {lab_pin.sym} 1480 -160 0 0 {name=l56 lab=b}
C {lab_pin.sym} 1520 -130 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 -160 0 1 {name=l58 lab=VSS}
T {IL: reference of the ambient-light DAC} 1540 -340 0 0 0.2 0.2 {}
T {the cascode keeps each copy at the diode's VDS, since
the kit NMOS loses 10% per 0.25 V of drain voltage} 640 -100 0 0 0.2 0.2 {}

T {power-down} 200 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l36 lab=PD}
C {lab_pin.sym} 220 130 0 1 {name=l37 lab=PDB}
C {lab_pin.sym} 220 100 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l39 lab=PDB}
C {lab_pin.sym} 180 240 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 220 270 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l43 lab=st_c}
C {lab_pin.sym} 580 100 0 0 {name=l44 lab=PDB}
C {lab_pin.sym} 620 130 0 1 {name=l45 lab=st}
C {lab_pin.sym} 620 100 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l47 lab=so_c}
C {lab_pin.sym} 880 100 0 0 {name=l48 lab=PDB}
C {lab_pin.sym} 920 130 0 1 {name=l49 lab=so}
C {lab_pin.sym} 920 100 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l59 lab=sa_c}
C {lab_pin.sym} 1180 100 0 0 {name=l60 lab=PDB}
C {lab_pin.sym} 1220 130 0 1 {name=l61 lab=sa}
C {lab_pin.sym} 1220 100 0 1 {name=l62 lab=VSS}
T {IT, IO and IA open in power-down, while the reference and IL stay on
and hold the DAC's gate line. The switches sit under the cascodes,
because a cascode drain that swings by 1 V at the release couples
into IBIAS and b} 640 160 0 0 0.2 0.2 {}
