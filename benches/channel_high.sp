* channel_high: the whole channel on transistors in the high range, and its calibrate mode
.options num_threads=1
.param mode={case == 1 ? 2 : 3}
.csparam tstop={case == 1 ? 540u : 560u}
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET HELD OFF: the operating point is the lit state long after power-up
.param hold_pre=1
.include $ROOT/benches/channel_fixture.inc
* VALID COUNTER: one volt a valid pulse (20 uA for the pulse's 50 ns into 1 pF)
Bnv 0 NV I = (v(VALID) > {vdd/2}) * 20u
Cnv NV 0 1p
Rnv NV 0 1e12
* FORCE
Iph DETCOM IN {case == 1 ? 2u : 100n}
.param kstep={case == 1 ? 1 : 0}
Bph DETCOM IN I = kstep * (-1u * (v(NV) > 0.5) - 0.8u * (v(NV) > 1.5))
* MEASURE
.save v(VALID) v(CODEV) v(RANGE) v(NV) v(RST) v(VDDA) i(Vdd)
.csparam case={case}
.control
tran 5n $&tstop
let half = v(vdda)[0] / 2
if case = 1
  meas tran code_2u find v(codev) when v(valid)=$&half fall=1
  meas tran code_1u find v(codev) when v(valid)=$&half fall=2
  meas tran code_200n find v(codev) when v(valid)=$&half fall=4
  meas tran t_200n when v(valid)=$&half fall=4
  let t_200n_us = t_200n * 1e6
  let code_ratio_high = code_200n / code_2u
  echo "code_2u = $&code_2u"
  echo "code_1u = $&code_1u"
  echo "code_200n = $&code_200n"
  echo "t_200n_us = $&t_200n_us"
  echo "code_ratio_high = $&code_ratio_high"
  * supply at 2 uA: the second and third conversions, each from the reset that starts it
  meas tran t_a when v(rst)=$&half rise=1
  meas tran t_b when v(rst)=$&half rise=3
  meas tran i_avg avg i(Vdd) from=$&t_a to=$&t_b
  let i_vdda_2u_ua = -i_avg * 1e6
  echo "i_vdda_2u_ua = $&i_vdda_2u_ua"
else
  meas tran code_a find v(codev) when v(valid)=$&half fall=1
  meas tran range_a find v(range) when v(valid)=$&half fall=1
  meas tran code_b find v(codev) when v(valid)=$&half fall=2
  meas tran range_b find v(range) when v(valid)=$&half fall=2
  if range_a gt half and range_b lt half
    let code_cal_hi = code_a
    let code_cal_lo = code_b
  else
    if range_a lt half and range_b gt half
      let code_cal_lo = code_a
      let code_cal_hi = code_b
    else
      echo "channel_high: the first two flagged codes of calibrate are not one of each range"
      quit 1
    end
  end
  let range_ratio = code_cal_hi / code_cal_lo
  echo "code_cal_lo = $&code_cal_lo"
  echo "code_cal_hi = $&code_cal_hi"
  echo "range_ratio = $&range_ratio"
end
.endc
.end
