.subckt vs_reg vdd vss ib en vs irep

* bias, ib = 1 uA
xpb ib ib vdd vdd sg13_lv_pmos w=30u l=1.5u ng=3             $ weak inversion, so xpr holds its current at vdd - vsr near 0.1 V
xpn nb ib vdd vdd sg13_lv_pmos w=10u l=1.5u
xnb nb nb vss vss sg13_lv_nmos w=2u l=8u
xtail tail nb vss vss sg13_lv_nmos w=4u l=8u ng=2             $ 0.67 uA

* load replica
* Two fingers of the cell's output load carry a third of its current: a third of i_fref
* from tune and a third of the cell's fixed 1 uA. A follower at a 25th of that density
* then stands vdd - p at the load's saturation voltage.
xmd irep irep vdd vdd sg13_lv_pmos w=16u l=6u ng=2
xfix irep nb vss vss sg13_lv_nmos w=2u l=8u                   $ the fixed third
xmc p irep vdd vdd sg13_lv_pmos w=4u l=9.4u
xmf vss irep p p sg13_lv_pmos w=64u l=6u ng=8

* swing and margin, vsr = vs + 0.23 V
xpr vsr ib vdd vdd sg13_lv_pmos w=20u l=1.5u ng=2             $ 0.67 uA
xrr vsr vs vss rppd w=0.5u l=671u                              $ 345 kOhm

* error amplifier
xin1 d1 p tail vss sg13_lv_nmos w=4u l=4u
xin2 d2 vsr tail vss sg13_lv_nmos w=4u l=4u
xld1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u
xld2 d2 d2 vdd vdd sg13_lv_pmos w=2u l=1u
xcp1 d3c d1 vdd vdd sg13_lv_pmos w=6u l=1u ng=3                $ three times, for slew on the pass gate
xcp2 gate d2 vdd vdd sg13_lv_pmos w=6u l=1u ng=3
xmd3c d3c d3c d3 vss sg13_lv_nmos w=3u l=1u ng=3              $ cascode diode
xmd3 d3 d3 vss vss sg13_lv_nmos w=3u l=2u ng=3
xmoc gate d3c mo vss sg13_lv_nmos w=3u l=1u ng=3               $ holds xmo at xmd3's drain voltage, the halo implants would shift the output current with the gate level
xmo mo d3 vss vss sg13_lv_nmos w=3u l=2u ng=3

* pass device and compensation
xpass vs gate vdd vdd sg13_lv_pmos w=100u l=1u ng=10
xcc vs cz cap_cmim w=30u l=30u                                 $ 1.35 pF
xrz cz gate vss rppd w=0.5u l=20u                              $ 10 kOhm

* disable
xgoff gate en vdd vdd sg13_lv_pmos w=1u l=0.5u
xboff ib en vdd vdd sg13_lv_pmos w=1u l=0.5u
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=2u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=2u

.ends vs_reg
