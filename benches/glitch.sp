* glitch.sp   C-element hold and switch at fast and slow ramps

* Each cell walks from every held state through every single input change,
* one change per step, once with 18.6 ps and once with 2507 ps ramps (0 to
* 100 %). Where q must hold, its departure from the rail is taken over the
* whole step. Where q must switch, it is taken over the last 0.5 ns of the
* step against the new rail, so a switch that never happens reads about
* 100 % and cannot pass as a quiet hold.
*
* The walk tables give the level of every pin after each step, with the
* start in column 0. tests/bench.test checks that they cover every held
* state and change and that the q rows follow the cell functions. The input
* sources are rebuilt from the tables for each ramp.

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

.control
set num_threads=1
* each transient takes about 1200 points; more means a failed run
stop after 4000

* ----------------------------------------------------------------------------
* Walks
* ----------------------------------------------------------------------------

*                                               1                   2                   3                   4
* step                      0 1 2 3 4 5 6 7 8 9 0 1 2 3 4 5 6 7 8 9 0 1 2 3 4 5 6 7 8 9 0 1 2 3 4 5 6 7 8 9 0
compose walk_a_c2    values 0 1 1 1 1 0 0 0 0 0 1 0 1 1 0 1 0
compose walk_b_c2    values 0 0 1 0 1 1 0 1 0 1 1 1 1 0 0 0 0
compose walk_q_c2    values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0

compose walk_a_c2a   values 0 1 1 1 1 1 0 0 1 0 0 1 0
compose walk_b_c2a   values 0 0 1 0 1 0 0 1 1 1 0 0 0
compose walk_q_c2a   values 0 0 1 1 1 1 0 0 1 0 0 0 0

compose walk_a_c2r   values 0 0 1 1 1 1 1 1 1 1 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 1 1 1 1 0 1 0 0 1 0 1 1 0 1 1 0
compose walk_b_c2r   values 0 0 0 1 0 0 0 0 0 1 0 1 1 1 1 1 1 0 1 1 1 0 0 1 0 0 1 1 0 0 0 0 1 1 1 1 1 1 1 0 0
compose walk_rn_c2r  values 0 1 1 1 1 0 1 0 1 1 1 1 1 0 0 1 1 1 1 0 1 1 0 0 0 0 0 1 1 1 1 1 1 1 1 1 0 0 0 0 0
compose walk_q_c2r   values 0 0 0 1 1 0 0 0 0 1 1 1 1 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 1 1 1 0 0 0 0 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* A step is its ramp and then the settle time
let settle = 1.5n
let window = 0.5n
let vsupply = @vdd[dc]

* Results start below zero, so a figure that no step reached cannot pass.
* Every vector that the loops keep is made here, before the first run,
* because a vector first made after a run belongs to that run's plot and
* is lost when the plot is destroyed.
let checks = 0
let worst = -1
let worst_fast = -1
let worst_slow = -1
foreach cell c2 c2a c2r
  let worst_{$cell} = -1
  let worst_step_{$cell} = -1
  let worst_ramp_{$cell} = -1
end

foreach ramp 18.6p 2.5074n
  let ramp = $ramp
  let period = ramp + settle
  let steps = 0
  let this_ramp = -1

  * Inputs from the tables
  foreach node a_c2 b_c2 a_c2a b_c2a a_c2r b_c2r rn_c2r
    let levels = walk_{$node} * vsupply
    let n = length(levels)
    let points = vector(4 * n - 2)
    let points[0] = 0
    let points[1] = levels[0]
    let k = 1
    while k lt n
      let points[4 * k - 2] = k * period
      let points[4 * k - 1] = levels[k - 1]
      let points[4 * k] = k * period + ramp
      let points[4 * k + 1] = levels[k]
      let k = k + 1
    end
    alter @v{$node}[pwl] = points
    if n gt steps
      let steps = n
    end
  end

  let tstop = steps * period
  let tmax = period / 20
  tran $&tmax $&tstop 0 $&tmax

  * Departure of q, step by step. Braces do not expand in an if line, so
  * each cell's result is copied to a plain vector before the comparison.
  foreach cell c2 c2a c2r
    let expected = walk_q_{$cell}
    let best = worst_{$cell}
    let n = length(expected)
    let last = expected[0]
    let k = 0
    while k lt n
      let rail = expected[k] * vsupply
      let moved = abs(expected[k] - last)
      let from = k * period + moved * (period - window)
      let to = (k + 1) * period
      let inside = (time ge from) * (time le to)
      let departure = vecmax(abs(v(q_{$cell}) - rail) * inside) / vsupply * 100
      if departure gt best
        let best = departure
        let worst_step_{$cell} = k
        let worst_ramp_{$cell} = ramp
      end
      if departure gt this_ramp
        let this_ramp = departure
      end
      let checks = checks + 1
      let last = expected[k]
      let k = k + 1
    end
    let worst_{$cell} = best
    if best gt worst
      let worst = best
    end
  end

  if ramp lt 1n
    let worst_fast = this_ramp
  else
    let worst_slow = this_ramp
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

foreach cell c2 c2a c2r
  let step = worst_step_{$cell}
  let ramp = worst_ramp_{$cell}
  echo "$cell worst at step $&step, ramp $&ramp s"
end
echo "checks = $&checks"
echo "c2_pct = $&worst_c2"
echo "c2a_pct = $&worst_c2a"
echo "c2r_pct = $&worst_c2r"
echo "fast_pct = $&worst_fast"
echo "slow_pct = $&worst_slow"
echo "worst_pct = $&worst"
.endc

.end
