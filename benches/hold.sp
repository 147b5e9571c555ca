* hold.sp   C-element stored states held against a leaking state node

* Each cell is taken into every state in which q keeps its value, with the
* reset inactive, and held there for 1 us with 100 nA drawn from its state
* node and then 1 us with 100 nA driven into it. The departure of q from
* the rail it holds is taken over both microseconds. A state node left
* floating holds its charge through the few nanoseconds of the glitch
* bench, but not through this.
*
* The state node is x in every cell. The static cells hold it through the
* feedback devices gated by q. The DPL cell holds it through the
* multiplexer, whose select pair (qi, sn) is taken from x itself.
*
* The tables give the level of every pin at each step, with the start in
* column 0. Even steps set q from the inputs alone, odd steps enter a
* stored state and hold it. tests/hold.test checks that the odd steps cover
* every stored state of the committed statetables and that the q rows
* follow them.

.param load = 1f

Vdd     VDD     0 {vdd}
Vss     VSS     0 0
Va_c2   a_c2    0 PWL(0 0 1 0)
Vb_c2   b_c2    0 PWL(0 0 1 0)
Va_c2a  a_c2a   0 PWL(0 0 1 0)
Vb_c2a  b_c2a   0 PWL(0 0 1 0)
Va_c2r  a_c2r   0 PWL(0 0 1 0)
Vb_c2r  b_c2r   0 PWL(0 0 1 0)
Vrn_c2r rn_c2r  0 PWL(0 0 1 0)

Xc2  a_c2  b_c2         q_c2  VDD VSS brk_c2_x1
Xc2a a_c2a b_c2a        q_c2a VDD VSS brk_c2a_x1
Xc2r a_c2r b_c2r rn_c2r q_c2r VDD VSS brk_c2r_x1
Cc2  q_c2  0 {load}
Cc2a q_c2a 0 {load}
Cc2r q_c2r 0 {load}

* leak sources on the state nodes, positive out of the node
Ic2  xc2.x  0 PWL(0 0 1 0)
Ic2a xc2a.x 0 PWL(0 0 1 0)
Ic2r xc2r.x 0 PWL(0 0 1 0)

.control
set num_threads=1
* the transient takes about 1100 points; more means a failed run
stop after 2500

* ----------------------------------------------------------------------------
* Tables
* ----------------------------------------------------------------------------

* step                     0 1 2 3 4 5 6 7
compose hold_a_c2   values 0 1 1 0 0 0 1 1
compose hold_b_c2   values 0 0 1 1 0 1 1 0
compose hold_q_c2   values 0 0 1 1 0 0 1 1

compose hold_a_c2a  values 0 1 1 1
compose hold_b_c2a  values 0 0 1 0
compose hold_q_c2a  values 0 0 1 1

compose hold_a_c2r  values 0 1 1 0 0 0 1 1
compose hold_b_c2r  values 0 0 1 1 0 1 1 0
compose hold_rn_c2r values 1 1 1 1 1 1 1 1
compose hold_q_c2r  values 0 0 1 1 0 0 1 1

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* A set step is its ramp and the settle time. A held step adds the drawn
* and the driven microsecond, and a settle time with no current before
* the next step.
let vsupply = @vdd[dc]
let leak    = 100n
let ramp    = 50p
let settle  = 2n
let hold    = 1u

let steps = 0
foreach node a_c2 b_c2 a_c2a b_c2a a_c2r b_c2r rn_c2r
  let n = length(hold_{$node})
  if n gt steps
    let steps = n
  end
end

let starts = vector(steps + 1) * 0
let held = 0
let k = 1
while k le steps
  let starts[k] = starts[k - 1] + ramp + settle + held * (2 * hold + settle)
  let held = 1 - held
  let k = k + 1
end
let tstop = starts[steps]

* Inputs from the tables
foreach node a_c2 b_c2 a_c2a b_c2a a_c2r b_c2r rn_c2r
  let levels = hold_{$node} * vsupply
  let n = length(levels)
  let points = vector(4 * n - 2)
  let points[0] = 0
  let points[1] = levels[0]
  let k = 1
  while k lt n
    let points[4 * k - 2] = starts[k]
    let points[4 * k - 1] = levels[k - 1]
    let points[4 * k] = starts[k] + ramp
    let points[4 * k + 1] = levels[k]
    let k = k + 1
  end
  alter @v{$node}[pwl] = points
end

* Current on each odd step, drawn and then driven
foreach cell c2 c2a c2r
  let n = length(hold_q_{$cell})
  let points = vector(2 + 12 * floor(n / 2)) * 0
  let j = 2
  let k = 1
  while k lt n
    let on = starts[k] + ramp + settle
    let points[j] = on
    let points[j + 2] = on + ramp
    let points[j + 3] = leak
    let points[j + 4] = on + hold
    let points[j + 5] = leak
    let points[j + 6] = on + hold + ramp
    let points[j + 7] = -leak
    let points[j + 8] = on + 2 * hold
    let points[j + 9] = -leak
    let points[j + 10] = on + 2 * hold + ramp
    let j = j + 12
    let k = k + 2
  end
  alter @i{$cell}[pwl] = points
end

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

let tmax = hold / 100
tran $&tmax $&tstop 0 $&tmax

* Results start below zero, so a figure that no state reached cannot pass
let holds = 0
let worst = -1
let worst_draw = -1
let worst_drive = -1
let index = vector(length(time))

* Departure of q over each held step, and the move of x between the ends
* of the drawn and the driven microsecond. A source on x moves it up by
* about a millivolt where the keeper holds it, and by most of VDD where
* nothing does. A source whose node name misses the cell's x adds a node of
* its own and leaves x still, so a move under 0.1 mV stops the bench.
foreach cell c2 c2a c2r
  let expected = hold_q_{$cell}
  let n = length(expected)
  let best = -1
  let best_step = -1
  let shift = 1e6
  let k = 1
  while k lt n
    let on = starts[k] + ramp + settle
    let rail = expected[k] * vsupply
    let away = abs(v(q_{$cell}) - rail) / vsupply * 100
    let draw = vecmax(away * (time ge on) * (time le on + hold))
    let drive = vecmax(away * (time ge on + hold) * (time le on + 2 * hold))
    let drawn_end = vecmax(index * (time le on + hold))
    let driven_end = vecmax(index * (time le on + 2 * hold))
    let moved = (v(x{$cell}.x)[driven_end] - v(x{$cell}.x)[drawn_end]) * 1e3
    if draw gt worst_draw
      let worst_draw = draw
    end
    if drive gt worst_drive
      let worst_drive = drive
    end
    if draw gt best
      let best = draw
      let best_step = k
    end
    if drive gt best
      let best = drive
      let best_step = k
    end
    if moved lt 0.1
      echo "$cell step $&k: x moved $&moved mV between the drawn and the driven current"
      let halt = leak_source_not_on_x
    end
    if moved lt shift
      let shift = moved
    end
    let holds = holds + 1
    let k = k + 2
  end
  let worst_{$cell} = best
  let step_{$cell} = best_step
  let shift_{$cell} = shift
  if best gt worst
    let worst = best
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

foreach cell c2 c2a c2r
  let step = step_{$cell}
  echo "$cell worst at step $&step"
end
echo "holds = $&holds"
echo "c2_shift_mv = $&shift_c2"
echo "c2a_shift_mv = $&shift_c2a"
echo "c2r_shift_mv = $&shift_c2r"
echo "c2_pct = $&worst_c2"
echo "c2a_pct = $&worst_c2a"
echo "c2r_pct = $&worst_c2r"
echo "draw_pct = $&worst_draw"
echo "drive_pct = $&worst_drive"
echo "worst_pct = $&worst"
.endc

.end
