* run_channel: one code of the whole channel on transistors at the photocurrent iin (make channel)
.options num_threads=1
.param iin=50n
* low range, unless the command sets mode
.param mode=1
* tstop: the preset (3.5 us), then 8.6 conversions of up to 1.15 times the ideal time, in the high
* range unless mode is low, and never past three overflows
.param tconv={(mode == 1 ? 1.6e-12 : 1.6e-11) / max(iin, 1e-12)}
.csparam tstop={min(4.2u + 8.6 * (1.15 * tconv + 0.5u), 4.2u + 3 * (32768 * 50n + 0.5u))}
.csparam half={vdd / 2}
* time steps of 5 ns at most in the range, as the channel bench; 20 ns below it, as the step bench
.csparam tmax={iin < 2n ? 20n : 5n}
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET FROM THE CONTROLLER, AS AFTER ANY RST_N
.param hold_pre=0
.include $ROOT/benches/channel_fixture.inc
* FORCE
Iph DETCOM IN {iin}
* END OF RUN: HALT rises 40 ns after VALID or OVF, once CODEV has settled
ahaltin [VALID OVF] [dh_valid dh_ovf] halt_adc
.model halt_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ahalt [dh_valid dh_ovf] dh_end halt_or
.model halt_or d_or rise_delay=40n fall_delay=10p
ahaltout [dh_end] [HALT] halt_dac
.model halt_dac dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
* MEASURE
.save v(VALID) v(OVF) v(CODEV) v(RANGE) v(RST) v(HALT) i(Vdd)
.control
stop when v(halt) gt 0.5
tran 5n $&tstop 0 $&tmax
let n = length(time) - 1
let code_n = v(codev)[n]
let ovf_n = v(ovf)[n] / (2 * $&half)
let range_n = v(range)[n] / (2 * $&half)
if v(halt)[n] gt 0.5
  meas tran t_a when v(rst)=$&half fall=1
  if ovf_n gt 0.5
    meas tran t_ovf when v(ovf)=$&half rise=1
    meas tran i_vdd avg i(Vdd) from=$&t_a to=$&t_ovf
    let ovf_at_us = t_ovf * 1e6
  else
    meas tran t_valid when v(valid)=$&half rise=1
    meas tran t_b when v(rst)=$&half fall=3
    meas tran i_vdd avg i(Vdd) from=$&t_a to=$&t_b
    let valid_at_us = t_valid * 1e6
  end
  let i_analog_ua = -i_vdd * 1e6
  echo "code = $&code_n"
  echo "ovf = $&ovf_n"
  echo "range = $&range_n"
  if ovf_n gt 0.5
    echo "ovf_at_us = $&ovf_at_us"
  else
    echo "valid_at_us = $&valid_at_us"
  end
  echo "i_analog_ua = $&i_analog_ua"
else
  echo "run_channel: no valid code and no overflow by the stop time"
end
.endc
.end
