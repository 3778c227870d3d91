v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1[7:0] L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode side of the beta multiplier, 8 copies of 4/0.5 um} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2[63:0] L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {64 copies set a ratio of 8 deep in weak inversion, so the current follows R1 about once} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -450 0 0 {name=R1 W=1 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l10 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets the reference current for the band plan of the extracted core} 460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {long nmos mirror, quiet and matched} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l16 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {matched to MN1} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3[1:0] L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l20 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 780 0 0 0 {name=l21 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 820 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {2 copies give twice the core current} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l24 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=vss}
T {pulls pg low while the loop is dead} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN5 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 330 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 sig_type=std_logic lab=vss}
T {turns the kick off once ng is up} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP3 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 820 330 0 1 {name=l34 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {weak pull-up loses to MN5} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l36 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l39 sig_type=std_logic lab=vss}
T {holds the kick off while disabled} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 630 0 1 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 600 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {parks pmos gates at vdd} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l44 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 380 600 0 0 {name=l45 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 420 630 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l47 sig_type=std_logic lab=vss}
T {parks nmos gates at vss} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 630 0 1 {name=l50 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 820 600 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 1 {name=l52 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 780 720 0 0 {name=l53 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 750 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 720 0 1 {name=l55 sig_type=std_logic lab=vss}
T {minimum pull-down} 860 700 0 0 0.2 0.2 {}
