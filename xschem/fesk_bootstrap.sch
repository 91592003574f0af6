v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1001 lab=in}
C {opin.sym} -400 -260 0 0 {name=p1002 lab=out}
C {ipin.sym} -400 -220 0 0 {name=p1003 lab=phi1}
C {ipin.sym} -400 -180 0 0 {name=p1004 lab=phi1b}
C {iopin.sym} -400 -140 0 0 {name=p1005 lab=avdd}
C {iopin.sym} -400 -100 0 0 {name=p1006 lab=avss}
T {SWITCH AND BOOST} -40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MS1
W=32
L=0.15
nf=8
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
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -300 0 1 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=bot}
T {S1, Ron 46 ohm at ss_hot with eta 0.82. P-well on bot, which is in while tracking and avss in hold and power-down, so out below in forward-biases nothing} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MDM
W=32
L=0.15
nf=8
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
C {lab_pin.sym} 1220 -330 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 -300 0 1 {name=l6 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1220 -270 0 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 -300 0 0 {name=l8 sig_type=std_logic lab=out}
T {dummy, takes back most of the charge MS1 leaves on out. P-well on out, because its gate follows steps of out behind RDM. Without body effect 32 um gives the hold step that 64 um gave with the p-well on in} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=RDM
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l70 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1600 -270 0 0 {name=l71 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1580 -300 0 1 {name=l72 sig_type=std_logic lab=avss}
T {about 2 kohm, 150 ps with the dummy gate. Keeps steps of out off phi1b, and lets S1 close before the dummy lets go of its charge at track start. 8 kohm moved the hold step and cost 8 dB of SINAD} 1640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 -270 0 0 {name=l10 sig_type=std_logic lab=bot}
T {boost capacitor 520 fF. 16 um rather than 14 um, because the gate draws its charge from CB before MIN lifts bot at a track start, and with 400 fF top sagged 0.2 V below avdd at ss_cold. The gate drive rises from 0.77 to 0.82 of avdd at ss_hot} 440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CBOT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l11 sig_type=std_logic lab=bot}
C {lab_pin.sym} 800 -270 0 0 {name=l12 sig_type=std_logic lab=avss}
T {200 fF on bot, keeps bot within 25 mV of avss at track start, so MCK stays under 1.95 V} 840 -320 0 0 0.2 0.2 {}
T {TRACK PATH} -40 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN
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
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 1 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=bot}
T {puts vin on the boost bottom plate, well on bot so gate-bulk is the boost only} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MTG
W=10
L=0.35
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
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 380 0 0 1 {name=l18 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=top}
T {top plate onto the gate, low Vt for the rise at ss_cold, well on top} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MCK
W=0.6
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
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 780 0 0 1 {name=l22 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=bot}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=bot}
T {pulls ctl to bot at track start, narrow so ctl falls slowly and kicks top less} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCH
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
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1180 0 0 1 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=bot}
T {holds ctl at bot once the gate is up, so MTG sees only the boost. 2 um keeps ctl within 0.2 V of bot when top drops at hold entry} 1260 -20 0 0 0.2 0.2 {}
T {HOLD PATH} -40 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MBP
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
C {lab_pin.sym} 20 270 0 0 {name=l29 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 300 0 1 {name=l30 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 20 330 0 0 {name=l31 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 300 0 0 {name=l32 sig_type=std_logic lab=avss}
T {discharges the bottom plate in hold. 1 um, slow enough that MRC keeps top within 0.2 V of avdd while bot falls, and bot is within 20 mV of avss 3 ns into hold at ss_cold} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MCP
W=1
L=0.35
nf=1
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
C {lab_pin.sym} 420 270 0 0 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 300 0 1 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 330 0 0 {name=l35 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 420 300 0 0 {name=l36 sig_type=std_logic lab=avdd}
T {turns MTG off in hold, low Vt so it starts early in the gate fall. Only its gate sees the boost, so the well stays on avdd} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MRC
W=16
L=0.15
nf=2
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
C {lab_pin.sym} 820 270 0 0 {name=l37 sig_type=std_logic lab=top}
C {lab_pin.sym} 780 300 0 1 {name=l38 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 330 0 0 {name=l39 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 300 0 0 {name=l40 sig_type=std_logic lab=top}
T {recharges the boost capacitor in hold, well on top. Its avdd side forward-biases if top falls 0.2 V below avdd, which MCU and MBP prevent at hold entry. 16 um because the drawn gate wiring draws more charge from top at a track start, and 10 um let top sag 0.2 V there} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MDC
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
C {lab_pin.sym} 1220 270 0 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 300 0 1 {name=l42 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 330 0 0 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 300 0 0 {name=l44 sig_type=std_logic lab=mid}
T {gate discharge cascode, well on mid keeps drain-bulk under the boost} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MDS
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
C {lab_pin.sym} 1620 270 0 0 {name=l45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1580 300 0 1 {name=l46 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1620 330 0 0 {name=l47 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 300 0 0 {name=l48 sig_type=std_logic lab=avss}
T {gate discharge, sets the fall of the gate at sampling} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RDS
W=0.35
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l73 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2000 330 0 0 {name=l74 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1980 300 0 1 {name=l75 sig_type=std_logic lab=avss}
T {about 18 kohm, near 100 ps with the MDS gate. Holds the gate discharge on until MTG conducts at a track start, where the drawn phi1 and phi1b edges are twice as slow as the schematic's and the floating gate fell 80 mV below avss} 2040 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MCU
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
C {lab_pin.sym} 420 570 0 0 {name=l60 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 600 0 1 {name=l61 sig_type=std_logic lab=mcug}
C {lab_pin.sym} 420 630 0 0 {name=l62 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 420 600 0 0 {name=l63 sig_type=std_logic lab=avdd}
T {raises ctl as soon as phi1 falls, so MTG turns off before the gate discharge drains top through it. 2 um beats MCH while the gate is still high. Narrower lets top fall 0.29 V below avdd at hold entry} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RMCU
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l76 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 800 630 0 0 {name=l77 sig_type=std_logic lab=mcug}
C {lab_pin.sym} 780 600 0 1 {name=l78 sig_type=std_logic lab=avss}
T {about 16 kohm, near 100 ps with MCU's gate. At a track start MCU then lets go of ctl only once MCK has it, so MCU's own channel charge no longer lifts ctl above avdd. Longer would slow MTG's turn-off at hold entry} 840 620 0 0 0.2 0.2 {}
T {WELLS} -40 760 0 0 0.4 0.4 {}
T {Isolated p-wells over one deep n-well at avdd: MS1 MIN MCK MCH on bot, MDM on out, MDC on mid. The junction diodes are left out because the kit diode stalls the transient.} -40 820 0 0 0.2 0.2 {}
