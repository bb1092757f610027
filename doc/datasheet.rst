Kunara datasheet
================

Kunara is a 50 ohm broadband amplifier for the receive front end of a duty-cycled sub-GHz
transceiver, in SKY130 at 1.8 V, with no passive inductor. A cascoded common-gate stage matches
RFIN to 50 ohm. Its load is a current source in parallel with a resistor and a cascode active
inductor, whose series resistance is meant to be lowered by an RC-feedback gain-boosting cascode
(Q-enhancement). An AC-coupled source follower drives RFOUT into 50 ohm. A bias block mirrors a
50 uA reference, trims the inductor's bias current with a 3-bit word, and powers the amplifier
down between bursts with its coupling capacitors kept charged.

Every figure below comes from the drawn amplifier, extracted by Magic (capacitance only), unless
it says schematic or model. The results, mismatch, power-down, headroom and model tables are
written by ``make datasheet`` (into the files datasheet_*.rst beside it) from ``signoff run
signoff/kunara.toml`` of commit 9047d62, the circuit described here, and from ``make schematic`` of
the same commit; their titles name the run. The trim and trim-headroom tables are written by
``make sweep`` and the crossings table by ``make crossings``, on earlier circuits that their
sections name.

Ports
-----

.. csv-table::
   :header: "Port", "Direction", "Function"

   "VDD, VSS", "supply", "1.62 to 1.98 V on VDD; one supply and one ground"
   "RFIN", "input", "50 ohm input, DC-blocked on chip by a 100 pF MIM array, so an outside filter or balun may short it to ground"
   "RFOUT", "output", "drives a 50 ohm load; not matched to 50 ohm; DC-blocked on chip by a 195 pF MIM array"
   "IREF", "input", "reference current sunk into the amplifier: exactly 50 uA, from a source that holds its current with the pin close to VDD (a plain pfet mirror from VDD falls short at the slow corners); drop it to 0 while PD is high"
   "PD", "input", "power-down, active high, 1.8 V CMOS, asynchronous"
   "TRIM2, TRIM1, TRIM0", "input", "static trim of the active inductor's bias current; nominal code 100"

Operating conditions
--------------------

.. csv-table::
   :header: "Quantity", "Range"

   "VDD", "1.62 to 1.98 V"
   "Temperature", "-40 to 85 C"
   "IREF", "exactly 50 uA, gated with PD by the system, from a source that holds its current with the pin close to VDD; a plain pfet mirror from VDD falls short at the slow corners. Every figure here assumes exactly 50 uA; with IREF 10% low the upper band edge at slow, 1.62 V, 85 C falls below 600 MHz (design review, R34)"
   "Source and load", "50 ohm"
   "Signal", "-40 dBm at 300 MHz in the burst and model benches"
   "Process corners judged", "tt at 1.8 V 27 C; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C; passives high at ss and low at ff"

Using the amplifier
-------------------

Hold PD high and IREF at 0 while the receiver sleeps. The amplifier then draws under 1 uA (see
power_off in the results), and a
resistive keep-alive divider holds the coupling capacitors' inner plates near their on-levels, so
that RFIN and RFOUT can stay connected. To start a burst, release PD and apply IREF together. The
output settles within the wake-up delay of the table below. Set TRIM once, from the trim table,
if the upper band edge or the peaking needs to move. Code 100 is the code at which every row is
judged.

Performance
-----------

.. include:: datasheet_results.rst

In the results table (extracted), S21 sits between about 14.8 and 18.1 dB across the corners,
lowest at fast, 85 C, where the input stage's gm is lowest against its load. The upper band edge is lowest at slow, 85 C. The noise
figure is highest at fast, 85 C. The schematic column has no wiring, so its upper band edge is
176 to 296 MHz higher than the drawn amplifier's.

.. figure:: sparam_corners.png

   S21 and S11 over frequency at the five corners, extracted.

.. figure:: nf.png

   Noise figure over frequency from a 290 K, 50 ohm source, extracted. ngspice's .noise gives the
   input-referred density, and the figure is 1 + that density squared over 4 k 290 K 50 ohm.

Mismatch
--------

Twenty fixed-seed mismatch samples are run where matching matters: the stability rows and K at
typical and at fast, -40 C, and S21 at the fast, 85 C corner with VDD at 1.62 V.

.. include:: datasheet_mismatch.rst

Power-down and wake-up
----------------------

The burst bench starts in power-down with IREF at 0, so its first enable follows an infinite
sleep, which lasts 400 ns. It then sleeps 10, 40, 100 and 300 ns and 1 us, with 150 ns on after
each. The wake-up delay runs from PD's 50% point to the end of the last 300 MHz cycle whose amplitude
lies more than 1 dB from the first enable's settled one.
RFOUT's step is the largest excursion of the per-cycle mean from its settled value after an
enable. The held-level error is the largest difference between a node held in power-down and its
level while on.

.. include:: datasheet_wake.rst

.. figure:: burst.png

   RFOUT through the first enable at tt_1v80_27, after an infinite sleep, extracted.

.. figure:: wake_traces.png

   Bias lines and held nodes through the enable that follows the infinite sleep at ss_1v62_m40,
   extracted (the run named in the table above). ready is rdyb, low once VBT is up, and bst is the
   boost pulse.

At ss_1v62_m40 MCAS's gate (vbc) is up 15 ns after enable while VBT and VBS are still at 0 V, so
load falls to about 0.35 V until MT's and MS's lines arrive and it recovers near 70 ns; VBG then sags as its
generator's tail turns on before rdyb releases its source half, and MCG's gate follows it for about
100 ns. Wake-up misses the specification's 100 ns at three corners (tt_1v80_27, ss_1v62_m40 and
ss_1v62_85), and the nodes x and y of the active inductor are not held in power-down, so the held
levels miss by more than 0.2 V. Both stand as open items with their attempts in the project's list
of unmet rows. The 1 ms sleep at ff_1v98_85 (``make long-sleep``, doc/long_sleep.md) was run only
on the earlier circuit with CIN at 140 pF and COUT at 150 pF, where its enable read 133 ns, the same
as after that circuit's infinite sleep; it was not rerun on this circuit.

Trim codes (earlier circuit: MPL at L 0.5, CIN 100 pF, COUT 150 pF)
--------------------------------------------------------------------

TRIM switches binary-weighted legs of the pfet that sources the load's current, which moves the
inductor's bias current and with it its inductance and series resistance. The table gives S21,
the band edges, the peaking, S11 and K at codes 000, 100 and 111 at the five corners and at the
crossings of process, supply, temperature and passives (``make sweep``, extracted, on an earlier
circuit with MPL at L 0.5, CIN at 100 pF and COUT at 150 pF; it was not rerun on this circuit). At
tt_1v80_27, codes 000, 100 and 111 give S21 of 16.67, 16.90 and 17.00 dB and an upper band edge of
711, 732 and 757 MHz. The least S21 in the sweep is 12.39 dB, with fast transistors at 1.62 V and
85 C at code 000. Every row of the sparam bench holds at every code, corner and crossing, except
the stretch row for the upper band edge; the table's list of missed rows shows each miss.

.. include:: sweep_sparam.md
   :literal:

Crossings (earlier CIN and COUT: 140 pF and 150 pF)
---------------------------------------------------

The corners do not hold every worst case. The crossings in the trim table (code 100) add slow
transistors at 1.98 V and -40 C, fast transistors at 1.62 V, and each extreme with the passives
of the other side. Fast transistors at 1.62 V and 85 C give the least gain, so that crossing has
rows of its own in the results table (at vdd=1.62 on ff_1v98_85). ``make crossings`` runs the
noise, stability and burst benches at the seven crossings on the extracted cell, outside CI; the
table below comes from an earlier circuit with CIN at 140 pF and COUT at 150 pF and was not rerun on
this one. Every row holds there except the noise figure's stretch row and the two burst rows
that miss at the corners too: wake reads 100 to 146.7 ns (worst with slow transistors at 1.62 V and
-40 C and the passives low) and held_levels 453 to 706 mV. The noise figure is at most 8.89 dB and
the largest ring 0.65 mV, with fast transistors at 1.98 V and 85 C and the passives high.

.. include:: crossings.md
   :literal:

Headroom
--------

Every stacked device keeps its Vds above Vdsat. The table gives Vds - Vdsat at slow, 1.62 V,
-40 C, from the extracted cell's operating point. The headroom row itself is the supply drop below
the corner's VDD at which S21 first moves by 1 dB.

.. include:: datasheet_headroom.rst

At trim codes 000 and 111, where the inductor's current is least and most, the headroom bench was
run where the margins are thinnest (``make sweep``, extracted, on an earlier circuit with MPL at
L 0.5, CIN 100 pF and COUT 150 pF; MPL at L 0.38 has about 40 mV more room in this circuit, which
the table below does not show). At code 000 MPL is in triode at
fast, 85 C, both at 1.98 V and at 1.62 V, so the bench prints no figure there and S21 is about 1 dB
below code 100. Avoid code 000 where the die may run fast and hot.

.. include:: sweep_headroom.md
   :literal:

Model
-----

model/kunara.sv is a real-number SystemVerilog model for system simulation in Icarus (``iverilog
-g2012``). RFIN is the incident wave from a 50 ohm source (half its EMF) and RFOUT the voltage
across a 50 ohm load, so RFOUT over RFIN is S21. The model is the amplifier's signal chain, one
section for each block::

    S21(s) = IN_GAIN s/(s + w_cin) * GM_S * R_LOAD (1 + s/w_z)/(1 + s/(Q w_0) + s^2/w_0^2)
             * CC_GAIN s/(s + w_cc) * BUF_GAIN s/(s + w_cout) * w_p/(s + w_p)

with a cubic limiter at its input that puts the input-referred 1 dB compression point at
P1DB_IN_DBM. It is switched on when PD is low and IREF is above 25 uA, silent until T_WAKE_NS
after that, and silent again as soon as either goes away. An unknown PD or TRIM gives an unknown
(NaN) output. TRIM is only checked for being known: the parameters are taken at code 100, and any
other code prints a warning once. Each corner's parameters are in model/kunara_corners.svh, for
example::

    kunara #(`KUNARA_SS_1V62_M40) amplifier (.RFIN(rfin), .RFOUT(rfout), .IREF(iref), .PD(pd), .TRIM(trim));

The model bench measures each section on the extracted amplifier at its own corner, never from the
whole amplifier's S21: the input stage's current into load with load shorted at AC, the load's
impedance with CC and the follower attached, and the gains and high-passes of CIN into src, CC
with RB into the follower's gate, and the follower with COUT into 50 ohm. A 300 MHz tone at five
levels gives the compression point, and an enable after an infinite sleep the wake-up delay. Icarus
then runs the committed model under 50, 300 and 600 MHz tones, and the error at 300 MHz is the
model row.

.. include:: datasheet_model.rst

Records that are too long for CI can run on the model, with the limits above: it has no noise,
supply dependence or even-order distortion, and its compression is that of 300 MHz alone
(doc/linearity.md compares it with the transistors, on an earlier circuit with MPL at L 0.5 and
COUT at 150 pF).

Layout
------

.. figure:: layout.png

   The drawn amplifier: the input stage, the load and the buffer in a row over a channel of
   tracks, the bias block below. The coupling capacitors are MIM arrays with their bottom plates
   on the pad side.

The cascode pairs (MCG with MCAS, MS with M3) and the mirror pairs (MT with its reference, MPL
with its reference and trim legs) are interleaved with dummies. M1 sits in deep n-well with its
body on its source. In ``signoff run signoff/kunara_drawn.toml`` the drawn amplifier has no DRC
errors in Magic or KLayout and matches its schematic in netgen.

Open items
----------

.. csv-table::
   :header: "Item", "State"

   "wake", "misses 100 ns at three corners; see the power-down table"
   "held_levels", "misses 200 mV at every corner; x and y are not held in power-down"
   "q_enhancement (schematic)", "the network raises the inductor's series resistance at 600 MHz rather than lowering it by 15%"
   "technique (schematic)", "f_high with the network is below f_high without it, where 1.15 times is required"
