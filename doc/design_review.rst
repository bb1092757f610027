Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Their findings DR1 to DR16 were fixed in the plan. Two more cases, R1 and R2, came from a
second reading of the plan, with nothing simulated. The table keeps each case with the test or run
that covers it and its status in this version of Kunara. A status comes from the whole run
``signoff run signoff/kunara.toml`` on the schematic, the run behind the README's results, unless it
names another run. "Open" means that the covering run exists but its row is not met yet, and the
row is in ``signoff/pending``.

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
     - met: s21_db 14.1 to 18.0 dB over the five corners (signoff run signoff/kunara.toml, schematic)
   * - DR2
     - The gyrator's series resistance of 15 to 40 ohm made the load nearly a short at low frequency
       (f_low near 380 MHz).
     - blocks f_low
     - The mid-band resistance is RL plus R_AI; L only peaks the upper band.
     - sparam f_low_mhz; aiq impedance
     - met: f_low_mhz 18.0 to 25.5 MHz (signoff run signoff/kunara.toml, schematic)
   * - DR3
     - With body effect, the old M2 needed more Vgs than the window had at slow, 1.62 V, -40 C.
     - blocks headroom
     - y = VDD - Vsg2 and ind = y + Vgs1; M1 has its body on its source (deep n-well when drawn).
     - headroom margin_mv; ``make headroom``
     - met: headroom margin_mv 138.2 mV at worst (ss_1v62_85); at ss_1v62_m40 every stacked device has at least 120 mV (make headroom)
   * - DR4
     - The follower gate's precharge was shorted through RB, and RB times CC was 105 ns.
     - blocks power_off, wake
     - VBF is held by the keep-alive divider while its generator is off, so RB carries nothing;
       RB is 5 kohm and CC 5 pF.
     - power off_ua; burst wake_ns; stability ring_mv
     - met: off_ua 0.88 uA at ff_1v98_85; ring_mv at most 0.93 mV; wake open (below)
   * - DR5
     - The noise budget left out the current sources (MT and MPL), giving 6.8 dB typical and 8 dB
       at slow, hot.
     - risks nf
     - 1.5 mA stage current, MCG at gm/Id of about 13, MT and MPL with large overdrive.
     - noise nf_db and each device's part of F
     - open: nf_db 7.8 to 9.6 dB, missed at ss_1v62_85 and ff_1v98_85; the kit gives an effective gamma near 2 (signoff/pending)
   * - DR6
     - The RC-feedback negative conductance was booked against MPL's loss at load, which it cannot
       cancel.
     - stability judged at the wrong node
     - It is booked at y against g_y; aiq shows the real admittance at y, ind and load with and
       without RG and CN.
     - aiq; k, k_mismatch, stability, stability_mismatch
     - met: aiq shows the admittance at y, ind and load both ways; k_min at least 46 over all mismatch samples
   * - DR7
     - f_low is taken 3 dB below the peak; 1.5 dB of peaking moved it to 54 MHz.
     - risks f_low
     - COUT 150 pF, the CC-RB pole at 6 MHz, peaking at most 1 dB.
     - sparam f_low_mhz and peaking_db at every corner
     - met: f_low_mhz at most 25.5 MHz; peaking_db at most 0.04 dB
   * - DR8
     - CIN's bottom plate loads RFIN and can spoil S11 at 600 MHz.
     - risks s11
     - Bottom plates face the pads and are in the schematic's wire loads (0.6% of each MIM).
     - sparam s11_max_db on the schematic; extracted run not built yet
     - met on the schematic: s11_max_db at most -13.9 dB; extracted run not built yet
   * - DR9
     - The headroom figure could pass falsely when a device in triode raises S21, or when a device is
       already in triode at the corner's VDD.
     - risks headroom
     - The figure takes the first step where S21 moves 1 dB either way and is not printed after an
       operating-point fall-back or with a stacked device in triode at the corner's VDD.
     - headroom margin_mv; ``make headroom``
     - built: the headroom bench prints nothing after a fall-back or with a stacked device in triode; met at every corner
   * - DR10
     - Trimming M1 and MPY barely moved the inductor.
     - trim useless
     - TRIM switches binary legs of MPL, which moves I_R and with it gm2, R_AI and L.
     - aiq at codes 000 and 111 (``make sweep`` not built yet)
     - built: TRIM switches MPL legs; I_R is 0.271, 0.320 and 0.358 mA at codes 000, 100 and 111 (aiq deck with plain ngspice at tt), rs_ratio 0.849 to 0.844; make sweep not built yet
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
     - .ci/run in a fresh clone took 1 min 30 s of wall time on 8 cores; the whole sign-off run is about 75 s of it
   * - DR13
     - Power-down left MB, MT and MPL conducting.
     - blocks power_off
     - In power-down every current path opens: mirror lines go to their rails, MB's drain and MT's
       and MSK's sources are switched, and M2 is opened at its source (first with y pulled to VDD).
     - power off_ua at ff_1v98_85; burst wake_ns
     - met: off_ua 0.88 uA at ff_1v98_85; the follower drain switch is L 0.25 because an L 0.15 switch leaked 1.07 uA
   * - DR14
     - A divider cannot hold threshold-set bias lines at their on-levels over corners.
     - risks wake
     - Bias lines are not held; they recharge from their line currents. Only src, load, srcf and
       VBF are held, within about 0.2 V, and settle with time constants of 25 ns or less.
     - burst wake_ns at every corner; burst held_*_mv
     - held levels within 146 mV (project row held_levels); wake open at ss_1v62_m40 and ff_1v98_85 (signoff/pending)
   * - DR15
     - With CN larger than the node capacitance between MS and M3, the network adds loss.
     - technique in name only
     - CX is explicit and larger than CN; aiq must show the series resistance at 600 MHz at least 15%
       lower with the network.
     - project rows q_enhancement and y_conductance (aiq) at every corner
     - open at the hot corners: rs_ratio 0.837 to 0.854 cold and at tt, 0.91 to 1.02 hot; gy_min_over_gm1 at least -0.17 (signoff/pending)
   * - DR16
     - The trim range moved load by 0.19 V, which left MCAS short of margin at code 111.
     - costs margin
     - I_R spans 0.24 to 0.36 mA, and MCAS's gate follows a replica.
     - ``make headroom``; aiq at codes 000 and 111
     - met: MCG keeps 107 mV and MCAS 329 mV at ss_1v62_85, MCAS 279 mV at ff_1v98_m40; VBC follows VDD through a 1 kohm resistor
   * - R1
     - No row held the Q-enhancement, so an inert or reversed RG-CN network (CN equal to CX, say)
       would pass every binding row, because S21 has several dB of surplus.
     - technique unguarded
     - The aiq bench prints the ratio of the 600 MHz series resistance with and without the network,
       and the least net conductance at y over gm1; they are held as project rows.
     - q_enhancement (at most 0.85) and y_conductance (at least -0.5) at every corner
     - built with kunara_ai; q_enhancement open at the hot corners (signoff/pending), y_conductance met
   * - R2
     - No bench powered down a running amplifier, so the wake-up between bursts started from
       ideally settled capacitors and was never measured.
     - risks wake
     - The burst bench enables, powers down for 1 us and enables again; wake_ns is the worse of the
       two wake-ups, and the held nodes are printed just before the second enable.
     - burst wake_ns, wake1_ns, wake2_ns at every corner; project row held_levels (held_max_mv at most 200 mV)
     - built: wake_ns is the worse of two enables; held_levels met (at most 146 mV); wake open at two corners
