Design review
=============

The design was reviewed three times: the plan before design work, the measured first cut, and the drawn and extracted cell. Each case keeps its failing case, its severity, the fix or the reason for none, the run that covers it and what that run shows. Figures are from the schematic at tt unless the entry names a corner or the extracted cell, and from a single ``signoff sim`` run of the named bench unless the entry names the whole ``signoff run``.

Review of the plan
------------------

The fixes in this table are those of the first cut, and its last column gives what the first cut showed. Five cases without an identifier were raised later from the plan and the requirements alone.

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
     - With the gate at VSS the overdrive is 0.35 V against 0.14 V of VSD, and the cells alone exceed 600 uW.
     - ``vg`` from a diode-connected PMOS at the bottom of each cell's gate ladder.
     - power, dc
     - gmb/gm of the triode device 0.199 near the 1 MHz setting (dc), 742 uW (open)
   * - DR-2
     - high
     - The noise budget left out the triode channel, the drain holder and the return.
     - Drain held in common gate, without a per-half amplifier (design notes, section Departures from the architecture).
     - noise
     - 358 uVrms (open), device groups not yet printed
   * - DR-3
     - high
     - A fixed return cannot follow a triode current that spans 35 uA to 1.5 uA.
     - A return that follows a replica of the triode device, 5.5 replica currents from a quarter replica with the load at 0.375 of the triode current. The present cell sinks 0.88 of it from a twelfth replica.
     - range, dc
     - range_low and range_high met at every corner (worst 214 kHz and 1074 kHz)
   * - DR-4
     - high
     - Tian's method on one of three loops of a node reads T/(1+2T).
     - Sense nets per node, broken together by the cmfb bench, and a finite-gain detector per cell.
     - cmfb at both vtune ends
     - every loop of a node measured at once, margins near zero (open)
   * - DR-5
     - high
     - ``vs`` from iref times rppd spreads by 170 mV.
     - ``vs`` = vdd - 0.34 V from an rppd drop (a load replica since RV-3), VSD from a resistor ratio.
     - dc
     - vdd - vs 0.317 V (ff_hot) to 0.380 V (ss corners), top-device headroom at the positive peak 167 mV to 229 mV
   * - DR-6
     - high
     - Q of 0.632 with the ADC load and g ro = 50.
     - Node totals include the load, and the load current follows g.
     - response
     - Q = 0.71 at the 500 kHz setting
   * - DR-7
     - medium
     - Drain-loop offset of 1.2 mV against 2.5 mV of test-mode VSD.
     - One drain-loop amplifier per cell with 80 um2 NMOS inputs, whose offset is common to both halves.
     - osc_250k_mismatch
     - one of six samples at ff_cold oscillates, 4.98% from fc, the others stop or do not trim (open)
   * - DR-8
     - medium
     - fc fell with vtune, and vtune = vcm gave VSD = 0.
     - VSD from a ground-referenced V-to-I and a resistor ratio (0.45 vtune in the first cut, 0.33 vtune now), below 260 mV for vtune up to vdd in the first cut.
     - range, vti_step, dc
     - vti_loop and tune_recovery met at every corner
   * - DR-9
     - medium
     - CI time of 139 CPU minutes.
     - Short benches, and test mode stops after a short probe when nothing oscillates.
     - timed ``signoff run``
     - ``.ci/run`` took 22 minutes and 108 CPU minutes on 8 cores, about an hour on 2 cores (misses the 30-minute aim)
   * - Fold starved at 250 kHz
     - high
     - A fixed 80% return leaves the fold 0.10 V times g at the 250 kHz setting.
     - The fold carries 0.375 of the triode current at every setting (replaced by RV-9).
     - thd_250k
     - -51.7 dB, -40.3 dB at ff_hot (open)
   * - Test-mode amplitude
     - high
     - Nothing limits the oscillation before the wells pass 0.2 V of forward bias.
     - No limiter in the first cut (replaced by RV-12). The osc benches print the peak well forward bias against osc_well_forward_250k and osc_well_forward_1m.
     - osc_250k, osc_1m
     - no figure, since test mode does not oscillate (open)
   * - Input common-mode error
     - high
     - 50 mV of input common-mode error clips the input cell, and no bench applies it.
     - thd_cm runs the 1 MHz setting with the input common mode at vcm + 50 mV and vcm - 50 mV against the project's row thd_1m_input_cm.
     - thd_cm
     - -52.6 dB, -36.6 dB at ff_hot (open)
   * - Common-mode pole
     - medium
     - The pole was placed at 0.37 g/CA for an inverting half while the plan's half was non-inverting.
     - The first cut's halves are inverting, so 0.37 g/CA holds, and its CMFB acts on the triode gates (replaced by RV-1).
     - cmfb
     - margins near zero (open)
   * - Loops at one setting
     - medium
     - The vs and drain loops were stepped at one setting across a 60:1 current range.
     - vsd_step runs at both vtune ends and in test mode, vs_step at both vtune ends, each reporting the worst.
     - vsd_step, vs_step
     - vs_step 11% to 20% at vtune = 0.02 V against under 1.1% at 0.40 V, vsd_step 16% to 148% (open)

Review of the first cut
-----------------------

These cases were raised from measurements of the first cut and from a second review of the revised plan. The last column gives what the redesigned schematic showed before the cell was drawn.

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
     - Each cell cancels its input common mode through a fast replica path, and its CMFB acts through the same fast diode, a node-A cell with an eighth of node B's gain (the ``cmfull`` port).
     - cm_kick, cmfb
     - cm_kick damping 0.54 (ff_hot) to 1 at both vtune ends at every corner and in test mode at four corners, no test-mode fit at ff_cold once the filter oscillates (open)
   * - RV-2
     - high
     - The cmfb bench read Bode margins of broken loops with right-half-plane poles and did not wrap them.
     - Margins wrapped into -180 to +180 degrees and printed only for a broken loop that a kick shows stable, closed-loop damping judged by cm_kick.
     - cmfb, cm_kick, tests of the wrap and the kick fit
     - node A 72 deg to 79 deg wherever printed, none in test mode at ff_cold, node B 72 deg to 76 deg in normal mode and no margin in test mode, where its broken loop is not stable (open)
   * - RV-3
     - high
     - The loads above node B lose saturation at the positive peak at ff_hot.
     - vdd - vs from a replica of the load plus the swing in ``vs_reg``, load margin printed by the THD benches against the project's rows.
     - thd_250k, thd_500k, thd_1m (load_margin rows), crossings
     - fixed, load margin at least 59 mV at every corner and setting, wells at most 168 mV in the THD runs
   * - RV-4
     - high
     - F = 25.5 and 358 uVrms.
     - Sinks split into a slow large sink and a small fast one, fold current from ``tune``, flicker by area, CB at 10.5 pF.
     - noise with device groups, cell (F at 1 MHz)
     - 319 uVrms, F near 25 in the cell bench (open)
   * - RV-5
     - medium
     - 742 uW, the cells over their budget.
     - Fold current from ``tune``, cell bias at half current, each block's current printed.
     - power with each block's current
     - 674 uW (open)
   * - RV-6
     - medium
     - vs_step stepped ``iref``.
     - A load step on ``vs`` as large as the triode current moves across the range.
     - vs_step
     - built, rebound 4.3% to 8.5% (ff_cold)
   * - RV-7
     - medium
     - An operating point solved from scratch can land in a latched state, and the supply ramps at one rate only.
     - Ramps of 1 us and 100 us and ``en`` raised with the supply up, each compared with a known-good start, 1000 iterations allowed for an operating point.
     - startup
     - built, three starts from zero at every corner land on the operating point, settling 9.1 us to 9.3 us
   * - RV-8
     - medium
     - ngspice's integrated per-device noise disagrees with its sources, and a symmetric netlist hides the references.
     - Device groups summed from the per-source entries.
     - noise
     - groups printed and checked to add up to onoise_total
   * - RV-9
     - high
     - A fold at 0.375 I1 starves at the 250 kHz setting.
     - Fold and loads from a reference in ``tune`` that follows g.
     - thd_250k (fold_250k row)
     - fold current at least 4.1 times the peak signal current at every corner (ss_cold the lowest), the reference being the tuning current, not a replica of g
   * - RV-10
     - high
     - F of 13 needs a sink overdrive that the 1.08 V stack cannot give.
     - Budget written device by device, with the noise row the one left open if both cannot hold.
     - noise, power
     - noise row open, attempts in the design notes
   * - RV-11
     - high
     - A large sink for flicker puts the cancellation pole under the CMFB crossover.
     - The cancellation takes a small fast path beside the large slow sink.
     - cell (gcm against frequency at both vtune ends)
     - gcm 0.07 g at 1 MHz with ``vs`` held, 0.46 g to 0.68 g at the 1 MHz setting with the cell bench's own ``vs_reg`` (open)
   * - RV-12
     - high
     - A clip in the damping cell cannot hold the test-mode amplitude.
     - ``amp_ctl`` sets the damping cell's test-mode VSD from a peak detector on node B.
     - osc_250k, osc_1m (well forward bias, settling)
     - osc_250k within 5.0% of fc with wells at most 130 mV at every corner, osc_1m within 4.5% and 173 mV at four corners before the comparator's standing current, 3.6% and 126 mV at ff_cold after it
   * - RV-13
     - medium
     - A residual gcm of 0.1 g makes node B's broken loop unstable in test mode.
     - gcm at most 0.08 g at DC, stability judged on the closed loop.
     - cell, cm_kick, cmfb
     - gcm at DC 0.047 to 0.105 (ss_hot, vtune = 0.40 V, open)
   * - RV-14
     - high
     - The passband gain spans -1.41 dB to +0.58 dB over six mismatch samples.
     - The feedback cell's drain reference is a 3% tap of the input cell's ladder, and a project row holds the gain over mismatch.
     - thd_500k over six samples (passband_gain_mismatch)
     - -0.43 dB to +0.10 dB over the six samples

Review of the drawn cell
------------------------

The drawn and extracted cell was measured in a whole ``signoff run`` on a clean clone (88 minutes, 595 CPU minutes on 8 cores) and read as netlists, beside a device study of one triode pair and operating points and transients of the whole filter at ss_cold on the extracted cell. RW-1 to RW-11 are its findings. RX-1 to RX-5 come from a reading of the plan as revised for them.

.. list-table::
   :header-rows: 1
   :widths: 6 6 26 24 14 24

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Now
   * - RW-1
     - high
     - At ss_cold the drain end of the triode device sits at threshold at every vtune (-0.9 mV to -0.2 mV of overdrive), and at 12.5 mV at tt and the 250 kHz setting. The gate ladder's floor sinks 1.55 uA at ss_cold, not the 3 uA its comment gave then (it now gives 1.5 uA), so the holder runs in weak inversion, the drain moves 22 mV pp against 35 mV of VSD and the pair alone gives -42.0 dB (the filter -41.4 dB).
     - A gate bias from a current that does not follow the setting, for 45 mV to 70 mV of drain-end overdrive at every setting and corner, with the fixed-gate holder (the pair then gives -57 dB to -80 dB at ss_cold). It costs about 62 uW to 134 uW at tt and the 1 MHz setting.
     - THD rows at every corner, dc printing each cell's drain-end overdrive at both ends of the range
     - Open, part of the transconductor's closure at the slow corner.
   * - RW-2
     - high
     - The extracted filter has a second, latched equilibrium at ss_cold and vtune = 0.40 V, with node A 136 mV above ``vs``, node B 399 mV below, the feedback cell's wells 0.40 V forward biased and every detector saturated. Starts and ``vtune`` ramps land in the working state, but a disturbance can reach the latch, because a node-A cell's CMFB reaches about 3.4 uA per fold node against about 80 uA of mirrored sink current.
     - CMFB authority in proportion to the sink currents and a fast path with range in both directions, so that the filter has one equilibrium.
     - a common-mode kick that saturates the detectors, at every corner and both ends of the range, returning to the working state
     - Open, part of the transconductor's closure at the slow corner.
   * - RW-3
     - high
     - Benches measure from the latched state. range_high at ss_cold reads 1798 kHz from it (2734 kHz at the crossing of ss transistors with fast passives), cmfb and cm_kick print nothing at ss_cold, and the trims start at 0.45 V, through the latch.
     - Every bench checks both nodes' common mode and the wells' forward bias before it measures, prints every node's offset and no figure otherwise, and reaches its working point as the chip does (start-up, then ``vtune``).
     - every bench at every corner, range at ss_cold
     - Every operating point comes from a start-up transient, and every bench prints both nodes' offsets and the largest well forward bias before its figures. range at ss_cold reads 2231 kHz from the working state (node A -50.7 mV, node B -2.5 mV), cmfb gives 67.8 deg and 65.7 deg and cm_kick 0.565 there, and ``make latched`` shows the range bench on a latched start printing no fc_high_khz (single ``signoff sim`` runs on the extracted cell).
   * - RW-4
     - high
     - tune_recovery and the dc bench's VSD read ``tune``'s ladder (vs - vd_in), not the triode drains. Recovery printed 2.4e-5 mV, so the row cannot fail, and the drain loop's ``vc`` (68 mV at vtune = 0.40 V, ss_cold) is never seen.
     - Read vs - dp, vs - dn and the margin of ``vc``.
     - dc, tune_recovery
     - The dc bench prints vs - dp and vs - dn of every cell, the drain-end overdrive of every triode device and the margins of ``vc``'s devices. tune_recovery reads every drain, 1.3e-4 mV at worst (ss_cold). At ss_cold and vtune = 0.40 V the second stage's sink of ``vc`` is out of saturation by 74 mV to 80 mV, and the overdrive at the 250 kHz setting is -2.2 mV (single ``signoff sim`` runs on the extracted cell).
   * - RW-5
     - medium
     - vsd_step drives the drain loop from an ideal VCVS and ideal fold and replica currents, and a 5 uA diode current in its 1 kOhm source puts every case 5 mV above its label (the test case is 6.6 mV, not 1.6 mV). cmfb and cm_kick hold node B with an ideal 10 kOhm in test mode, which stops the oscillation that the chip has, and node B's kick was doubled to pass the bench's rest test.
     - The drain loop stepped through the real ``tune``, and the test-mode common mode judged on the oscillating filter.
     - vsd_step, cmfb, cm_kick
     - vsd_step steps each ladder's ``vd`` by 10 mV with a bench current through the real ``tune``, at both ends of the range and at the damping cell's test-mode VSD reached in normal mode, because the test-mode oscillation swamps the step. It reads 12.1% to 20.5% in the whole ``.ci/run`` on a clean clone, extracted cell (open). cmfb and cm_kick keep the two ends of the range in normal mode, and the osc benches print each node's common-mode excursion over the settled oscillation.
   * - RW-6
     - medium
     - The drawn cell differs from its schematic. The common-mode replica is two 6 um fingers against one 12 um finger, the detectors are split the same way, and LVS passes on summed widths, so the replica ratio moves from 0.1232 to 0.1259, about 1.5 uA per fold node. The input wells are unequal (537.6 um2 and 445.0 um2), and the kit's extraction leaves out the n-well capacitance of the body-driven inputs.
     - Fingers as in the schematic, equal input wells, and an estimated well capacitance per signal well from the kit's junction data, added to the extracted netlist and stated.
     - gm_cell configuration, cell bench on the extracted cell
     - Open, part of the transconductor's closure at the slow corner.
   * - RW-7
     - high
     - CI took 88 minutes (595 CPU minutes) on 8 cores, 73% of the 120-minute limit for a landing. osc_250k takes 221 CPU minutes, cmfb 75, osc_1m 73 and thd_500k 67, and the benches still to come can push a landing past the limit.
     - A budget per bench (60 minutes after RX-5), the test-mode frequency from the settled waveform where the controller's count is not the figure, the controller at every corner in at least one bench, and each bench's minutes from a measured run.
     - the timed ``.ci/run``, recorded in the README
     - A budget per bench is in the README, with no time-out above 30 minutes. The whole ``.ci/run`` on a clean clone of commit 46ea6a6, with the model, logic and flow benches and three planted faults, took 29 minutes 15 seconds on 8 cores, 178 CPU minutes in the filter's benches, against 88 minutes and 595 CPU minutes. osc_250k keeps the controller, since its transient without it stopped on a too-small timestep in three of seven runs (design notes).
   * - RW-8
     - medium
     - ``make test`` stops on a Debian Python without pytest, because ``pip install`` is refused in an externally managed environment.
     - python3-numpy and python3-pytest from the distribution, or a virtual environment.
     - ``.ci/run`` in a clean container
     - ``make test`` makes a virtual environment on top of the distribution's packages where ``python3`` lacks pytest, and ``.ci/run`` installs python3-numpy where ``python3`` lacks NumPy. ``make test`` passed with ``/usr/bin/python3``, which has no pytest and refuses pip, in a clone with an empty HOME.
   * - RW-9
     - medium
     - The design notes contradicted the netlist in five places (large sink 680 um2 against 840 um2, replica 9.5 um against 12 um, drain replica a quarter against a twelfth, VSD 0.45 vtune against 0.33 vtune, node-A CMFB a third against an eighth), ``gm_cell`` put the fold node near 0.35 V in one comment and 0.40 V in another, and the notes ran to about 8,000 words.
     - Short notes that match the netlist.
     - reading
     - The notes were rewritten at about 4,300 words with the five corrected, together with the fast sinks (4.5 copies of their diode, not four) and node A's MIM (a 50 um square, not 52 um). Every device size, ratio and level kept in them was read against the netlists. The ``gm_cell`` comments put the fold node near 0.35 V and ``xb``, below the fold gate bias diode, near 0.40 V.
   * - RW-10
     - high
     - Power at tt is 681 uW, with the cells at 125 uA to 134 uA each, of which the triode pairs take 274 uA in all, ``tune`` 36 uA, ``vs_reg`` 9 uA and ``iref`` 10 uA. The cells' overhead beyond the triode pairs is 237 uA, the common-mode replica pairs about 68 uA of it, and RW-1 adds about 55 uA. Noise is 321 uVrms with F near 25.
     - The overhead cut to about half device by device (replica pairs scaled down, ``tune`` and the loads to their share), so that the power row holds with RW-1. The noise row needs F near 15 or a larger CB within the same power.
     - power with each block's current, noise with device groups
     - Open, part of the transconductor's closure at the slow corner.
   * - RW-11
     - medium
     - The specification has a local loop hold each device's drain-source voltage, while the cell holds a replica's drain with one loop and the signal devices' drains with fixed-gate common-gate devices.
     - None, kept, because the device study of RW-1 shows the fixed-gate holder more linear once the drain-end overdrive is raised. The departure and its figures are stated in the README and the datasheet.
     - README, datasheet
     - Open, part of the transconductor's closure at the slow corner.
   * - RX-1
     - high
     - At ss_cold, 1.08 V and vtune = 0.40 V, ``vs`` is about 0.73 V, the drains about 0.60 V and ``vg`` about 0.03 V. 45 mV to 70 mV more drain-end overdrive puts ``vg`` at -0.01 V to -0.04 V, below what its sink needs, and ``vc`` falls to 40 mV to 50 mV.
     - The overdrive is required at the three THD settings at every corner, not at the top of the range, where ``vg`` must stay above its sink's saturation voltage and the range row must hold.
     - dc printing ``vg`` against its sink's saturation voltage and the margin of ``vc`` at both ends, every corner
     - Open, part of the transconductor's closure at the slow corner.
   * - RX-2
     - high
     - With the higher overdrive the holder takes a larger share of g, so the 250 kHz setting needs less VSD (about 25 mV instead of 35 mV at ss_cold, 14.5 mV at ff_cold). A fold reference in proportion to VSD then drops to 0.14 g against a 0.155 g peak signal current, and the test-mode fixed part leaves ``amp_ctl`` too little range at ff_cold, where the oscillation would grow unchecked.
     - The fold reference from a replica of the triode device's beta at the cell's VSD, and the test-mode fixed part scaled with the setting.
     - fold_250k row, osc_250k and its mismatch samples at ff_cold with the wells' forward bias
     - Open, part of the transconductor's closure at the slow corner.
   * - RX-3
     - high
     - Authority taken from the detector's tail raises its gain with it, so node A's crossover moves 1.3 to 1.8 times, and a tail that follows the replica spans more than 20 times over the range against a crossover window of 2. Holding the gain instead lets node A's offset grow from 51 mV to 80 mV or 100 mV, beyond the benches' 60 mV working-point check.
     - Authority and gain kept apart, with a fast detector on a fixed tail and a slow path that integrates the node's common-mode error into the large sink and nulls the DC imbalance.
     - cm_kick, cmfb, a saturating kick at every corner, each node's offset printed by every bench
     - Open, part of the transconductor's closure at the slow corner.
   * - RX-4
     - high
     - The revised budget does not close. Triode pairs of 274 uA plus 55 uA (112 uA at 73 mV of overdrive), the overhead halved to 118 uA, ``tune`` at 20 uA and the rest at 19 uA give 486 uA, and a CB of 11 pF and the fold's new reference add 40 uW to 50 uW, for 620 uW to 635 uW.
     - CB kept at 10.5 pF and the budget written device by device. The folds alone need about 80 uA, so the overhead is near 140 uA and the triode pairs near 300 uA, which sets the overdrive near 35 mV (576 uW). The noise row is left open where noise and power cannot both hold, and the power row where THD at every corner needs more.
     - power with each block's current, noise with device groups
     - Open, part of the transconductor's closure at the slow corner.
   * - RX-5
     - medium
     - 45 minutes hold about 305 CPU minutes at the measured 85% use of 8 cores. Halving osc_250k leaves about 485, the saturating kicks and the test-mode common mode on the oscillating filter add 100 to 150, and osc_250k's time-out of 90 minutes lets one stalled run break the budget alone.
     - CI held to 60 minutes (about 400 CPU minutes) by a budget per bench in the README, trims narrowed from a per-corner table of ``vtune``, no time-out above 30 minutes, and the 30-minute aim recorded as missed.
     - the timed ``.ci/run``
     - Trims start from a table of ``vtune`` per corner and narrow from a 10% bracket, and no time-out is above 30 minutes. The whole ``.ci/run`` on a clean clone of commit 46ea6a6, with the model, logic and flow benches in it, took 29 minutes 15 seconds on 8 cores, within the specification's 30-minute aim by 45 seconds.
