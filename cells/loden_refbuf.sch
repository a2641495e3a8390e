v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
loden_refbuf.sch  reference noise filter with bypass
------------------------------------------------------------} -600 -1560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -1160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -1120 0 0 {name=p3 lab=en_b}
C {devices/ipin.sym} -500 -1080 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} -500 -1040 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -500 -1000 0 0 {name=p6 lab=fb}
C {devices/opin.sym} -500 -960 0 0 {name=p7 lab=ref}
T {Filter} -40 -1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=MR1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l1 lab=vref}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l4 lab=vref}
T {R_nr: two diode-connected PMOS back to back, nwell on vref so
every junction on ref sits near 0 V; above 100 Gohm at 85 C} 60 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -950 0 0 {name=MR2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -980 0 1 {name=l5 lab=ref}
C {devices/lab_pin.sym} -20 -950 0 0 {name=l6 lab=mid}
C {devices/lab_pin.sym} 20 -920 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l8 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1100 0 0 {name=MR3 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -1130 0 1 {name=l9 lab=ref}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l10 lab=mid2}
C {devices/lab_pin.sym} 220 -1070 0 1 {name=l11 lab=mid2}
C {devices/lab_pin.sym} 220 -1100 0 1 {name=l12 lab=vref}
T {the window reads ref through a second pseudo-resistor, so the
comparator pairs cannot couple vref onto ref (1.3 pF otherwise)} 260 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -950 0 0 {name=MR4 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -980 0 1 {name=l13 lab=ref_c}
C {devices/lab_pin.sym} 180 -950 0 0 {name=l14 lab=mid2}
C {devices/lab_pin.sym} 220 -920 0 1 {name=l15 lab=mid2}
C {devices/lab_pin.sym} 220 -950 0 1 {name=l16 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -950 0 0 {name=MSC L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -980 0 1 {name=l17 lab=ref}
C {devices/lab_pin.sym} 580 -950 0 0 {name=l18 lab=byp_b}
C {devices/lab_pin.sym} 620 -920 0 1 {name=l19 lab=ref_c}
C {devices/lab_pin.sym} 620 -950 0 1 {name=l20 lab=vref}
T {closes with the bypass} 660 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1100 0 0 {name=MSW L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -1130 0 1 {name=l21 lab=vref}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l22 lab=byp_b}
C {devices/lab_pin.sym} 420 -1070 0 1 {name=l23 lab=ref}
C {devices/lab_pin.sym} 420 -1100 0 1 {name=l24 lab=vref}
T {bypass: body on vref, so Vsg = vref; 2 to 4 kohm,
C_nr charges through it in about 0.5 us} 460 -1160 0 0 0.2 0.2 {}
T {C_nr: MC1 to MC11, rows of ten 10 um fingers, 11,000 um2 of gate at 7.4 fF/um2 (81 pF), under twelve
MIM units (19 to 22 pF), at least 101 pF, corner below 0.04 Hz. MC12 to MC14 (16 pF) hold ref_c, so that
the window pairs (1.3 pF from vref) move it by under 8% of the pin.} 800 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1100 0 0 {name=MC1 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -1130 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 820 -1070 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 -1100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -1100 0 0 {name=MC2 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -1130 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 940 -1100 0 0 {name=l30 lab=ref}
C {devices/lab_pin.sym} 980 -1070 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 980 -1100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -1100 0 0 {name=MC3 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -1130 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1100 -1100 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 1140 -1070 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1140 -1100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -1100 0 0 {name=MC4 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 -1130 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1260 -1100 0 0 {name=l38 lab=ref}
C {devices/lab_pin.sym} 1300 -1070 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1300 -1100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -1100 0 0 {name=MC5 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 -1130 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1420 -1100 0 0 {name=l42 lab=ref}
C {devices/lab_pin.sym} 1460 -1070 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1460 -1100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1100 0 0 {name=MC6 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l46 lab=ref}
C {devices/lab_pin.sym} 1620 -1070 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 -1100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1100 0 0 {name=MC7 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 -1130 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1740 -1100 0 0 {name=l50 lab=ref}
C {devices/lab_pin.sym} 1780 -1070 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1780 -1100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -1100 0 0 {name=MC8 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 -1130 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1900 -1100 0 0 {name=l54 lab=ref}
C {devices/lab_pin.sym} 1940 -1070 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1940 -1100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -1100 0 0 {name=MC9 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -1130 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2060 -1100 0 0 {name=l58 lab=ref}
C {devices/lab_pin.sym} 2100 -1070 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2100 -1100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -1100 0 0 {name=MC10 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 -1130 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2220 -1100 0 0 {name=l62 lab=ref}
C {devices/lab_pin.sym} 2260 -1070 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2260 -1100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1100 0 0 {name=MC11 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -1130 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2380 -1100 0 0 {name=l66 lab=ref}
C {devices/lab_pin.sym} 2420 -1070 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2420 -1100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -1100 0 0 {name=MC12 L=10 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 -1130 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2540 -1100 0 0 {name=l70 lab=ref_c}
C {devices/lab_pin.sym} 2580 -1070 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2580 -1100 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -1100 0 0 {name=MC13 L=10 W=70 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2740 -1130 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2700 -1100 0 0 {name=l74 lab=ref_c}
C {devices/lab_pin.sym} 2740 -1070 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2740 -1100 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -1100 0 0 {name=MC14 L=10 W=70 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2900 -1130 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2860 -1100 0 0 {name=l78 lab=ref_c}
C {devices/lab_pin.sym} 2900 -1070 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2900 -1100 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -900 0 0 {name=CM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -930 0 1 {name=l81 lab=ref}
C {devices/lab_pin.sym} 800 -870 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -900 0 0 {name=CM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l83 lab=ref}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -900 0 0 {name=CM3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -930 0 1 {name=l85 lab=ref}
C {devices/lab_pin.sym} 1040 -870 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -900 0 0 {name=CM4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -930 0 1 {name=l87 lab=ref}
C {devices/lab_pin.sym} 1160 -870 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -900 0 0 {name=CM5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -930 0 1 {name=l89 lab=ref}
C {devices/lab_pin.sym} 1280 -870 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -900 0 0 {name=CM6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -930 0 1 {name=l91 lab=ref}
C {devices/lab_pin.sym} 1400 -870 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -900 0 0 {name=CM7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l93 lab=ref}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -900 0 0 {name=CM8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -930 0 1 {name=l95 lab=ref}
C {devices/lab_pin.sym} 1640 -870 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -900 0 0 {name=CM9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -930 0 1 {name=l97 lab=ref}
C {devices/lab_pin.sym} 1760 -870 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -900 0 0 {name=CM10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -930 0 1 {name=l99 lab=ref}
C {devices/lab_pin.sym} 1880 -870 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -900 0 0 {name=CM11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -930 0 1 {name=l101 lab=ref}
C {devices/lab_pin.sym} 2000 -870 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -900 0 0 {name=CM12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -930 0 1 {name=l103 lab=ref}
C {devices/lab_pin.sym} 2120 -870 0 1 {name=l104 lab=vss}
T {Window comparator} -40 -680 0 0 0.4 0.4 {}
T {Each side is a pair whose ref-side device is 8.7% wider (3 mV at 27 C, PTAT),
with 3.1% more switched in while the bypass is open (4 mV): a closed bypass must fall
inside 3 mV, an open one trips past 4 mV. The pin side of the window is its mirror image.} -40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MUD L=20 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l106 lab=du}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l107 lab=du}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l108 lab=vdd}
T {large mirror, 0.47 mV of offset
with the pair (30 seeds)} 60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MUO L=20 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l110 lab=du}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l111 lab=xu}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MUA L=10 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l113 lab=xu}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l114 lab=vref}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l115 lab=su}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l116 lab=vss}
T {pair in weak inversion} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MUB L=10 W=21.74 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l117 lab=du}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l118 lab=ref_c}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l119 lab=su}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=MUH L=6.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -280 0 1 {name=l121 lab=hu}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l122 lab=ref_c}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l123 lab=su}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l124 lab=vss}
T {hysteresis} -240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MUS L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l125 lab=du}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l126 lab=byp_b}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l127 lab=hu}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -50 0 0 {name=MUT L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 170 -80 0 1 {name=l129 lab=su}
C {devices/lab_pin.sym} 130 -50 0 0 {name=l130 lab=nb}
C {devices/lab_pin.sym} 170 -20 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l132 lab=vss}
T {tail, 0.5 uA} 210 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=MUC L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l134 lab=xu}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l135 lab=yu}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l136 lab=vdd}
T {second stage} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MUK L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l137 lab=yu}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l138 lab=nb}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MLD L=20 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l142 lab=dl}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l143 lab=dl}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -450 0 0 {name=MLO L=20 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l146 lab=dl}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l147 lab=xl}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=MLA L=10 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l149 lab=xl}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l150 lab=ref_c}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l151 lab=sl}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MLB L=10 W=21.74 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l153 lab=dl}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l154 lab=vref}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l155 lab=sl}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MLH L=6.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l157 lab=hl}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l158 lab=vref}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l159 lab=sl}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MLS L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l161 lab=dl}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l162 lab=byp_b}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l163 lab=hl}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -50 0 0 {name=MLT L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1170 -80 0 1 {name=l165 lab=sl}
C {devices/lab_pin.sym} 1130 -50 0 0 {name=l166 lab=nb}
C {devices/lab_pin.sym} 1170 -20 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1170 -50 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=MLC L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l170 lab=xl}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l171 lab=yl}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MLK L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l173 lab=yl}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l174 lab=nb}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l176 lab=vss}
T {Regulation comparator} 1900 -680 0 0 0.4 0.4 {}
T {A 1:2 mirror sets the flag: yr falls once fb is within about 30 mV
of ref. The fb gate adds 60 fF to the 0.6 pF of the pair.} 1900 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -450 0 0 {name=MRD L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -480 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1880 -450 0 0 {name=l178 lab=dr}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l179 lab=dr}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -450 0 0 {name=MRO L=2 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -480 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2180 -450 0 0 {name=l182 lab=dr}
C {devices/lab_pin.sym} 2220 -420 0 1 {name=l183 lab=xr}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=MRA L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l185 lab=dr}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l186 lab=fb}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l187 lab=sr}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=MRB L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l189 lab=xr}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l190 lab=ref}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l191 lab=sr}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -50 0 0 {name=MRT L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2070 -80 0 1 {name=l193 lab=sr}
C {devices/lab_pin.sym} 2030 -50 0 0 {name=l194 lab=nb}
C {devices/lab_pin.sym} 2070 -20 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2070 -50 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -450 0 0 {name=MRC L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -480 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2480 -450 0 0 {name=l198 lab=xr}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l199 lab=yr}
C {devices/lab_pin.sym} 2520 -450 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -250 0 0 {name=MRK L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l201 lab=yr}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=l202 lab=nb}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l204 lab=vss}
T {Local bias} 2900 -680 0 0 0.4 0.4 {}
T {A local diode keeps the comparator gates off nbias,
where they raised the bias noise at the output by 3 uV2 at fs_hot.} 2900 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -450 0 0 {name=MBP L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 -480 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2880 -450 0 0 {name=l206 lab=pbias}
C {devices/lab_pin.sym} 2920 -420 0 1 {name=l207 lab=nb}
C {devices/lab_pin.sym} 2920 -450 0 1 {name=l208 lab=vdd}
T {unit PMOS, 1 uA} 2960 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -250 0 0 {name=MBN L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l209 lab=nb}
C {devices/lab_pin.sym} 2880 -250 0 0 {name=l210 lab=nb}
C {devices/lab_pin.sym} 2920 -220 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l212 lab=vss}
T {Bypass drive} 3300 -680 0 0 0.4 0.4 {}
T {byp_b low closes the bypass: while disabled, outside the window,
or before fb reaches ref. Unbiased comparators only delay it.} 3300 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -250 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 -280 0 1 {name=l213 lab=byp_b}
C {devices/lab_pin.sym} 3280 -250 0 0 {name=l214 lab=yu}
C {devices/lab_pin.sym} 3320 -220 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3320 -250 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -250 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3470 -280 0 1 {name=l217 lab=byp_b}
C {devices/lab_pin.sym} 3430 -250 0 0 {name=l218 lab=yl}
C {devices/lab_pin.sym} 3470 -220 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 3470 -250 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -250 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -280 0 1 {name=l221 lab=byp_b}
C {devices/lab_pin.sym} 3580 -250 0 0 {name=l222 lab=yr}
C {devices/lab_pin.sym} 3620 -220 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 3620 -250 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3750 -250 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3770 -280 0 1 {name=l225 lab=byp_b}
C {devices/lab_pin.sym} 3730 -250 0 0 {name=l226 lab=en_b}
C {devices/lab_pin.sym} 3770 -220 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 3770 -250 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -450 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 -480 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 3280 -450 0 0 {name=l230 lab=yu}
C {devices/lab_pin.sym} 3320 -420 0 1 {name=l231 lab=p1}
C {devices/lab_pin.sym} 3320 -450 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -450 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3470 -480 0 1 {name=l233 lab=p1}
C {devices/lab_pin.sym} 3430 -450 0 0 {name=l234 lab=yl}
C {devices/lab_pin.sym} 3470 -420 0 1 {name=l235 lab=p2}
C {devices/lab_pin.sym} 3470 -450 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -450 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -480 0 1 {name=l237 lab=p2}
C {devices/lab_pin.sym} 3580 -450 0 0 {name=l238 lab=yr}
C {devices/lab_pin.sym} 3620 -420 0 1 {name=l239 lab=p3}
C {devices/lab_pin.sym} 3620 -450 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -450 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3770 -480 0 1 {name=l241 lab=p3}
C {devices/lab_pin.sym} 3730 -450 0 0 {name=l242 lab=en_b}
C {devices/lab_pin.sym} 3770 -420 0 1 {name=l243 lab=byp_b}
C {devices/lab_pin.sym} 3770 -450 0 1 {name=l244 lab=vdd}
