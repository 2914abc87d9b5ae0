v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
alc_cmp.sch  ALC comparator, OUT against IN, clocked latch
==============================================================} -200 -900 0 0 0.4 0.4 {}

T {ports} -200 -820 0 0 0.3 0.3 {}
C {iopin.sym} -160 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -720 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -680 0 0 {name=p3 lab=INP}
C {ipin.sym} -160 -640 0 0 {name=p4 lab=INM}
C {ipin.sym} -160 -600 0 0 {name=p5 lab=CLK}
C {opin.sym} -160 -560 0 0 {name=p6 lab=Q}
C {opin.sym} -160 -520 0 0 {name=p7 lab=QB}
C {ipin.sym} -160 -480 0 0 {name=p8 lab=PD}
T {bias} 200 -860 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -760 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 200 -760 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 280 -760 0 1 {name=l2 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -640 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 -640 0 0 {name=l4 lab=pb}
C {lab_pin.sym} 220 -610 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 220 -640 0 1 {name=l6 lab=VDD}
T {diode of every PMOS current source: W/L = 1} 320 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -500 0 0 {name=RB w=1u l=40u model=rhigh body=VSS spiceprefix=X b=8 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 200 -470 0 0 {name=l8 lab=rb}
T {460 kOhm: 1.6 uA at tt, (VDD - VSG) / RB at every corner} 240 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -380 0 0 {name=MBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l9 lab=rb}
C {lab_pin.sym} 180 -380 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 220 -350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -380 0 1 {name=l12 lab=VSS}
T {opens RB in power-down} 320 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 -260 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 220 -230 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 220 -260 0 1 {name=l16 lab=VDD}
T {and turns every source off} 320 -290 0 0 0.2 0.2 {}
T {input switches} 700 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -620 0 0 {name=SP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -650 0 1 {name=l190 lab=INP}
C {lab_pin.sym} 680 -620 0 0 {name=l191 lab=pdb}
C {lab_pin.sym} 720 -590 0 1 {name=l192 lab=gp}
C {lab_pin.sym} 720 -620 0 1 {name=l193 lab=VSS}
T {as SM, so both inputs see the same RC} 760 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -480 0 0 {name=SM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l194 lab=INM}
C {lab_pin.sym} 680 -480 0 0 {name=l195 lab=pdb}
C {lab_pin.sym} 720 -450 0 1 {name=l196 lab=gm}
C {lab_pin.sym} 720 -480 0 1 {name=l197 lab=VSS}
T {Open in power-down: the pair's gate holds a channel even with its tail off,
and on IN it cut the bandwidth to 1.94 MHz at ss_hot. L = 0.5 um keeps an
off switch's leakage into IN low; on, it is a few kOhm against 0.35 pF} 760 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=CP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 680 -340 0 0 {name=l199 lab=pdb}
C {lab_pin.sym} 720 -310 0 1 {name=l200 lab=gp}
C {lab_pin.sym} 720 -340 0 1 {name=l201 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=CM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 680 -220 0 0 {name=l203 lab=pdb}
C {lab_pin.sym} 720 -190 0 1 {name=l204 lab=gm}
C {lab_pin.sym} 720 -220 0 1 {name=l205 lab=VDD}
T {gates to VDD in power-down: left floating, they stopped the operating
point at ss_cold, and held at VSS they drew 13 nA out of IN through SM at
ff_hot. At VDD the switch's gate sits 0.3 V below IN and the pair is off} 760 -250 0 0 0.2 0.2 {}
T {preamplifier} 1200 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -760 0 0 {name=MT l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 -760 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1220 -730 0 1 {name=l19 lab=t}
C {lab_pin.sym} 1220 -760 0 1 {name=l20 lab=VDD}
T {tail, twice MB: 3.2 uA} 1320 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -620 0 0 {name=MP l=3u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -650 0 1 {name=l21 lab=t}
C {lab_pin.sym} 1180 -620 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 1220 -590 0 1 {name=l23 lab=yp}
C {lab_pin.sym} 1220 -620 0 1 {name=l24 lab=t}
T {120 um2 each: 0.28 mV of pair offset, the largest share left.
Body on the tail, so only Cgs/2 and Cgd load IN: 0.35 pF at tt in a search} 1320 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=MM l=3u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l25 lab=t}
C {lab_pin.sym} 1180 -480 0 0 {name=l26 lab=gm}
C {lab_pin.sym} 1220 -450 0 1 {name=l27 lab=ym}
C {lab_pin.sym} 1220 -480 0 1 {name=l28 lab=t}
C {sg13g2_pr/rhigh.sym} 1200 -340 0 0 {name=RLP w=2u l=80u model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1200 -370 0 0 {name=l29 lab=yp}
C {lab_pin.sym} 1200 -310 0 0 {name=l30 lab=VSS}
T {half of RB, so the outputs sit at (VDD - VSG) / 2 whatever the sheet
resistance: 0.19 V at ss_cold, 0.33 V at ff. Gain 6.7 at tt.
A 2 um strip halves their mismatch against a 1 um one} 1240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -220 0 0 {name=RLM w=2u l=80u model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1200 -250 0 0 {name=l31 lab=ym}
C {lab_pin.sym} 1200 -190 0 0 {name=l32 lab=VSS}
T {second stage} 1200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1180 -60 0 0 {name=l88 lab=pb}
C {lab_pin.sym} 1220 -30 0 1 {name=l89 lab=t2}
C {lab_pin.sym} 1220 -60 0 1 {name=l90 lab=VDD}
T {second tail, as MT} 1320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 0 0 {name=MP2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 50 0 1 {name=l91 lab=t2}
C {lab_pin.sym} 1180 80 0 0 {name=l92 lab=ym}
C {lab_pin.sym} 1220 110 0 1 {name=l93 lab=zp}
C {lab_pin.sym} 1220 80 0 1 {name=l94 lab=t2}
T {32 um2 each: 0.55 mV, divided by the first stage's gain.
Gates crossed, so zp follows yp} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MM2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l95 lab=t2}
C {lab_pin.sym} 1180 220 0 0 {name=l96 lab=yp}
C {lab_pin.sym} 1220 250 0 1 {name=l97 lab=zm}
C {lab_pin.sym} 1220 220 0 1 {name=l98 lab=t2}
C {sg13g2_pr/rhigh.sym} 1200 360 0 0 {name=RLP2 w=1u l=40u model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1200 330 0 0 {name=l99 lab=zp}
C {lab_pin.sym} 1200 390 0 0 {name=l100 lab=VSS}
T {half of RB as RLP, gain near 4.
Its mismatch is divided by the first stage's gain} 1240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 480 0 0 {name=RLM2 w=1u l=40u model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1200 450 0 0 {name=l101 lab=zm}
C {lab_pin.sym} 1200 510 0 0 {name=l102 lab=VSS}
T {latch, reset while CLK is low} 2200 -860 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2240 -760 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2180 -780 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 2180 -740 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 2300 -760 0 1 {name=l35 lab=ckn}
T {no strobe in power-down} 2340 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -640 0 0 {name=MLT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -670 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 2180 -640 0 0 {name=l37 lab=ckn}
C {lab_pin.sym} 2220 -610 0 1 {name=l38 lab=sa}
C {lab_pin.sym} 2220 -640 0 1 {name=l39 lab=VDD}
T {clocked tail} 2320 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -500 0 0 {name=MLA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l40 lab=sa}
C {lab_pin.sym} 2180 -500 0 0 {name=l41 lab=zp}
C {lab_pin.sym} 2220 -470 0 1 {name=l42 lab=xa}
C {lab_pin.sym} 2220 -500 0 1 {name=l43 lab=VDD}
T {4 um2 input pair. The latch's own offset, about 5 mV,
is divided by the gain of both stages, 27 at tt} 2320 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -360 0 0 {name=MLB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -390 0 1 {name=l44 lab=sa}
C {lab_pin.sym} 2180 -360 0 0 {name=l45 lab=zm}
C {lab_pin.sym} 2220 -330 0 1 {name=l46 lab=xb}
C {lab_pin.sym} 2220 -360 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -220 0 0 {name=MCA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 1 {name=l48 lab=xa}
C {lab_pin.sym} 2180 -220 0 0 {name=l49 lab=ob}
C {lab_pin.sym} 2220 -190 0 1 {name=l50 lab=oa}
C {lab_pin.sym} 2220 -220 0 1 {name=l51 lab=VDD}
T {cross-coupled inverters} 2320 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -80 0 0 {name=MCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 1 {name=l52 lab=xb}
C {lab_pin.sym} 2180 -80 0 0 {name=l53 lab=oa}
C {lab_pin.sym} 2220 -50 0 1 {name=l54 lab=ob}
C {lab_pin.sym} 2220 -80 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 60 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l56 lab=oa}
C {lab_pin.sym} 2180 60 0 0 {name=l57 lab=ob}
C {lab_pin.sym} 2220 90 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2220 60 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l60 lab=ob}
C {lab_pin.sym} 2180 200 0 0 {name=l61 lab=oa}
C {lab_pin.sym} 2220 230 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -640 0 0 {name=MRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -670 0 1 {name=l64 lab=oa}
C {lab_pin.sym} 2680 -640 0 0 {name=l65 lab=ckn}
C {lab_pin.sym} 2720 -610 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2720 -640 0 1 {name=l67 lab=VSS}
T {reset to VSS} 2820 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -500 0 0 {name=MRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l68 lab=ob}
C {lab_pin.sym} 2680 -500 0 0 {name=l69 lab=ckn}
C {lab_pin.sym} 2720 -470 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2720 -500 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -360 0 0 {name=MRXA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -390 0 1 {name=l72 lab=xa}
C {lab_pin.sym} 2680 -360 0 0 {name=l73 lab=ckn}
C {lab_pin.sym} 2720 -330 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2720 -360 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -220 0 0 {name=MRXB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -250 0 1 {name=l76 lab=xb}
C {lab_pin.sym} 2680 -220 0 0 {name=l77 lab=ckn}
C {lab_pin.sym} 2720 -190 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2720 -220 0 1 {name=l79 lab=VSS}
T {decision held while the latch resets} 3200 -860 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 3240 -760 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3180 -800 0 0 {name=l80 lab=ob}
C {lab_pin.sym} 3180 -760 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 3180 -720 0 0 {name=l82 lab=PD}
C {lab_pin.sym} 3300 -760 0 1 {name=l83 lab=Q}
T {oa high: INP above INM, Q high.
PD clears Q, so the latch never starts metastable} 3340 -790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3240 -600 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3180 -620 0 0 {name=l84 lab=oa}
C {lab_pin.sym} 3180 -580 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 3300 -600 0 1 {name=l86 lab=QB}
