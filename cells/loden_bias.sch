v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
loden_bias.sch  beta-multiplier reference with start-up
------------------------------------------------------------} -560 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -520 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -520 -500 0 0 {name=p3 lab=en_b}
C {devices/opin.sym} -520 -470 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} -520 -440 0 0 {name=p5 lab=nbias}
T {Core} -40 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l4 lab=vdd}
T {diode, unit PMOS} 520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -300 0 0 {name=M4 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l8 lab=vdd}
T {mirror, unit PMOS} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2a L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=rb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {K = 4 unit NMOS on R_B} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=M2b L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 180 30 0 1 {name=l14 lab=rb}
C {devices/lab_pin.sym} 140 0 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 180 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2c L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 340 30 0 1 {name=l18 lab=rb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 340 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M2d L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 500 30 0 1 {name=l22 lab=rb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l23 lab=nbias}
C {devices/lab_pin.sym} 500 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 740 30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l27 lab=nbias}
C {devices/lab_pin.sym} 740 0 0 1 {name=l28 lab=vss}
T {diode, unit NMOS} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 200 0 0 {name=RB L=86 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 170 0 1 {name=l29 lab=rb}
C {devices/lab_pin.sym} 240 230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l31 lab=vss}
T {R_B about 86 kohm, 1.0 uA at tt} 280 140 0 0 0.2 0.2 {}
T {Start-up} 920 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -640 0 0 {name=MPU1 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -670 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 980 -610 0 1 {name=l35 lab=pull1}
C {devices/lab_pin.sym} 940 -640 0 0 {name=l36 lab=en_b}
C {devices/lab_pin.sym} 980 -640 0 1 {name=l37 lab=vdd}
T {pull-up stack, 0.15 to 0.4 uA,
under half the reference current} 1000 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -540 0 0 {name=MPU2 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -570 0 1 {name=l38 lab=pull1}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l39 lab=pull2}
C {devices/lab_pin.sym} 940 -540 0 0 {name=l40 lab=en_b}
C {devices/lab_pin.sym} 980 -540 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -440 0 0 {name=MPU3 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l42 lab=pull2}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l43 lab=pull3}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l44 lab=en_b}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -340 0 0 {name=MPU4 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l46 lab=pull3}
C {devices/lab_pin.sym} 980 -310 0 1 {name=l47 lab=pull4}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l48 lab=en_b}
C {devices/lab_pin.sym} 980 -340 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -240 0 0 {name=MPU5 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l50 lab=pull4}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l51 lab=pull5}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l52 lab=en_b}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -140 0 0 {name=MPU6 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l54 lab=pull5}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l55 lab=kick}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l56 lab=en_b}
C {devices/lab_pin.sym} 980 -140 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MS L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l58 lab=kick}
C {devices/lab_pin.sym} 980 30 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l60 lab=nbias}
C {devices/lab_pin.sym} 980 0 0 1 {name=l61 lab=vss}
T {sense, unit NMOS as M1} 1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MKO L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l62 lab=kick}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l64 lab=en_b}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l65 lab=vss}
T {kick low while disabled} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MI L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l66 lab=pbias}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l68 lab=kick}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l69 lab=vss}
T {injector, long to keep the
first surge near 4 uA a unit} 1480 -60 0 0 0.2 0.2 {}
T {MS matches M1, so kick falls once the reference carries more
than the pull-up current. MS then sits in triode and holds
MI off with kick below 60 mV.} 920 360 0 0 0.25 0.25 {}
T {Enable} 1700 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -300 0 0 {name=MEP L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1740 -330 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=l73 lab=en}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=l74 lab=en_b}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=l75 lab=vdd}
T {inverter, L 0.5 for low leakage} 1760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=MEN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l76 lab=en}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l78 lab=en_b}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -300 0 0 {name=MPO L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 -330 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=l81 lab=pbias}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l83 lab=vdd}
T {holds pbias at vdd} 2000 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MNO L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l84 lab=nbias}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l86 lab=en_b}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l87 lab=vss}
T {holds nbias at vss} 2000 -60 0 0 0.2 0.2 {}
