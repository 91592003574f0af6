v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1001 lab=a_p}
C {iopin.sym} -400 -260 0 0 {name=p1002 lab=a_n}
C {iopin.sym} -400 -220 0 0 {name=p1003 lab=b_p}
C {iopin.sym} -400 -180 0 0 {name=p1004 lab=b_n}
C {ipin.sym} -400 -140 0 0 {name=p1005 lab=vcmi}
C {ipin.sym} -400 -100 0 0 {name=p1006 lab=phi2}
C {ipin.sym} -400 -60 0 0 {name=p1007 lab=phi3}
C {ipin.sym} -400 -20 0 0 {name=p1008 lab=phi3b}
C {iopin.sym} -400 20 0 0 {name=p1009 lab=avdd}
C {iopin.sym} -400 60 0 0 {name=p1010 lab=avss}
T {PLATE SWITCHES} -40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MS2P
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=b_p}
C {lab_pin.sym} -20 -300 0 1 {name=l2 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=avss}
T {S2, 140 ohm at vcmi 0.7 V and ss_hot, small enough for 60 fF on b} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MS2N
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 0 {name=l5 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 580 -300 0 1 {name=l6 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 620 -270 0 0 {name=l7 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 620 -300 0 0 {name=l8 sig_type=std_logic lab=avss}
T {matches MS2P} 660 -320 0 0 0.2 0.2 {}
T {HOLD SHORT} -40 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS3N
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -20 0 0 1 {name=l10 sig_type=std_logic lab=phi3}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=avss}
T {S3, transmission gate, about 1 kohm at 0.9 V in the worst corner} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MS3P
W=16
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 580 0 0 1 {name=l14 sig_type=std_logic lab=phi3b}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {p side of the transmission gate, carries the short at cold nmos corners} 660 -20 0 0 0.2 0.2 {}
