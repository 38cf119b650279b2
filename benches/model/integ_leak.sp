* model integ_leak: current leaked by VINT of gusmir_integ held at 0.8 V, reset off, one range
.options num_threads=1 gmin=1e-15
.param hi=0
* RESET OFF, RANGE, VINT AT 0.8 V
vssa  vssa  0     0
vrst  rst   0     0
vrstb rstb  0     {vdd}
vhi   vhi   0     {hi * vdd}
vhib  vhib  0     {(1 - hi) * vdd}
vhold vint  0     0.8
* DUT
xdut vssa vint rst rstb vhi vhib gusmir_integ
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
