* reversal.sp   brk_c2_x1 input reversal during a loaded rising q

* q rises with 0.3 pF on the pin. Once q passes 25 % of VDD, a receiver
* answers by pulling a low again. b stays high, so q must finish rising and
* hold. A switch with a wide hysteresis keeps a low even if q falls back.
* With the select taken from the loaded pin q, this cell drops the event at
* 25 % but still holds at 40 %, so the lower level is the one that matters.

.param load = 0.3p
.param ramp = {0.0186n / 0.6}

Vdd  VDD 0 {vdd}
Vss  VSS 0 0
Vb   b   0 PWL(0 0 0.5n 0 {0.5n + ramp} {vdd})
Vas  as  0 PWL(0 0 1n 0 {1n + ramp} {vdd})
Ra   as  a 1k
Sa   a   0 q 0 latch
.model latch sw(vt=0 vh={0.25 * vdd} ron=1 roff=1g)

Xdut a b q VDD VSS brk_c2_x1
Cq   q   0 {load}

.tran 2p 12n

.control
set num_threads=1
* the transient takes about 6000 points; more means a failed run
stop after 12000
run
meas tran t_rev when v(q)={0.25 * vdd} rise=1
meas tran q_low min v(q) from=t_rev to=12n
meas tran q_end find v(q) at=12n
let vsupply = v(VDD)[0]
let q_low_pct = q_low / vsupply * 100
let q_end_pct = q_end / vsupply * 100
echo "q_low_pct = $&q_low_pct"
echo "q_end_pct = $&q_end_pct"
.endc

.end
