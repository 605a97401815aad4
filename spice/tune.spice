.subckt tune vdd vss vtune ib en test vs vd_in vg_in vr_in if_in vd_int vg_int vr_int if_int vd_fb vg_fb vr_fb if_fb vd_damp vg_damp vr_damp if_damp irep

* bias, ib = 1.25 uA
xpb ib ib vdd vdd sg13_lv_pmos w=20u l=4u ng=5                $ 0.25 uA a finger
xpoff ib en vdd vdd sg13_lv_pmos w=1u l=0.5u
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.5u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xtestp testb test vdd vdd sg13_lv_pmos w=1u l=0.13u
xtestn testb test vss vss sg13_lv_nmos w=0.5u l=0.13u
xpnb nb ib vdd vdd sg13_lv_pmos w=4u l=4u
xnb nb nb vss vss sg13_lv_nmos w=2u l=8u                      $ 0.25 uA unit for the amplifier tails
xpnf nf ib vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xnf nf nf vss vss sg13_lv_nmos w=24u l=1u ng=8                $ 0.5 uA floor unit, weak inversion

* voltage to current, it = vtune / r1
* Two stages: the first stage's output drives a device at its mirror diode's density, so the
* mirror sees equal drain voltages and the halo implants of these long devices add no offset.
xot ot ib vdd vdd sg13_lv_pmos w=4u l=4u                      $ 0.25 uA tail
xo1 oa r1 ot vdd sg13_lv_pmos w=8u l=2u ng=2                   $ pmos pair, input down to 0 V
xo2 o1 vtune ot vdd sg13_lv_pmos w=8u l=2u ng=2
xo3 oa oa vss vss sg13_lv_nmos w=2u l=8u
xo4 o1 oa vss vss sg13_lv_nmos w=2u l=8u
xo5 og o1 vss vss sg13_lv_nmos w=4u l=8u ng=2                  $ twice xo3 at twice its current
xo6 og ib vdd vdd sg13_lv_pmos w=4u l=4u                       $ 0.25 uA, output reaches vdd for the follower at ss and -40 C
xoc og oz cap_cmim w=26u l=26u                                 $ 1 pF miller
xorz oz o1 vss rppd w=0.5u l=58u                               $ 30 kOhm
xooff og enb vss vss sg13_lv_nmos w=0.5u l=2u                 $ long, an off nmos leaks 20 nA at ff and 105 C
xmv it og r1 vss sg13_lv_nmos w=8u l=1u ng=2                  $ follower into r1
xr1 r1 vss vss rppd w=0.5u l=778u                             $ 400 kOhm, 1 uA at vtune = 0.4 V
xpt it it vdd vdd sg13_lv_pmos w=8u l=8u                      $ tuning current diode
xpn nic it vdd vdd sg13_lv_pmos w=8u l=8u
xndc nic nic ni vss sg13_lv_nmos w=4u l=2u                    $ cascode diode, so the ladder sinks see the diode's drain voltage
xnd ni ni vss vss sg13_lv_nmos w=16u l=32u ng=8               $ strong inversion for the ladder sinks
xpw nw it vdd vdd sg13_lv_pmos w=8u l=8u
xnw nw nw vss vss sg13_lv_nmos w=24u l=1u ng=8                $ weak inversion for the gate sinks

* drain references, vs - r2 - vd - sink, vsd = 0.33 vtune
* in, int and fb share one ladder, so tune adds no offset between their vsd
xr2_int vs vd_int vss rppd w=0.5u l=257u                      $ 132 kOhm, same width as r1 for ratio
xsc_int vd_int nic sc_int vss sg13_lv_nmos w=4u l=2u
xs_int sc_int ni vss vss sg13_lv_nmos w=16u l=32u ng=8        $ 512 um2, 0.5% at the 250 kHz setting
xcd_int vd_int vs cap_cmim w=14u l=14u                        $ 0.3 pF, quiets the shared line
xst_in vd_in vd_int vss rppd w=1u l=2u
xst_fb vd_fb vd_int vss rppd w=1u l=2u

* load density for vs_reg, twice the tuning current, which tracks the fold current to within
* the spread of beta; taking it from the fold reference itself leaves ngspice no operating point
* at ss and -40 C
xirc irep nic sirep vss sg13_lv_nmos w=8u l=2u ng=2
xirep sirep ni vss vss sg13_lv_nmos w=32u l=32u ng=16

* gate references, vs - r2 - vdm - diode - vg - sink
* the diode carries the ladder current and a 0.5 uA floor, so the drain-end overdrive of m1
* moves little with vtune; the floor enters at vdm and leaves at vg, so it never sets vsd
xr2g_in vs vdm_in vss rppd w=0.5u l=257u
xf_in vdm_in ib vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xg_in vdm_in vg_in vg_in vs sg13_lv_pmos w=16u l=1.92u ng=2   $ two fingers of m1, at the density of the cell's own diode at the 1 MHz setting
xsg_in vg_in nw vss vss sg13_lv_nmos w=24u l=1u ng=8          $ weak inversion, works with vg near 0.1 V
xsf_in vg_in nf vss vss sg13_lv_nmos w=24u l=1u ng=8
xsr_in vr_in vg_in vss rppd w=1u l=2u

xr2g_int vs vdm_int vss rppd w=0.5u l=257u
xf_int vdm_int ib vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xg_int vdm_int vg_int vg_int vs sg13_lv_pmos w=16u l=1.92u ng=2
xsg_int vg_int nw vss vss sg13_lv_nmos w=24u l=1u ng=8
xsf_int vg_int nf vss vss sg13_lv_nmos w=24u l=1u ng=8
xsr_int vr_int vg_int vss rppd w=1u l=2u

xr2g_fb vs vdm_fb vss rppd w=0.5u l=257u
xf_fb vdm_fb ib vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xg_fb vdm_fb vg_fb vg_fb vs sg13_lv_pmos w=16u l=1.92u ng=2
xsg_fb vg_fb nw vss vss sg13_lv_nmos w=24u l=1u ng=8
xsf_fb vg_fb nf vss vss sg13_lv_nmos w=24u l=1u ng=8
xsr_fb vr_fb vg_fb vss rppd w=1u l=2u

* damping ladders, an eighth of them in test mode
xr2_damp vs vd_damp vss rppd w=0.5u l=257u
xcd_damp vd_damp vs cap_cmim w=14u l=14u
xscr_damp vd_damp nic scr_damp vss sg13_lv_nmos w=4u l=2u
xsr_damp scr_damp ni vss vss sg13_lv_nmos w=2u l=32u            $ one eighth, always on
xswr_damp scr_damp ni sdr vss sg13_lv_nmos w=14u l=32u ng=7      $ the other seven eighths
xcutr sdr testb vss vss sg13_lv_nmos w=4u l=0.13u              $ opens in test mode
xr2g_damp vs vdm_damp vss rppd w=0.5u l=257u
xf_damp vdm_damp ib vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xg_damp vdm_damp vg_damp vg_damp vs sg13_lv_pmos w=16u l=1.92u ng=2
xs_damp vg_damp nw vss vss sg13_lv_nmos w=3u l=1u               $ one eighth, always on
xsw_damp vg_damp nw sd vss sg13_lv_nmos w=21u l=1u ng=7         $ the other seven eighths
xcut sd testb vss vss sg13_lv_nmos w=4u l=0.13u                $ opens in test mode
xsf_damp vg_damp nf vss vss sg13_lv_nmos w=24u l=1u ng=8
xsrr_damp vr_damp vg_damp vss rppd w=1u l=2u

* fold reference, i_fold = 0.05 V times g
* Two replicas of one 3 um finger of m1 sit at vs and vg with their wells 0.125 V below and
* above vs. Their current difference is g dv / 32, so it follows beta, eta and vsd like the
* cells' own g. Each drain is held at vd by its own amplifier and sink; the smaller current is
* copied under the larger one, and the rest of it is the difference.
xpwh whi ib vdd vdd sg13_lv_pmos w=4u l=4u                    $ 0.25 uA through the well divider
xrwh whi vs vss rppd w=0.5u l=923u                             $ 475 kOhm, 0.119 V, centres i_fref over the corners
xrwl vs wlo vss rppd w=0.5u l=923u
xnwl wlo nb vss vss sg13_lv_nmos w=2u l=8u
xra da vg_int vs wlo sg13_lv_pmos w=3u l=1.92u                 $ well 0.125 V forward, the larger current
xrb db vg_int vs whi sg13_lv_pmos w=3u l=1.92u                 $ well 0.125 V reverse
xnrb db gb vss vss sg13_lv_nmos w=4u l=16u                     $ the smaller current, 64 um2, long for less loop gain at the high end
xnra da gb vss vss sg13_lv_nmos w=4u l=16u                     $ its copy, at the same drain voltage
xne da ge vss vss sg13_lv_nmos w=1u l=12u                      $ the difference, one unit

* drain amplifiers, two stages each
* The second stage sits at the density of the first stage's load, so both input devices see
* equal drain voltages; the halo implants of these long devices would otherwise turn the
* output swing into millivolts of offset.
xab1 bd vd_int bt vss sg13_lv_nmos w=16u l=16u ng=2           $ 256 um2 for offset
xab2 bo db bt vss sg13_lv_nmos w=16u l=16u ng=2
xabl1 bd bd vdd vdd sg13_lv_pmos w=2u l=16u
xabl2 bo bd vdd vdd sg13_lv_pmos w=2u l=16u
xabt bt nb vss vss sg13_lv_nmos w=1u l=8u                     $ 0.125 uA
xabs gb bo vdd vdd sg13_lv_pmos w=4u l=2u                      $ 1 uA, small so its gate leaves the miller pole split
xabsl gb nb vss vss sg13_lv_nmos w=8u l=8u ng=4
xabc gb bz cap_cmim w=52u l=52u                               $ 4 pF miller, the sinks of the high end give this loop five times the gain of the other
xabrz bz bo vss rppd w=0.5u l=290u                             $ 150 kOhm, its zero sits near the crossover
xaa1 ad vd_int at vss sg13_lv_nmos w=16u l=16u ng=2
xaa2 ao da at vss sg13_lv_nmos w=16u l=16u ng=2
xaal1 ad ad vdd vdd sg13_lv_pmos w=2u l=16u
xaal2 ao ad vdd vdd sg13_lv_pmos w=2u l=16u
xaat at nb vss vss sg13_lv_nmos w=1u l=8u
xaas ge ao vdd vdd sg13_lv_pmos w=4u l=2u
xaasl ge nb vss vss sg13_lv_nmos w=8u l=8u ng=4
xaac ge az cap_cmim w=26u l=26u                               $ 1 pF miller
xaarz az ao vss rppd w=0.5u l=193u                             $ 100 kOhm

* outputs, 6 units each
xif_in if_in ge vss vss sg13_lv_nmos w=6u l=12u ng=6
xif_int if_int ge vss vss sg13_lv_nmos w=6u l=12u ng=6
xif_fb if_fb ge vss vss sg13_lv_nmos w=6u l=12u ng=6
xif_damp if_damp ge vss vss sg13_lv_nmos w=6u l=12u ng=6

.ends tune
