v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1001 lab=a_p}
C {iopin.sym} -400 -260 0 0 {name=p1002 lab=b_p}
C {iopin.sym} -400 -220 0 0 {name=p1003 lab=a_n}
C {iopin.sym} -400 -180 0 0 {name=p1004 lab=b_n}
C {iopin.sym} -400 -140 0 0 {name=p1005 lab=avss}
T {UNIT ARRAY} -40 -560 0 0 0.4 0.4 {}
T {Eight 250 fF units in two rows, D P N N P D over D N P P N D, so both capacitors share one centroid. Metal3 bottom plate (c1) on a, top plate (c0) on b.} -40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CP0 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=a_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -300 0 0 {name=CP1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -330 0 0 {name=l3 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 160 -270 0 0 {name=l4 sig_type=std_logic lab=a_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=CP2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 320 -270 0 0 {name=l6 sig_type=std_logic lab=a_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=CP3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l7 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 480 -270 0 0 {name=l8 sig_type=std_logic lab=a_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -300 0 0 {name=CN0 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 0 {name=l9 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 640 -270 0 0 {name=l10 sig_type=std_logic lab=a_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CN1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l11 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 800 -270 0 0 {name=l12 sig_type=std_logic lab=a_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=CN2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l13 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 960 -270 0 0 {name=l14 sig_type=std_logic lab=a_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -300 0 0 {name=CN3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l15 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1120 -270 0 0 {name=l16 sig_type=std_logic lab=a_n}
T {W = L = 11.03 um, 250 fF each, four units a side make 1 pF} 0 -380 0 0 0.2 0.2 {}
T {DUMMIES} -40 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CD0 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l17 sig_type=std_logic lab=avss}
C {lab_pin.sym} 0 30 0 0 {name=l18 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CD1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 160 30 0 0 {name=l20 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CD2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l21 sig_type=std_logic lab=avss}
C {lab_pin.sym} 320 30 0 0 {name=l22 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CD3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l23 sig_type=std_logic lab=avss}
C {lab_pin.sym} 480 30 0 0 {name=l24 sig_type=std_logic lab=avss}
T {row ends, both plates on avss} 0 -80 0 0 0.2 0.2 {}
