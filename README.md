# Kunara

Kunara is a 50 ohm broadband amplifier with no passive inductor, for the receive front end of a
duty-cycled sub-GHz transceiver, built in SKY130 at 1.8 V. Drawn and extracted, it gives 16.8 dB of
S21 at 300 MHz at the typical corner and at least 14.8 dB over the corners, at least 12.4 dB from 50
to 600 MHz in the worst mismatch sample of the worst crossing of the corners, with a band from about 27 MHz to 627 MHz or more, and it
powers down between bursts; its wake-up after enable is still slower than the specification's 100 ns (Results). A
cascoded common-gate stage gives the 50 ohm input match. Its load is a current source in parallel
with a resistor and a cascode active inductor, whose loss is cancelled by an RC-feedback cascode
(Q-enhancement) in the plan; the design notes say how far it is from that in this version. An AC-coupled source follower drives the 50 ohm output, and a bias block mirrors
a reference current, trims the inductor's bias with a 3-bit word and powers everything down.

```
                              kunara_ai
                  VDD ─ MPL ─┐      ┌─ RL ─ ind ─ active inductor (M2, M1, M3, MS, CX, CY, RG, CN) ─ VDD
                             │      │
 RFIN ─┤CIN├─ src ─ MCG ─ MCAS ─ load ─┤CC├─ gate ─ MB ─ srcf ─┤COUT├─ RFOUT
        kunara_cg   │                          │ RB          │  kunara_buf
                    MT                         VBF           MSK
 IREF, PD, TRIM[2:0] ─ kunara_bias ─ line currents VBT VBG VBC VBPL VBS VBQ VBF VBK, PD, PDB, keep-alive taps
```

Kunara has no synthesised logic. PD is buffered by transistor-level inverters in the bias block,
and TRIM switches current-source legs directly, so there is no RTL, no OpenROAD flow and no logic
fault to plant.

## Results

The extracted column is `signoff run signoff/kunara.toml` of commit 5fc11dc on the drawn top cell,
extracted by Magic with capacitance only, at the corners tt_1v80_27, ss_1v62_m40, ss_1v62_85,
ff_1v98_m40 and ff_1v98_85, with 20 mismatch samples for the mismatch rows; its verdict is SIGNOFF
OPEN, because wake and held_levels are unmet and stand in `signoff/pending` with their reasons and
attempts, and its two planted circuit slips were caught. The schematic column is `make schematic`
on the same commit: every bench at the five corners on the flat schematic, with no wire loads and
no mismatch samples. Each figure is the worst over the corners that its row names (the crossing
rows run at ff_1v98_85 with VDD at 1.62 V).

| Row | Limit | Schematic, worst corner | Extracted, worst corner | Status |
|---|---|---|---|---|
| function_tt: transient gain of a 300 MHz, -40 dBm tone after enable, typical corner alone | at least 12 dB | 17.5515 dB (tt_1v80_27) | 16.786 dB (tt_1v80_27) | met |
| function: transient gain of a 300 MHz, -40 dBm tone after enable | at least 12 dB | 15.3555 dB (ff_1v98_85) | 14.761 dB (ff_1v98_85) | met |
| s21: S21 at 300 MHz | at least 12 dB | 15.4414 dB (ff_1v98_85) | 14.826 dB (ff_1v98_85) | met |
| f_high: upper -3 dB frequency, from the peak of S21 | at least 600 MHz | 804.407 MHz (ss_1v62_85) | 627.09 MHz (ss_1v62_85) | met |
| f_low: lower -3 dB frequency, from the peak of S21 | at most 50 MHz | 38.1703 MHz (tt_1v80_27) | 26.889 MHz (ff_1v98_85) | met |
| s11: worst S11 from 100 to 600 MHz | at most -10 dB | -15.2191 dB (ff_1v98_m40) | -12.35 dB (ff_1v98_m40) | met |
| nf: noise figure at 300 MHz from .noise, source at 290 K | at most 9 dB | 8.777 dB (ff_1v98_85) | 8.7061 dB (ff_1v98_85) | met |
| k: least Rollett K from 10 MHz to 10 GHz | at least 1 | 25.8915 (ff_1v98_m40) | 44.644 (ff_1v98_m40) | met |
| k_mismatch: least Rollett K from 10 MHz to 10 GHz, every mismatch sample | at least 1 | not run (mismatch) | 41.396 (ff_1v98_m40 sample 5) | met |
| stability: output peak-to-peak 300 to 400 ns after enable, input terminated | at most 1 mV | 0.290433 mV (ss_1v62_85) | 0.34527 mV (ss_1v62_85) | met |
| stability_mismatch: output peak-to-peak 300 to 400 ns after enable, input terminated, every mismatch sample | at most 1 mV | not run (mismatch) | 0.18835 mV (tt_1v80_27 sample 5) | met |
| wake: time from enable until the output stays within 1 dB of the first enable's settled amplitude, after the infinite sleep and sleeps of 10 ns to 1 us | at most 100 ns | 163.333 ns (ff_1v98_85) | 136.67 ns (ss_1v62_m40) | missed |
| startup: transient gain of a 300 MHz, -40 dBm tone after a supply ramp with PD low | at least 12 dB | 15.6905 dB (ff_1v98_85) | 15.098 dB (ff_1v98_85) | met |
| power_on: power enabled, VDD and IREF together | at most 30 mW | 17.2354 mW (tt_1v80_27) | 17.236 mW (tt_1v80_27) | met |
| power_off: supply current with PD asserted | at most 2 uA | 0.876553 uA (ff_1v98_85) | 0.87765 uA (ff_1v98_85) | met |
| headroom: supply drop below the corner's VDD at which S21 at 300 MHz first moves by 1 dB either way | at least 100 mV | 125.2 mV (ss_1v62_85) | 132.5 mV (ss_1v62_85) | met |
| model: \|S21 of the SystemVerilog model - S21 of the transistors\| at 300 MHz | at most 0.5 dB | not run | 0.1268 dB (ss_1v62_85) | met |
| nf_stretch: noise figure at 300 MHz, typical | at most 7 dB | 7.9179 dB (tt_1v80_27) | 7.8846 dB (tt_1v80_27) | missed (stretch) |
| f_high_stretch: upper -3 dB frequency | at least 900 MHz | 804.407 MHz (ss_1v62_85) | 627.09 MHz (ss_1v62_85) | missed (stretch) |
| stability_kick: ring left at y 20 to 98 ns after a 100 fC kick into y, settling tail removed | at most 1 mV | 0.0713611 mV (ff_1v98_85) | 0.077371 mV (ff_1v98_85) | met |
| stability_kick_mismatch: ring left at y after a 100 fC kick, every mismatch sample | at most 1 mV | not run (mismatch) | 0.071312 mV (ff_1v98_m40 sample 9) | met |
| s21_ff_1v62_85: S21 at 300 MHz, fast, 1.62 V, 85 C | at least 12 dB | 14.5682 dB (ff_1v98_85 vdd=1.62) | 13.989 dB (ff_1v98_85 vdd=1.62) | met |
| s21_mismatch_ff_1v62_85: S21 at 300 MHz, fast, 1.62 V, 85 C, every mismatch sample | at least 12 dB | not run (mismatch) | 13.551 dB (ff_1v98_85 vdd=1.62 sample 2) | met |
| f_high_ff_1v62_85: upper -3 dB frequency, fast, 1.62 V, 85 C | at least 600 MHz | 1022.935 MHz (ff_1v98_85 vdd=1.62) | 773.22 MHz (ff_1v98_85 vdd=1.62) | met |
| s11_ff_1v62_85: worst S11 from 100 to 600 MHz, fast, 1.62 V, 85 C | at most -10 dB | -16.6486 dB (ff_1v98_85 vdd=1.62) | -12.612 dB (ff_1v98_85 vdd=1.62) | met |
| nf_ff_1v62_85: noise figure at 300 MHz, source at 290 K, fast, 1.62 V, 85 C | at most 9 dB | 8.9468 dB (ff_1v98_85 vdd=1.62) | 8.889 dB (ff_1v98_85 vdd=1.62) | met |
| headroom_ff_1v62_85: supply drop below 1.62 V at which S21 first moves by 1 dB, fast, 85 C | at least 100 mV | 147.9 mV (ff_1v98_85 vdd=1.62) | 154.8 mV (ff_1v98_85 vdd=1.62) | met |
| s21_band: least S21 from 50 to 600 MHz | at least 12 dB | 14.0412 dB (ff_1v98_85) | 13.62 dB (ff_1v98_85) | met |
| s21_band_ff_1v62_85: least S21 from 50 to 600 MHz, fast, 1.62 V, 85 C | at least 12 dB | 13.1688 dB (ff_1v98_85 vdd=1.62) | 12.787 dB (ff_1v98_85 vdd=1.62) | met |
| s21_band_mismatch_ff_1v62_85: least S21 from 50 to 600 MHz, fast, 1.62 V, 85 C, every mismatch sample | at least 12 dB | not run (mismatch) | 12.378 dB (ff_1v98_85 vdd=1.62 sample 2) | met |
| held_levels: largest difference between a held node before an enable (after the infinite sleep and sleeps of 10 ns to 1 us) and its level while on | at most 200 mV | 592.9 mV (ff_1v98_85) | 724.3 mV (ff_1v98_m40) | missed |
| model_table: largest difference between the model's committed parameters and those just measured on the transistors | at most 5% | not run | 0.005 % (ss_1v62_m40) | met |

The model row compares the committed model, whose parameters come from block benches, with the
transistors' S21 at 300 MHz (design notes, "Model row that could not fail"); at 50 and 600 MHz the
same run reads the model within 0.14 and 0.25 dB, and its input-referred 1 dB compression point
lies between -20.1 and -15.7 dBm. The burst judges six sleeps, so wake and
held_levels are not comparable with the last version's figures; after a 1 ms sleep at ff_1v98_85
(`make long-sleep`, doc/long_sleep.md) the enable reads 133 ns, as after the infinite sleep.

The drawn cell's own configuration, `signoff run signoff/kunara_drawn.toml` of the same commit,
ends SIGNOFF PASS: zero DRC errors in Magic and KLayout, an LVS match, s21_drawn 14.83 dB at
ff_1v98_85 (at least 12 dB), and its planted layout slip caught.

The technique's rows run on the schematic with its wire loads (`signoff run
signoff/kunara_schematic.toml` of the same commit): technique 0.874 to 0.909 (at least 1.15) and
q_enhancement 1.00 to 1.36 (at most 0.85) are unmet and pending, and y_conductance (-0.041 at worst,
at least -0.5) is met. Their fourth attempts (design notes, "Q-enhancement bounded by gm3 at
0.15 mA") show that with M3 at 0.15 mA even an ideal network lowers the series resistance by only
about 3% at ss_1v62_85 and 9% at tt_1v80_27 (what-ifs with ideal elements on the schematic),
against the 15% that the row asks.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; one supply, one ground |
| RFIN | input | 50 ohm input, DC-blocked on chip by CIN (140 pF) |
| RFOUT | output | 50 ohm output, DC-blocked on chip by COUT (150 pF) |
| IREF | input | 50 uA reference current sunk into the amplifier; drop it to 0 while PD is high |
| PD | input | power-down, active high, 1.8 V CMOS, asynchronous |
| TRIM2, TRIM1, TRIM0 | input | static trim of the active inductor's bias current; nominal code 100 |

The top cell is `.subckt kunara VDD VSS RFIN RFOUT IREF PD TRIM2 TRIM1 TRIM0` in
`spice/kunara.spice`.

## How it works

**Input stage (kunara_cg).** MCG is a common-gate device at about 1.5 mA whose gm + gmb of about
20 mS sets the 50 ohm input resistance. MT sinks the stage current from src, and MCAS cascodes MCG
into the load. MT is mirrored 15:1 from a reference device in the same cell. MCG's gate is set by
a replica (MCG and MT in small copies) and filtered by RGF and CGATE, because the gate must be an
AC ground at 300 MHz. MCAS's gate sits 30 mV below VDD through a 1 kohm resistor that carries a
line current, because load follows VDD.

**Load and Q-enhancement (kunara_ai).** MPL supplies about 1.2 mA of the stage current into load.
The remaining 0.3 mA (I_R) flows through RL (428 ohm) and the active inductor: M2 (pfet from VDD
into ind, gate at y) and M1 (nfet follower from ind to y, body on its source in deep n-well). Node
ind then looks like R_AI + sL with R_AI = (1/gm2)(1 + g_y/gm1) and L = C_y/(gm1 gm2). The
conductance g_y at y is the inductor's loss. MS sinks M1's current (0.15 mA) from y through M3,
the gain-boosting cascode. RG in series with M3's gate, CN from its gate to y, and CX at its source
(node x) make a negative conductance at y in the middle of the band, which lifted the upper band
edge by about 15% at the typical corner before the load was retuned for the drawn wiring; with CY
at 0.59 pF the network's own capacitance at y now over-peaks the inductor and lowers the edge
(Results). Above about 550 MHz the network turns into loss, so at
600 MHz the inductor's series resistance is higher with it than without. M3 runs at M1's own
current, because any current pushed into y to raise gm3 costs more noise than the network saves.
CY (0.59 pF) at y sets L to shunt-peak the drawn capacitance at load. TRIM switches binary legs of
MPL, which moves I_R and with it gm2, R_AI and L. MPL's gate line is filtered by RPLF and CPL
(1.25 pF), because the line's own noise would otherwise reach load 15 times over.

**Output buffer (kunara_buf).** CC (1.8 pF) couples load to the gate of MB, an 8 mA source follower
that drives RFOUT through COUT. RB (7.8 kohm) biases the gate from VBF, which a replica of MB (at MB's
current density, over a resistor that sets srcf) generates, so srcf sits near 0.3 V at every
corner. MSK sinks the follower's current, mirrored 80:1 from its reference.

**Bias and power-down (kunara_bias).** IREF enters a cascoded nfet diode and is mirrored into
line currents. Each line feeds a diode or replica inside the leaf that it biases, next to the
device it mirrors, so each mirror pair sits in one cell. With PD high every line current stops,
the lines go to the rail that turns their devices off, IREF's path opens, and series switches open
MT, MSK and MB at their sources or drains and M2 at its source. A res_high_po divider of 2.6 Mohm holds the nodes that nothing drives in
power-down (src, load, srcf, VBF, MCG's gate and M3's gate), so that the coupling capacitors stay
charged and the amplifier wakes from levels within about 0.2 V of its on-levels.

## Architecture

The input stage, load, buffer and bias block are those of the plan ("Kunara architecture",
section Blocks), with the changes below. Operating points are from the schematic runs named.

Each bias line is a current that a diode or replica in the leaf turns into a gate voltage, not a
gate voltage from the bias block, so that each mirror and its reference sit in one cell and can be
drawn common-centroid. The held nodes' switches sit in the leaves, which gives kunara_cg the ports
KSRC and KGATE, kunara_ai the port KLOAD and kunara_buf the port KSRCF.

The load runs without a boost current into y. The first version pushed 0.73 mA into y through a
pfet (MPX) so that M3 carried 0.87 mA and gm3 was about 14 mS while M1 kept 0.15 mA as the
difference of two large currents. That current and MS's cost about 1.5 of F, and M1's current
spread 9.7% (1 sigma). Now MS sinks exactly M1's current, mirrored 25:8 from MSR on the 50 uA VBS
line, and M3 (36/9 at L 0.15) carries the same 0.15 mA. The network is CX 0.72 pF, CN 85 fF and
RG 1.9 kohm. MCG is twice as wide (220/44 at L 0.15) at the same 1.5 mA, a higher gm/Id, which was
the strongest single lever on noise.

The drawn wiring put about 170 fF on load and 50 fF on the follower's gate, against the plan's
45 fF, so RL is 428 ohm, CY is 0.59 pF to shunt-peak the load, CC is one 1.8 pF unit with RB at
7.8 kohm, and the follower runs at 8 mA to win back the gain. The table gives Vds - Vdsat from the
headroom bench on the extracted top cell (`signoff run signoff/kunara.toml`) and the noise figure
from the same run.

| Quantity | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 at 1.62 V |
|---|---|---|---|
| Vds - Vdsat of MT, MCG, MCAS (mV) | 131, 389, 381 | 141, 193, 380 | 78, 295, 384 |
| Vds - Vdsat of MPL, M2, M3, MS (mV) | 131, 124, 357, 177 | 243, 224, 122, 128 | 15, 42, 258, 205 |
| Vds - Vdsat of MB, MSK (mV) | 1286, 141 | 1105, 164 | 1100, 108 |
| Noise figure (dB) | 7.75 | 6.71 | 8.75 |

At the fast, hot corner MPL and M2 sit closest to Vdsat at any supply, because their drops follow
Vsg2 - Vgs1 and not VDD (design review, N3); the headroom rows still hold there.

The technique is judged on the whole amplifier: f_high with the network over f_high with RG
shorted and CN open must be at least 1.15 at every corner. The same network on MCAS was tried in a
scratch copy and lowered f_high in every size tried, so it is not used.

VBC, MCAS's gate, is a resistor from VDD that carries a line current which the bias block sinks,
not a replica, because a replica needed more than the supply at slow, 1.62 V with MCAS's body on
VSS. MCG's gate and M3's gate are held near their on-levels in power-down, which needs a series
switch in MQ's source and a switch that turns MCAS off. M2 is opened at its source in power-down
instead of having y pulled to VDD, so that y rests near its on-level for the next burst.

## Leaf cells

| Cell | Schematic | Function |
|---|---|---|
| kunara_cg | xschem/kunara_cg.sch | cascoded common-gate input with CIN |
| kunara_ai | xschem/kunara_ai.sch | MPL with its trim legs, RL, and the Q-enhanced active inductor |
| kunara_buf | xschem/kunara_buf.sch | CC, RB, follower MB with its drain switch, MSK, COUT |
| kunara_bias | xschem/kunara_bias.sch | reference, mirrors, power-down buffer and keep-alive divider |

Every schematic is source, edited in xschem or by hand, with the reason for each size in a text
beside its device. The leaves' own benches under `benches/blocks` run with `make blocks`.

Only sky130_fd_pr__nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 are used. Every MOSFET has
its junction areas set. `spice/kunara_wl.spice` adds estimated wire loads and the MIM bottom
plates (0.6% of each MIM) on the nets between the leaves. Only the technique's configuration
(`signoff/kunara_schematic.toml`) still uses it; every other row is judged on the extracted layout.

## Layout

Each leaf is one Magic Tcl script in `layout/` that places Magic's own SKY130 device generators
and joins them with straight wires, and `layout/kunara.tcl` places the four leaves and joins their
pins over a channel of tracks. `make layout` runs them all. The signal row (kunara_cg mirrored so
that its load pin faces the load's, kunara_ai, kunara_buf) sits above the channel and kunara_bias
below it. load runs alone on metal4 nearest the row, because every femtofarad there costs
bandwidth. `layout/fingers.tcl` holds the shared `rect` and `mos` procedures.

| Matching | How it is drawn |
|---|---|
| MCG with MCAS | interleaved units, dummies at both ends |
| MT with MTREF | MTREF between MT's units, dummies at both ends |
| MPL with MPLR | dummy, MPL 38 fingers, MPLR 5, MPL 38, dummy; the trim legs and MPQ beside them in the same 1.75/0.38 um finger |
| MS with MSR and M3 | MSR symmetric about M3 between MS's halves, dummies at both ends |
| bias mirrors | the nfet and the pfet mirror groups interdigitated in one orientation, dummies at the ends |
| M1 | its own p-well in deep n-well, body on y |
| MIM capacitors | arrays of equal units, bottom plates on the pad side for CIN and COUT |

The top cell passes Magic's and KLayout's DRC with no error and matches its schematic in LVS
(`signoff run signoff/kunara_drawn.toml`). LVS compares it with `build/netlist/kunara.spice`,
which `spice/flatten.tcl` writes flat from the leaf netlists and `spice/kunara.spice`, naming a
leaf's inner net n of instance xai as xai_n, the way the extraction does. Magic extracts
capacitance only, so S12 and K from the extracted netlist are from a capacitance-only extraction.
`make picture` draws `doc/layout.png` with KLayout's Python module (`layout/picture.py`).

![layout](doc/layout.png)

## Benches

Every bench is a plain ngspice deck under `benches/` that prints `name = number`; a Tcl script in
`meas/` reads the raw file where ngspice's own measures cannot reach. Sources and loads are
50 ohm, PD is driven through 200 ohm with 1 ns edges, and IREF is gated with PD.

| Bench | Stimulus | Figures |
|---|---|---|
| sparam | two 50 ohm ports, 1 MHz to 10 GHz | s21_db at 300 MHz, f_low_mhz and f_high_mhz 3 dB below the peak, s11_max_db over 100 to 600 MHz, k_min over 10 MHz to 10 GHz, peaking_db (peak over S21 at 100 MHz), s22_max_db, s12_db, delta_max |
| noise | .noise at 300 MHz, source at 290 K, noiseless load; a second .noise from 30 MHz to 3 GHz for the datasheet's curve | nf_db, and f_part_* (each device's part of the noise factor) |
| burst | starts in power-down with IREF at 0 (the infinite sleep); -40 dBm at 300 MHz; enables at 20 ns for 400 ns, then after sleeps of 10, 40, 100 and 300 ns and 1 us, each followed by 150 ns on (2.6 us) | gain_db, wake_first_ns and wake_s10_ns to wake_s1000_ns, each later enable judged against the first's settled amplitude, wake_ns (the worst), rfout_step_up_mv and rfout_step_down_mv, held_*_mv and held_max_mv (held nodes at t = 0 and before each later enable against their on-levels) |
| stability | input terminated, PD falls at 20 ns; a 100 fC kick into y at 422 ns | ring_mv, peak-to-peak 300 to 400 ns after enable; kick_ring_mv, y 20 to 98 ns after the kick with its settling tail fitted and removed |
| startup | VDD ramps in 100 ns with PD low, tone from 0 | gain_db over 300 to 350 ns |
| power | PD high for 2 us from power-up, then low | off_ua, on_mw |
| headroom | S21 at 300 MHz while VDD steps down in 10 mV | margin_mv, and vdsm_*_mv of every stacked device at the corner's VDD |
| aiq | the whole amplifier on the schematic, probed at ind, load and y, with and without RG and CN | rs600_on_ohm, rs600_off_ohm, rs_ratio, gy_min_over_gm1 and more |
| technique | the whole amplifier on the schematic, S21 with the network, with RG shorted, and with RG shorted and CN open | f_high_ratio (on over off), f_high_cn_ratio (CN kept as a plain capacitor) |
| model | command bench (`meas/model.tcl`): block benches on the extracted amplifier (the input stage into an AC short at load, an AC current into load, the coupling and follower sections probed at src, load, gate and RFOUT), an enable after an infinite sleep, a 300 MHz tone at five levels, then Icarus runs the committed model under 50, 300 and 600 MHz tones | s21_error_db at 300 MHz, error_50_db, error_600_db, the section parameters, p1db_in_dbm, wake_ns and table_error_pct against model/kunara_corners.svh |

The headroom bench prints no figure when an operating point falls back to a transient one or when
a stacked signal device is already in triode at the corner's VDD. `make headroom` writes the table
of Vds - Vdsat of every device at slow, 1.62 V, -40 C to `build/headroom.md`.

The aiq and technique benches are the technique's evidence. They alter devices inside kunara_ai,
which a flat extracted cell does not have, so they run in `signoff/kunara_schematic.toml` on the
schematic with its wire loads.

![aiq](doc/aiq.png)

`make plots` draws this curve (`meas/plots.tcl`) at tt_1v80_27 on the schematic. The datasheet's
curves, S21 and S11 at the corners, the noise figure over frequency and the burst, come from
`make datasheet`.

## Model

`model/kunara.sv` is a real-number SystemVerilog model for Icarus (`iverilog -g2012`). It is the
signal chain of the amplifier, one section for each block:

S21(s) = IN_GAIN s/(s + w_cin) GM_S R_LOAD (1 + s/w_z)/(1 + s/(Q w_0) + s^2/w_0^2) CC_GAIN s/(s + w_cc)
BUF_GAIN s/(s + w_cout) w_p/(s + w_p)

RFIN is the incident wave from 50 ohm and RFOUT the voltage across 50 ohm. The input first passes
a cubic limiter sized so that the gain at 300 MHz falls 1 dB at P1DB_IN_DBM. The model is on while
PD is low and IREF is present, silent for its wake-up delay after an enable, and unknown (NaN)
while PD or TRIM is unknown. A trim code other than 100 gives a warning, and the code 100
response is used.

| Parameter | Section | Taken from |
|---|---|---|
| IN_GAIN, F_CIN_HZ | CIN into src | src over the incident wave, with load shorted at AC, fitted to a high-pass from 5 to 300 MHz |
| GM_S | input stage | the current into load shorted at AC over src, fitted flat from 50 to 300 MHz |
| R_LOAD_OHM, F_ZERO_HZ, F_PAIR_HZ, Q_PAIR | load with CC and the follower attached | load over an AC current injected into it with the input at rest, fitted from 30 MHz to 1.5 GHz |
| CC_GAIN, F_CC_HZ | CC with RB into the follower's gate | gate over load, fitted to a high-pass from 5 to 300 MHz |
| BUF_GAIN, F_COUT_HZ | follower and COUT into 50 ohm | RFOUT over gate, fitted to a high-pass from 5 to 300 MHz |
| F_POLE_HZ | real pole | what the input, coupling and follower sections lose above the band, fitted from 300 MHz to 3 GHz |
| P1DB_IN_DBM | input-referred 1 dB compression | a 300 MHz tone at -23, -20, -17, -14 and -11 dBm, interpolated |
| T_WAKE_NS | wake-up delay | an enable after an infinite sleep, as the burst bench's first |

Every fit is a least-squares fit in dB. `model/kunara_corners.svh` holds each corner's set,
written by `make model` (`meas/model_table.tcl`) from the model bench on the extracted top cell.
Run `make model` after any change to the circuit, and commit the table with it, because the
model_table row compares the committed set with the one just measured.

`model/kunara_tb.sv` is the model's self-checking testbench (`make model-test`). It starts with PD
asserted and fails on any unknown output, checks silence in power-down and while waking, the
wake-up delay after PD, after IREF returns and after an unknown PD or TRIM, S21 at 50, 300 and
600 MHz against the parameters, the gain at the compression point, the unknown output while PD or
TRIM is unknown, and the trim warning.

The model has no noise, no supply dependence and no even-order distortion, and its compression is
that of 300 MHz alone. `make linearity` compares its two-tone intercept and second harmonic with
the transistors at tt_1v80_27 and at the corner of least compression point, in
`doc/linearity.md`.

## Datasheet

`doc/datasheet.rst` is the user's datasheet. `make datasheet` writes its tables
(`doc/datasheet_*.rst`, by `meas/datasheet.tcl`) and curves (`doc/sparam_corners.png`,
`doc/nf.png`, `doc/burst.png`, by `meas/datasheet_plots.tcl`) from the last whole run of
`signoff run signoff/kunara.toml` (RUN, default build/signoff/kunara) and from `make schematic`.
`make sweep` writes the trim tables `doc/sweep_sparam.md` and `doc/sweep_headroom.md`
(`sweeps/trim.tcl`).

## Sign-off and tests

Kunara needs the `signoff` command, the project's sign-off, with ngspice 45, xschem, Magic,
netgen, KLayout, Icarus Verilog 13 (`iverilog -g2012`), Tcl 8.6, GNU make and the SKY130 kit under
`PDK_ROOT`; `make plots` and `make datasheet` also need gnuplot, and `make picture` a Python with
KLayout's module (`PYTHON_EXE`). Only a run whose last
line is SIGNOFF PASS is signed off. There are three configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/kunara.toml | models | every locked row and the project's rows below on the extracted top cell, at the five corners, with the mismatch samples; the two planted circuit slips |
| signoff/kunara_drawn.toml | analog | DRC in Magic and KLayout, LVS, and its own row s21_drawn on the extracted top cell at tt_1v80_27, ss_1v62_m40 and ff_1v98_85; the planted layout slip |
| signoff/kunara_schematic.toml | models | the technique's rows on the schematic with its wire loads |

The project's own rows:

| Row | Configuration | Figure | Bound | Why |
|---|---|---|---|---|
| held_levels | kunara | burst.held_max_mv | at most 200 mV | a burst after any sleep must start from held levels near the on-levels |
| model_table | kunara | model.table_error_pct | at most 5% | the model's committed parameters must describe the circuit as drawn |
| stability_kick, stability_kick_mismatch | kunara | stability.kick_ring_mv | at most 1 mV | the ports' K cannot see the loop from M1 to M2 |
| s21_ff_1v62_85, s21_mismatch_ff_1v62_85, f_high_ff_1v62_85, s11_ff_1v62_85, nf_ff_1v62_85, headroom_ff_1v62_85 | kunara | as the locked rows | as the locked rows | fast, 85 C and 1.62 V is the worst crossing that `make crossings` found |
| s21_drawn | kunara_drawn | sparam.s21_db | at least 12 dB | the drawn cell's own row |
| technique | kunara_schematic | technique.f_high_ratio | at least 1.15 | the network must lift the whole amplifier's upper band edge |
| q_enhancement | kunara_schematic | aiq.rs_ratio | at most 0.85 | the network should lower the inductor's series resistance at 600 MHz |
| y_conductance | kunara_schematic | aiq.gy_min_over_gm1 | at least -0.5 | the network's negative conductance must leave the inductor loop passive |

Three slips are planted as patches that signoff applies to a copy: `tests/faults/mcas_gate_via.patch`
leaves out the vias from MCAS's gate drops, which LVS must catch;
`tests/faults/mtref_length.patch` draws MT's mirror reference at L 0.5 in schematic and layout
alike, which the s21 row must catch; and `tests/faults/cc_quarter.patch` draws CC at 15 x 15 um, a
quarter of its value, in schematic and layout alike, which lowers S21 at 300 MHz by 1.7 to 2.3 dB
while the model keeps its committed parameters, so the model row must catch it (it reads 1.59 to
2.32 dB). Kunara has no logic, so there is no logic fault.

The test command is `make test`. It netlists the leaves, builds the layout, runs the model's
Icarus testbench, runs the measurement code's tcltest cases (`tests/run.tcl`), prints `signoff/pending`, and runs `signoff run` on each
configuration in `signoff/`. A row that is not met yet stands in `signoff/pending` with its reason,
its best figure and its attempts. `.ci/run` installs what is missing and calls `make test`.

| Target | What it does |
|---|---|
| make netlist | xschem netlists of the four leaves, and the flat top cell, into build/netlist |
| make layout | the leaves' and the top cell's layouts in layout/ |
| make sim | every bench at one corner (CORNER=tt_1v80_27 by default), extracted |
| make test | the tcltest cases, then the whole sign-off |
| make schematic | every bench at the five corners on the flat schematic, into build/schematic.md |
| make crossings | noise and stability at the seven crossings of the corners, extracted, into doc/crossings.md |
| make headroom | Vds - Vdsat of every device at slow, 1.62 V, -40 C, from the schematic |
| make model | the model's parameters at the five corners into model/kunara_corners.svh |
| make model-test | the model's self-checking testbench in Icarus |
| make linearity | two-tone intercept and second harmonic on the transistors and the model at tt_1v80_27 and the corner of least compression point, into doc/linearity.md |
| make long-sleep | a 1 ms sleep at ff_1v98_85 on the extracted cell, with the tone gated off through the sleep, into doc/long_sleep.md (about 15 minutes) |
| make sweep | trim codes 000, 100 and 111 at the five corners and seven crossings (sparam), and 000 and 111 where headroom is thinnest, into doc/sweep_*.md |
| make plots | doc/aiq.png |
| make picture | doc/layout.png |
| make datasheet | the datasheet's tables and curves from the last sign-off run (RUN) and make schematic; needs gnuplot |

The measurement code in `meas/` reads ngspice raw files (ASCII and binary), computes S-parameters
and Rollett K from two driven-port runs, finds -3 dB edges, per-cycle amplitudes and wake-up
delays, the noise figure against a 290 K source and the technique's band-edge ratio, fits the
model's sections in dB, reads a tone's amplitude by correlation, finds the 1 dB compression point
and the third-order intercept, reads the committed model table, and picks the worst corner for the
datasheet and for make linearity. Its cases in `tests/*.test` use inputs from `tests/cases/`.
