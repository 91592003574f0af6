v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1001 lab=ibias}
C {ipin.sym} -600 -360 0 0 {name=p1002 lab=pd}
C {opin.sym} -600 -320 0 0 {name=p1003 lab=vbp}
C {opin.sym} -600 -280 0 0 {name=p1004 lab=vbn}
C {opin.sym} -600 -240 0 0 {name=p1005 lab=vbnc}
C {opin.sym} -600 -200 0 0 {name=p1006 lab=vcmi}
C {iopin.sym} -600 -160 0 0 {name=p1007 lab=avdd}
C {iopin.sym} -600 -120 0 0 {name=p1008 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} -300 600 0 0 {name=MPDP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 630 0 0 {name=p1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -320 600 0 1 {name=p2 sig_type=std_logic lab=pd}
C {lab_pin.sym} -280 570 0 0 {name=p3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -280 600 0 0 {name=p4 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 800 0 0 {name=MPDN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 770 0 0 {name=p5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -320 800 0 1 {name=p6 sig_type=std_logic lab=pd}
C {lab_pin.sym} -280 830 0 0 {name=p7 sig_type=std_logic lab=avss}
C {lab_pin.sym} -280 800 0 0 {name=p8 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MEN
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -330 0 0 {name=p9 sig_type=std_logic lab=vbr}
C {lab_pin.sym} -320 -300 0 1 {name=p10 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -280 -270 0 0 {name=p11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 -300 0 0 {name=p12 sig_type=std_logic lab=avss}
T {input gate, open in power-down} -240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MCLR
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -570 0 0 {name=p13 sig_type=std_logic lab=vbr}
C {lab_pin.sym} -320 -600 0 1 {name=p14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -280 -630 0 0 {name=p15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -280 -600 0 0 {name=p16 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MCLP
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -570 0 0 {name=p17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -600 0 1 {name=p18 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 -630 0 0 {name=p19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 320 -600 0 0 {name=p20 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MCLN
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=p21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 600 0 1 {name=p22 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 630 0 0 {name=p23 sig_type=std_logic lab=avss}
C {lab_pin.sym} 320 600 0 0 {name=p24 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MCLC
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=p25 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 580 600 0 1 {name=p26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 630 0 0 {name=p27 sig_type=std_logic lab=avss}
C {lab_pin.sym} 620 600 0 0 {name=p28 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MREF
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 0 {name=p29 sig_type=std_logic lab=vbr}
C {lab_pin.sym} -20 -300 0 1 {name=p30 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 -330 0 0 {name=p31 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -300 0 0 {name=p32 sig_type=std_logic lab=avdd}
T {10 uA reference diode} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPN
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -270 0 0 {name=p33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -300 0 1 {name=p34 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 320 -330 0 0 {name=p35 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 320 -300 0 0 {name=p36 sig_type=std_logic lab=avdd}
T {40 uA into the vbn diode, sized for wake-up slew of the I2 gates} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MND
W=16
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 0 {name=p37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 300 0 1 {name=p38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 330 0 0 {name=p39 sig_type=std_logic lab=avss}
C {lab_pin.sym} 320 300 0 0 {name=p40 sig_type=std_logic lab=avss}
T {vbn diode, 16 units of 1/2 at 2.5 uA each} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNP
W=24
L=2
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=p41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 300 0 1 {name=p42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 330 0 0 {name=p43 sig_type=std_logic lab=avss}
C {lab_pin.sym} 620 300 0 0 {name=p44 sig_type=std_logic lab=avss}
T {60 uA into the vbp diode} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPD
W=24
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -270 0 0 {name=p45 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -300 0 1 {name=p46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -330 0 0 {name=p47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 -300 0 0 {name=p48 sig_type=std_logic lab=avdd}
T {vbp diode, 6 units, drives the I1 gates} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPC
W=13.2
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -270 0 0 {name=p49 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 880 -300 0 1 {name=p50 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 920 -330 0 0 {name=p51 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 920 -300 0 0 {name=p52 sig_type=std_logic lab=avdd}
T {33 uA, close to MPN's 40 uA so vbnc slews about as fast as vbn at wake-up} 960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNCD
W=4.74
L=2
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 0 {name=p53 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 880 300 0 1 {name=p54 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 920 330 0 0 {name=p55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 920 300 0 0 {name=p56 sig_type=std_logic lab=avss}
T {DAC unit diode, 11 DAC units at 3.1 uA each for a 0.75 mV step at tt, with the units' dumps in the follower outputs} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MRV
W=40
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -670 0 0 {name=p57 sig_type=std_logic lab=rv}
C {lab_pin.sym} 1180 -700 0 1 {name=p58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -730 0 0 {name=p59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 -700 0 0 {name=p60 sig_type=std_logic lab=avdd}
T {opens the divider in power-down, wide so its Ron stays near 60 ohm} 1260 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=RV
W=1
L=27.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -430 0 0 {name=p61 sig_type=std_logic lab=rv}
C {lab_pin.sym} 1200 -370 0 0 {name=p62 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1180 -400 0 1 {name=p63 sig_type=std_logic lab=avss}
T {with RV2 the track output level moves 0.8 V per volt of avdd, as the window does} 1240 -420 0 0 0.2 0.2 {}
T {27.5 um centres the held B window at 85 C and 1.7 V, where it is narrowest} 1540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -400 0 0 {name=RV2
W=0.35
L=27.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -430 0 0 {name=p64 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1500 -370 0 0 {name=p65 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1480 -400 0 1 {name=p66 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MREP
W=10
L=0.5
nf=2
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
C {lab_pin.sym} 1220 -170 0 0 {name=p67 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1180 -200 0 1 {name=p68 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 -230 0 0 {name=p69 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1220 -200 0 0 {name=p70 sig_type=std_logic lab=sr}
T {replica of M1, 1/20 of its width} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNV
W=9
L=2
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=p71 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1180 300 0 1 {name=p72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 330 0 0 {name=p73 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 300 0 0 {name=p74 sig_type=std_logic lab=avss}
T {replica current 22 uA, M1 density at code 32} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CV model=cap_mim_m3_1 W=19.4 L=19.4 MF=4 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=p75 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1500 30 0 0 {name=p76 sig_type=std_logic lab=avss}
T {vcmi decoupling 3 pF, sized against the wake-up budget} 1540 -20 0 0 0.2 0.2 {}
