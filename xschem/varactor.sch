v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIM-coupled accumulation varactor with its own bias} -260 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -230 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -240 -200 0 0 {name=p3 lab=t}
C {devices/ipin.sym} -240 -170 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -240 -140 0 0 {name=p5 lab=en}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CM W=47 L=47 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {4.4 pF, over five times the varactor Cmax} 30 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=t}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 lab=g}
C {sky130_fd_pr/cap_var_lvt.sym} 200 100 0 0 {name=CV0 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l3 lab=g}
C {devices/lab_pin.sym} 200 130 0 1 {name=l4 lab=vctrl}
C {devices/lab_pin.sym} 160 120 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 320 100 0 0 {name=CV1 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l6 lab=g}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 lab=vctrl}
C {devices/lab_pin.sym} 280 120 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 440 100 0 0 {name=CV2 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 1 {name=l9 lab=g}
C {devices/lab_pin.sym} 440 130 0 1 {name=l10 lab=vctrl}
C {devices/lab_pin.sym} 400 120 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 560 100 0 0 {name=CV3 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 70 0 1 {name=l12 lab=g}
C {devices/lab_pin.sym} 560 130 0 1 {name=l13 lab=vctrl}
C {devices/lab_pin.sym} 520 120 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 680 100 0 0 {name=CV4 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 70 0 1 {name=l15 lab=g}
C {devices/lab_pin.sym} 680 130 0 1 {name=l16 lab=vctrl}
C {devices/lab_pin.sym} 640 120 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 800 100 0 0 {name=CV5 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l18 lab=g}
C {devices/lab_pin.sym} 800 130 0 1 {name=l19 lab=vctrl}
C {devices/lab_pin.sym} 760 120 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 920 100 0 0 {name=CV6 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l21 lab=g}
C {devices/lab_pin.sym} 920 130 0 1 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} 880 120 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1040 100 0 0 {name=CV7 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l24 lab=g}
C {devices/lab_pin.sym} 1040 130 0 1 {name=l25 lab=vctrl}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1160 100 0 0 {name=CV8 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l27 lab=g}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l28 lab=vctrl}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1280 100 0 0 {name=CV9 W=20 L=0.5 VM=1 model=cap_var_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l30 lab=g}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l31 lab=vctrl}
C {devices/lab_pin.sym} 1240 120 0 0 {name=l32 lab=vss}
T {ten repeated 20 x 0.5 um cells, short gates for a low series R} 200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB W=0.35 L=0.6 model=res_high_po spiceprefix=X mult=1}
T {1.6 kohm to the gate; with the divider and diode behind it the gate settles in about 25 ns} 30 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 1 {name=l33 lab=g}
C {devices/lab_pin.sym} 0 330 0 1 {name=l34 lab=mid}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R1 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 300 330 0 1 {name=l37 lab=mid}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 450 0 0 {name=R2 W=0.35 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 420 0 1 {name=l39 lab=mid}
C {devices/lab_pin.sym} 300 480 0 1 {name=l40 lab=ref}
C {devices/lab_pin.sym} 280 450 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 600 0 0 {name=MD L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 1 {name=l42 lab=ref}
C {devices/lab_pin.sym} 260 600 0 0 {name=l43 lab=ref}
C {devices/lab_pin.sym} 300 630 0 1 {name=l44 lab=foot}
C {devices/lab_pin.sym} 300 600 0 1 {name=l45 lab=vss}
T {Diode-connected short lvt nfet near its zero-temperature-coefficient current. Its threshold moves with the nfet corner, as the cap_var_lvt C-V midpoint does, and the divider passes about 80% of that shift to the gate.} 340 560 0 0 0.2 0.2 {}
T {Divider and diode put mid near vdd/2 + 0.2 V at tt with 71 uA from vdd} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 750 0 0 {name=MS L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 720 0 1 {name=l46 lab=foot}
C {devices/lab_pin.sym} 260 750 0 0 {name=l47 lab=en}
C {devices/lab_pin.sym} 300 780 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 300 750 0 1 {name=l49 lab=vss}
T {Opens the divider when en is low. Its 8 mV drop moves the gate bias by about 2.4 mV at ss_cold (schematic operating point).} 340 720 0 0 0.2 0.2 {}
