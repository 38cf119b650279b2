GUSMIR leak: current leaked by VINT of gusmir_integ held at 0.8 V, reset off, in either range
* range = 0, the low range: HI low, HIB at vdd, C2 held at VSSA; range = 1, the high range: HI at
* vdd, HIB low, VC2 at VINT through M_HI. Prints i_leak_pa, the current of vhold, at gmin = 1e-15 S,
* and i_leak_gmin_pa, the same at ngspice's default gmin = 1e-12 S, as the channel benches see it;
* i_leak_switch_pa, what M_HI and M_HOLD add: i_leak_pa less the current of the same bias on the
* cell without them (benches/integ_twin.inc; budget 5 pA at 70 C).
.options num_threads=1 gmin=1e-15
.param range=0
.include $ROOT/benches/integ_twin.inc

* RESET OFF, VINT AT 0.8 V, THE RANGE
vssa  vssa  0     0
vrst  rst   0     0
vrstb rstb  0     {vdd}
vhi   hi    0     {range * vdd}
vhib  hib   0     {(1 - range) * vdd}
vhold vint  0     0.8
vtwin vintt 0     0.8

* DUT AND THE CELL WITHOUT THE SWITCHES
xdut vssa vint rst rstb hi hib gusmir_integ
xtwin vssa vintt rst rstb integ_twin

* MEASURE
.control
op
let i_leak_pa = abs(i(vhold)) * 1e12
let i_leak_switch_pa = (abs(i(vhold)) - abs(i(vtwin))) * 1e12
echo "i_leak_pa = $&i_leak_pa"
echo "i_leak_switch_pa = $&i_leak_switch_pa"
option gmin=1e-12
op
let i_leak_gmin_pa = abs(i(vhold)) * 1e12
echo "i_leak_gmin_pa = $&i_leak_gmin_pa"
.endc
.end
