.subckt gm_cell vdd vss inp inn outp outn senp senn vs vd vg vgr ib en

* bias from ib
xpb ib ib vdd vdd sg13_lv_pmos w=16u l=2u ng=2               $ 5 uA unit, fingers of 8 um everywhere
xpoff ib en vdd vdd sg13_lv_pmos w=1u l=0.13u                $ off when en is low
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn nb ib vdd vdd sg13_lv_pmos w=16u l=2u ng=2               $ 5 uA into the nmos unit
xnb nb nb vss vss sg13_lv_nmos w=4u l=4u                     $ long for mirror accuracy
xnoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u

* triode pair, wells are the inputs
xm1p dp vgc vs inp sg13_lv_pmos w=40u l=1.2u ng=4           $ g = 47 uS near vsd = 0.12 V, tt
xm1n dn vgc vs inn sg13_lv_pmos w=40u l=1.2u ng=4
xcwp inp vss cparasitic c=60f                                $ n-well to substrate
xcwn inn vss cparasitic c=60f

* drain holders in common gate
xm2p dp vc xp vs sg13_lv_pmos w=96u l=1u ng=12               $ wide, weak inversion, gm well above gds of m1
xm2n dn vc xn vs sg13_lv_pmos w=96u l=1u ng=12

* tracking sinks, folds and loads
xmrp xp q vss vss sg13_lv_nmos w=22u l=2.5u ng=11            $ 5.5 replicas, i1 + itop
xmrn xn q vss vss sg13_lv_nmos w=22u l=2.5u ng=11
xmcp outn vbc xp vss sg13_lv_nmos w=8u l=1u ng=2             $ fold, 10 uA
xmcn outp vbc xn vss sg13_lv_nmos w=8u l=1u ng=2
xmtp outn tp vdd vdd sg13_lv_pmos w=96u l=6u ng=12           $ 0.375 i1, long for g ro, keeps 0.19 V headroom
xmtn outp tp vdd vdd sg13_lv_pmos w=96u l=6u ng=12
xmtfp outn ib vdd vdd sg13_lv_pmos w=16u l=6u ng=2           $ 4 iq, balances the sink
xmtfn outp ib vdd vdd sg13_lv_pmos w=16u l=6u ng=2

* fold gate bias, x near 0.35 V
xpcb vbc ib vdd vdd sg13_lv_pmos w=8u l=2u                   $ 2.5 uA
xncb vbc vbc xb vss sg13_lv_nmos w=2u l=1u                   $ half a fold finger at a quarter of itop
xrx xb vss vss rppd w=0.5u l=269u                            $ 140 kOhm, x sits 0.15 V below the sink gate

* quarter replica, sets vc and the sink gate
xmrep dr vgr vs vs sg13_lv_pmos w=10u l=1.2u                 $ one finger of m1, well at vs, gate kept off the cmfb
xm2rep dr vc xr vs sg13_lv_pmos w=24u l=1u ng=3              $ three fingers of m2
xnd xr q vss vss sg13_lv_nmos w=4u l=2.5u ng=2               $ a quarter of the sink
xncr q vbc xr vss sg13_lv_nmos w=0.5u l=1u                   $ near the fold density
xpq q ib vdd vdd sg13_lv_pmos w=4u l=6u                      $ iq near 0.5 uA

* load current follows the replica
xtp tp tp vdd vdd sg13_lv_pmos w=32u l=6u ng=4               $ a third of the tracking load
xtd tp q vss vss sg13_lv_nmos w=2u l=2.5u                    $ half the replica, no loop back to q
xtoff tp en vdd vdd sg13_lv_pmos w=1u l=0.13u

* drain loop amplifier, two stages
xa1 o1 vd ta vss sg13_lv_nmos w=20u l=4u ng=4                $ large for offset
xa2 om dr ta vss sg13_lv_nmos w=20u l=4u ng=4
xal1 o1 om vdd vdd sg13_lv_pmos w=4u l=2u
xal2 om om vdd vdd sg13_lv_pmos w=4u l=2u
xat ta nb vss vss sg13_lv_nmos w=0.8u l=4u                   $ 1 uA tail
xas2 vc o1 vdd vdd sg13_lv_pmos w=8u l=1u                    $ second stage reaches 0.1 V
xal3 vc nb vss vss sg13_lv_nmos w=1.6u l=4u                  $ 2 uA
xcc o1 vcz cap_cmim w=16u l=16u                                $ miller, 0.4 pF for three gates of load
xrz vcz vc vss rppd w=0.5u l=38u                             $ 20 kOhm, near 1/gm of the second stage

* cmfb, detector pairs on the sense net
xk1 s1 senp tk1 vss sg13_lv_nmos w=2u l=1u                     $ moderate inversion, gain near 2 into vgc
xk2 s2 vs tk1 vss sg13_lv_nmos w=2u l=1u
xk3 s1 senn tk2 vss sg13_lv_nmos w=2u l=1u
xk4 s2 vs tk2 vss sg13_lv_nmos w=2u l=1u
xkt1 tk1 nb vss vss sg13_lv_nmos w=2u l=4u                   $ 2.5 uA, +-50 mV of authority on vgc
xkt2 tk2 nb vss vss sg13_lv_nmos w=2u l=4u
xkp1 s1 s1 vdd vdd sg13_lv_pmos w=4u l=1u
xkp2 s2 s2 vdd vdd sg13_lv_pmos w=4u l=1u
xkm1 vgc s1 vdd vdd sg13_lv_pmos w=4u l=1u                   $ sense side into the gate line
xkm2 kn s2 vdd vdd sg13_lv_pmos w=4u l=1u
xkn1 kn kn vss vss sg13_lv_nmos w=4u l=1u
xkn2 vgc kn vss vss sg13_lv_nmos w=4u l=1u                   $ reference side out of it
xrc vg vgc vss rppd w=0.5u l=9.5u                            $ 10 kOhm, gate-line pole near 7 MHz

.ends gm_cell
