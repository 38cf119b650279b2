* model channel_code: the transistor channel with its controller at the photocurrent iin
.options num_threads=1 gmin=1e-15
.param iin=50n nconv=2 mode=1
* tstop: nconv conversions of up to 1.3 times the ideal time, with their resets (16 cycles and its
* wait for the comparator in the high range, 8 in the low)
.csparam tstop={1u + nconv * (1.3 * (mode == 2 ? 16e-12 : 1.6e-12) / iin + (mode == 2 ? 1u : 0.6u))}
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET HELD OFF: the operating point is the lit state long after power-up
.param hold_pre=1
.include $ROOT/benches/channel_fixture.inc
* FORCE
Iph DETCOM IN {iin}
* MEASURE
.save v(RST) v(CODEV) v(OVF) v(HI)
.control
tran 5n $&tstop
set wr_vecnames
set wr_singlescale
wrdata channel.txt v(rst) v(codev) v(ovf) v(hi)
.endc
.end
