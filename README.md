# gmc-filter

A fully differential second-order Butterworth Gm-C low-pass filter for IHP SG13G2, built from sg13_lv devices on the 1.2 V core rail. It is the anti-aliasing filter in front of a telemetry ADC. The cutoff is tuned from 250 kHz to 1 MHz by the pin `vtune`, which is the only trim. Four body-driven PMOS triode transconductors carry the signal on their n-wells, with the gate at a fixed bias and the drain-source voltage set by `vtune`. A test mode turns the biquad into an oscillator whose period a SystemVerilog controller counts against bounds on pins.

Each transconductor cancels the common mode of its own inputs: a replica pair with its wells on the inputs drives a fast diode whose mirrors sit beside a slow large sink, and the cell's CMFB current enters the same diode. The rail `vs` sits below `vdd` by a load replica's saturation voltage plus the signal swing, the feedback cell's drain reference is a tap of the input cell's ladder, and in test mode an amplitude loop on node B sets the damping cell's VSD. The transconductor is drawn and every row of the filter runs on four extracted cells. Every testbench takes its operating points from a start-up transient and checks that both nodes sit at `vs` before it measures. The response, tuning range, CMFB margins, start-up and the test-mode oscillation at both settings are met at every corner; THD at the slow corners, noise, power, the drain loop, the test-mode well bias at 1 MHz and some common-mode rows are not, and every open item is in `signoff/pending` with its latest figure.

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
| vtune | input | 0 V to 0.40 V, fc rises with it |
| en, test | input | 1.2 V logic |
| osc_out | output | comparator output in test mode |

## Results

The extracted column is from the whole `.ci/run` on a clean clone of commit b045544 with an empty HOME, on four extracted cells. It is the worst of the five corners unless a corner is named; figures named at other corners come from the same run. The schematic column is from single `signoff sim signoff/gmc_filter.toml BENCH --corner C --schematic` runs made before the cell was drawn, with benches that did not yet check the working point. `signoff/pending` lists every row that is still open, with its figure.

| Row | Limit | Extracted layout | Schematic | Status |
|---|---|---|---|---|
| THD, 250 kHz setting | at most -50 dB | -41.4 dB (ss_cold); -46.6 dB at ss_hot, -49.1 dB at tt | -41.9 dB (ss_cold); -49.7 dB at tt | open |
| THD, 500 kHz setting | at most -50 dB | -44.8 dB (ss_cold); -48.5 dB at ss_hot, -50.9 dB at tt | -45.1 dB (ss_cold); -51.1 dB at tt | open |
| THD, 1 MHz setting | at most -50 dB | -49.0 dB (ss_hot); -61.6 dB at tt | -48.9 dB (ss_hot); -56.1 dB at tt | open |
| THD, 500 kHz, six mismatch samples | at most -50 dB | -49.0 dB (tt, sample 6) | -44.3 dB (tt) | open |
| Passband gain at fc/5, 500 kHz setting | -0.5 dB to 0.5 dB | -0.07 dB (ss_cold) | -0.08 dB (ff_hot) | met |
| Q at the 500 kHz setting, tt | 0.65 to 0.76 | 0.725 | 0.711 | met |
| fc at vtune = 0.02 V | at most 250 kHz | 48 kHz (ff_cold) | 48 kHz (ff_cold) | met |
| fc at vtune = 0.40 V | at least 1000 kHz | 1247 kHz (ss_hot); 2231 kHz at ss_cold | 1250 kHz (ss_hot) | met |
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
| Model fc, logic bench, reset test, flow | see `signoff/pending` | not built | not built | open |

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
| The same up to 12 MHz | at most 0.2 | 13 to 30 at every corner | above 10 at vtune = 0.02 V, where g is near 1 uS | open |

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

Every testbench of the filter reaches its operating points the way the chip does. Each operating point, whether for `op`, `ac`, `noise` or the start of a transient, comes from ngspice's start-up transient from zero with the supply stepped on (`optran 0 0 0 50n 20u 0`), and a change of `vtune` is a new start-up at the new setting. An operating point continued from another one by Newton iteration lands at ss_cold with `vtune` = 0.40 V in a second, latched equilibrium (node A 259 mV above `vs`, node B 583 mV below, in single deck runs on the extracted cell recorded in the design notes) that no start-up reaches. Before it measures, each bench reads both nodes' common mode and every well against `vs`, prints each node's offset and the largest well forward bias, and prints no figure where a node sits more than 100 mV from `vs` or a well is forward biased by 0.2 V or more. `make latched` runs the range bench on a copy that goes back to Newton iteration, and fails unless the bench prints the offsets and no `fc_high_khz` at ss_cold. The cell bench judges one transconductor with its wells and outputs held at `vs`, so it has no node A or B to check, and the drawn cell's own deck is judged in its analog configuration. The trims start from a table of `vtune` per corner and setting, typed in from the range bench's `vtune_*_v` figures, and narrow from a bracket of 10% around it.

`cmfb`, `cm_kick`, `cell` and `vsd_step` are plain ngspice decks (`benches/NAME.sp`), and `make NAME CORNER=tt` runs one of them alone at one corner. Each includes the working-point check of `benches/working_point.ctl` in its control section after every analysis, and writes the records that a fit needs for its post script (`benches/NAME_post.py`, or `benches/start_ups.py` for `vsd_step`), which takes the figures with the code in `measure/` and fails the run unless every analysis took its operating point from a start-up. A deck is not told its corner, so `vsd_step` finds the 250 kHz setting from fc itself.

The test mode is judged on the oscillating filter. `osc_250k`, its mismatch samples and `osc_1m` run the controller `osc_check` in d_cosim at every corner and take their figure from the controller's count. Each also prints the frequency of node B's zero crossings over the last eight settled periods beside the count, each node's common-mode excursion from `vs` over those periods, and the peak forward bias of every well.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the chip machines; only a last line of `SIGNOFF PASS` from it is signed off. It also needs ngspice with its shared library, Icarus Verilog, KLayout with the kit's PCells under `$PDK_ROOT`, and Python 3 with NumPy. Where `python3` lacks pytest, `make test` makes a virtual environment in `build/venv` on top of the system packages and installs NumPy and pytest there, so it also works where pip is refused for a Python that the distribution manages. On Debian that needs the distribution's `python3-venv`. `.ci/run` installs the distribution's `python3-numpy` where `python3` has no NumPy, since the testbenches run under `python3`, and `python3-venv` where `python3` has no pytest and cannot make a virtual environment.

```
make typical     # build the controller and the drawn cell, then the response and THD at 500 kHz at the typical corner
make test        # the tests of the measurement code
```

`make signoff` runs every check at every corner. `.ci/run` builds, runs `signoff run` on every configuration in `signoff/`, runs `make latched`, prints `signoff/pending` and runs `make test`.

### CI budget

A whole `.ci/run` must finish within 60 minutes on 8 cores, about 400 CPU minutes, and the specification aims at 30 minutes. The whole `.ci/run` on a clean clone of commit b045544, with an empty HOME and `../shared` beside it, took 23 minutes 50 seconds on 8 cores and passed (`gm_cell`: SIGNOFF PASS; `gmc_filter`: SIGNOFF OPEN, every failure on the pending list; `make latched` printed the offsets and no `fc_high_khz`; 224 tests passed). The filter's benches took 175 CPU minutes. The table gives each bench's runs in that whole run and its slowest run, read from the start and end times of each run folder, with eight runs sharing the cores. The run is within the specification's 30-minute aim, with room left for the benches still to come. Each time-out (`minutes` in the configuration) is about four times a single run on the extracted cell (at ss_hot, or at the corner in the table for dc and the test-mode benches, and three times for osc_250k so as to stay under 30 minutes), at least three times the slowest run below, and never above 30 minutes. The decks' time-outs are about four times the slowest of single `signoff sim` runs of the decks on the extracted cell, at tt, ss_cold, ss_hot and ff_cold (and ff_hot for `vsd_step`) with other simulations on the machine: 1.4 minutes for `cmfb` (ss_hot), 0.8 for `cm_kick` (ff_cold) and 1.25 for `vsd_step` (ff_cold). `cell` keeps 3 minutes, three times its slowest run below, since four times its slowest deck run (0.5 minutes) is less. The rows below are from the command benches, which the decks replaced with the same simulations and the same CPU time within 2% in side-by-side runs at tt.

| Bench | Runs | Slowest run, CPU minutes (corner) | CPU minutes in all | Time-out, minutes |
|---|---|---|---|---|
| thd_250k | 5 | 0.8 (ff_cold) | 3.5 | 4 |
| thd_500k | 5 and 6 samples | 0.8 (ff_cold) | 7.7 | 4 |
| thd_1m | 5 | 0.9 (ss_cold) | 3.8 | 4 |
| thd_cm | 5 | 1.2 (ff_cold) | 5.5 | 5 |
| range | 5 | 0.8 (ss_cold) | 3.1 | 3 |
| response, noise, power | 1 each | 0.7 (power, tt) | 1.7 | 3 |
| cmfb | 5 | 1.8 (ss_cold) | 7.8 | 6 |
| cm_kick | 5 | 1.1 (ff_cold) | 4.9 | 4 |
| cell | 5 | 0.7 (ss_cold) | 3.1 | 3 |
| vti_step | 5 | 0.2 (tt) | 1.0 | 2 |
| vs_step | 5 | 1.5 (ff_cold) | 7.2 | 6 |
| startup | 5 | 0.9 (ss_cold) | 4.4 | 4 |
| vsd_step | 5 | 1.4 (ss_cold) | 6.1 | 5 |
| dc | 5 | 0.8 (ff_cold) | 3.3 | 3 |
| osc_250k | 5 and 6 samples | 8.6 (ff_cold, sample 3) | 85.1 | 29 |
| osc_1m | 5 | 6.0 (ff_cold) | 26.8 | 24 |
| room for the model, logic and flow benches | | | 60 | |

The drawn cell's configuration, the build, `make latched` and the tests took about 2 minutes of the wall time.

## Layout of the project

| Folder | Contents |
|---|---|
| spice | one block per file |
| benches | the plain decks and their post scripts, `filter_bench.py` (the command benches) and block testbenches under `block/` |
| measure | measurement code: ngspice driver, response, THD, trim, stability, step and oscillation figures |
| layout | the layout script of `gm_cell`, its picture and the finger merge of its extraction |
| rtl | the test-mode controller |
| signoff | the configuration, the locked limits and the list of open items |
| doc | design review and design notes |
| tests | tests of the measurement code |
