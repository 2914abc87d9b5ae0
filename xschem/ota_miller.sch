v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
ota_miller.sch  Two-stage Miller OTA with active-mirror sources
==============================================================} -200 -900 0 0 0.4 0.4 {}

T {ports} -200 -760 0 0 0.3 0.3 {}
C {iopin.sym} -160 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -620 0 0 {name=p3 lab=INP}
C {ipin.sym} -160 -580 0 0 {name=p4 lab=INN}
C {opin.sym} -160 -540 0 0 {name=p5 lab=OUT}
C {iopin.sym} -160 -500 0 0 {name=p6 lab=IT}
C {iopin.sym} -160 -460 0 0 {name=p7 lab=IO}
C {iopin.sym} -160 -420 0 0 {name=p8 lab=IA}
C {ipin.sym} -160 -380 0 0 {name=p9 lab=PD}
C {ipin.sym} -160 -340 0 0 {name=p10 lab=PDB}

T {tail source} 200 -760 0 0 0.3 0.3 {}
C {acm_tail.sym} 300 -640 0 0 {name=x1}
C {lab_pin.sym} 300 -720 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 300 -560 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 -680 0 0 {name=l3 lab=IT}
C {lab_pin.sym} 380 -600 0 1 {name=l4 lab=tail}
C {lab_pin.sym} 380 -680 0 1 {name=l5 lab=gtail}
C {lab_pin.sym} 380 -650 0 1 {name=l6 lab=gtail}
C {lab_pin.sym} 220 -620 0 0 {name=l7 lab=BN}
C {lab_pin.sym} 220 -590 0 0 {name=l8 lab=PD}
T {20 uA} 400 -720 0 0 0.2 0.2 {}

T {input pair} 200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 1 {name=M1 l=0.3u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l10 lab=INN}
C {lab_pin.sym} 180 -270 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=tail}
T {W/L = 1000: weak inversion, gm near 0.26 mS at 10 uA
L = 0.3 um keeps the gate near 0.5 pF at INN} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M2 l=0.3u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 520 -270 0 1 {name=l15 lab=o1}
C {lab_pin.sym} 520 -300 0 1 {name=l16 lab=tail}
T {n-well on the common source} 560 -340 0 0 0.2 0.2 {}

T {first-stage load} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 1 {name=M3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -90 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 220 -60 0 1 {name=l18 lab=d1}
C {lab_pin.sym} 180 -30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 180 -60 0 0 {name=l20 lab=VSS}
T {W/L = 10, one fifteenth of M6's density} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=M4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 480 -60 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 520 -30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l24 lab=VSS}

T {second stage} 900 -360 0 0 0.3 0.3 {}
C {acm_out.sym} 1000 -640 0 0 {name=x2}
C {lab_pin.sym} 1000 -720 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1000 -560 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 920 -680 0 0 {name=l27 lab=IO}
C {lab_pin.sym} 1080 -600 0 1 {name=l28 lab=OUT}
C {lab_pin.sym} 1080 -680 0 1 {name=l29 lab=gout}
C {lab_pin.sym} 1080 -650 0 1 {name=l30 lab=gout}
C {lab_pin.sym} 920 -620 0 0 {name=l31 lab=BN}
C {lab_pin.sym} 920 -590 0 0 {name=l32 lab=PD}
T {150 uA} 1100 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=M6 l=0.5u w=75u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 980 -60 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 1020 -30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 -60 0 1 {name=l36 lab=VSS}
T {15 times M4: its VGS matches the load's at 150 uA} 1060 -10 0 0 0.2 0.2 {}

T {Miller network} 1300 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -260 0 0 {name=C1[3:0] model=cap_cmim w=19.5u l=19.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -290 0 0 {name=l37 lab=z}
C {lab_pin.sym} 1300 -230 0 0 {name=l38 lab=OUT}
T {2.3 pF: 18 MHz with gm1 of 0.26 mS
four 19.5 um units, since a cap_cmim is drawn at most 30 um wide
bottom plates on OUT, the low-impedance side} 1340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -120 0 0 {name=R1 w=2u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -150 0 0 {name=l39 lab=z}
C {lab_pin.sym} 1300 -90 0 0 {name=l40 lab=o1}
T {360 Ohm, near 1/gm6: moves the zero to infinity} 1340 -140 0 0 0.2 0.2 {}

T {mirror OTA bias} 1700 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -660 0 1 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -690 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1720 -660 0 1 {name=l42 lab=IA}
C {lab_pin.sym} 1680 -630 0 0 {name=l43 lab=IA}
C {lab_pin.sym} 1680 -660 0 0 {name=l44 lab=VDD}
T {takes the 1 uA sink IA} 1540 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -660 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -690 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1980 -660 0 0 {name=l47 lab=IA}
C {lab_pin.sym} 2020 -630 0 1 {name=l48 lab=BN}
C {lab_pin.sym} 2020 -660 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -460 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -490 0 1 {name=l50 lab=BN}
C {lab_pin.sym} 1980 -460 0 0 {name=l51 lab=BN}
C {lab_pin.sym} 2020 -430 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2020 -460 0 1 {name=l53 lab=VSS}
T {unit diode of both feedback OTAs' tails} 2060 -420 0 0 0.2 0.2 {}

T {power-down} 1700 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1680 -200 0 0 {name=l55 lab=PDB}
C {lab_pin.sym} 1720 -170 0 1 {name=l56 lab=gtail}
C {lab_pin.sym} 1720 -200 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1880 -200 0 0 {name=l59 lab=PDB}
C {lab_pin.sym} 1920 -170 0 1 {name=l60 lab=gout}
C {lab_pin.sym} 1920 -200 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2080 -200 0 0 {name=l63 lab=PDB}
C {lab_pin.sym} 2120 -170 0 1 {name=l64 lab=IA}
C {lab_pin.sym} 2120 -200 0 1 {name=l65 lab=VDD}
T {pass gates and bias mirror to VDD} 1740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l66 lab=o1}
C {lab_pin.sym} 1680 0 0 0 {name=l67 lab=PD}
C {lab_pin.sym} 1720 30 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l70 lab=OUT}
C {lab_pin.sym} 1880 0 0 0 {name=l71 lab=PD}
C {lab_pin.sym} 1920 30 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l73 lab=VSS}
T {second-stage gate and OUT to VSS} 1740 60 0 0 0.2 0.2 {}
