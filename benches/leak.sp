GUSMIR leak: current leaked by VINT of gusmir_integ held at 0.8 V, reset off
* Prints i_leak_pa, the current of vhold with reset off, at gmin = 1e-15 S, and i_leak_gmin_pa,
* the same at ngspice's default gmin = 1e-12 S, as the channel benches see it.
.options num_threads=1 gmin=1e-15

* RESET OFF, VINT AT 0.8 V
vssa  vssa  0     0
vrst  rst   0     0
vrstb rstb  0     {vdd}
vhold vint  0     0.8

* DUT
xdut vssa vint rst rstb 0 rstb gusmir_integ

* MEASURE
.control
op
let i_leak_pa = abs(i(vhold)) * 1e12
echo "i_leak_pa = $&i_leak_pa"
option gmin=1e-12
op
let i_leak_gmin_pa = abs(i(vhold)) * 1e12
echo "i_leak_gmin_pa = $&i_leak_gmin_pa"
.endc
.end
