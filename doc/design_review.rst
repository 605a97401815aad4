Design review
=============

The plan was reviewed against the requirements before design work, and a second set of cases was raised later from the plan and the requirements alone. Each case keeps its failing case, the fix or the reason for none, the run that covers it and what that run showed for the first cut. The first cut was then measured and reviewed again, and the cell was redesigned; those cases (RV-1 to RV-14) follow in their own table with what the redesigned schematic shows. Every figure comes from the schematic, from ``signoff run signoff/gmc_filter.toml`` or from ``signoff sim`` of the named bench, at tt unless a corner is named. Their last column gives single ``signoff sim`` runs of the present state, one bench at one corner, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 6 22 22 12 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - First cut
   * - DR-1
     - high
     - Gate at VSS gives 0.35 V of overdrive against 0.14 V of VSD, and the cells alone exceed 600 uW.
     - ``vg`` from a diode-connected PMOS at the bottom of each cell's ladder.
     - power, dc
     - gmb/gm of the triode device near the 1 MHz setting is 0.199 (dc bench); power is 742 uW (open)
   * - DR-2
     - high
     - The noise budget left out the triode channel, the drain holder and the return.
     - Drain held in common gate; the per-half amplifier was dropped (see the design notes).
     - noise
     - 358 uVrms (open); the device groups are not printed yet
   * - DR-3
     - high
     - A fixed return cannot follow a triode current that spans 35 uA to 1.5 uA.
     - Sink of 5.5 replica currents from a quarter replica, load at 0.375 of the triode current.
     - range, dc
     - range_low and range_high met at every corner (worst 214 kHz and 1074 kHz)
   * - DR-4
     - high
     - Tian's method on one of three loops of a node reads T/(1+2T).
     - Sense nets per node, broken together by the cmfb bench; finite-gain detector per cell.
     - cmfb at both vtune ends
     - the bench measures every loop of a node at once; the margins are near zero (open)
   * - DR-5
     - high
     - ``vs`` from iref times rppd spreads by 170 mV.
     - ``vs`` = vdd - 0.34 V from an rppd drop; VSD from a resistor ratio.
     - dc
     - vdd - vs from 0.317 V (ff_hot) to 0.380 V (ss corners); top-device headroom at the positive peak 167 mV to 229 mV
   * - DR-6
     - high
     - Q of 0.632 with the ADC load and g ro = 50.
     - Node totals include the load; the load current follows g.
     - response
     - Q = 0.71 at the 500 kHz setting
   * - DR-7
     - medium
     - Drain-loop offset of 1.2 mV against 2.5 mV of test-mode VSD.
     - One drain-loop amplifier per cell with 80 um2 NMOS inputs, whose offset is common to both halves.
     - osc_250k_mismatch
     - one of six samples at ff_cold oscillates, 4.98% from fc; the others stop or can't trim (open)
   * - DR-8
     - medium
     - fc fell with vtune, and vtune = vcm gave VSD = 0.
     - VSD = 0.45 vtune from a ground-referenced V-to-I; VSD stays below 260 mV for vtune up to vdd.
     - range, vti_step, dc
     - vti_loop met at every corner; tune_recovery met at every corner
   * - DR-9
     - medium
     - CI time of 139 CPU minutes.
     - Short benches; test mode first runs a short probe and stops when nothing oscillates.
     - timed ``signoff run``
     - ``.ci/run`` took 22 minutes and 108 CPU minutes on 8 cores, about an hour on 2 cores (misses the 30-minute aim)
   * - Fold starved at 250 kHz
     - high
     - A fixed 80% return leaves the fold 0.10 V times g at the 250 kHz setting.
     - The fold carries 0.375 of the triode current at every setting.
     - thd_250k
     - -51.7 dB at tt; -40.3 dB at ff_hot (open)
   * - Test-mode amplitude
     - high
     - Nothing limits the oscillation before the wells pass 0.2 V of forward bias.
     - No limiter yet; the osc benches print the peak well forward bias against the project's rows osc_well_forward_250k and osc_well_forward_1m.
     - osc_250k, osc_1m
     - no figure, since test mode does not oscillate (open)
   * - Input common-mode error
     - high
     - 50 mV of input common-mode error clips the input cell, and no bench applies it.
     - The bench thd_cm runs the 1 MHz setting with the input common mode at vcm + 50 mV and vcm - 50 mV against the project's row thd_1m_input_cm.
     - thd_cm
     - -52.6 dB at tt, -36.6 dB at ff_hot (open)
   * - Common-mode pole
     - medium
     - The pole was placed at 0.37 g/CA for an inverting half while the plan's half was non-inverting.
     - The halves of the first cut are inverting, so 0.37 g/CA holds; the CMFB acts on the triode gates and scales with g.
     - cmfb
     - margins near zero (open)
   * - Loops at one setting
     - medium
     - vs and drain loops stepped at one setting across a 60:1 current range.
     - vsd_step runs at both vtune ends and at the test-mode eighth, vs_step at both vtune ends, each reporting the worst.
     - vsd_step, vs_step
     - the case held: vs_step overshoots 11% to 20% at vtune = 0.02 V against under 1.1% at 0.40 V, vsd_step 16% to 148% (open)

Review of the first cut
-----------------------

The cases below were raised from measurements of the first cut and from a second review of the revised plan. The last column gives what the redesigned schematic shows in the run named there (``signoff sim`` of one bench at one corner, or the whole ``signoff run`` of CI where it says so).

.. list-table::
   :header-rows: 1
   :widths: 6 6 22 22 12 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Now
   * - RV-1
     - high
     - Three CMFBs on node A cross at 14 MHz, and the filter has a common-mode limit cycle at vtune = 0.40 V and in test mode.
     - Each cell cancels the common mode of its inputs through a fast replica path, and its CMFB acts through the same fast diode with a gain set by width (``cmgain`` 1 on node B, an eighth on node A).
     - cm_kick, cmfb
     - cm_kick damping 0.54 (ff_hot) to 1 at both vtune ends at every corner and in test mode at four corners; at ff_cold the test-mode kicks give no fit now that the filter oscillates (open)
   * - RV-2
     - high
     - The cmfb bench read Bode margins of broken loops with right-half-plane poles and did not wrap them.
     - Margins are wrapped into -180 to +180 degrees and printed only for a broken loop shown stable by a kick; the closed-loop damping is judged by cm_kick.
     - cmfb, cm_kick, tests of the wrap and of the kick fit
     - margins wrapped; node A 72 deg to 79 deg wherever printed, with no test-mode figure at ff_cold; node B 72 deg to 76 deg in normal mode, and in test mode its broken loop is not stable, so no margin is printed (open)
   * - RV-3
     - high
     - The loads above node B lose saturation at the positive peak at ff_hot.
     - vdd - vs from a replica of the load plus the swing in ``vs_reg``; the THD benches print the load margin against rows of the project's own.
     - thd_250k, thd_500k, thd_1m (load_margin rows), crossings
     - fixed: load margin at least 59 mV at every corner and setting; well forward bias at most 168 mV in the THD runs
   * - RV-4
     - high
     - F = 25.5 and 358 uVrms.
     - Sinks split into a slow large sink and a small fast one, fold current from ``tune``, flicker by area, CB = 11 pF.
     - noise with device groups, cell (F at 1 MHz)
     - open: 319 uVrms at tt; F near 25 in the cell bench
   * - RV-5
     - medium
     - 742 uW, cells over their budget.
     - Fold current from ``tune``, cell bias at half current, the large sinks' replica without a fixed floor through the loads.
     - power with each block's current
     - open: 674 uW at tt
   * - RV-6
     - medium
     - vs_step stepped ``iref``.
     - A load current step on ``vs`` as large as the triode current moves across the range.
     - vs_step
     - built; rebound 4.3% to 8.5% (ff_cold)
   * - RV-7
     - medium
     - An operating point solved from scratch can land in a latched state; one ramp rate only.
     - Ramps of 1 us and 100 us and ``en`` raised with the supply up, each compared with a known-good start; the benches allow 1000 iterations for an operating point.
     - startup
     - built: three starts from zero at every corner, each landing on the operating point; settling 9.1 us to 9.3 us
   * - RV-8
     - medium
     - ngspice's integrated per-device noise disagrees with its sources; a symmetric netlist hides the references.
     - Device groups summed from the per-source entries.
     - noise
     - device groups printed from the per-source entries and checked to add up to onoise_total
   * - RV-9
     - high
     - A fold at 0.375 I1 starves at the 250 kHz setting.
     - Fold and loads from a reference proportional to g in ``tune``.
     - thd_250k (fold_250k row, smallest fold current)
     - fold current at least 4.1 times the peak signal current at the 250 kHz setting at every corner (ss_cold the lowest); the reference is the tuning current, not a replica of g
   * - RV-10
     - high
     - F of 13 needs a sink overdrive the 1.08 V stack cannot give.
     - Budget written device by device; the noise row is the one left open if both cannot hold.
     - noise, power
     - the noise row is left open with its attempts in the design notes
   * - RV-11
     - high
     - A large sink for flicker puts the cancellation pole under the CMFB crossover.
     - The cancellation takes a small fast path beside the large slow sink.
     - cell (gcm against frequency at both vtune ends)
     - with vs held, gcm 0.07 g at 1 MHz; with the cell bench's own vs_reg, 0.46 g to 0.68 g at the 1 MHz setting (open)
   * - RV-12
     - high
     - A clip in the damping cell cannot hold the test-mode amplitude.
     - ``amp_ctl`` sets the damping cell's test-mode VSD from a peak detector.
     - osc_250k, osc_1m (well forward bias, settling)
     - osc_250k within 5.0% of fc with wells at most 130 mV at every corner; osc_1m within 4.5% and 173 mV at four corners before the standing current in the comparator, and 3.6% with 126 mV at ff_cold after it
   * - RV-13
     - medium
     - A residual gcm of 0.1 g makes node B's broken loop unstable in test mode.
     - gcm at most 0.08 g at DC; stability judged on the closed loop.
     - cell, cm_kick, cmfb
     - gcm at DC 0.047 to 0.105 (ss_hot, vtune = 0.40 V, open); closed-loop damping as above
   * - RV-14
     - high
     - The passband gain spans -1.41 dB to +0.58 dB over six mismatch samples.
     - The input and feedback cells share one drain ladder, the feedback cell's reference a 3% tap above the input cell's; a project row holds the gain over mismatch.
     - thd_500k over six samples (passband_gain_mismatch)
     - fixed: the feedback cell's drain reference is a tap of the input ladder; -0.43 dB to +0.10 dB over the six samples
