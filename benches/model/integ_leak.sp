* model integ_leak: current leaked by VINT of gusmir_integ held at 0.8 V, reset off
* Prints an integ_leak row: i_leak at gmin = 1e-15 S and i_leak_gmin at ngspice's default 1e-12 S.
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
let i_leak = -i(vhold)
set leak_text = "$&i_leak"
option gmin=1e-12
op
let i_leak_gmin = -i(vhold)
echo "integ_leak i_leak = $leak_text i_leak_gmin = $&i_leak_gmin"
.endc
.end
