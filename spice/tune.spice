.subckt tune vdd vss vtune ib en test vs vd_in vg_in if_in vd_int vg_int if_int vd_fb vg_fb if_fb vd_damp vg_damp if_damp actl itest irep

* bias
xpb ib ib vdd vdd sg13_lv_pmos w=16u l=2u ng=2               $ 5 uA unit
xpoff ib en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xtestp testb test vdd vdd sg13_lv_pmos w=1u l=0.13u
xtestn testb test vss vss sg13_lv_nmos w=0.5u l=0.13u

* voltage to current, it = vtune / r1
xot ot ib vdd vdd sg13_lv_pmos w=6.4u l=2u                   $ 2 uA tail
xo1 oa vtune ot vdd sg13_lv_pmos w=20u l=2u ng=4             $ pmos pair, input down to 0 V
xo2 ob r1 ot vdd sg13_lv_pmos w=20u l=2u ng=4
xo3 oa oa vss vss sg13_lv_nmos w=2u l=2u
xo4 ob oa vss vss sg13_lv_nmos w=2u l=2u
xoc ob vss cap_cmim w=10u l=10u                              $ 0.15 pF dominant pole
xooff ob enb vss vss sg13_lv_nmos w=1u l=0.13u
xmv it ob r1 vss sg13_lv_nmos w=8u l=1u ng=2                 $ follower into r1
xr1 r1 vss vss rppd w=1u l=384u                              $ 100 kOhm, 4 uA at vtune = 0.4 V
xpt it it vdd vdd sg13_lv_pmos w=8u l=2u                     $ tuning current diode
xpn ni it vdd vdd sg13_lv_pmos w=8u l=2u                     $ into the nmos diode
xnd ni ni vss vss sg13_lv_nmos w=8u l=4u ng=8

* ladders: vs - r2 - vdm - diode - vg - sink for the gate, vs - r2 - vd - sink for the drain
xr2_in vs vdm_in vss rppd w=1u l=127u                         $ 33 kOhm, vsd = 0.33 vtune, same width as r1 for ratio
xr2r_in vs vd_fb vss rppd w=1u l=127u
xr2t_in vd_fb vd_in vss rppd w=1u l=3.8u                       $ input tap 3% lower, makes up the 0.25 dB that node b's output conductance costs mid-range
xg_in vdm_in vg_in vg_in vs sg13_lv_pmos w=64u l=1.92u ng=8    $ sets the drain-end overdrive of m1
xf_in vdm_in ib vdd vdd sg13_lv_pmos w=24u l=10u ng=3             $ 1.5 uA floor, holds the diode's density at the bottom of the range
xs_in vg_in ni vss vss sg13_lv_nmos w=8u l=4u ng=8           $ carries it
xsr_in vd_in ni vss vss sg13_lv_nmos w=8u l=4u ng=8
xsf_in vg_in nf vss vss sg13_lv_nmos w=12u l=4u ng=3                   $ carries the 1.5 uA floor

xr2_int vs vdm_int vss rppd w=1u l=127u
xr2r_int vs vd_int vss rppd w=1u l=127u
xg_int vdm_int vg_int vg_int vs sg13_lv_pmos w=64u l=1.92u ng=8
xf_int vdm_int ib vdd vdd sg13_lv_pmos w=24u l=10u ng=3
xs_int vg_int ni vss vss sg13_lv_nmos w=8u l=4u ng=8
xsr_int vd_int ni vss vss sg13_lv_nmos w=8u l=4u ng=8
xsf_int vg_int nf vss vss sg13_lv_nmos w=12u l=4u ng=3

* the feedback cell's drain reference is a tap of the input ladder, so the passband
* gain does not carry the mismatch of two ladders
xr2_fb vs vdm_fb vss rppd w=1u l=127u
xg_fb vdm_fb vg_fb vg_fb vs sg13_lv_pmos w=64u l=1.92u ng=8
xf_fb vdm_fb ib vdd vdd sg13_lv_pmos w=24u l=10u ng=3
xs_fb vg_fb ni vss vss sg13_lv_nmos w=8u l=4u ng=8
xsf_fb vg_fb nf vss vss sg13_lv_nmos w=12u l=4u ng=3

* damping ladder, a quarter of it and a fixed current in test mode, less what amp_ctl takes
xr2_damp vs vdm_damp vss rppd w=1u l=127u
xr2r_damp vs vd_damp vss rppd w=1u l=127u
xg_damp vdm_damp vg_damp vg_damp vs sg13_lv_pmos w=64u l=1.92u ng=8
xf_damp vdm_damp ib vdd vdd sg13_lv_pmos w=24u l=10u ng=3
xs_damp vg_damp ni vss vss sg13_lv_nmos w=2u l=4u ng=2       $ a quarter, always on
xsr_damp vd_damp ni vss vss sg13_lv_nmos w=2u l=4u ng=2
xsw_damp vg_damp ni sd vss sg13_lv_nmos w=6u l=4u ng=6         $ the other three quarters
xswr_damp vd_damp ni sdr vss sg13_lv_nmos w=6u l=4u ng=6
xcut sd testb vss vss sg13_lv_nmos w=4u l=0.13u              $ opens in test mode
xcutr sdr testb vss vss sg13_lv_nmos w=4u l=0.13u
* At low VSD the damping cell's g falls faster than VSD, because the drain holder's gm
* falls with the triode current while the triode device's channel conductance does not.
* The cells' losses are also a larger share of g at the low end of the range and when
* hot. The test-mode ladder therefore takes a quarter of it and a fixed current.
xsx_damp vg_damp nf sx vss sg13_lv_nmos w=3u l=4u ng=3         $ three quarters of the unit, about 12 mV of vsd
xsxr_damp vd_damp nf sxr vss sg13_lv_nmos w=3u l=4u ng=3
xon sx test vss vss sg13_lv_nmos w=1u l=0.13u                $ closes in test mode
xonr sxr test vss vss sg13_lv_nmos w=1u l=0.13u
xsf_damp vg_damp nf vss vss sg13_lv_nmos w=12u l=4u ng=3

* fold references, one tuning current each
xif_in if_in ni vss vss sg13_lv_nmos w=8u l=4u ng=8           $ as the ladder sinks, near 0.05 V times g
xif_int if_int ni vss vss sg13_lv_nmos w=8u l=4u ng=8
xif_fb if_fb ni vss vss sg13_lv_nmos w=8u l=4u ng=8
xif_damp if_damp ni vss vss sg13_lv_nmos w=8u l=4u ng=8
xif_vs irep ni vss vss sg13_lv_nmos w=4u l=4u ng=4            $ half of it for the load replica in vs_reg

* test-mode amplitude hook
* In test mode itest sinks five eighths of the tuning current, which amp_ctl steers,
* and the current that amp_ctl sinks from actl is taken off both damping ladders, so
* the test-mode vsd runs from vsd/4 plus the fixed part down by up to 5 vsd/8.
xit itest ni its vss sg13_lv_nmos w=5u l=4u ng=5              $ five eighths of it, fingers as xnd
xits its test vss vss sg13_lv_nmos w=2u l=0.13u
xpd actl actl vdd vdd sg13_lv_pmos w=2u l=2u                 $ small, so its pole stays above the oscillation
xpdm vdm_damp actl vdd vdd sg13_lv_pmos w=2u l=2u
xpdr vd_damp actl vdd vdd sg13_lv_pmos w=2u l=2u
xpdoff actl test vdd vdd sg13_lv_pmos w=0.5u l=2u

* 0.5 uA sink unit
xpf nf ib vdd vdd sg13_lv_pmos w=8u l=10u                   $ half the unit width, a fifth by length
xnf nf nf vss vss sg13_lv_nmos w=4u l=4u

.ends tune
