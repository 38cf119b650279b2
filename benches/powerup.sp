* powerup: every flagged code after the channel powers up in the dark, then the light comes
.options num_threads=1
.param mode=1
.param i1={(case == 1 || case == 4) ? 50n : (case == 2 ? 200n : 20n)}
.param tlight={case == 3 ? 0 : (case == 4 ? 2m : 100u)}
* tramp: VDDA, DETCOM and the digital supply from 0 V; rst_n rises 1 us after them
.csparam tramp=1u trst=2u trst1=2.001u vddv={vdd} tlight={tlight} tref={case == 3 ? 2u : tlight}
.csparam tconv={1.6e-12 / i1}
.csparam tstop={case == 1 ? 800u : (case == 2 ? 400u : (case == 3 ? 1.6m : 2.7m))}
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET FROM THE CONTROLLER, AS AT EVERY POWER-UP
.param hold_pre=0
.include $ROOT/benches/channel_fixture.inc
* LOADS OF THE MACRO'S PINS: 20 fF on each switch line and on CMP, which drives a buffer's input
Crst RST 0 20f
Crstb RSTB 0 20f
Chi HI 0 20f
Chib HIB 0 20f
Ccmp CMP 0 20f
xbcmp CMP 0 0 VDIG VDIG CMPD sky130_fd_sc_hd__buf_2
* FORCE: light from tlight (case 3: 20 nA before and through the ramp)
Iph DETCOM IN PWL(0 {case == 3 ? i1 : 0} {tlight} {case == 3 ? i1 : 0} {tlight + 10n} {i1})
* MEASURE
.save v(VALID) v(CODEV) v(RANGE) v(IN) v(DETCOM) v(VDDA) v(xch.xcmi.x1) v(xch.xcmi.gp)
.control
alter @vdd[pwl] = [ 0 0 $&tramp $&vddv ]
alter @vdet[pwl] = [ 0 0 $&tramp $&vddv ]
alter @vdig[pwl] = [ 0 0 $&tramp $&vddv ]
alter @vrstn[pwl] = [ 0 0 $&trst 0 $&trst1 $&vddv ]
tran 5n $&tstop 0 20n
let top = vddv * 0.99
* a flagged code: CODEV while VALID is high, after the light
let flag = (v(valid) gt top) * (time gt tlight)
meas tran code_settled find v(codev) when v(valid)=$&top fall=last
meas tran t_settled when v(valid)=$&top fall=last
meas tran t_first when v(valid)=$&top td=$&tlight rise=1
let err = abs(v(codev) - code_settled) / code_settled * 100 * flag
let flagged_err_pct = vecmax(err)
let hi_part = v(codev) * flag
let lo_part = v(codev) * flag + 1e6 * (1 - flag)
let code_max = vecmax(hi_part)
let code_min = vecmin(lo_part)
let far_hi = (code_max - 640) gt (640 - code_min)
let code_far = far_hi * code_max + (1 - far_hi) * code_min
let det_v = v(detcom) - v(in)
meas tran in_light find det_v at=$&tref
let in_below_mv = in_light * 1e3
let t_first_us = (t_first - tlight) * 1e6
echo "code_settled = $&code_settled"
echo "t_first_us = $&t_first_us"
echo "in_below_mv = $&in_below_mv"
echo "code_max = $&code_max"
echo "code_min = $&code_min"
echo "code_far = $&code_far"
* the settled code must come two conversions or more after the first flagged one
if t_settled - t_first > 1.9 * tconv
  echo "flagged_err_pct = $&flagged_err_pct"
else
  echo "powerup: no settled code two conversions after the first flagged code"
end
.endc
.end
