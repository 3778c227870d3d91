v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=code0}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -600 -480 0 0 {name=p7 lab=code3}
C {devices/iopin.sym} -600 -460 0 0 {name=p8 lab=iref}
C {devices/opin.sym} -600 -440 0 0 {name=p9 lab=vn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1[7:0] L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {8 elementary 1/1 um pmos take iref; small gate area keeps the DAC inside 60 ns} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2[4:0] L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {5 elementary pmos give the base; 4 leaves bands 0 and 1 under 20% overlap} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MP3[4:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l9 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l10 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l11 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {always-on switch matches the code cells} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP4[2:0] L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l15 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 unit cell of 3 pmos, x = 3/5} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MP5[2:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l17 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l18 sig_type=std_logic lab=code0_n}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l19 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {one switch per elementary pmos} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l22 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 820 330 0 1 {name=l23 sig_type=std_logic lab=code0_n}
C {devices/lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 390 0 1 {name=l25 sig_type=std_logic lab=code0_n}
C {devices/lab_pin.sym} 780 420 0 0 {name=l26 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 820 450 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 420 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum pull-down} 860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP6[5:0] L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l30 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l31 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2 unit cells of 3 pmos} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MP7[5:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l33 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l34 sig_type=std_logic lab=code1_n}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l35 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {one switch per elementary pmos} 1260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=code1_n}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l41 sig_type=std_logic lab=code1_n}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l42 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum pull-down} 1260 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MP8[11:0] L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l46 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l47 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {4 unit cells of 3 pmos} 1660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MP9[11:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l49 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l50 sig_type=std_logic lab=code2_n}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l51 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {one switch per elementary pmos} 1660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l54 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l55 sig_type=std_logic lab=code2_n}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l57 sig_type=std_logic lab=code2_n}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l58 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum pull-down} 1660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MP10[23:0] L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l62 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l63 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {8 unit cells of 3 pmos} 2060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=MP11[23:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l65 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l66 sig_type=std_logic lab=code3_n}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l67 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {one switch per elementary pmos} 2060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l70 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l71 sig_type=std_logic lab=code3_n}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l73 sig_type=std_logic lab=code3_n}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l74 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum pull-down} 2060 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1[3:0] L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l77 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l78 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l80 sig_type=std_logic lab=vss}
T {four consumer units as the diode; it sets most of the DAC mismatch} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP12[3:0] L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l82 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 330 0 1 {name=l83 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {4 elementary pmos set the charge threshold at 80% of the base} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2[3:0] L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l85 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 380 300 0 0 {name=l86 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {four consumer units compare vn, matched to the diode} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=MN3 L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 450 0 0 {name=l90 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 420 480 0 1 {name=l91 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 450 0 1 {name=l92 sig_type=std_logic lab=vss}
T {lvt follower, 10 um wide to charge Cf through the bypass in time} 460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l93 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l94 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l96 sig_type=std_logic lab=vss}
T {holds vn at vss while disabled} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l97 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 380 600 0 0 {name=l98 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 420 630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {holds the follower off while disabled} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l102 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 630 0 1 {name=l103 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 600 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {parks pmos gates at vdd} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l106 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l107 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l109 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l112 sig_type=std_logic lab=vss}
T {minimum pull-down} 1260 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l114 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l115 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {minimum pull-up, the first inverter squares up the sense node} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l117 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l118 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l120 sig_type=std_logic lab=vss}
T {minimum pull-down} 1660 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l122 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l123 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {minimum pull-up, the second inverter takes the follower gate to vdd} 2060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l125 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l126 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l128 sig_type=std_logic lab=vss}
T {minimum pull-down} 2060 700 0 0 0.2 0.2 {}
