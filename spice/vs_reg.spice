.subckt vs_reg vdd vss ib en vs

* bias from ib
xp0 ib ib vdd vdd sg13_lv_pmos w=40u l=8u ng=4 ; W/L 5 keeps ib above 0.4 V at ss_cold
xp1 nbias ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ; 0.5 uA, 32 um2 for 0.5% sigma
xn0 nbias nbias vss vss sg13_lv_nmos w=2u l=16u ng=1 ; 0.5 uA diode, long for matching
xnr0 ref nbias vss vss sg13_lv_nmos w=2u l=16u ng=1 ; 0.5 uA into the reference resistor
xnr1 ref nbias vss vss sg13_lv_nmos w=2u l=16u ng=1 ; as xnr0, 1 uA in all
xtail tail nbias vss vss sg13_lv_nmos w=2u l=16u ng=1 ; 0.5 uA amplifier tail

* reference
xrref vdd ref vss rppd w=0.5u l=633u ; 0.34 V at tt with ib at 4.8 uA (10 uA less the loss in the 1 Mohm source)

* error amplifier
xin1 d1 ref tail vss sg13_lv_nmos w=2u l=10u ng=1 ; narrow and long so vgs covers the load diode at vs = vdd - 0.34 V
xin2 d2 vs tail vss sg13_lv_nmos w=2u l=10u ng=1 ; as xin1
xld1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ; wide for a low vsg, small for a fast mirror
xld2 d2 d2 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ; as xld1
xcp1 d3 d1 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ; as xld1
xcp2 gate d2 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ; as xld1
xmd d3 d3 vss vss sg13_lv_nmos w=2u l=8u ng=1 ; 0.25 uA mirror
xmo gate d3 vss vss sg13_lv_nmos w=2u l=8u ng=1 ; as xmd

* pass device and compensation
xpass vs gate vdd vdd sg13_lv_pmos w=200u l=1u ng=20 ; L=1u cuts its ff_hot leakage to about 60 nA, 1 mA with the gate near 0.33 V at ss_cold
xcc vs gate cap_cmim w=30u l=30u ; miller capacitor, 1.35 pF

* disable
xgoff gate en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; pass device off
xboff ib en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; mirrors off

.ends vs_reg
