* curves dark: the whole channel with its controller in the dark, two conversions (datasheet)
.options num_threads=1
* low range
.param mode=1
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET HELD OFF: the operating point is the dark state long after power-up
.param hold_pre=1
.include $ROOT/benches/channel_fixture.inc
* FORCE: NO LIGHT
Iph DETCOM IN 0
* MEASURE
.save v(VALID) v(OVF) v(CODEV) v(xch.vint) v(VDDA)
.control
tran 5n 3.4m 0 20n
let half = v(vdda)[0] / 2
meas tran t_done when v(codev)=16383.5 rise=1
let t_read = t_done + 20n
meas tran code_dark find v(codev) at=$&t_read
meas tran ovf_v find v(ovf) at=$&t_read
meas tran vint_max max v(xch.vint)
meas tran valid_max_v max v(valid)
let ovf_dark = ovf_v / v(vdda)[0]
let vint_max_mv = vint_max * 1000
let t_done_ms = t_done * 1000
echo "code_dark = $&code_dark"
echo "ovf_dark = $&ovf_dark"
echo "t_done_ms = $&t_done_ms"
echo "vint_max_mv = $&vint_max_mv"
.endc
.end
