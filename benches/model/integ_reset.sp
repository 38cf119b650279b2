* model integ_reset: the on-resistance of gusmir_integ's reset switch and of its hold switch
.options num_threads=1 gmin=1e-15
.param trst=10n tedge=10p
* RESET AND RANGE
vssa  vssa 0 0
vrst  rst  0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
vrstb rstb 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
vlo   vlo  0 0
vhi   vhi  0 {vdd}
vhib  hib  0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
* DUT: M_RST ON C1 (xa), M_HOLD ON C2 (xb, reset off)
xa vssa va rst rstb vlo vhi gusmir_integ
xb vssa vb vlo vhi vlo hib gusmir_integ
.ic v(va)=0.82 v(xb.vc2)=0.82
* MEASURE
.control
tran 0.1n 1u 0 0.5n
set wr_vecnames
set wr_singlescale
wrdata reset.txt v(va) v(xb.vc2)
.endc
.end
