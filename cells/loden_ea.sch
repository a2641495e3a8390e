v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
loden_ea.sch  error amplifier with common-mode tail servo
------------------------------------------------------------} -600 -1560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -1160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -1120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -500 -1080 0 0 {name=p4 lab=en_b}
C {devices/ipin.sym} -500 -1040 0 0 {name=p5 lab=ref}
C {devices/ipin.sym} -500 -1000 0 0 {name=p6 lab=fb}
C {devices/ipin.sym} -500 -960 0 0 {name=p7 lab=pbias}
C {devices/ipin.sym} -500 -920 0 0 {name=p8 lab=nbias}
C {devices/opin.sym} -500 -880 0 0 {name=p9 lab=pg}
C {devices/opin.sym} -500 -840 0 0 {name=p10 lab=servo}
C {devices/ipin.sym} -500 -800 0 0 {name=p11 lab=tail}
T {nbias is not
used inside} -560 -740 0 0 0.2 0.2 {}
T {RL1, RL2: 4 x 100 um res_high_po_0p69 each, 190 kohm
the servo sets the drop to Vsg8 + I8*RS8, 0.73 V at tt,
so gm1*RL is 13 at tt and 9 to 18 over the corners} 0 -1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -1000 0 0 {name=RL1A L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1030 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -970 0 1 {name=l2 lab=r1a}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 -1000 0 0 {name=RL1B L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -1030 0 1 {name=l4 lab=r1a}
C {devices/lab_pin.sym} 160 -970 0 1 {name=l5 lab=r1b}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 -1000 0 0 {name=RL1C L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l7 lab=r1b}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l8 lab=r1c}
C {devices/lab_pin.sym} 300 -1000 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -1000 0 0 {name=RL1D L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -1030 0 1 {name=l10 lab=r1c}
C {devices/lab_pin.sym} 480 -970 0 1 {name=l11 lab=out1}
C {devices/lab_pin.sym} 460 -1000 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -1000 0 0 {name=RL2A L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -1030 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l14 lab=r2a}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 -1000 0 0 {name=RL2B L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l16 lab=r2a}
C {devices/lab_pin.sym} 1060 -970 0 1 {name=l17 lab=r2b}
C {devices/lab_pin.sym} 1040 -1000 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1220 -1000 0 0 {name=RL2C L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=l19 lab=r2b}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l20 lab=r2c}
C {devices/lab_pin.sym} 1200 -1000 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 -1000 0 0 {name=RL2D L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -1030 0 1 {name=l22 lab=r2c}
C {devices/lab_pin.sym} 1380 -970 0 1 {name=l23 lab=out2}
C {devices/lab_pin.sym} 1360 -1000 0 0 {name=l24 lab=vss}
T {Input pair and load} -40 -1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -700 0 0 {name=M1 L=4 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l25 lab=out1}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l26 lab=fb}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l27 lab=src}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l28 lab=vss}
T {pair: W 20 L 4 nf 4
9.4 uVrms 10 Hz to 100 kHz, tt
Cfb 0.3 pF} -60 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -700 0 0 {name=M2 L=4 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l29 lab=out2}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l30 lab=ref}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l31 lab=src}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l32 lab=vss}
T {matched to M1} 340 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M5 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l33 lab=src}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l34 lab=tail}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l36 lab=vss}
T {tail: 10 uA, Vdsat 0.16 V
against Vds 0.28 V at ss_cold} 140 -355 0 0 0.2 0.2 {}
T {Second stage} 860 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=M6 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l37 lab=s6}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l38 lab=out1}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l39 lab=pg}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l40 lab=vdd}
T {1 uA, W/L 1 keeps Vdsat near 0.2 V
RS6 sets gm near 4 uS} 840 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -700 0 0 {name=M8 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l41 lab=s8}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l42 lab=out2}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l43 lab=n8}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l44 lab=vdd}
T {matched to M6
Vsg + I*RS sets the first-stage drop} 1240 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M9 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l45 lab=n8}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l46 lab=n8}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l47 lab=s9}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l48 lab=vss}
T {mirror diode
RS9 cuts its noise} 1240 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M10 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l49 lab=pg}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l50 lab=n8}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l51 lab=s10}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l52 lab=vss}
T {matched to M9
Vdsat 0.1 V, 0.25 V on RS10} 840 -355 0 0 0.2 0.2 {}
T {Common-mode tail servo} 1760 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -700 0 0 {name=M11 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l53 lab=s11}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l54 lab=out1}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l55 lab=ns}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l56 lab=vdd}
T {copy of M6 with RS11} 1740 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -700 0 0 {name=M12 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l57 lab=s12}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l58 lab=out2}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l59 lab=ns}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l60 lab=vdd}
T {copy of M8 with RS12} 2140 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=M13 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l61 lab=ns}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l62 lab=ns}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l64 lab=vss}
T {sums both copies
2 uA} 1740 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=M14 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l65 lab=servo}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l66 lab=ns}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l68 lab=vss}
T {1:1 with M13} 2140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -700 0 0 {name=M15 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l70 lab=pbias}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l71 lab=servo}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l72 lab=vdd}
T {unit PMOS, 1 uA} 2640 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -700 0 0 {name=M16 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 -730 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 3080 -700 0 0 {name=l74 lab=pbias}
C {devices/lab_pin.sym} 3120 -670 0 1 {name=l75 lab=servo}
C {devices/lab_pin.sym} 3120 -700 0 1 {name=l76 lab=vdd}
T {unit PMOS, 1 uA} 3040 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -400 0 0 {name=MCS L=20 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l78 lab=servo}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l80 lab=vss}
T {servo pole, about 10 pF
lvt stays inverted at 0.7 V} 2840 -355 0 0 0.2 0.2 {}
T {Enable} 3560 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -700 0 0 {name=MEN1 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -730 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3580 -700 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 3620 -670 0 1 {name=l83 lab=pg}
C {devices/lab_pin.sym} 3620 -700 0 1 {name=l84 lab=vdd}
T {pg to vdd
while en is low} 3540 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l85 lab=servo}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l86 lab=en_b}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l88 lab=vss}
T {tail off
while en_b is high} 3540 -355 0 0 0.2 0.2 {}
T {Degeneration} 860 -1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -1160 0 0 {name=RS6 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -1190 0 1 {name=lr6a lab=vdd}
C {devices/lab_pin.sym} 920 -1130 0 1 {name=lr6b lab=s6}
C {devices/lab_pin.sym} 900 -1160 0 0 {name=lr6c lab=vss}
T {about 66 kohm: gm of M6 held near 4 uS,
and a linear pull at full steer} 960 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -1160 0 0 {name=RS8 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -1190 0 1 {name=lr8a lab=vdd}
C {devices/lab_pin.sym} 1320 -1130 0 1 {name=lr8b lab=s8}
C {devices/lab_pin.sym} 1300 -1160 0 0 {name=lr8c lab=vss}
T {matched to RS6} 1360 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 -1160 0 0 {name=RS11 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -1190 0 1 {name=lr11a lab=vdd}
C {devices/lab_pin.sym} 1820 -1130 0 1 {name=lr11b lab=s11}
C {devices/lab_pin.sym} 1800 -1160 0 0 {name=lr11c lab=vss}
T {matched to RS6} 1860 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2220 -1160 0 0 {name=RS12 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 -1190 0 1 {name=lr12a lab=vdd}
C {devices/lab_pin.sym} 2220 -1130 0 1 {name=lr12b lab=s12}
C {devices/lab_pin.sym} 2200 -1160 0 0 {name=lr12c lab=vss}
T {matched to RS6} 2260 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -250 0 0 {name=RS9 L=275 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=lr9a lab=s9}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=lr9b lab=vss}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=lr9c lab=vss}
T {about 250 kohm: the mirror's flicker noise
reaches pg divided by gm9*RS9} 1360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -250 0 0 {name=RS10 L=275 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -280 0 1 {name=lr10a lab=s10}
C {devices/lab_pin.sym} 920 -220 0 1 {name=lr10b lab=vss}
C {devices/lab_pin.sym} 900 -250 0 0 {name=lr10c lab=vss}
T {matched to RS9} 960 -280 0 0 0.2 0.2 {}
T {Supply feed-forward} 4160 -1280 0 0 0.4 0.4 {}
T {Cx = 4 x 1.78 pF, (1 + r) Ct - Cgs of the pass device with r = gds/gm
between tt (0.17) and fs_hot (0.36); c1 (bottom plate) on vdd} 4200 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -1100 0 0 {name=CX1 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -1130 0 1 {name=l201 lab=inj}
C {devices/lab_pin.sym} 4200 -1070 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 -1100 0 0 {name=CX2 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -1130 0 1 {name=l203 lab=inj}
C {devices/lab_pin.sym} 4320 -1070 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 -1100 0 0 {name=CX3 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4440 -1130 0 1 {name=l205 lab=inj}
C {devices/lab_pin.sym} 4440 -1070 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 -1100 0 0 {name=CX4 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4560 -1130 0 1 {name=l207 lab=inj}
C {devices/lab_pin.sym} 4560 -1070 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 -1100 0 0 {name=MCG L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 -1130 0 1 {name=l209 lab=pg}
C {devices/lab_pin.sym} 4820 -1070 0 1 {name=l210 lab=inj}
C {devices/lab_pin.sym} 4780 -1100 0 0 {name=l211 lab=cg}
C {devices/lab_pin.sym} 4820 -1100 0 1 {name=l212 lab=vss}
T {common gate into pg
weak inversion for gm at 0.3 uA} 4740 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -800 0 0 {name=MRG L=8 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 -830 0 1 {name=l213 lab=cg}
C {devices/lab_pin.sym} 4220 -770 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 4180 -800 0 0 {name=l215 lab=xf}
C {devices/lab_pin.sym} 4220 -800 0 1 {name=l216 lab=vss}
T {holds inj, near its ZTC point
48 um2 for flicker} 4140 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -800 0 0 {name=MLV L=0.5 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 -830 0 1 {name=l217 lab=xf}
C {devices/lab_pin.sym} 4620 -770 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 4580 -800 0 0 {name=l219 lab=inj}
C {devices/lab_pin.sym} 4620 -800 0 1 {name=l220 lab=xf}
T {level shift: inj sits 0.18 to 0.63 V
below pg by 0.14 V or more; own well} 4540 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -800 0 0 {name=MLVB L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5020 -830 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 5020 -770 0 1 {name=l222 lab=xf}
C {devices/lab_pin.sym} 4980 -800 0 0 {name=l223 lab=pbias}
C {devices/lab_pin.sym} 5020 -800 0 1 {name=l224 lab=vdd}
T {unit 1 uA, thermal noise of MLV} 4940 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -800 0 0 {name=MRGB L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5420 -830 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 5420 -770 0 1 {name=l226 lab=cg}
C {devices/lab_pin.sym} 5380 -800 0 0 {name=l227 lab=pbias}
C {devices/lab_pin.sym} 5420 -800 0 1 {name=l228 lab=vdd}
T {unit 1 uA load} 5340 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5800 -820 0 0 {name=RZG L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 -850 0 1 {name=l229 lab=cg}
C {devices/lab_pin.sym} 5800 -790 0 1 {name=l230 lab=cz}
C {devices/lab_pin.sym} 5780 -820 0 0 {name=l231 lab=vss}
T {with CZG holds the local loop gain
near gm*RZG above 80 kHz} 5840 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -650 0 0 {name=MCZ L=7 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5820 -680 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 5820 -620 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 5780 -650 0 0 {name=l234 lab=cz}
C {devices/lab_pin.sym} 5820 -650 0 1 {name=l235 lab=vss}
T {0.7 pF MOS capacitor} 5740 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -450 0 0 {name=MSX L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 -480 0 1 {name=l236 lab=inj}
C {devices/lab_pin.sym} 4220 -420 0 1 {name=l237 lab=ssx}
C {devices/lab_pin.sym} 4180 -450 0 0 {name=l238 lab=nsk}
C {devices/lab_pin.sym} 4220 -450 0 1 {name=l239 lab=vss}
T {0.3 uA sink
sets gm of MCG} 4140 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -450 0 0 {name=MSN L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 -480 0 1 {name=l240 lab=n8}
C {devices/lab_pin.sym} 4620 -420 0 1 {name=l241 lab=ssn}
C {devices/lab_pin.sym} 4580 -450 0 0 {name=l242 lab=nsk}
C {devices/lab_pin.sym} 4620 -450 0 1 {name=l243 lab=vss}
T {matched to MSX: takes the same
current from M9, so pg stays balanced} 4540 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -450 0 0 {name=MSR L=8 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5020 -480 0 1 {name=l244 lab=nsk}
C {devices/lab_pin.sym} 5020 -420 0 1 {name=l245 lab=ssr}
C {devices/lab_pin.sym} 4980 -450 0 0 {name=l246 lab=nsk}
C {devices/lab_pin.sym} 5020 -450 0 1 {name=l247 lab=vss}
T {2:1 reference diode, its noise
cancels at pg} 4940 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -450 0 0 {name=MSRB L=6 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5420 -480 0 1 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 5420 -420 0 1 {name=l249 lab=nsk}
C {devices/lab_pin.sym} 5380 -450 0 0 {name=l250 lab=pbias}
C {devices/lab_pin.sym} 5420 -450 0 1 {name=l251 lab=vdd}
T {0.6 uA} 5340 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4220 -250 0 0 {name=RSX L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4220 -280 0 1 {name=l252 lab=ssx}
C {devices/lab_pin.sym} 4220 -220 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 4200 -250 0 0 {name=l254 lab=vss}
T {0.15 V: noise 4kT/RS} 4260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4620 -250 0 0 {name=RSN L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4620 -280 0 1 {name=l255 lab=ssn}
C {devices/lab_pin.sym} 4620 -220 0 1 {name=l256 lab=vss}
C {devices/lab_pin.sym} 4600 -250 0 0 {name=l257 lab=vss}
T {matched to RSX} 4660 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5020 -250 0 0 {name=RSR L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5020 -280 0 1 {name=l258 lab=ssr}
C {devices/lab_pin.sym} 5020 -220 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 5000 -250 0 0 {name=l260 lab=vss}
T {half of RSX} 5060 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -450 0 0 {name=MOFF1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5820 -480 0 1 {name=l261 lab=cg}
C {devices/lab_pin.sym} 5820 -420 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 5780 -450 0 0 {name=l263 lab=en_b}
C {devices/lab_pin.sym} 5820 -450 0 1 {name=l264 lab=vss}
T {MCG off while disabled} 5740 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -250 0 0 {name=MOFF2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5820 -280 0 1 {name=l265 lab=inj}
C {devices/lab_pin.sym} 5820 -220 0 1 {name=l266 lab=vss}
C {devices/lab_pin.sym} 5780 -250 0 0 {name=l267 lab=en_b}
C {devices/lab_pin.sym} 5820 -250 0 1 {name=l268 lab=vss}
T {inj held at vss while disabled} 5740 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 -800 0 0 {name=MK L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6220 -830 0 1 {name=l300 lab=inj}
C {devices/lab_pin.sym} 6220 -770 0 1 {name=l301 lab=vss}
C {devices/lab_pin.sym} 6180 -800 0 0 {name=l302 lab=cg}
C {devices/lab_pin.sym} 6220 -800 0 1 {name=l303 lab=xf}
T {clamps inj once the local loop
saturates with cg low, after a fast
supply rise; off by Vgs(MCG) otherwise,
in the well of MLV} 6140 -755 0 0 0.2 0.2 {}
