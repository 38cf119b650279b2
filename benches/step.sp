* step: first valid code of the channel and its controller after a light step
.options num_threads=1
.param mode={case >= 6 ? 0 : 1}
.param i0={case == 3 ? 200n : (case == 6 ? 50n : (case == 7 ? 1u : 0))}
.param i1={(case == 1 || case == 4 || case == 7) ? 50n : (case == 3 ? 2n : (case == 6 ? 1u : 200n))}
.param tstep={case == 3 ? 20u : (case == 6 ? 180u : (case == 7 ? 100u : 5u))} pd={(case == 4 || case == 5) ? 1 : 0}
.param range1={case == 6 ? 1 : 0}
* tconv: one conversion after the step in the range of the light after it
.csparam tstep={tstep} tconv={(range1 ? 1.6e-11 : 1.6e-12) / i1} range1={range1}
.csparam tstop={(case == 1 || case == 4) ? 450u : (case == 3 ? 8m : (case == 6 ? 300u : (case == 7 ? 720u : 140u)))}
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET HELD OFF: dark is the operating point with no light, the state long after power-up
.param hold_pre=1
.include $ROOT/benches/channel_fixture.inc
* DETECTOR JUNCTION AND PAD DIODES, CASES 4 AND 5 (SCALED TO NOTHING IN CASES 1 TO 3)
* The detector's junction (anode IN, cathode DETCOM): saturation current 1 nA, ideality 1.5, the
* order of an InGaAs PIN monitor detector's dark current (doc/benches.md, step); held at 1 nA at every
* corner (EG = XTI = 0). The pad's ESD diodes: the kit's pad diode, 90 um2 and 132 um of perimeter.
Ddet IN DETCOM ddet
.model ddet D(IS={pd ? 1n : 1e-30} N=1.5 EG=0 XTI=0)
Xesdp IN VDDA sky130_fd_pr__diode_pd2nw_05v5 area={pd ? 90e-12 : 1e-24} perim={pd ? 132e-6 : 1e-12}
Xesdn 0 IN sky130_fd_pr__diode_pw2nd_05v5 area={pd ? 90e-12 : 1e-24} perim={pd ? 132e-6 : 1e-12}
* FORCE
Iph DETCOM IN PWL(0 {i0} {tstep} {i0} {tstep + 10n} {i1})
* MEASURE
.save v(VALID) v(CODEV) v(RANGE) v(IN) v(DETCOM) v(VDDA) v(xch.xcmi.x1) v(xch.xcmi.gp)
.control
* steps of 20 ns at most: the steady codes equal those of 5 ns steps (channel deck at tt)
tran 5n $&tstop 0 20n
let half = v(vdda)[0] / 2
meas tran code_first find v(codev) when v(valid)=$&half td=$&tstep fall=1
meas tran t_first when v(valid)=$&half td=$&tstep fall=1
meas tran code_settled find v(codev) when v(valid)=$&half fall=last
meas tran t_settled when v(valid)=$&half fall=last
meas tran range_first_v find v(range) when v(valid)=$&half td=$&tstep fall=1
meas tran range_settled_v find v(range) when v(valid)=$&half fall=last
let range_first = range_first_v gt half
let range_settled = range_settled_v gt half
let range_err = abs(range_first - range1)
meas tran vin_max max v(in) from=$&tstep
let p1_sd = v(in) - v(xch.xcmi.x1)
let p1_sg = v(in) - v(xch.xcmi.gp)
meas tran p1_sd_max max p1_sd
meas tran p1_sg_max max p1_sg
let p1_v_max = max(p1_sd_max, p1_sg_max)
let vin_max_mv = (vin_max - v(detcom)[0]) * 1e3
let t_first_us = (t_first - tstep) * 1e6
echo "code_first = $&code_first"
echo "code_settled = $&code_settled"
echo "t_first_us = $&t_first_us"
echo "vin_max_mv = $&vin_max_mv"
echo "p1_v_max = $&p1_v_max"
echo "range_first = $&range_first"
echo "range_settled = $&range_settled"
echo "range_err = $&range_err"
* the settled code must come two conversions or more after the first valid one
if t_settled - t_first > 1.9 * tconv
  let first_valid_err_pct = abs(code_first - code_settled) / code_settled * 100
  echo "first_valid_err_pct = $&first_valid_err_pct"
else
  echo "step: no settled code two conversions after the first valid code"
end
.endc
.end
