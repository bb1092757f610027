v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias, trim and power-down} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PDIN}
C {opin.sym} -400 80 0 0 {name=p3 lab=PD}
C {opin.sym} -400 120 0 0 {name=p4 lab=PDB}
C {opin.sym} -400 160 0 0 {name=p5 lab=VBT}
C {opin.sym} -400 200 0 0 {name=p6 lab=VBG}
C {opin.sym} -400 240 0 0 {name=p7 lab=VBC}
C {opin.sym} -400 280 0 0 {name=p8 lab=VBPL}
C {opin.sym} -400 320 0 0 {name=p9 lab=VBS}
C {opin.sym} -400 360 0 0 {name=p10 lab=VBQ}
C {opin.sym} -400 400 0 0 {name=p11 lab=VBF}
C {opin.sym} -400 440 0 0 {name=p12 lab=VBK}
C {opin.sym} -400 480 0 0 {name=p13 lab=KSRC}
C {opin.sym} -400 520 0 0 {name=p14 lab=KGATE}
C {opin.sym} -400 560 0 0 {name=p15 lab=KLOAD}
C {opin.sym} -400 600 0 0 {name=p16 lab=KSRCF}
C {iopin.sym} -400 640 0 0 {name=p17 lab=VDD}
C {iopin.sym} -400 680 0 0 {name=p18 lab=VSS}
T {Power-down buffer} 0 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1N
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
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PDIN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {first inverter, PDB to the leaves} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MI1P
L=0.35
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=PDIN}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VDD}
T {L 0.35 um, off in power-down, cuts leakage 10x} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MI2N
L=0.35
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=PD}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {L 0.35 um, off in power-down, cuts leakage 10x} 1100 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MI2P
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=PD}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VDD}
T {rise and fall near 1 ns into 1 pF} 1620 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MI3N
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=pdk}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=VSS}
T {kick driver, rises after PD falls} 2140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MI3P
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 2620 30 0 1 {name=l21 lab=pdk}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=VDD}
T {kick driver, slow so that the precharge switches open first} 2660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=MI4N
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 3140 -30 0 1 {name=l25 lab=pdk2}
C {lab_pin.sym} 3100 0 0 0 {name=l26 lab=pdk}
C {lab_pin.sym} 3140 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 3140 0 0 1 {name=l28 lab=VSS}
T {kick driver, falls after PD falls} 3180 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 0 0 0 {name=MI4P
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 3660 30 0 1 {name=l29 lab=pdk2}
C {lab_pin.sym} 3620 0 0 0 {name=l30 lab=pdk}
C {lab_pin.sym} 3660 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 3660 0 0 1 {name=l32 lab=VDD}
T {kick driver} 3700 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CKN model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=ngm}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=pdk}
T {kick, lifts the nfet mirror gate near its on-level at wake} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CKC model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l35 lab=ncg}
C {lab_pin.sym} 520 230 0 0 {name=l36 lab=pdk}
T {kick for the cascode gate} 580 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CKP model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l37 lab=pgm}
C {lab_pin.sym} 1040 230 0 0 {name=l38 lab=pdk2}
T {kick, pulls the pfet mirror gate near its on-level at wake} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=CKW model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l39 lab=pw}
C {lab_pin.sym} 1560 230 0 0 {name=l40 lab=pdk2}
T {kick for the low-overdrive gate, lands 0.3 V short of its on-level} 1620 160 0 0 0.2 0.2 {}
T {Reference and nfet mirrors} 0 680 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSI
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=ncg}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 20 770 0 1 {name=l43 lab=IREF}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=VDD}
T {opens IREF in power-down, 10 mV at 50 uA} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 800 0 0 {name=RN
W=0.35
L=7.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 770 0 0 {name=l45 lab=ncg}
C {lab_pin.sym} 520 830 0 0 {name=l46 lab=ngm}
C {lab_pin.sym} 500 800 0 0 {name=l47 lab=VSS}
T {8 kohm, 0.4 V of cascode bias at 50 uA} 580 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MN0
L=4
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 1060 770 0 1 {name=l48 lab=nx0}
C {lab_pin.sym} 1020 800 0 0 {name=l49 lab=ngm}
C {lab_pin.sym} 1060 830 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l51 lab=VSS}
T {reference, 50 uA, 120 um2 for 0.3% sigma per pair} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=MNC0
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 1580 770 0 1 {name=l52 lab=ngm}
C {lab_pin.sym} 1540 800 0 0 {name=l53 lab=ncg}
C {lab_pin.sym} 1580 830 0 1 {name=l54 lab=nx0}
C {lab_pin.sym} 1580 800 0 1 {name=l55 lab=VSS}
T {reference cascode} 1620 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 800 0 0 {name=MNPL
L=4
W=48
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 2100 770 0 1 {name=l56 lab=VBPL}
C {lab_pin.sym} 2060 800 0 0 {name=l57 lab=ngm}
C {lab_pin.sym} 2100 830 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2100 800 0 1 {name=l59 lab=VSS}
T {VBPL sink, 80 uA, ratio 8:5, uncascoded since VBPL is 0.21 V at ss 1.62 V -40 C} 2140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MNP
L=4
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 2620 770 0 1 {name=l60 lab=pgm}
C {lab_pin.sym} 2580 800 0 0 {name=l61 lab=ngm}
C {lab_pin.sym} 2620 830 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2620 800 0 1 {name=l63 lab=VSS}
T {pfet reference sink, 50 uA, no cascode since pgm is 0.3 V at 1.62 V} 2660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 800 0 0 {name=MNW
L=4
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 3140 770 0 1 {name=l64 lab=pw}
C {lab_pin.sym} 3100 800 0 0 {name=l65 lab=ngm}
C {lab_pin.sym} 3140 830 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3140 800 0 1 {name=l67 lab=VSS}
T {low-overdrive reference sink, 5 uA} 3180 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 800 0 0 {name=MNVC
L=4
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 3660 770 0 1 {name=l68 lab=nxc}
C {lab_pin.sym} 3620 800 0 0 {name=l69 lab=ngm}
C {lab_pin.sym} 3660 830 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 3660 800 0 1 {name=l71 lab=VSS}
T {VBC sink, 25 uA, ratio 1:2} 3700 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNCVC
L=0.5
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 20 970 0 1 {name=l72 lab=VBC}
C {lab_pin.sym} -20 1000 0 0 {name=l73 lab=ncg}
C {lab_pin.sym} 20 1030 0 1 {name=l74 lab=nxc}
C {lab_pin.sym} 20 1000 0 1 {name=l75 lab=VSS}
T {VBC cascode, VBC sits near VDD} 60 960 0 0 0.2 0.2 {}
T {pfet mirrors} 0 1480 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP0
L=3
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 20 1630 0 1 {name=l76 lab=px0}
C {lab_pin.sym} -20 1600 0 0 {name=l77 lab=pgm}
C {lab_pin.sym} 20 1570 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l79 lab=VDD}
T {pfet reference, 50 uA, 144 um2 with MPT for 0.36% sigma} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MPC0
L=0.35
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 540 1630 0 1 {name=l80 lab=pgm}
C {lab_pin.sym} 500 1600 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 540 1570 0 1 {name=l82 lab=px0}
C {lab_pin.sym} 540 1600 0 1 {name=l83 lab=VDD}
T {cascode, gate on VSS since pfet Vth is near 1 V} 580 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=MPT
L=3
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1060 1630 0 1 {name=l84 lab=pxt}
C {lab_pin.sym} 1020 1600 0 0 {name=l85 lab=pgm}
C {lab_pin.sym} 1060 1570 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1060 1600 0 1 {name=l87 lab=VDD}
T {VBT source, 100 uA, ratio 2:1, 288 um2} 1100 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1600 0 0 {name=MPCT
L=0.35
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1580 1630 0 1 {name=l88 lab=VBT}
C {lab_pin.sym} 1540 1600 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1580 1570 0 1 {name=l90 lab=pxt}
C {lab_pin.sym} 1580 1600 0 1 {name=l91 lab=VDD}
T {VBT cascode} 1620 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1600 0 0 {name=MPS
L=1
W=13.95
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 2100 1630 0 1 {name=l92 lab=pxs}
C {lab_pin.sym} 2060 1600 0 0 {name=l93 lab=pgm}
C {lab_pin.sym} 2100 1570 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2100 1600 0 1 {name=l95 lab=VDD}
T {VBS source, 50 uA} 2140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1600 0 0 {name=MPCS
L=0.35
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 2620 1630 0 1 {name=l96 lab=VBS}
C {lab_pin.sym} 2580 1600 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2620 1570 0 1 {name=l98 lab=pxs}
C {lab_pin.sym} 2620 1600 0 1 {name=l99 lab=VDD}
T {VBS cascode} 2660 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1600 0 0 {name=MPK
L=1
W=27.9
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 3140 1630 0 1 {name=l100 lab=pxk}
C {lab_pin.sym} 3100 1600 0 0 {name=l101 lab=pgm}
C {lab_pin.sym} 3140 1570 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 3140 1600 0 1 {name=l103 lab=VDD}
T {VBK source, 100 uA} 3180 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 1600 0 0 {name=MPCK
L=0.35
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 3660 1630 0 1 {name=l104 lab=VBK}
C {lab_pin.sym} 3620 1600 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 3660 1570 0 1 {name=l106 lab=pxk}
C {lab_pin.sym} 3660 1600 0 1 {name=l107 lab=VDD}
T {VBK cascode} 3700 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPQ
L=1
W=6.64
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 20 1830 0 1 {name=l108 lab=VBQ}
C {lab_pin.sym} -20 1800 0 0 {name=l109 lab=pgm}
C {lab_pin.sym} 20 1770 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l111 lab=VDD}
T {VBQ source, 25 uA, uncascoded for 1.1 V, 2 fingers of 3.32 um on the layout grid} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=MPF
L=1
W=26.56
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 540 1830 0 1 {name=l112 lab=VBF}
C {lab_pin.sym} 500 1800 0 0 {name=l113 lab=pgm}
C {lab_pin.sym} 540 1770 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 540 1800 0 1 {name=l115 lab=VDD}
T {VBF source, 100 uA, uncascoded for 1.3 V; the follower gate's DC settles through RB against this line's impedance. 8 fingers of 3.32 um, on the layout grid} 580 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=MPW0
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1060 1830 0 1 {name=l116 lab=pw}
C {lab_pin.sym} 1020 1800 0 0 {name=l117 lab=pw}
C {lab_pin.sym} 1060 1770 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1060 1800 0 1 {name=l119 lab=VDD}
T {low-overdrive reference, 5 uA} 1100 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=MPWG
L=0.5
W=52.03
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1580 1830 0 1 {name=l120 lab=xg}
C {lab_pin.sym} 1540 1800 0 0 {name=l121 lab=pw}
C {lab_pin.sym} 1580 1770 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 1580 1800 0 1 {name=l123 lab=VDD}
T {VBG source, 25 uA, Vdsat below 0.1 V, 11 fingers of 4.73 um on the layout grid} 1620 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1800 0 0 {name=MSG
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 2100 1830 0 1 {name=l124 lab=VBG}
C {lab_pin.sym} 2060 1800 0 0 {name=l125 lab=rdyb}
C {lab_pin.sym} 2100 1770 0 1 {name=l126 lab=xg}
C {lab_pin.sym} 2100 1800 0 1 {name=l127 lab=VDD}
T {holds VBG's current back until VBT is up, 5 mV at 25 uA} 2140 1760 0 0 0.2 0.2 {}
T {Wake boost} 0 2280 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RD1
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l128 lab=PD}
C {lab_pin.sym} 0 2430 0 0 {name=l129 lab=rcm}
C {lab_pin.sym} -20 2400 0 0 {name=l130 lab=VSS}
T {boost delay, 145 kohm with CD} 60 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 2400 0 0 {name=RD2
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 2370 0 0 {name=l131 lab=rcm}
C {lab_pin.sym} 520 2430 0 0 {name=l132 lab=rc}
C {lab_pin.sym} 500 2400 0 0 {name=l133 lab=VSS}
T {boost delay} 580 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2400 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l134 lab=rc}
C {lab_pin.sym} 1040 2430 0 0 {name=l135 lab=VSS}
T {0.2 pF, about 20 ns of boost at typical} 1100 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2400 0 0 {name=MI5N
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 1580 2370 0 1 {name=l136 lab=rcb}
C {lab_pin.sym} 1540 2400 0 0 {name=l137 lab=rc}
C {lab_pin.sym} 1580 2430 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1580 2400 0 1 {name=l139 lab=VSS}
T {delay detector} 1620 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2400 0 0 {name=MI5P
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 2100 2430 0 1 {name=l140 lab=rcb}
C {lab_pin.sym} 2060 2400 0 0 {name=l141 lab=rc}
C {lab_pin.sym} 2100 2370 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 2100 2400 0 1 {name=l143 lab=VDD}
T {delay detector} 2140 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2400 0 0 {name=MR1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 2620 2370 0 1 {name=l144 lab=bst}
C {lab_pin.sym} 2580 2400 0 0 {name=l145 lab=pdk2}
C {lab_pin.sym} 2620 2430 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 2620 2400 0 1 {name=l147 lab=VSS}
T {boost NOR} 2660 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 2400 0 0 {name=MR2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 3140 2370 0 1 {name=l148 lab=bst}
C {lab_pin.sym} 3100 2400 0 0 {name=l149 lab=rcb}
C {lab_pin.sym} 3140 2430 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 3140 2400 0 1 {name=l151 lab=VSS}
T {boost NOR} 3180 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 2400 0 0 {name=MR3
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 3660 2430 0 1 {name=l152 lab=nr}
C {lab_pin.sym} 3620 2400 0 0 {name=l153 lab=pdk2}
C {lab_pin.sym} 3660 2370 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 3660 2400 0 1 {name=l155 lab=VDD}
T {boost NOR} 3700 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MR4
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 20 2630 0 1 {name=l156 lab=bst}
C {lab_pin.sym} -20 2600 0 0 {name=l157 lab=rcb}
C {lab_pin.sym} 20 2570 0 1 {name=l158 lab=nr}
C {lab_pin.sym} 20 2600 0 1 {name=l159 lab=VDD}
T {boost NOR} 60 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2600 0 0 {name=MI6N
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 540 2570 0 1 {name=l160 lab=bstb}
C {lab_pin.sym} 500 2600 0 0 {name=l161 lab=bst}
C {lab_pin.sym} 540 2630 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 540 2600 0 1 {name=l163 lab=VSS}
T {boost switch drive} 580 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2600 0 0 {name=MI6P
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1060 2630 0 1 {name=l164 lab=bstb}
C {lab_pin.sym} 1020 2600 0 0 {name=l165 lab=bst}
C {lab_pin.sym} 1060 2570 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1060 2600 0 1 {name=l167 lab=VDD}
T {boost switch drive} 1100 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2600 0 0 {name=MBC
L=1
W=7.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 1580 2570 0 1 {name=l168 lab=xbc}
C {lab_pin.sym} 1540 2600 0 0 {name=l169 lab=ngm}
C {lab_pin.sym} 1580 2630 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1580 2600 0 1 {name=l171 lab=VSS}
T {boost leg, 50 uA} 1620 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2600 0 0 {name=MSC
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
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 2100 2570 0 1 {name=l172 lab=VBC}
C {lab_pin.sym} 2060 2600 0 0 {name=l173 lab=bst}
C {lab_pin.sym} 2100 2630 0 1 {name=l174 lab=xbc}
C {lab_pin.sym} 2100 2600 0 1 {name=l175 lab=VSS}
T {boost switch} 2140 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2600 0 0 {name=MBQ
L=1
W=14.49
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 2620 2630 0 1 {name=l176 lab=xbq}
C {lab_pin.sym} 2580 2600 0 0 {name=l177 lab=pgm}
C {lab_pin.sym} 2620 2570 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 2620 2600 0 1 {name=l179 lab=VDD}
T {boost leg, 50 uA, 3 fingers of 4.83 um on the layout grid} 2660 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 2600 0 0 {name=MSQ
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 3140 2630 0 1 {name=l180 lab=VBQ}
C {lab_pin.sym} 3100 2600 0 0 {name=l181 lab=bstb}
C {lab_pin.sym} 3140 2570 0 1 {name=l182 lab=xbq}
C {lab_pin.sym} 3140 2600 0 1 {name=l183 lab=VDD}
T {boost switch} 3180 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 2600 0 0 {name=MBF
L=1
W=14.49
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 3660 2630 0 1 {name=l184 lab=xbf}
C {lab_pin.sym} 3620 2600 0 0 {name=l185 lab=pgm}
C {lab_pin.sym} 3660 2570 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 3660 2600 0 1 {name=l187 lab=VDD}
T {boost leg, 50 uA, 3 fingers of 4.83 um on the layout grid} 3700 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MSF
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 20 2830 0 1 {name=l188 lab=VBF}
C {lab_pin.sym} -20 2800 0 0 {name=l189 lab=bstb}
C {lab_pin.sym} 20 2770 0 1 {name=l190 lab=xbf}
C {lab_pin.sym} 20 2800 0 1 {name=l191 lab=VDD}
T {boost switch} 60 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2800 0 0 {name=MBS
L=1
W=14.49
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 540 2830 0 1 {name=l192 lab=xbs}
C {lab_pin.sym} 500 2800 0 0 {name=l193 lab=pgm}
C {lab_pin.sym} 540 2770 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 540 2800 0 1 {name=l195 lab=VDD}
T {boost leg, 50 uA, 3 fingers of 4.83 um on the layout grid} 580 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2800 0 0 {name=MSS
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1060 2830 0 1 {name=l196 lab=VBS}
C {lab_pin.sym} 1020 2800 0 0 {name=l197 lab=bstb}
C {lab_pin.sym} 1060 2770 0 1 {name=l198 lab=xbs}
C {lab_pin.sym} 1060 2800 0 1 {name=l199 lab=VDD}
T {boost switch} 1100 2760 0 0 0.2 0.2 {}
T {VBT ready detector} 0 3080 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MRU
L=3
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 20 3230 0 1 {name=l200 lab=rdyb}
C {lab_pin.sym} -20 3200 0 0 {name=l201 lab=pgm}
C {lab_pin.sym} 20 3170 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 20 3200 0 1 {name=l203 lab=VDD}
T {1 uA pull-up, 1/48 of MP0} 60 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3200 0 0 {name=MRD
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 540 3170 0 1 {name=l204 lab=rdyb}
C {lab_pin.sym} 500 3200 0 0 {name=l205 lab=VBT}
C {lab_pin.sym} 540 3230 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 540 3200 0 1 {name=l207 lab=VSS}
T {about 5 uA at the final VBT, trips near a fifth of it} 580 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3200 0 0 {name=MRR
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1060 3230 0 1 {name=l208 lab=rdyb}
C {lab_pin.sym} 1020 3200 0 0 {name=l209 lab=PDB}
C {lab_pin.sym} 1060 3170 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 1060 3200 0 1 {name=l211 lab=VDD}
T {holds MSG open in power-down} 1100 3160 0 0 0.2 0.2 {}
T {Power-down clamps} 0 3880 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MKN1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 20 3970 0 1 {name=l212 lab=ncg}
C {lab_pin.sym} -20 4000 0 0 {name=l213 lab=PD}
C {lab_pin.sym} 20 4030 0 1 {name=l214 lab=vnpre}
C {lab_pin.sym} 20 4000 0 1 {name=l215 lab=VSS}
T {precharge 0.11 VDD, below threshold} 60 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4000 0 0 {name=MKN2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 540 3970 0 1 {name=l216 lab=ngm}
C {lab_pin.sym} 500 4000 0 0 {name=l217 lab=PD}
C {lab_pin.sym} 540 4030 0 1 {name=l218 lab=vnpre}
C {lab_pin.sym} 540 4000 0 1 {name=l219 lab=VSS}
T {precharge 0.11 VDD, below threshold} 580 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4000 0 0 {name=MKP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1060 4030 0 1 {name=l220 lab=pgm}
C {lab_pin.sym} 1020 4000 0 0 {name=l221 lab=PDB}
C {lab_pin.sym} 1060 3970 0 1 {name=l222 lab=KGATE}
C {lab_pin.sym} 1060 4000 0 1 {name=l223 lab=VDD}
T {precharge from the KGATE tap, 0.72 VDD, 0.5 V under VDD} 1100 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4000 0 0 {name=MKP2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1580 4030 0 1 {name=l224 lab=pw}
C {lab_pin.sym} 1540 4000 0 0 {name=l225 lab=PDB}
C {lab_pin.sym} 1580 3970 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 1580 4000 0 1 {name=l227 lab=VDD}
T {to VDD, since the wide short mirror leaks from 0.69 VDD} 1620 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 4000 0 0 {name=MKPL
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 2100 4030 0 1 {name=l228 lab=VBPL}
C {lab_pin.sym} 2060 4000 0 0 {name=l229 lab=PDB}
C {lab_pin.sym} 2100 3970 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 2100 4000 0 1 {name=l231 lab=VDD}
T {VBPL to VDD} 2140 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 4000 0 0 {name=MKT
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 2620 3970 0 1 {name=l232 lab=VBT}
C {lab_pin.sym} 2580 4000 0 0 {name=l233 lab=PD}
C {lab_pin.sym} 2620 4030 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 2620 4000 0 1 {name=l235 lab=VSS}
T {line to VSS} 2660 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 4000 0 0 {name=MKS
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 3140 3970 0 1 {name=l236 lab=VBS}
C {lab_pin.sym} 3100 4000 0 0 {name=l237 lab=PD}
C {lab_pin.sym} 3140 4030 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 3140 4000 0 1 {name=l239 lab=VSS}
T {line to VSS} 3180 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 4000 0 0 {name=MHQN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 3660 3970 0 1 {name=l240 lab=VBQ}
C {lab_pin.sym} 3620 4000 0 0 {name=l241 lab=PD}
C {lab_pin.sym} 3660 4030 0 1 {name=l242 lab=vbqh}
C {lab_pin.sym} 3660 4000 0 1 {name=l243 lab=VSS}
T {VBQ hold switch, keeps the 9.8 pF AC ground charged} 3700 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=MHQP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 20 4230 0 1 {name=l244 lab=VBQ}
C {lab_pin.sym} -20 4200 0 0 {name=l245 lab=PDB}
C {lab_pin.sym} 20 4170 0 1 {name=l246 lab=vbqh}
C {lab_pin.sym} 20 4200 0 1 {name=l247 lab=VDD}
T {VBQ hold switch} 60 4160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4200 0 0 {name=MKK
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 540 4170 0 1 {name=l248 lab=VBK}
C {lab_pin.sym} 500 4200 0 0 {name=l249 lab=PD}
C {lab_pin.sym} 540 4230 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 540 4200 0 1 {name=l251 lab=VSS}
T {line to VSS} 580 4160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4200 0 0 {name=MHN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
C {lab_pin.sym} 1060 4170 0 1 {name=l252 lab=VBF}
C {lab_pin.sym} 1020 4200 0 0 {name=l253 lab=PD}
C {lab_pin.sym} 1060 4230 0 1 {name=l254 lab=vbfh}
C {lab_pin.sym} 1060 4200 0 1 {name=l255 lab=VSS}
T {VBF hold switch} 1100 4160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4200 0 0 {name=MHP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
C {lab_pin.sym} 1580 4230 0 1 {name=l256 lab=VBF}
C {lab_pin.sym} 1540 4200 0 0 {name=l257 lab=PDB}
C {lab_pin.sym} 1580 4170 0 1 {name=l258 lab=vbfh}
C {lab_pin.sym} 1580 4200 0 1 {name=l259 lab=VDD}
T {VBF hold switch} 1620 4160 0 0 0.2 0.2 {}
T {Keep-alive divider} 0 4680 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 4800 0 0 {name=RK1
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 4770 0 0 {name=l260 lab=kd1}
C {lab_pin.sym} 0 4830 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} -20 4800 0 0 {name=l262 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 60 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 4800 0 0 {name=RK2
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 4770 0 0 {name=l263 lab=kd2}
C {lab_pin.sym} 520 4830 0 0 {name=l264 lab=kd1}
C {lab_pin.sym} 500 4800 0 0 {name=l265 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 580 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 4800 0 0 {name=RK3
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 4770 0 0 {name=l266 lab=kd3}
C {lab_pin.sym} 1040 4830 0 0 {name=l267 lab=kd2}
C {lab_pin.sym} 1020 4800 0 0 {name=l268 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1100 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 4800 0 0 {name=RK4
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 4770 0 0 {name=l269 lab=vnpre}
C {lab_pin.sym} 1560 4830 0 0 {name=l270 lab=kd3}
C {lab_pin.sym} 1540 4800 0 0 {name=l271 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1620 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 4800 0 0 {name=RK5
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 4770 0 0 {name=l272 lab=kd5}
C {lab_pin.sym} 2080 4830 0 0 {name=l273 lab=vnpre}
C {lab_pin.sym} 2060 4800 0 0 {name=l274 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2140 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 4800 0 0 {name=RK6
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 4770 0 0 {name=l275 lab=kd6}
C {lab_pin.sym} 2600 4830 0 0 {name=l276 lab=kd5}
C {lab_pin.sym} 2580 4800 0 0 {name=l277 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2660 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 4800 0 0 {name=RK7
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 4770 0 0 {name=l278 lab=kd7}
C {lab_pin.sym} 3120 4830 0 0 {name=l279 lab=kd6}
C {lab_pin.sym} 3100 4800 0 0 {name=l280 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 3180 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 4800 0 0 {name=RK8
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3640 4770 0 0 {name=l281 lab=KSRCF}
C {lab_pin.sym} 3640 4830 0 0 {name=l282 lab=kd7}
C {lab_pin.sym} 3620 4800 0 0 {name=l283 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 3700 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5000 0 0 {name=RKS
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 4970 0 0 {name=l284 lab=KSRC}
C {lab_pin.sym} 0 5030 0 0 {name=l285 lab=KSRCF}
C {lab_pin.sym} -20 5000 0 0 {name=l286 lab=VSS}
T {separates KSRC from KSRCF} 60 4960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 5000 0 0 {name=RK9
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 4970 0 0 {name=l287 lab=kd9}
C {lab_pin.sym} 520 5030 0 0 {name=l288 lab=KSRC}
C {lab_pin.sym} 500 5000 0 0 {name=l289 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 580 4960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 5000 0 0 {name=RK10
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 4970 0 0 {name=l290 lab=kd10}
C {lab_pin.sym} 1040 5030 0 0 {name=l291 lab=kd9}
C {lab_pin.sym} 1020 5000 0 0 {name=l292 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1100 4960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 5000 0 0 {name=RK11
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 4970 0 0 {name=l293 lab=kd11}
C {lab_pin.sym} 1560 5030 0 0 {name=l294 lab=kd10}
C {lab_pin.sym} 1540 5000 0 0 {name=l295 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1620 4960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 5000 0 0 {name=RK12
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 4970 0 0 {name=l296 lab=kd12}
C {lab_pin.sym} 2080 5030 0 0 {name=l297 lab=kd11}
C {lab_pin.sym} 2060 5000 0 0 {name=l298 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2140 4960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 5000 0 0 {name=RK13
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 4970 0 0 {name=l299 lab=kd13}
C {lab_pin.sym} 2600 5030 0 0 {name=l300 lab=kd12}
C {lab_pin.sym} 2580 5000 0 0 {name=l301 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2660 4960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 5000 0 0 {name=RK14
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 4970 0 0 {name=l302 lab=kd14}
C {lab_pin.sym} 3120 5030 0 0 {name=l303 lab=kd13}
C {lab_pin.sym} 3100 5000 0 0 {name=l304 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 3180 4960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 5000 0 0 {name=RK15
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3640 4970 0 0 {name=l305 lab=kd15}
C {lab_pin.sym} 3640 5030 0 0 {name=l306 lab=kd14}
C {lab_pin.sym} 3620 5000 0 0 {name=l307 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 3700 4960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5200 0 0 {name=RK16
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 5170 0 0 {name=l308 lab=kd16}
C {lab_pin.sym} 0 5230 0 0 {name=l309 lab=kd15}
C {lab_pin.sym} -20 5200 0 0 {name=l310 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 60 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 5200 0 0 {name=RK17
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 5170 0 0 {name=l311 lab=kd17}
C {lab_pin.sym} 520 5230 0 0 {name=l312 lab=kd16}
C {lab_pin.sym} 500 5200 0 0 {name=l313 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 580 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 5200 0 0 {name=RK18
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 5170 0 0 {name=l314 lab=kd18}
C {lab_pin.sym} 1040 5230 0 0 {name=l315 lab=kd17}
C {lab_pin.sym} 1020 5200 0 0 {name=l316 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1100 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 5200 0 0 {name=RK19
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 5170 0 0 {name=l317 lab=kd19}
C {lab_pin.sym} 1560 5230 0 0 {name=l318 lab=kd18}
C {lab_pin.sym} 1540 5200 0 0 {name=l319 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1620 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 5200 0 0 {name=RK20
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 5170 0 0 {name=l320 lab=vbqh}
C {lab_pin.sym} 2080 5230 0 0 {name=l321 lab=kd19}
C {lab_pin.sym} 2060 5200 0 0 {name=l322 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2140 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 5200 0 0 {name=RK21
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 5170 0 0 {name=l323 lab=kd21}
C {lab_pin.sym} 2600 5230 0 0 {name=l324 lab=vbqh}
C {lab_pin.sym} 2580 5200 0 0 {name=l325 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2660 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 5200 0 0 {name=RK22
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 5170 0 0 {name=l326 lab=vbfh}
C {lab_pin.sym} 3120 5230 0 0 {name=l327 lab=kd21}
C {lab_pin.sym} 3100 5200 0 0 {name=l328 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 3180 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 5200 0 0 {name=RK23
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3640 5170 0 0 {name=l329 lab=kd23}
C {lab_pin.sym} 3640 5230 0 0 {name=l330 lab=vbfh}
C {lab_pin.sym} 3620 5200 0 0 {name=l331 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 3700 5160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5400 0 0 {name=RK24
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 5370 0 0 {name=l332 lab=kd24}
C {lab_pin.sym} 0 5430 0 0 {name=l333 lab=kd23}
C {lab_pin.sym} -20 5400 0 0 {name=l334 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 60 5360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 5400 0 0 {name=RK25
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 5370 0 0 {name=l335 lab=KLOAD}
C {lab_pin.sym} 520 5430 0 0 {name=l336 lab=kd24}
C {lab_pin.sym} 500 5400 0 0 {name=l337 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 580 5360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 5400 0 0 {name=RK26
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 5370 0 0 {name=l338 lab=KGATE}
C {lab_pin.sym} 1040 5430 0 0 {name=l339 lab=KLOAD}
C {lab_pin.sym} 1020 5400 0 0 {name=l340 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1100 5360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 5400 0 0 {name=RK27
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 5370 0 0 {name=l341 lab=kd27}
C {lab_pin.sym} 1560 5430 0 0 {name=l342 lab=KGATE}
C {lab_pin.sym} 1540 5400 0 0 {name=l343 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1620 5360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 5400 0 0 {name=RK28
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 5370 0 0 {name=l344 lab=kd28}
C {lab_pin.sym} 2080 5430 0 0 {name=l345 lab=kd27}
C {lab_pin.sym} 2060 5400 0 0 {name=l346 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2140 5360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 5400 0 0 {name=RK29
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 5370 0 0 {name=l347 lab=kd29}
C {lab_pin.sym} 2600 5430 0 0 {name=l348 lab=kd28}
C {lab_pin.sym} 2580 5400 0 0 {name=l349 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2660 5360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 5400 0 0 {name=RK30
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 5370 0 0 {name=l350 lab=kd30}
C {lab_pin.sym} 3120 5430 0 0 {name=l351 lab=kd29}
C {lab_pin.sym} 3100 5400 0 0 {name=l352 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 3180 5360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 5400 0 0 {name=RK31
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3640 5370 0 0 {name=l353 lab=kd31}
C {lab_pin.sym} 3640 5430 0 0 {name=l354 lab=kd30}
C {lab_pin.sym} 3620 5400 0 0 {name=l355 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 3700 5360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5600 0 0 {name=RK32
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 5570 0 0 {name=l356 lab=kd32}
C {lab_pin.sym} 0 5630 0 0 {name=l357 lab=kd31}
C {lab_pin.sym} -20 5600 0 0 {name=l358 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 60 5560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 5600 0 0 {name=RK33
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 5570 0 0 {name=l359 lab=kd33}
C {lab_pin.sym} 520 5630 0 0 {name=l360 lab=kd32}
C {lab_pin.sym} 500 5600 0 0 {name=l361 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 580 5560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 5600 0 0 {name=RK34
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 5570 0 0 {name=l362 lab=kd34}
C {lab_pin.sym} 1040 5630 0 0 {name=l363 lab=kd33}
C {lab_pin.sym} 1020 5600 0 0 {name=l364 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1100 5560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 5600 0 0 {name=RK35
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 5570 0 0 {name=l365 lab=kd35}
C {lab_pin.sym} 1560 5630 0 0 {name=l366 lab=kd34}
C {lab_pin.sym} 1540 5600 0 0 {name=l367 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 1620 5560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 5600 0 0 {name=RK36
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 5570 0 0 {name=l368 lab=VDD}
C {lab_pin.sym} 2080 5630 0 0 {name=l369 lab=kd35}
C {lab_pin.sym} 2060 5600 0 0 {name=l370 lab=VSS}
T {unit of 72 kohm, 2.6 Mohm in all} 2140 5560 0 0 0.2 0.2 {}
