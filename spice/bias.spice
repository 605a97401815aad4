.subckt bias vdd vss iref en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ; long because short devices leak tens of nA at ff_hot
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ; as xinvp

* cascode gate
xcashead rtop enb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; opens the cascode bias when disabled
xrcas rtop cascode vss rppd w=0.5u l=900u ; rppd for its small temperature drift, about 0.9 uA at 1.2 V
xdcas cascode cascode vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ; W/L 1/24 leaves the bottom devices 0.22 V to 0.33 V
xcasoff cascode enb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; cascodes off as well, the bottom devices alone leak 25 nA each at ff_hot

* reference diode
xcut iref en top vss sg13_lv_nmos w=20u l=0.3u ng=4 ; wide so 10 uA passes at ss_cold, long to block a high pin
xrefc0 top cascode mid vss sg13_lv_nmos w=8u l=2u ng=1 ; two copies of the output stack for an exact 2:1
xrefc1 top cascode mid vss sg13_lv_nmos w=8u l=2u ng=1 ; as xrefc0
xref0 mid top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout0
xref1 mid top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout0
xoff top enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; holds the gate line at vss when disabled

* sinks, 5 uA unless noted
xcas0 ib0 cascode s0 vss sg13_lv_nmos w=8u l=2u ng=1 ; W/L 4 keeps 0.4 V compliance
xout0 s0 top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; 72 um2 at W/L 1/2 for 0.5% sigma and low vdsat
xcas1 ib1 cascode s1 vss sg13_lv_nmos w=8u l=2u ng=1 ; as xcas0
xout1 s1 top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout0
xcas2 ib2 cascode s2 vss sg13_lv_nmos w=8u l=2u ng=1 ; as xcas0
xout2 s2 top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout0
xcas3 ib3 cascode s3 vss sg13_lv_nmos w=8u l=2u ng=1 ; as xcas0
xout3 s3 top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout0
xcas4 ib4 cascode s4 vss sg13_lv_nmos w=2u l=2u ng=1 ; a quarter of xcas0
xout4 s4 top s4a vss sg13_lv_nmos w=6u l=12u ng=1 ; 1.25 uA for tune: four of xout0 in series, which keeps the ratio within 0.5% where a narrow device is 20% off
xout4a s4a top s4b vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout4
xout4b s4b top s4c vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout4
xout4c s4c top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout4
xcas5 ib5 cascode s5 vss sg13_lv_nmos w=1.6u l=2u ng=1 ; a fifth of xcas0
xout5 s5 top s5a vss sg13_lv_nmos w=6u l=12u ng=1 ; 1 uA for vs_reg, five of xout0 in series
xout5a s5a top s5b vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout5
xout5b s5b top s5c vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout5
xout5c s5c top s5d vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout5
xout5d s5d top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout5
xcas6 ib6 cascode s6 vss sg13_lv_nmos w=8u l=2u ng=1 ; as xcas0
xout6 s6 top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout0
xcas7 ib7 cascode s7 vss sg13_lv_nmos w=8u l=2u ng=1 ; as xcas0
xout7 s7 top vss vss sg13_lv_nmos w=6u l=12u ng=1 ; as xout0

.ends bias
