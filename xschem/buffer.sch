v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=24 nf=24 mult=1 ad=3.48 pd=30.96 as=3.77 ps=33.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 um fingers for the lowest Vth, sets the ss_cold current} 60 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.15 W=12 nf=3 mult=1 ad=2.32 pd=17.16 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt gm device, Vthn plus Vthp near vdd at ss_cold} 60 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=footer}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=18 nf=3 mult=1 ad=3.48 pd=25.16 as=3.48 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {footer for en, 1.5 times the nfet to keep its gm} 60 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=footer}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum park switch, holds the gate at vdd when off} -340 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {about 7 times the gate load, bottom plate on gate} -340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -400 30 0 0 {name=l18 sig_type=std_logic lab=gate}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {self-bias settles in 20 ns, high-pass near 100 MHz} 460 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 30 0 1 {name=l20 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -700 -310 0 0 {name=p4 lab=in}
C {devices/opin.sym} -700 -280 0 0 {name=p5 lab=out}
