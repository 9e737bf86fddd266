bias_dac testbench: trim law, steps, output match, swing and own current over all sixteen codes

.include leaves.sp

* Each operating point of this bench needs gmin stepping, and its direct Newton step fails after
* hundreds of iterations first, so that step is skipped. KLU factors faster. No tolerance changes.
.option klu noopiter

.param code=0

* supply and PTAT reference
vdd vdd 0 {vdd}
vss vss 0 0
bref vdd nref I=10u*(temper+273.15)/300.15
vref nref iref 0

* thermometer code, static CMOS levels through 1 kOhm
* The control section sets each code by altering these sources, since a reset reloads the circuit.
vt0 t0 0 {vdd*(code>0)}
vt1 t1 0 {vdd*(code>1)}
vt2 t2 0 {vdd*(code>2)}
vt3 t3 0 {vdd*(code>3)}
vt4 t4 0 {vdd*(code>4)}
vt5 t5 0 {vdd*(code>5)}
vt6 t6 0 {vdd*(code>6)}
vt7 t7 0 {vdd*(code>7)}
vt8 t8 0 {vdd*(code>8)}
vt9 t9 0 {vdd*(code>9)}
vt10 t10 0 {vdd*(code>10)}
vt11 t11 0 {vdd*(code>11)}
vt12 t12 0 {vdd*(code>12)}
vt13 t13 0 {vdd*(code>13)}
vt14 t14 0 {vdd*(code>14)}
rt0 t0 therm_0 1k
rt1 t1 therm_1 1k
rt2 t2 therm_2 1k
rt3 t3 therm_3 1k
rt4 t4 therm_4 1k
rt5 t5 therm_5 1k
rt6 t6 therm_6 1k
rt7 t7 therm_7 1k
rt8 t8 therm_8 1k
rt9 t9 therm_9 1k
rt10 t10 therm_10 1k
rt11 t11 therm_11 1k
rt12 t12 therm_12 1k
rt13 t13 therm_13 1k
rt14 t14 therm_14 1k

xdut iref therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7
+ therm_8 therm_9 therm_10 therm_11 therm_12 therm_13 therm_14 ib1 ib2 ib3 ib4 vdd vss bias_dac

* each output into the ib input of a gm_cell, low range, on a supply of its own
* The cells' inputs sit at vcm through 1 kOhm. Their outputs are held at vcm, as in the gm_cell
* bench: on capacitors alone every point of the swing sweeps needed gmin stepping.
vload vddl 0 {vdd}
vcmref cmref 0 0.9
rcm cmref vcm 1k
vm1 ib1 load1 0
vm2 ib2 load2 0
vm3 ib3 load3 0
vm4 ib4 load4 0
rp1 vcm inp1 1k
rn1 vcm inn1 1k
rp2 vcm inp2 1k
rn2 vcm inn2 1k
rp3 vcm inp3 1k
rn3 vcm inn3 1k
rp4 vcm inp4 1k
rn4 vcm inn4 1k
xg1 inp1 inn1 outp1 outn1 dp1 dn1 vcm cm1 cm1 load1 vss vddl vddl vss gm_cell
xg2 inp2 inn2 outp2 outn2 dp2 dn2 vcm cm2 cm2 load2 vss vddl vddl vss gm_cell
xg3 inp3 inn3 outp3 outn3 dp3 dn3 vcm cm3 cm3 load3 vss vddl vddl vss gm_cell
xg4 inp4 inn4 outp4 outn4 dp4 dn4 vcm cm4 cm4 load4 vss vddl vddl vss gm_cell
vop1 outp1 cmref 0
von1 outn1 cmref 0
vop2 outp2 cmref 0
von2 outn2 cmref 0
vop3 outp3 cmref 0
von3 outn3 cmref 0
vop4 outp4 cmref 0
von4 outn4 cmref 0

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vm4) i(vdd) i(vref) v(vdd) v(ib1) v(ib2) v(ib3) v(ib4)

* all sixteen codes
let ib1 = vector(16)
let ib2 = vector(16)
let ib3 = vector(16)
let ib4 = vector(16)
let isup = vector(16)
let iin = vector(16)
let vib1 = vector(16)
let vib2 = vector(16)
let vib3 = vector(16)
let vib4 = vector(16)
let supply = @vdd[dc]
let vsup = 0
let k = 0
while k < 16
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let level = const.supply * (const.k gt $b)
    alter vt$b dc = $&level
  end
  op
  let const.ib1[k] = i(vm1)
  let const.ib2[k] = i(vm2)
  let const.ib3[k] = i(vm3)
  let const.ib4[k] = i(vm4)
  let const.isup[k] = -i(vdd)
  let const.iin[k] = i(vref)
  let const.vib1[k] = v(ib1)
  let const.vib2[k] = v(ib2)
  let const.vib3[k] = v(ib3)
  let const.vib4[k] = v(ib4)
  let const.vsup = v(vdd)
  let k = k + 1
end
setplot const

* trim law, the output farthest from 0.5 and 2 iref
let ends0 = vector(4)
let ends15 = vector(4)
let ends0[0] = ib1[0] / iin[0]
let ends0[1] = ib2[0] / iin[0]
let ends0[2] = ib3[0] / iin[0]
let ends0[3] = ib4[0] / iin[0]
let ends15[0] = ib1[15] / iin[15]
let ends15[1] = ib2[15] / iin[15]
let ends15[2] = ib3[15] / iin[15]
let ends15[3] = ib4[15] / iin[15]
let ratio_lo = ends0[0]
let ratio_hi = ends15[0]
let j = 1
while j < 4
  if abs(ends0[j] - 0.5) > abs(ratio_lo - 0.5)
    let ratio_lo = ends0[j]
  end
  if abs(ends15[j] - 2) > abs(ratio_hi - 2)
    let ratio_hi = ends15[j]
  end
  let j = j + 1
end

* code-to-code steps of every output
let steps1 = ib1[1,15] / ib1[0,14]
let steps2 = ib2[1,15] / ib2[0,14]
let steps3 = ib3[1,15] / ib3[0,14]
let steps4 = ib4[1,15] / ib4[0,14]
let largest = vecmax(steps1)
let smallest = vecmin(steps1)
foreach o 2 3 4
  let these = steps{$o}
  if vecmax(these) > largest
    let largest = vecmax(these)
  end
  if vecmin(these) < smallest
    let smallest = vecmin(these)
  end
end
let step_max_pct = 100 * (largest - 1)
let step_min_pct = 100 * (smallest - 1)

* spread of the four outputs at each code
let top = ib1
let bottom = ib1
foreach o 2 3 4
  let above = ib{$o} gt top
  let top = above * ib{$o} + (1 - above) * top
  let below = ib{$o} lt bottom
  let bottom = below * ib{$o} + (1 - below) * bottom
end
* Rounded to 1 ppm, so that a run without mismatch prints 0 rather than solver noise.
let match_pct = 1e-4 * floor(1e6 * vecmax(4 * (top - bottom) / (ib1 + ib2 + ib3 + ib4)) + 0.5)

* own current at code 8: iref and the inner branches, outputs excluded
let idd_ua = 1e6 * (isup[8] - ib1[8] - ib2[8] - ib3[8] - ib4[8])

* output swing from 0.3 V to vdd - 0.45 V, at the lowest and highest code
* The window is required at ss, -40 C and 1.62 V. Elsewhere it is printed for reference only.
* Steps of 50 mV: every point of these sweeps needs gmin stepping, so each sweep covers only the
* part of the grid from -0.9 V to 0.9 V where the output can lie in the window, from one step
* below to one step above, as placed by the output's level at the code's operating point. The
* output rises with vm, so when the first and last points lie outside the window, every point
* inside it was swept. Otherwise the whole grid is swept.
let swing_pct = 0
let window_top = vsup - 0.45
foreach c 0 15
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let level = const.supply * ($c gt $b)
    alter vt$b dc = $&level
  end
  foreach o 1 2 3 4
    let levels = const.vib{$o}
    let low = floor((1.2 - levels[$c]) / 0.05) - 1
    let high = ceil((const.window_top + 0.9 - levels[$c]) / 0.05) + 1
    if low < 0
      let low = 0
    end
    if high > 36
      let high = 36
    end
    let first = -0.9 + 0.05 * low
    let last = -0.9 + 0.05 * high
    dc vm{$o} $&first $&last 0.05
    let swept = v(ib{$o})
    if (swept[0] ge 0.3) or (swept[length(swept) - 1] le const.window_top)
      dc vm{$o} -0.9 0.9 0.05
    end
    let nominal = const.ib{$o}
    let inside = (v(ib{$o}) ge 0.3) * (v(ib{$o}) le const.window_top)
    let worst = 100 * vecmax(inside * abs(i(vm{$o}) / nominal[$c] - 1))
    if worst > const.swing_pct
      let const.swing_pct = worst
    end
    setplot const
  end
end

print ratio_lo ratio_hi step_max_pct step_min_pct match_pct idd_ua swing_pct
.endc

.end
