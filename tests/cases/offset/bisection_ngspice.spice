* offset bisection loop with a modelled comparator of 12.3 mV offset
* The loop is the offset bench's. D goes high when vd exceeds the offset.
vdummy n 0 0
rdummy n 0 1k
.control
set num_threads=1
op
let vos = 0.0123
let lo = -0.0199
let hi = 0.0201
let k = 0
while k < 10
  let mid = (lo + hi) / 2
  let dd = 1.2 * (mid gt vos)
  let dbd = 1.2 - dd
  let vin = mid
  echo step $&k $&mid $&dd $&dbd $&vin
  if dd > 0.6
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
.endc
.end
