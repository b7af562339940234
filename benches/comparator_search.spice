* OFFSET SEARCH
* Bisection over 200 mV, so that a gross mismatch is measured, not clipped. The caller sets
* the number of steps (13 resolve 24 uV, 9 resolve 0.39 mV).
* Each step starts from the operating point, with the latch in reset and the preamp settled on
* its input, so the clock fires 5 ns in and the step ends 10 ns after the edge. The clock is
* left so for the runs that follow. A 2 ns step cap gave every mismatch sample the same offsets
* as the 0.3 ns that ngspice otherwise takes from the stop time.
alter @vclk[pulse] = [ 0 $vsup 5n 0.5n 0.5n 24.5n 50n ]
let lo = -span / 2
let hi = span / 2
let undecided = 0
let k = 0
while k < steps
  let mid = (lo + hi) / 2
  alter vip dc = vcm + mid / 2
  alter vin dc = vcm - mid / 2
  tran 0.5n 15n 0 2n
  let qend = v(q)[length(v(q)) - 1]
  let qbend = v(qb)[length(v(q)) - 1]
  set qend = $&qend
  set qbend = $&qbend
  destroy all
  setplot const
  if abs($qend - $qbend) < 0.8 * $vsup
    let undecided = undecided + 1
  end
  if $qend > $vhalf
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let offset = (lo + hi) / 2
