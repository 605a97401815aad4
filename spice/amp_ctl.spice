.subckt amp_ctl vdd vss bp bn vs test ib itest actl

* enable
xinvn testb test vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp testb test vdd vdd sg13_lv_pmos w=1u l=0.13u
xibn ib test pb vss sg13_lv_nmos w=1u l=1u
xibp ib testb pb vdd sg13_lv_pmos w=2u l=0.5u
xpoff pb test vdd vdd sg13_lv_pmos w=0.5u l=1u
xtoff itest test vdd vdd sg13_lv_pmos w=0.5u l=2u

* fixed bias from ib, 0.5 uA per finger
xpb pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=10
xpgb tgb pb vdd vdd sg13_lv_pmos w=1.6u l=2u ng=2
xpga tga pb vdd vdd sg13_lv_pmos w=1.6u l=2u ng=2
xpt vsh pb vdd vdd sg13_lv_pmos w=0.8u l=2u

* bias that follows the tuning current, it/4 into itest
xpi itest itest vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xpo to itest vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xps ns itest vdd vdd sg13_lv_pmos w=1u l=10u
xns ns ns vss vss sg13_lv_nmos w=5u l=4u ng=5
xsoff ns testb vss vss sg13_lv_nmos w=0.5u l=2u

* peak detector on node b, it/40 in the followers
* Node A's common mode sits up to 20 mV off vs in test mode (ff_hot), which is most of
* the 34 mV threshold, so only node b is watched. Node A swings 1.4 times node b.
xdd dd testb vdd vdd sg13_lv_pmos w=1u l=1u
xdbp dd bp pkb vss sg13_lv_nmos w=1u l=1u
xdbn dd bn pkb vss sg13_lv_nmos w=1u l=1u
xdr dd vsh rs vss sg13_lv_nmos w=2u l=1u ng=2
xhb pkb ns vss vss sg13_lv_nmos w=2u l=4u ng=2
xhr rs ns vss vss sg13_lv_nmos w=2u l=4u ng=2
xchb pkb vss cap_cmim w=36u l=36u
xoffb pkb testb vss vss sg13_lv_nmos w=0.5u l=2u
xrt vsh vs vss rppd w=0.5u l=130u

* gain, two pairs on the one hold
xgb1 e1 pkb tgb tgb sg13_lv_pmos w=8u l=1u
xgb2 e2 rs tgb tgb sg13_lv_pmos w=8u l=1u
xga1 e1 pkb tga tga sg13_lv_pmos w=8u l=1u
xga2 e2 rs tga tga sg13_lv_pmos w=8u l=1u
xl1 e1 vss vss rppd w=0.5u l=385u
xl2 e2 vss vss rppd w=0.5u l=385u

* output
xo1 od e1 to to sg13_lv_pmos w=8u l=1u
xo2 vss e2 to to sg13_lv_pmos w=8u l=1u
xod od od vss vss sg13_lv_nmos w=1u l=4u
xom actl od vss vss sg13_lv_nmos w=1u l=4u

.ends amp_ctl
