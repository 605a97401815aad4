.subckt osc_cmp vdd vss inp inn en ib out

* enable
xmeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter, minimum
xmeninvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic inverter, twice n for mobility

* The bias input is cut off and its diode node pulled to vdd when disabled, so the
* bias block's sink cannot draw current through this block while it is off.
xmibn ib en pbias vss sg13_lv_nmos w=1u l=0.13u $ series gate, carries the 5 uA at ss and low vdd
xmibp ib enb pbias vdd sg13_lv_pmos w=1u l=0.3u $ series gate for the high diode level at ff, long for leakage
xmpoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the pmos mirror off

* bias
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u $ 5 uA input diode, long for matching
xmpmirror nbias pbias vdd vdd sg13_lv_pmos w=4u l=1u $ 1:1 copy into the nmos diode
xmndiode nbias nbias vss vss sg13_lv_nmos w=2u l=2u $ low overdrive so the tail keeps headroom
xmnoff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds the tail off
* The long tail leaks about 25 nA at ff and 105 C, so it gets a short series switch.
xmtail tail nbias tail_off vss sg13_lv_nmos w=2u l=2u $ 5 uA tail, saturated above 0.15 V
xmtailoff tail_off en vss vss sg13_lv_nmos w=2u l=0.13u $ short and wide, under 10 mV of drop

* input pair
xminp left inp tail vss sg13_lv_nmos w=4u l=0.5u $ 11 fF at the input, offset well below the hysteresis
xminn right inn tail vss sg13_lv_nmos w=4u l=0.5u $ matched to xminp

* loads with positive feedback
xmloadl left left vdd vdd sg13_lv_pmos w=1u l=0.5u $ diode load
xmloadr right right vdd vdd sg13_lv_pmos w=1u l=0.5u $ diode load
xmcrossl left right vdd vdd sg13_lv_pmos w=2u l=0.5u $ twice the diode gives 25 mV to 32 mV of hysteresis
xmcrossr right left vdd vdd sg13_lv_pmos w=2u l=0.5u $ matched to xmcrossl

* output stage
xmoutref mirror right vdd vdd sg13_lv_pmos w=1u l=0.5u $ copies the right load
xmoutsink mirror mirror vss vss sg13_lv_nmos w=1u l=1u $ mirror diode
xmoutup stage left vdd vdd sg13_lv_pmos w=1u l=0.5u $ copies the left load, pulls up when inp wins
xmoutdown stage mirror vss vss sg13_lv_nmos w=1u l=1u $ matched to xmoutsink
* A standing 0.6 uA into the mirror diode and the same into the stage keeps current in both
* nodes while the latch leaves one side of the pair without it; the two are equal, so the
* stage still switches where the pair does.
xmstandm mirror pbias vdd vdd sg13_lv_pmos w=0.5u l=1u $ an eighth of the 5 uA diode, keeps the mirror diode on
xmstands stage pbias vdd vdd sg13_lv_pmos w=0.5u l=1u $ matched to xmstandm, balances the stage
xmstageoff stage enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ no floating gate when off

* gating and drive
xmnandn1 gated stage nand_mid vss sg13_lv_nmos w=1u l=0.13u $ stacked pair, twice minimum
xmnandn2 nand_mid en vss vss sg13_lv_nmos w=1u l=0.13u $ stacked pair, twice minimum
xmnandp1 gated stage vdd vdd sg13_lv_pmos w=1u l=0.13u $ equal rise and fall against the stack
xmnandp2 gated en vdd vdd sg13_lv_pmos w=1u l=0.13u $ equal rise and fall against the stack
xmdrvn out gated vss vss sg13_lv_nmos w=1u l=0.13u $ drives 20 fF in well under 1 ns
xmdrvp out gated vdd vdd sg13_lv_pmos w=2u l=0.3u $ long to cut leakage when off, still fast into 20 fF

* estimated wiring of the internal nodes
* Without it the regenerative nodes switch in a single solver step and the transient
* stops on a too-small timestep.
xwleft left vss cparasitic c=5f
xwright right vss cparasitic c=5f
xwmirror mirror vss cparasitic c=5f
xwstage stage vss cparasitic c=5f
xwgated gated vss cparasitic c=5f

.ends
