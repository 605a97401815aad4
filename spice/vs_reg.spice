.subckt vs_reg vdd vss ib en vs irep

* bias from ib
xp0 ib ib vdd vdd sg13_lv_pmos w=40u l=8u ng=4               $ W/L 5 keeps ib above 0.4 V at ss_cold
xp1 nbias ib vdd vdd sg13_lv_pmos w=4u l=8u                  $ 0.5 uA, 32 um2 for 0.5% sigma
xn0 nbias nbias vss vss sg13_lv_nmos w=2u l=16u              $ 0.5 uA diode, long for matching
xtail tail nbias vss vss sg13_lv_nmos w=2u l=16u             $ 0.5 uA tail, as xn0

* load replica
* xrd carries half the tuning current from tune and the 1 uA of the swing resistor, which
* stand for the load's four fold references and its fixed part. The follower xmf runs at a
* 21st of xrd's density, so its vsg is lower by the load's saturation voltage.
xrd irep irep vdd vdd sg13_lv_pmos w=24u l=6u ng=3           $ an eighth of an output load, same fingers and length
xrs irep shift vss rppd w=0.5u l=440u                        $ 235 kOhm, the 0.15 V peak swing and the margin
xsw0 shift nbias vss vss sg13_lv_nmos w=2u l=16u             $ 0.5 uA each, copies of xn0
xsw1 shift nbias vss vss sg13_lv_nmos w=2u l=16u
xmc p irep vdd vdd sg13_lv_pmos w=3u l=6u                    $ an eighth of xrd
xmf vss shift p p sg13_lv_pmos w=64u l=6u ng=8               $ 2.7 times xrd's width at an eighth of its current

* error amplifier
xin1 d1 p tail vss sg13_lv_nmos w=2u l=10u                   $ narrow and long, so vgs covers the load diode above vs
xin2 d2 vs tail vss sg13_lv_nmos w=2u l=10u
xld1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=2u                   $ wide for a low vsg, small for a fast mirror
xld2 d2 d2 vdd vdd sg13_lv_pmos w=10u l=2u
xcp1 d3 d1 vdd vdd sg13_lv_pmos w=10u l=2u
xcp2 gate d2 vdd vdd sg13_lv_pmos w=10u l=2u
xmd d3 d3 vss vss sg13_lv_nmos w=2u l=8u                     $ 0.25 uA mirror
xmo gate d3 vss vss sg13_lv_nmos w=2u l=8u

* pass device and compensation
* A faster loop holds vs better against a drain step but rings with node A's
* common-mode loop near 12 MHz at the low end of vtune, so the crossover stays low.
xpass vs gate vdd vdd sg13_lv_pmos w=200u l=1u ng=20         $ 1.4 mA with the gate near 0.3 V at ss_cold; L=1u for its leakage at ff_hot
xcc vs gate cap_cmim w=30u l=30u                             $ 1.35 pF miller, sets the loop's crossover

* disable
xgoff gate en vdd vdd sg13_lv_pmos w=1u l=0.5u               $ small switches, long enough to leak little at ff_hot
xboff ib en vdd vdd sg13_lv_pmos w=1u l=0.5u

.ends vs_reg
