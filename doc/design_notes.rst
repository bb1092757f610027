Design notes
============

Each entry is a design failure met while building Kunara, with its cause and its fix. Figures name
the run that showed them: a ``signoff sim`` of one bench at one corner on the schematic, or a block
bench under ``benches/blocks`` run with plain ngspice.

Q-enhancement on M3 too weak
----------------------------

The first kunara_ai had the RG-CN-CX network on M3 with M3 carrying M1's 0.14 mA. The aiq bench at
tt_1v80_27 read a series resistance at 600 MHz of 456.7 ohm with the network and 458.2 ohm without
it, a ratio of 0.997 against the 0.85 of the project row q_enhancement.

Cause: the network's negative conductance at y is at most about (gm3/8)(CN/Ct), where Ct is CN plus
M3's gate capacitance, and it peaks where w CX/gm3 and w RG Ct are both near 1/sqrt(3). With gm3 of
2.5 mS that is -0.31 mS at best and -0.11 mS with the real gate capacitance. Only the g_y/(gm1 gm2)
part of the inductor's series resistance moves with the conductance at y, about 15 ohm of 457, so a
15% cut needs about -0.47 mS at 600 MHz.

Fix: MPX, a pfet mirrored from MPL's reference, pushes 0.73 mA into y, and MS sinks M1's current
plus MPX's, so M3 carries 0.87 mA and gm3 is about 14 mS while M1 stays at 0.15 mA. CN is 42 fF,
CX 1.35 pF and RG 620 ohm, and CY was removed because the device capacitance at y already sets L.
The aiq bench reads 0.849 at tt_1v80_27 and 0.837 at ss_1v62_m40, but 0.91 to 1.02 at 85 C, where M2
sits only 29 mV above its Vdsat at ss_1v62_85; that row stays in signoff/pending. M1's current is now the
difference of MS's and MPX's, with a spread of 9.7% (1 sigma) in a 30-sample run of the cell alone.

Follower gate bias close to VDD at the slow corner
--------------------------------------------------

The buffer's block bench at ss, 1.62 V, -40 C put VBF at 1.35 V, which left 0.27 V for the bias
block's 25 uA line source.

Cause: the replica resistor set srcf to 0.44 V, and MB's Vgs at 4 mA is 0.92 V there.

Fix: the replica resistor RF was shortened from 44 to 34 um, so srcf sits at 0.35 V and VBF at
1.26 V at that corner. MSK keeps 189 mV above its Vdsat at ss, 1.62 V, 85 C, its worst corner.

Cascode gate line with no headroom
----------------------------------

The first kunara_cg built VBC from a replica of MCAS and MCG. At ss, 1.62 V, VBC reached 1.48 to
1.51 V, so the bias block's 25 uA source had 0.11 to 0.14 V across it. MCAS also had its body on
its source, which needs a deep n-well that only M1 may have.

Cause: with MCAS's body on VSS, MCAS's gate must sit a body-effect threshold above MCG's drain.

Fix: MCAS's gate is a res_high_po from VDD that carries a 25 uA current which the bias block sinks.
Load follows VDD through M2 and M1, so VBC does too. With 5 kohm (0.13 V below VDD) the headroom
bench found MCG in triode at ss_1v62_85, so the resistor is now 1 kohm (30 mV) and MCAS is 180 um
wide for a lower Vgs. MCG then keeps 107 mV at ss_1v62_85 and MCAS 279 mV at ff_1v98_m40. In
power-down a switch opens the resistor and another turns MCAS off.

Noise figure of 12.4 dB
-----------------------

The first whole-amplifier noise run (tt_1v80_27) read 12.4 dB. The noise bench's list of parts of F
put the bias block's VBPL sink at 7.6 and MPL's reference at 2.3, against 2.0 for MCG.

Cause: MPL's gate was the VBPL line itself, so the noise of the line's sink and of MPL's reference
reached MPL's gate unfiltered and was multiplied by the 15:1 mirror ratio.

Fix: MPL, its trim legs, MPX and MPQ take their gates from VBPL through 10 kohm, MS through 2 kohm
and MSK through 10 kohm, each against the gate capacitance it drives. CGATE grew to 1.6 pF and CCAS
to 1 pF. The noise bench then read 8.84 dB at tt_1v80_27 and 9.50 and 9.62 dB at ss_1v62_85 and
ff_1v98_85, where nf stays in signoff/pending. MCG (1.87), MS (1.16), MPL (1.11) and MT (0.90) are
the largest parts of F at tt, because the kit's effective gamma is near 2.

Slow wake-up after power-down
-----------------------------

The first whole-amplifier burst runs read wake_ns of 93 ns at tt_1v80_27 and 140 ns at
ss_1v62_m40. The waveforms showed load driven to VDD 12 ns after PD fell and held there for 40 ns,
and the follower's gate taking 25 ns time constants to recover from that step.

Cause: MPL's gate followed the fast VBPL line while MCG's gate was charged by the 25 uA VBG line
through a 21 kohm filter into 0.8 pF. MPL's current arrived 40 ns before the input stage's, and with
nothing to take it, load went to VDD.

Fix: MCG's gate is held near its on-level in power-down from the keep-alive divider (KGATE), and
MCAS is turned off in power-down so that nothing flows through the held gate's stage. The bias
block holds VBG back until VBT is up, M3's gate (with its 9.8 pF) is held from the divider, and the
VBF line carries 100 uA so that the follower's gate settles against a lower impedance.
In power-down M2 is now opened at its source instead of pulling y to VDD, so y rests near its
on-level. Wake-up reads 83.3 to 90.0 ns at tt_1v80_27, ss_1v62_85 and ff_1v98_m40, but 113.3 ns at
ss_1v62_m40 and 170 ns at ff_1v98_85; the row stays in signoff/pending with its attempts. At
ff_1v98_85 MPX's current reaches y before MS's, lifts y to VDD and holds M2 off until 75 ns.

Stability tail from the follower's bias
---------------------------------------

The stability bench read 2.7 mV at ss_1v62_m40 with the 25 uA VBF line. The waveform showed no
ringing but a tail: the follower's gate settled through RB and CC against the 15 kohm replica that
makes VBF, a time constant near 100 ns.

Fix: the VBF line carries 100 uA into a replica four times wider over a resistor a quarter as long,
and srcf sits near 0.3 V so that the line's source keeps 0.4 V at ss, 1.62 V. ring_mv is now at most
0.93 mV over the five corners.

Settling tail of the follower's gate at slow, hot corners
---------------------------------------------------------

The stability bench read 1.31 mV at ss_1v62_85 (1.19 to 1.45 mV over the 20 mismatch samples)
and up to 1.14 mV in the samples at ss_1v62_m40. There was no ringing. From 320 to 420 ns the follower's gate still fell 11.6 mV while VBF fell 5 mV, srcf
followed the gate, and COUT turned that slope into a step at RFOUT. Gate minus VBF decayed with
about 80 ns.

Cause: CC recharges through RB, the VBF replica and load in series, not through RB alone. At
ss_1v62_85, with resistors and capacitors high, these are 5.69 kohm, 4.35 kohm (MBR's 1/gm and RF)
and 0.90 kohm against 5.72 pF, a time constant of 62 ns where 25 ns was intended. Load is also
still rising 30 mV at 200 ns and 4 mV from 320 to 420 ns after its wake-up dip, and the coupling
network passes that recovery on to the gate in proportion to its time constant.

A short bypass of RB after enable does not cure this, because load keeps moving long after it. In
a scratch run an ideal switch across RB, closed from the enable (20 ns) to 100 ns, read 1.66 mV, and it
had to stay closed until 300 ns to read 0.09 mV. Closed, it costs 0.6 dB of gain, which the wake
row would see.

Fix: CC is one 30 x 30 um unit (1.82 pF) and RB is 15.5 um long (7.8 kohm), so the network settles
with 29 ns at ss_1v62_85. The longer RB loads the load node less and wins back most of the gain
that the smaller CC loses to the follower's gate capacitance.

The figures that moved are given below, on the schematic, with the worst mismatch sample in
parentheses. Noise figure and power did not move.

========================  ==============  ==============
Figure                    Before          After
========================  ==============  ==============
ring_mv, ss_1v62_85       1.31 (1.45)     0.47 (0.52)
ring_mv, ss_1v62_m40      1.00 (1.14)     0.37 (0.42)
ring_mv, tt_1v80_27       0.56 (0.64)     0.03 (0.06)
s21_db, tt_1v80_27        17.35           17.10
s21_db, ff_1v98_85 1.62   14.19 (13.07)   13.85 (12.61)
f_low_mhz, tt_1v80_27     21.9            22.7
wake_ns, ff_1v98_85       166.7           153.3
========================  ==============  ==============

Leakage of the follower's drain switch
--------------------------------------

The power bench read 2.66 uA at ff_1v98_85. An operating point in power-down put 1.07 uA through the
follower's drain switch, a 300 um pfet of L 0.15, which leaked into srcf and its hold.

Fix: the switch is L 0.25 and 490 um wide, which leaks about 10^4 times less for the same drop when
on, and RVBC's power-down switch is L 0.25 too. off_ua is now 0.88 uA.

Bench measures in batch mode
----------------------------

The first stability, power and start-up decks put ``.meas`` cards and a ``.tran`` card beside a
``.control`` block with ``run``. In batch mode ngspice ran the analysis twice, and the ``.meas``
results were not vectors that ``let`` could use, so no figure was printed.

Fix: every analysis and measure of a bench is inside its ``.control`` block.

Headroom steps lost in the log
------------------------------

The headroom bench's first run found 40 of its 41 step markers. ngspice writes its notes on stderr
and the markers on stdout, and one note landed in the middle of a marker line.

Fix: the bench runs ngspice with ``-o``, which writes both streams to the log in order.

Noise figure against a 290 K source
-----------------------------------

The noise bench of the first cut gave its 50 ohm source ``temp=16.85``, which ngspice reads 27 K
high in noise, so the reference was a 317 K source. Against a true 290 K source (noiseless source
and load resistors, with 4kTR|H|^2 of the source added in meas/noise.tcl) the first cut read
9.18 dB at tt_1v80_27, over the 9 dB limit.

Cause: the boost current that MPX pushed into y, and MS sinking it, cost about 1.5 of F, and MCG at
a moderate gm/Id was the largest single part (2.04).

Fix: MPX is gone and MS sinks exactly M1's current (100/25 at L 1, mirrored 25:8 from MSR). M3
(36/9) carries the same 0.15 mA, CY (7x7 um) is back at y, a 25x25 um MIM (CPL) filters MPL's gate
line, and MCG is 220/44 at L 0.15 at the same 1.5 mA. ``signoff sim signoff/kunara.toml noise`` on
the schematic reads 7.64 dB at tt_1v80_27, 8.06 at ss_1v62_85, 8.48 at ff_1v98_85, 6.60 at
ss_1v62_m40, 6.81 at ff_1v98_m40 and 8.67 at the crossing ff_1v62_85. The largest parts of F at tt
are now MCG 1.52, MPL 1.05 and MT 0.99.

Technique ratio without the boost current
-----------------------------------------

With MPX removed, the whole amplifier's f_high with the RG-CN network over f_high with RG shorted
and CN open (``signoff sim signoff/kunara_schematic.toml technique``) reads 1.152 at tt_1v80_27,
1.165 at ss_1v62_m40 and 1.152 at ff_1v98_m40, but 1.131 at ss_1v62_85 and 1.109 at ff_1v98_85,
under the 1.15 of the project row.

Cause: M3 at 0.15 mA has a gm3 of about 2.6 mS, and the network's negative conductance at y is
bounded by gm3 (see "Q-enhancement on M3 too weak"). Hot, M2 sits nearest its Vdsat and the loop's
gain fades. About a third of the rise comes from CN alone loading y (1.05 with RG shorted and CN
kept).

Attempts, each run at tt_1v80_27, ss_1v62_85 and ff_1v98_85 in a scratch netlist: M3 72/18 (a
higher gm/Id) read 1.137, 1.114 and 1.093; M3 18/9 read 1.148, 1.127 and 1.113; RG twice as long
1.141, 1.117 and 1.096; RG half as long 1.142, 1.130 and 1.107; CN 8x8 um 1.153, 1.126 and 1.106;
CX 25x25 um 1.148, 1.126 and 1.104. None beat the sizes in use, and the boost current that reached
1.22 at tt costs the nf row (above). The row stays in signoff/pending with its best figures.

The aiq bench on the amplifier's own operating point (lines from the bias block) reads a series
resistance ratio of 1.110 at tt_1v80_27 and 0.98 to 1.33 over the corners, so at 600 MHz the network
now raises the inductor's series resistance while it lifts f_high. q_enhancement stays in
signoff/pending.

Wake-up races, for the next attempt
-----------------------------------

The burst bench now starts in power-down with IREF at 0, so its operating point at t = 0 is the
state after an infinite sleep, and it enables after that, after a 40 ns sleep and after a 1 us
sleep. At tt_1v80_27 wake_ns is 60 ns, but held_levels reads 524 mV: x and y sit 524 and 490 mV
above their on-levels after the infinite sleep, and load, the follower's gate and VBF about 300 mV
high after the 40 ns sleep, because the lines have not reached their sleep levels by then. These are
the races to remove in the next attempt:

- A line driven to a rail while its neighbours come up pins the node between them: VBS grounded in
  power-down let MPX (now removed) lift y to VDD; any line that pushes current into y must return
  after MS's line.
- CIN's recharge flows through MCG into load. An error of dV at src or at MCG's gate settling with
  tau moves load by about dV CIN 900 ohm / tau, so 0.2 V with 25 ns gives 0.72 V against load's
  0.15 V window. src and MCG's gate must start within about 15 mV of their on-levels, held from a
  replica of MCG's source, or load must be clamped to its replica level while src settles.
- MCG's gate settles through RGF and CGATE (about 70 ns), and MT's gate and the follower's gate
  (RB with CC) are slow at ss_1v62_m40, so each needs a fast path for the first tens of
  nanoseconds.
- x and y have no holder in power-down, so they drift to where leakage puts them; a hold from a
  replica of their on-levels, or a switch that keeps M1 and MS's cascode biased, is needed.

Gain margin at the fast, hot, low-supply crossing
-------------------------------------------------

On the extracted top cell, ``signoff sim signoff/kunara.toml sparam --corner ff_1v98_85`` read
12.87 dB of S21 at the 1.62 V crossing, and 12.24 dB in the worst of its 20 mismatch samples,
against the 12 dB of s21_mismatch_ff_1v62_85.

Cause: the follower ran at 4 mA, so its gm into the 50 ohm load, less its body effect and the
sink's output conductance, lost about 3 dB between the gate and RFOUT.

Fix: the follower runs at twice the current. MKR is one 6 um finger, so MSK mirrors it 80:1, and
MSKSW is 240 um (48 fingers) with MKRSW at one eightieth of it. An operating point of the
schematic sparam deck puts 36 mV across MSKSW at ss_1v62_85. MBR is 2.5 um wide, so it sits at
MB's new 40 uA/um and VBF still puts srcf near 0.3 V. In the layout MB, MBSW, MSK and MKR move
12 um to the left to make room for the wider MSKSW, and no pin moves.

The sink delivers 7.1 mA at ss_1v62_85 rather than 8 mA, because MSK's drain sits at 0.3 V and
MKR's at its gate. Its output conductance also doubles (4.6 mS at ss_1v62_85), so the gain rises by
0.55 dB rather than the 1 dB that an ideal extra sink gave. MBSW now drops 110 mV, and ``make
headroom`` still reads MB 1.09 V and MSK 159 mV above Vdsat at ss_1v62_m40.

On the extracted cell the stability bench reads 0.52 mV of ring at ss_1v62_85 and 0.49 mV at
ss_1v62_m40, and 0.05 mV after the kick at both. The headroom bench at ff_1v98_85 with VDD at 1.62 V reads a
margin of 162.5 mV, with MSK 108 mV above its Vdsat, the least of any corner. The figures below are from the extracted top cell,
with the worst mismatch sample in parentheses.

==============================  ==============  ==============
Figure                          Before          After
==============================  ==============  ==============
s21_db, tt_1v80_27              16.36           16.90
s21_db, ss_1v62_85              16.71           17.28
s21_db, ff_1v98_85              13.63           14.32
s21_db, ff_1v98_85 1.62         12.87 (12.24)   13.41 (12.76)
f_high_mhz, ss_1v62_85          629.0           630.3
nf_db, ff_1v98_85 1.62          8.76            8.75
on_mw, tt_1v80_27               10.81           17.24
margin_mv, ss_1v62_m40          181.4           186.2
vdsm_buf_msk_mv, ss_1v62_m40    180.7           163.5
vdsm_buf_mb_mv, ss_1v62_m40     1196.7          1104.6
==============================  ==============  ==============

Upper band edge lost to the drawn wiring
----------------------------------------

The first extraction of the whole drawn amplifier (``signoff sim signoff/kunara.toml sparam``,
extracted) read f_high of 552 MHz at tt_1v80_27 and 483 MHz at ss_1v62_85, against 807 and 692 MHz
on the schematic with its wire-load estimates.

Cause: the drawn wiring put about 200 fF on load besides CC's own plates (about 112 fF to VSS, of
which about 50 fF was the top cell's 640 um load track, 31 fF across MCAS from its drain strips,
25 fF to VDD inside MPL's fingers, 10 fF to MPL's gate line) and about 50 fF on the follower's gate,
which load sees through CC. The wire-load file had booked 45 fF. What-ifs on the extracted netlist
(a capacitor removed or added, RL's length changed) showed each 40 fF at load costing about 50 MHz,
and that a larger CY alone stops helping near 610 MHz because the peaking then lifts S21 at
300 MHz and the edge is taken from the peak.

Fix, in four steps, each measured extracted at tt_1v80_27, ss_1v62_85 and ff_1v98_85:

- The top cell runs load alone on metal4 nearest the row, and mirrors kunara_cg so that its load
  pin faces the load's: load's wiring fell from 200 to 170 fF.
- RL is 2.5 um long (428 ohm) instead of 4 um, and CY is 17x17 um (0.59 pF) instead of 7x7 um, so
  that L shunt-peaks the drawn capacitance: f_high 692 and 596 MHz at tt and ss_1v62_85.
- CC is one 1.8 pF unit instead of three (see "Settling tail of the follower's gate"), which
  takes two thirds of its bottom plate off load: 730 and 629 MHz.
- The follower runs at 8 mA (see "Gain margin at the fast, hot, low-supply crossing") to win back
  the gain that the lower RL cost at the fast corners.

Network over-peaks after the load retune
----------------------------------------

After RL fell to 428 ohm and CY grew to 0.59 pF for the drawn load, ``signoff run
signoff/kunara_schematic.toml`` read the technique ratio at 0.874 to 0.911 over the corners
(0.885 at tt_1v80_27: f_high 877 MHz with the network, 991 MHz with RG shorted and CN open).

Cause: the network adds effective capacitance at y, which raises L. With CY sized for the drawn
load on top of it, S21 peaks 0.76 dB above its 300 MHz value at tt with the network and not at all
without it, and the band edge is taken 3 dB below the peak. The control with RG shorted and CN
open therefore compares two differently tuned inductors, as the design review's N2 found.

Fix, not made in this version: size CY with the network's capacitance counted in L, and judge the
network against a control with the same capacitance at y. The row stays in signoff/pending.

Model sections cannot follow the band's edges
---------------------------------------------

A least-squares fit of the model's gain, high-pass corner and two real poles to the extracted S21
from 20 MHz to 3 GHz (last session's signoff run of signoff/kunara.toml, the raw files of its
sparam bench) missed S21 at 300 MHz by 0.41 dB at tt_1v80_27, 0.55 dB at ss_1v62_m40 and 0.80 dB at
ss_1v62_85. A fit over 100 to 600 MHz came within 0.21 dB at 300 MHz, but put the high-pass corner
at 60 to 80 MHz and missed S21 at 50 MHz by 2 to 4 dB.

Cause: the transistors' S21 rises by about 1 dB from 100 to 400 MHz (the active inductor's peaking)
and falls faster than one pole below 30 MHz (CIN, CC and COUT each make a high-pass). One
high-pass and two real poles can follow neither.

Fix: the model bench measures its parameters as features rather than by a fit of the whole band.
The high-pass corner is the lower band edge, the two poles fit the shape of the roll-off from
300 MHz to 3 GHz, and the gain is S21 at 300 MHz referred to mid-band through the three sections.
The model then agrees at 300 MHz by construction of its gain, and the bench prints its error at
50 and 600 MHz (about 1 dB at tt_1v80_27) as the measure of the sections' fit. A peaking term
would need a zero or a complex pole pair, which the model's specification does not have.

Q-enhancement bounded by gm3 at 0.15 mA
---------------------------------------

Over 176 sizes of the network (CN 2 to 6.5 um, CX 5 to 19 um, RG L 1.5 to 12, M3 36/9, 72/18 and
144/36 at L 0.15, on scratch copies of the aiq deck at ss_1v62_85), the best rs_ratio was 1.001 at
ss_1v62_85 against the 0.85 of the q_enhancement row, on the schematic with wire loads.

Cause: the series resistance at 600 MHz sits on the inductor's self-resonance with the
capacitance at ind, so it is 473 ohm at tt against 366 ohm at 50 MHz. What-ifs with ideal elements
at y showed that -0.2 mS lowers it by only 6.8% at ss_1v62_85 (8.4% at tt), and that every 50 fF
raises it by 3.9% (2.0% at tt). The network's negative conductance and its capacitance both scale
with gm3, and counting the capacitance it nets about -0.042 gm3 at ss_1v62_85. With gm3 at 2.3 mS
that gives about 0.967, and about 0.948 even at the weak-inversion ceiling of M3 at 0.15 mA.

Fix: none within the noise budget. The row needs gm3 near 10.6 mS, at least 0.43 mA in M3, and
the attempt that pushed 0.73 mA into y gave NF 9.18 dB. The technique row is bounded the same way:
against a control with equal capacitance at y the network is worth 0 to 3% of f_high.

The network's capacitance costs extracted bandwidth
---------------------------------------------------

CN 6.5x6.5 um with CX 19x19 um adds about 275 fF at y at 600 MHz, which over-peaks the load by
0.95 dB and holds the extracted f_high at 630 MHz at ss_1v62_85.

Cause: the gate's and source's high-pass corners lie far below 600 MHz, so the network acts
mostly as a capacitor there, +0.29 mS of loss at ss_1v62_85.

Fix, not made in this version: CN 2x2 um with CX 9x9 um gave 701, 812 and 895 MHz extracted at
ss_1v62_85, tt and ff_1v98_85 (scratch layouts whose LVS was not run), with NF equal or 0.03 dB
lower, but 0.35 to 0.63 dB less S21 and a network that does little. It stays a separate change.

Wake bypasses on the extracted cell
-----------------------------------

With RTF, RGF, RPLF and RB shorted by small switches during the bias block's boost pulse (about
20 ns after enable), the burst bench read 53 ns at ss_1v62_m40 on the schematic, but 126.7 ns
extracted at ss_1v62_m40 and 123.3 ns at ff_1v98_85, where it had read 93.3 ns or less before.

Cause: on the extracted cell the boost pulse starts about 24 ns after enable at ss_1v62_m40, and
VBT and VBS stay at 0 V until 55 ns while VBC is up by 35 ns. MCAS conducts with MT and MS off and
y held high, so load sits at 0.37 V from 40 to 70 ns. At ff_1v98_85 the KGATE tap holds MCG's gate
and VBG 0.27 V above their on-level, and VBG's generator pulls down with only its tail current less
its source current, about 9 uA into 1.6 pF. Schematic runs with ideal holds showed that MCG's gate
must start within about -0.08 to +0.10 V of its on-level, which falls from 1.27 to 1.12 V as VDD
rises across the corners, so no tap that follows VDD can hold it.

Fix, not made: hold VBC back until VBT and VBS are up (or bring those first), start the pulse at
enable rather than after the kick inverters, and hold MCG's gate from a source that does not rise
with VDD. The bypasses were not adopted; the row stays in signoff/pending with this attempt.

MPL in triode at trim code 000 at the fast, hot corners
-------------------------------------------------------

``make sweep`` ran the headroom bench at codes 000 and 111 on the extracted cell. At code 000 it
printed no figure at ff_1v98_85 and at the same corner with VDD at 1.62 V, because MPL sits 6 mV
below Vdsat at the corner's own supply; at ss_1v62_85, code 000, MPL keeps 40 mV and M2 20 mV. S21
at code 000 is still 13.37 dB at ff_1v98_85 and 12.39 dB at the 1.62 V crossing (sparam, same
sweep), about 1 dB below code 100.

Cause: code 000 gives the least I_R (0.27 mA at tt on the first cut, against 0.32 mA at code
100), so MPL carries the most of MT's current and RL drops the least, which puts load at its
highest. MPL's Vsd is VDD less load, and at fast transistors and 85 C it no longer covers Vdsat.

Fix, not made in this version: narrow the trim's range at the low end, or set load a little lower
at the fast corners, so that code 000 keeps MPL in saturation. No row judges codes other than 100, so the datasheet states the limit.

Series switches cannot join the held gates at ss_1v62_m40
---------------------------------------------------------

The plan's start sequence cuts each filtered gate from its line by a series switch and joins them
at ready. A transmission gate of an nfet and a pfet, each W 10 L 0.15, with its gates at the rails
and both terminals at one level, passes 110 ohm at 0.3 V but 8.0 kohm at 0.8 V, 110 kohm at 0.9 V
and 31 kohm at 1.0 V at ss_1v62_m40 (op on the schematic models), and 3.4 kohm at 0.9 V at
ss_1v62_85.

Cause: at 1.62 V and -40 C neither device has gate drive left at mid-supply, once the nfet's body
effect is counted. VBT sits at 0.92 V and VBK at 0.91 V there, so MT's gate on 15 pF would join
with a time constant of about 1.6 us.

Fix: cut every current path at a rail instead (nfet sources at VSS, pfet sources at VDD), so that
the lines and the gates are held together and no switch sits in a gate path. This is the sixth
attempt below.

Wake attempt 6, the held bias (what-if, not adopted)
----------------------------------------------------

In this attempt nothing comes up behind the devices at enable. Every current path of the bias block
and the leaves opens at a rail in power-down by a switch of its own, sized with its device's
current so that a mirror and its reference drop the same few mV: the nfet mirrors on ngm, the pfet
mirrors on pgm and pw, the leaf diodes, MT, MPL with its trim legs (a source switch of 1000 um at
L 0.25, with MPLR and MPQ on switches of their own), M2, MS, MSK and MB, and M1's drain. IREF's
switch opens too, M3's gate is pulled low behind RG with a series switch between VBQ and RG, and
MSG joins VBG's generator on PD, so both halves start together. Every node of the bias and every
filtered gate then keeps its on-level on its own capacitance: 15 pF on MT's gate with RTF at
1.5 kohm, 9 pF more on MPL's gate with RPLF at 2.5 kohm, 10 pF on MSK's gate with RKF at 2 kohm.
The kick capacitors, the boost pulse, rdyb and the line pull-downs go. At enable every switch
closes on the same edge, IREF, the reference, every line and every device restart from their
on-levels together, and there is nothing to wait for.

The switches that close at enable kick the reference: each source-switched pfet's source has
floated down to about pgm plus Vt, and snaps back to VDD through the mirror's own Cgs, so pgm rose
from 0.33 to 0.68 V at ss_1v62_85, the lines collapsed, and MT's gate lost 65 mV through RTF and
took about 250 ns to recover. A counter-kick of 0.6 pF from PD into pgm and 0.2 pF from PDB into
ngm cancels most of it.

This was run on scratch copies of the flat schematic netlist with ideal keepers (1 Mohm to an
ideal source at each held network's own on-level), so it bounds the architecture and is not a
design. The bench's six-sleep burst on the schematic read:

===============  =========  ==========  ==========  ==========  ==========
Corner           wake, ns   after inf.  short       1 us        held, mV
===============  =========  ==========  ==========  ==========  ==========
tt_1v80_27       20.0       13.3        16.7-20.0   16.7        882
ss_1v62_m40      40.0       36.7        36.7-40.0   40.0        664
ss_1v62_85       60.0       23.3        53.3-60.0   60.0        674
ff_1v98_m40      23.3       20.0        13.3-23.3   23.3        405
ff_1v98_85       90.0       90.0        43.3-46.7   66.7        544
===============  =========  ==========  ==========  ==========  ==========

Today's circuit on the same schematic deck after the infinite sleep reads 56.7, 83.3, 66.7, 46.7
and 153.3 ns in the same order, and the extracted burst of commit 9047d62 (``signoff run
signoff/kunara.toml``) reads 133.3 ns at ss_1v62_m40 after the infinite sleep and 103.3 to 130 ns
after the later sleeps.

What the what-ifs showed about the keepers (one enable after the infinite sleep, ss_1v62_m40 unless
stated):

- Only two held levels matter at that corner. An error of -60 mV on VBT (MT weaker) costs 143 ns
  and -60 mV on VBPL (MPL stronger) 97 ns; +-150 mV on any other held node costs at most 60 ns.
- Keepers that all come from one current scale together, and that is harmless: every held level
  taken at a reference of 35 or 65 uA instead of 50 uA gives 36.7 and 40 ns. At the hot corners the
  same scaling moved the figure from 73 to 83 and 110 ns at ss_1v62_85.
- MT's keeper high and MPL's keeper low keeps load on the safe side: MT at 65 uA with MPL at 35 uA
  reads 43 ns, the reverse 167 ns.
- Density-matched replicas (op at the five corners): an nfet of W 0.42 L 20 at 0.21 uA reads 1 to
  47 mV below VBT (MT weaker), and a pfet of W 0.42 L 9.6 at 0.2 uA reads 1 to 75 mV above VBPL
  (MPL weaker). The kit's models stop at L 20.

What each held node asks of its keeper, from the on-levels of the what-if circuit at the five
corners (op, schematic): the nodes set by nfet thresholds are nearly flat over the corners (ngm
+-31 mV, VBT +-24, VBS +-42, VBQ +-45, VBK +-34, VBF +-63, MCG's gate +-77, src +-36, srcf +-15),
while those set by pfets follow VDD less a constant (pgm +-80 mV, VBPL +-95, pw +-130, y +-131, load
+-81). A divider tap, a fixed share of VDD, holds only x (+-61 mV), src (+-83), srcf (+-32), load
(+-142) and VBQ (+-169) inside the 200 mV of held_levels; MCG's gate (+-219), VBF (+-202) and y
(+-267) need a keeper that is flat or that follows VDD less a threshold.

Side effect on the band: the capacitors on MSK's, MPL's and MT's gates ground them at the signal
frequency, so MSK and MPL act as current sources rather than in part as diodes through their
Cgd. On the schematic (AC, same deck) they raise S21 by 1.2 dB at 300 MHz and at 50 MHz at the
ff_1v62_85 crossing (12.32 to 13.50 dB at 50 MHz), of which MSK's gate alone gives 0.75 dB. Without
a hold they cannot be used, because a 10 pF gate charged by the 100 uA VBK line takes about 90 ns.

Why not adopted: the keepers were ideal, and the design review of this attempt (doc/design_review.rst,
S1 to S7) found, on the same what-if decks, that power-down entry drops load 0.74 to 0.96 V into
CIN while MCAS's gate is still up, that the divider taps on src, load and srcf give 120 to 130 ns
after the infinite sleep, that MCG's gate needs about 15 mV, that PD and PDB must be within 0.5 ns,
and that three keeper branches leave only 0.24 uA of the disabled-current margin. With those,
real replica keepers, and the layout of about 25 more devices and 35 pF more of MIM, it did not fit
in this version; it stands as the next attempt's architecture.

Band's low edge at the fast, hot, low-supply crossing
-----------------------------------------------------

The least S21 from 50 to 600 MHz (``signoff sim signoff/kunara.toml sparam --corner ff_1v98_85
--at vdd=1.62``, extracted) read 12.03 dB at 50 MHz at the crossing, and 10 of its 20 mismatch
samples fell below 12 dB, down to 11.41 dB. Every corner on its own held at least 12.92 dB.

Cause: two effects add at 50 MHz. The coupling high-passes (CIN, CC with RB, COUT) cost about
0.9 dB there, and at the crossing MPL kept only 15 mV above Vdsat. A sample whose mirrors give a
low I_R (MT's current low against MTREF's and MPL's high against MPLR's, about 1.5% each) raises load by up to
40 mV, which drops MPL into triode and takes 0.6 to 1.1 dB off S21 across the whole band. So the
samples' spread follows load's DC level, and the 600 MHz end sat only 0.06 dB above 12 dB in the
worst sample, out of reach of any coupling capacitor.

Fix: MPL and its mirror legs (MPLR, MPT2 to MPT0 and MPQ, which share its unit finger) are drawn
at L 0.38 instead of 0.5 with the same 1.75 um fingers. The higher W/L lowers Vdsat, so MPL keeps
57 mV at the crossing and the gain no longer collapses in the low-I_R samples. COUT is 108 units
(195 pF) for the 50 MHz end. The levers were weighed by what-ifs on the first extracted netlist,
one at a time. The table gives S21 at 50 MHz at the crossing, the worst sample at 50 and 600 MHz,
f_high at ss_1v62_85, the worst S11 over ss_1v62_85, ff_1v98_m40 and the crossing, and the noise
figure at the crossing.

=========================  =======  =============  =======  ========  =======
What-if                    50 MHz   worst sample   f_high   S11       NF
=========================  =======  =============  =======  ========  =======
as drawn                   12.03    11.41 / 12.06  630.3    -12.73    8.75
CIN twice (110 units)      12.34    11.72 / 11.94  624.1    -11.38    8.77
COUT twice (166 units)     12.42    11.80 / 12.06  627.9    -12.72    8.75
CC twice                   12.60    11.99 / 12.22  611.0    -12.60    8.73
RB twice                   12.29    11.67 / 12.23  619.9    -12.68    8.73
MPL L 1.0, twice as wide   11.31    10.82 / 10.48  577.8    -12.36    8.78
MPL L 0.4, as wide         12.51    11.96 / 12.49  628.4    -12.69    8.86
MPL L 0.35, as wide        12.65    12.21 / 12.68  631.1    -12.67    8.94
=========================  =======  =============  =======  ========  =======

Each lever also moves the wake-up. CIN's recharge flows through MCG into load, and it already
costs wake-up today: a first layout with CIN at 77 units read 140 ns in the model bench's enable
transient at ff_1v98_85, where 55 units read 60 ns and 66 units 117 ns (what-ifs on that
extraction). So CIN stays at 55 units, which also leaves src its 15 mV hold budget. COUT passes the
follower gate's settling tail to RFOUT: the stability bench read 0.40, 0.62 and 0.93 mV of ring at
ss_1v62_85 with 83, 120 and 166 units (what-ifs with MPL at L 0.4), and 130 units cost 3 ns of
wake-up at ff_1v98_85, so COUT stays well short of twice. CC and RB slow the follower's gate,
already at 29 ns, and cost f_high, so they are unchanged. A shorter MPL lowers its gate capacitance by about 0.11 pF at tt and costs 0.13 dB of
noise figure at the crossing, which sets the limit at L 0.38. The results below are from ``signoff
sim`` on the extracted top cell, with the worst of the 20 samples in parentheses.

====================================  ==============  ==============
Figure                                Before          After
====================================  ==============  ==============
s21_band_min_db, ff_1v98_85 1.62      12.03 (11.41)   12.80 (12.42)
s21_band_min_db, ff_1v98_85           12.92           13.62
s21_db, ff_1v98_85 1.62               13.41 (12.76)   14.00 (13.61)
f_high_mhz, ss_1v62_85                630.3           628.7
s11_max_db, ff_1v98_m40               -12.73          -12.69
nf_db, ff_1v98_85 1.62                8.75            8.89
nf_db, tt_1v80_27                     7.75            7.88
ring_mv, ss_1v62_85                   0.52            0.51
Vds - Vdsat of MPL, ff_1v98_85 1.62   15 mV           57 mV
wake_ns (model bench), ss_1v62_85     103.3           110.0
wake_ns (model bench), ff_1v98_85     56.7            60.0
====================================  ==============  ==============

A longer MPL loses gain where its room is thin
----------------------------------------------

The plan counted on a longer MPL for gain, because an ideal MPL raises S21 by 1.7 dB at tt and
2.3 dB at ss_1v62_85. On the extracted netlist, MPL and its legs at L 1.0 and twice as wide read
1.0 dB less S21 at the crossing, 0.4 dB less at ss_1v62_85, and f_high fell to 578 MHz there.

Cause: at these currents MPL's output conductance is set by how close it sits to triode rather
than by its length. At L 1.0 its Vdsat rises, so MPL went 4 mV into triode at the crossing, and
at tt its conductance per finger fell by only 18%. With less drain-induced barrier lowering the
longer MPL also keeps more of its current at its small Vsd against the diode-connected MPLR, so its
current rose 3% at tt and load rose with it. Twice the width doubles MPL's drain and finger
capacitance at load.

Fix: MPL is shorter instead (L 0.38, see the entry above). It loses 0.29 dB of S21 at ff_1v98_m40,
where MPL has 295 mV of room, but that corner keeps 15.4 dB across the band.

Crossing samples redrawn by every layout change
-----------------------------------------------

What-ifs on one extracted netlist put the worst crossing sample at 12.23 dB with MPL at L 0.4 and
COUT at 120 units. The same design drawn and extracted read 12.00 dB, and a later layout with
CIN at 77 units read 11.93 dB in a sample that had been one of the best.

Cause: a sample's seed fixes a sequence of draws, which ngspice hands to the devices in the order
of the extracted netlist. Any change of the drawn cell, in any leaf, renumbers the devices and so
redraws every sample. The 20 seeds of the mismatch row are one draw of the spread, not a fixed set.

Fix: the margin is judged on 60 further seeds (21 to 80) with the same netlist, run as scratch
copies of the sparam deck. With the final layout they read 12.31 dB at worst, mean 12.74 dB and
sigma 0.19 dB, against 12.42 dB for the row's own 20. The intermediate designs gave sigma 0.16 to
0.29 dB on their own netlists, so a relayout elsewhere can widen the spread. At 0.29 dB the mean
would sit only 2.6 sigma above 12 dB. The tail comes from I_R, set by the mirror ratios of MT to
MTREF and of MPL to MPLR, which a larger reference with a larger line current would narrow.

The whole run of the adopted cell (``signoff run signoff/kunara.toml`` of commit 9047d62, extracted)
confirms the CIN case: with CIN at 77 units the worst enable at ff_1v98_85 read 133.3 ns in the
whole run of 5fc11dc, and with 55 units it reads 70 ns.

Model row that could not fail
-----------------------------

The model bench took the model's gain from the whole amplifier's S21 at 300 MHz, referred to
mid-band through the model's own sections, so s21_error_db read 0.0000 dB at every corner whatever
the circuit did. The planted slip cc_half lowered S21 at tt_1v80_27 from 16.90 to 16.21 dB and the
row still read 0.0000 dB; only model_table saw it. This replaces the model described in "Model
sections cannot follow the band's edges".

Cause: a parameter taken from the figure that the row compares against cancels out of the
comparison.

Fix: every parameter comes from block benches on the extracted amplifier at the same corner: the
input stage's current into load shorted at AC, the load's impedance from an AC current injected at
load with the input at rest, and the gains and high-passes of CIN into src, CC with RB into the
follower's gate, and the follower with COUT into 50 ohm. Each is fitted in dB to its own section,
and the bench checks that the sections recombine to the transistors' S21 within 0.05 dB. The row
then runs the committed table in Icarus.

Load impedance outside the model's form at low frequency
--------------------------------------------------------

A first fit of the load's impedance to R (1 + s/wz)/(1 + s/(Q w0) + s^2/w0^2) from 10 MHz to 3 GHz
left 0.18 dB rms at tt_1v80_27, and the composed model missed S21 by 0.21 dB at 100 MHz and 0.20 dB
at 600 MHz there (scratch fits of the block benches' curves on the extracted netlist).

Cause: below about 50 MHz, CC no longer couples RB to load, so the load's impedance rises from
586 ohm at 100 MHz to 648 ohm at 5 MHz, a doublet that the form has no term for.

Fix: the load is fitted from 30 MHz to 1.5 GHz, where the form holds. 600 MHz remains the weakest
point, at ff_1v98_m40, where the load departs most from the form (fit rms 0.14 dB).

Model fault too small to clear the row
--------------------------------------

CC at half its value lowered S21 at 300 MHz by only 0.59 to 0.76 dB over the corners (an edited
extracted netlist), against a 0.5 dB row and a model that is itself up to 0.13 dB off, so at some
corners the fault would have cleared the row by less than 0.1 dB.

Fix: the planted slip draws CC at 15 x 15 um, a quarter of its area, in schematic and layout alike
(tests/faults/cc_quarter.patch); LVS still matches, and S21 at 300 MHz falls by 1.7 to 2.3 dB. The
design itself is unchanged.

Gain expansion before compression
---------------------------------

From -40 to -23 dBm the gain at 300 MHz rises before it compresses, by 1.15 dB at ss_1v62_m40,
1.61 dB at ff_1v98_m40 and 0.51 dB at tt_1v80_27 (model bench). Two-tone products grow at 3.9 to
4.2 dB/dB instead of 3, and the second harmonic is -24 to -28 dBc at -30 to -20 dBm in
(doc/linearity.md). The cause was not analysed. The model's odd cubic limiter can only compress,
so it matches the transistors at its 1 dB compression point but reads IIP3 2.4 to 6.5 dB
optimistic and has no second harmonic. No fix in this version.

Compression read while the coupling settles
-------------------------------------------

With the tone's level stepped every 60 ns, the gain at -20 dBm at tt_1v80_27 still rose from
16.24 dB over the first two periods to 16.83 dB at the end of the step, because the follower's
gate and RFOUT recharge to a new mean level each time the level changes.

Fix: each level is held 60 ns and read over its last 20 ns, in a deck of its own that starts from
the enabled operating point at a 100 ps step.
