Design notes
============

The transconductor
------------------

Each of the four cells (``gm_cell``) is a pseudo-differential pair of body-driven PMOS triode devices (``xm1p``, ``xm1n``, 96 um by 1.92 um in twelve fingers, 184 um2) with their wells on the inputs, sources on ``vs`` and gates on ``vg``. PMOS holders in common gate (``xm2p``, ``xm2n``, 192 um by 1 um, wells on their own sources) hold the drains from ``vc``, which one amplifier per cell sets by holding a twelfth-size replica (``xmrep``, ``xm2rep``) at ``vd``. At each fold node the triode current meets three NMOS sinks. The large, slow sink (``xmsp``, 840 um2) is 10.5 times the replica diode ``xnd`` and takes 0.88 of the triode current. The fold sink (``xmkp``) takes four times the fold reference, and the fast sinks (``xmfp``) are 4.5 copies of the fast diode ``xdf``. An NMOS fold (``xmcp``) carries the difference to the output, which a PMOS load (``xmln``, 192 um by 6 um) feeds at four times the fold reference. Each half is inverting for its own well, so the outputs are crossed in the cell.

The common-mode replica (``xmcrp``, ``xmcrn``, one 12 um finger each, an eighth of the triode device per input) shares ``vg`` and feeds the fast diode, and ``xnq`` takes 2.5 replica-diode currents back out. The diode keeps a sixth of the pair's current plus the bias of ``xpf``, so the fast sinks carry only the common-mode change of the triode current, and their ratio of 4.5 makes up the 12% that the output conductances on the diode take. The CMFB detector steers current into the same diode. The fold gate bias puts 1.25 uA into 320 kOhm, so ``xb`` sits near 0.40 V. By the sizes the fold device runs at twice the current density of ``xncb`` or more, so the fold node sits lower, near 0.35 V (no operating point of it is recorded).

Figures are from the schematic unless marked extracted, and at tt unless a corner is named. Each names its run: the whole sign-off run of the first cut (22 minutes on 8 cores), the whole sign-off run on a clean clone with four extracted cells (53 minutes on 8 cores, the extracted run), a single ``signoff sim`` run of one bench at one corner, or a plain ngspice deck made from a bench or a block. Where the records give no run, the figure says so.

Departures from the architecture
--------------------------------

Drain regulation
   One amplifier per cell holds a twelfth-size replica, not a quarter-size one, and the triode drains follow through fixed-gate holders rather than a loop per device. A per-half amplifier's noise would reach the drain multiplied by the channel conductance (about 2.5 g at the 1 MHz setting, run not recorded). The device study of the design review (RW-1, RW-11) finds the fixed-gate holder the more linear once the drain-end overdrive is raised.

Tuning ratio
   ``tune`` copies vtune/100 kOhm into 33 kOhm drain ladders, so VSD = 0.33 vtune, not 0.45. The first plan's 0.7 would have put the drain at 0.46 V at 1.08 V and vtune = 0.40 V (run not recorded), and 0.33 came with a triode pair 1.5 times wider (attempt 5 under Noise and power).

Fold reference and gate bias
   The fold reference is the tuning current, not a replica of the triode device's beta at the cell's VSD. The gate diode (``xg_*``, 64 um by 1.92 um) runs on the tuning current plus a floor from ``ib`` of about 1.5 uA (1.55 uA at ss_cold; an earlier comment rated it at 3 uA), not on a current independent of the setting (the design review, RW-1 and RX-2). The cell has the ports ``ifold`` and ``cmfull`` and no ``vgr``.

Common-mode feedback
   The detector feeds the fast diode, and there is no slow path into the large sink yet. Each node-A cell carries an eighth of node B's gain, not a sixth. One drawn cell serves both, so ``cmfull`` on ``vdd`` turns on all eight output units (node B) and on ``vss`` leaves one (node A). The cell bench gave gcm/g at DC of 0.054 at vtune = 0.40 V before and after the port (one ``signoff sim`` run).

Test-mode damping
   The damping ladder keeps a quarter of the tuning current plus three quarters of the fixed unit in test mode, not an eighth (see No oscillation in test mode).

Failures and fixes
------------------

Finger widths
   Single wide fingers mirror badly in the kit's model (a 32 um PMOS finger carried a quarter of its 16 um neighbour's current, run not recorded), so devices are split into fingers of 10 um or less, with equal fingers in matched devices. The common-mode replica and ``xpf`` keep one 12 um finger in the schematic (the design review, RW-6).

Fold node level
   With the fold node at vs - 0.3 V the first cut's sink sense device fell into triode, so the fold gate bias hangs from an rppd to ground. The fast sinks copied their diode at 3.76 instead of 4 where their drains sat 50 mV below it, so ``xb`` was raised to about 0.40 V (runs not recorded).

Output conductance
   A fixed load gave too little g ro at the 250 kHz setting (Q of 0.57, run not recorded, against 0.67 with a tracking load in a plain AC deck of the filter), and short loads too little at 1 MHz, so the loads are 192 um by 6 um with a 2 um fold and follow the fold reference. The first tracking load fed itself from its own mirror and ran away, so its fixed part comes from ``ib``.

Common-mode feedback on the triode gates
   Feedback on the triode gates latched the first cut through ``vg``, crossed near the gate line's pole with margins near zero, and picked up the wells' coupling into the line (0.11 g at 3 MHz on the first redesign, run not recorded). The feedback now enters the fast diode, and kicks on node A then decayed at every corner, both ends of the range and in test mode (plain decks of the filter).

Current lost on the fast diode
   The replica pair's current reached the fast diode 12% to 22% short (run not recorded). The fold node was raised and the detector's mirror made 2 um long, and the present cell makes up the loss with 4.5 fast sinks per diode.

Drain loop out of range
   At ss_cold and VSD = 0.18 V (the top of the range under 0.45 vtune) ``vc`` railed. Holders twice as wide on their own sources and the load-replica ``vs_reg`` leave ``vc`` 73 mV at vtune = 0.40 V (operating point at 1.08 V, run not recorded).

Headroom at the fast corners
   With ``vs`` a fixed rppd drop, vdd - vs was 0.316 V to 0.323 V at ff_hot while ``vdss`` of the loads rose to 0.189 V, and thd_500k gave 10.5 mV of load margin and -45.0 dB (one ``signoff sim`` run). ``vs_reg`` now follows an eighth-size load replica plus the swing (1 uA in 235 kOhm), and vdd - vs runs from 0.345 V (ss_cold) to 0.405 V (ff_hot) (run not recorded).

vs load step and start-up
   vs_step stepped ``iref``, which moves every bias line with ``vs``, so it now steps a load on ``vs`` as large as the triode currents move over the range (worst rebound 8.3% at ff_cold). The start-up bench's three starts from zero land on the operating point within 9.3 us (runs not recorded).

No oscillation in test mode
   The first cut's test-mode ladder (an eighth of VSD and a quarter unit) left node A with a net damping of +0.081 g at the 250 kHz setting (plain AC deck of the filter), because at low VSD the holder's gm falls with the triode current. An eighth and a whole unit left only -0.07 g at ss_hot and +0.02 g at ff_hot at the 1 MHz setting in the same deck, so the ladder keeps a quarter and three quarters of the unit (about 12 mV of VSD).

Test-mode amplitude loop
   ``amp_ctl`` watches node B alone, because node A's common mode sat 20 mV above ``vs`` at ff_hot, most of the detector's threshold. A start from 50 mV of differential input forward biased the wells by 259 mV (osc_1m bench) and a limited loop by 264 mV, so the osc benches start from 10 mV (139 mV, run not recorded).

Comparator switching
   The osc transients stopped on a too-small timestep at the comparator's ``mirror`` node while the latch switched. 5 fF on each internal node and 0.6 uA of standing current into the mirror diode and the stage let osc_1m at ff_cold run to ``done`` (3.6%, wells 126 mV, one ``signoff sim`` run).

Kick and margin benches
   The cmfb bench once printed 341.8 deg as met, so the margin is wrapped and printed only for a broken loop that a kick shows stable. Gear at 10 ns steps damped an 11.6 MHz mode to -0.005 against -0.20 at 3 ns, so the kicks step at 3 ns (runs not recorded).

Bench set-up
   A PWL supply made the operating point fail, so only the start-up bench ramps the supply. Where gmin and source stepping fail, ngspice takes the point from a transient in which a 1 F output hold has not charged, so the cell bench holds its outputs by a source that follows ``vs``. The noise bench sums the per-source entries, because the per-device totals disagree with them for PSP and rppd.

Blocks
   The bias outputs have cascodes, with rppd in their bias for temperature. The comparator's cross-coupled loads are twice the diode width for enough hysteresis, and the switches have their wells on ``vs``, because on ``vdd`` the input switch reached 15.8 kOhm at ss_cold (run not recorded).

Layout
   Devices sit 0.7 um apart for pSD.b, rppd at a 1.32 um pitch for EXTB.b, and gate bars run 0.15 um past each contact (Cnt.g) and at least 0.34 um long (M1.d). Dummies in wells off ``vdd`` have every terminal on the well's net, because their p+ would be forward biased into a well near ``vs``. Magic gives 343 transistors against 61, so ``layout/merge_units.py`` merges fingers on the same nets and drops the dummies, after which thd_500k ran in about 4.5 minutes and gave -50.9 dB (one ``signoff sim`` run, extracted).

Latched operating points
   At ss_cold with ``vtune`` = 0.40 V an operating point found by Newton iteration lands in a second equilibrium with node A 259 mV above ``vs``, node B 583 mV below and the wells 0.58 V forward biased. This happens whether the point is continued from 0.2 V, stepped up from 0.38 V, or solved from scratch at 0.40 V, and a common-mode guide of 10 uS on both nodes, released in steps, falls into the same state below 1 uS. The range bench read 1798 kHz there. A start-up transient from zero with the supply stepped on settles at node A -50.7 mV and node B -2.5 mV and stays there for 2 ms (single deck runs on the extracted cell). Every bench operating point therefore comes from ngspice's start-up transient (``optran 0 0 0 50n 20u 0``), and every bench checks both nodes and the wells against ``vs`` before it measures (``measure/working.py``). At 0.2 V the start-up point and the Newton point give the same fc (910.011 kHz and 910.014 kHz), and at 0.40 V the working filter gives 2231 kHz. ``make latched`` runs the range bench on a copy that goes back to Newton iteration, where it prints the offsets and no fc_high_khz. With the start-up transient every bench runs in at most 2 CPU minutes at ss_hot on the extracted cell, where the Newton points had taken several times the bench minutes measured on the schematic (single ``signoff sim`` runs of each bench at ss_hot).

Set-up on a managed Python
   Debian's own Python refuses ``pip install`` for an externally managed environment, so ``make test`` stopped where ``python3`` had no pytest. The Makefile now makes a virtual environment in ``build/venv`` on top of the system packages where ``python3`` lacks NumPy or pytest, and ``.ci/run`` installs python3-numpy for the testbenches' ``python3``. ``make test`` passed with ``/usr/bin/python3`` in a clone with an empty HOME.

Common-mode kicks in test mode
   A kick of the oscillating filter moves the amplitude loop and the oscillation's phase, whose even-order terms leave common mode of their own, and a 10 kOhm bench load that held the oscillation off judged a filter that the chip never is. The cmfb and cm_kick benches keep the two ends of the range in normal mode, and the osc benches print each node's common-mode excursion during the settled oscillation.

Trims from a table
   The trims bisected from 0.02 V to 0.45 V in nine halvings, through the latched state at ss_cold. They now start from a bracket of 10% around a table of ``vtune`` per corner and setting, typed in from the range bench's ``vtune_*_v`` figures, and take four halvings and a log-interpolation, widening the bracket toward the target where a mismatch sample falls outside it. The bracket is coarser, so the THD benches were run with it at every corner and over the six samples of thd_500k (single ``signoff sim`` runs on the extracted cell, repeated by the whole ``.ci/run`` on a clean clone). They gave the figures of the earlier whole run on the extracted cell to 0.05 dB (thd_250k -41.41 dB at ss_cold and -46.64 dB at ss_hot against -41.4 dB and -46.6 dB, thd_500k -44.83 dB and -48.52 dB against -44.8 dB and -48.5 dB, thd_500k_mismatch -49.03 dB against -49.0 dB), well within a tenth of any margin, and fc lands within 0.01% of the target (response at tt, 499.98 kHz, the same runs).

Test-mode frequency from the waveform
   osc_250k was run in the shared library without the controller, halted every two periods after the probe and stopped once eight periods had settled (12 to 14 periods, about 2 CPU minutes a run against 8 with the controller). Its figure agreed with the count at ff_cold (1.066% against 1.086%, sample 1 3.620% against 3.544%, sample 2 2.322% against 2.353%), but sample 4 stopped on a too-small timestep at a resume 34 periods in, and run as one transient to 60 periods five of seven ff_cold runs stopped the same way ("trouble with node vdd", 64 us to 139 us), three of seven with ``rshunt`` and the tighter tolerances in the deck. Sample 4's amplitude moves by 25% over eight periods and never settles within 60. osc_250k therefore keeps the controller's transient in the ngspice program, as osc_1m does, and prints the waveform's frequency beside the count (single ``signoff sim`` runs on the extracted cell).

Plain decks
   The benches without a trim became plain ngspice decks. ``source`` of a control file replaced the loaded circuit unless the file starts with ``*ng_script``, so the working-point check carries that line. The test-mode start-up of vsd_step stopped once on a too-small timestep at ``vtune`` = 0.087799 V at tt and ran at 0.0878 V and eight other values from 0.0872 V to 0.0880 V, so the deck rounds its setting to 0.1 mV; the extracted filter already oscillates by 18 mV at the end of that start-up, so the cause is likely that oscillation (single ``signoff sim`` runs at tt). The cell deck reads gcm_hf as 22.63 at tt against 22.39 from the command bench, because the bench left a 1 MOhm and 1 pF load on the cell that the deck does not have; with them added back the deck gives 22.39. The range deck reads fc 0.1% higher than the command bench, since ``meas`` interpolates linearly in frequency.

Layout build in a copy
   A planted fault's copy rebuilt the layout with ``make layout``, whose finger merge ran under the tests' virtual environment, which a copy does not have. The merge needs only ``python3``, and runs under it now.

The real-number model
---------------------

``model/gmc_filter_model.sv`` integrates the biquad's two node equations, per side, with Heun's method in steps of 1 ns. Each cell's differential output current follows g times its input through a first-order lag, and node A sums the input, feedback and damping cells against CA while node B takes the integrator against CB. The model bench fills every parameter from block runs at the corner: ``tune`` with ``vs_reg`` and ``bias`` gives the VSD of each ladder against ``vtune`` (and the damping ladder's in test mode), one extracted cell on the input ladder gives g, the lag, the output conductance and capacitance and the well capacitance against VSD and its compression, and the MIM capacitors are simulated at the sizes that the design gives them. The wiring estimates and the ADC load are added as the top level states them. The bench then compares the model's -3 dB frequency with the whole filter's, both at ``vtune`` = 0.10 V and 0.22 V, between the table points.

The fits have the form of the circuit. g = G1 VSD^2 / (VSD + VSD_KNEE), because the holder's transconductance falls with the triode current while the triode device's channel conductance does not, and the lag of each cell's current is LAG_C VSD / (VSD + LAG_KNEE) divided by g. In the test mode the damping cell's VSD is the ladder's test-mode VSD less a share that a peak detector on node B takes through a proportional and integral loop, so the amplitude settles near 0.1 V per side. The noise is a stated figure, the integrated output noise of the noise bench at tt (321 uVrms), injected as white current noise sized by 9 k T F / CB when ``NOISE`` is set.

Model fit
   A first model with g = G1 VSD + G2 VSD^2, a straight line for VSD against ``vtune`` and no lag missed by -12.4% at 0.22 V (single ``signoff sim`` runs of the model bench at tt on the extracted cell). The quadratic was 61% off g at VSD = 20 mV and the line 2 mV off VSD at both ends. The knee form for g fits within 0.35% and a quadratic in ``vtune`` for VSD within 0.3 mV, which left -5.5% and -8.2%. The rest was Q: the whole filter's -90 degree point at 0.22 V lay at 928 kHz with Q = 0.758, against 0.697 at 0.10 V. One cell's current lags its input by 2.05 degrees at 1 MHz at 0.22 V and 6.7 degrees at 0.04 V, with its magnitude flat to 3 MHz, and three such lags in the loop raise Q. With the lag the model meets the transistors within 1.7% at tt (-1.73% at 0.10 V, -0.74% at 0.22 V).

Planted fault on the model
   The first planted slip drew node A's capacitors 50 um by 35 um. It moved the whole filter's fc by only -1.4% and -0.4% (314.5 kHz to 310.1 kHz and 995 kHz to 991 kHz), because f0 goes as CA^-1/2 and Q as CA^1/2, which cancel in the -3 dB frequency to first order. Node B's capacitors drawn 76 um by 66 um move it by 12.5%, where CB enters both f0 and Q, so the planted fault is on node B.

Amplitude loop of the model
   A loop that only integrated the peak detector's error hunted between 0.06 V and 0.16 V of node B's peak with any time constants from 2 us to 20 us, since the oscillation's own growth is a second integrator. A proportional term of unit gain settles it within 0.092 V to 0.108 V, with the period steady to 0.1% (3871 ns to 3872 ns at the 250 kHz setting, 1042 ns to 1044 ns at 1 MHz).

Open rows
---------

"The extracted run" below is the whole sign-off run that first ran the filter on four extracted cells, with benches that did not yet check the working point. At ss_cold and vtune = 0.40 V its operating points sat in the latched equilibrium (node A 136 mV from ``vs``, 304 mV in test mode; the design review, RW-2 and RW-3). "The working-point runs" are single ``signoff sim`` runs of every bench at every corner on four extracted cells, each operating point from a start-up transient. They give the same THD, noise, power, cell and passband figures as the extracted run to 0.05 dB or better, so those figures stand as they are.

THD
   The extracted run gives -41.4 dB (ss_cold), -45.8 dB (ff_cold) and -49.1 dB (tt) at the 250 kHz setting, -44.8 dB (ss_cold) and -47.4 dB (ff_cold) at 500 kHz and -49.0 dB (ss_hot) at 1 MHz, with -46.6 dB and -48.5 dB at ss_hot. Over six mismatch samples thd_500k gives -49.0 dB at worst, five above -50 dB, because mismatch leaves even harmonics uncancelled. With the input common mode 50 mV off, the 1 MHz setting gives -49.1 dB at ss_hot (extracted run), and no attempt at that row is recorded.

   The first cut gave -37 dB to -43 dB at the ff corners. At ff_hot and the 500 kHz setting, against -40.2 dB, the gate diode at half and twice its width gave -38.6 dB and -41.4 dB, twice the load width -43.4 dB, the ff_hot models at 27 C -47.1 dB and at 1.2 V -38.5 dB (runs not recorded). The load-replica ``vs_reg`` (see Headroom at the fast corners) then gave at least 64.6 mV of load margin at every corner and setting, wells at 161 mV at worst, and THD of -49.9 dB to -56.8 dB at tt and the ff corners and -42.7 dB (ss_cold, 250 kHz) to -50.0 dB at the ss corners (single ``signoff sim`` runs).

   thd_500k at ss_cold gave -44.9 dB, all third harmonic, with 140 mV of load margin and the same figure in periods 3, 5 and 10 (run not recorded). The attempts below are plain runs of the bench's transient at ss_cold, on cell copies where a cell changes.

   .. list-table::
      :header-rows: 1
      :widths: 60 40

      * - Change
        - Result
      * - gate diodes 40 um instead of 64 um
        - -47.2 dB
      * - gate ladders' floor at 5 uA, from the 3 uA that its comment then gave
        - -46.2 dB
      * - both
        - -46.9 dB
      * - holders twice and half as wide, replicas with them
        - -47.2 dB and -42.0 dB
      * - ideal holder, drains exactly at ``vd``
        - -38 dB
      * - detector devices 8/4 um on 4/8 um tails
        - node B's common-mode ripple 5.5 mV from 10 mV, third harmonic unchanged, not kept
      * - none, 250 kHz setting (vtune = 0.084 V)
        - -42.7 dB, the int cell's drain moving 5.2 mV pp against 33 mV of VSD
      * - ideal ``vs`` 0.31 V, 0.36 V and 0.42 V below ``vdd``, 250 kHz
        - -43.5 dB, -42.5 dB and -41.3 dB
      * - ff_cold, 500 kHz, ideal ``vs`` 0.29 V and 0.38 V below ``vdd``
        - -50.1 dB and -49.3 dB, against -49.9 dB with ``vs_reg``

   Node A's third harmonic is 35 dB below its fundamental at ss_cold against 40 dB at tt, so the input and feedback cells' distortion does not cancel there. The design review (RW-1) traces it to the drain end of the triode device at threshold at ss_cold, where the pair alone gives -42.0 dB.

Noise and power
   The extracted run gives 321 uVrms and 681 uW, and single ``signoff sim`` runs of the schematic 319 uVrms and 674 uW. Of the 681 uW the triode pairs take 274 uA and the cells' overhead 237 uA (the design review, RW-10). Each attempt is the noise or power bench at tt with fc trimmed to 1 MHz, or the bench named (runs not recorded).

   .. list-table::
      :header-rows: 1
      :widths: 45 55

      * - Change
        - Result
      * - first redesign
        - 318 uVrms and 794 uW, triode devices 187 uVrms, sinks 199 uVrms, loads 154 uVrms, flicker 154 uVrms
      * - 1, half the cell bias, drain loop's second stage back at 2 uA
        - 711 uW
      * - 2, gate diodes twice as wide for a lower drain-end overdrive
        - 300 uVrms and 666 uW, thd_500k -47.3 dB from -51.3 dB, taken back
      * - 3, fast sinks four times the area
        - flicker 119 uVrms, 301 uVrms in all, gcm at 3 MHz 0.25 g from 0.10 g, taken back
      * - 4, large sinks at W/L 2
        - F at 1 MHz 28 from 31 (cell deck), replica holder cut off at ss_cold, taken back
      * - 5, triode pair 1.5 times wider, VSD = 0.33 vtune
        - thd_500k -53.0 dB, I1/g still near 0.65 V, 699 uW
      * - 5 with a gate diode matched to the wider pair
        - thd_500k -49.6 dB at 663 uW, not kept

   The thermal F is near 9 for the triode pair, 8 for the loads and 6 for the large sinks, against 15 in the plan (run not recorded).

Drain loop (vsd_loop)
   The extracted run gives 29.8% (ff_cold), 25.6% (ff_hot), 23.7% (tt), 12.3% (ss_cold) and 11.0% (ss_hot). A step on ``vd`` also moves the gate line, so the triode current falls 13% and ``vs`` rises 12 mV within 200 ns, and the drain follows late. With ideal ``vs`` and held outputs a plain cell deck shows no overshoot at ss_cold. The first cut overshot 98% with a 0.1 pF Miller capacitor (run not recorded) and 16% to 28%, 148% at ss_cold, with 0.4 pF and 20 kOhm (whole run of the first cut). The attempts below are vsd_step runs on the redesigned cell, with cm_kick where named and pairs of figures at tt and ff_cold (runs not recorded).

   .. list-table::
      :header-rows: 1
      :widths: 55 45

      * - Change
        - Result
      * - holders twice as wide on their sources, 1 pF with 10 kOhm, 4 uA second stage
        - 12% (ss_cold), 24%, 30%, worst at VSD = 0.174 V
      * - the same with 2 pF
        - 23%, 32%
      * - second stage back at 2 uA
        - 30% (tt), 11% (ss_cold)
      * - ``vs_reg`` with 0.5 uA tail, 0.25 uA output stage, 1.35 pF
        - 23%, 29%
      * - 5.4 pF of MIM on ``vs``
        - unchanged at tt
      * - 2 uA tail
        - 20%, 29%
      * - 1 uA tail and a 1 uA least load
        - 23%, 30%, cm_kick 0.67 and 0.49
      * - fourfold output mirrors, 2 uA tail, 2.7 pF with 40 kOhm, least load
        - met at every corner (1.2%, 0.05% ss_cold, 0.3% ss_hot, 1.8%, 4.7% ff_hot), but a small step on ``vs`` rang 23% and 31% and cm_kick fell to 0.28 from 0.84 and 0.19 from 0.60, a node-A mode near 9 MHz to 12 MHz
      * - that loop with an adaptive tail (0.25 uA and a hundredth of the pass current)
        - 7.0%, 11%, cm_kick 0.86 and 0.20
      * - that loop with 5.4 pF on ``vs``
        - cm_kick 0.30 and 0.24
      * - 0.5 pF, 1.35 pF and 2 pF from ``vs`` to the pass gate
        - 2.1%, 9.9% and 12.8% at ff_cold, cm_kick there 0.35, 0.47 and 0.51
      * - 1.35 pF and a 3 uA tail
        - 3.2%, cm_kick 0.45
      * - 2 pF and a 2.5 uA tail
        - 9.8%, cm_kick 0.49
      * - 3 uA or 4 uA tails with 2 pF or 2.7 pF
        - 65% to 80% in the test case

   A loop fast enough to hold ``vs`` rings with node A's common-mode loop near 12 MHz, so the slow ``vs_reg`` is kept, and the drain loop has to reject ``vs`` itself. The extracted run's loop is the present one (2 pF, 30 kOhm, 2 uA second stage). Those figures came from a bench that drove one cell's ``vd`` from an ideal source with ideal fold and replica currents. vsd_step now steps each ladder's ``vd`` by 10 mV through the real ``tune`` with a bench current, sized from the ladder's resistance, at both ends of the range and at the damping cell's test-mode VSD reached in normal mode, since the test-mode oscillation swamps the step. The working-point runs give 12.1% (ss_hot) to 20.5% (ff_cold), worst on the upward step at low VSD, where the downward step overshoots about half as much.

Common-mode loops (cm_damping)
   The working-point runs meet every cmfb row at every corner (node A 62.9 deg, node B 61.5 deg, both at ff_cold), with both ends of the range in normal mode and every broken loop shown stable by its kick. cm_damping is 0.433 at ff_cold, from a 9.8 MHz node-B mode at vtune = 0.02 V, and 0.565 or more at the other corners. The history below is of the benches' test-mode case, now judged on the oscillating filter by the osc benches. Once the filter oscillated in test mode, a kick also moved the amplitude loop, and subtracting a run without the kick left 29% (node A) and 14% (node B) of the response unfitted at ff_cold. Node B was then held by a floating 10 kOhm in test mode and kicked with 4 uA, which gave cm_kick 0.62 and margins of 70.9 deg (node A) and 71.3 deg (node B) at ff_cold (one ``signoff sim`` run each). The design review (RW-5) finds that hold unlike the chip, and the benches no longer use it. In the extracted run node A's margin is 62.9 deg (ff_cold) to 67.8 deg, and 69.5 deg at ss_hot. Node B's is 61.5 deg to 71.7 deg in normal mode, but in test mode its broken loop grows slowly (0.036 MHz at ff_cold to 0.23 MHz at tt), so cmfb_pm_int has no figure. cm_damping is 0.43 at ff_cold and 0.48 at ff_hot, against 0.62 and 0.54 on the schematic, with 0.57 at tt and 0.88 at ss_hot, and neither bench printed a figure at ss_cold. The cm_kick figures of the ``vs_reg`` attempts belong here too.

Node A latched low
   With a sixth of the gain in each node-A cell the detector held about 2 uA at each fold node, less than the DC imbalance of three cells, and node A settled at 0.33 V with wells forward biased. A third of the gain and a rebalanced large sink brought each cell's imbalance under 3.5 uA (cell deck, outputs held at ``vs``). The present eighth gives about 3.4 uA per fold node against about 80 uA of mirrored sink current, which leaves the latch of the design review (RW-2).

Cell common mode (cell_gcm_dc, cell_gcm_hf)
   The extracted run gives gcm/g at DC of 0.103 (ss_hot, vtune = 0.40 V) and up to 29.7 by 12 MHz, where g is near 1 uS at vtune = 0.02 V. At the 1 MHz setting it is 0.46 to 0.69 with the cell's own ``vs_reg``, and 0.07 with ``vs`` held (one ``signoff sim`` run). With the replica current reaching the fast diode 12% to 22% short, gcm was 0.13 g to 0.16 g at DC (run not recorded). With the fold node raised, a 2 um detector mirror and a wider replica the cell bench gave 0.085 g, 0.034 g and 0.051 g for VSD of 0.02 V, 0.10 V and 0.18 V (plain cell deck). On the present cell it gives +0.058 at vtune = 0.02 V, -0.064 at the 1 MHz setting and -0.105 at 0.40 V at ss_hot, and +0.048, -0.040 and -0.054 at tt (runs not recorded). The replica pair's width moves all three together, and their spread of 0.163 exceeds the row's 0.16, so no width meets it at both ends. What moves the replica's share with VSD is not known. An earlier trial with the sink and load replica's wells on the inputs gave 0.10 g at DC but 0.55 g at 10 MHz (run not recorded).

Passband gain over mismatch
   The extracted run gives -0.563 dB in sample 4 and -0.33 dB to +0.09 dB in the others (schematic -0.43 dB to +0.10 dB, one ``signoff sim`` run). Before the fix thd_500k gave -0.82 dB to +0.81 dB (run not recorded). A plain AC deck at vtune = 0.12 V with six seeds put the input and feedback ladders up to 2.4 mV (4.8% of VSD) apart and the drain loops up to 1.7 mV off ``vd``, and three changes were run in it. A loop on the mean of the real drains held them within 0.8 mV but raised gcm at vtune = 0.02 V from 0.06 to 0.34 and took THD over the samples to -36.8 dB. A 320 um2 loop input pair, or larger loads, moved the spread by less than 0.1 dB. The kept change takes the feedback cell's ``vd`` from a 3% tap of the input ladder, which also makes up node B's output-conductance loss, and thd_500k then gave -0.36 dB to +0.37 dB and THD of -49.8 dB to -50.7 dB against -46.1 dB to -51.9 dB (run not recorded).

Test mode at 1 MHz (osc_well_forward_1m)
   In the extracted run node B's oscillation still shrinks at the probe at ss_cold (269 mV), so the bench stopped there. The bench now measures a run whose controller finishes, and the working-point runs give osc_1m 5.0% (ss_cold) to 6.6% (ff_hot), met at every corner. At ss_cold the wells reach 206 mV on node A 3.5 us after test mode starts, in the amplitude loop's first overshoot (209 mV of amplitude in the third period, settled after 13 periods), and stay under 162 mV once the loop has settled. The other corners give 80 mV to 170 mV.

Test mode over mismatch (osc_250k_mismatch)
   The extracted run gives 11.3% in sample 3 at ff_cold, with its wells at 209 mV, and 2.4% to 6.0% in the others. The 250 kHz transient stopped on a too-small timestep at three corners with a 25 ns ceiling and at ff_cold still at 20 ns, and 1 pS from every node to ground (``rshunt``) let ff_cold reach ``done`` but stopped tt and ss_cold (runs not recorded). After the comparator fix four of six samples at ff_cold still stopped. Gear changed nothing, while 10 ns steps, or a charge tolerance at a hundredth and a current tolerance at a tenth of the defaults, ran all four through. The benches keep the tolerances with ``rshunt``, which gave 0.4% to 14.2%, samples 3 and 6 above 10% and sample 3's wells at 198 mV (one ``signoff sim`` run of six samples). The error follows the amplitude that the loop holds in each sample. The working-point runs give 11.3% in sample 3 and 2.4% to 6.0% in the others, with the waveform's frequency within 0.04 points of the count in every sample that settles. In sample 4 the amplitude moves by 25% over eight periods and never settles within 60.

Not built
   The model and its fc row, the logic bench, the reset test, the controller's flow and the planted model and logic faults are not built. The planted common-mode replica fault cannot be caught while cell_gcm_dc fails without it.

Runs at the crossings
---------------------

The crossings pair slow transistors with fast passives and the other way round, each at its worst supply, and were run once on the schematic outside the sign-off. The cell deck is one cell with ideal references and ``vs`` 0.33 V below ``vdd``, with gcm at VSD = 0.013 V and 0.12 V. The filter deck gives the -90 degree point from vtune = 0.02 V to 0.40 V and the DC gain at 0.12 V.

.. list-table::
   :header-rows: 1
   :widths: 32 10 58

   * - Crossing
     - Deck
     - Result
   * - ss, rppd and MIM bcs, -40 C, 1.08 V
     - cell
     - gcm at DC 0.054 and 0.106, at most 0.28 to 10 MHz, ``vc`` 0.12 V
   * - ss, bcs, 105 C, 1.08 V
     - cell
     - 0.049 and 0.098, at most 0.33, ``vc`` 0.23 V
   * - ff, wcs, 105 C, 1.08 V
     - cell
     - 0.024 and 0.049, at most 0.32
   * - ff, wcs, -40 C, 1.32 V
     - cell
     - 0.050 and 0.020, at most 0.29
   * - ss, bcs, -40 C, 1.08 V
     - filter
     - -90 deg at 48 kHz to 2.45 MHz, DC gain 0.995, vdd - vs 0.30 V to 0.34 V, input cell's ``vc`` 0.10 V at 0.40 V
   * - ss, bcs, 105 C, 1.08 V
     - filter
     - 30 kHz to 1.29 MHz, DC gain 0.981, node A 113 mV above ``vs`` at 0.40 V
   * - ff, wcs, 105 C, 1.08 V
     - filter
     - 51 kHz to 1.39 MHz, vdd - vs 0.41 V to 0.45 V, node A 57 mV below ``vs`` at 0.40 V
   * - ff, wcs, -40 C, 1.32 V
     - filter
     - 60 kHz to 2.73 MHz, DC gain 1.010
   * - ff, wcs, 105 C, 1.32 V
     - test mode
     - fails osc_well_forward_1m at the 1 MHz setting. The amplitude loop does not hold node B, and the wells are forward biased beyond 0.2 V. The oscillation stays within the 10% of the test-mode row.

The cell runs were repeated on the redesigned cell and the filter runs on the load-replica ``vs_reg``. The range covers 250 kHz to 1 MHz at every crossing. Two findings are not rows yet: gcm at DC exceeds the cell_gcm_dc row at VSD = 0.12 V at the ss crossings, and node A moves 57 mV to 113 mV from ``vs`` at the top of the range at the hot crossings, because each node-A cell carries an eighth of the cmfb gain. The test-mode case is one run of the whole filter outside the sign-off, with ``test`` driven from a kit buffer and ``osc_out`` loaded by one, at the 1 MHz setting and that crossing only (run not recorded, and whether its cells were the schematic or the extracted layout is not known). The THD, loop, start-up and block benches were not run at the crossings, nor the test mode at the 250 kHz setting or at the other crossings.
