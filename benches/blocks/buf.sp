Kunara output buffer, block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/kunara_buf.spice
.param vdd=1.8
.temp 27

vdd vdd 0 {vdd}
vss vss 0 0

* drive load from a 900 ohm source at its DC level
vload nld 0 dc 1.1 ac 1
rload nld load 900

* bias lines and keep-alive level
ivbf vdd vbf 100u
ivbk vdd vbk 100u
vkeep nkeep 0 0.30
rkeep nkeep ksrcf 300k

* enabled: PD low through 200 ohm
vpd npd 0 0
rpd npd pd 200
vpdb npdb 0 {vdd}
rpdb npdb pdb 200

xdut load rfout vbf vbk ksrcf pd pdb vdd vss kunara_buf
rout rfout 0 50

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"
let v_srcf = v(xdut.srcf)
let v_gate = v(xdut.gate)
echo "v_srcf = $&v_srcf"
echo "v_gate = $&v_gate"
let mb_margin_mv = (@m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let msk_margin_mv = (@m.xdut.xmsk.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmsk.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mbsw_drop_mv = (v(vdd) - v(xdut.dmb))*1e3
let msksw_drop_mv = v(xdut.nsk)*1e3
let gm_mb_ms = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gm]*1e3
echo "mb_margin_mv = $&mb_margin_mv"
echo "msk_margin_mv = $&msk_margin_mv"
echo "mbsw_drop_mv = $&mbsw_drop_mv"
echo "msksw_drop_mv = $&msksw_drop_mv"
echo "gm_mb_ms = $&gm_mb_ms"
ac dec 40 1meg 10g
let av = v(rfout)/v(load)
let av_db = db(av)
meas ac gain_300_db find av_db at=300e6
let yin = (v(nld) - v(load))/900/v(load)
let cin_ff = imag(yin)/(2*pi*frequency)*1e15
meas ac cin_300_ff find cin_ff at=300e6
meas ac g_max max av_db
let g3 = g_max - 3
meas ac f_low_mhz when av_db=g3 rise=1
let flo = f_low_mhz/1e6
echo "gain_300_db = $&gain_300_db"
echo "cin_300_ff = $&cin_300_ff"
echo "f_low_mhz = $&flo"
.endc
.end
