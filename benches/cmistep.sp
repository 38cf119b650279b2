* cmistep: overshoot of gusmir_cmi's output current after +10% and -10% light steps
.options num_threads=1 method=gear
.param iph=20n w={4.8e-12 / iph} tr=10n big=0
* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
* PHOTODIODE AND LIGHT STEPS
Iph DETCOM IN PWL(0 {iph} {w} {iph} {w + tr} {1.1 * iph} {2 * w} {1.1 * iph} {2 * w + tr} {iph})
Istep DETCOM IN PWL(0 0 50u 0 {50u + tr} {big * 198n} 300u {big * 198n} {300u + tr} 0)
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
* DUT, IOUT AT 0.4 V
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi
* MEASURE
.control
* OVERSHOOT ON +-10% STEPS
let worst = 0
let p1_worst = 0
foreach i 2n 20n 200n
  alterparam iph = $i
  reset
  let w = 4.8e-12 / $i
  let t1 = 0.999 * w
  let t2 = 1.999 * w
  let t3 = 2.999 * w
  let tstep = w / 2000
  let tstop = 3 * w
  tran $&tstep $&tstop
  let io = i(Vout)
  meas tran i0 find io at=$&t1
  meas tran i1 find io at=$&t2
  meas tran i2 find io at=$&t3
  meas tran ipk max io from=$&w to=$&t2
  meas tran imin min io from=$&t2 to=$&t3
  let up = 100 * (ipk - i1) / (i1 - i0)
  let dn = 100 * (i2 - imin) / (i1 - i2)
  let os = up
  if dn > up
    let os = dn
  end
  echo "overshoot_pct_$i = $&os"
  if os > const.worst
    let const.worst = os
  end
  let p1_v = max(maximum(v(in) - v(xdut.x1)), maximum(v(in) - v(xdut.gp)))
  if p1_v > const.p1_worst
    let const.p1_worst = p1_v
  end
end
echo "overshoot_pct = $&const.worst"
* DETECTOR EXCURSION ON THE LIGHT STEP
alterparam iph = 2n
alterparam big = 1
reset
tran 0.25u 1.5m
let vx = abs(v(detcom) - v(in)) * 1000
meas tran vin_step_mv max vx from=40u to=1.5m
let p1_v = max(maximum(v(in) - v(xdut.x1)), maximum(v(in) - v(xdut.gp)))
if p1_v > const.p1_worst
  let const.p1_worst = p1_v
end
echo "p1_v_max = $&const.p1_worst"
.endc
.end
