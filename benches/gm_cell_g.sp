* gm_cell transconductance at a fixed vsd

.param vsd=0.09
.param headroom=0.26

* supply and rails
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvs vs 0 {vdd-headroom}
vvd vd vs {-vsd}

* references: a 5 uA bias sink, the fold current that tune gives at this vsd, and the gate
* line from a diode-connected finger of the triode device, so vg tracks the corner
iib ib 0 5u
iifold ifold 0 {25u*vsd}
xgate vs vg vg vs sg13_lv_pmos w=8u l=1.92u
igate vg 0 6u

* inputs on the wells, outputs and sense held at vs through ammeters
vwp inp vs dc 0 ac 0.5
vwn inn vs dc 0 ac 0.5 180
vop vs outp 0
von vs outn 0
vsp vs senp 0
vsn vs senn 0

xdut vdd 0 inp inn outp outn senp senn vs vd vg ib ifold en vdd gm_cell

.control
set num_threads=1
op
let vsg = v(vs) - v(vg)
print vsg
ac dec 5 1k 10meg
let g = abs(i(vop) - i(von))
meas ac g_s find g at=1e3
let g_us = g_s * 1e6
print g_us
.endc
.end
