* supply: analog supply current of the channel at 200 nA, averaged over whole conversions
* FORCE
* One source, Vdd, feeds gusmir_channel's VDDA and the bench reference IREF; the photodiode
* (DETCOM) and the controller (VDIG) have their own and are not counted.
.options num_threads=1
.include $ROOT/benches/channel_fixture.inc
Iph DETCOM IN 200n
* PROBE
* from the first valid pulse to the third: two whole conversion cycles, reset included
.save v(VALID) v(VDDA) i(Vdd)
.control
tran 5n 50u
let half = v(vdda)[0] / 2
meas tran t_a when v(valid)=$&half rise=1
meas tran t_b when v(valid)=$&half rise=3
meas tran i_avg avg i(Vdd) from=$&t_a to=$&t_b
let i_analog_ua = -i_avg * 1e6
echo "i_analog_ua = $&i_analog_ua"
.endc
.end
