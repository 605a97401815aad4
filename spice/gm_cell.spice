.subckt gm_cell vdd vss inp inn outp outn senp senn vs vd vg ib ifold en cmfull

* bias from ib
xpb ib ib vdd vdd sg13_lv_pmos w=16u l=2u ng=2               $ 5 uA unit, fingers of 8 um everywhere
xpoff ib en vdd vdd sg13_lv_pmos w=1u l=0.13u                $ off when en is low
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn nb ib vdd vdd sg13_lv_pmos w=8u l=2u                     $ 2.5 uA into the nmos unit
xnb nb nb vss vss sg13_lv_nmos w=2u l=4u                     $ long for mirror accuracy
xnoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u

* triode pair, wells are the inputs
xm1p dp vg vs inp sg13_lv_pmos w=96u l=1.92u ng=12          $ W/L 50 for g = 49 uS near vsd = 67 mV, where i1/g is 0.55 V; 184 um2 for flicker
xm1n dn vg vs inn sg13_lv_pmos w=96u l=1.92u ng=12

* drain holders in common gate
xm2p dp vc xp dp sg13_lv_pmos w=192u l=1u ng=24              $ wide and its well on its source, so vc stays above 0 V at ss_cold and vsd = 0.18 V
xm2n dn vc xn dn sg13_lv_pmos w=192u l=1u ng=24

* sinks at the fold node: triode current, fold current, fast common-mode path
xmsp xp q vss vss sg13_lv_nmos w=84u l=10u ng=21             $ 10.5 replicas, 0.88 i1 beside the fast sink; 840 um2 for flicker, slow on purpose
xmsn xn q vss vss sg13_lv_nmos w=84u l=10u ng=21
xmkp xp nk vss vss sg13_lv_nmos w=8u l=10u ng=4              $ i_fold = 4 ifold, 0.25 V overdrive for low noise
xmkn xn nk vss vss sg13_lv_nmos w=8u l=10u ng=4
xmfp xp f vss vss sg13_lv_nmos w=4.5u l=1u ng=9              $ 4.5 fast diodes, which makes up the 12% lost on the diode; small for a fast pole
xmfn xn f vss vss sg13_lv_nmos w=4.5u l=1u ng=9

* fold and loads
xmcp outn vbc xp vss sg13_lv_nmos w=16u l=2u ng=2            $ fold, long for the output resistance
xmcn outp vbc xn vss sg13_lv_nmos w=16u l=2u ng=2
xmln outn lf vdd vdd sg13_lv_pmos w=192u l=6u ng=24          $ i_fold, near weak inversion for headroom, long for g ro
xmlp outp lf vdd vdd sg13_lv_pmos w=192u l=6u ng=24

* fold reference from tune
xfd ifold ifold vdd vdd sg13_lv_pmos w=48u l=6u ng=6          $ a quarter of a load
xfx ifold nb vss vss sg13_lv_nmos w=1u l=3u                $ a quarter of the fixed sink currents, so the loads return them
xkx nk nb vss vss sg13_lv_nmos w=1u l=3u                   $ takes the same back out of the fold sinks
xfc nk ifold vdd vdd sg13_lv_pmos w=48u l=6u ng=6
xkd nk nk vss vss sg13_lv_nmos w=2u l=10u                    $ a quarter of a fold sink
xfoff nk enb vss vss sg13_lv_nmos w=1u l=0.13u
xlf lf ifold vdd rppd w=0.5u l=2u                            $ load gate strap, the loads' gate cap filters tune's noise
xcf lf vdd cap_cmim w=10u l=10u                              $ 0.15 pF

* fold gate bias, x near 0.35 V
xpcb vbc ib vdd vdd sg13_lv_pmos w=4u l=2u                   $ 1.25 uA
xncb vbc vbc xb vss sg13_lv_nmos w=4u l=2u                   $ half a fold finger at about a quarter of its current
xrx xb vss vss rppd w=0.5u l=614u                            $ 320 kOhm, xb near 0.40 V, x lower by the fold's larger vgs

* twelfth replica with its well on vs, sets vc and the big sinks
xmrep dr vg vs vs sg13_lv_pmos w=8u l=1.92u                  $ one finger of m1, a twelfth; on vg, so the gate line's disturbances cancel
xm2rep dr vc q dr sg13_lv_pmos w=16u l=1u ng=2              $ a twelfth of m2, as xmrep
xnd q q vss vss sg13_lv_nmos w=8u l=10u ng=2                  $ two units against 21 in the big sink; its gate sits near the fold node level
xpq q ib vdd vdd sg13_lv_pmos w=2u l=12u                     $ 0.12 uA floor, keeps the replica branch defined at the bottom of the range

* common-mode replica with its wells on the inputs
* It shares vg with the triode pair, so the well coupling into the gate line is
* replicated too. Its current less 2.5 copies of the twelfth replica flows in the fast
* diode, so the fast sinks carry only the common-mode change, the cmfb current
* and a small bias.
xmcrp dc vg vs inp sg13_lv_pmos w=12u l=1.92u                $ an eighth of m1 on each input, a quarter in all
xmcrn dc vg vs inn sg13_lv_pmos w=12u l=1.92u
xm2c dc vc dfast dc sg13_lv_pmos w=48u l=1u ng=6             $ a quarter of m2, as the replica pair
xnq dfast q vss vss sg13_lv_nmos w=20u l=10u ng=5            $ 2.5 times xnd, so the fast diode keeps a sixth of the replica pair's current
xpf dfast ib vdd vdd sg13_lv_pmos w=12u l=6u                 $ 2.5 iq and 1 uA, keeps the fast diode quick at the low end
xdf dfast dfast vss vss sg13_lv_nmos w=1u l=1u ng=2          $ fast diode, two fingers of xmfp
xfast f dfast vss rppd w=0.5u l=1u                           $ gate strap
xdoff dfast enb vss vss sg13_lv_nmos w=1u l=0.13u
xcvg vg vs cap_cmim w=26u l=26u                              $ 1 pF, quiets the shared gate line

* drain loop amplifier, two stages
xa1 o1 vd ta vss sg13_lv_nmos w=20u l=4u ng=4                $ large for offset
xa2 om dr ta vss sg13_lv_nmos w=20u l=4u ng=4
xal1 o1 om vdd vdd sg13_lv_pmos w=4u l=2u
xal2 om om vdd vdd sg13_lv_pmos w=4u l=2u
xat ta nb vss vss sg13_lv_nmos w=0.8u l=4u                   $ 1 uA tail
xas2 vc o1 vdd vdd sg13_lv_pmos w=8u l=1u                    $ second stage reaches 0.1 V
xal3 vc nb vss vss sg13_lv_nmos w=1.6u l=4u                  $ 2 uA
xcc o1 vcz cap_cmim w=36u l=36u                              $ miller, 2 pF against 4 pF of drain-holder gates
xrz vcz vc vss rppd w=0.5u l=57u                             $ 30 kOhm, above 1/gm of the 2 uA second stage, so the zero sits in the left half-plane

* cmfb, detector pairs on the sense net, current into the fast diode
xk1 s1 senp tk1 vss sg13_lv_nmos w=2u l=1u                   $ moderate inversion
xk2 s2 vs tk1 vss sg13_lv_nmos w=2u l=1u
xk3 s1 senn tk2 vss sg13_lv_nmos w=2u l=1u
xk4 s2 vs tk2 vss sg13_lv_nmos w=2u l=1u
xkt1 tk1 nb vss vss sg13_lv_nmos w=2u l=4u                   $ 2.5 uA, the authority at each output is 4 times the mirrored share
xkt2 tk2 nb vss vss sg13_lv_nmos w=2u l=4u
xkp1 s1 s1 vdd vdd sg13_lv_pmos w=4u l=1u
xkp2 s2 s2 vdd vdd sg13_lv_pmos w=4u l=1u
* The per-node gain is set by the cmfull port: on vdd all eight output units conduct (node b,
* one cell); on vss the seven on cmfull are off, so each node-a cell carries an eighth of
* the gain and the three together stay fast. One drawn cell serves both.
xkm1 dfast s1 vdd vdd sg13_lv_pmos w=0.6u l=1u               $ sense side into the fast diode, one unit, the gain of a node-a cell
xkm1x dfast s1 cmfull vdd sg13_lv_pmos w=4.2u l=1u           $ seven units more for node b's single cell, off with cmfull on vss
xkm2 kn s2 vdd vdd sg13_lv_pmos w=0.6u l=1u                  $ reference side, as xkm1
xkm2x kn s2 cmfull vdd sg13_lv_pmos w=4.2u l=1u              $ as xkm1x
xkn1 kn kn vss vss sg13_lv_nmos w=8u l=2u
xkn2 dfast kn vss vss sg13_lv_nmos w=8u l=2u                 $ reference side out of it, long to load the fast diode less

.ends gm_cell
