# Kunara

Kunara is a 50 ohm broadband amplifier with no passive inductor, for the receive front end of a
duty-cycled sub-GHz transceiver, built in SKY130 at 1.8 V. On the schematic it gives 16.6 dB of S21
at 300 MHz at the typical corner and at least 14.1 dB over the corners, with a band from about
20 MHz to 760 MHz or more, and it powers down between bursts and returns to full gain after enable. A
cascoded common-gate stage gives the 50 ohm input match. Its load is a current source in parallel
with a resistor and a cascode active inductor, whose loss is cancelled by an RC-feedback cascode
(Q-enhancement). An AC-coupled source follower drives the 50 ohm output, and a bias block mirrors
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

The table is signoff's `spec/table.md` from `signoff run signoff/kunara.toml` (configuration
kunara, kind models) on the schematic: the four leaves as xschem netlists with their junction areas,
the top level with its estimated wire loads, at the corners tt_1v80_27, ss_1v62_m40, ss_1v62_85,
ff_1v98_m40 and ff_1v98_85, with 20 mismatch samples for the mismatch rows. Its verdict is
SIGNOFF OPEN: wake, nf, q_enhancement and model are not met and stand in `signoff/pending` with
their reasons. No extracted layout exists yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transient gain of a 300 MHz, -40 dBm tone after enable, typical corner alone | at least 12 | 16.61 | dB | tt_1v80_27 | 16.61 | 16.61 | met on the schematic |
| transient gain of a 300 MHz, -40 dBm tone after enable | at least 12 | 14.031 | dB | ff_1v98_85 | 14.031 | 17.998 | met on the schematic |
| S21 at 300 MHz | at least 12 | 14.121 | dB | ff_1v98_85 | 14.121 | 18.009 | met on the schematic |
| upper -3 dB frequency, from the peak of S21 | at least 600 | 763.59 | MHz | ss_1v62_85 | 763.59 | 1052.4 | met on the schematic |
| lower -3 dB frequency, from the peak of S21 | at most 50 | 25.516 | MHz | ff_1v98_m40 | 18.003 | 25.516 | met on the schematic |
| worst S11 from 100 to 600 MHz | at most -10 | -13.92 | dB | ff_1v98_m40 | -16.162 | -13.92 | met on the schematic |
| noise figure at 300 MHz from .noise, source at 290 K | at most 9 | 9.617 | dB | ff_1v98_85 | 7.8382 | 9.617 | missed on the schematic |
| least Rollett K from 10 MHz to 10 GHz | at least 1 | 50.068 |  | ff_1v98_m40 | 50.068 | 102.43 | met on the schematic |
| least Rollett K from 10 MHz to 10 GHz, every mismatch sample | at least 1 | 46.439 |  | ff_1v98_m40 sample 20 | 46.439 | 99.902 | met on the schematic |
| output peak-to-peak 300 to 400 ns after enable, input terminated | at most 1 | 0.92802 | mV | ss_1v62_m40 | 0.069643 | 0.92802 | met on the schematic |
| output peak-to-peak 300 to 400 ns after enable, input terminated, every mismatch sample | at most 1 | 0.27696 | mV | ff_1v98_m40 sample 11 | 0.013723 | 0.27696 | met on the schematic |
| time from enable until the output stays within 1 dB of its settled amplitude | at most 100 | 170 | ns | ff_1v98_85 | 83.333 | 170 | missed on the schematic |
| transient gain of a 300 MHz, -40 dBm tone after a supply ramp with PD low | at least 12 | 14.483 | dB | ff_1v98_85 | 14.483 | 19.164 | met on the schematic |
| power enabled, VDD and IREF together | at most 30 | 12.12 | mW | tt_1v80_27 | 12.12 | 12.12 | met on the schematic |
| supply current with PD asserted | at most 2 | 0.87776 | uA | ff_1v98_85 | 0.87776 | 0.87776 | met on the schematic |
| supply drop below the corner's VDD at which S21 at 300 MHz first moves by 1 dB either way | at least 100 | 138.2 | mV | ss_1v62_85 | 138.2 | 400 | met on the schematic |
| \|S21 of the SystemVerilog model - S21 of the transistors\| at 300 MHz | at most 0.5 |  | dB |  |  |  | not measured |
| noise figure at 300 MHz, typical | at most 7 | 8.8423 | dB | tt_1v80_27 | 8.8423 | 8.8423 | missed on the schematic (stretch) |
| upper -3 dB frequency | at least 900 | 763.59 | MHz | ss_1v62_85 | 763.59 | 1052.4 | missed on the schematic (stretch) |
| series resistance of the active inductor at 600 MHz with the RG-CN network, over that with RG shorted and CN open | at most 0.85 | 1.0219 |  | ss_1v62_85 | 0.83711 | 1.0219 | missed on the schematic |
| least net conductance at y from 10 MHz to 10 GHz, over gm1 | at least -0.5 | -0.16237 |  | ss_1v62_85 | -0.16237 | -0.065608 | met on the schematic |
| largest difference between a held node just before the second enable and its level while on | at most 200 | 146.15 | mV | ff_1v98_85 | 51.77 | 146.15 | met on the schematic |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; one supply, one ground |
| RFIN | input | 50 ohm input, DC-blocked on chip by CIN (100 pF) |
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
The remaining 0.3 mA (I_R) flows through RL and the active inductor: M2 (pfet from VDD into ind,
gate at y) and M1 (nfet follower from ind to y, body on its source in deep n-well). Node ind then
looks like R_AI + sL with R_AI = (1/gm2)(1 + g_y/gm1) and L = C_y/(gm1 gm2). The conductance g_y at
y is the inductor's loss. MS sinks M1's current (0.15 mA) from y through M3, the gain-boosting
cascode. RG in series with M3's gate, CN from its gate to y, and CX at its source (node x) make a
negative conductance at y that grows with frequency, so it cancels part of g_y in the upper band
and lowers the inductor's series resistance there. M3 runs at M1's own current and is wide for a
high gm/Id, because any current pushed into y to raise gm3 costs more noise than the network
saves. CY at y sets L for at most 1 dB of peaking. TRIM switches binary legs of MPL, which moves
I_R from about 0.27 to 0.36 mA and with it gm2, R_AI and L. MPL's gate line is filtered by RPLF
and CPL (1.25 pF), because the line's own noise would otherwise reach load 15 times over.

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
RG 1.9 kohm, and CY (0.1 pF) is back at y. MCG is twice as wide (220/44 at L 0.15) at the same
1.5 mA, a higher gm/Id, which was the strongest single lever on noise.

| Quantity | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 at 1.62 V |
|---|---|---|---|
| Vds - Vdsat of MT, MCG, MCAS (mV) | 129, 378, 335 | 140, 184, 325 | 75, 284, 357 |
| Vds - Vdsat of MPL, M2, M3, MS (mV) | 176, 122, 347, 188 | 294, 223, 110, 139 | 45, 38, 253, 213 |
| Vds - Vdsat of MB, MSK (mV) | 1364, 158 | 1186, 179 | 1192, 123 |
| Noise figure (dB) | 7.64 | 6.60 | 8.67 |

At tt_1v80_27 I_R is 318 uA, gm1 2.01 mS and gm2 3.08 mS, with y at 0.72 V, ind 1.48 V, load
1.29 V and x 0.30 V (aiq bench). The largest parts of F are MCG 1.52, MPL 1.05, MT 0.99, M1 0.20, MS 0.16, RL 0.11,
M2 0.07, RG 0.05 and M3 0.04 (noise bench). The figures come from `signoff sim` of the aiq,
headroom and noise benches on the schematic; the last column is the crossing of fast transistors,
85 C and 1.62 V.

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

The schematics of kunara_cg and kunara_bias are written by their generators,
`python3 xschem/gen/kunara_cg.py` and `python3 xschem/gen/kunara_bias.py`, and say so in a text on
the sheet: change the generator, not the schematic. The other two schematics are edited directly.
The leaves' own benches under `benches/blocks` run with `make blocks`.

Only sky130_fd_pr__nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 are used. Every MOSFET has
its junction areas set. `spice/kunara_wl.spice` adds estimated wire loads and the MIM bottom
plates (0.6% of each MIM) on the nets between the leaves; it is dropped once the amplifier is
drawn.

## Benches

Every bench is a plain ngspice deck under `benches/` that prints `name = number`; a Tcl script in
`meas/` reads the raw file where ngspice's own measures cannot reach. Sources and loads are
50 ohm, PD is driven through 200 ohm with 1 ns edges, and IREF is gated with PD.

| Bench | Stimulus | Figures |
|---|---|---|
| sparam | two 50 ohm ports, 1 MHz to 10 GHz | s21_db at 300 MHz, f_low_mhz and f_high_mhz 3 dB below the peak, s11_max_db over 100 to 600 MHz, k_min over 10 MHz to 10 GHz, peaking_db (peak over S21 at 100 MHz), s22_max_db, s12_db, delta_max |
| noise | .noise at 300 MHz, source at 290 K, noiseless load | nf_db, and f_part_* (each device's part of the noise factor) |
| burst | -40 dBm at 300 MHz; PD falls at 20 ns, rises at 420 ns for 1 us, falls again | gain_db from the settled amplitude, wake_ns (the worse of wake1_ns and wake2_ns), held_*_mv and held_max_mv (held nodes before the second enable against their on-levels) |
| stability | input terminated, PD falls at 20 ns | ring_mv, peak-to-peak 300 to 400 ns after enable |
| startup | VDD ramps in 100 ns with PD low, tone from 0 | gain_db over 300 to 350 ns |
| power | PD high for 2 us from power-up, then low | off_ua, on_mw |
| headroom | S21 at 300 MHz while VDD steps down in 10 mV | margin_mv, and vdsm_*_mv of every device at the corner's VDD |
| aiq | kunara_ai alone, probed at ind, load and y, with and without RG and CN | rs600_on_ohm, rs600_off_ohm, rs_ratio, gy_min_over_gm1, g_ind_min_ms, g_load_min_ms, z_load_300_ohm, l_eff_nh |

The headroom bench prints no figure when an operating point falls back to a transient one or when
a stacked signal device is already in triode at the corner's VDD. `make headroom` writes the table
of Vds - Vdsat of every device at slow, 1.62 V, -40 C to `build/headroom.md`.

The aiq bench is the technique's evidence: the inductor's series resistance and the net conductance
at y with the RG-CN network in place and with RG shorted and CN open.

![aiq](doc/aiq.png)

The S-parameters and the burst at the typical corner:

![S-parameters](doc/sparam.png)

![burst](doc/burst.png)

The plots come from `make plots` (the generator is `meas/plots.tcl`) at tt_1v80_27 on the
schematic.

## Sign-off and tests

Kunara needs the `signoff` command, the project's sign-off, with ngspice 45, xschem, Tcl 8.6,
GNU make and the SKY130 kit under `PDK_ROOT`; `make plots` also needs gnuplot. Only a run whose last
line is SIGNOFF PASS is signed off. `signoff/kunara.toml` includes the locked limits
`signoff/kunara.limits.toml` and adds the leaves, the benches and the project's own rows:

| Row | Figure | Bound | Why |
|---|---|---|---|
| q_enhancement | aiq.rs_ratio | at most 0.85 | the RG-CN network must lower the inductor's series resistance at 600 MHz by 15% |
| y_conductance | aiq.gy_min_over_gm1 | at least -0.5 | the network's negative conductance must leave the inductor loop passive |
| held_levels | burst.held_max_mv | at most 200 mV | a burst after power-down must start from held levels near the on-levels |

The test command is `make test`. It netlists the leaves, runs the measurement code's tcltest
cases (`tests/run.tcl`), prints `signoff/pending`, and runs `signoff run` on each configuration in
`signoff/`. A row that is not met yet stands in `signoff/pending` with its reason and best figure.
`.ci/run` installs what is missing and calls `make test`.

| Target | What it does |
|---|---|
| make netlist | xschem netlists of the four leaves into build/netlist |
| make sim | every bench at one corner (CORNER=tt_1v80_27 by default) |
| make test | the tcltest cases, then the whole sign-off |
| make headroom | Vds - Vdsat of every device at slow, 1.62 V, -40 C |
| make plots | the datasheet curves into doc/ |
| make datasheet | the worst corner of each row from the last sign-off run |

The measurement code in `meas/` reads ngspice raw files (ASCII and binary), computes S-parameters
and Rollett K from two driven-port runs, finds -3 dB edges, per-cycle amplitudes and wake-up
delays, and picks the worst corner for the datasheet. Its cases in `tests/meas.test` use inputs
from `tests/cases/`.

## Not built yet

The drawn amplifier (Magic layout, its configuration of kind analog and the extracted runs), the
SystemVerilog model and its bench, and the three planted faults are not built yet; they and every
unmet row are listed in `signoff/pending`.
