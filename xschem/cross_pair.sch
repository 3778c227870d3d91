v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS cross-coupled pair with tail} -260 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -200 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -240 -170 0 0 {name=p2 lab=tp}
C {devices/iopin.sym} -240 -140 0 0 {name=p3 lab=tn}
C {devices/ipin.sym} -240 -110 0 0 {name=p4 lab=vn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MP L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt keeps the tail in saturation at ss_cold, code 15} 60 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MP; gm well above the tank loss at code 0} 360 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=tn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=tp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MT L=0.5 W=96 nf=24 mult=1 ad=13.92 as=15.08 pd=102.96 ps=111.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {24 DAC units, 2 mA at code 15} 210 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 170 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 130 200 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 170 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 170 200 0 1 {name=l12 lab=vss}
