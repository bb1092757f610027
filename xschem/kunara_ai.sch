v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q-enhanced active-inductor load} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=load}
C {ipin.sym} -300 30 0 0 {name=p2 lab=VBPL}
C {ipin.sym} -300 60 0 0 {name=p3 lab=VBS}
C {ipin.sym} -300 90 0 0 {name=p4 lab=VBQ}
C {ipin.sym} -300 120 0 0 {name=p5 lab=KLOAD}
C {ipin.sym} -300 150 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -300 180 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -300 210 0 0 {name=p8 lab=TRIM0}
C {ipin.sym} -300 240 0 0 {name=p9 lab=PD}
C {ipin.sym} -300 270 0 0 {name=p10 lab=PDB}
C {iopin.sym} -300 300 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 330 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MPLR
W=8.75
L=0.38
nf=5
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
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=VBPL}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=VBPL}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=VDD}
T {80 uA reference, 5 unit fingers of MPL} 160 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=MPL
W=133
L=0.38
nf=76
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
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 500 60 0 0 {name=l6 lab=gpl}
C {lab_pin.sym} 540 90 0 1 {name=l7 lab=load}
C {lab_pin.sym} 540 60 0 1 {name=l8 lab=VDD}
T {76 units, about 1.15 mA; L 0.38 rather than 0.5 lowers Vdsat by about 40 mV, so MPL stays saturated at fast, 85 C, 1.62 V, where S21 follows its room; shorter would cost the noise figure there} 580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=MPT2
W=7
L=0.38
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
C {lab_pin.sym} 960 30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 920 60 0 0 {name=l10 lab=gpl}
C {lab_pin.sym} 960 90 0 1 {name=l11 lab=leg2}
C {lab_pin.sym} 960 60 0 1 {name=l12 lab=VDD}
T {4 units (64 uA), on while TRIM2 low} 1000 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=MPT1
W=3.5
L=0.38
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
C {lab_pin.sym} 1380 30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1340 60 0 0 {name=l14 lab=gpl}
C {lab_pin.sym} 1380 90 0 1 {name=l15 lab=leg1}
C {lab_pin.sym} 1380 60 0 1 {name=l16 lab=VDD}
T {2 units (32 uA), on while TRIM1 low} 1420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 60 0 0 {name=MPT0
W=1.75
L=0.38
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
C {lab_pin.sym} 1800 30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1760 60 0 0 {name=l18 lab=gpl}
C {lab_pin.sym} 1800 90 0 1 {name=l19 lab=leg0}
C {lab_pin.sym} 1800 60 0 1 {name=l20 lab=VDD}
T {1 unit (16 uA), on while TRIM0 low} 1840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MST2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 290 0 1 {name=l21 lab=leg2}
C {lab_pin.sym} 80 320 0 0 {name=l22 lab=TRIM2}
C {lab_pin.sym} 120 350 0 1 {name=l23 lab=load}
C {lab_pin.sym} 120 320 0 1 {name=l24 lab=VDD}
T {drain switch, about 25 mV drop at 64 uA} 160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=MST1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 290 0 1 {name=l25 lab=leg1}
C {lab_pin.sym} 500 320 0 0 {name=l26 lab=TRIM1}
C {lab_pin.sym} 540 350 0 1 {name=l27 lab=load}
C {lab_pin.sym} 540 320 0 1 {name=l28 lab=VDD}
T {drain switch, about 25 mV drop at 32 uA} 580 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 320 0 0 {name=MST0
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
C {lab_pin.sym} 960 290 0 1 {name=l29 lab=leg0}
C {lab_pin.sym} 920 320 0 0 {name=l30 lab=TRIM0}
C {lab_pin.sym} 960 350 0 1 {name=l31 lab=load}
C {lab_pin.sym} 960 320 0 1 {name=l32 lab=VDD}
T {drain switch, about 25 mV drop at 16 uA} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 320 0 0 {name=RL
W=2.85
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 290 0 1 {name=l33 lab=load}
C {lab_pin.sym} 1360 350 0 1 {name=l34 lab=ind}
C {lab_pin.sym} 1340 320 0 0 {name=l35 lab=VSS}
T {about 430 ohm, lower for the drawn capacitance at load; drops 0.14 V, so MPL keeps its Vsd} 1420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 320 0 0 {name=M2
W=80
L=0.25
nf=16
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
C {lab_pin.sym} 1800 290 0 1 {name=l36 lab=s2}
C {lab_pin.sym} 1760 320 0 0 {name=l37 lab=y}
C {lab_pin.sym} 1800 350 0 1 {name=l38 lab=ind}
C {lab_pin.sym} 1800 320 0 1 {name=l39 lab=VDD}
T {I_R 0.3 mA near gm/Id 10, gm2 3 mS sets R_AI; L 0.25 puts y near 0.45 V at ss} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=M1
W=12
L=0.15
nf=3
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
C {lab_pin.sym} 120 550 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 80 580 0 0 {name=l41 lab=ind}
C {lab_pin.sym} 120 610 0 1 {name=l42 lab=y}
C {lab_pin.sym} 120 580 0 1 {name=l43 lab=y}
T {weak inversion keeps Vgs1 low, so M2 keeps its Vsd at 85 C; 4 um fingers keep the capacitance at ind small} 160 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 580 0 0 {name=M3
W=36
L=0.15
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
C {lab_pin.sym} 960 550 0 1 {name=l46 lab=y}
C {lab_pin.sym} 920 580 0 0 {name=l47 lab=g3}
C {lab_pin.sym} 960 610 0 1 {name=l48 lab=x}
C {lab_pin.sym} 960 580 0 1 {name=l49 lab=VSS}
T {M1's 0.15 mA, wide for a high gm/Id: gm3 sets the negative conductance} 1000 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 580 0 0 {name=MS
W=100
L=1
nf=25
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
C {lab_pin.sym} 1380 550 0 1 {name=l50 lab=x}
C {lab_pin.sym} 1340 580 0 0 {name=l51 lab=gms}
C {lab_pin.sym} 1380 610 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1380 580 0 1 {name=l53 lab=VSS}
T {25 fingers to MSR's 8, M1's 0.15 mA; no more, since any current through MS and M3 adds noise at y} 1420 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 580 0 0 {name=MSR
W=32
L=1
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
C {lab_pin.sym} 1800 550 0 1 {name=l54 lab=VBS}
C {lab_pin.sym} 1760 580 0 0 {name=l55 lab=VBS}
C {lab_pin.sym} 1800 610 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1800 580 0 1 {name=l57 lab=VSS}
T {50 uA reference, 8 fingers against the 25 of MS} 1840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MQ
W=3.5
L=0.5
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
C {lab_pin.sym} 120 810 0 1 {name=l58 lab=VBQ}
C {lab_pin.sym} 80 840 0 0 {name=l59 lab=VBQ}
C {lab_pin.sym} 120 870 0 1 {name=l60 lab=nqs}
C {lab_pin.sym} 120 840 0 1 {name=l61 lab=VSS}
T {about 120 uA diode (VBQ plus MPQ), holds x near 0.25 V, so M3 and MS share the room at ss -40 C} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 840 0 0 {name=RG
W=1.41
L=5.25
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 810 0 1 {name=l62 lab=VBQ}
C {lab_pin.sym} 520 870 0 1 {name=l63 lab=g3}
C {lab_pin.sym} 500 840 0 0 {name=l64 lab=VSS}
T {about 1.9 kohm, puts the gate corner near 600 MHz with CN and Cgs3} 580 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 840 0 0 {name=CN model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 810 0 1 {name=l65 lab=g3}
C {lab_pin.sym} 940 870 0 1 {name=l66 lab=y}
T {about 85 fF, stays well below CX so the conductance is negative} 1000 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 840 0 0 {name=CX model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 810 0 1 {name=l67 lab=x}
C {lab_pin.sym} 1360 870 0 1 {name=l68 lab=VSS}
T {0.72 pF, puts the x corner near gm3 at 600 MHz} 1420 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 840 0 0 {name=CQ1 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 810 0 1 {name=l300 lab=VBQ}
C {lab_pin.sym} 1780 870 0 1 {name=l301 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 840 0 0 {name=CQ2 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 810 0 1 {name=l302 lab=VBQ}
C {lab_pin.sym} 1840 870 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 840 0 0 {name=CQ3 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 810 0 1 {name=l304 lab=VBQ}
C {lab_pin.sym} 1900 870 0 1 {name=l305 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 840 0 0 {name=CQ4 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 810 0 1 {name=l306 lab=VBQ}
C {lab_pin.sym} 1960 870 0 1 {name=l307 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 840 0 0 {name=CQ5 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l308 lab=VBQ}
C {lab_pin.sym} 2020 870 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 840 0 0 {name=CQ6 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 810 0 1 {name=l310 lab=VBQ}
C {lab_pin.sym} 2080 870 0 1 {name=l311 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 840 0 0 {name=CQ7 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2140 810 0 1 {name=l312 lab=VBQ}
C {lab_pin.sym} 2140 870 0 1 {name=l313 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 840 0 0 {name=CQ8 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 810 0 1 {name=l314 lab=VBQ}
C {lab_pin.sym} 2200 870 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 840 0 0 {name=CQ9 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2260 810 0 1 {name=l316 lab=VBQ}
C {lab_pin.sym} 2260 870 0 1 {name=l317 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 840 0 0 {name=CQ10 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l318 lab=VBQ}
C {lab_pin.sym} 2320 870 0 1 {name=l319 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 840 0 0 {name=CQ11 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2380 810 0 1 {name=l320 lab=VBQ}
C {lab_pin.sym} 2380 870 0 1 {name=l321 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 840 0 0 {name=CQ12 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2440 810 0 1 {name=l322 lab=VBQ}
C {lab_pin.sym} 2440 870 0 1 {name=l323 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 840 0 0 {name=CQ13 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 810 0 1 {name=l324 lab=VBQ}
C {lab_pin.sym} 2500 870 0 1 {name=l325 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 840 0 0 {name=CQ14 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 810 0 1 {name=l326 lab=VBQ}
C {lab_pin.sym} 2560 870 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 840 0 0 {name=CQ15 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2620 810 0 1 {name=l328 lab=VBQ}
C {lab_pin.sym} 2620 870 0 1 {name=l329 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 840 0 0 {name=CQ16 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2680 810 0 1 {name=l330 lab=VBQ}
C {lab_pin.sym} 2680 870 0 1 {name=l331 lab=VSS}
T {9.8 pF AC ground for RG, recharged by about 120 uA in 80 ns; 16 units of 17.5 x 17.5 um, the area of one 70 x 70 um plate, because the MIM generator stops at 30 um} 1780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=M2SW
W=150
L=0.25
nf=30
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
C {lab_pin.sym} 120 1070 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 80 1100 0 0 {name=l72 lab=PD}
C {lab_pin.sym} 120 1130 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 120 1100 0 1 {name=l74 lab=VDD}
T {opens M2 in power-down, so y can rest near its on-level and M2 conducts at once on wake; 15 mV at ss, L 0.25 for low leakage} 160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MKP
W=0.42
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
C {lab_pin.sym} 540 1070 0 1 {name=l75 lab=KLOAD}
C {lab_pin.sym} 500 1100 0 0 {name=l76 lab=PDB}
C {lab_pin.sym} 540 1130 0 1 {name=l77 lab=load}
C {lab_pin.sym} 540 1100 0 1 {name=l78 lab=VDD}
T {minimum size, the KLOAD tap is a few hundred kohm} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1100 0 0 {name=MKN
W=0.42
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
C {lab_pin.sym} 960 1070 0 1 {name=l79 lab=load}
C {lab_pin.sym} 920 1100 0 0 {name=l80 lab=PD}
C {lab_pin.sym} 960 1130 0 1 {name=l81 lab=KLOAD}
C {lab_pin.sym} 960 1100 0 1 {name=l82 lab=VSS}
T {minimum size, pairs with MKP} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1360 0 0 {name=MPQ
W=10.5
L=0.38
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
C {lab_pin.sym} 120 1330 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 80 1360 0 0 {name=l88 lab=gpl}
C {lab_pin.sym} 120 1390 0 1 {name=l89 lab=VBQ}
C {lab_pin.sym} 120 1360 0 1 {name=l90 lab=VDD}
T {6 units (96 uA) into MQ, lowers the impedance of VBQ and speeds its recharge} 160 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1360 0 0 {name=RPLF
W=0.35
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 1330 0 0 {name=l200 lab=VBPL}
C {lab_pin.sym} 520 1390 0 0 {name=l201 lab=gpl}
C {lab_pin.sym} 500 1360 0 0 {name=l202 lab=VSS}
T {10 kohm with the mirror gates (about 1.3 pF): the VBPL line's noise would reach MPL 15 times over} 560 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1360 0 0 {name=MQSW
L=0.15
W=2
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
C {lab_pin.sym} 960 1330 0 1 {name=l203 lab=nqs}
C {lab_pin.sym} 920 1360 0 0 {name=l204 lab=PDB}
C {lab_pin.sym} 960 1390 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 960 1360 0 1 {name=l206 lab=VSS}
T {opens MQ in power-down, so the bias block can hold VBQ and CQ stays charged} 1000 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1360 0 0 {name=RMSF
W=0.35
L=1.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 1330 0 0 {name=l207 lab=VBS}
C {lab_pin.sym} 1360 1390 0 0 {name=l208 lab=gms}
C {lab_pin.sym} 1340 1360 0 0 {name=l209 lab=VSS}
T {2 kohm with MS's 5 pF gate: the VBS line's noise would reach y 18 times over} 1400 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1100 0 0 {name=CY model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 1070 0 1 {name=l94 lab=y}
C {lab_pin.sym} 1360 1130 0 1 {name=l91 lab=VSS}
T {about 0.6 pF at y raises L = CY / (gm1 gm2) to shunt-peak the drawn capacitance at load} 1420 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1360 0 0 {name=CPL model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 1330 0 1 {name=l92 lab=gpl}
C {lab_pin.sym} 1780 1390 0 1 {name=l93 lab=VDD}
T {1.25 pF from MPL's gate to its source: with RPLF a 13 MHz pole on the VBPL line's noise} 1840 1300 0 0 0.2 0.2 {}
