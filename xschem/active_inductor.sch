v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback-resistor active inductor referred to vdd} -260 -420 0 0 0.4 0.4 {}
T {Terminal t on the drain of M2, so the drop from vdd is about one Vov of M4} -260 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -240 -240 0 0 {name=p3 lab=t}
C {devices/ipin.sym} -240 -210 0 0 {name=p4 lab=vn}
C {devices/ipin.sym} -240 -180 0 0 {name=p5 lab=vres}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gm2 of the gyrator; wide for moderate inversion and a low Vdsat} 60 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=t}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 L=0.15 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gm4, common gate from t into x; its Vov sets the drop} 60 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=t}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RF W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
T {Rf, about 3 kohm; with Cgs2 it adds the loss-cancelling term} 440 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l10 lab=g}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MR L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {active resistor on vres; weak, so it trims Rf by about 10%} 440 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l12 lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=vres}
C {devices/lab_pin.sym} 420 30 0 1 {name=l14 lab=g}
C {devices/lab_pin.sym} 420 0 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MA L=0.6 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica of M4 at 1/16 W/L and 1/4 current, gives vb = vdd - Vt - 2 Vov} 60 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=vb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 lab=vb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MX L=0.5 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {12 DAC units into x, the gm4 bias current} 440 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l20 lab=x}
C {devices/lab_pin.sym} 380 200 0 0 {name=l21 lab=vn}
C {devices/lab_pin.sym} 420 230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB L=0.5 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 DAC units, a quarter of the x current, for the replica} 440 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 1 {name=l24 lab=vb}
C {devices/lab_pin.sym} 380 400 0 0 {name=l25 lab=vn}
C {devices/lab_pin.sym} 420 430 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l27 lab=vss}
