Design notes
============

The notes below record where the first cut departed from the architecture and each failure met on the way, with its cause and fix. Figures come from schematic simulations at the typical corner unless a note names another corner: ngspice runs of a block or of the whole filter made while designing, at the design state the note describes, or the whole sign-off run of the first cut where a note says so.

Departures from the architecture
--------------------------------

Drain regulation
   Each cell holds the drains of both triode devices with common-gate PMOS devices (``xm2p``, ``xm2n``) whose shared gate ``vc`` is set by one amplifier. The amplifier holds the drain of a quarter-size replica of the triode device (``xmrep`` with ``xm2rep``) at ``vd``. The triode devices follow by matching. A per-half amplifier would put its input noise on the drain, where it is multiplied by the channel conductance of the triode device (about 2.5 times g at the 1 MHz setting), so the per-half loop was dropped. The common-gate device costs about 10% of g, which the trim absorbs.

Output fold
   The triode current, the common-gate device and a tracking sink meet at a node ``x`` held near 0.35 V by an NMOS common-gate device (``xmcp``, ``xmcn``) whose drain is the output. Below 1.2 V there is no room for a diode-connected fold mirror under the drain (it would need the drain above 0.55 V at ss and 1.08 V). Each half is therefore inverting for its own well, and the outputs are crossed in the cell so that the cell is non-inverting as a whole. For common mode every half is inverting, so the biquad's common-mode path has its right-half-plane pole at 0.37 g/CA, not at 1.37 g/CA.

Tracking sink and load
   The sink takes 5.5 replica currents (1.375 times the triode current plus 4 ``iq``), and the PMOS load gives 0.375 times the triode current plus a fixed 4 ``iq``. The fold therefore carries 0.375 of the triode current at every setting, and the output conductance follows g.

Common-mode feedback
   Each cell's detector (two NMOS pairs on the sense net and ``vs``) steers a current into the line ``vgc`` that drives the gates of both triode devices, through 10 kOhm from ``vg``. The gain from the sense net to ``vgc`` is about 2.3 in an AC run at vtune = 0.40 V. The common-mode transconductance is then the gate transconductance of the triode devices, about five times g, so it scales with the tuning. Its noise is common mode.

Gate bias
   ``vg`` is made in ``tune`` at the bottom of each cell's ladder by a diode-connected PMOS (well at ``vs``) that carries the ladder current plus 3 uA. A twin ladder makes ``vgr`` for the replica and ``vd`` for the drain loop, so the cell has ``vg`` and ``vgr`` ports.

Tuning ratio
   VSD = 0.45 vtune (``xr2_*`` over ``xr1``) in place of 0.7 vtune. With 0.7 the drain would sit at 0.46 V at 1.08 V and vtune = 0.40 V, below what the common-gate device and the sink need.

Failures and fixes
------------------

Wide single-finger devices
   A PMOS drawn as one 32 um finger carried a quarter of its 16 um neighbour's current in the kit's model. Every device wider than 8 um is now split into fingers of 10 um or less, and matched devices use equal finger widths.

Replica ratio
   A 2 um replica of an 8 um single-finger sink gave a ratio of 5 instead of 4 from narrow-width effects. Replica and sink now use equal fingers.

Sink sense device in triode
   With ``x`` tied to vs - 0.3 V, the sense device of the sink loop (``xncr``) sat at 14 mV drain-source, and the output common mode fell to 0.14 V. ``x`` now comes from a 140 kOhm rppd to ground, near 0.35 V at every corner.

Low g ro at the 250 kHz setting
   A fixed 10 uA load gave g ro near 20 at the 250 kHz setting and Q of 0.57. The load now tracks the triode current (see above), which gave Q of 0.67 at the 250 kHz setting at tt in a plain ngspice AC run of the filter at that state.

Runaway of the first tracking load
   The first tracking load fed ``iq`` from its own mirror, a positive loop that ran away at vtune = 0.40 V (load 110 uA, sink in triode). ``iq`` now comes from ``ib``, and the loop is gone.

Common-mode latch through ``vg``
   The detector current returned through ``vg``, which also biased the replica. A saturated detector then lifted the replica gate as well, the tracking sink fell with the triode current, and the cell latched with node A near 1.14 V and node B near 0.25 V. Each ladder in ``tune`` now has a twin whose diode biases the replica alone (``vgr``), and the main diode carries 3 uA. The operating point that ngspice finds from scratch can still land in a latched state, so the benches set their start values in the deck and move ``vtune`` with ``alter`` from a converged point.

Common-mode loops
   Tian's method at the sense nets gives phase margins near zero at tt and at the fast corners, and at the slow corners the loop gain at DC has the wrong sign. The gate line ``vgc`` has its pole near 7 MHz (10 kOhm into about 2.3 pF, gate to well included), which is where the loops cross over at vtune = 0.40 V, and the common-mode path through node B (int, then fb) adds its own lag there. A lower detector gain (strong-inversion pairs) raised the margin but let the path through node B win at DC at vtune = 0.40 V. In test mode the damping cell's common-mode loss drops to an eighth, the node B loop turns positive at DC, and the filter wanders in common mode instead of oscillating. A common-mode loop that is fast against g/C at every setting, or common-mode cancellation in each cell, is the next step.

Distortion at the fast corners
   THD is -52 dB to -56 dB at tt and the ss corners but -37 dB to -43 dB at ff_cold and ff_hot, from third and fifth harmonics. At ff_hot and the 500 kHz setting the following were run: the gate-bias diode at half and at twice its width (-38.6 dB and -41.4 dB against -40.2 dB), twice the load width (-43.4 dB), the ff_hot models at 27 C (-47.1 dB) and at 1.2 V (-38.5 dB). None of them is the cause alone. The drain of the triode device, held only by the common-gate device, moves by 6 mV peak at ff_hot, which modulates VSD and is the next suspect.

Offset of VSD
   The 3 uA that keeps the ``vg`` diode on is fed by a PMOS and taken by an NMOS mirror; their mismatch flows through the ladder resistor and adds to VSD. Together with the tuning amplifier's offset, VSD at vtune = 0.02 V is 8 mV (ss_cold) to 33 mV (ff_hot) in the dc bench of the sign-off run (open item).

Drain loop overshoot
   The drain loop overshot 98% after a 10 mV step at vtune = 0.40 V with a 0.1 pF Miller capacitor. It is now 0.4 pF with 20 kOhm of zero nulling, and the sign-off run gives 16% to 28% overshoot, and 148% at ss_cold. Open.

Supply ramp in the benches
   A PWL supply source made the operating point fail in ngspice even when flat. The benches use DC sources, and only the start-up bench ramps the supply, from zero with ``uic``.

Phase margin of a broken loop
   The cmfb bench once took 180 degrees plus the unwrapped phase at crossover, and one variant printed 341.8 deg as met. The margin is now wrapped into -180 to +180 degrees and printed only for a broken loop that a kick shows stable. The sense net is held at its operating point by 1 kH in series and 1 mF to ground (1 fH and 1 aF in the AC runs), and a 50 ns common-mode current pulse on the node must die out. On the first cut at tt with vtune = 0.40 V, node B's broken loop grew at 11 MHz because node A's loop, still closed, oscillated, so the 12.5 deg read there was no stability figure. On the new cell at ff_hot in test mode, node B's broken loop has a real right-half-plane pole near 7 kHz (loop gain -176 at DC), while the closed loop is stable in the kick bench, so ``pm_int_deg`` has no figure at that corner.

Numerical damping in the kick transients
   With steps of 10 ns, gear damped the 11.6 MHz common-mode oscillation of the first cut (tt, vtune = 0.40 V) to a damping of -0.005, against -0.20 with steps of 3 ns. The kick benches step at 3 ns, about 20 steps a period at 15 MHz, and fit the slowest mode by the matrix pencil method.

Common mode from the test-mode oscillation
   In test mode the differential oscillation grows, and its even-order terms make common mode of their own. At ff_cold with vtune = 0.40 V this showed as a growing real mode (damping -1) on node A after the kick had died out. The kick benches now subtract the same test-mode run without the pulse, which gives a damping of 0.78 there.

Operating point taken from a transient
   In the cell bench at ss_cold, every gmin and source stepping failed and ngspice took the operating point from a transient, in which the 1 F capacitor that held the outputs at ``vs`` had not charged (outputs at 5 mV, gcm/g of 0.90). The outputs are now held by a controlled source that follows ``vs`` for the operating point and is then fixed at that level, which converges by gmin stepping. The whole filter at ss_cold with vtune = 0.40 V also needs a transient for its operating point. The cell bench and the transients of the THD, noise and power benches stop where ngspice reports one; the trim searches may pass through one, and the kick benches accept one only where the common mode stays within 1% of the kick's peak before the pulse, which it does at ss_cold.

Noise by source
   ngspice's per-device totals in the integrated noise plot disagree with their own sources for PSP and rppd devices, so the noise bench groups the per-source entries. PSP names two sources ``flicker`` (channel and edge device) and only the first can be read by name. At tt the groups add up to ``onoise_total`` within 0.02%, so the edge device carries no noise to speak of, and the bench stops where the two differ by more than 1%.

Block currents
   Counting each block's current from ``vdd`` alone put the triode currents in ``vs_reg`` (325 uA of 609 uA on the first cut at tt). The power bench meters ``vs`` as well, so the current that a block draws from ``vs`` counts as its own and ``vs_reg`` keeps only its own use.

Shared ngspice library
   Lines passed to ``ngSpice_Circ`` must not hold newlines, the library loads no code models by itself, and Icarus runs once in a process. The benches split their decks into lines, load the code models, and run the test-mode transient in the ngspice program with the trimmed ``vtune``.

Blocks from the supply and test-mode work
   The bias outputs needed cascodes (4.4% change over drain voltage at L = 16 um); rhigh in the cascode bias moved too far with temperature and was replaced by rppd. The comparator's first hysteresis was 5 mV with cross-coupled loads at 1.4 times the diode width, now twice the width. The input switch reached 15.8 kOhm at ss_cold with its wells on ``vdd``; its wells and those of ``xswitch`` are on ``vs``, so ``xswitch`` has a ``vs`` port. The d_cosim count doubled while the clock bridge had two thresholds, because Icarus counted 0 to x and x to 1 as two edges; the bridge uses one threshold at vdd/2.
