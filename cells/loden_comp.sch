v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------} -200 -250 0 0 0.3 0.3 {}
T {loden_comp.sch  Miller capacitor with nulling resistor} -200 -225 0 0 0.3 0.3 {}
T {----------------------------------------------------------------} -200 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -140 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -180 -120 0 0 {name=p2 lab=pg}
T {Cc = 3 x 1.87 pF = 5.6 pF, crossover 0.4 to 1.9 MHz over the corners and crossings, c1 (bottom plate) on vout} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC1 model=cap_mim_m3_1 W=30.5 L=30.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CC2 model=cap_mim_m3_1 W=30.5 L=30.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 100 30 0 1 {name=l4 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CC3 model=cap_mim_m3_1 W=30.5 L=30.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 200 30 0 1 {name=l6 lab=vout}
T {Rz = 2 x 1.72 kohm in series, mid to pg: its zero below 10 MHz adds 3 degrees at the cold crossings} 0 90 0 0 0.2 0.2 {}
T {The poly sits over an nwell tied to vout, because the cell has no vss pin.} 0 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 40 200 0 0 {name=RZ1 L=6.28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 170 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 40 230 0 1 {name=l10 lab=rz}
C {devices/lab_pin.sym} 20 200 0 0 {name=l11 lab=vout}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 200 0 0 {name=RZ2 L=6.28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 170 0 1 {name=l12 lab=rz}
C {devices/lab_pin.sym} 160 230 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 140 200 0 0 {name=l14 lab=vout}
C {devices/capa.sym} 300 200 0 0 {name=Cwmid m=1 value=5f}
T {wire estimate, mid strap over the vout plate} 320 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 300 230 0 1 {name=l16 lab=vout}
