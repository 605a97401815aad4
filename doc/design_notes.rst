Design notes
============

The notes below record where the first cut departed from the architecture and each failure met on the way, with its cause and fix. Figures come from schematic simulations at the typical corner unless a note names another corner: ngspice runs of a block or of the whole filter made while designing, at the design state the note describes, or the whole sign-off run of the first cut where a note says so.

Departures from the architecture
--------------------------------

Drain regulation
   Each cell holds the drains of both triode devices with common-gate PMOS devices (``xm2p``, ``xm2n``) whose shared gate ``vc`` is set by one amplifier. The amplifier holds the drain of a quarter-size replica of the triode device (``xmrep`` with ``xm2rep``) at ``vd``. The triode devices follow by matching. A per-half amplifier would put its input noise on the drain, where it is multiplied by the channel conductance of the triode device (about 2.5 times g at the 1 MHz setting), so the per-half loop was dropped. The drain holders sit in wells of their own tied to their sources, which removes their body effect and keeps ``vc`` above 0 V at ss_cold and 1.08 V with VSD = 0.18 V.

Output fold
   The triode current, the common-gate device and the sinks meet at a node ``x`` held near 0.40 V by an NMOS common-gate device (``xmcp``, ``xmcn``) whose drain is the output. Below 1.2 V there is no room for a diode-connected fold mirror under the drain. Each half is therefore inverting for its own well, and the outputs are crossed in the cell so that the cell is non-inverting as a whole.

Sinks and common-mode cancellation
   Three sinks share each fold node. The large sink (``xmsp``, ``xmsn``, 680 um2 each) takes 0.88 of the triode current from a twelfth-size replica, whose well sits on ``vs``, so it carries no signal and can be slow. The fold sink (``xmkp``, ``xmkn``) takes four times the fold reference from ``tune``. The fast sinks (``xmfp``, ``xmfn``) are four copies of the fast diode ``xdf``. That diode carries the current of a replica pair whose wells sit on the cell's inputs (``xmcrp``, ``xmcrn``), less 2.5 copies of that replica's current (``xnq``), plus a 1 uA bias. The fast sinks therefore carry the common-mode change of the triode current with a small bias, and the common mode of the inputs no longer reaches the fold. The replica pair shares ``vg`` with the triode pair, so the coupling of the wells into the gate line is cancelled with the rest. The replica devices are 9.5 um wide against the triode device's 8 um fingers, which makes up the 12% of signal current that the output conductances on the fast diode take.

Common-mode feedback
   Each cell's detector (two NMOS pairs on the sense net and ``vs``) steers a current into the fast diode, so the correction reaches both fold nodes through the fast sinks. The detector's noise is common mode there, and the loop gain does not follow the tuning, so each node's loop crosses near the same frequency at both ends of the range. The gain is the parameter ``cmgain``, which lengthens the detector's output mirror. The cell on node B takes 1 and each of the three cells on node A takes a third, so node A's loop crosses at about twice node B's. A sixth was tried first (see below).

Fold current
   The fold and the output loads take a reference current from ``tune`` on the port ``ifold``: the loads mirror it four times, and so do the fold sinks. The fold current therefore follows g instead of the triode current.

Gate bias
   ``vg`` is made in ``tune`` at the bottom of each cell's ladder by a diode-connected PMOS at the triode device's length (well at ``vs``). The twin ladders that made ``vgr`` and ``vd`` were needed while the common-mode feedback returned its current through ``vg``. It no longer does.

Tuning ratio
   VSD = 0.45 vtune (``xr2_*`` over ``xr1``) in place of 0.7 vtune. With 0.7 the drain would sit at 0.46 V at 1.08 V and vtune = 0.40 V, below what the common-gate device and the sink need.

Per-node CMFB gain by port
   The CMFB output devices of ``gm_cell`` were sized by a parameter, which one drawn cell can't carry. Each output device is now one unit on ``vdd`` and seven on the port ``cmfull``, which the node-B cell ties to ``vdd`` and the three node-A cells tie to ``vss``, where the seven units are off. The cell bench at tt gave the same figures as before (gcm/g at DC 0.054 at vtune = 0.40 V, one signoff sim run on the schematic).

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
   Tian's method at the sense nets gives phase margins near zero at tt and at the fast corners, and at the slow corners the loop gain at DC has the wrong sign. The gate line ``vgc`` has its pole near 7 MHz (10 kOhm into about 2.3 pF, gate to well included), which is where the loops cross over at vtune = 0.40 V, and the common-mode path through node B (int, then fb) adds its own lag there. A lower detector gain (strong-inversion pairs) raised the margin but let the path through node B win at DC at vtune = 0.40 V. In test mode the damping cell's common-mode loss drops to an eighth, the node B loop turns positive at DC, and the filter wanders in common mode instead of oscillating. A common-mode loop that is fast against g/C at every setting, or common-mode cancellation in each cell, is the next step. The redesigned cell cancels the common mode of its own inputs and feeds its detector into the fast diode (see Sinks and common-mode cancellation). Transient kicks of 2 uA for 100 ns on node A of the whole filter (plain decks, every corner, vtune = 0.02 V and 0.40 V, normal and test mode) then decay with no visible undershoot.

Distortion at the fast corners
   THD is -52 dB to -56 dB at tt and the ss corners but -37 dB to -43 dB at ff_cold and ff_hot, from third and fifth harmonics. At ff_hot and the 500 kHz setting the following were run: the gate-bias diode at half and at twice its width (-38.6 dB and -41.4 dB against -40.2 dB), twice the load width (-43.4 dB), the ff_hot models at 27 C (-47.1 dB) and at 1.2 V (-38.5 dB). None of them is the cause alone. The drain of the triode device, held only by the common-gate device, moves by 6 mV peak at ff_hot, which modulates VSD and is the next suspect.

Offset of VSD
   VSD is set by the tuning current in a drain-ladder resistor. The gate ladders also carry a 3 uA floor for the gate diode, but the drain ladders do not, so the floor's mismatch no longer reaches VSD. The dc bench of the first cut's sign-off run gave 8 mV (ss_cold) to 33 mV (ff_hot) of VSD at vtune = 0.02 V while the floor still flowed in the drain ladders. It has not been run on the present ``tune``.

Passband gain over mismatch
   The six mismatch samples of the thd_500k bench gave -0.82 dB to +0.81 dB of passband gain at tt, and -0.37 dB at the nominal corner. A plain AC deck of the filter at vtune = 0.12 V with six seeds printed each cell's mean drain voltage: the ladders of the input and feedback cells differed by up to 2.4 mV (4.8% of VSD), from their NMOS mirrors, and each cell's drain loop put its drains up to 1.7 mV away from ``vd``. The nominal loss comes from node B's output conductance, 0.82 uS per side against g = 31 uS (loads 0.54 uS, fold cascode 0.27 uS), which costs -0.13 dB at the 250 kHz setting, -0.34 dB at the 500 kHz setting and -0.20 dB at the 1 MHz setting. Three changes were run in the AC deck. A drain loop that senses the mean of the real drains instead of the replica, with a larger input pair and loads: the drains then sat within 0.8 mV of ``vd``, but with the big-sink replica on ``vc`` the cell bench's gcm at vtune = 0.02 V rose from 0.06 to 0.34, and 0.12 with the replica on a slow loop of its own; THD over the six samples of thd_500k fell to -36.8 dB, because a mismatched pair leaves the fundamental in the sensed mean, which the loop feeds back into VSD. A larger input pair alone (320 um2) and larger loads alone changed the spread by less than 0.1 dB, since the replica's mismatch against the drain holders dominates. The kept change gives the feedback cell its drain reference from a tap of the input ladder, 3% above the input cell's, so the two share one mirror and the gain ratio is set by two rppd pieces, and the 3% makes up the nominal loss. thd_500k at tt then gave -0.04 dB nominal and -0.36 dB to +0.37 dB over the six samples, with THD -49.8 dB to -50.7 dB against -46.1 dB to -51.9 dB before.

Third harmonic at ss_cold
   thd_500k at ss_cold gives -44.9 dB, all of it the third harmonic, with 140 mV of load margin, so the loads are not the cause. A run of ten periods gives the same figure in periods 3, 5 and 10, so it is not settling. Each attempt below is the same transient at ss_cold and the 500 kHz setting's vtune, on cell copies: gate diodes in ``tune`` at 40 um instead of 64 um, for a higher drain-end overdrive (-47.2 dB); the gate ladders' floor at 5 uA instead of 3 uA (-46.2 dB); both together (-46.9 dB); drain holders twice as wide with their replicas scaled with them (-47.2 dB), and half as wide (-42.0 dB). An ideal drain holder, which keeps the triode drains exactly at ``vd``, gives -38 dB, so the holder's movement is not the source and the third harmonic comes from the body-driven triode pair itself at the low drain-end overdrive of ss_cold. The same transient with probes shows node A carrying a third harmonic 35 dB below its 82 mV fundamental at ss_cold, against 40 dB at tt, so the input and feedback cells' distortion currents do not cancel at node A. Node B's common mode carries a 10 mV second harmonic at ss_cold (3.7 mV at tt); it comes from the cmfb detector pairs, whose 1 um devices and tails see their source node follow the larger input. Detector devices at 8/4 um with 4/8 um tails halved that ripple to 5.5 mV but left the output's third harmonic at 1.7 mV, so they were not kept. Open.

Drain loop overshoot
   The drain loop overshot 98% after a 10 mV step at vtune = 0.40 V with a 0.1 pF Miller capacitor. It is now 0.4 pF with 20 kOhm of zero nulling, and the sign-off run of the first cut gave 16% to 28% overshoot, and 148% at ss_cold. Three attempts on the redesigned cell, each the vsd_step bench at one corner: drain holders twice as wide with their wells on their sources, with 1 pF and 10 kOhm of compensation and a 4 uA second stage (12% at ss_cold, 24% at tt, 30% at ff_cold, the worst at VSD = 0.174 V); the same with 2 pF (23% at tt, 32% at ff_cold), and with the second stage back at 2 uA (30% at tt, 11% at ss_cold); a plain deck of the cell with ideal ``vs`` and held outputs, which shows no overshoot for the same step at ss_cold. The overshoot therefore comes with the bench's ``vs`` and outputs, not the drain loop alone (see Bounce of vs under a drain step). Open.

Well coupling into the cmfb gate line
   The first redesign kept the common-mode feedback on the triode gates through 5 kOhm. The wells couple about 0.29 pF into that line, so a common-mode input moved the gates by 9 mV per volt at 1 MHz and 24 mV at 3 MHz, worth 0.11 g of uncancelled common mode at 3 MHz. The feedback moved to the fast diode and the triode gates went to ``vg`` with the replica pair, which cancels the coupled part with the rest.

Current lost on the fast diode
   The replica pair's common-mode current reached the fast diode less 12% to 22%, taken by the output conductances of the subtracting device and the detector's mirror, and the fast sinks copied the diode with a ratio of 3.76 instead of 4 where their drains sat 50 mV below it. gcm was 0.13 g to 0.16 g at DC. The subtracting device now copies the quarter replica one to one, so the diode keeps a share of the replica current that grows with the setting, the fold node was raised to the diode's level (160 kOhm in ``xrx``), the detector's NMOS mirror is 2 um long, and the replica devices are 9.5 um wide. The cell bench of this state (a plain deck with the fold reference and ladder from sources, tt) gives gcm of 0.085 g, 0.034 g and 0.051 g at DC for VSD of 0.02 V, 0.10 V and 0.18 V.

Node A latched low
   With a sixth of the cmfb gain in each cell on node A, the detector's authority at each fold node was about 2 uA, less than the DC imbalance of three cells, and node A settled at 0.33 V with the wells of the int and damp cells forward biased. The cells on node A now take a third of the gain, and the large sink takes 3.4 replica currents, which brings each cell's imbalance under 3.5 uA at every corner with VSD up to 0.18 V (cell deck, outputs held at ``vs``).

Output resistance of the new loads
   Loads 64 um wide and 2 um long gave g ro of 25 at the 1 MHz setting, and the filter's Q fell to 0.44. The loads are now 192 um wide and 6 um long, and the fold devices 2 um long, for g ro of 44. Q is set to 0.71 by the node capacitors (52 um and 76 um squares of MIM per side), which absorb the remaining loss at every setting because the load current follows g.

Drain loop out of range at ss_cold
   At ss_cold, 1.08 V and VSD = 0.18 V the drain loop railed ``vc`` at 0 V and VSD settled 27 mV short. The drain holders now sit in their own wells on their sources and are twice as wide. ``vc`` then settles at 27 mV, which leaves little margin, and the output-headroom derivation of ``vs`` has to keep ``vs`` from falling at that corner.


Noise and power of the redesigned cell
   The noise and power rows are not met. Each attempt below is the noise or power bench at tt (fc trimmed to 1 MHz), or a THD bench where named, on the state of the cell described. The first redesign gave 318 uVrms and 794 uW, with the device groups of every cell at triode 187 uVrms, sinks 199 uVrms and loads 154 uVrms, and flicker 154 uVrms of the total. Attempt one, half the cell bias and the drain-loop second stage back at 2 uA: 711 uW. Attempt two, gate diodes in ``tune`` twice as wide, which lowers the triode device's drain-end overdrive: 300 uVrms and 666 uW, but THD at the 500 kHz setting fell from -51.3 dB to -47.3 dB, so it was taken back. Attempt three, fast sinks four times larger in area: flicker fell from 154 uVrms to 119 uVrms and the total to 301 uVrms, but gcm at 3 MHz rose from 0.10 g to 0.25 g, so it was taken back. Attempt four, large sinks at W/L 2 for a lower gm: F at 1 MHz fell from 31 to 28 in the cell deck, but the replica diode's gate rose to 0.62 V at ss_cold and cut off the replica's drain holder, so it was taken back. Attempt five, the triode pair 1.5 times wider so that the same g comes at a lower VSD, with ``tune`` at VSD = 0.33 vtune: THD at the 500 kHz setting improved to -53.0 dB at tt, but g per unit of VSD fell with the drain-end overdrive, so I1/g stayed near 0.65 V, and power was 699 uW. With a gate diode matched to the wider pair the THD fell to -49.6 dB at 663 uW, so the narrower diode was kept. The thermal noise of the cell is set by the triode pair (F near 9), the loads near weak inversion (F near 8 for a load current of 0.28 V times g) and the large sinks (F near 6), against the plan's total of 15.

Supply ramp in the benches
   A PWL supply source made the operating point fail in ngspice even when flat. The benches use DC sources, and only the start-up bench ramps the supply, from zero with ``uic``.

Phase margin of a broken loop
   The cmfb bench once took 180 degrees plus the unwrapped phase at crossover, and one variant printed 341.8 deg as met. The margin is now wrapped into -180 to +180 degrees and printed only for a broken loop that a kick shows stable. The held transient starts from the closed loop's operating point, a behavioural conductance then opens the sense net from the node over 20 ns, 10 pF keeps the sense net where the loop left it, and a 50 ns common-mode current pulse on the node must die out. On the first cut at tt with vtune = 0.40 V, node B's broken loop grew at 11 MHz because node A's loop, still closed, oscillated, so the 12.5 deg read there was no stability figure. On the redesigned cell at ff_cold with vtune = 0.40 V, node A's broken loop grows near 0.42 MHz (damping -0.25) while the closed loop is stable in the kick bench, so node A's rows have no figure at that corner.

Numerical damping in the kick transients
   With steps of 10 ns, gear damped the 11.6 MHz common-mode oscillation of the first cut (tt, vtune = 0.40 V) to a damping of -0.005, against -0.20 with steps of 3 ns. The kick benches step at 3 ns, about 20 steps a period at 15 MHz, and fit the slowest mode by the matrix pencil method.

Common mode from the test-mode oscillation
   In test mode the differential oscillation grows, and its even-order terms make common mode of their own. At ff_cold with vtune = 0.40 V this showed as a growing real mode (damping -1) on node A after the kick had died out. The kick benches now subtract the same test-mode run without the pulse, which gives a damping of 0.78 there.

Operating point taken from a transient
   In the cell bench at ss_cold, every gmin and source stepping failed and ngspice took the operating point from a transient, in which the 1 F capacitor that held the outputs at ``vs`` had not charged (outputs at 5 mV, gcm/g of 0.90). The first hold of the cmfb bench (1 kH in series and 1 mF to ground) failed the same way at ss_cold and left node A 0.36 V above ``vs``. The outputs of the cell bench are now held by a controlled source that follows ``vs`` for the operating point and is then fixed at that level, and the cmfb hold opens only after the transient has started. The whole filter at ss_cold with vtune = 0.40 V also needs a transient for its operating point. The cell bench and the transients of the THD, noise and power benches stop where ngspice reports one; the trim searches may pass through one. The kick benches accept a run only where each node's common mode sits within 0.1 V of ``vs`` and moves by less than 1% of the kick's peak before the pulse.

Slow operating points of the whole filter
   After the fold reference moved to two triode replicas, every operating point of the whole filter at tt needs source stepping: NR and both kinds of gmin stepping fail (with a singular matrix at ``xtune.az`` on the way), and with 1000 iterations allowed each point takes 10 s to 13 s. A trim to 1 MHz then takes over 2 minutes, so the noise and power benches timed out at 2 minutes and the minutes of the THD, noise, power, cmfb, cm_kick and cell benches were raised from runs on that netlist (tt for the trimmed benches, since at ss_cold their trims find no -3 dB crossing). On the same netlist at ss_cold the filter's operating point at vtune = 0.40 V has node A 270 mV above ``vs``, which the kick benches refuse as away from the working point.

Noise by source
   ngspice's per-device totals in the integrated noise plot disagree with their own sources for PSP and rppd devices, so the noise bench groups the per-source entries. PSP names two sources ``flicker`` (channel and edge device) and only the first can be read by name. At tt the groups add up to ``onoise_total`` within 0.02%, so the edge device carries no noise to speak of, and the bench stops where the two differ by more than 1%.

Block currents
   Counting each block's current from ``vdd`` alone put the triode currents in ``vs_reg`` (325 uA of 609 uA on the first cut at tt). The power bench meters ``vs`` as well, so the current that a block draws from ``vs`` counts as its own and ``vs_reg`` keeps only its own use.

Shared ngspice library
   Lines passed to ``ngSpice_Circ`` must not hold newlines, the library loads no code models by itself, and Icarus runs once in a process. The benches split their decks into lines, load the code models, and run the test-mode transient in the ngspice program with the trimmed ``vtune``.

Blocks from the supply and test-mode work
   The bias outputs needed cascodes (4.4% change over drain voltage at L = 16 um); rhigh in the cascode bias moved too far with temperature and was replaced by rppd. The comparator's first hysteresis was 5 mV with cross-coupled loads at 1.4 times the diode width, now twice the width. The input switch reached 15.8 kOhm at ss_cold with its wells on ``vdd``; its wells and those of ``xswitch`` are on ``vs``, so ``xswitch`` has a ``vs`` port. The d_cosim count doubled while the clock bridge had two thresholds, because Icarus counted 0 to x and x to 1 as two edges; the bridge uses one threshold at vdd/2.

Output headroom at the fast corners
   With ``vs`` a fixed rppd drop below ``vdd``, vdd - vs was 0.316 V to 0.323 V over the tuning range at ff_hot, while the saturation voltage of the output loads (``vdss`` of the kit's model) rose from 0.155 V to 0.189 V. thd_500k at ff_hot gave a load margin of 10.5 mV and -45.0 dB (one ``signoff sim`` run, schematic). ``vs_reg`` now derives vdd - vs from a replica of the load. ``xrd`` is an eighth of a load at an eighth of its current: half the tuning current from ``tune`` (port ``irep``, device ``xif_vs``) stands for the load's four copies of the fold reference, and the 1 uA of the swing resistor ``xrs`` for its fixed part. The follower ``xmf`` runs at a 21st of the replica's density, so the two gate-source voltages differ by the load's saturation voltage. A DC sweep of one load from 8 uA to 25 uA put that difference within 2 mV of ``vdss`` at every corner. ``xrs`` places the follower's gate 0.235 V (tt) under the replica's gate, which covers the 0.15 V peak swing, the node's common-mode error and the 50 mV margin, and the amplifier holds ``vs`` at the follower's source. The drop follows rppd, so it is 0.214 V at ff_hot and 0.25 V at ss_cold. vdd - vs now runs from 0.345 V (ss_cold, vtune = 0.02 V) to 0.405 V (ff_hot, vtune = 0.40 V), so ``vs`` sits 35 mV higher than before at ss_cold and the drain loop's ``vc`` keeps 73 mV there at vtune = 0.40 V (operating point at 1.08 V). The wells' peak forward bias in the THD benches is 150 mV at 105 C and 161 mV at ff_cold.

   Load margin and THD of each ``signoff sim`` run on the final state (schematic):

   ======== ================ ================ ================ ============
   Corner   thd_250k         thd_500k         thd_1m           Worst well forward
   ======== ================ ================ ================ ===================
   tt       95.9 mV, -50.4   94.3 mV, -51.5   94.0 mV, -55.8   152 mV
   ff_hot   71.4 mV, -51.6   68.5 mV, -53.4   64.6 mV, -55.3   150 mV
   ff_cold  87.0 mV, -49.9   86.2 mV, -50.1   86.3 mV, -56.8   161 mV
   ss_cold  123.1 mV, -42.7  119.2 mV, -45.3  113.7 mV, -50.0  160 mV
   ss_hot   113.2 mV, -48.0  110.8 mV, -50.0  108.0 mV, -49.3  150 mV
   ======== ================ ================ ================ ===================

Distortion at the slow corners and ff_cold
   The slow corners miss the THD rows with at least 108 mV of load margin, and ff_cold misses thd_250k narrowly with 87 mV, so the loads are not the cause. thd_500k at ss_cold gave -45.1 dB with the fixed-drop ``vs_reg`` and -45.3 dB with the replica. At ss_cold and the 250 kHz setting (vtune = 0.084 V, plain runs of the bench's transient) the third harmonic alone gives -42.7 dB, and the drain of the int cell's triode device moves 5.2 mV peak to peak against a VSD of 33 mV, which modulates g. Three runs with ``vs_reg`` replaced by an ideal source show that ``vs`` is not the lever: 0.36 V below ``vdd`` gave -42.5 dB, 0.31 V gave -43.5 dB and 0.42 V gave -41.3 dB. At ff_cold and the 500 kHz setting (vtune = 0.088 V) the same runs gave -50.1 dB at 0.29 V and -49.3 dB at 0.38 V, against -49.9 dB with the regulator. The drain of the triode device has to be held more tightly at low VSD, which is a change to the cell. Open.

Bounce of vs under a drain step
   In the vsd_step bench a step on ``vd`` also moves the gate line, and the triode current of the cell falls by 13% within 100 ns. ``vs`` then rises 12 mV in 200 ns, because the pass device's output conductance alone holds it until the regulator's loop answers, and the drain follows late. With the replica regulator (0.5 uA tail, 0.25 uA output stage, 1.35 pF Miller capacitor) VSD overshoots 23% at tt and 29% at ff_cold. The attempts below are each the vsd_step bench at tt and ff_cold, and cm_kick where named. A 5.4 pF MIM capacitor on ``vs`` left the tt waveform unchanged, since the bounce is set by the loop's speed and not by charge. A 2 uA tail gave 20% and 29%, and a 1 uA tail with a 1 uA least load on ``vs`` gave 23% and 30% while cm_kick fell to 0.67 (tt) and 0.49 (ff_cold). Fourfold output mirrors with a 2 uA tail, 2.7 pF in series with 40 kOhm and the least load met vsd_loop at every corner (1.2% at tt, 0.05% at ss_cold, 0.3% at ss_hot, 1.8% at ff_cold, 4.7% at ff_hot), but a fast small load step on ``vs`` then rang 23% (tt) and 31% (ff_cold) at vtune = 0.02 V, and cm_kick fell from 0.84 to 0.28 (tt) and from 0.60 to 0.19 (ff_cold), with a mode on node A near 9 MHz to 12 MHz. The same loop with an adaptive tail (0.25 uA and a hundredth of the pass current) gave 7.0% and 11%, and cm_kick 0.86 at tt but 0.20 at ff_cold. Adding 5.4 pF on ``vs`` to the fast loop gave cm_kick 0.30 and 0.24. The 40 kOhm in series with the Miller capacitor leaves ``vs`` soft near 12 MHz, so a direct capacitor from ``vs`` to the pass gate was added beside it. With 0.5 pF, 1.35 pF and 2 pF cm_kick at ff_cold was 0.35, 0.47 and 0.51, while vsd_loop at ff_cold was 2.1%, 9.9% and 12.8%. With 1.35 pF and a 3 uA tail vsd_loop was 3.2% but cm_kick 0.45, and with 2 pF and a 2.5 uA tail cm_kick was 0.49 and vsd_loop 9.8%. A 3 uA or 4 uA tail with 2 pF or 2.7 pF made the test case of vsd_step overshoot 65% to 80%. No setting met both rows with any margin. A loop fast enough to hold ``vs`` against the bounce therefore rings with node A's common-mode loop, and the slow loop is kept. The drain loop has to reject ``vs`` itself, or node A's common-mode loop needs more margin near 12 MHz. Open.

vs loop under a load step
   vs_step stepped ``iref``, which moves the reference of ``vs`` together with every bias line. It now brings ``vs`` out of the core and steps a current on it as large as the triode currents move from vtune = 0.02 V to 0.40 V (658 uA at tt, 580 uA at ss_cold, 394 uA at ss_hot, 1031 uA at ff_cold, 529 uA at ff_hot), on for 10 us with 100 ns edges, and then a step of 2% of that with 10 ns edges, each at both ends of ``vtune``. The full step slews the pass gate and hides any small-signal ringing, which the small step shows. The figure is the rebound after each edge: how far ``vs`` passes its final value after the first excursion, over that excursion, which equals the step overshoot of a second-order loop. The worst rebound is 5.4% (tt), 5.0% (ss_cold), 4.1% (ss_hot), 8.3% (ff_cold) and 6.5% (ff_hot), each on the release of the small step at vtune = 0.02 V. ``vs`` falls 0.43 V to 0.62 V after the full step at the low end, where the pass device starts nearly off and its gate slews on 0.25 uA, 0.12 V to 0.18 V at the high end, and 22 mV to 30 mV after the small step at the low end. A step that fast is harsher than ``tune`` can make, because the triode currents follow ``vtune`` through the tuning loop and the drain loops. The faster loops of the attempts under Bounce of vs under a drain step cut the full-step excursion to 0.28 V to 0.34 V, but the small step then rang by up to 31%.

Start-up from three sequences
   The first start-up bench ramped the supply once, with ``en`` tied to it. The bench now runs three transients from zero (``uic``): the supply and ``en`` ramped together in 1 us and in 100 us, and a 1 us supply ramp with ``en`` raised 9 us later. Each node of the working state (``vs``, both outputs, node A, and ``vd``, ``vg`` and ``vc`` of every cell) must end within 10 mV of the operating point that ngspice solves with the supply and ``en`` steady, otherwise the bench prints no settling time. Every start lands within 0.2 uV of that point at every corner. The settling time is 9.3 us at worst (ff_cold, the 100 us ramp, whose supply still rises for 10 us after reaching 90%), the 1 us ramps settle in 2.6 us to 4.9 us, and the late ``en`` in 3.1 us to 5.4 us.

No oscillation in test mode on the redesigned cell
   The test-mode ladder of the first cut (an eighth of VSD and a fixed quarter of the 1 uA unit) left node A with positive net damping. A plain ngspice AC run of the whole filter at tt, with a differential current into node A, gives the real part of node A's admittance where its imaginary part crosses zero, with ``amp_ctl`` at its idle point. With the damping cell's VSD at zero it is 0.149 g at the 250 kHz setting and 0.029 g at the 1 MHz setting (the losses of both nodes, referred to node A). With that ladder (test-mode VSD 8.5 mV and 13.9 mV against 37.5 mV and 85 mV) it is +0.081 g and -0.018 g, so the damping cell gave only 0.068 g and 0.047 g instead of the 0.2 g that its share of VSD would suggest. At low VSD the drain holder's gm falls with the triode current while the triode device's channel conductance does not, so less of the signal current reaches the fold. The test-mode ladder now takes a quarter of the tuning current and three quarters of the fixed unit (about 12 mV of VSD). With an eighth and a whole unit the same runs gave -0.07 g at ss_hot and +0.02 g at ff_hot at the 1 MHz setting, which is too little margin. The cell would keep its g at low VSD with a drain holder that carries a standing current of its own.

Amplitude loop off its threshold at ff_hot
   In test mode node A's common mode sits 20 mV above ``vs`` at ff_hot and 12 mV below it at tt, which is most of the 34 mV threshold of the peak detectors. With a detector on node A the loop took current at rest at ff_hot and held node B near 28 mV peak per side, barely twice the comparator's hysteresis. ``amp_ctl`` now watches node B alone, whose common mode stays within 2 mV of ``vs``, and both gain pairs sit on its hold. Node A then swings 1.35 times node B.

Start of the oscillation overshoots the well limit
   With 50 mV of differential input before test mode, node A reached 181 mV peak per side 1 us after test mode at tt and the 1 MHz setting, its common mode fell 59 mV, and the wells were forward biased by 259 mV (osc_1m bench). The amplitude loop then drove the damping ladder's reference below zero, the damping cell's drain loop railed and took about a period to recover, and the amplitude rang for 15 periods. A loop limited to a quarter of the tuning current plus half a unit, so that the reference stays above zero, was tried: the loop gain fell with its tail current and the wells reached 264 mV, so it was taken back. The osc benches now start from 10 mV of differential input, which gives 139 mV and settles within 4 periods at tt.

Halted test-mode transient at the 250 kHz setting
   The osc benches halted the transient after the probe periods and resumed it when node B swung. At the 250 kHz setting the resumed run stopped on timestep too small 16 us later at tt, and the same transient run without the halt reached the controller's done. The bench now runs one transient halted by ``done`` and judges node B at the probe afterwards, so a filter that does not oscillate runs the whole stop time. The 250 kHz transient, with a print step of period/50 and a 25 ns ceiling, still stopped on timestep too small at ss_cold, ss_hot and ff_cold, so both settings step at 20 ns, as the 1 MHz setting already did. At ff_cold it still stopped near 31 us, while a plain deck of the same circuit ran on with a steady 60 mV peak per side on node B. With 1 pS from every node to ground (``rshunt``) the osc_250k bench reached ``done`` at ff_cold, but then stopped the same way at tt (104 us) and ss_cold (16 us), which had passed without it. The failure moves with the step settings and the trimmed ``vtune`` rather than with the circuit, and Icarus's shim reports time reversals of under 1 us before some of them. Open.

Comparator switching in the test-mode transients
   Once the filter oscillated in test mode, osc_1m stopped on a too-small timestep at ss_cold and ff_cold, and cm_kick at ff_cold, each at the comparator's ``mirror`` node, which carries no current while the latch is switched. 5 fF of estimated wiring on each internal node of ``osc_cmp`` let osc_1m at ss_cold and cm_kick at ff_cold run through; osc_1m at ff_cold still stopped at 10.2 us. The comparator now feeds 0.6 uA from its bias diode into the mirror diode and the same into the output stage, so neither node is left without current while the latch switches, and the two cancel at the stage. With it osc_1m at ff_cold ran to the controller's done (3.6%, wells 126 mV, one signoff sim run at ff_cold). osc_250k_mismatch at ff_cold still stops on a too-small timestep in four of six samples (2, 3, 5 and 6, at 7.5 us to 110 us), now without a node named; the other two give 4.3% and 0.4%. The same four decks run again with the integration method set to gear stopped at the same instants, since the header already selects gear. With 10 ns steps, or with the charge tolerance at a hundredth and the current tolerance at a tenth of ngspice's defaults, all four ran to the controller's done, and the osc benches now take the tighter tolerances rather than the 10 ns step, which would double the longest bench. The six samples then gave 0.4% to 14.2%, two of them above 10% (samples 3 and 6), with the wells at up to 198 mV in sample 3 and three samples whose amplitude does not settle within the record (one signoff sim run with six samples at ff_cold). The frequency error follows the amplitude that the loop holds in each sample. Open.

Common-mode kicks on an oscillating filter
   cm_kick and the cmfb bench kick the common mode in test mode as well, and subtract the same run without the kick. Now that the filter oscillates in test mode, the kick also moves the amplitude loop and the phase of the oscillation, so the difference no longer holds the kick's response alone. At ff_cold the fits left 29% (node A) and 14% (node B) of the response unfitted, and the benches printed no test-mode damping or margin there; node B's broken loop grew in test mode at every corner. The test-mode case now has 10 kOhm across node B, floating between its two sides so it carries no common-mode current, which damps the differential mode far below zero and holds the oscillation off while the common-mode loops are judged at the test-mode bias. The subtraction of a run without the kick is gone. Node B's test-mode record then drifted by 1.2% of its peak before the kick, above the 1% that the fit takes as rest, so node B's kick went from 2 uA to 4 uA (about 5 mV of peak common mode). At ff_cold cm_kick then gave 0.62 at the worst case (node A, vtune = 0.02 V) with 0.87 (node A) and 0.75 (node B) in test mode, and the cmfb bench 70.9 deg on node A and 71.3 deg on node B, every broken loop decaying (one signoff sim run of each at ff_cold). The oscillation itself is judged by the osc benches.

Common-mode cancellation across the tuning range
   The cell bench at ss_hot gives gcm/g at DC of +0.058 at vtune = 0.02 V, -0.064 at the 1 MHz setting and -0.105 at vtune = 0.40 V, so the fast path undercancels at the bottom of the range and overcancels at the top (at tt +0.048, -0.040 and -0.054). The replica pair's width moves the three figures together. The spread at ss_hot is 0.163, wider than the 0.16 between -0.08 and +0.08, so no width of the replica pair meets the cell_gcm_dc row at both ends there. What makes the replica's share change with VSD has not been found; the replica pair's drain is held by ``vc`` through its own common-gate device as the triode pair's is. Open.

Layout rules met while drawing the cell
   pSD.b: 0.6 um between PMOS PCells left 0.24 um between their pSD against 0.31 um, so devices sit 0.7 um apart. EXTB.b: rppd segments at a 0.9 um pitch left 0.04 um notches between their EXTBlock heads, so the pitch is 1.32 um, which also clears Sal.b. Cnt.g: a gate bar as wide as a 0.13 um finger did not cover its 0.16 um contact, so the bar runs 0.15 um beyond each contact. Cnt.c: the n-tap contacts came too close to the tap's Activ edge, so their count is taken from the island width less 0.92 um. M1.d: a gate bar over a single 1 um finger came to 0.075 um2, so it is at least 0.34 um long. LVS matched at the first run of the whole cell.

Dummies in wells off vdd
   A dummy in a well that sits on a signal or on ``vs`` (the input wells, and the wells on ``vs``, ``dp``, ``dn``, ``dr`` and ``dc``) has its gate, source and drain on the well's own net. On vdd its p+ diffusion would be forward biased by 0.35 V to 0.55 V into a well held near ``vs``. LVS drops these dummies as shorted devices.

Transient time on the extracted cell
   Magic gives each finger of the drawn cell as a transistor of its own, 343 in all against 61 on the schematic, and thd_500k at tt on the four extracted cells had not finished its trim after the bench's 9 minutes. ``layout/merge_units.py`` merges the fingers on the same nets and of the same length into one device of ng fingers with their diffusion areas summed on the nets they sit on, and drops dummies wholly on one net, which leaves the 61 devices of the schematic and every extracted capacitance. thd_500k at tt then ran in about 4.5 minutes and gave -50.9 dB, -0.01 dB of gain and 95.6 mV of load margin (one signoff sim run on the extracted cell).

The filter on four extracted cells
   The whole signoff run on a clean clone with the extracted cell (53 minutes on 8 cores) moved these rows. Node A's common mode sits 136 mV from ``vs`` at ss_cold at vtune = 0.40 V, and 304 mV in test mode, so cm_kick and the cmfb bench print no figure for those cases there. The common-mode damping falls to 0.43 at ff_cold and 0.48 at ff_hot, against 0.62 and 0.54 on the schematic. In test mode, with node B held differentially, node B's broken loop grows slowly (0.036 MHz to 0.23 MHz) at every corner, where on the schematic it decayed at ff_cold. At ss_cold the 1 MHz test-mode oscillation still shrinks at the probe, so osc_1m stops there, and the other corners give 5.7% to 6.6% against 3.4% to 4.5%. One of the six mismatch samples of thd_500k gives -0.56 dB of passband gain. At ss_hot the benches ran past the minutes set from the schematic at ss_cold, so every time-out is now tripled. Single runs at ss_hot with the tripled time-outs, seven at once, then took 2.8 to 10.5 minutes each and met the passband gain, both load margins, the fold row, both loop rows beside vsd_loop and the recovery row there, with -46.6 dB at 250 kHz and -48.5 dB at 500 kHz of THD. THD moves by less than 1 dB at tt and by up to 2.3 dB at ff_cold. Open.

Runs at the crossings
---------------------

The corners of the specification pair slow transistors with slow passives and fast with fast. The crossings below pair them the other way, each with the supply that hurts most, and were run once outside the sign-off, on the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Result
   * - ss, rppd and MIM bcs, -40 C, 1.08 V
     - one cell with ideal references and ``vs`` held 0.33 V below vdd, AC at VSD = 0.013 V and 0.12 V
     - gcm at DC 0.054 and 0.106, against 0.08 for the cell_gcm_dc row, and at most 0.28 up to 10 MHz; ``vc`` 0.12 V at VSD = 0.12 V
   * - ss, bcs, 105 C, 1.08 V
     - the same cell deck
     - gcm at DC 0.049 and 0.098, at most 0.33 up to 10 MHz; ``vc`` 0.23 V
   * - ff, rppd and MIM wcs, 105 C, 1.08 V
     - the same cell deck
     - gcm at DC 0.024 and 0.049, at most 0.32 up to 10 MHz
   * - ff, wcs, -40 C, 1.32 V
     - the same cell deck
     - gcm at DC 0.050 and 0.020, at most 0.29 up to 10 MHz
   * - ss, bcs, -40 C, 1.08 V
     - whole filter, operating point and AC at vtune = 0.02 V, 0.12 V and 0.40 V
     - f at -90 deg from 48 kHz to 2.45 MHz; DC gain 0.995 at 0.12 V; vdd - vs 0.30 V to 0.34 V; ``vc`` of the input cell 0.10 V at 0.40 V
   * - ss, bcs, 105 C, 1.08 V
     - the same filter deck
     - f at -90 deg from 30 kHz to 1.29 MHz; DC gain 0.981 at 0.12 V; node A's common mode 113 mV above ``vs`` at vtune = 0.40 V
   * - ff, wcs, 105 C, 1.08 V
     - the same filter deck
     - f at -90 deg from 51 kHz to 1.39 MHz; vdd - vs 0.41 V to 0.45 V; node A's common mode 57 mV below ``vs`` at 0.40 V
   * - ff, wcs, -40 C, 1.32 V
     - the same filter deck
     - f at -90 deg from 60 kHz to 2.73 MHz; DC gain 1.010 at 0.12 V

The cell runs were repeated on the present cell and the filter runs on the load-replica ``vs_reg``. The tuning range covers 250 kHz to 1 MHz at every crossing run. Two findings stand: gcm at DC exceeds the cell_gcm_dc row at VSD = 0.12 V at the ss/bcs crossings, and node A's common mode moves 57 mV to 113 mV away from ``vs`` at the top of the vtune range at the hot crossings, because the three node-A cells each carry an eighth of the cmfb gain. Neither is kept as a row yet. The THD, test-mode, loop and start-up benches and the blocks' own benches were not run at the crossings.
