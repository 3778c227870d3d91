v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=outp}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=outn}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=div}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp W=6.5 L=6.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
T {several times the gate node, so little loss} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rp W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l3 sig_type=std_logic lab=swing_p}
C {devices/lab_pin.sym} 0 230 0 1 {name=l4 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=vss}
T {self-bias, long enough to hold the bias at 400 MHz} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mp1 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l7 sig_type=std_logic lab=swing_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 400 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {gain at ss_cold within the input load budget} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Mp2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l10 sig_type=std_logic lab=swing_p}
C {devices/lab_pin.sym} 20 630 0 1 {name=l11 sig_type=std_logic lab=foot_swing_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 600 0 1 {name=l13 sig_type=std_logic lab=vss}
T {lvt for overdrive at ss_cold, 1.62 V} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=Mp3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 430 0 1 {name=l15 sig_type=std_logic lab=edge_p}
C {devices/lab_pin.sym} 480 400 0 0 {name=l16 sig_type=std_logic lab=swing_p}
C {devices/lab_pin.sym} 520 400 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {half the input inverter, same trip point} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=Mp4 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l18 sig_type=std_logic lab=edge_p}
C {devices/lab_pin.sym} 520 630 0 1 {name=l19 sig_type=std_logic lab=foot_edge_p}
C {devices/lab_pin.sym} 480 600 0 0 {name=l20 sig_type=std_logic lab=swing_p}
C {devices/lab_pin.sym} 520 600 0 1 {name=l21 sig_type=std_logic lab=vss}
T {lvt to track the input inverter trip} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=Mp5 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 pd=3.78 as=0.464 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l23 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 980 400 0 0 {name=l24 sig_type=std_logic lab=edge_p}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {drives the first clock load} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=Mp6 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l26 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l28 sig_type=std_logic lab=edge_p}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l29 sig_type=std_logic lab=vss}
T {drives the first clock load} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cn W=6.5 L=6.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l30 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l31 sig_type=std_logic lab=outn}
T {several times the gate node, so little loss} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=Rn W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l32 sig_type=std_logic lab=swing_n}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l33 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {self-bias, long enough to hold the bias at 400 MHz} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=Mn1 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l36 sig_type=std_logic lab=swing_n}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l37 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {gain at ss_cold within the input load budget} 1660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=Mn2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l39 sig_type=std_logic lab=swing_n}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l40 sig_type=std_logic lab=foot_swing_n}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l41 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {lvt for overdrive at ss_cold, 1.62 V} 1660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=Mn3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l44 sig_type=std_logic lab=edge_n}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l45 sig_type=std_logic lab=swing_n}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {half the input inverter, same trip point} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=Mn4 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l47 sig_type=std_logic lab=edge_n}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l48 sig_type=std_logic lab=foot_edge_n}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l49 sig_type=std_logic lab=swing_n}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l50 sig_type=std_logic lab=vss}
T {lvt to track the input inverter trip} 2160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=Mn5 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 pd=3.78 as=0.464 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l52 sig_type=std_logic lab=clock_dummy}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l53 sig_type=std_logic lab=edge_n}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {copy of the real driver, output unloaded} 2660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=Mn6 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l55 sig_type=std_logic lab=clock_dummy}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l57 sig_type=std_logic lab=edge_n}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l58 sig_type=std_logic lab=vss}
T {copy of the real driver, output unloaded} 2660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l60 sig_type=std_logic lab=s1_up}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l61 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {series pull-up for the top input} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l63 sig_type=std_logic lab=s1_up}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l64 sig_type=std_logic lab=s1_latch}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l65 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {series pull-up for the top input} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M13 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l67 sig_type=std_logic lab=s1_latch}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l69 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l70 sig_type=std_logic lab=vss}
T {weak, the output also loads it} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l72 sig_type=std_logic lab=s1_eval}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l73 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {precharges within half a clock} 560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l75 sig_type=std_logic lab=s1_eval}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l76 sig_type=std_logic lab=s1_foot}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l77 sig_type=std_logic lab=s1_latch}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l78 sig_type=std_logic lab=vss}
T {evaluates within half a clock} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l79 sig_type=std_logic lab=s1_foot}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l81 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l82 sig_type=std_logic lab=vss}
T {evaluates within half a clock} 560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M17 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l84 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l85 sig_type=std_logic lab=s1_eval}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {drives the next stage clock} 1060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l87 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l88 sig_type=std_logic lab=s1_hold}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l89 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l90 sig_type=std_logic lab=vss}
T {stacked, matches the pull-up} 1060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l91 sig_type=std_logic lab=s1_hold}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l93 sig_type=std_logic lab=s1_eval}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l94 sig_type=std_logic lab=vss}
T {stacked, matches the pull-up} 1060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l96 sig_type=std_logic lab=s2_up}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l97 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {minimum pfet, twice the nfet} 1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l99 sig_type=std_logic lab=s2_up}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l100 sig_type=std_logic lab=s2_latch}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l101 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {minimum pfet, twice the nfet} 1560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l103 sig_type=std_logic lab=s2_latch}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l105 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l106 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 1560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l108 sig_type=std_logic lab=s2_eval}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l109 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {minimum pfet, twice the nfet} 2060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l111 sig_type=std_logic lab=s2_eval}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l112 sig_type=std_logic lab=s2_foot}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l113 sig_type=std_logic lab=s2_latch}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l114 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 2060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l115 sig_type=std_logic lab=s2_foot}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l117 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l118 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 2060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l120 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l121 sig_type=std_logic lab=s2_eval}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {minimum pfet, twice the nfet} 2560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l123 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l124 sig_type=std_logic lab=s2_hold}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l125 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l126 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 2560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1400 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l127 sig_type=std_logic lab=s2_hold}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l129 sig_type=std_logic lab=s2_eval}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l130 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 2560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l132 sig_type=std_logic lab=s3_up}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l133 sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {minimum pfet, twice the nfet} 3060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l135 sig_type=std_logic lab=s3_up}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l136 sig_type=std_logic lab=s3_latch}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l137 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {minimum pfet, twice the nfet} 3060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1400 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1370 0 1 {name=l139 sig_type=std_logic lab=s3_latch}
C {devices/lab_pin.sym} 3020 1430 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l141 sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 3020 1400 0 1 {name=l142 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 3060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1000 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 970 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 1030 0 1 {name=l144 sig_type=std_logic lab=s3_eval}
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l145 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 3520 1000 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {minimum pfet, twice the nfet} 3560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l147 sig_type=std_logic lab=s3_eval}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l148 sig_type=std_logic lab=s3_foot}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l149 sig_type=std_logic lab=s3_latch}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l150 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 3560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1400 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1370 0 1 {name=l151 sig_type=std_logic lab=s3_foot}
C {devices/lab_pin.sym} 3520 1430 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 1400 0 0 {name=l153 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 3520 1400 0 1 {name=l154 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 3560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1000 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l156 sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l157 sig_type=std_logic lab=s3_eval}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {minimum pfet, twice the nfet} 4060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l159 sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l160 sig_type=std_logic lab=s3_hold}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l161 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l162 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 4060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1400 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1370 0 1 {name=l163 sig_type=std_logic lab=s3_hold}
C {devices/lab_pin.sym} 4020 1430 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 1400 0 0 {name=l165 sig_type=std_logic lab=s3_eval}
C {devices/lab_pin.sym} 4020 1400 0 1 {name=l166 sig_type=std_logic lab=vss}
T {half rate or less, minimum size} 4060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mo1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l168 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l169 sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {enough for 10 fF at the top rate} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=Mo2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l171 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l173 sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l174 sig_type=std_logic lab=vss}
T {enough for 10 fF at the top rate} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=Mp7 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l201 sig_type=std_logic lab=foot_swing_p}
C {devices/lab_pin.sym} 20 830 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l203 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 800 0 1 {name=l204 sig_type=std_logic lab=vss}
T {en footer, twice the nfet above so the self-bias moves little} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=Mp8 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l205 sig_type=std_logic lab=foot_edge_p}
C {devices/lab_pin.sym} 520 830 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 800 0 0 {name=l207 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 800 0 1 {name=l208 sig_type=std_logic lab=vss}
T {half the first footer, so the trip points still match} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=Mp9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 230 0 1 {name=l210 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 480 200 0 0 {name=l211 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 200 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {minimum park switch, holds the gate at vdd when off} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=Mp10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l214 sig_type=std_logic lab=edge_p}
C {devices/lab_pin.sym} 980 200 0 0 {name=l215 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {minimum park switch, stops the clock low when off} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=Mn7 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l217 sig_type=std_logic lab=foot_swing_n}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l219 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l220 sig_type=std_logic lab=vss}
T {en footer, twice the nfet above so the self-bias moves little} 1660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=Mn8 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l221 sig_type=std_logic lab=foot_edge_n}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l223 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l224 sig_type=std_logic lab=vss}
T {half the first footer, so the trip points still match} 2160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=Mn9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l226 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l227 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {minimum park switch, holds the gate at vdd when off} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=Mn10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l230 sig_type=std_logic lab=edge_n}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l231 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {minimum park switch, stops the clock low when off} 2660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=Me1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l234 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l235 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {logic inverter pull-up} 660 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=Me2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l237 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l239 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l240 sig_type=std_logic lab=vss}
T {minimum pull-down} 660 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l242 sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l243 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {minimum park switch, holds eighth high and div low} 1260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l245 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l247 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l248 sig_type=std_logic lab=vss}
T {minimum park switch, half floats while the clock is low} 1260 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l249 sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l251 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l252 sig_type=std_logic lab=vss}
T {minimum park switch, quarter floats while half is low} 1860 1990 0 0 0.2 0.2 {}
