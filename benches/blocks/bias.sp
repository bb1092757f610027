Kunara bias block
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/kunara_bias.spice
.param vdd=1.8
.temp 27

* supply, pad and reference
vdd vdd 0 {vdd}
vpd npdin 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
rpd npdin pdin 200
iref vdd iref pwl(0 0 1u 0 1.001u 50u 2u 50u 2.001u 0)

xdut iref pdin pd pdb vbt vbg vbc vbpl vbs vbq vbf vbk ksrc kgate kload ksrcf vdd 0 kunara_bias

* leaf switch gates
cpd pd 0 1p
cpdb pdb 0 1p

* leaf diode references, 2 pF of wiring and gates on each line
cvbt vbt 0 2p
vmvbt vbt dvbt 0
xdvbt dvbt dvbt 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
cvbg vbg 0 2p
vmvbg vbg dvbg 0
xdvbg dvbg dvbg svbg 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsvbg svbg pdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* in power-down the leaf opens its VBG replica and holds the gate behind VBG at KGATE through 21 kohm
xhvbg kgate pd hvbg 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rhvbg hvbg vbg 21k
* the cascode gate line is a sink, loaded by the leaf's 5 kohm from VDD
cvbc vbc 0 2p
vmvbc dvbc vbc 0
rvbc vdd dvbc 5k
cvbs vbs 0 2p
vmvbs vbs dvbs 0
xdvbs dvbs dvbs 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* VBQ carries the leaf's 9.8 pF, and its diode opens in power-down so that the block holds the line
cvbq vbq 0 9.8p
vmvbq vbq dvbq 0
xdvbq dvbq dvbq svbq 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsvbq svbq pdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvbk vbk 0 2p
vmvbk vbk dvbk 0
xdvbk dvbk dvbk 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
cvbf vbf 0 2p
vmvbf vbf dvbf 0
xdvbf dvbf dvbf svbf 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* the leaf opens its VBF replica in power-down so that the divider holds VBF
xsvbf svbf pdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvbpl vbpl 0 2p
vmvbpl dvbpl vbpl 0
xdvbpl dvbpl dvbpl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* keep-alive lines see the leaf switches only
cksrc ksrc 0 0.2p
ckload kload 0 0.2p
ckgate kgate 0 0.2p
cksrcf ksrcf 0 0.2p

.save v(pdin) v(ksrc) v(kload) v(ksrcf) v(vbt) v(vbg) v(vbc) v(vbpl) v(vbs) v(vbq) v(vbf) v(vbk) i(vdd) i(vmvbt) i(vmvbg) i(vmvbc) i(vmvbpl) i(vmvbs) i(vmvbq) i(vmvbf) i(vmvbk)
.save @m.xdut.xmn0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmnc0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmnpl.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnpl.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmnw.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnw.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmnvc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnvc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmncvc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmncvc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmp0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpc0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpct.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpct.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpcs.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpk.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpk.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpck.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpck.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpq.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpq.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpf.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpf.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpw0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpw0.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmpwg.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpwg.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
tran 0.1n 2.2u

* resample on a fixed grid so that windows are plain index ranges
linearize
let step = 0.1n
let index = vector(length(time))
let on_first = 1.95u/step
let on_last = 1.999u/step
let off_first = 0.95u/step
let off_last = 0.999u/step

* check that the pad fell where the stimulus puts it
let pad_half = vecmax(v(pdin)) / 2
let pad_low = (index gt 1.0u/step) * (v(pdin) lt pad_half) * (index lt 1.5u/step)
let pad_fall = (vecmax(pad_low * (2u/step - index)) gt 0) * (2u/step - vecmax(pad_low * (2u/step - index)))
let t_pad = pad_fall * step

* line currents and supply currents
let supply = -i(vdd)
let on_ma = mean(supply[on_first, on_last]) * 1e3
let off_ua = mean(supply[off_first, off_last]) * 1e6
let vbt_line = i(vmvbt)
let vbt_ua = mean(vbt_line[on_first, on_last]) * 1e6
let vbt_v = mean(v(vbt)[on_first, on_last])
let vbg_line = i(vmvbg)
let vbg_ua = mean(vbg_line[on_first, on_last]) * 1e6
let vbg_v = mean(v(vbg)[on_first, on_last])
let vbc_line = i(vmvbc)
let vbc_ua = mean(vbc_line[on_first, on_last]) * 1e6
let vbc_v = mean(v(vbc)[on_first, on_last])
let vbpl_line = i(vmvbpl)
let vbpl_ua = mean(vbpl_line[on_first, on_last]) * 1e6
let vbpl_v = mean(v(vbpl)[on_first, on_last])
let vbs_line = i(vmvbs)
let vbs_ua = mean(vbs_line[on_first, on_last]) * 1e6
let vbs_v = mean(v(vbs)[on_first, on_last])
let vbq_line = i(vmvbq)
let vbq_ua = mean(vbq_line[on_first, on_last]) * 1e6
let vbq_v = mean(v(vbq)[on_first, on_last])
let vbf_line = i(vmvbf)
let vbf_ua = mean(vbf_line[on_first, on_last]) * 1e6
let vbf_v = mean(v(vbf)[on_first, on_last])
let vbk_line = i(vmvbk)
let vbk_ua = mean(vbk_line[on_first, on_last]) * 1e6
let vbk_v = mean(v(vbk)[on_first, on_last])

* recharge, the last sample outside 2% of the settled current after the pad falls
let window = (index gt pad_fall) * (index lt on_first)
let vbt_out = window * (abs(vbt_line - vbt_ua * 1e-6) gt 0.02 * vbt_ua * 1e-6)
let vbt_last = vecmax(vbt_out * index)
let trec_vbt_ns = (vbt_last - pad_fall) * step * 1e9
let vbg_out = window * (abs(vbg_line - vbg_ua * 1e-6) gt 0.02 * vbg_ua * 1e-6)
let vbg_last = vecmax(vbg_out * index)
let trec_vbg_ns = (vbg_last - pad_fall) * step * 1e9
let vbc_out = window * (abs(vbc_line - vbc_ua * 1e-6) gt 0.02 * vbc_ua * 1e-6)
let vbc_last = vecmax(vbc_out * index)
let trec_vbc_ns = (vbc_last - pad_fall) * step * 1e9
let vbpl_out = window * (abs(vbpl_line - vbpl_ua * 1e-6) gt 0.02 * vbpl_ua * 1e-6)
let vbpl_last = vecmax(vbpl_out * index)
let trec_vbpl_ns = (vbpl_last - pad_fall) * step * 1e9
let vbs_out = window * (abs(vbs_line - vbs_ua * 1e-6) gt 0.02 * vbs_ua * 1e-6)
let vbs_last = vecmax(vbs_out * index)
let trec_vbs_ns = (vbs_last - pad_fall) * step * 1e9
let vbq_out = window * (abs(vbq_line - vbq_ua * 1e-6) gt 0.02 * vbq_ua * 1e-6)
let vbq_last = vecmax(vbq_out * index)
let trec_vbq_ns = (vbq_last - pad_fall) * step * 1e9
let vbf_out = window * (abs(vbf_line - vbf_ua * 1e-6) gt 0.02 * vbf_ua * 1e-6)
let vbf_last = vecmax(vbf_out * index)
let trec_vbf_ns = (vbf_last - pad_fall) * step * 1e9
let vbk_out = window * (abs(vbk_line - vbk_ua * 1e-6) gt 0.02 * vbk_ua * 1e-6)
let vbk_last = vecmax(vbk_out * index)
let trec_vbk_ns = (vbk_last - pad_fall) * step * 1e9

* held levels at the end of power-down
let ksrc_hold_v = mean(v(ksrc)[off_first, off_last])
let kload_hold_v = mean(v(kload)[off_first, off_last])
let ksrcf_hold_v = mean(v(ksrcf)[off_first, off_last])
let vbf_hold_v = mean(v(vbf)[off_first, off_last])
let vbq_hold_v = mean(v(vbq)[off_first, off_last])
let vbg_hold_v = mean(v(vbg)[off_first, off_last])

* mirror headroom at the on operating point
let mn0_margin_mv = (abs(@m.xdut.xmn0.msky130_fd_pr__nfet_01v8[vds][on_last]) - abs(@m.xdut.xmn0.msky130_fd_pr__nfet_01v8[vdsat][on_last])) * 1e3
let mnc0_margin_mv = (abs(@m.xdut.xmnc0.msky130_fd_pr__nfet_01v8[vds][on_last]) - abs(@m.xdut.xmnc0.msky130_fd_pr__nfet_01v8[vdsat][on_last])) * 1e3
let mnpl_margin_mv = (abs(@m.xdut.xmnpl.msky130_fd_pr__nfet_01v8[vds][on_last]) - abs(@m.xdut.xmnpl.msky130_fd_pr__nfet_01v8[vdsat][on_last])) * 1e3
let mnp_margin_mv = (abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds][on_last]) - abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat][on_last])) * 1e3
let mnw_margin_mv = (abs(@m.xdut.xmnw.msky130_fd_pr__nfet_01v8[vds][on_last]) - abs(@m.xdut.xmnw.msky130_fd_pr__nfet_01v8[vdsat][on_last])) * 1e3
let mnvc_margin_mv = (abs(@m.xdut.xmnvc.msky130_fd_pr__nfet_01v8[vds][on_last]) - abs(@m.xdut.xmnvc.msky130_fd_pr__nfet_01v8[vdsat][on_last])) * 1e3
let mncvc_margin_mv = (abs(@m.xdut.xmncvc.msky130_fd_pr__nfet_01v8[vds][on_last]) - abs(@m.xdut.xmncvc.msky130_fd_pr__nfet_01v8[vdsat][on_last])) * 1e3
let mp0_margin_mv = (abs(@m.xdut.xmp0.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmp0.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpc0_margin_mv = (abs(@m.xdut.xmpc0.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpc0.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpt_margin_mv = (abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpct_margin_mv = (abs(@m.xdut.xmpct.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpct.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mps_margin_mv = (abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpcs_margin_mv = (abs(@m.xdut.xmpcs.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpcs.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpk_margin_mv = (abs(@m.xdut.xmpk.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpk.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpck_margin_mv = (abs(@m.xdut.xmpck.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpck.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpq_margin_mv = (abs(@m.xdut.xmpq.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpq.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpf_margin_mv = (abs(@m.xdut.xmpf.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpf.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpw0_margin_mv = (abs(@m.xdut.xmpw0.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpw0.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3
let mpwg_margin_mv = (abs(@m.xdut.xmpwg.msky130_fd_pr__pfet_01v8[vds][on_last]) - abs(@m.xdut.xmpwg.msky130_fd_pr__pfet_01v8[vdsat][on_last])) * 1e3

* report
if pad_fall gt 0
  echo "on_ma = $&on_ma"
  echo "off_ua = $&off_ua"
  echo "vbt_ua = $&vbt_ua"
  echo "vbg_ua = $&vbg_ua"
  echo "vbc_ua = $&vbc_ua"
  echo "vbpl_ua = $&vbpl_ua"
  echo "vbs_ua = $&vbs_ua"
  echo "vbq_ua = $&vbq_ua"
  echo "vbf_ua = $&vbf_ua"
  echo "vbk_ua = $&vbk_ua"
  echo "vbt_v = $&vbt_v"
  echo "vbg_v = $&vbg_v"
  echo "vbc_v = $&vbc_v"
  echo "vbpl_v = $&vbpl_v"
  echo "vbs_v = $&vbs_v"
  echo "vbq_v = $&vbq_v"
  echo "vbf_v = $&vbf_v"
  echo "vbk_v = $&vbk_v"
  if vbt_last lt on_first - 1
    echo "trec_vbt_ns = $&trec_vbt_ns"
  else
    echo "note: vbt did not settle within 2% before the window closed"
  end
  if vbg_last lt on_first - 1
    echo "trec_vbg_ns = $&trec_vbg_ns"
  else
    echo "note: vbg did not settle within 2% before the window closed"
  end
  if vbc_last lt on_first - 1
    echo "trec_vbc_ns = $&trec_vbc_ns"
  else
    echo "note: vbc did not settle within 2% before the window closed"
  end
  if vbpl_last lt on_first - 1
    echo "trec_vbpl_ns = $&trec_vbpl_ns"
  else
    echo "note: vbpl did not settle within 2% before the window closed"
  end
  if vbs_last lt on_first - 1
    echo "trec_vbs_ns = $&trec_vbs_ns"
  else
    echo "note: vbs did not settle within 2% before the window closed"
  end
  if vbq_last lt on_first - 1
    echo "trec_vbq_ns = $&trec_vbq_ns"
  else
    echo "note: vbq did not settle within 2% before the window closed"
  end
  if vbf_last lt on_first - 1
    echo "trec_vbf_ns = $&trec_vbf_ns"
  else
    echo "note: vbf did not settle within 2% before the window closed"
  end
  if vbk_last lt on_first - 1
    echo "trec_vbk_ns = $&trec_vbk_ns"
  else
    echo "note: vbk did not settle within 2% before the window closed"
  end
  echo "ksrc_hold_v = $&ksrc_hold_v"
  echo "kload_hold_v = $&kload_hold_v"
  echo "ksrcf_hold_v = $&ksrcf_hold_v"
  echo "vbf_hold_v = $&vbf_hold_v"
  echo "vbq_hold_v = $&vbq_hold_v"
  echo "vbg_hold_v = $&vbg_hold_v"
  echo "mn0_margin_mv = $&mn0_margin_mv"
  echo "mnc0_margin_mv = $&mnc0_margin_mv"
  echo "mnpl_margin_mv = $&mnpl_margin_mv"
  echo "mnp_margin_mv = $&mnp_margin_mv"
  echo "mnw_margin_mv = $&mnw_margin_mv"
  echo "mnvc_margin_mv = $&mnvc_margin_mv"
  echo "mncvc_margin_mv = $&mncvc_margin_mv"
  echo "mp0_margin_mv = $&mp0_margin_mv"
  echo "mpc0_margin_mv = $&mpc0_margin_mv"
  echo "mpt_margin_mv = $&mpt_margin_mv"
  echo "mpct_margin_mv = $&mpct_margin_mv"
  echo "mps_margin_mv = $&mps_margin_mv"
  echo "mpcs_margin_mv = $&mpcs_margin_mv"
  echo "mpk_margin_mv = $&mpk_margin_mv"
  echo "mpck_margin_mv = $&mpck_margin_mv"
  echo "mpq_margin_mv = $&mpq_margin_mv"
  echo "mpf_margin_mv = $&mpf_margin_mv"
  echo "mpw0_margin_mv = $&mpw0_margin_mv"
  echo "mpwg_margin_mv = $&mpwg_margin_mv"
else
  echo "error: the pad never fell, no figures printed"
end
.endc
.end
