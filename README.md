# gmc-filter

A fully differential second-order Butterworth Gm-C low-pass filter for IHP SG13G2, built from sg13_lv devices on the 1.2 V core rail. It is the anti-aliasing filter in front of a telemetry ADC. The cutoff is tuned from 250 kHz to 1 MHz by the pin `vtune`, which is the only trim. Four body-driven PMOS triode transconductors carry the signal on their n-wells, with the gate at a fixed bias and the drain-source voltage set by `vtune`. A test mode turns the biquad into an oscillator whose period a SystemVerilog controller counts against bounds on pins.

The transconductor has been redesigned so that each cell cancels the common mode of its own inputs: a replica pair with its wells on the inputs drives a fast diode whose mirrors sit beside a slow large sink, and the cell's CMFB current enters the same diode. The common-mode loops are stable at every corner in the schematic runs made so far, while several figures are still open. Every open item, with its latest measured figure and the run that made it, is in `signoff/pending`. The results table below is still that of the first cut's whole sign-off run and has not been remade for the redesigned cell.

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
| tune | spice/tune.spice | `vtune` to current, a gate and a drain ladder per cell, VSD = 0.33 vtune, the fold references, the damping ladder at one eighth in test mode less what `amp_ctl` takes |
| amp_ctl | spice/amp_ctl.spice | test-mode amplitude loop: detectors on nodes A and B that reduce the damping cell's test-mode VSD |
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

## Results of the first cut

Figures come from the schematic (no block is drawn yet), simulated by the benches of `benches/filter_bench.py` in the whole `signoff run signoff/gmc_filter.toml` that CI makes; the CI log and `build/signoff/gmc_filter/report.json` hold every corner. The worst corner is given where a row covers all five.

| Row | Limit | Figure, worst corner | Status |
|---|---|---|---|
| THD, 250 kHz setting | at most -50 dB | -40.3 dB (ff_hot); -51.7 dB at tt | open |
| THD, 500 kHz setting | at most -50 dB | -40.2 dB (ff_hot); -54.2 dB at tt | open |
| THD, 1 MHz setting | at most -50 dB | -37.2 dB (ff_hot); -53.0 dB at tt | open |
| THD, 500 kHz, six mismatch samples | at most -50 dB | -46.1 dB (tt) | open |
| Passband gain at fc/5, 500 kHz setting | -0.5 dB to 0.5 dB | -0.505 dB (ff_hot); -0.34 dB at tt | open |
| Q at the 500 kHz setting, tt | 0.65 to 0.76 | 0.71 | met |
| fc at vtune = 0.02 V | at most 250 kHz | 214 kHz (ff_cold) | met |
| fc at vtune = 0.40 V | at least 1000 kHz | 1074 kHz (ss_hot) | met |
| Integrated noise, 1 MHz setting, tt | at most 250 uVrms | 358 uVrms | open |
| Supply power, 1 MHz setting, tt | at most 600 uW | 742 uW | open |
| CMFB phase margin, node A and node B | at least 55 deg | -13.5 deg (node A, tt); no figure at the ss corners | open |
| Drain loop overshoot | at most 10% | 148% (ss_cold) | open |
| Tuning loop overshoot | at most 10% | 2.0% (ff_cold) | met |
| vs loop overshoot | at most 10% | 19.7% (ff_cold, vtune = 0.02 V) | open |
| Start-up settling | at most 20 us | 1.7 us (ss_cold) | met |
| Test-mode oscillation, 250 kHz and 1 MHz | within 10% of fc | no figure at the corners: test mode does not oscillate; one ff_cold mismatch sample oscillates 4.98% from fc | open |
| Model fc, logic bench, reset test, flow | see `signoff/pending` | not built | open |

The project adds three rows of its own: THD at the 1 MHz setting with the input common mode 50 mV off `vcm` (-36.6 dB at ff_hot, open), the recovery of VSD after `vtune` is driven to `vdd` (met at every corner) and the peak forward bias of the wells in test mode (90 mV in the one sample that oscillates, no figure at the corners).

## Set-up and use

The project needs `signoff`, the sign-off command installed on the chip machines; only a last line of `SIGNOFF PASS` from it is signed off. It also needs ngspice with its shared library, Icarus Verilog and Python 3 with NumPy and pytest; the make targets install the Python packages where they are missing.

```
make typical     # build the controller, then the response and THD at 500 kHz at the typical corner
make test        # the tests of the measurement code
```

`make signoff` runs every check at every corner. `.ci/run` builds, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`. A whole run of `.ci/run` in a fresh clone took 22 minutes on 8 cores (108 CPU minutes, most of it in `signoff run`), so on a 2-core machine it takes about an hour and misses the 30-minute aim.

## Layout of the project

| Folder | Contents |
|---|---|
| spice | one block per file |
| benches | `filter_bench.py` (the testbenches that `signoff` runs) and block testbenches under `block/` |
| measure | measurement code: ngspice driver, response, THD, trim, stability, step and oscillation figures |
| rtl | the test-mode controller |
| signoff | the configuration, the locked limits and the list of open items |
| doc | design review and design notes |
| tests | tests of the measurement code |
