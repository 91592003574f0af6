v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1001 lab=x_p}
C {iopin.sym} -600 -360 0 0 {name=p1002 lab=x_n}
C {ipin.sym} -600 -320 0 0 {name=p1003 lab=t0}
C {ipin.sym} -600 -280 0 0 {name=p1004 lab=t1}
C {ipin.sym} -600 -240 0 0 {name=p1005 lab=t2}
C {ipin.sym} -600 -200 0 0 {name=p1006 lab=t3}
C {ipin.sym} -600 -160 0 0 {name=p1007 lab=t4}
C {ipin.sym} -600 -120 0 0 {name=p1008 lab=t5}
C {ipin.sym} -600 -40 0 0 {name=p1010 lab=vbnc}
C {iopin.sym} -600 -20 0 0 {name=p1013 lab=dump_p}
C {iopin.sym} -600 -10 0 0 {name=p1014 lab=dump_n}
C {iopin.sym} -600 0 0 0 {name=p1011 lab=avdd}
C {iopin.sym} -600 40 0 0 {name=p1012 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MIP0a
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
C {lab_pin.sym} 20 -870 0 0 {name=p1 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -20 -900 0 1 {name=p2 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 -930 0 0 {name=p3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -900 0 0 {name=p4 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -750 0 0 {name=MIN0a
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
C {lab_pin.sym} 20 -780 0 0 {name=p5 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -20 -750 0 1 {name=p6 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 -720 0 0 {name=p7 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 -750 0 0 {name=p8 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MIP0b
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
C {lab_pin.sym} 20 -570 0 0 {name=p9 sig_type=std_logic lab=on0}
C {lab_pin.sym} -20 -600 0 1 {name=p10 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 20 -630 0 0 {name=p11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -600 0 0 {name=p12 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MIN0b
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
C {lab_pin.sym} 20 -480 0 0 {name=p13 sig_type=std_logic lab=on0}
C {lab_pin.sym} -20 -450 0 1 {name=p14 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 20 -420 0 0 {name=p15 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 -450 0 0 {name=p16 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MSW0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=p17 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -20 -200 0 1 {name=p18 sig_type=std_logic lab=on0}
C {lab_pin.sym} 20 -170 0 0 {name=p19 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 -200 0 0 {name=p20 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -200 0 0 {name=MDU0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 -230 0 0 {name=p21 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 130 -200 0 1 {name=p22 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 170 -170 0 0 {name=p23 sig_type=std_logic lab=n0}
C {lab_pin.sym} 170 -200 0 0 {name=p24 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MU0
W=4.74
L=2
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
C {lab_pin.sym} 20 70 0 0 {name=p25 sig_type=std_logic lab=n0}
C {lab_pin.sym} -20 100 0 1 {name=p26 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 130 0 0 {name=p27 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 100 0 0 {name=p28 sig_type=std_logic lab=avss}
T {1 unit, 4.74/2 at a third of vbn's current density for a low Vdsat, the same device as the vbnc diode, under 5 um to miss the bad L = 2 model bin} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MIP1a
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
C {lab_pin.sym} 420 -870 0 0 {name=p29 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 380 -900 0 1 {name=p30 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 -930 0 0 {name=p31 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 420 -900 0 0 {name=p32 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -750 0 0 {name=MIN1a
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
C {lab_pin.sym} 420 -780 0 0 {name=p33 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 380 -750 0 1 {name=p34 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 -720 0 0 {name=p35 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 -750 0 0 {name=p36 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MIP1b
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
C {lab_pin.sym} 420 -570 0 0 {name=p37 sig_type=std_logic lab=on1}
C {lab_pin.sym} 380 -600 0 1 {name=p38 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 420 -630 0 0 {name=p39 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 420 -600 0 0 {name=p40 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MIN1b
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
C {lab_pin.sym} 420 -480 0 0 {name=p41 sig_type=std_logic lab=on1}
C {lab_pin.sym} 380 -450 0 1 {name=p42 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 420 -420 0 0 {name=p43 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 -450 0 0 {name=p44 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MSW1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=p45 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 380 -200 0 1 {name=p46 sig_type=std_logic lab=on1}
C {lab_pin.sym} 420 -170 0 0 {name=p47 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -200 0 0 {name=p48 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -200 0 0 {name=MDU1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 -230 0 0 {name=p49 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 530 -200 0 1 {name=p50 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 570 -170 0 0 {name=p51 sig_type=std_logic lab=n1}
C {lab_pin.sym} 570 -200 0 0 {name=p52 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MU1
W=4.74
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=p53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 100 0 1 {name=p54 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 130 0 0 {name=p55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 100 0 0 {name=p56 sig_type=std_logic lab=avss}
T {2 units} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=MIP2a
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
C {lab_pin.sym} 820 -870 0 0 {name=p57 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 780 -900 0 1 {name=p58 sig_type=std_logic lab=t2}
C {lab_pin.sym} 820 -930 0 0 {name=p59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 -900 0 0 {name=p60 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -750 0 0 {name=MIN2a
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
C {lab_pin.sym} 820 -780 0 0 {name=p61 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 780 -750 0 1 {name=p62 sig_type=std_logic lab=t2}
C {lab_pin.sym} 820 -720 0 0 {name=p63 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 -750 0 0 {name=p64 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MIP2b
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
C {lab_pin.sym} 820 -570 0 0 {name=p65 sig_type=std_logic lab=on2}
C {lab_pin.sym} 780 -600 0 1 {name=p66 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 820 -630 0 0 {name=p67 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 -600 0 0 {name=p68 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MIN2b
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
C {lab_pin.sym} 820 -480 0 0 {name=p69 sig_type=std_logic lab=on2}
C {lab_pin.sym} 780 -450 0 1 {name=p70 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 820 -420 0 0 {name=p71 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 -450 0 0 {name=p72 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MSW2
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
C {lab_pin.sym} 820 -230 0 0 {name=p73 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 780 -200 0 1 {name=p74 sig_type=std_logic lab=on2}
C {lab_pin.sym} 820 -170 0 0 {name=p75 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 -200 0 0 {name=p76 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 950 -200 0 0 {name=MDU2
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
C {lab_pin.sym} 970 -230 0 0 {name=p77 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 930 -200 0 1 {name=p78 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 970 -170 0 0 {name=p79 sig_type=std_logic lab=n2}
C {lab_pin.sym} 970 -200 0 0 {name=p80 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MU2
W=4.74
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=p81 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 100 0 1 {name=p82 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 820 130 0 0 {name=p83 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 100 0 0 {name=p84 sig_type=std_logic lab=avss}
T {4 units} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MIP3a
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
C {lab_pin.sym} 1220 -870 0 0 {name=p85 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1180 -900 0 1 {name=p86 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1220 -930 0 0 {name=p87 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 -900 0 0 {name=p88 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -750 0 0 {name=MIN3a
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
C {lab_pin.sym} 1220 -780 0 0 {name=p89 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1180 -750 0 1 {name=p90 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1220 -720 0 0 {name=p91 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 -750 0 0 {name=p92 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MIP3b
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
C {lab_pin.sym} 1220 -570 0 0 {name=p93 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1180 -600 0 1 {name=p94 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1220 -630 0 0 {name=p95 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 -600 0 0 {name=p96 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MIN3b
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
C {lab_pin.sym} 1220 -480 0 0 {name=p97 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1180 -450 0 1 {name=p98 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1220 -420 0 0 {name=p99 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 -450 0 0 {name=p100 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MSW3
W=4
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
C {lab_pin.sym} 1220 -230 0 0 {name=p101 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1180 -200 0 1 {name=p102 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1220 -170 0 0 {name=p103 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 -200 0 0 {name=p104 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -200 0 0 {name=MDU3
W=4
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
C {lab_pin.sym} 1370 -230 0 0 {name=p105 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 1330 -200 0 1 {name=p106 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1370 -170 0 0 {name=p107 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1370 -200 0 0 {name=p108 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MU3
W=4.74
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=p109 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1180 100 0 1 {name=p110 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 130 0 0 {name=p111 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 100 0 0 {name=p112 sig_type=std_logic lab=avss}
T {8 units} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=MIP4a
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
C {lab_pin.sym} 1620 -870 0 0 {name=p113 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1580 -900 0 1 {name=p114 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1620 -930 0 0 {name=p115 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 -900 0 0 {name=p116 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -750 0 0 {name=MIN4a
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
C {lab_pin.sym} 1620 -780 0 0 {name=p117 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1580 -750 0 1 {name=p118 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1620 -720 0 0 {name=p119 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 -750 0 0 {name=p120 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MIP4b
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
C {lab_pin.sym} 1620 -570 0 0 {name=p121 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1580 -600 0 1 {name=p122 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1620 -630 0 0 {name=p123 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 -600 0 0 {name=p124 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -450 0 0 {name=MIN4b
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
C {lab_pin.sym} 1620 -480 0 0 {name=p125 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1580 -450 0 1 {name=p126 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1620 -420 0 0 {name=p127 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 -450 0 0 {name=p128 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MSW4
W=8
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
C {lab_pin.sym} 1620 -230 0 0 {name=p129 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1580 -200 0 1 {name=p130 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1620 -170 0 0 {name=p131 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1620 -200 0 0 {name=p132 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -200 0 0 {name=MDU4
W=8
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
C {lab_pin.sym} 1770 -230 0 0 {name=p133 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 1730 -200 0 1 {name=p134 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1770 -170 0 0 {name=p135 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1770 -200 0 0 {name=p136 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MU4
W=4.74
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 0 {name=p137 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1580 100 0 1 {name=p138 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1620 130 0 0 {name=p139 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 100 0 0 {name=p140 sig_type=std_logic lab=avss}
T {16 units} 1660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MIP5a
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
C {lab_pin.sym} 2020 -870 0 0 {name=p141 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 1980 -900 0 1 {name=p142 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2020 -930 0 0 {name=p143 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2020 -900 0 0 {name=p144 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -750 0 0 {name=MIN5a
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
C {lab_pin.sym} 2020 -780 0 0 {name=p145 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 1980 -750 0 1 {name=p146 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2020 -720 0 0 {name=p147 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 -750 0 0 {name=p148 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MIP5b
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
C {lab_pin.sym} 2020 -570 0 0 {name=p149 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1980 -600 0 1 {name=p150 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 2020 -630 0 0 {name=p151 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2020 -600 0 0 {name=p152 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -450 0 0 {name=MIN5b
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
C {lab_pin.sym} 2020 -480 0 0 {name=p153 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1980 -450 0 1 {name=p154 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 2020 -420 0 0 {name=p155 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 -450 0 0 {name=p156 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MSW5
W=16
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
C {lab_pin.sym} 2020 -230 0 0 {name=p157 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1980 -200 0 1 {name=p158 sig_type=std_logic lab=on5}
C {lab_pin.sym} 2020 -170 0 0 {name=p159 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2020 -200 0 0 {name=p160 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -200 0 0 {name=MDU5
W=16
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
C {lab_pin.sym} 2170 -230 0 0 {name=p161 sig_type=std_logic lab=dump_p}
C {lab_pin.sym} 2130 -200 0 1 {name=p162 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 2170 -170 0 0 {name=p163 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2170 -200 0 0 {name=p164 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MU5
W=4.74
L=2
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 70 0 0 {name=p165 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1980 100 0 1 {name=p166 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2020 130 0 0 {name=p167 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 100 0 0 {name=p168 sig_type=std_logic lab=avss}
T {32 units} 2060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -200 0 0 {name=MSWF
W=16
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
C {lab_pin.sym} 2920 -230 0 0 {name=p177 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 2880 -200 0 1 {name=p178 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2920 -170 0 0 {name=p179 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2920 -200 0 0 {name=p180 sig_type=std_logic lab=avss}
T {always on, as wide as the bit 5 switch} 2960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=MUF
W=4.74
L=2
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 70 0 0 {name=p181 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2880 100 0 1 {name=p182 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2920 130 0 0 {name=p183 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2920 100 0 0 {name=p184 sig_type=std_logic lab=avss}
T {32 units balance code 32 at X_n} 2960 80 0 0 0.2 0.2 {}
T {switches at 2 units per um, under 10 mV at code 63} 2060 -290 0 0 0.2 0.2 {}
T {a unit that is off dumps into outn, the output of follower p, so M2 carries the same current at every code and X stays put} 60 -290 0 0 0.2 0.2 {}
T {no cascode, because X falls to 0.2 V at code 63 and two stacked devices do not fit under it} 2600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=MSWG
W=16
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
C {lab_pin.sym} 3320 -230 0 0 {name=p3001 sig_type=std_logic lab=dump_n}
C {lab_pin.sym} 3280 -200 0 1 {name=p3002 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3320 -170 0 0 {name=p3003 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3320 -200 0 0 {name=p3004 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 100 0 0 {name=MUG
W=4.74
L=2
nf=1
mult=31
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3320 70 0 0 {name=p3005 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3280 100 0 1 {name=p3006 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3320 130 0 0 {name=p3007 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3320 100 0 0 {name=p3008 sig_type=std_logic lab=avss}
T {31 units to outp, so that both followers' M2 carry I1 - I2 - 63 units at every code} 3340 80 0 0 0.2 0.2 {}
