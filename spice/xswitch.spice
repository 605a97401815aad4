.subckt xswitch vdd vss ap an bp bn test vs

* local test inverse
xminvn testb test vss vss sg13_lv_nmos w=1u l=0.13u $ drives about 140 um of gate in a few ns
xminvp testb test vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice n for mobility

* The pmos wells sit on vs, not vdd, to cut the body effect at the low end of the
* swing. The junctions see at most the 0.2 V of forward bias that the cell wells see.

* straight in normal mode
xmstraightnp ap testb bp vss sg13_lv_nmos w=8u l=0.13u ng=2 $ takes over below 0.55 V
xmstraightpp ap test bp vs sg13_lv_pmos w=60u l=0.13u ng=15 $ 1.8 kOhm at 0.54 V, ss and -40 C, fingers kept at 4 um
xmstraightnn an testb bn vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xmstraightnp
xmstraightpn an test bn vs sg13_lv_pmos w=60u l=0.13u ng=15 $ as xmstraightpp

* crossed in test mode
xmcrossnp ap test bn vss sg13_lv_nmos w=8u l=0.13u ng=2 $ same as the straight gates
xmcrosspp ap testb bn vs sg13_lv_pmos w=60u l=0.13u ng=15 $ same as the straight gates
xmcrossnn an test bp vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xmcrossnp
xmcrosspn an testb bp vs sg13_lv_pmos w=60u l=0.13u ng=15 $ as xmcrosspp

.ends
