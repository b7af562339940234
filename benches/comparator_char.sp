comparator without mismatch: offset, gain, noise and resolving time in both modes
.options method=gear reltol=1e-4
.include comparator_circuit.spice

.control
let vcm = 0.55
let steps = 13
let span = 0.2
let mode = 0
op
let vsup = v(vddl)
set vsup = $&vsup
let vhalf = vsup / 2
set vhalf = $&vhalf
setplot const

while mode < 2

  * GAIN AND TAIL
  alter vmode dc = mode * $vsup
  alter vip dc = vcm + 1m
  alter vin dc = vcm - 1m
  op
  let vop = v(op) - v(on)
  set vop = $&vop
  let itail = @n.xpre.xm1.nsg13_lv_nmos[ids] + @n.xpre.xm2.nsg13_lv_nmos[ids]
  set itail = $&itail
  let vtail = v(xpre.tail)
  set vtail = $&vtail
  let vout = (v(op) + v(on)) / 2
  set vout = $&vout
  alter vip dc = vcm - 1m
  alter vin dc = vcm + 1m
  op
  let von = v(op) - v(on)
  set von = $&von
  destroy all
  setplot const
  let gain = ($vop - $von) / 4m

  * NOISE
  alter vip dc = vcm
  alter vin dc = vcm
  noise v(op, on) vip dec 10 1k 10g
  setplot noise2
  let onoise = onoise_total
  set onoise = $&onoise
  destroy all
  setplot const
  let noise_uv = 1e6 * $onoise / gain

.include comparator_search.spice

  * RESOLVING TIME
  if mode = 0
    let vres = offset + 1m / gain
    alter vip dc = vcm + vres / 2
    alter vin dc = vcm - vres / 2
    tran 0.02n 15n
    meas tran tclk when v(clk)=$vhalf rise=1
    meas tran tq when v(q)=$vhalf rise=1
    let tres = tq - tclk
    set tres = $&tres
    destroy all
    setplot const
    let resolve_ns = 1e9 * $tres
  end

  let tail_ua = 1e6 * $itail
  let tail_mv = 1e3 * $vtail
  let outcm_mv = 1e3 * $vout
  let offset_mv = 1e3 * offset

  * REPORT
  if mode = 0
    echo gain_fast = $&gain
    echo noise_fast_uv = $&noise_uv
    echo tail_fast_ua = $&tail_ua
    echo tail_fast_mv = $&tail_mv
    echo outcm_fast_mv = $&outcm_mv
    echo resolve_ns = $&resolve_ns
    echo offset_fast_mv = $&offset_mv
    echo undecided_fast = $&undecided
  else
    echo gain_slow = $&gain
    echo noise_slow_uv = $&noise_uv
    echo tail_slow_ua = $&tail_ua
    echo tail_slow_mv = $&tail_mv
    echo outcm_slow_mv = $&outcm_mv
    echo offset_slow_mv = $&offset_mv
    echo undecided_slow = $&undecided
  end
  echo gain = $&gain
  echo noise_uv = $&noise_uv
  echo offset_mv = $&offset_mv

  let mode = mode + 1
end
.endc
.end
