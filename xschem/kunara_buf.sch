v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=load}
C {opin.sym} -300 -370 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VBF}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=VBK}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=KSRCF}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=PD}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=PDB}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_CC_t lab=gate}
C {lab_pin.sym} 0 30 0 0 {name=l_CC_b lab=load}
T {coupling, one 1.8 pF unit, so that it settles in 29 ns at ss 85 C through RB, the 4.3 kohm VBF replica and load in series; load itself still moves 250 ns after enable; bottom plate on load} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RB
W=0.69
L=15.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l_RB_p lab=VBF}
C {lab_pin.sym} 200 30 0 0 {name=l_RB_m lab=gate}
C {lab_pin.sym} 180 0 0 0 {name=l_RB_b lab=VSS}
T {RB, 7.8 kohm, light load on the 900 ohm node; it buys back the gain that the smaller CC loses to the gate} 230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB
L=0.15
W=200
nf=40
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
C {lab_pin.sym} 420 -30 0 1 {name=l_MB_d lab=dmb}
C {lab_pin.sym} 380 0 0 0 {name=l_MB_g lab=gate}
C {lab_pin.sym} 420 30 0 1 {name=l_MB_s lab=srcf}
C {lab_pin.sym} 420 0 0 1 {name=l_MB_b lab=VSS}
T {follower, 8 mA at 40 uA/um: gm near 70 mS into 50 ohm} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MBSW
L=0.25
W=490
nf=98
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
C {lab_pin.sym} 420 -230 0 1 {name=l_MBSW_d lab=dmb}
C {lab_pin.sym} 380 -200 0 0 {name=l_MBSW_g lab=PD}
C {lab_pin.sym} 420 -170 0 1 {name=l_MBSW_s lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l_MBSW_b lab=VDD}
T {drain switch, about 110 mV at ss 1.62 V -40 C; L 0.25 leaks 10^4 times less than 0.15 when off} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MSK
L=0.25
W=480
nf=80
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
C {lab_pin.sym} 720 -30 0 1 {name=l_MSK_d lab=srcf}
C {lab_pin.sym} 680 0 0 0 {name=l_MSK_g lab=gsk}
C {lab_pin.sym} 720 30 0 1 {name=l_MSK_s lab=nsk}
C {lab_pin.sym} 720 0 0 1 {name=l_MSK_b lab=VSS}
T {sink, 80 times its reference, 8 mA} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MSKSW
L=0.15
W=240
nf=48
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
C {lab_pin.sym} 720 170 0 1 {name=l_MSKSW_d lab=nsk}
C {lab_pin.sym} 680 200 0 0 {name=l_MSKSW_g lab=PDB}
C {lab_pin.sym} 720 230 0 1 {name=l_MSKSW_s lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l_MSKSW_b lab=VSS}
T {source switch, at most 45 mV at 8 mA} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MKR
L=0.25
W=6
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
C {lab_pin.sym} 1020 -30 0 1 {name=l_MKR_d lab=VBK}
C {lab_pin.sym} 980 0 0 0 {name=l_MKR_g lab=VBK}
C {lab_pin.sym} 1020 30 0 1 {name=l_MKR_s lab=nkr}
C {lab_pin.sym} 1020 0 0 1 {name=l_MKR_b lab=VSS}
T {sink reference, one finger of MSK at 100 uA} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MKRSW
L=0.15
W=3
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
C {lab_pin.sym} 1020 170 0 1 {name=l_MKRSW_d lab=nkr}
C {lab_pin.sym} 980 200 0 0 {name=l_MKRSW_g lab=PDB}
C {lab_pin.sym} 1020 230 0 1 {name=l_MKRSW_s lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l_MKRSW_b lab=VSS}
T {one eightieth of the source switch, same drop} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MBR
L=0.15
W=2.5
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
C {lab_pin.sym} 1320 -30 0 1 {name=l_MBR_d lab=VBF}
C {lab_pin.sym} 1280 0 0 0 {name=l_MBR_g lab=VBF}
C {lab_pin.sym} 1320 30 0 1 {name=l_MBR_s lab=nfr}
C {lab_pin.sym} 1320 0 0 1 {name=l_MBR_b lab=VSS}
T {follower replica at its 40 uA/um, 100 uA} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=RF
W=0.69
L=4.17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l_RF_p lab=nfr}
C {lab_pin.sym} 1300 230 0 0 {name=l_RF_m lab=nfs}
C {lab_pin.sym} 1280 200 0 0 {name=l_RF_b lab=VSS}
T {sets srcf near 0.3 V at 100 uA, which leaves the VBF source 0.4 V at ss 1.62 V; its low resistance lets the gate's DC settle in 45 ns} 1330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=RFSW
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 1 {name=l_RFSW_d lab=nfs}
C {lab_pin.sym} 1280 400 0 0 {name=l_RFSW_g lab=PDB}
C {lab_pin.sym} 1320 430 0 1 {name=l_RFSW_s lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l_RFSW_b lab=VSS}
T {opens the replica so the held VBF draws nothing} 1360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=HS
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l_HS_d lab=srcf}
C {lab_pin.sym} 1580 0 0 0 {name=l_HS_g lab=PD}
C {lab_pin.sym} 1620 30 0 1 {name=l_HS_s lab=KSRCF}
C {lab_pin.sym} 1620 0 0 1 {name=l_HS_b lab=VSS}
T {keep-alive switch, holds srcf in power-down} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=COUT[107:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l_COUT_107_0_t lab=srcf}
C {lab_pin.sym} 1900 30 0 0 {name=l_COUT_107_0_b lab=RFOUT}
T {output coupling, 108 units make 195 pF for the band edge at 50 MHz in the crossing samples; more passes the gate's settling tail to RFOUT (ring at ss 85 C); bottom plate on the pad side} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RKF
W=0.35
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l_RKF_p lab=VBK}
C {lab_pin.sym} 1000 430 0 0 {name=l_RKF_m lab=gsk}
C {lab_pin.sym} 980 400 0 0 {name=l_RKF_b lab=VSS}
T {10 kohm with MSK's 1 pF gate keeps the VBK line's noise, 80 times over, off srcf} 1030 390 0 0 0.2 0.2 {}
