Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Their findings DR1 to DR16 were fixed in the plan. Two more cases, R1 and R2, came from a
second reading of the plan, with nothing simulated, and R3 to R18 from the review of the first cut
and of the revised plan, N1 to N7 from the review of the load without the boost current, R19 to
R34 from the review of the extracted amplifier and S1 to S7 from the review of the sixth wake
attempt. The table keeps each case with the test or run that covers it and its
status in this version of Kunara. A status comes from the whole run ``signoff run
signoff/kunara.toml`` of commit 9047d62 on the extracted top cell, the run behind the README's
results, unless it names another run; statuses that still give schematic figures were recorded at the first cut and
say so. "Open" means that the covering run exists but its row is not met yet, and the row is in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - M2 as an nfet follower with its source on load put gm2 + gmb2 in parallel with the load, about
       222 ohm at typical and 100 ohm at slow, cold, so S21 fell to 3 to 8.5 dB.
     - blocks s21
     - The inductor is a series branch from load to VDD (RL, then pfet M2 with follower M1); no
       source sits on load.
     - sparam s21_db at every corner; aiq z_load_300_ohm
     - met: s21_db 14.8 to 18.1 dB over the five corners, extracted
   * - DR2
     - The gyrator's series resistance of 15 to 40 ohm made the load nearly a short at low frequency
       (f_low near 380 MHz).
     - blocks f_low
     - The mid-band resistance is RL plus R_AI; L only peaks the upper band.
     - sparam f_low_mhz; aiq impedance
     - met: f_low_mhz 22.6 to 27.7 MHz, extracted
   * - DR3
     - With body effect, the old M2 needed more Vgs than the window had at slow, 1.62 V, -40 C.
     - blocks headroom
     - y = VDD - Vsg2 and ind = y + Vgs1; M1 has its body on its source (deep n-well when drawn).
     - headroom margin_mv; ``make headroom``
     - met: headroom margin_mv 132.6 mV at worst (ss_1v62_85), extracted; M1 is drawn in deep n-well
   * - DR4
     - The follower gate's precharge was shorted through RB, and RB times CC was 105 ns.
     - blocks power_off, wake
     - VBF is held by the keep-alive divider while its generator is off, so RB carries nothing;
       RB is 5 kohm and CC 5 pF.
     - power off_ua; burst wake_ns; stability ring_mv
     - met: off_ua 0.88 uA at ff_1v98_85 and ring_mv at most 0.51 mV, extracted; RB is now 7.8 kohm with a 1.8 pF CC; wake open (below)
   * - DR5
     - The noise budget left out the current sources (MT and MPL), giving 6.8 dB typical and 8 dB
       at slow, hot.
     - risks nf
     - 1.5 mA stage current, MCG at gm/Id of about 13, MT and MPL with large overdrive.
     - noise nf_db and each device's part of F
     - met: nf_db 6.83 to 8.71 dB, extracted, after MPX was removed (R9)
   * - DR6
     - The RC-feedback negative conductance was booked against MPL's loss at load, which it cannot
       cancel.
     - stability judged at the wrong node
     - It is booked at y against g_y; aiq shows the real admittance at y, ind and load with and
       without RG and CN.
     - aiq; k, k_mismatch, stability, stability_mismatch
     - met: aiq shows the admittance at y, ind and load both ways (schematic); k_min at least 41.3 over all mismatch samples, extracted
   * - DR7
     - f_low is taken 3 dB below the peak; 1.5 dB of peaking moved it to 54 MHz.
     - risks f_low
     - COUT 150 pF (195 pF since the band rows), the CC-RB pole at 6 MHz, peaking at most 1 dB.
     - sparam f_low_mhz and peaking_db at every corner
     - met: f_low_mhz at most 27.7 MHz, extracted; CY now peaks the upper edge by about 0.4 dB
   * - DR8
     - CIN's bottom plate loads RFIN and can spoil S11 at 600 MHz.
     - risks s11
     - Bottom plates face the pads and are in the schematic's wire loads (0.6% of each MIM).
     - sparam s11_max_db, extracted
     - met: s11_max_db at most -12.7 dB, extracted; RFIN carries about 0.77 pF of drawn plate and wiring
   * - DR9
     - The headroom figure could pass falsely when a device in triode raises S21, or when a device is
       already in triode at the corner's VDD.
     - risks headroom
     - The figure takes the first step where S21 moves 1 dB either way and is not printed after an
       operating-point fall-back or with a stacked device in triode at the corner's VDD.
     - headroom margin_mv; ``make headroom``
     - built: the headroom bench prints nothing after a fall-back or with a stacked device in triode; met at every corner, extracted
   * - DR10
     - Trimming M1 and MPY barely moved the inductor.
     - trim useless
     - TRIM switches binary legs of MPL, which moves I_R and with it gm2, R_AI and L.
     - ``make sweep``: sparam at codes 000, 100 and 111 at the five corners and seven crossings, extracted
     - built: TRIM switches MPL legs; at tt_1v80_27, extracted, codes 000, 100 and 111 give S21 16.67, 16.90 and 17.00 dB, f_high 711, 732 and 757 MHz and peaking 0.85, 0.98 and 1.14 dB (make sweep, doc/sweep_sparam.md). Every non-stretch sparam row holds at every code, corner and crossing; the least S21 is 12.39 dB at ff_1v62_85, code 000
   * - DR11
     - The load's DC balance rested on a small difference of two mismatched currents.
     - risks k under mismatch
     - I_R is 0.3 mA from cascoded, ratioed mirrors sized for 0.5% (1 sigma).
     - k_mismatch and stability_mismatch, 20 samples at tt_1v80_27 and ff_1v98_m40
     - met for the rows: k_mismatch and stability_mismatch hold over 40 samples. The first pass of kunara_ai found M1's current (MS less MPX) spread 9.7% (1 sigma, 30 op samples of the cell alone), which no row holds yet
   * - DR12
     - The CI time assumed 60 s for a transient.
     - risks CI time
     - Schematic estimate of 12 minutes on 8 cores; the extracted run is timed before it is added.
     - wall time of ``.ci/run``
     - measured: see R16
   * - DR13
     - Power-down left MB, MT and MPL conducting.
     - blocks power_off
     - In power-down every current path opens: mirror lines go to their rails, MB's drain and MT's
       and MSK's sources are switched, and M2 is opened at its source (first with y pulled to VDD).
     - power off_ua at ff_1v98_85; burst wake_ns
     - met: off_ua 0.88 uA at ff_1v98_85, extracted; the follower drain switch is L 0.25 because an L 0.15 switch leaked 1.07 uA
   * - DR14
     - A divider cannot hold threshold-set bias lines at their on-levels over corners.
     - risks wake
     - Bias lines are not held; they recharge from their line currents. Only src, load, srcf and
       VBF are held, within about 0.2 V, and settle with time constants of 25 ns or less.
     - burst wake_ns at every corner; burst held_*_mv
     - open: held_levels 473 to 724 mV and wake missed at tt_1v80_27, ss_1v62_m40 and ss_1v62_85, extracted (signoff/pending)
   * - DR15
     - With CN larger than the node capacitance between MS and M3, the network adds loss.
     - technique in name only
     - CX is explicit and larger than CN; aiq must show the series resistance at 600 MHz at least 15%
       lower with the network.
     - project rows q_enhancement and y_conductance (aiq) at every corner
     - open: rs_ratio 1.00 to 1.36 on the amplifier's own operating point, schematic; gy_min_over_gm1 at least -0.041 (signoff/pending; N1)
   * - DR16
     - The trim range moved load by 0.19 V, which left MCAS short of margin at code 111.
     - costs margin
     - I_R spans 0.24 to 0.36 mA, and MCAS's gate follows a replica.
     - ``make headroom``; aiq at codes 000 and 111
     - met at ss_1v62_m40 at every code, extracted: MCAS keeps 421, 380 and 350 mV at codes 000, 100 and 111 (make sweep, doc/sweep_headroom.md); the fast, hot corners at code 000 fail otherwise (N6)
   * - R1
     - No row held the Q-enhancement, so an inert or reversed RG-CN network (CN equal to CX, say)
       would pass every binding row, because S21 has several dB of surplus.
     - technique unguarded
     - The aiq bench prints the ratio of the 600 MHz series resistance with and without the network,
       and the least net conductance at y over gm1; they are held as project rows.
     - q_enhancement (at most 0.85) and y_conductance (at least -0.5) at every corner
     - built, now in signoff/kunara_schematic.toml; q_enhancement and technique open (signoff/pending), y_conductance met
   * - R2
     - No bench powered down a running amplifier, so the wake-up between bursts started from
       ideally settled capacitors and was never measured.
     - risks wake
     - The burst bench enables, powers down for 1 us and enables again; wake_ns is the worse of the
       two wake-ups, and the held nodes are printed just before the second enable.
     - burst wake_ns, wake1_ns, wake2_ns at every corner; project row held_levels (held_max_mv at most 200 mV)
     - built: the burst bench now enables after an infinite, a 40 ns and a 1 us sleep (R4); wake and held_levels open
   * - R3
     - The noise figure's reference was a 317 K source (``temp=16.85`` is read 27 K high in
       noise). The true NF of the first cut was 9.18 dB at tt, so nf missed at typical too.
     - false pass of nf
     - Source and load resistors are noiseless; meas/noise.tcl adds the 290 K source's 4kTR|H|^2
       and prints each device's part of F. A tcltest case reads a matched pad's NF as its loss, and
       fails with the reference doubled.
     - noise nf_db at every corner; tests/noise.test
     - met: nf_db 6.83 to 8.71 dB over the five corners and 8.89 dB at the 1.62 V crossing, extracted
   * - R4
     - held_levels omitted MCG's gate, x and y and judged only after a 1 us sleep.
     - false pass of held_levels
     - The burst bench starts in power-down with IREF at 0, so its operating point at t = 0 is the
       infinite sleep; it sleeps 40 ns and 1 us too, and judges load, src, MCG's gate, srcf, the
       follower's gate, VBF, VBQ, x and y before every enable.
     - burst held_max_mv at every corner
     - open: held_max_mv 473 to 724 mV, extracted; x and y are not held (N4); held_levels in signoff/pending
   * - R5
     - The wake-up tests missed 10 log10 for 20 log10, a swapped sign, an ignored -after and a window
       taken from time zero.
     - false pass of wake
     - A synthetic stepped burst with an overshoot and a second enable, with a known delay for each.
     - tests/burst.test
     - built: the cases pass in ``tclsh tests/run.tcl``; the mutations were not re-run in this version
   * - R6
     - The S-parameter tests used reciprocal pads only, so a swap of S21 and S12 passed.
     - false pass of s21, k
     - A non-reciprocal two-port case, and direct cases for the 300 MHz interpolation and the band
       limits of the worst-value pick.
     - tests/meas.test
     - built: the cases pass in ``tclsh tests/run.tcl``
   * - R7
     - The technique was shown with ideal line currents, off the amplifier's operating point.
     - technique shown off its operating point
     - aiq runs on the whole amplifier with its bias block; the technique row compares the whole
       amplifier's f_high with the network and with RG shorted and CN open, in one deck.
     - signoff/kunara_schematic.toml: technique, q_enhancement, y_conductance
     - open: technique 0.874 to 0.909 and q_enhancement 1.00 to 1.36 on the schematic (signoff run signoff/kunara_schematic.toml of commit 9047d62); y_conductance met (-0.041 at worst); both rows in signoff/pending with their attempts
   * - R8
     - The worst case lies between the corners (fast, 1.62 V, 85 C).
     - risks s21, nf, headroom
     - ``make crossings``; the crossing ff_1v62_85 is kept as project rows with ``at = {vdd = 1.62}``
       on ff_1v98_85, S21 with 20 mismatch samples among them.
     - s21_ff_1v62_85, s21_mismatch_ff_1v62_85, f_high_ff_1v62_85, s11_ff_1v62_85, nf_ff_1v62_85,
       headroom_ff_1v62_85
     - met: S21 14.00 dB (13.61 dB in the worst of 20 samples), f_high 777 MHz, S11 -13.4 dB, NF 8.89 dB and headroom 154.9 mV at the crossing, extracted. make crossings (noise, stability and burst at the seven crossings, extracted, on the earlier circuit with CIN 140 pF and COUT 150 pF) meets every row but the noise stretch row, wake and held_levels; the largest ring is 0.65 mV at ff_1v98_85 with high passives
   * - R9
     - The boost current into y (MPX) and MS's cost about 1.5 of F.
     - blocks nf
     - MPX removed, MS at M1's current, MCG wider at the same current, CPL on MPL's gate line.
     - noise nf_db and its parts at every corner
     - met: nf_db at most 8.71 dB at the corners, extracted
   * - R10
     - Wake-up is a race between lines that return at different rates.
     - blocks wake
     - The mechanisms are in the design notes ("Wake-up races, for the next attempt"); the burst
       bench judges a short and a long sleep.
     - burst wake_ns at every corner
     - open: wake_ns 70 to 133.3 ns, missed at tt_1v80_27, ss_1v62_m40 and ss_1v62_85, extracted (signoff/pending). A fifth attempt, the slow line filters bypassed during the boost pulse, read 53 ns on the schematic but 96.7 to 126.7 ns extracted, and was not adopted (design notes, "Wake bypasses on the extracted cell")
   * - R11
     - The ports' K cannot see the M1 to M2 loop, and the ring row read a settling tail.
     - loop unjudged
     - A 100 fC kick into y at 422 ns inside the stability deck; y's tail from 400 to 420 ns is fitted
       with an exponential and removed, and the ring is read 20 to 98 ns after the kick.
     - stability_kick at every corner, stability_kick_mismatch (20 samples at tt_1v80_27 and
       ff_1v98_m40)
     - met: kick_ring_mv at most 0.063 mV over the corners and 0.065 mV over the 40 samples, extracted
   * - R12
     - RFOUT's step at enable was unbounded by any row; the second burst's window ended past the
       run; headroom printed its sweep's top as a figure; a test comment disagreed with its case.
     - misleading figures
     - The burst bench prints rfout_step_up_mv and rfout_step_down_mv; the windows lie inside the
       run; headroom sweeps 80 steps and fails when S21 never moves; the comment was corrected.
     - burst; headroom; tests
     - built: the step is printed (no row bounds it, as in the specification)
   * - R13
     - CIN's recharge flows through MCG into load, 0.72 V at load for 0.2 V at src settling in 25 ns.
     - blocks wake
     - For the next wake attempt: src and MCG's gate within about 15 mV from a replica of MCG's
       source, or load clamped while src settles.
     - burst wake_ns and held levels
     - open: wake and held_levels stay in signoff/pending; the replica hold was not built. The fifth wake attempt found that MCG's gate must start within -0.08 to +0.10 V of an on-level that falls from 1.27 to 1.12 V as VDD rises, so a tap that follows VDD cannot hold it
   * - R14
     - The noise budget and the technique row pull apart.
     - blocks nf or technique
     - nf first: MPX removed, MS at M1's current, MCG wider. The technique row stays at 1.15 and
       pending with its attempts.
     - noise; the technique row
     - met for nf; the technique row is open (R7)
   * - R15
     - The long sleep was not long, and y was pulled to VDD in power-down.
     - false pass or a row failing by design
     - The infinite sleep is the operating point at t = 0; M2 is opened at its source instead.
     - burst held_max_mv
     - open: held_max_mv 473 to 724 mV, extracted; x and y are not held (N4); held_levels in signoff/pending
   * - R16
     - CI time with extracted transients.
     - risks the 30-minute aim
     - No long transient; the kick inside the stability deck; the extracted stability run at
       ss_1v62_m40 timed when LVS first matched.
     - .ci/run wall time
     - measured: one extracted stability run at ss_1v62_m40 took 166 s; the whole extracted run of signoff/kunara.toml took 45 min of wall time on 8 cores (321 CPU minutes), over the 30-minute aim; the .ci/run figure is in the closing note of the work
   * - R17
     - A flat extracted cell cannot give the copy with RG shorted and CN open.
     - mislabels the technique figures
     - The technique rows live in signoff/kunara_schematic.toml, on the schematic with its wire
       loads, and say so.
     - technique, q_enhancement, y_conductance
     - built: the rows print "on the schematic"
   * - R18
     - The RC-feedback network on MCAS lowers f_high.
     - would block f_high
     - No network on MCAS.
     - technique; sparam f_high_mhz
     - closed: not built

Review of the load without the boost current
--------------------------------------------

Removing MPX changed the load's architecture, so one more reviewer read only the specification,
the plan and the changed plan (the README's section Architecture), rebuilt the load in scratch
decks of its own, and worked its cases through. Its findings are N1 to N7.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - With M3 at 0.15 mA (gm3 2.3 to 3.0 mS) the network gives about -0.14 mS at y at 300 MHz,
       crosses zero near 550 MHz and adds loss at 600 MHz (+0.14 mS against +0.08 mS without it).
       The inductor's series resistance at 600 MHz is 42% higher with the network, and the 15%
       cut needs about -0.32 mS, about four times gm3.
     - blocks technique and q_enhancement
     - None without the boost current that the nf row removed; the rows stay unmet with their
       attempts.
     - technique; aiq
     - confirmed: technique 0.874 to 0.911 and q_enhancement 1.00 to 1.37 on the schematic (signoff/pending)
   * - N2
     - Shorting RG and opening CN also removes 200 to 300 fF of effective capacitance at y, which
       lowers L. Against a control with the same capacitance the network gives about 1.02.
     - the technique row overstates the network
     - The technique bench also prints f_high_cn_ratio, the control with CN kept as a plain
       capacitor. The row keeps its definition.
     - technique
     - confirmed: f_high_cn_ratio 0.968 at tt; with CY retuned the ratio fell below 1 (design notes, "Network over-peaks after the load retune")
   * - N3
     - M2's and MPL's margins at the hot corners do not depend on VDD (Vsd2 = Vsg2 - Vgs1), so the
       headroom row, which steps VDD down, cannot expose them; about 21 mV for M2 at ff_1v98_85 in
       the reviewer's rebuild.
     - risks s21 and nf at the hot corners
     - A lower Vgs1 (M1 longer and wider) is the proposed fix; not made in this version.
     - headroom prints vdsm of every device; sparam; noise
     - open: extracted, MPL keeps 57 mV and M2 43 mV at ff_1v98_85 with VDD at 1.62 V, and M2 25 mV at ss_1v62_85 (headroom bench), while the headroom rows hold
   * - N4
     - y and x float in power-down: after a long sleep y sits 0.43 to 0.60 V and x about 0.6 V
       from their on-levels, and M2 is off at enable.
     - risks wake and held_levels
     - Holds for y and x from replicas, and a DC hold for M3's gate, in the next wake attempt.
     - burst held_x_mv, held_y_mv
     - open: held_levels misses by the same amount (signoff/pending)
   * - N5
     - MT's and MPL's references sit in different leaves on different lines, so I_R's spread is
       about 4.5% (1 sigma), 13.6% at 3 sigma against the plan's 10%.
     - costs margin
     - None in this version; the mismatch rows judge the result.
     - k_mismatch, stability_mismatch, s21_mismatch_ff_1v62_85
     - met for the rows: k_mismatch 41.3, stability_mismatch 0.223 mV, s21_mismatch_ff_1v62_85 13.61 dB and s21_band_mismatch_ff_1v62_85 12.41 dB at worst, extracted
   * - N6
     - M3 keeps 98 mV at ss_1v62_m40 at the trim code with the highest I_R.
     - costs margin
     - None in this version.
     - make headroom; make sweep
     - open, extracted (make sweep, doc/sweep_headroom.md): at ss_1v62_m40 M3 keeps 110 mV at code 111 and 140 mV at code 000, so the plan's window holds there; but at code 000 MPL is in triode at ff_1v98_85 (-6 mV) and at the 1.62 V crossing, and keeps only 40 mV at ss_1v62_85, where M2 keeps 20 mV. No row judges codes other than 100
   * - N7
     - NF at the fast, hot, 1.62 V crossing (8.67 dB) exceeds the plan's own 8.5 dB budget.
     - costs margin
     - None; the crossing is a row.
     - nf_ff_1v62_85
     - met: nf_ff_1v62_85 8.89 dB, extracted, over the plan's 8.5 dB budget

Review of the extracted amplifier
---------------------------------

The drawn and extracted amplifier was read as a design review would: its extracted burst
waveforms at every corner, what-if runs on the extracted netlist and on the schematic in scratch
copies, the model's fit, the datasheet against the runs it names, and held-out cases. R19 to R27
came from that reading, and R28 to R33 from a review of the plan as changed by them, with what-if
bounds on the extracted cell. Ideal elements appear in those what-ifs only as diagnostics.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R19
     - VBG sags 342 mV at ss_1v62_m40 after the infinite sleep, because MGTAIL pulls it down from 46 ns while MSG waits for rdyb, which trips at 88 ns on 116 fF of wiring; MCG's gate falls 0.2 V and load swings +0.30 and -0.155 V.
     - blocks wake
     - Both halves of VBG's generator start together and MCG's gate is held through the sleep (the start sequence). Built as a what-if in the sixth attempt (design notes, "Wake attempt 6, the held bias"), not in the circuit.
     - burst wake_ns; vbg and MCG's gate traces
     - open: wake in signoff/pending
   * - R20
     - The boost pulse runs 26 to 98 ns at ss_1v62_m40 instead of about 20 ns, and its end steps VBS, VBF and VBC.
     - blocks wake
     - Each boost ends on its own line's level. The sixth attempt removes the boosts, because nothing has to come up behind the devices; not built.
     - burst wake_ns
     - open: wake in signoff/pending
   * - R21
     - VBC and MCAS come up before VBT and VBPL, so load collapses to 0.37 V from 13 to 55 ns after enable.
     - blocks wake
     - MT, MPL, M2 and MCAS start together from held gates (sixth attempt, what-if); not built.
     - burst wake_ns; load's trace
     - open: wake in signoff/pending
   * - R22
     - Wake depends on the sleep length: held-out sleeps read up to 117 ns at ss_1v62_m40 where the 40 ns sleep read 73 ns.
     - risks wake (false pass)
     - The burst judges sleeps of 10, 40, 100 and 300 ns and 1 us besides the infinite sleep, each against the first enable's settled amplitude; a 1 ms sleep at ff_1v98_85 is make long-sleep, outside CI.
     - burst wake_ns and held_max_mv; doc/long_sleep.md
     - built; the rows are open (signoff/pending)
   * - R23
     - The model's gain was S21 at 300 MHz referred to mid-band, so the model row read 0.0000 dB
       whatever the circuit did, and one high-pass with two real poles missed S21 by 0.5 to 0.8 dB
       at 300 MHz at the slow corners.
     - the model row passes by construction
     - Every parameter comes from block benches at the same corner (input stage into an AC short at
       load, load impedance from an injected current, the coupling and follower sections), and the
       model has the load's zero over a complex pair. The row compares the committed table with the
       transistors.
     - model s21_error_db, error_50_db and error_600_db at every corner; cc_quarter
     - met, extracted: 0.006 to 0.138 dB at 300 MHz, 0.08 to 0.16 dB at 50 MHz, 0.002 to 0.24 dB
       at 600 MHz; the fault cc_quarter reads 1.61 to 2.36 dB and is caught
   * - R24
     - The technique has little to mend in this topology, and its row's control is tuned differently.
     - the technique cannot show a 15% effect
     - Belongs to the next piece of work (the technique bench with an equal-capacitance control).
     - technique bench
     - open: not in this work; technique and q_enhancement in signoff/pending
   * - R25
     - The least S21 from 50 to 600 MHz is 12.03 dB at the ff_1v62_85 crossing, and 10 of its 20 samples fall below 12 dB at 50 MHz (11.41 dB).
     - the band's low edge below 12 dB in mismatch
     - Project rows on the sparam bench's s21_band_min_db at every corner, at the crossing and in its samples, with the coupling and MPL chosen first.
     - sparam s21_band_min_db
     - met, extracted: 13.62 dB at ff_1v98_85, 12.80 dB at the crossing and 12.41 dB in its worst sample
   * - R26
     - The datasheet lacks what a user needs (output match, linearity, supply rejection, enable timing, IREF, trim codes, pins).
     - costs the user
     - Belongs to the next piece of work; the linearity record (doc/linearity.md) and the wake-up traces came with this one.
     - the datasheet
     - open: not in this work
   * - R27
     - The README reads as a design report; no xschem symbol; make sim has no SAMPLES setting.
     - costs the reader
     - Belongs to the next piece of work.
     - review
     - open: not in this work
   * - R28
     - Ready that waits on the lines comes while MPL's gate is still 0.33 to 0.73 V high behind RPLF and CPL at ss_1v62_m40, and MT leads MPL by 0.4 to 0.7 mA.
     - blocks wake
     - Sequence the devices, not the lines: the sixth attempt holds every line and gate together, so there is no ready to wait for (what-if); not built.
     - burst wake_ns; MT's and MPL's gate traces
     - open: wake in signoff/pending
   * - R29
     - Holds of x and y fight M3 and M1, which still conduct as followers in power-down, and 0.3 uA of keeper leaves x 0.33 V high.
     - blocks held_levels or power_off
     - Open M1's drain and pull M3's gate low behind RG in power-down (in the sixth attempt's what-if); not built.
     - burst held_x_mv, held_y_mv; power off_ua
     - open: held_levels in signoff/pending
   * - R30
     - Every lever on the band's low edge moves the wake-up budget.
     - reopens wake
     - The band's passives and MPL were chosen first (design notes, "Band rows at the fast, hot, low-supply crossing"); the sixth attempt was worked on them.
     - burst; sparam band rows
     - done: MPL at L 0.38 and COUT at 108 units were chosen, and CIN kept at 55 units because 77 units cost 70 ns of wake-up at ff_1v98_85 (design notes, "Band's low edge at the fast, hot, low-supply crossing")
   * - R31
     - The 1 ms sleep adds little and cannot run with the burst's 50 ps step (about 51 hours).
     - risks CI's 30 minutes
     - The 1 ms sleep is make long-sleep outside CI, with the tone gated off and a 10 ns maximum step (about 1e5 steps); the burst stays at 2.6 us.
     - make long-sleep (doc/long_sleep.md)
     - run once, on the earlier circuit with CIN 140 pF and COUT 150 pF (doc/long_sleep.md): the enable after the 1 ms sleep at ff_1v98_85 read 133 ns, as after that circuit's infinite sleep, with x 598 mV from its on-level; not rerun on this circuit; wake and held_levels stay open
   * - R32
     - The model's compression would come from a run that CI never makes, and CC at half its value
       cleared the model row by only about 0.07 dB.
     - breaks the model's parameter rule; a thin fault
     - The model bench runs a 300 MHz tone at five levels at every corner and commits the
       input-referred 1 dB compression point; make linearity compares two-tone and harmonic
       figures outside CI; the fault draws CC at a quarter of its value.
     - model p1db_in_dbm; model row under cc_quarter; doc/linearity.md
     - met, extracted: P1dB -20.0 to -15.6 dBm at the five corners; cc_quarter is caught by the
       model row
   * - R33
     - What-ifs with ideal switches on the extracted cell bound the held-gate sequence at 20 to 43 ns with ready at 40 ns, on four conditions (MT's hold about 15 pF, MSK's gate held, one edge for holds and switches, MT and MPL within 20 mV).
     - bounds wake
     - The sixth attempt meets the four conditions in its what-if (15 pF on MT's gate, 10 pF on MSK's, every switch on PD's two inverters, keepers at the on-levels) and reads 20 to 90 ns on the schematic; not built.
     - burst wake_ns
     - open: wake in signoff/pending
   * - R34
     - IREF 10% low, or from a pfet mirror, puts f_high at ss_1v62_85 at 596.4 or 602.7 MHz (review's runs); RFOUT was called matched (S22 about -3 dB).
     - misleads users
     - Ports and operating conditions state both.
     - datasheet
     - done

Review of the held-bias start sequence
--------------------------------------

The sixth wake attempt changed the bias block's architecture, so before it was built one reviewer
who had no part in it read the specification, the plan and the attempt's proposal, and worked it
through on copies of the what-if netlists (ideal 1 Mohm keepers) at ss_1v62_m40, ss_1v62_85,
ff_1v98_85 and tt_1v80_27, with the burst bench's six sleeps. Its findings are S1 to S7. The attempt
was not built in this version (design notes, "Wake attempt 6, the held bias"), so each stands open
for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - With today's PD inverters PD lags PDB by 1.5 to 2.1 ns at enable and 1.8 to 3.2 ns at entry; in the gap the pfet-switched sources keep charging nodes whose sinks are open, VBS rests 0.26 to 0.50 V high, and ss_1v62_85 wakes in 106.7 ns after the 1 us sleep (76.7 ns with no skew).
     - blocks wake
     - PDB to PD skew of at most 0.5 ns on both edges at every corner.
     - burst wake_ns after the 1 us sleep; the skew printed
     - open: the attempt was not built
   * - S2
     - Divider taps on src, load and srcf, in place of ideal keepers, leave load 286 mV low at ff_1v98_85 and 187 mV low at tt after the infinite sleep, and wake reads 120 to 130 ns.
     - blocks wake and held_levels
     - Hold load from a replica of its on-level, srcf from a replica of the follower's source, and src within 15 mV.
     - burst held_max_mv at t = 0; wake_ns
     - open: the attempt was not built
   * - S3
     - Power-down entry joins load to src through MCG and MCAS while MCAS's gate is still up, so before the enable after a 10 ns sleep load is 0.74 to 0.96 V low and the follower's gate 0.63 to 0.82 V low; ncg reads 0.19 to 0.45 V low after short sleeps, because RN joins it to ngm with no current.
     - blocks held_levels
     - Cut MCAS on the same edge as MT and MPL (with no skew and a 10 um pull-down, load stays within 150 mV); list the bias nodes that held_levels judges.
     - burst held_max_mv before each enable
     - open: the attempt was not built
   * - S4
     - MCAS's gate reaches 90% of its level 10 to 22 ns after PD, not in about 2 ns, so src dips 125 to 176 mV at every enable.
     - risks wake
     - Keep VBC on CCAS through the sleep and join MCAS's gate through a pfet switch, with a small pull-down in power-down.
     - burst src dip and load extremes
     - open: the attempt was not built
   * - S5
     - Keepers at both ends of a path that conducts when on fight: across MGREP (85 to 118 nA) MCG's gate rests 87 to 120 mV low after the infinite sleep; across RN 195 to 244 nA flow.
     - risks wake
     - One keeper for each diode chain, and MCG's gate within 15 mV from a replica of its own level.
     - burst MCG's gate before each enable
     - open: the attempt was not built
   * - S6
     - MPL, MPLR, the trim legs and MPQ share one source switch whose node floats in power-down, so MPL conducts from load into MPLR and MPQ (118, 57 and 66 nA at ff_1v98_85) and MPL's gate rests 54 to 63 mV high.
     - costs margin
     - Separate source switches for MPLR and MPQ.
     - power-down op; gate traces
     - open: the attempt was not built
   * - S7
     - At ff_1v98_85 the divider draws 0.830 uA and the rest 0.148 uA; three keeper branches of about 0.26 uA leave 0.24 uA of margin against the 0.3 uA of the budget, and four exceed 2 uA.
     - risks power_off
     - Serve every held level from one keeper branch, sized at ff_1v98_85.
     - power off_ua at ff_1v98_85
     - open: the attempt was not built

Checked and sound in this round: IREF 10 or 30 ns late at ss_1v62_85 costs 3.4 or 13.4 ns after
the infinite sleep; IREF falling 10 ns before PD rises costs nothing; PD runts of 0.5 and 1 ns have
no effect; keepers scaled together between 0.73 and 1.30 times give 60 and 80 ns; the slowest hold
is srcf's keeper on COUT (150 us), so a 1 ms sleep ends in the state at t = 0. Not checked: the
keepers as circuits, their noise, mismatch, other trim codes, ff_1v98_m40, extraction, the RFOUT
step.
