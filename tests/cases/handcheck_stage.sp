* handcheck_stage.sp   Output stage of brk_c2_x1 alone, typical corner

* stage.spice holds the devices on q as the CDL gives them, with the gate
* on in and the drain on out. tests/handcheck.test writes it beside this
* deck before each run.

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd = 1.2
.options noinit
.include stage.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0

* transient, 10 ps step each way
Vin   in 0 pulse({vdd} 0 0.5n 10p 10p 5n 20n)
Xtran in q VDD VSS stage
Cload q  0 180f

* DC, gate at either rail and output swept
Vgate gate  0 0
Vout  drain 0 0
Xdc   gate drain VDD VSS stage

.control
set num_threads=1
* a transient takes about 2120 points and the DC sweep 242
stop after 4000

* Vectors made before the first run outlive each destroyed plot
let supply = @vdd[dc]
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply
compose loads values 180f 300f
let index = 0
echo "handcheck_supply $&supply"

* delay and slew at both loads
while index < length(loads)
  let load = loads[index]
  alter cload $&load
  tran 5p 10.5n 0 5p
  meas tran rise_delay trig v(in) val=$&half fall=1 targ v(q) val=$&half rise=1
  meas tran rise_slew trig v(q) val=$&low rise=1 targ v(q) val=$&high rise=1
  meas tran fall_delay trig v(in) val=$&half rise=1 targ v(q) val=$&half fall=1
  meas tran fall_slew trig v(q) val=$&high fall=1 targ v(q) val=$&low fall=1
  echo "handcheck_tran $&load $&rise_delay $&rise_slew $&fall_delay $&fall_slew"
  destroy all
  let index = index + 1
end

* output current against output voltage
dc Vout 0 $&supply 10m Vgate 0 $&supply $&supply
let count = length(v(drain))
let point = 0
while point < count
  let gate_level = v(gate)[point]
  let drain_level = v(drain)[point]
  let current = i(vout)[point]
  echo "handcheck_dc $&gate_level $&drain_level $&current"
  let point = point + 1
end

echo "handcheck_end"
.endc

.end
