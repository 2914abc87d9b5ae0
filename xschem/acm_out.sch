v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
acm_out.sch  Active current mirror, 1:150, second stage
==============================================================} -200 -700 0 0 0.4 0.4 {}

T {ports} -200 -560 0 0 0.3 0.3 {}
C {iopin.sym} -160 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -420 0 0 {name=p3 lab=X}
C {iopin.sym} -160 -380 0 0 {name=p4 lab=D}
C {opin.sym} -160 -340 0 0 {name=p5 lab=DRV}
C {ipin.sym} -160 -300 0 0 {name=p6 lab=G}
C {ipin.sym} -160 -260 0 0 {name=p7 lab=BN}
C {ipin.sym} -160 -220 0 0 {name=p8 lab=PD}

T {R1, 15 units in series} 200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -460 0 0 {name=RA[14:0] w=1u l=30.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -490 0 0 {name=l1 lab=VDD,ra[13:0]}
C {lab_pin.sym} 200 -430 0 0 {name=l2 lab=ra[13:0],X}
T {8 kOhm units, 1 um x 30.7 um: 120 mV at 1 uA} 240 -500 0 0 0.2 0.2 {}

T {R2, 10 units in parallel} 600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 -460 0 0 {name=RB[9:0] w=1u l=30.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -490 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 600 -430 0 0 {name=l4 lab=Y}
T {same unit as R1, so the ratio is N = 15 x 10} 640 -500 0 0 0.2 0.2 {}

T {row-end dummies} 1000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 -460 0 0 {name=RD[1:0] w=1u l=30.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -490 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1000 -430 0 0 {name=l6 lab=VDD}

T {pass transistor} 600 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M1 l=0.2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 580 -200 0 0 {name=l8 lab=G}
C {lab_pin.sym} 620 -170 0 1 {name=l9 lab=D}
C {lab_pin.sym} 620 -200 0 1 {name=l10 lab=Y}
T {W/L = 600: 150 uA at 120 mV VSD, slow and hot} 660 -260 0 0 0.2 0.2 {}

T {loop compensation} 1000 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=C1[3:0] model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l11 lab=G}
C {lab_pin.sym} 1000 -170 0 0 {name=l12 lab=VDD}
T {3.0 pF sets the loop's dominant pole at G
four 22.5 um units, since cap_cmim stops at 30 um a side
bottom plates (Metal5) on VDD keep their substrate capacitance off G} 1040 -260 0 0 0.2 0.2 {}

T {feedback OTA} 200 -60 0 0 0.3 0.3 {}
C {acm_amp.sym} 300 40 0 0 {name=x1}
C {lab_pin.sym} 300 -20 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 300 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 220 10 0 0 {name=l15 lab=X}
C {lab_pin.sym} 220 40 0 0 {name=l16 lab=Y}
C {lab_pin.sym} 380 40 0 1 {name=l17 lab=DRV}
C {lab_pin.sym} 220 70 0 0 {name=l18 lab=BN}
C {lab_pin.sym} 260 100 0 0 {name=l19 lab=PD}
T {X on INP: a high Y pulls DRV down and opens the pass device} 420 0 0 0 0.2 0.2 {}
