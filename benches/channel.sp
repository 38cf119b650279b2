* channel: codes of the whole channel on transistors with its controller, at 50 nA and 200 nA
* FORCE
* 50 nA from the operating point; a latch on VALID (SEL) steps the photocurrent to 200 nA at the
* first valid code (the controller flags none for two conversions after rst_n).
.options num_threads=1
.include $ROOT/benches/channel_fixture.inc
Bsel 0 SEL I = (v(VALID) > {vdd/2}) * (v(SEL) < 1) * 100u
Csel SEL 0 1p
Rsel SEL 0 1e12
Iph DETCOM IN 50n
Bph DETCOM IN I = 150n * (v(SEL) > 0.5)
* PROBE
* code_50n: the first valid code. code_200n: the fourth code after the step, once the CMI loop
* has settled from it (code_200n_first, the first, is the light-step case of design review R15).
.tran 5n 170u
.save v(VALID) v(OVF) v(CODEV) v(SEL) v(xch.vint) v(CMP)
.meas tran code_50n FIND v(CODEV) WHEN v(VALID)={vdd/2} FALL=1
.meas tran code_200n_first FIND v(CODEV) WHEN v(VALID)={vdd/2} FALL=2
.meas tran code_200n FIND v(CODEV) WHEN v(VALID)={vdd/2} FALL=5
.meas tran code_ratio PARAM='code_50n / code_200n'
.end
