* run_channel: one code of the whole channel on transistors at the photocurrent iin (make channel)
* Prints code, ovf and valid_at_us of the first valid code (the third conversion), and i_analog_ua,
* the current of Vdd averaged from the first reset release to the third.
.options num_threads=1
.param iin=50n tconv={1.6e-12 / iin}
.csparam tstop={0.7u + 3.6 * (1.15 * tconv + 0.5u)}
* SUPPLIES, CONTROLLER AND PHOTODIODE
.include $ROOT/benches/channel_fixture.inc
* FORCE
Iph DETCOM IN {iin}
* MEASURE
.save v(VALID) v(OVF) v(CODEV) v(RST) v(VDDA) i(Vdd)
.control
tran 5n $&tstop
let half = v(vdda)[0] / 2
meas tran code find v(codev) when v(valid)=$&half fall=1
meas tran ovf find v(ovf) when v(valid)=$&half fall=1
meas tran valid_at_s when v(valid)=$&half fall=1
meas tran t_a when v(rst)=$&half fall=1
meas tran t_b when v(rst)=$&half fall=3
meas tran i_vdd avg i(Vdd) from=$&t_a to=$&t_b
let valid_at_us = valid_at_s * 1e6
let i_analog_ua = -i_vdd * 1e6
echo "valid_at_us = $&valid_at_us"
echo "i_analog_ua = $&i_analog_ua"
.endc
.end
