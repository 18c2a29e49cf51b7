trim law of the degeneration arrays
* resistance against code of the smallest array of each type, mid-array near 0.85 V as in the cells

* supplies and the ends of each array
Vdd vdd 0 {vdd}
Vtop top 0 0.86
Vbot bot 0 0.84
Vap top ap 0
Vhp top hp 0

* bit complements, all switches closed at code 0
V4 c4b 0 {vdd}
V3 c3b 0 {vdd}
V2 c2b 0 {vdd}
V1 c1b 0 {vdd}
V0 c0b 0 {vdd}

* gm1's rppd array and g2's rhigh array
Xp ap bot pma pmb c4b c3b c2b c1b c0b 0 rdeg rn0=20.7k
Xh hp bot hma hmb c4b c3b c2b c1b c0b 0 rdeg_hi rn0=438.3k

.control
set num_threads=1
let rp = vector(32)
let rh = vector(32)
let vswp = vector(5)
let vswh = vector(5)
let ip0 = vector(2)
let ih0 = vector(2)

* supply level for the bit lines, from a first operating point
let vs = vector(2)
op
let vs[0] = v(vdd)
setplot const

* step through the codes
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let l4 = vs[0]*(1-b4)
  let l3 = vs[0]*(1-b3)
  let l2 = vs[0]*(1-b2)
  let l1 = vs[0]*(1-b1)
  let l0 = vs[0]*(1-b0)
  alter v4 dc = l4
  alter v3 dc = l3
  alter v2 dc = l2
  alter v1 dc = l1
  alter v0 dc = l0
  op
  let rp[code] = 0.02/i(vap)
  let rh[code] = 0.02/i(vhp)
  if code = 0
    let ip0[0] = i(vap)
    let ih0[0] = i(vhp)
    let vswp[4] = v(xp.t2)-v(xp.t3)
    let vswp[3] = v(pma)-v(xp.t1)
    let vswp[2] = v(xp.t4)-v(pmb)
    let vswp[1] = v(xp.t1)-v(xp.t2)
    let vswp[0] = v(xp.t3)-v(xp.t4)
    let vswh[4] = v(xh.t2)-v(xh.t3)
    let vswh[3] = v(hma)-v(xh.t1)
    let vswh[2] = v(xh.t4)-v(hmb)
    let vswh[1] = v(xh.t1)-v(xh.t2)
    let vswh[0] = v(xh.t3)-v(xh.t4)
  end
  let code = code + 1
end

* rppd: steps against the mean step (one LSB) and against the resistance
let r = rp
let lsb = (r[31]-r[0])/31
let step = vector(31)
let pct = vector(31)
let k = 0
while k < 31
  let step[k] = (r[k+1]-r[k])/lsb
  let pct[k] = 100*(r[k+1]-r[k])/r[k]
  let k = k + 1
end
let lo = vecmin(step)
let hi = vecmax(step)
let worst = hi-1
if 1-lo > worst
  let worst = 1-lo
end
let mono = 0
if lo > 0
  let mono = 1
end
let plo = vecmin(pct)
let phi = vecmax(pct)

* rppd: switch on resistance at code 0, its segment (2^k LSB plus the nominal on resistance) in parallel
let ron = vector(5)
let k = 0
let weight = 1
while k < 5
  let rseg = lsb*(weight + 0.02)
  let ron[k] = 1/(ip0[0]/vswp[k] - 1/rseg)
  let weight = weight*2
  let k = k + 1
end
let ronpct = 100*vecmax(ron)/lsb
let rz = r[0]
let rf = r[31]
echo "rppd array: R(0) to R(31) $&rz to $&rf ohm, steps $&lo to $&hi LSB, $&plo to $&phi %"
echo "rppd_worst_step_lsb = $&worst"
echo "rppd_monotonic = $&mono"
echo "rppd_step_min_pct = $&plo"
echo "rppd_step_max_pct = $&phi"
echo "rppd_switch_lsb_pct = $&ronpct"

* rhigh: steps against the mean step (one LSB) and against the resistance
let r = rh
let lsb = (r[31]-r[0])/31
let step = vector(31)
let pct = vector(31)
let k = 0
while k < 31
  let step[k] = (r[k+1]-r[k])/lsb
  let pct[k] = 100*(r[k+1]-r[k])/r[k]
  let k = k + 1
end
let lo = vecmin(step)
let hi = vecmax(step)
let worst = hi-1
if 1-lo > worst
  let worst = 1-lo
end
let mono = 0
if lo > 0
  let mono = 1
end
let plo = vecmin(pct)
let phi = vecmax(pct)

* rhigh: switch on resistance at code 0, its segment (2^k LSB plus the nominal on resistance) in parallel
let ron = vector(5)
let k = 0
let weight = 1
while k < 5
  let rseg = lsb*(weight + 0.02)
  let ron[k] = 1/(ih0[0]/vswh[k] - 1/rseg)
  let weight = weight*2
  let k = k + 1
end
let ronpct = 100*vecmax(ron)/lsb
let rz = r[0]
let rf = r[31]
echo "rhigh array: R(0) to R(31) $&rz to $&rf ohm, steps $&lo to $&hi LSB, $&plo to $&phi %"
echo "rhigh_worst_step_lsb = $&worst"
echo "rhigh_monotonic = $&mono"
echo "rhigh_step_min_pct = $&plo"
echo "rhigh_step_max_pct = $&phi"
echo "rhigh_switch_lsb_pct = $&ronpct"
.endc
.end
