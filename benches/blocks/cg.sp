kunara_cg block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/kunara_cg.spice

.param vdd=1.8
.param vload={0.611*vdd}
.temp 27

* supplies and the load held by a source
vdd vdd 0 {vdd}
vss vss 0 0
vload load 0 {vload}

* bias lines
ibt vdd vbt 100u
ibg vdd vbg 25u
ibc vbc 0 25u

* keep-alive level and power-down
vkeep keep 0 0.40
rkeep keep ksrc 300k
vgkeep gkeep 0 {0.72*vdd}
rgkeep gkeep kgate 300k
vpd pd_drive 0 0
rpd pd_drive pd 200
vpdb pdb_drive 0 {vdd}
rpdb pdb_drive pdb 200

* 50 ohm port
vin port 0 dc 0 ac 1
rsource port rfin 50

* output current as a voltage for .noise
hout iout 0 vload 1

xdut rfin load vbt vbg vbc ksrc kgate pd pdb vdd vss kunara_cg

.control
set num_threads=1

* operating point
op
let i_load = -i(vload)
let v_src = v(xdut.src)
let v_dcg = v(xdut.cg_drain)
let i_load_ma = i_load*1e3
let idd_ma = (i_load - i(vdd))*1e3
let mt_mv = (@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mcg_mv = (@m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mcas_mv = (@m.xdut.xmcas.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcas.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let switch_mv = v(xdut.tail)*1e3
let in_window = 0
let in_window = length(i_load) > 0
let in_window = in_window and i_load > 1.2e-3 and i_load < 1.8e-3
let in_window = in_window and v_src > 0.25 and v_src < 0.65
let in_window = in_window and v_dcg > v_src and v_dcg < v(load)

* keep the operating point only if it sits in its window
if in_window
  set r_i_load = "$&i_load_ma"
  set r_idd = "$&idd_ma"
  set r_src = "$&v_src"
  set r_dcg = "$&v_dcg"
  set r_vbt = "$&v(vbt)"
  set r_vbg = "$&v(vbg)"
  set r_vbc = "$&v(vbc)"
  set r_mt = "$&mt_mv"
  set r_mcg = "$&mcg_mv"
  set r_mcas = "$&mcas_mv"
  set r_switch = "$&switch_mv"
else
  echo "error: operating point outside its window, no figures printed"
end

* spot frequencies
destroy all
ac lin 1 100meg 100meg
let zin = v(rfin)/((v(port)-v(rfin))/50)
let s11 = db(mag((zin-50)/(zin+50)))
if length(s11) > 0
  set r_s11_100 = "$&s11"
end

destroy all
ac lin 1 300meg 300meg
let zin = v(rfin)/((v(port)-v(rfin))/50)
let s11 = db(mag((zin-50)/(zin+50)))
let rin = real(zin)
let gm = mag(i(vload)/v(rfin))*1e3
if length(s11) > 0
  set r_s11_300 = "$&s11"
  set r_rin = "$&rin"
  set r_gm = "$&gm"
end

destroy all
ac lin 1 600meg 600meg
let zin = v(rfin)/((v(port)-v(rfin))/50)
let s11 = db(mag((zin-50)/(zin+50)))
if length(s11) > 0
  set r_s11_600 = "$&s11"
end

* worst match over the band
destroy all
ac lin 51 100meg 600meg
let zin = v(rfin)/((v(port)-v(rfin))/50)
let s11 = db(mag((zin-50)/(zin+50)))
if length(s11) = 51
  let s11_max = vecmax(s11)
  set r_s11_max = "$&s11_max"
end

* noise factor with an ideal load
destroy all
noise v(iout) vin lin 1 300meg 300meg 1
let source_sq = onoise_rsource^2
let f_stage = onoise_spectrum^2/source_sq
let f_mcg = onoise.m.xdut.xmcg.msky130_fd_pr__nfet_01v8^2/source_sq
let f_mt = onoise.m.xdut.xmt.msky130_fd_pr__nfet_01v8^2/source_sq
let f_rest = f_stage - 1 - f_mcg - f_mt
if length(f_rest) > 0
  set r_f_stage = "$&f_stage"
  set r_f_mcg = "$&f_mcg"
  set r_f_mt = "$&f_mt"
  set r_f_rest = "$&f_rest"
end

* report
if $?r_src
  echo "i_load_ma = $r_i_load"
  echo "idd_ma = $r_idd"
  echo "v_src = $r_src"
  echo "v_dcg = $r_dcg"
  echo "v_vbt = $r_vbt"
  echo "v_vbg = $r_vbg"
  echo "v_vbc = $r_vbc"
  echo "mt_vds_vdsat_mv = $r_mt"
  echo "mcg_vds_vdsat_mv = $r_mcg"
  echo "mcas_vds_vdsat_mv = $r_mcas"
  echo "switch_drop_mv = $r_switch"
  if $?r_rin
    echo "rin_ohm = $r_rin"
    echo "gm_ms = $r_gm"
    echo "s11_db_300 = $r_s11_300"
  end
  if $?r_s11_100
    echo "s11_db_100 = $r_s11_100"
  end
  if $?r_s11_600
    echo "s11_db_600 = $r_s11_600"
  end
  if $?r_s11_max
    echo "s11_max_db = $r_s11_max"
  end
  if $?r_f_stage
    echo "f_stage = $r_f_stage"
    echo "f_mcg = $r_f_mcg"
    echo "f_mt = $r_f_mt"
    echo "f_rest = $r_f_rest"
  end
end
.endc
.end
