v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
tia_fb.sch  Transimpedance feedback network, Rf and Cf
==============================================================} -200 -500 0 0 0.4 0.4 {}

T {ports} -200 -360 0 0 0.3 0.3 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=FB}
C {iopin.sym} -160 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} -160 -220 0 0 {name=p3 lab=VSS}

T {Rf, 16 units in series} 200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -260 0 0 {name=RF[15:0] w=2u l=47.95u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -290 0 0 {name=l1 lab=OUT,rf[14:0]}
C {lab_pin.sym} 200 -230 0 0 {name=l2 lab=rf[14:0],FB}
T {6.25 kOhm units, 2 um x 47.95 um: 100 kOhm at typical
2 um width for matching and a low voltage coefficient} 240 -300 0 0 0.2 0.2 {}

T {row-end dummies} 700 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 -260 0 0 {name=RD[1:0] w=2u l=47.95u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -290 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 700 -230 0 0 {name=l4 lab=VSS}

T {Cf} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -40 0 0 {name=C1 model=cap_cmim w=21.5u l=21.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -70 0 0 {name=l5 lab=FB}
C {lab_pin.sym} 200 -10 0 0 {name=l6 lab=OUT}
T {0.70 pF, sized for the phase margin at ff_hot
bottom plate on OUT, the low-impedance side} 240 -80 0 0 0.2 0.2 {}
