* mutex.sp   brk_mutex2_x1 request skew sweep and tie

* r2 rises skew after r1, for every skew from -20 ps to 20 ps in 1 ps
* steps. At zero skew one request or the other is held 1 mV below VDD, so
* that the latch starts from a known imbalance either way. Both requests
* then stay high until r1 falls at 7 ns, which hands the grant over when
* r1 won, and r2 falls at 12 ns.
*
* overlap_pct_vdd is the highest min(g1, g2) while the requests arrive and
* the latch resolves, up to 7 ns. resolve_ns is the time from the later
* request's 50 % point to the first grant above 90 % of VDD. Both are the
* worst over all runs. handover_pct is the highest min(g1, g2) after r1
* falls, over the runs that r1 won, and no specification row bounds it.

.param skew    = 0
.param offset1 = 0
.param offset2 = 0
.param load    = 0.3p
.param ramp    = 18.6p

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vr1 r1  0 PWL(0 0 1n 0 {1n + ramp} {vdd - offset1} 7n {vdd - offset1} {7n + ramp} 0)
Vr2 r2  0 PWL(0 0 {1n + skew} 0 {1n + skew + ramp} {vdd - offset2} 12n {vdd - offset2} {12n + ramp} 0)

Xdut r1 r2 g1 g2 VDD VSS brk_mutex2_x1
Cg1  g1 0 {load}
Cg2  g2 0 {load}

* the lower and the higher grant
Blow  low  0 V = min(v(g1), v(g2))
Bhigh high 0 V = max(v(g1), v(g2))

.tran 10p 16n

.control
set num_threads=1

let vsupply = @vdd[dc]
let threshold = 0.9 * vsupply

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Results start below zero, so that a figure no run reached cannot pass.
* Every vector that the loop keeps is made here, before the first run,
* because a vector first made after a run belongs to that run's plot and
* is lost when the plot is destroyed.
let runs = 0
let r1_wins = 0
let worst_overlap = -1
let worst_resolve = -1
let worst_handover = -1
let worst_skew = 0
let r1_overlap = -1
let r2_overlap = -1
let r1_resolve = -1
let r2_resolve = -1
let far_resolve = -1
let tie_resolve = -1

* Runs 0 to 39 step the skew from -20 ps to 20 ps, leaving out zero.
* Runs 40 and 41 are ties with r1, then r2, held 1 mV low.
let index = 0
while index lt 42
  let skew_s = (index - 20) * 1e-12
  if index gt 19
    let skew_s = (index - 19) * 1e-12
  end
  let lowered_now = 0
  if index gt 39
    let skew_s = 0
    let lowered_now = index - 39
  end
  let offset1_v = 0
  let offset2_v = 0
  if lowered_now eq 1
    let offset1_v = 1e-3
  end
  if lowered_now eq 2
    let offset2_v = 1e-3
  end
  alterparam skew = $&skew_s
  alterparam offset1 = $&offset1_v
  alterparam offset2 = $&offset2_v
  reset

  * A transient takes about 1650 points. The limit of 8000 stops only a
  * run whose step has collapsed, and that run then fails. It goes after
  * reset, which clears it.
  stop after 8000
  run

  * later request at its 50 % point
  let later = 1n + 9.3p
  if skew_s gt 0
    let later = later + skew_s
  end

  * Measured on vectors rather than with meas, which would print each
  * run's values under one name
  let early = time lt 7n
  let overlap = vecmax(v(low) * early)
  let handover = vecmax(v(low) * (1 - early))
  let g1_held = vecmax(v(g1) * early * (time gt 6.8n))
  let g2_held = vecmax(v(g2) * early * (time gt 6.8n))

  * first point of the higher grant above 90 % of VDD, interpolated
  let above = v(high) gt threshold
  let steps = vector(length(time))
  let first = vecmin(steps + (1 - above) * length(time))
  if first ge length(time)
    echo "run $&index: no grant passes 90 % of VDD"
    let halt = no_grant_passes
  end
  let before = first - 1
  let t_before = time[before]
  let t_first = time[first]
  let v_before = v(high)[before]
  let v_first = v(high)[first]
  let granted = t_before + (threshold - v_before) * (t_first - t_before) / (v_first - v_before)

  let resolve = granted - later
  let overlap_now = overlap / vsupply * 100
  if overlap_now gt worst_overlap
    let worst_overlap = overlap_now
  end
  if resolve gt worst_resolve
    let worst_resolve = resolve
    let worst_skew = skew_s
  end
  * single runs and the worst of the runs that each request won, which
  * the tests compare
  if index eq 39
    let far_resolve = resolve
  end
  if index eq 41
    let tie_resolve = resolve
  end
  if g1_held gt g2_held
    let r1_wins = r1_wins + 1
    let handover_now = handover / vsupply * 100
    if handover_now gt worst_handover
      let worst_handover = handover_now
    end
    if overlap_now gt r1_overlap
      let r1_overlap = overlap_now
    end
    if resolve gt r1_resolve
      let r1_resolve = resolve
    end
  else
    if overlap_now gt r2_overlap
      let r2_overlap = overlap_now
    end
    if resolve gt r2_resolve
      let r2_resolve = resolve
    end
  end
  echo "run $&index: skew $&skew_s s, request $&lowered_now low, g1 $&g1_held V, resolve $&resolve s, overlap $&overlap_now %"
  let runs = runs + 1
  destroy all
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let resolve_ns = worst_resolve * 1e9
let r1_resolve_ns = r1_resolve * 1e9
let r2_resolve_ns = r2_resolve * 1e9
let far_resolve_ns = far_resolve * 1e9
let tie_resolve_ns = tie_resolve * 1e9
let slowest_skew_ps = worst_skew * 1e12
echo "runs = $&runs"
echo "r1_wins = $&r1_wins"
echo "slowest_skew_ps = $&slowest_skew_ps"
echo "r1_overlap_pct = $&r1_overlap"
echo "r2_overlap_pct = $&r2_overlap"
echo "r1_resolve_ns = $&r1_resolve_ns"
echo "r2_resolve_ns = $&r2_resolve_ns"
echo "far_resolve_ns = $&far_resolve_ns"
echo "tie_resolve_ns = $&tie_resolve_ns"
echo "handover_pct = $&worst_handover"
echo "overlap_pct_vdd = $&worst_overlap"
echo "resolve_ns = $&resolve_ns"
.endc

.end
