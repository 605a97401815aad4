.subckt gmc_core vdd vss inp inn outp outn vcm iref vtune en test osc_out sap san sbp sbn ap an

* references
xbias vdd vss iref en ib_in ib_int ib_fb ib_damp ib_tune ib_vs ib_cmp ib_spare bias
xvs vdd vss ib_vs en vs irep vs_reg
xtune vdd vss vtune ib_tune en test vs vd_in vg_in if_in vd_int vg_int if_int vd_fb vg_fb if_fb vd_damp vg_damp if_damp actl itest irep tune

* input mute
xmute vdd vss inp inn vs test wp wn in_switch

* biquad, node a carries in, fb and damp, node b carries int
* node a's three cells share the capacitance of half of node b, so each takes an eighth of the cmfb gain
xgin vdd vss wp wn ap an sap san vs vd_in vg_in ib_in if_in en vss gm_cell
xgint vdd vss ap an outp outn sbp sbn vs vd_int vg_int ib_int if_int en vdd gm_cell
xgfb vdd vss outp outn an ap sap san vs vd_fb vg_fb ib_fb if_fb en vss gm_cell
xgdamp vdd vss ap an dp dn sap san vs vd_damp vg_damp ib_damp if_damp en vss gm_cell
xcross vdd vss dp dn an ap test vs xswitch

* integrating capacitors, node totals 5.25 pF and 10.5 pF with the adc load
xca_p ap vss cap_cmim w=50u l=50u
xca_n an vss cap_cmim w=50u l=50u
xcb_p outp vss cap_cmim w=76u l=76u
xcb_n outn vss cap_cmim w=76u l=76u

* estimated wiring
xwa_p ap vss cparasitic c=120f
xwa_n an vss cparasitic c=120f
xwb_p outp vss cparasitic c=80f
xwb_n outn vss cparasitic c=80f
xwd_p dp vss cparasitic c=30f
xwd_n dn vss cparasitic c=30f
xwvs vs vss cparasitic c=300f

* test-mode comparator on node b
xcmp vdd vss outp outn test ib_cmp osc_out osc_cmp

* test-mode amplitude loop on node b, biased from the spare line
xamp vdd vss outp outn vs test ib_spare itest actl amp_ctl

* common-mode level for the driver
xwcm vcm vs vss rppd w=2u l=4u                               $ 0.5 kOhm strap, no dc load
.ends gmc_core
