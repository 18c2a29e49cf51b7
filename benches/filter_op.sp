free filter operating point
* DAC inputs at plus full scale through the DAC's source impedance, clock stopped, code 16

* supplies and bias
Vdd vdd 0 {vdd}
Ib vdd ib 10u
Vcm vcm0 0 1.65
Rcm vcm0 vcm 10
Xb ib nb pb nc pc nt c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias

* code 16 and the mode lines, each pair through its driver impedance
Vhi hi 0 {vdd}
Rc4 hi c4 1k
Rc3 c3 0 1k
Rc2 c2 0 1k
Rc1 c1 0 1k
Rc0 c0 0 1k
Rc4b c4b 0 1k
Rc3b hi c3b 1k
Rc2b hi c2b 1k
Rc1b hi c1b 1k
Rc0b hi c0b 1k
Rcal cal 0 1k
Rcalb hi calb 1k
Vhold holds 0 {vdd}
Ehold holdbs 0 vdd holds 1
Rhold holds hold 1k
Rholdb holdbs holdb 1k

* inputs at rest, DACs at plus full scale through 300 ohm
Ri1 inip vcm 1k
Ri2 inin vcm 1k
Ri3 inqp vcm 1k
Ri4 inqn vcm 1k
Vrp refp 0 2.1
Vrn refn 0 1.2
Rd1 refp dip 300
Rd2 refn din 300
Rd3 refp dqp 300
Rd4 refn dqn 300

* quantizer input load
Cy1 yip 0 50f
Cy2 yin 0 50f
Cy3 yqp 0 50f
Cy4 yqn 0 50f

* At -40 C the pivots of nodes held only by leakage fall below the default pivtol (1e-13), and
* factoring then dominates, as in node_cap: the ss_cold run passed its 20 minutes. With pivtol
* 1e-18 it takes under 4 minutes, and the tt figures are unchanged to the last printed digit.
.option pivtol=1e-18

.include $ROOT/analog/filter.spice
Xfilt inip inin inqp inqn dip din dqp dqn yip yin yqp yqn vcm c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b
+ cal calb hold holdb nb pb nc pc nt vdd 0 filter

.control
set num_threads=1

* at rest with hold asserted: supply current of filter and bias
op
let vdd_level = v(vdd)
let idd = -i(vdd)*1e3
echo "filter and bias at rest, hold asserted: $&idd mA from vdd"
echo "idd_ma = $&idd"

* Release hold by a DC sweep of its level, each point starting from the last. Newton does not
* find the free filter from its own start (gmin and source stepping both fail), but the held
* filter is found at once and the solution follows the reset switches as they open. Steps of
* 50 mV lost the solution near 2.6 V, and with gm1 and gm2 at a quarter 20 mV steps lost it at
* 2.56 V at ss_cold ("trouble with node ib"), so the sweep takes 10 mV steps.
dc vhold $&vdd_level 0 -0.01
let n = length(v(holds))
let hend = v(holds)[n-1]
if abs(hend) > 1e-6
  echo "free filter: the hold sweep stopped at $&hend V"
  quit 1
end
let cms = vector(4)
let k = 0
foreach pair s1i s1q s2i s2q
  let cm = (v(xfilt.$pair{}p)[n-1]+v(xfilt.$pair{}n)[n-1])/2
  let dm = v(xfilt.$pair{}p)[n-1]-v(xfilt.$pair{}n)[n-1]
  let cms[k] = cm
  echo "$pair: common mode $&cm V, differential $&dm V"
  let k = k + 1
end
let idd2 = -i(vdd)[n-1]*1e3
echo "free filter: supply $&idd2 mA"
let worst = 1e3*vecmax(abs(cms-1.65))
echo "cm_error_mv = $&worst"
.endc
.end
