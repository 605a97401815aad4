osc_check in d_cosim: osc_cmp squares a 500 kHz sine and the controller counts 32 periods of it

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vs={vdd-0.34}
.include ../../spice/osc_cmp.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* comparator bias sink as the bias block has it
iref bench_vdd nref 5u
xmref nref nref 0 0 sg13_lv_nmos w=2u l=2u
xmsink ib nref 0 0 sg13_lv_nmos w=2u l=2u

* node B stand-in, 100 mV peak differential at 500 kHz through 10 kOhm
vcm cm 0 {vs}
vsinp sinp cm sin(0 50m 500k)
vsinn sinn cm sin(0 -50m 500k)
rsourcep sinp inp 10k
rsourcen sinn inn 10k

xcmp vdd 0 inp inn test_a ib osc_a osc_cmp
cload osc_a 0 20f

* 16 MHz clock, reset and start
vclk clk_a 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrst rst_a 0 pwl(0 0 200n 0 201n {vdd})
vstart start_a 0 pwl(0 0 520n 0 521n {vdd} 645n {vdd} 646n 0)

* pass window 1004 to 1044 (500 kHz within 2 %), msb first
* One threshold, because the bridge reports unknown between two and Icarus then
* takes 0 to x and x to 1 as two rising clock edges.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
abridge [clk_a rst_a start_a osc_a] [clk rst_n start osc] to_logic
abounds [0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd vdd 0 0
+ 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 vdd 0 0]
+ [lo15 lo14 lo13 lo12 lo11 lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0] to_logic

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/osc_check.vvp"]
adut [clk rst_n start osc
+ lo15 lo14 lo13 lo12 lo11 lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0]
+ [test done pass c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] controller

* test drives the comparator enable at full swing, the flags and count read as 0 V or 1 V
.model to_rail dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model to_unit dac_bridge out_low=0 out_high=1
atest [test] [test_a] to_rail
aflags [done pass c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [done_a pass_a b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] to_unit

.control
set num_threads=1
save v(done_a) v(pass_a) v(test_a) v(osc_a) v(b15) v(b14) v(b13) v(b12) v(b11) v(b10) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 5n 90u
meas tran test_rise when v(test_a)=0.6 rise=1
meas tran test_fall when v(test_a)=0.6 fall=1
let weights = vector(16)
let weights = 2^weights
let bits = vector(16)
let bits[0] = v(b0)[length(v(b0))-1]
let bits[1] = v(b1)[length(v(b1))-1]
let bits[2] = v(b2)[length(v(b2))-1]
let bits[3] = v(b3)[length(v(b3))-1]
let bits[4] = v(b4)[length(v(b4))-1]
let bits[5] = v(b5)[length(v(b5))-1]
let bits[6] = v(b6)[length(v(b6))-1]
let bits[7] = v(b7)[length(v(b7))-1]
let bits[8] = v(b8)[length(v(b8))-1]
let bits[9] = v(b9)[length(v(b9))-1]
let bits[10] = v(b10)[length(v(b10))-1]
let bits[11] = v(b11)[length(v(b11))-1]
let bits[12] = v(b12)[length(v(b12))-1]
let bits[13] = v(b13)[length(v(b13))-1]
let bits[14] = v(b14)[length(v(b14))-1]
let bits[15] = v(b15)[length(v(b15))-1]
let count = mean(bits*weights)*16
let pass_flag = v(pass_a)[length(v(pass_a))-1]
let done_flag = v(done_a)[length(v(done_a))-1]
let osc_khz = 16e3*32/count
let test_us = (test_fall - test_rise)*1e6
echo "count = $&count"
echo "pass = $&pass_flag"
echo "done = $&done_flag"
print osc_khz test_us
quit
.endc
.end
