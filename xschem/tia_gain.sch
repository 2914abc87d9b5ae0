v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
tia_gain.sch  Second gain range, Rf2 and Cf2 behind a T-switch
==============================================================} -200 -900 0 0 0.4 0.4 {}

T {ports} -200 -820 0 0 0.3 0.3 {}
C {iopin.sym} -160 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -720 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -680 0 0 {name=p3 lab=VREF}
C {iopin.sym} -160 -640 0 0 {name=p4 lab=SUM}
C {iopin.sym} -160 -600 0 0 {name=p5 lab=OUT}
C {ipin.sym} -160 -560 0 0 {name=p6 lab=GAIN}
C {ipin.sym} -160 -520 0 0 {name=p7 lab=PD}

T {Rf2, 16 units in series} 200 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -760 0 0 {name=R2[15:0] w=2u l=15.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -790 0 0 {name=l1 lab=OUT,r2[14:0]}
C {lab_pin.sym} 200 -730 0 0 {name=l2 lab=r2[14:0],far}
T {Rf's 2 um width, so that the two ranges track over process and
temperature. 16 x 15.8 um gives 33.0 kOhm, which with both switches and
Rf makes 25.0 kOhm at tt} 240 -800 0 0 0.2 0.2 {}

T {Cf2} 200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -540 0 0 {name=C2 model=cap_cmim w=26.2u l=26.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -570 0 0 {name=l3 lab=far}
C {lab_pin.sym} 200 -510 0 0 {name=l4 lab=OUT}
T {about 1.05 pF: 50 deg at ff_hot needs 0.65 pF or more, 2 MHz at
ss_hot 2.1 pF or less, and the noise wants the low end.
Bottom plate on OUT, as Cf} 240 -580 0 0 0.2 0.2 {}

T {T-switch} 700 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -760 0 0 {name=SA l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -790 0 1 {name=l10 lab=far}
C {lab_pin.sym} 680 -760 0 0 {name=l11 lab=on}
C {lab_pin.sym} 720 -730 0 1 {name=l12 lab=mid}
C {lab_pin.sym} 720 -760 0 1 {name=l13 lab=VSS}
T {16 um: at 1.0 V the gate is only 0.7 V above the channel, and
10 um let the network bend 0.18 % over 0 to 16 uA at ss_cold, 16 um 0.05 %} 760 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -620 0 0 {name=SB l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -650 0 1 {name=l20 lab=mid}
C {lab_pin.sym} 680 -620 0 0 {name=l21 lab=on}
C {lab_pin.sym} 720 -590 0 1 {name=l22 lab=SUM}
C {lab_pin.sym} 720 -620 0 1 {name=l23 lab=VSS}
T {as SA, so the network is symmetric about mid} 760 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -480 0 0 {name=SC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l30 lab=mid}
C {lab_pin.sym} 680 -480 0 0 {name=l31 lab=off}
C {lab_pin.sym} 720 -450 0 1 {name=l32 lab=VREF}
C {lab_pin.sym} 720 -480 0 1 {name=l33 lab=VSS}
T {holds mid at VREF while off, so SB has no voltage across it and
Cf2 stays off SUM} 760 -520 0 0 0.2 0.2 {}

T {switch drive} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -360 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 200 -360 0 0 {name=l40 lab=GAIN}
C {lab_pin.sym} 280 -360 0 1 {name=l41 lab=gain_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 -260 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 200 -280 0 0 {name=l42 lab=gain_n}
C {lab_pin.sym} 200 -240 0 0 {name=l43 lab=PD}
C {lab_pin.sym} 320 -260 0 1 {name=l44 lab=on}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -160 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 200 -160 0 0 {name=l45 lab=on}
C {lab_pin.sym} 280 -160 0 1 {name=l46 lab=off}
T {The range is low in power-down, so OUT, pulled to VSS, does not
reach SUM through Rf2} 360 -300 0 0 0.2 0.2 {}
