* supply: analog supply current of the channel at 200 nA, averaged over whole conversions
.options num_threads=1
* low range: the locked rows are set there
.param mode=1
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET HELD OFF: the operating point is the lit state long after power-up
.param hold_pre=1
.include $ROOT/benches/channel_fixture.inc
* FORCE
Iph DETCOM IN 200n
* MEASURE
.save v(VALID) v(VDDA) i(Vdd)
.control
tran 5n 80u
let half = v(vdda)[0] / 2
meas tran t_a when v(valid)=$&half rise=1
meas tran t_b when v(valid)=$&half rise=3
meas tran i_avg avg i(Vdd) from=$&t_a to=$&t_b
let i_analog_ua = -i_avg * 1e6
echo "i_analog_ua = $&i_analog_ua"
.endc
.end
