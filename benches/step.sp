* step: first valid code of the channel and its controller after a light step (design review R11, R15)
* case 1: dark, then 50 nA at 5 us. case 2: dark, then 200 nA at 5 us. case 3: 200 nA, then 2 nA at 20 us.
* Dark is the operating point with no light. Edges 10 ns. The settled code is the last valid code of
* the run, at least two conversions after the first. Prints first_valid_err_pct = 100 |first - settled|
* / settled, code_first, code_settled, t_first_us (after the step) and vin_max_mv (largest V(IN) - V(DETCOM)).
.options num_threads=1
.param i0={case == 3 ? 200n : 0} i1={case == 1 ? 50n : (case == 2 ? 200n : 2n)}
.param tstep={case == 3 ? 20u : 5u}
.csparam tstep={tstep} tconv={1.6e-12 / i1}
.csparam tstop={case == 1 ? 450u : (case == 2 ? 140u : 6m)}
* SUPPLIES, CONTROLLER AND PHOTODIODE
.include $ROOT/benches/channel_fixture.inc
* FORCE
Iph DETCOM IN PWL(0 {i0} {tstep} {i0} {tstep + 10n} {i1})
* MEASURE
.save v(VALID) v(CODEV) v(IN) v(DETCOM) v(VDDA)
.control
* steps of 20 ns at most: the steady codes equal those of 5 ns steps (channel deck at tt)
tran 5n $&tstop 0 20n
let half = v(vdda)[0] / 2
meas tran code_first find v(codev) when v(valid)=$&half td=$&tstep fall=1
meas tran t_first when v(valid)=$&half td=$&tstep fall=1
meas tran code_settled find v(codev) when v(valid)=$&half fall=last
meas tran t_settled when v(valid)=$&half fall=last
meas tran vin_max max v(in) from=$&tstep
let vin_max_mv = (vin_max - v(detcom)[0]) * 1e3
let t_first_us = (t_first - tstep) * 1e6
echo "code_first = $&code_first"
echo "code_settled = $&code_settled"
echo "t_first_us = $&t_first_us"
echo "vin_max_mv = $&vin_max_mv"
* the settled code must come two conversions or more after the first valid one
if t_settled - t_first > 1.9 * tconv
  let first_valid_err_pct = abs(code_first - code_settled) / code_settled * 100
  echo "first_valid_err_pct = $&first_valid_err_pct"
else
  echo "step: no settled code two conversions after the first valid code"
end
.endc
.end
