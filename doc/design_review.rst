Design review
=============

The plan was reviewed against the requirements before design work, and a second set of cases was raised later from the plan and the requirements alone. Each case keeps its failing case, the fix or the reason for none, the run that covers it and what that run shows for the first cut. Every figure comes from the schematic, from ``signoff run signoff/gmc_filter.toml`` or from ``signoff sim`` of the named bench, at tt unless a corner is named.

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
