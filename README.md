# gmc-filter

A fully differential second-order Butterworth Gm-C low-pass filter for IHP SG13G2, built from sg13_lv devices on the 1.2 V core rail. It is the anti-aliasing filter in front of a telemetry ADC. The cutoff is tuned from 250 kHz to 1 MHz by the pin `vtune`, the filter's only tuning input. fc at a fixed `vtune` moves with temperature and supply, so `vtune` must be set for the conditions in use, for example by a tuning loop, not once at test. Four body-driven PMOS triode transconductors carry the signal on their n-wells, with the gate at a fixed bias and the drain-source voltage set by `vtune`. A test mode turns the biquad into an oscillator whose period a SystemVerilog controller counts against bounds on pins.

Each transconductor cancels the common mode of its own inputs: a replica pair with its wells on the inputs drives a fast diode whose mirrors sit beside a slow large sink, and the cell's CMFB current enters the same diode. The rail `vs` sits below `vdd` by a load replica's saturation voltage plus the signal swing, the feedback cell's drain reference is a tap of the input cell's ladder, and in test mode an amplitude loop on node B sets the damping cell's VSD. The transconductor is drawn and every row of the filter runs on four extracted cells. Every testbench takes its operating points from a start-up transient and checks that both nodes sit at `vs` before it measures. The response, tuning range, CMFB margins, start-up and the test-mode oscillation at both settings are met at every corner, the real-number model meets the transistors' fc within 1.7% at tt, and the controller's logic bench, reset test and routed flow are clean; THD at the slow corners, noise, power, the drain loop, the test-mode well bias at 1 MHz and some common-mode rows are not, and every open item is in `signoff/pending` with its latest figure.

## Block diagram

```
inp/inn --> in_switch --> gm_cell (in) ----> node A --> gm_cell (int) --> node B = outp/outn
                                             node A <-- xswitch <-- gm_cell (damp) <-- node A
                                             node A <-- gm_cell (fb) <-- node B
                                                                        node B --> osc_cmp --> osc_out
vtune --> tune --> vd, vg, ifold per cell      iref --> bias --> every block      vs_reg --> vs = vcm
```

| Block | File | Function |
|---|---|---|
| gm_cell | spice/gm_cell.spice | pseudo-differential body-driven triode transconductor with its drain regulation, tracking sink and load, fold and CMFB |
| tune | spice/tune.spice | `vtune` to current, a gate ladder per cell and drain ladders with VSD = 0.33 vtune (the feedback cell's a 3% tap of the input cell's), the fold references, half the tuning current for `vs_reg`, and in test mode a damping ladder at a quarter of the tuning current plus a fixed part, less what `amp_ctl` takes |
| amp_ctl | spice/amp_ctl.spice | test-mode amplitude loop: a peak detector on node B that reduces the damping cell's test-mode VSD |
| bias | spice/bias.spice | cascoded NMOS mirrors from `iref`, off when `en` is low |
| vs_reg | spice/vs_reg.spice | the rail `vs` that sources every triode current, held below `vdd` by a load replica's saturation voltage plus the signal swing (0.345 V to 0.405 V) |
| in_switch | spice/in_switch.spice | connects the inputs, or holds the input wells at `vs` in test mode |
| xswitch | spice/xswitch.spice | crosses the damping outputs in test mode |
| osc_cmp | spice/osc_cmp.spice | comparator with hysteresis on node B, on in test mode only |
| gmc_core, gmc_filter | spice/gmc_core.spice, spice/gmc_filter.spice | top level, capacitors and estimated wiring; `gmc_core` brings the sense nets out for the stability testbench |
| osc_check | rtl/osc_check.sv | test-mode controller |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | 0.6 Vpp differential full scale, common mode at `vcm` |
| outp, outn | output | to the ADC, 1 pF load per side |
| vcm | output | common-mode level for the driver (the `vs` rail through 0.5 kOhm) |
| iref | input | 10 uA reference current |
| vtune | input | 0.02 V to 0.40 V, fc rises with it |
| en, test | input | 1.2 V logic |
| osc_out | output | comparator output in test mode |

## Results

The extracted column is from the whole `.ci/run` on a clean clone of commit 46ea6a6 with an empty HOME, on four extracted cells. It is the worst of the five corners unless a corner is named; figures named at other corners come from the same run. The schematic column is from single `signoff sim signoff/gmc_filter.toml BENCH --corner C --schematic` runs made before the cell was drawn, with benches that did not yet check the working point. `signoff/pending` lists every row that is still open, with its figure.

| Row | Limit | Extracted layout | Schematic | Status |
|---|---|---|---|---|
| THD, 250 kHz setting | at most -50 dB | -41.4 dB (ss_cold); -46.6 dB at ss_hot, -49.1 dB at tt | -41.9 dB (ss_cold); -49.7 dB at tt | open |
| THD, 500 kHz setting | at most -50 dB | -44.8 dB (ss_cold); -48.5 dB at ss_hot, -50.9 dB at tt | -45.1 dB (ss_cold); -51.1 dB at tt | open |
| THD, 1 MHz setting | at most -50 dB | -49.0 dB (ss_hot); -61.6 dB at tt | -48.9 dB (ss_hot); -56.1 dB at tt | open |
| THD, 500 kHz, six mismatch samples | at most -50 dB | -49.0 dB (tt, sample 6) | -44.3 dB (tt) | open |
| Passband gain at fc/5, 500 kHz setting | -0.5 dB to 0.5 dB | -0.07 dB (ss_cold) | -0.08 dB (ff_hot) | met |
| Q at the 500 kHz setting, tt | 0.65 to 0.76 | 0.725 | 0.711 | met |
| fc at vtune = 0.02 V | at most 250 kHz | 48 kHz (ff_cold) | 48 kHz (ff_cold) | met |
| fc at vtune = 0.40 V | at least 1000 kHz | 1247 kHz (ss_hot); 2233 kHz at ss_cold | 1250 kHz (ss_hot) | met |
| Integrated noise, 1 MHz setting, tt | at most 250 uVrms | 321 uVrms | 319 uVrms | open |
| Supply power, 1 MHz setting, tt | at most 600 uW | 681 uW | 674 uW | open |
| CMFB phase margin, node A | at least 55 deg | 62.9 deg (ff_cold) | 70.9 deg (ff_cold) | met |
| CMFB phase margin, node B | at least 55 deg | 61.5 deg (ff_cold) | 71.3 deg (ff_cold) | met |
| Drain loop overshoot | at most 10% | 20.5% (ff_cold), stepped through `tune` | 29% (ff_cold), on an ideal drain reference | open |
| Tuning loop overshoot | at most 10% | 0.97% (ff_cold) | 0.67% (ff_cold) | met |
| vs loop overshoot | at most 10% | 8.97% (ff_cold) | 8.5% (ff_cold) | met |
| Start-up settling | at most 20 us | 9.25 us (ff_cold) | 9.3 us (ff_cold) | met |
| Test-mode oscillation, 250 kHz setting | within 10% of fc | 2.36% (ff_hot) | 4.97% (ff_hot) | met |
| Test-mode oscillation, 1 MHz setting | within 10% of fc | 6.57% (ff_hot) | 3.58% (ff_cold) | met |
| Test-mode oscillation, 250 kHz, six mismatch samples | within 10% of fc | 11.3% (ff_cold, sample 3); 2.4% to 6.0% in the others | 14.2% (ff_cold, sample 6) | open |
| Model fc against the transistors, tt | within 5% | 1.73% (-1.73% at vtune = 0.10 V, -0.74% at 0.22 V), model against the extracted cell | not run | met |
| Test-mode controller: logic bench, reset test, flow | see [Test-mode controller](#test-mode-controller) | 0 failures, 0 unknowns, 0 violations, 9.72 ns setup and 0.096 ns hold slack | | met |

Rows of the project's own:

| Row | Limit | Extracted layout | Schematic | Status |
|---|---|---|---|---|
| THD at the 1 MHz setting, input common mode 50 mV off `vcm` | at most -50 dB | -49.1 dB (ss_hot) | -48.9 dB (ss_cold, ss_hot) | open |
| Passband gain over six mismatch samples, 500 kHz setting, tt | -0.5 dB to 0.5 dB | -0.56 dB to +0.09 dB | -0.43 dB to +0.10 dB | open |
| Load margin of the output loads, each setting | at least 50 mV | 67.5 mV (ff_hot, 500 kHz) | 59 mV (ff_hot, 1 MHz) | met |
| Fold current over its largest excursion, 250 kHz setting | at least 1.3 | 4.1 (ss_cold) | 4.1 (ss_cold) | met |
| Largest change of any triode drain's VSD after `vtune` is driven to `vdd` | at most 10 mV | 1.3e-4 mV (ss_cold) | not run on the drains | met |
| Common-mode damping after a kick | at least 0.5 | 0.43 (ff_cold, node B, vtune = 0.02 V) | 0.62 (ff_cold) | open |
| Peak forward bias of the wells in test mode, 250 kHz | at most 200 mV | 131 mV (ss_cold) | 126 mV (1 MHz, ff_cold) | met |
| Peak forward bias of the wells in test mode, 1 MHz | at most 200 mV | 206 mV (ss_cold), in the amplitude loop's first overshoot | 126 mV (ff_cold) | open |
| Common mode over differential transconductance of one cell, DC | at most 0.08 | 0.103 (ss_hot, vtune = 0.40 V) | 0.105 (ss_hot) | open |
| The same up to 12 MHz | at most 0.2 | 13 to 30 at every corner (30.2 at ss_hot) | above 10 at vtune = 0.02 V, where g is near 1 uS | open |

The dc bench prints the drain-end overdrive of every triode device at both ends of the range and at the three THD settings. In the same whole run on the extracted cell, at ss_cold it is -2.2 mV at the 250 kHz setting and 0.4 mV at 500 kHz, and at ss_hot -10.3 mV and -1.7 mV, so the common-gate holder runs in weak inversion there, which is what the THD rows at the slow corners miss by.

## Drawn transconductor

`gm_cell` is drawn by `layout/gm_cell.py`, which places the kit's PCells one at a time and wires them on Metal1 to Metal4. The triode pair, the common-gate pair and the fold pair are interdigitated in common centroid with dummies at the ends, and each triode island has its own n-well with its contact on the input net. The sinks and their replicas form one array, the CMFB detector pairs share their tails in ABBA order, and `xrx` is 20 straight resistor segments in series. The cell is 165.0 um by 183.9 um (30,337 um2).

![gm_cell layout](doc/gm_cell_layout.png)

`signoff run signoff/gm_cell.toml` gives zero DRC errors in the kit's KLayout deck, an LVS match and a capacitance-only extraction with 1.87 pF of wiring. The planted fault `triode_wells_joined` (the two input wells drawn as one) fails LVS. The row of that configuration, the transconductance per half at VSD = 90 mV, reads:

| Corner | Extracted layout | Schematic |
|---|---|---|
| tt | 55.96 uS | 55.89 uS |
| ss_cold | 70.54 uS | 70.44 uS |
| ff_hot | 46.09 uS | 46.04 uS |

Magic gives every finger as a transistor of its own. `layout/merge_units.py` merges the fingers on the same nets into one device and drops dummies wholly on one net before the filter simulates the four extracted cells, because the transient benches ran more than four times slower on the unmerged netlist. Every extracted capacitance is kept.

## Testbenches

Every testbench of the filter reaches its operating points the way the chip does. Each operating point, whether for `op`, `ac`, `noise` or the start of a transient, comes from ngspice's start-up transient from zero with the supply stepped on (`optran 0 0 0 50n 20u 0`), and a change of `vtune` is a new start-up at the new setting. An operating point continued from another one by Newton iteration lands at ss_cold with `vtune` = 0.40 V in a second, latched equilibrium (node A 259 mV above `vs`, node B 583 mV below, in single deck runs on the extracted cell recorded in the design notes) that no start-up reaches. Before it measures, each bench reads both nodes' common mode and every well against `vs`, prints each node's offset and the largest well forward bias, and prints no figure where a node sits more than 100 mV from `vs` or a well is forward biased by 0.2 V or more. `make latched` runs the range deck on a copy that goes back to Newton iteration, and fails unless the deck prints the offsets and no `fc_high_khz` at ss_cold and its post script finds the operating points that did not come from a start-up. The cell bench judges one transconductor with its wells and outputs held at `vs`, so it has no node A or B to check, and the drawn cell's own deck is judged in its analog configuration. The trims start from a table of `vtune` per corner and setting, typed in from the range bench's `vtune_*_v` figures, and narrow from a bracket of 10% around it.

The benches that need no trim (range, vti_step, vs_step, startup and dc) are plain ngspice decks under `benches/`, each with a `make` target (`make dc CORNER=ss_cold`), which source the working-point check from `benches/working_point.ctl` and print their figures with `meas` and `print`. `benches/deck_post.py` fails a run where an analysis in the deck's log did not start up from zero, and prints the figures that reuse the tested code of `measure/` from what the deck wrote: the settings' `vtune_*_v` of range, the dips and rebounds of vs_step, the settling of startup, and the transistor figures of dc, which are found by their nets in an ngspice `show` listing because the extracted cell renumbers its devices. signoff passes a deck no corner name, so the dc deck looks the settings' `vtune` up in the trims' table by the process, supply and temperature that the title line of its run names, and prints no figure of a setting where the title names none of the five corners.

`cmfb`, `cm_kick`, `cell` and `vsd_step` are plain decks in the same way. They source the same working-point check after every analysis and write the records that a fit needs for their post scripts (`benches/NAME_post.py`, or `deck_post.py vsd_step`), which take the figures with the code in `measure/`. Every post fails the run unless each analysis in the deck's log took its operating point from a finished start-up and gave data (`measure/deck.py`). A deck is not told its corner, so `vsd_step` finds the 250 kHz setting from fc itself.

The test mode is judged on the oscillating filter. `osc_250k`, its mismatch samples and `osc_1m` run the controller `osc_check` in d_cosim at every corner and take their figure from the controller's count. Each also prints the frequency of node B's zero crossings over the last eight settled periods beside the count, each node's common-mode excursion from `vs` over those periods, and the peak forward bias of every well.

## Test-mode controller

`osc_check` synchronises `osc_out` to its clock, skips 8 periods, counts clock cycles over the next 32 and compares the count with `lo_bound` and `hi_bound`. It gives up with `done` and a fail once a phase has run 65535 cycles, so a dead oscillator fails instead of hanging.

The logic bench (`benches/logic/osc_check_bench.sv`) runs the controller around the real-number model `gmc_filter_model` at the bench clock of 16 MHz, with the controller's `test` output driving the model's `test` input. It checks every count against the count taken from the model's own `osc_out` edge times over the last 32 periods, within 2 clock cycles, and checks `pass` against the bounds it set. Its cases are:

- the model at `vtune` of 0.087 V, 0.137 V and 0.223 V, each with wide bounds, bounds 5% around the count, bounds above and below it, and a window of one count, with the count falling from each setting to the next
- the result held for 500 cycles after `done` while the bounds change
- a `start` in SKIP and in MEASURE, after which the measurement runs whole
- reset asserted in IDLE with a result, in SKIP and in MEASURE, with the outputs cleared at once and a whole measurement after it
- the model disabled (`en` low), which must give `done` with a fail on the clock edge after 65535 idle cycles, and the model stopped in SKIP and in MEASURE, with bounds that take every count

The bench prints each failed check and `failures`. It runs in Verilator, because the model's 1 ns steps make its 15 ms of simulated time take 5 minutes in Icarus against 3 s in Verilator after a 12 s build. The same bench run by hand in Icarus gave the same counts (1982, 1034 and 533 at the three settings) and no failure.

The reset test (`benches/logic/osc_check_reset.sv`) runs the controller alone in Icarus, whose unknown values it needs. It drives every input unknown or floating during reset, stops the clock at an unknown level for four cycles, releases reset with `osc` and the bounds still unknown, and later resets in a measurement with the inputs going unknown again. It samples the outputs 380 times and prints `reset_unknowns`, the samples in which any output bit is unknown.

`flow/run_flow.sh` runs OpenROAD-flow-scripts on the controller for ihp-sg13g2 in a copy under `build/flow`, from `flow/config.mk` and `flow/osc_check.sdc`. The SDC sets the 16 MHz clock, input and output delays of a fifth of the period, a 10 ns bound without hold check on `osc` into the synchroniser, and derates of 5% early and late. The flow repairs at the slow and fast corners with a hold margin of 0.1 ns, and uses the track pitches of 0.48 um and 0.42 um. After the flow, the script runs the flow's KLayout DRC and an OpenSTA session of its own (`flow/timing.tcl`) on the final database with the flow's extraction, and `measure/flow.py` reads the figures from the reports. `violations` sums the detailed router's DRC and antenna counts, the placement check after filling, the flow's final slew, capacitance, fanout, setup and hold violation counts, the KLayout DRC markers, the antenna check of the final database and the warnings of `check_setup`. The deck's global density rules (Activ, GatPoly, Metal1 to Metal5 and TopMetal density and coverage) are printed apart and not counted, because they are met on the whole chip, whose fill the kit's filler script places inside the seal ring only. The block leaves 12 of them unmet.

| Row | Limit | Figure |
|---|---|---|
| Failed checks of the logic bench | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Flow violations | 0 | 0 |
| Worst setup slack, slow corner, 5% derate | at least 0 ns | 9.72 ns, on the bound of `osc`; the clocked paths have 45.7 ns |
| Worst hold slack, fast corner, 5% derate | at least 0 ns | 0.096 ns |

The figures are from single runs of `signoff sim signoff/gmc_filter.toml logic` and `signoff sim signoff/gmc_filter.toml flow`. The logic run took 21 s (29 CPU seconds). The flow run took 87 s on 2 cores (108 CPU seconds) and placed 529 cells (49 registers and 90 buffers of timing repair) in 6,481 um2, on a core of about 120 um in a 160 um die. The planted fault `period_counter_short` stops the period counter one period short, and the logic bench then reports 42 failures.

`make logic` and `make flow` run the two scripts directly.

## Real-number model

`model/gmc_filter_model.sv` is the filter for chip simulations, with real-valued `inp`, `inn`, `vtune`, `outp` and `outn` and logic `en`, `test` and `osc_out`. It integrates the biquad's node equations with each cell's g, output lag and output conductance taken as functions of its VSD, and VSD as a function of `vtune` per ladder, so fc, Q and the DC gain follow `vtune` as the transistors' do. In test mode it mutes the input, turns the damping cell negative and holds node B near 0.1 V peak per side by an amplitude loop. Its output noise is a stated figure, which it injects as white noise when `NOISE` is set. The design notes give its equations and fits.

The model bench (`benches/model_bench.py`, `make model`) simulates the blocks through the sign-off netlists at the corner: `tune` with `vs_reg` and `bias` for each ladder's VSD against `vtune`, one extracted `gm_cell` on the input ladder for g, its lag, output conductance, output and well capacitance and compression, and the MIM capacitors at their designed sizes. It fills the model's parameters from these, prints them as `p_NAME`, runs the model in Icarus and compares its fc with the whole filter's at `vtune` = 0.10 V and 0.22 V, between the table points (row model_fc). The model's defaults are its fit at tt. A single run at tt gave 1.7% at worst (309.1 kHz against 314.5 kHz at 0.10 V, 987.9 kHz against 995.2 kHz at 0.22 V) in 92 CPU seconds. The planted fault `node_b_capacitor_short` draws node B's capacitors 76 um by 66 um in the top level, which the block runs do not see, and the model then misses by 12.5%.

`make model-records` runs the records that are too long for CI on the model at its defaults, THD against input amplitude at the three settings and the output noise from 4 ms of output, and writes them to `doc/model_records.rst`.

## Datasheet

`doc/datasheet.rst` is the datasheet. `make datasheet RUN=build/signoff/gmc_filter LABEL="..."` writes its table of rows (`doc/datasheet_rows.rst`) and its plots (`doc/plots/`) from a whole sign-off run's `values.csv` and the curves that the THD, noise and range benches leave in their run folders. The plots need matplotlib, which the target installs into `build/venv`.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the chip machines; only a last line of `SIGNOFF PASS` from it is signed off. It also needs ngspice with its shared library, Icarus Verilog, KLayout with the kit's PCells under `$PDK_ROOT`, and Python 3 with NumPy. Where `python3` lacks pytest, `make test` makes a virtual environment in `build/venv` on top of the system packages and installs NumPy and pytest there, so it also works where pip is refused for a Python that the distribution manages. On Debian that needs the distribution's `python3-venv`. `.ci/run` installs the distribution's `python3-numpy` where `python3` has no NumPy, since the testbenches run under `python3`, and `python3-venv` where `python3` has no pytest and cannot make a virtual environment.

```
make typical     # build the controller and the drawn cell, then the response and THD at 500 kHz at the typical corner
make test        # the tests of the measurement code
```

`make signoff` runs every check at every corner. `.ci/run` builds, runs `signoff run` on every configuration in `signoff/`, runs `make latched`, prints `signoff/pending` and runs `make test`.

### CI budget

A whole `.ci/run` must finish within 60 minutes on 8 cores, about 400 CPU minutes, and the specification aims at 30 minutes. The whole `.ci/run` on a clean clone of commit 46ea6a6, with an empty HOME and `../shared` beside it, took 29 minutes 15 seconds on 8 cores and passed (`gm_cell`: SIGNOFF PASS; `gmc_filter`: SIGNOFF OPEN, every failure on the pending list, its three planted faults caught; `make latched` printed the offsets and no `fc_high_khz`; 341 tests passed). It is within the specification's 30-minute aim by 45 seconds, so the next bench that is added will take the run past it unless others are made shorter. The filter's benches took 178 CPU minutes and its planted faults 4.2 minutes of wall time. The table gives each bench's runs in that whole run and its slowest run, read from the first and last times of the files in each run folder, with eight runs sharing the cores. Each time-out (`minutes` in the configuration) is about four times a single run on the extracted cell, three times for osc_250k so as to stay under 30 minutes, at least three times the slowest run below, and never above 30 minutes. The whole `.ci/run` of commit 4099f4f, which changed only documents, run the same way on 8 cores of a 2.0 GHz Xeon, passed with the same verdicts and figures but took 70 minutes 20 seconds (456 CPU minutes), over the 60-minute limit. Its slowest osc_250k run (ff_cold, sample 3) took 20.6 minutes, so the 29-minute time-out is less than 1.5 times it there. On such a machine no bench fits the budget until others are made shorter.

| Bench | Runs | Slowest run, minutes (corner) | Minutes in all | Time-out, minutes |
|---|---|---|---|---|
| thd_250k | 5 | 0.7 (ss_cold) | 3.1 | 4 |
| thd_500k | 5 and 6 samples | 0.9 (tt, sample 3) | 7.7 | 4 |
| thd_1m | 5 | 0.7 (ff_cold) | 3.2 | 4 |
| thd_cm | 5 | 1.2 (ff_cold) | 5.8 | 5 |
| range | 5 | 0.9 (ff_cold) | 4.0 | 4 |
| response, noise, power | 1 each | 0.8 (power, tt) | 2.1 | 3 |
| cmfb | 5 | 1.9 (ss_cold) | 8.3 | 6 |
| cm_kick | 5 | 1.1 (ss_cold) | 5.1 | 4 |
| cell | 5 | 0.7 (ss_cold) | 2.9 | 3 |
| vti_step | 5 | 0.2 (ss_cold) | 0.9 | 1 |
| vs_step | 5 | 1.4 (tt) | 6.7 | 7 |
| startup | 5 | 0.9 (ff_cold) | 3.9 | 3 |
| vsd_step | 5 | 1.3 (ff_cold) | 6.1 | 5 |
| dc | 5 | 0.8 (ff_cold) | 3.7 | 3 |
| osc_250k | 5 and 6 samples | 9.2 (ff_cold, sample 3) | 85.9 | 29 |
| osc_1m | 5 | 6.2 (ff_cold) | 25.7 | 24 |
| model | 1 | 1.2 (tt) | 1.2 | 4 |
| logic | 1 | 0.3 | 0.3 | 10 |
| flow | 1 (2 cores) | 1.5 | 1.5 | 10 |

The drawn cell's configuration, the build, `make latched` and the tests took about 2 minutes of the wall time.

## Layout of the project

| Folder | Contents |
|---|---|
| spice | one block per file |
| benches | the decks of the benches without a trim, their working-point check and post script, `filter_bench.py` (the command benches that `signoff` runs), the model bench `model_bench.py` with its testbenches under `model/`, block testbenches under `block/`, and the controller's logic bench and reset test under `logic/` with their driver `logic_bench.py` |
| measure | measurement code: ngspice driver, response, THD, trim, stability, step and oscillation figures, the model's fits, the datasheet's tables, and the readers of the logic benches' and the flow's reports |
| flow | the OpenROAD flow of the controller: configuration, SDC, tracks, routing layers, timing script and driver |
| layout | the layout script of `gm_cell`, its picture and the finger merge of its extraction |
| rtl | the test-mode controller |
| model | the real-number model of the filter |
| signoff | the configuration, the locked limits and the list of open items |
| doc | datasheet with its generator, table and plots, the model's records, design review and design notes |
| tests | tests of the measurement code, the model and the datasheet's tables, with planted faults under `faults/` and test inputs under `cases/` |
