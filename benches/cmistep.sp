* cmistep: overshoot of gusmir_cmi's output current after +10% and -10% light steps
* FORCE
* The photodiode bench model (current source, 5 pF, 1 GOhm) between DETCOM and IN; the current
* steps from I to 1.1 I at W and back to I at 2 W, with 10 ns edges, for I = 2, 20 and 200 nA.
* W = 4.8 pC / I (2.4 ms at 2 nA, 24 us at 200 nA) holds several periods of the loop's ringing.
.options num_threads=1 method=gear
.param iph=20n w={4.8e-12 / iph} tr=10n
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
Iph DETCOM IN PWL(0 {iph} {w} {iph} {w + tr} {1.1 * iph} {2 * w} {1.1 * iph} {2 * w + tr} {iph})
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
* DUT, IOUT held at 0.4 V (the middle of VINT's ramp)
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED gusmir_cmi
* PROBE
* overshoot past the value at the end of each step's window, in % of the step
.control
let worst = 0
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
end
echo "overshoot_pct = $&const.worst"
.endc
.end
