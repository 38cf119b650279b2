* run_channel: one code of the whole channel on transistors at the photocurrent iin (make channel)
* FORCE
* iin from the command line (make channel IIN=...); the controller flags no code for two
* conversions after rst_n, so the third conversion gives the first valid code.
.options num_threads=1
.param iin=50n tconv={1.6e-12 / iin}
.include $ROOT/benches/channel_fixture.inc
Iph DETCOM IN {iin}
* PROBE
.tran 5n {0.7u + 3.6 * (1.15 * tconv + 0.5u)}
.save v(VALID) v(OVF) v(CODEV) i(Vdd)
.meas tran code FIND v(CODEV) WHEN v(VALID)={vdd/2} FALL=1
.meas tran ovf FIND v(OVF) WHEN v(VALID)={vdd/2} FALL=1
.meas tran valid_at_s WHEN v(VALID)={vdd/2} FALL=1
.meas tran valid_at_us PARAM='valid_at_s * 1e6'
.meas tran i_vdd AVG i(Vdd) FROM=0.7u TO={0.7u + 2 * tconv}
.meas tran i_analog_ua PARAM='-i_vdd * 1e6'
.end
