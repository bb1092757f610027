Kunara active-inductor Q-enhancement in the amplifier
.include $ROOT/spice/kunara.spice
.include $ROOT/benches/fixture.spice
.param vdd=1.8

* enabled, reference on, both ports terminated
iref vdd iref 50u
vpd npd 0 0
rpd npd pd 200
rsrc rfin 0 50 noisy=0
vterm rterm 0 0

* add probe currents, all off until a run turns one on
iprobe_load 0 xdut.load dc 0 ac 0
iprobe_ind 0 xdut.xai.ind dc 0 ac 0
iprobe_y 0 xdut.xai.y dc 0 ac 0

* short ind for AC when y alone is probed, which opens the gyrator loop
cshort xdut.xai.ind 0 1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6

* find the operating point
op
let i_r = abs(@m.xdut.xai.xm2.msky130_fd_pr__pfet_01v8[id])
let i_1 = @m.xdut.xai.xm1.msky130_fd_pr__nfet_01v8[id]
let i_3 = @m.xdut.xai.xm3.msky130_fd_pr__nfet_01v8[id]
let gm1 = @m.xdut.xai.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm2 = @m.xdut.xai.xm2.msky130_fd_pr__pfet_01v8[gm]
let gm3 = @m.xdut.xai.xm3.msky130_fd_pr__nfet_01v8[gm]
let v_load = v(xdut.load)
let v_ind = v(xdut.xai.ind)
let v_y = v(xdut.xai.y)
let v_x = v(xdut.xai.x)
let hr_m2 = abs(@m.xdut.xai.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xai.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let hr_m3 = @m.xdut.xai.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xai.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let hr_ms = @m.xdut.xai.xms.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xai.xms.msky130_fd_pr__nfet_01v8[vdsat]
let hr_mpl = abs(@m.xdut.xai.xmpl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xai.xmpl.msky130_fd_pr__pfet_01v8[vdsat])
echo "aiq: operating point, I_R $&i_r A, y $&v_y V, ind $&v_ind V, load $&v_load V"

* stop on an operating point outside its window
let dc_ok = 1
if i_1 < 100u
  let dc_ok = 0
end
if i_1 > 200u
  let dc_ok = 0
end
if i_r < 150u
  let dc_ok = 0
end
if i_r > 500u
  let dc_ok = 0
end
if dc_ok = 0
  echo "aiq: operating point outside its window, no figures"
  quit
end

* keep the operating point past the AC runs
let i_r_ua = i_r*1e6
let i_1_ua = i_1*1e6
let i_3_ua = i_3*1e6
let gm1_ms = gm1*1e3
let gm2_ms = gm2*1e3
let gm3_ms = gm3*1e3
set op_values = ( $&i_r_ua $&gm1_ms $&gm2_ms $&v_y $&v_ind $&v_load $&v_x $&hr_m2 $&hr_m3 $&hr_ms $&hr_mpl $&i_1_ua $&i_3_ua $&gm3_ms )

* probe ind, load and y in turn with the network, then y with ind shorted
echo "aiq: AC runs with RG and CN"
alter iprobe_ind acmag=1
ac dec 100 10meg 10g
alter iprobe_ind acmag=0
alter iprobe_load acmag=1
ac dec 100 10meg 10g
alter iprobe_load acmag=0
alter iprobe_y acmag=1
ac dec 100 10meg 10g
alter cshort capacitance=1
ac dec 100 10meg 10g
alter cshort capacitance=1e-18
alter iprobe_y acmag=0

* short RG and open CN, then probe again
echo "aiq: AC runs with RG shorted and CN open"
alter r.xdut.xai.xrg.rbody resistance=1m
alter r.xdut.xai.xrg.rhead resistance=1m
alter c.xdut.xai.xcn.c1 capacitance=1e-21
show r.xdut.xai.xrg.rbody : resistance
show c.xdut.xai.xcn.c1 : capacitance
alter iprobe_ind acmag=1
ac dec 100 10meg 10g
alter iprobe_ind acmag=0
alter iprobe_load acmag=1
ac dec 100 10meg 10g
alter iprobe_load acmag=0
alter iprobe_y acmag=1
alter cshort capacitance=1
ac dec 100 10meg 10g

* collect the runs in the last plot
let gm1 = $op_values[2]*1e-3
let z_ind_on = ac1.v(xdut.xai.ind)
let z_load_on = ac2.v(xdut.load)
let y_y_on = 1/ac3.v(xdut.xai.y)
let y_yopen_on = 1/ac4.v(xdut.xai.y)
let z_ind_off = ac5.v(xdut.xai.ind)
let y_yopen_off = 1/ac7.v(xdut.xai.y)

* strip RL and the load node from the impedance at ind
* Only RL joins ind to load, so the inductor's own admittance is Y11 + Y12 of the two-port.
let z_ai_on = (ac1.v(xdut.xai.ind)*ac2.v(xdut.load) - ac2.v(xdut.xai.ind)*ac1.v(xdut.load))/(ac2.v(xdut.load) - ac2.v(xdut.xai.ind))
let z_ai_off = (ac5.v(xdut.xai.ind)*ac6.v(xdut.load) - ac6.v(xdut.xai.ind)*ac5.v(xdut.load))/(ac6.v(xdut.load) - ac6.v(xdut.xai.ind))

let re_z_ai_on = real(z_ai_on)
let re_z_ai_off = real(z_ai_off)
let im_z_ai_on = imag(z_ai_on)
let re_z_ind_on = real(z_ind_on)
let re_z_ind_off = real(z_ind_off)
let g_ind_on = real(1/z_ind_on)
let g_load_on = real(1/z_load_on)
let g_y_drive_on = real(y_y_on)
let g_y_net_on = real(y_yopen_on) - gm1
let g_y_net_off = real(y_yopen_off) - gm1
let z_load_mag = mag(z_load_on)

* measure at 50, 300 and 600 MHz
meas ac rs600_on find re_z_ai_on at=600e6
meas ac rs600_off find re_z_ai_off at=600e6
meas ac rind600_on find re_z_ind_on at=600e6
meas ac rind600_off find re_z_ind_off at=600e6
meas ac rs50_on find re_z_ai_on at=50e6
meas ac x300 find im_z_ai_on at=300e6
meas ac z300 find z_load_mag at=300e6
meas ac z10 find z_load_mag at=10e6
let z_peak = vecmax(z_load_mag)
let z_edge = z_peak/sqrt(2)
meas ac f3db when z_load_mag=$&z_edge fall=last

* find the least conductances over the sweep
let gy_min_over_gm1 = vecmin(g_y_net_on)/gm1
let gy_min_off_over_gm1 = vecmin(g_y_net_off)/gm1
let g_ind_min_ms = vecmin(g_ind_on)*1e3
let g_load_min_ms = vecmin(g_load_on)*1e3
let g_y_drive_min_ms = vecmin(g_y_drive_on)*1e3

* print only what was measured
let ok = 1
if length(rs600_on) = 0
  let ok = 0
end
if length(rs600_off) = 0
  let ok = 0
end
if length(x300) = 0
  let ok = 0
end
if length(rind600_on) = 0
  let ok = 0
end
if length(rind600_off) = 0
  let ok = 0
end
if length(rs50_on) = 0
  let ok = 0
end
if length(z300) = 0
  let ok = 0
end
if ok = 0
  echo "aiq: a measurement failed, no figures"
  quit
end

let rs600_on_ohm = rs600_on
let rs600_off_ohm = rs600_off
let rs_ratio = rs600_on/rs600_off
let rs50_on_ohm = rs50_on
let z_ind_600_on_ohm = rind600_on
let z_ind_600_off_ohm = rind600_off
let z_ind_ratio = rind600_on/rind600_off
let l_eff_nh = x300/(2*pi*300e6)*1e9
let z_load_300_ohm = z300
let z_load_peaking_db = 20*log10(z_peak/z10)
echo "i_r_ua = $op_values[1]"
echo "gm1_ms = $op_values[2]"
echo "gm2_ms = $op_values[3]"
echo "gm3_ms = $op_values[14]"
echo "v_y = $op_values[4]"
echo "v_ind = $op_values[5]"
echo "v_load = $op_values[6]"
echo "v_x = $op_values[7]"
echo "hr_m2_v = $op_values[8]"
echo "hr_m3_v = $op_values[9]"
echo "hr_ms_v = $op_values[10]"
echo "hr_mpl_v = $op_values[11]"
echo "i_1_ua = $op_values[12]"
echo "i_3_ua = $op_values[13]"
echo "rs600_on_ohm = $&rs600_on_ohm"
echo "rs600_off_ohm = $&rs600_off_ohm"
echo "rs_ratio = $&rs_ratio"
echo "rs50_on_ohm = $&rs50_on_ohm"
echo "z_ind_600_on_ohm = $&z_ind_600_on_ohm"
echo "z_ind_600_off_ohm = $&z_ind_600_off_ohm"
echo "z_ind_ratio = $&z_ind_ratio"
echo "gy_min_over_gm1 = $&gy_min_over_gm1"
echo "gy_min_off_over_gm1 = $&gy_min_off_over_gm1"
echo "g_ind_min_ms = $&g_ind_min_ms"
echo "g_load_min_ms = $&g_load_min_ms"
echo "g_y_drive_min_ms = $&g_y_drive_min_ms"
echo "z_load_300_ohm = $&z_load_300_ohm"
echo "z_load_peaking_db = $&z_load_peaking_db"
echo "l_eff_nh = $&l_eff_nh"
if length(f3db) = 1
  let f_load_3db_mhz = f3db/1e6
  echo "f_load_3db_mhz = $&f_load_3db_mhz"
else
  echo "aiq: load impedance has no -3 dB edge below 10 GHz"
end

* write the table for plotting
wrdata aiq_table.txt re_z_ai_on re_z_ai_off re_z_ind_on re_z_ind_off g_y_net_on g_y_net_off
echo "aiq: wrote aiq_table.txt"
.endc
.end
