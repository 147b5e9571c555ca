* constraint_standin.sp   Reset C-element stand-in of known timing

* State node s
.param state_cap    = 10e-15
.param set_current  = 15e-6
.param keep_current = 7.5e-6
.param switch_level = 0.39

* Output, linear in s from output_low to output_high, up to output_top of VDD
.param output_low   = 0.3
.param output_high  = 0.9
.param output_top   = 1

.SUBCKT constraint_standin a b rn q VDD VSS
*.PININFO a:I b:I rn:I q:O VDD:B VSS:B

* Gates
* The gates are linear in each input voltage, so an input edge acts as a
* step at its 50 % point and ngspice's trapezoidal rule integrates the
* currents exactly.
Bset      set      VSS V = v(a,VSS) * v(b,VSS) * v(rn,VSS) / v(VDD,VSS) / v(VDD,VSS) / v(VDD,VSS)
Breleased released VSS V = v(rn,VSS) / v(VDD,VSS)
Bheld     held     VSS V = max(1 - v(rn,VSS) / (0.05 * v(VDD,VSS)), 0)

* The keeper's pull-down waits for a or b to fall below 5 % of VDD and then
* for a 50 ps filter. Otherwise it would eat into the end of the set
* current within one long time step.
Bcleared cleared VSS V = max(max(1 - v(a,VSS) / (0.05 * v(VDD,VSS)), 1 - v(b,VSS) / (0.05 * v(VDD,VSS))), 0)
Rcleared cleared late 1e3
Ccleared late    VSS  50e-15

* State
Cs      s   VSS {state_cap}
Bcharge VSS s   I = {set_current} * v(set)
Bup     VSS s   I = {keep_current} * v(released) * (1 - v(set)) * (1 + tanh((v(s,VSS) - {switch_level}) / 1e-3)) / 2
Bdown   s   VSS I = {keep_current} * v(released) * v(late) * (1 - tanh((v(s,VSS) - {switch_level}) / 1e-3)) / 2
Breset  s   VSS I = 1e-3 * v(held) * v(s,VSS)
Brail   s   VSS I = 1e-3 * (uramp(v(s,VDD)) - uramp(v(VSS,s)))

* Output
Bq q VSS V = {output_top} * v(VDD,VSS) * min(max((v(s,VSS) - {output_low}) / ({output_high} - {output_low}), 0), 1)
.ENDS
