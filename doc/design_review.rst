Design review
=============

The plan was reviewed against the requirements before design work, and a second set of cases was raised later from the plan and the requirements alone. Each case below keeps its failing case, the fix or the reason for none, the run that covers it and what that run shows for the first cut (schematic, typical corner unless named). The full figures per corner are in the sign-off report of ``signoff run signoff/gmc_filter.toml``.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - First cut
   * - DR-1
     - high
     - Gate at VSS gives 0.35 V of overdrive against 0.14 V of VSD, and the cells alone exceed 600 uW.
     - ``vg`` from a diode-connected PMOS on the cell's own ladder, drain-end overdrive near 50 mV.
     - power; dc prints ``vg`` of each cell
     - simulated gmb/gm of the triode device is 0.20 at tt; power in the sign-off report
   * - DR-2
     - high
     - Noise budget left out the triode channel, the drain holder and the return.
     - Drain held in common gate; per-half amplifier removed (see design notes).
     - noise
     - total in the report; device-group breakdown not printed yet (open)
   * - DR-3
     - high
     - A fixed return cannot follow a triode current that spans 35 uA to 1.5 uA.
     - Sink of 5.5 replica currents from a quarter replica, load at 0.375 of the triode current.
     - dc, range
     - fc spans 125 kHz to 1.7 MHz at tt over vtune 0.02 V to 0.40 V
   * - DR-4
     - high
     - Tian's method on one of three loops of a node reads T/(1+2T).
     - Sense nets per node, broken together by the cmfb bench; finite-gain detector per cell.
     - cmfb at both vtune ends
     - in the report
   * - DR-5
     - high
     - ``vs`` from iref times rppd spreads by 170 mV.
     - ``vs`` = vdd - 0.34 V from an rppd drop; VSD from a resistor ratio.
     - dc, vs_step
     - vdd - vs of 0.305 V to 0.374 V over the five corners (block bench)
   * - DR-6
     - high
     - Q of 0.632 with the ADC load and g ro = 50.
     - Node totals include the load; load current follows g.
     - response
     - Q = 0.73 at the 500 kHz setting, tt
   * - DR-7
     - medium
     - Drain-loop offset of 1.2 mV against 2.5 mV of test-mode VSD.
     - One amplifier per cell with 80 um2 NMOS inputs; offset is common to both halves.
     - osc_250k_mismatch
     - not reached: test mode latches (open)
   * - DR-8
     - medium
     - fc fell with vtune, and vtune = vcm gave VSD = 0.
     - VSD = 0.45 vtune from a ground-referenced V-to-I; VSD rails near 260 mV for vtune up to vdd.
     - range, vti_step, dc
     - VSD of 225 mV with vtune at vdd, 8 mV recovery error
   * - DR-9
     - medium
     - CI time of 139 CPU minutes.
     - Lean benches; times recorded in the README.
     - timed ``signoff run``
     - recorded in the README
   * - Fold starved at 250 kHz
     - high
     - A fixed 80% return leaves the fold 0.10 V times g at the 250 kHz setting.
     - The fold carries 0.375 of the triode current at every setting.
     - thd_250k
     - in the report
   * - Test-mode amplitude
     - high
     - Nothing limits the oscillation before the wells pass 0.2 V of forward bias.
     - Not built; the osc benches print ``well_forward_mv``.
     - osc_250k, osc_1m
     - not reached: test mode latches (open)
   * - Input common-mode error
     - high
     - 50 mV of input common-mode error clips the input cell, and no bench applies it.
     - The testbench driver has a ``cm`` parameter; the THD runs at vcm +/- 50 mV are not built yet.
     - open
     - open
   * - Common-mode pole
     - medium
     - The pole was placed at 0.37 g/CA for an inverting half while the plan's half was non-inverting.
     - The first cut uses inverting halves, so 0.37 g/CA holds; the CMFB scales with g.
     - cmfb
     - in the report
   * - Loops at one setting
     - medium
     - vs and drain loops stepped at one setting across a 60:1 current range.
     - vsd_step runs at both vtune ends and at the test-mode eighth and reports the worst.
     - vsd_step; vs_step still at one setting (open)
     - drain loop overshoots 98% at the high end (open)
