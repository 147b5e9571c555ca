* mutex_second.sp   Second simulation of the mutex resolve time

* Checks the mutex bench by other means. Two transients repeat two of its
* runs, skew 20 ps and the tie with r2 1 mV low, with meas trig and targ
* at a 1 ps step. r1 wins both, so the later request is r2, or both at the
* tie. A DC sweep then gives the current of the g1 output stage with h1 at
* 0 V, from which the time to charge 0.3 pF from 0 V to 90 % of VDD
* follows as the integral of C dV / I, with the gate held on.

.param skew    = 20p
.param offset2 = 0
.param load    = 0.3p
.param ramp    = 18.6p

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vr1 r1  0 PWL(0 0 1n 0 {1n + ramp} {vdd})
Vr2 r2  0 PWL(0 0 {1n + skew} 0 {1n + skew + ramp} {vdd - offset2})

Xdut r1 r2 g1 g2 VDD VSS brk_mutex2_x1
Cg1  g1 0 {load}
Cg2  g2 0 {load}

* the four P fingers of one output stage as one device, gate at 0 V
Vout out 0 0
Xout out 0 VDD VDD sg13_lv_pmos w=4.88u l=0.13u

.tran 1p 7n 0 1p

.control
set num_threads=1
* each transient takes about 7000 points; more means a failed run
stop after 20000

let vsupply = @vdd[dc]
let half = 0.5 * vsupply
let threshold = 0.9 * vsupply

* Results are made before the first run, so that they outlive its plot
let far_ns = -1
let tie_ns = -1
let stage_ns = -1
let hand_ns = -1

* skew 20 ps
run
meas tran far_s trig v(r2) val=$&half rise=1 targ v(g1) val=$&threshold rise=1
meas tran far_stage_s trig v(xdut.h1) val=$&half fall=1 targ v(g1) val=$&threshold rise=1
let far_ns = far_s * 1e9
let stage_ns = far_stage_s * 1e9
destroy all

* tie, r2 1 mV low
alterparam skew = 0
alterparam offset2 = 1m
reset
* reset clears the point limit
stop after 20000
run
meas tran tie_s trig v(r1) val=$&half rise=1 targ v(g1) val=$&threshold rise=1
let tie_ns = tie_s * 1e9
destroy all

* output stage charging time from its DC current
dc Vout 0 $&threshold 5m
let seconds_per_volt = 0.3p / abs(i(Vout))
let charge = integ(seconds_per_volt)
let hand_ns = charge[length(charge) - 1] * 1e9
destroy all

echo "second_far_ns = $&far_ns"
echo "second_tie_ns = $&tie_ns"
echo "second_stage_ns = $&stage_ns"
echo "hand_stage_ns = $&hand_ns"
.endc

.end
