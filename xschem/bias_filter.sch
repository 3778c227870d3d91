v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=hold}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=iref}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=vn}
C {devices/opin.sym} -600 -480 0 0 {name=p7 lab=vq}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=328 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1000 squares give about 330 kohm at tt, a corner near 35 kHz with Cf} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MC[15:0] L=10 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l5 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
T {16 lvt gates of 12/10 um give 13.6 pF at the lowest vq. lvt keeps them inverted there} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MN1 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l8 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l9 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l10 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
T {lvt bypass nfet, under 700 ohm at the code-0 vq of ss_cold} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=MN10 L=0.15 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l12 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l13 sig_type=std_logic lab=bypass_n}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l14 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {dummy on vq takes back most of the bypass channel charge} 1660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MP1 L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l16 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l17 sig_type=std_logic lab=bypass_n}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l18 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {lvt bypass pfet carries the high codes, where the nfet fades} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l22 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 20 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {16 um long copy of a DAC diode pfet charges the timer with under 1 uA} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 L=10 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 420 30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {1.3 pF timer capacitor, an inverted pfet gate that stays linear below vdd/2} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l28 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 820 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l31 sig_type=std_logic lab=vss}
T {empties the timer while en is low} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l34 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {long inverter limits crossover current on the slow ramp} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l36 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l37 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l39 sig_type=std_logic lab=vss}
T {matched long pull-down} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l41 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 20 330 0 1 {name=l42 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 20 300 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l44 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 380 300 0 0 {name=l45 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 420 330 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l47 sig_type=std_logic lab=vss}
T {minimum pull-down} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 330 0 1 {name=l50 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 820 300 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l52 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l53 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l55 sig_type=std_logic lab=vss}
T {minimum pull-down} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l57 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 630 0 1 {name=l58 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 20 600 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {nand pull-up} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l61 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 630 0 1 {name=l62 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 420 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {nand pull-up} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 820 630 0 1 {name=l66 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 820 600 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {nand pull-up} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN6 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l68 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} -20 900 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 930 0 1 {name=l70 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l71 sig_type=std_logic lab=vss}
T {three in series, each three times the minimum width} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l72 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l73 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 930 0 1 {name=l74 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 420 900 0 1 {name=l75 sig_type=std_logic lab=vss}
T {three in series, each three times the minimum width} 460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN8 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l76 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l77 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 820 930 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l79 sig_type=std_logic lab=vss}
T {three in series, each three times the minimum width} 860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l81 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l82 sig_type=std_logic lab=bypass_n}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l84 sig_type=std_logic lab=bypass_n}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l85 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l87 sig_type=std_logic lab=vss}
T {minimum pull-down} 1660 580 0 0 0.2 0.2 {}
