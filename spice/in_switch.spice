.subckt in_switch vdd vss inp inn vs test outp outn

* local test inverse
xminvn testb test vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter, minimum
xminvp testb test vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic inverter, twice n for mobility

* The pmos wells sit on vs, not vdd, to cut the body effect at the low end of the
* swing. The junctions see at most the 0.2 V of forward bias that the cell wells see.

* signal path, closed in normal mode
xmpassnp inp testb outp vss sg13_lv_nmos w=8u l=0.13u ng=2 $ takes over below 0.55 V
xmpasspp inp test outp vs sg13_lv_pmos w=32u l=0.13u ng=8 $ 3 kOhm at 0.54 V, ss and -40 C, fingers kept at 4 um
xmpassnn inn testb outn vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as xmpassnp
xmpasspn inn test outn vs sg13_lv_pmos w=32u l=0.13u ng=8 $ as xmpasspp

* wells held at vs in test mode
xmholdnp vs test outp vss sg13_lv_nmos w=1u l=0.13u $ only settles 1 pF and holds leakage
xmholdpp vs testb outp vs sg13_lv_pmos w=4u l=0.13u $ only settles 1 pF and holds leakage
xmholdnn vs test outn vss sg13_lv_nmos w=1u l=0.13u $ as xmholdnp
xmholdpn vs testb outn vs sg13_lv_pmos w=4u l=0.13u $ as xmholdpp

.ends
