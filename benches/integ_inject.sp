GUSMIR integ_inject: reset charge injection and reset hold of gusmir_integ
* Prints inj_mv (signed step of VINT at release, 50 nA; budget +-2 mV), inj_dark_mv (the same, no
* current), vint_reset_mv (VINT after 400 ns of reset at 250 nA, from VINT = vdd), c_vint_pf, c_int_pf.
.options num_threads=1 reltol=1e-5
.param trel=400n tedge=1n tskew=0

* SUPPLY AND RESET
vssa  vssa 0 0
vrst  rst  0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vrstb rstb 0 pwl(0 0 {trel+tskew} 0 {trel+tskew+tedge} {vdd})

* DUT, THREE COPIES ON ONE RESET
xa vssa va rst rstb gusmir_integ
ia 0 va 50n
xb vssa vb rst rstb gusmir_integ
xc vssa vc rst rstb gusmir_integ
ic 0 vc 250n
.ic v(vc)={vdd}

.csparam trel={trel} tedge={tedge}

* MEASURE
.control
let tstop = trel + 400n
tran 0.1n $&tstop 0 0.5n
let tb = trel - 1n
let t1 = trel + 100n
let t2 = trel + 300n
meas tran va0 find v(va) at=$&tb
meas tran va1 find v(va) at=$&t1
meas tran va2 find v(va) at=$&t2
meas tran vb0 find v(vb) at=$&tb
meas tran vb1 find v(vb) at=$&t1
meas tran vc0 find v(vc) at=$&tb
let slope = (va2 - va1) / (t2 - t1)
let inj_mv = (va1 - slope * (t1 - trel - tedge/2) - va0) * 1e3
let inj_dark_mv = (vb1 - vb0) * 1e3
let vint_reset_mv = vc0 * 1e3
let c_vint_pf = 50n / slope * 1e12
let c_int_pf = @c.xa.xc_int.c1[capacitance] * 1e12
echo "inj_mv = $&inj_mv"
echo "inj_dark_mv = $&inj_dark_mv"
echo "vint_reset_mv = $&vint_reset_mv"
echo "c_vint_pf = $&c_vint_pf"
echo "c_int_pf = $&c_int_pf"
.endc
.end
