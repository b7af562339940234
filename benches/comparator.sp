comparator: preamp and strongarm offset search in both modes
.options method=gear reltol=1e-4
.include comparator_circuit.spice

.control
let vcm = 0.55
* Nine steps resolve 0.39 mV, so every sample lands within 0.2 mV of a 13-step search.
let steps = 9
let span = 0.2
let mode = 0
op
let vsup = v(vddl)
set vsup = $&vsup
let vhalf = vsup / 2
set vhalf = $&vhalf
setplot const

while mode < 2
  alter vmode dc = mode * $vsup
.include comparator_search.spice
  let offset_mv = 1e3 * offset

  * REPORT
  if mode = 0
    echo offset_fast_mv = $&offset_mv
    echo undecided_fast = $&undecided
  else
    echo offset_slow_mv = $&offset_mv
    echo undecided_slow = $&undecided
  end
  echo offset_mv = $&offset_mv

  let mode = mode + 1
end
.endc
.end
