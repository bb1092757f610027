v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded common-gate input stage} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=load}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBG}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VBC}
C {ipin.sym} -400 200 0 0 {name=p6 lab=KSRC}
C {ipin.sym} -400 240 0 0 {name=p7 lab=KGATE}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PD}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PDB}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCAS
L=0.15
W=180
nf=36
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBC}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=load}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=cg_drain}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {cascode, wide for a low Vgs so MCG keeps its Vds at slow, hot; its gate sits 30 mV below VDD, as load follows VDD} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCG
L=0.15
W=220
nf=44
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
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=cg_gate}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=cg_drain}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=src}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {gm+gmb near 20 mS at 1.5 mA in moderate inversion; wide at this current because its share of F falls with gm/Id} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT
L=1
W=150
nf=30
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
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=tail_gate}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=src}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {15 x MTREF, 1.5 mA at 0.29 V overdrive, long for low gm} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTSW
L=0.15
W=60
nf=12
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
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=PDB}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {PD switch, 23 mV at 1.5 mA (31 mV at slow, 85 C)} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MHOLD
L=0.15
W=0.42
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
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 20 770 0 1 {name=l18 lab=src}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=KSRC}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {minimum size, holds src at KSRC while PD is high} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MTREF
L=1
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
C {lab_pin.sym} 880 200 0 0 {name=l21 lab=VBT}
C {lab_pin.sym} 920 170 0 1 {name=l22 lab=ref_drain}
C {lab_pin.sym} 920 230 0 1 {name=l23 lab=ref_tail}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=VSS}
T {MT's reference, two of its fingers at 100 uA} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MTREFSW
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
model=nfet_01v8
}
C {lab_pin.sym} 880 400 0 0 {name=l25 lab=PDB}
C {lab_pin.sym} 920 370 0 1 {name=l26 lab=ref_tail}
C {lab_pin.sym} 920 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l28 lab=VSS}
T {1/15 of MTSW, same drop as MT's switch} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RTDROP
W=0.35
L=4.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l29 lab=VBT}
C {lab_pin.sym} 900 30 0 0 {name=l30 lab=ref_drain}
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=VSS}
T {4.9 k drops 0.49 V, so MTREF's Vds is near MT's and the 15:1 ratio holds} 930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RTF
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l32 lab=VBT}
C {lab_pin.sym} 1200 30 0 0 {name=l33 lab=tail_gate}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=VSS}
T {10 k with MT's 1.3 pF gate: a 12 MHz pole cuts the reference noise, 13 ns to wake} 1230 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MGREP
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
model=nfet_01v8
}
C {lab_pin.sym} 1680 200 0 0 {name=l35 lab=VBG}
C {lab_pin.sym} 1720 170 0 1 {name=l36 lab=VBG}
C {lab_pin.sym} 1720 230 0 1 {name=l37 lab=vbg_source}
C {lab_pin.sym} 1720 200 0 1 {name=l38 lab=VSS}
T {two MCG fingers at 25 uA, MCG's current density, set its gate} 1790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 400 0 0 {name=RGSHIFT
W=0.35
L=12.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 370 0 0 {name=l39 lab=vbg_source}
C {lab_pin.sym} 1700 430 0 0 {name=l40 lab=vbg_tail}
C {lab_pin.sym} 1680 400 0 0 {name=l41 lab=VSS}
T {12.2 k lifts src 0.3 V above the MT replica} 1730 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MGTAIL
L=1
W=3.5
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
C {lab_pin.sym} 1680 600 0 0 {name=l42 lab=VBT}
C {lab_pin.sym} 1720 570 0 1 {name=l43 lab=vbg_tail}
C {lab_pin.sym} 1720 630 0 1 {name=l44 lab=vbg_switch}
C {lab_pin.sym} 1720 600 0 1 {name=l45 lab=VSS}
T {MT replica at 1.4 x its current density, in triode, so its Vds follows MT's overdrive} 1790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MGSW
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
C {lab_pin.sym} 1680 800 0 0 {name=l46 lab=PDB}
C {lab_pin.sym} 1720 770 0 1 {name=l47 lab=vbg_switch}
C {lab_pin.sym} 1720 830 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1720 800 0 1 {name=l49 lab=VSS}
T {1/60 of MTSW} 1790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RGF
W=0.35
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l50 lab=VBG}
C {lab_pin.sym} 2000 30 0 0 {name=l51 lab=cg_gate}
C {lab_pin.sym} 1980 0 0 0 {name=l52 lab=VSS}
T {21 k with CGATE filters the replica's noise off MCG's gate} 2030 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CGATE model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l53 lab=cg_gate}
C {lab_pin.sym} 2000 230 0 0 {name=l54 lab=VSS}
T {1.6 pF: AC ground for MCG's gate; held near its on-level in power-down, so the line need not charge it} 2030 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=RVBC
W=0.69
L=1.62
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l55 lab=vbc_top}
C {lab_pin.sym} 2600 230 0 0 {name=l56 lab=VBC}
C {lab_pin.sym} 2580 200 0 0 {name=l57 lab=VSS}
T {1 k carries the 25 uA that the bias block sinks, so VBC sits 30 mV below VDD and follows it like load} 2630 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MVCSW
L=0.25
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
C {lab_pin.sym} 2580 0 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 2620 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2620 30 0 1 {name=l60 lab=vbc_top}
C {lab_pin.sym} 2620 0 0 1 {name=l61 lab=VDD}
T {opens RVBC in power-down; L 0.25 for low leakage when off} 2690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=MVCK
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
C {lab_pin.sym} 2580 500 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 2620 470 0 1 {name=l63 lab=VBC}
C {lab_pin.sym} 2620 530 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 2620 500 0 1 {name=l65 lab=VSS}
T {turns MCAS off in power-down, so MCG's precharged gate draws nothing from load} 2690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MGHOLD
L=0.15
W=0.42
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
C {lab_pin.sym} 1980 500 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 2020 470 0 1 {name=l67 lab=cg_gate}
C {lab_pin.sym} 2020 530 0 1 {name=l68 lab=KGATE}
C {lab_pin.sym} 2020 500 0 1 {name=l69 lab=VSS}
T {holds MCG's gate near its on-level in power-down, so the 25 uA line need not charge CGATE} 2090 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MGHOLDP
L=0.15
W=0.42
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
C {lab_pin.sym} 1980 700 0 0 {name=l70 lab=PDB}
C {lab_pin.sym} 2020 670 0 1 {name=l71 lab=KGATE}
C {lab_pin.sym} 2020 730 0 1 {name=l72 lab=cg_gate}
C {lab_pin.sym} 2020 700 0 1 {name=l73 lab=VDD}
T {pfet half of the hold, since an nfet alone passes only about 1 V at slow, 1.62 V} 2090 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 200 0 0 {name=CCAS model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 0 {name=l74 lab=VBC}
C {lab_pin.sym} 2900 230 0 0 {name=l75 lab=VSS}
T {1 pF: AC ground for MCAS's gate against the sink's noise} 2930 180 0 0 0.2 0.2 {}
T {CIN, 55 units of 30 x 30 um (100 pF) with the bottom plate (c1) on RFIN, 16 MHz with about 100 ohm} -400 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1200 0 0 {name=CIN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1170 0 0 {name=l76 lab=src}
C {lab_pin.sym} -400 1230 0 0 {name=l77 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 1200 0 0 {name=CIN2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 1170 0 0 {name=l78 lab=src}
C {lab_pin.sym} -280 1230 0 0 {name=l79 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 1200 0 0 {name=CIN3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 1170 0 0 {name=l80 lab=src}
C {lab_pin.sym} -160 1230 0 0 {name=l81 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 1200 0 0 {name=CIN4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 1170 0 0 {name=l82 lab=src}
C {lab_pin.sym} -40 1230 0 0 {name=l83 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1200 0 0 {name=CIN5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 1170 0 0 {name=l84 lab=src}
C {lab_pin.sym} 80 1230 0 0 {name=l85 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CIN6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l86 lab=src}
C {lab_pin.sym} 200 1230 0 0 {name=l87 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1200 0 0 {name=CIN7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l88 lab=src}
C {lab_pin.sym} 320 1230 0 0 {name=l89 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1200 0 0 {name=CIN8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l90 lab=src}
C {lab_pin.sym} 440 1230 0 0 {name=l91 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1200 0 0 {name=CIN9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1170 0 0 {name=l92 lab=src}
C {lab_pin.sym} 560 1230 0 0 {name=l93 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1200 0 0 {name=CIN10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l94 lab=src}
C {lab_pin.sym} 680 1230 0 0 {name=l95 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CIN11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l96 lab=src}
C {lab_pin.sym} 800 1230 0 0 {name=l97 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1340 0 0 {name=CIN12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1310 0 0 {name=l98 lab=src}
C {lab_pin.sym} -400 1370 0 0 {name=l99 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 1340 0 0 {name=CIN13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 1310 0 0 {name=l100 lab=src}
C {lab_pin.sym} -280 1370 0 0 {name=l101 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 1340 0 0 {name=CIN14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 1310 0 0 {name=l102 lab=src}
C {lab_pin.sym} -160 1370 0 0 {name=l103 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 1340 0 0 {name=CIN15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 1310 0 0 {name=l104 lab=src}
C {lab_pin.sym} -40 1370 0 0 {name=l105 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1340 0 0 {name=CIN16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 1310 0 0 {name=l106 lab=src}
C {lab_pin.sym} 80 1370 0 0 {name=l107 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1340 0 0 {name=CIN17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1310 0 0 {name=l108 lab=src}
C {lab_pin.sym} 200 1370 0 0 {name=l109 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1340 0 0 {name=CIN18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1310 0 0 {name=l110 lab=src}
C {lab_pin.sym} 320 1370 0 0 {name=l111 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1340 0 0 {name=CIN19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1310 0 0 {name=l112 lab=src}
C {lab_pin.sym} 440 1370 0 0 {name=l113 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1340 0 0 {name=CIN20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1310 0 0 {name=l114 lab=src}
C {lab_pin.sym} 560 1370 0 0 {name=l115 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1340 0 0 {name=CIN21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 1310 0 0 {name=l116 lab=src}
C {lab_pin.sym} 680 1370 0 0 {name=l117 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1340 0 0 {name=CIN22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1310 0 0 {name=l118 lab=src}
C {lab_pin.sym} 800 1370 0 0 {name=l119 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1480 0 0 {name=CIN23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1450 0 0 {name=l120 lab=src}
C {lab_pin.sym} -400 1510 0 0 {name=l121 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 1480 0 0 {name=CIN24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 1450 0 0 {name=l122 lab=src}
C {lab_pin.sym} -280 1510 0 0 {name=l123 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 1480 0 0 {name=CIN25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 1450 0 0 {name=l124 lab=src}
C {lab_pin.sym} -160 1510 0 0 {name=l125 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 1480 0 0 {name=CIN26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 1450 0 0 {name=l126 lab=src}
C {lab_pin.sym} -40 1510 0 0 {name=l127 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1480 0 0 {name=CIN27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 1450 0 0 {name=l128 lab=src}
C {lab_pin.sym} 80 1510 0 0 {name=l129 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1480 0 0 {name=CIN28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1450 0 0 {name=l130 lab=src}
C {lab_pin.sym} 200 1510 0 0 {name=l131 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1480 0 0 {name=CIN29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1450 0 0 {name=l132 lab=src}
C {lab_pin.sym} 320 1510 0 0 {name=l133 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1480 0 0 {name=CIN30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1450 0 0 {name=l134 lab=src}
C {lab_pin.sym} 440 1510 0 0 {name=l135 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1480 0 0 {name=CIN31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1450 0 0 {name=l136 lab=src}
C {lab_pin.sym} 560 1510 0 0 {name=l137 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1480 0 0 {name=CIN32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 1450 0 0 {name=l138 lab=src}
C {lab_pin.sym} 680 1510 0 0 {name=l139 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1480 0 0 {name=CIN33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1450 0 0 {name=l140 lab=src}
C {lab_pin.sym} 800 1510 0 0 {name=l141 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1620 0 0 {name=CIN34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1590 0 0 {name=l142 lab=src}
C {lab_pin.sym} -400 1650 0 0 {name=l143 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 1620 0 0 {name=CIN35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 1590 0 0 {name=l144 lab=src}
C {lab_pin.sym} -280 1650 0 0 {name=l145 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 1620 0 0 {name=CIN36 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 1590 0 0 {name=l146 lab=src}
C {lab_pin.sym} -160 1650 0 0 {name=l147 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 1620 0 0 {name=CIN37 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 1590 0 0 {name=l148 lab=src}
C {lab_pin.sym} -40 1650 0 0 {name=l149 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1620 0 0 {name=CIN38 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 1590 0 0 {name=l150 lab=src}
C {lab_pin.sym} 80 1650 0 0 {name=l151 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1620 0 0 {name=CIN39 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1590 0 0 {name=l152 lab=src}
C {lab_pin.sym} 200 1650 0 0 {name=l153 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1620 0 0 {name=CIN40 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l154 lab=src}
C {lab_pin.sym} 320 1650 0 0 {name=l155 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1620 0 0 {name=CIN41 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1590 0 0 {name=l156 lab=src}
C {lab_pin.sym} 440 1650 0 0 {name=l157 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1620 0 0 {name=CIN42 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1590 0 0 {name=l158 lab=src}
C {lab_pin.sym} 560 1650 0 0 {name=l159 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1620 0 0 {name=CIN43 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 1590 0 0 {name=l160 lab=src}
C {lab_pin.sym} 680 1650 0 0 {name=l161 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1620 0 0 {name=CIN44 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1590 0 0 {name=l162 lab=src}
C {lab_pin.sym} 800 1650 0 0 {name=l163 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1760 0 0 {name=CIN45 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1730 0 0 {name=l164 lab=src}
C {lab_pin.sym} -400 1790 0 0 {name=l165 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 1760 0 0 {name=CIN46 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 1730 0 0 {name=l166 lab=src}
C {lab_pin.sym} -280 1790 0 0 {name=l167 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 1760 0 0 {name=CIN47 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 1730 0 0 {name=l168 lab=src}
C {lab_pin.sym} -160 1790 0 0 {name=l169 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 1760 0 0 {name=CIN48 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 1730 0 0 {name=l170 lab=src}
C {lab_pin.sym} -40 1790 0 0 {name=l171 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1760 0 0 {name=CIN49 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 1730 0 0 {name=l172 lab=src}
C {lab_pin.sym} 80 1790 0 0 {name=l173 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1760 0 0 {name=CIN50 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1730 0 0 {name=l174 lab=src}
C {lab_pin.sym} 200 1790 0 0 {name=l175 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1760 0 0 {name=CIN51 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l176 lab=src}
C {lab_pin.sym} 320 1790 0 0 {name=l177 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1760 0 0 {name=CIN52 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l178 lab=src}
C {lab_pin.sym} 440 1790 0 0 {name=l179 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1760 0 0 {name=CIN53 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1730 0 0 {name=l180 lab=src}
C {lab_pin.sym} 560 1790 0 0 {name=l181 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1760 0 0 {name=CIN54 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 1730 0 0 {name=l182 lab=src}
C {lab_pin.sym} 680 1790 0 0 {name=l183 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1760 0 0 {name=CIN55 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l184 lab=src}
C {lab_pin.sym} 800 1790 0 0 {name=l185 lab=RFIN}
