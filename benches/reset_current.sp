* reset_current.sp   brk_c2r_x1 supply current while reset holds against the inputs

* q starts high with a = b = 1, and rn then falls and stays low. Reset acts
* on the terms that drive x, so once q is low no device fights another. A
* cell whose low rn only opened the feedback would leave the a b pull-down
* fighting the reset device, and VDD would supply tens of microamperes.
*
* Over the window VDD still charges the stack node under the reset device
* through subthreshold current, 15 nA to 22 nA at the two corners, while
* the DC leakage is below 1 nA. Both are far below the limit.

.param load = 1f
.param ramp = 18.6p

Vdd  VDD 0 {vdd}
Vss  VSS 0 0
Va   a   0 {vdd}
Vb   b   0 {vdd}
Vrn  rn  0 PWL(0 {vdd} 1n {vdd} {1n + ramp} 0)

Xdut a b rn q VDD VSS brk_c2r_x1
Cq   q   0 {load}

.tran 10p 15n

.control
set num_threads=1
* the transient takes about 1500 points; more means a failed run
stop after 3000
run

* Settled window
meas tran idd avg i(Vdd) from=5n to=15n
meas tran q_high max v(q) from=5n to=15n
let vsupply = v(VDD)[0]
let idd_ua = -idd * 1e6
let q_pct = q_high / vsupply * 100
echo "idd_ua = $&idd_ua"
echo "q_pct = $&q_pct"
.endc

.end
