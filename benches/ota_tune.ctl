* shared tuning of the OTA benches: bisection on the tail current until Gm, with the outputs held
* at vcm, meets gm_target. Every op makes a new plot, so what crosses an op is kept in variables.
alter rholdp = 1
alter rholdn = 1
set low = 20n
set high = 5u
repeat 18
  let tail = sqrt($low * $high)
  alter @itail[dc] = tail
  alter @vi1p[dc] = 0.001
  op
  let plus = i(vop)
  set plus = "$&plus"
  alter @vi1p[dc] = -0.001
  op
  let gm = ($plus - i(vop)) / 0.004
  let tail = sqrt($low * $high)
  if gm > gm_target
    set high = "$&tail"
  else
    set low = "$&tail"
  end
end
let tail = sqrt($low * $high)
set tail = "$&tail"
alter @itail[dc] = tail
alter @vi1p[dc] = 0

* the Gm at the tail found, which benches/ota_bench.py checks against the target
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let tuned_gm = ($plus - i(vop)) / 0.004
print tuned_gm
alter @vi1p[dc] = 0
