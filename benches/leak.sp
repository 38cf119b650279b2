GUSMIR leak: current leaked by VINT of gusmir_integ held at 0.8 V, reset off, in either range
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
