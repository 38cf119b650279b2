* channel: codes of the whole channel on transistors with its controller, at 50 nA and 200 nA
.options num_threads=1
* low range: the locked rows are set there
.param mode=1
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET HELD OFF: the operating point is the lit state long after power-up
.param hold_pre=1
.include $ROOT/benches/channel_fixture.inc
* STEP LATCH ON VALID
Bsel 0 SEL I = (v(VALID) > {vdd/2}) * (v(SEL) < 1) * 100u
Csel SEL 0 1p
Rsel SEL 0 1e12
* FORCE
Iph DETCOM IN 50n
Bph DETCOM IN I = 150n * (v(SEL) > 0.5)
* MEASURE
.tran 5n 260u
.save v(VALID) v(OVF) v(CODEV) v(SEL) v(xch.vint) v(CMP)
.meas tran code_50n FIND v(CODEV) WHEN v(VALID)={vdd/2} FALL=1
.meas tran code_200n_first FIND v(CODEV) WHEN v(VALID)={vdd/2} FALL=2
.meas tran code_200n FIND v(CODEV) WHEN v(VALID)={vdd/2} FALL=5
.meas tran code_ratio PARAM='code_50n / code_200n'
.end
