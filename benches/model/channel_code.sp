* model channel_code: the transistor channel with its controller at the photocurrent iin
* Writes channel.txt: RST, CODEV and OVF for nconv conversions from the operating point.
* gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not
.options num_threads=1 gmin=1e-15
.param iin=50n nconv=2
* tstop: nconv conversions of up to 1.3 times the ideal time, with their resets
.csparam tstop={1u + nconv * (1.3 * 1.6e-12 / iin + 0.6u)}
* low range: the locked rows are set there
.param mode=1
* SUPPLIES, CONTROLLER AND PHOTODIODE
.include $ROOT/benches/channel_fixture.inc
* FORCE
Iph DETCOM IN {iin}
* MEASURE
.save v(RST) v(CODEV) v(OVF)
.control
tran 5n $&tstop
set wr_vecnames
set wr_singlescale
wrdata channel.txt v(rst) v(codev) v(ovf)
.endc
.end
