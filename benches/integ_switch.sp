GUSMIR integ_switch: on-resistance of the range switch and the load of both switches on VINT
* Prints ron_kohm: M_HI's R_on with VINT and VC2 at 0.8 V and HI at 1.62 V, the bottom of the
* supply at every corner (budget 5 kOhm, design review R30). In the high range (HIB low, reset off)
* VINT steps by 2 mV in 1 ns, up on xa and down on xe; once the edge is over, C1 draws nothing and
* the current of the source is what flows through M_HI into C2: R_on = (V(VINT) - V(VC2)) / I,
* 20 ns after the edge, the mean of the two steps (which cancels the step's own first-order term).
* load_ff: the capacitance that M_HI and M_HOLD put on VINT in the low range (HI 0, HIB at vdd),
* VINT at 0.4 V (budget 8 fF), by .ac at 100 kHz: load_hi_ff, VINT to HI, from the current of HI's
* source on xb; load_vc2_ff, VINT to VC2, from the divider that it makes with VC2's own
* capacitance when both switches are off (xc): C = k / (1 - k) * C(VC2), k = v(VC2) / v(VINT),
* C(VC2) being xd's C(VINT) with M_HI on less xb's. M_HOLD touches VC2 alone. load_twin_ff checks
* it: C(VINT) of the cell less that of its twin without the switches (benches/integ_twin.inc); on
* the extracted cell that difference also holds VINT's wiring to VSSA. c_vint_pf is xb's C(VINT).
.options num_threads=1 reltol=1e-6 abstol=1e-15 vntol=1e-10 method=gear gmin=1e-15
.param hion=1.62 t0=10n dv=2m
.include $ROOT/benches/integ_twin.inc

* FORCE
vssa vssa 0 0
vrst rst  0 0
vrstb rstb 0 {vdd}
vhi  hi   0 {hion}
vsa  va   0 pwl(0 0.8 {t0} 0.8 {t0+1n} {0.8+dv})
vse  ve   0 pwl(0 0.8 {t0} 0.8 {t0+1n} {0.8-dv})
vhb  hib_b 0 0
vsb  vb   0 dc 0.4 ac 1
vsc  vc   0 dc 0.4 ac 1
vsd  vd   0 dc 0.4 ac 1
vst  vt   0 dc 0.4 ac 1

* DUT: A AND E HIGH RANGE (R_ON); B LOW RANGE; C BOTH SWITCHES OFF; D M_HI ON; THE TWIN AS B
xa vssa va rst rstb hi 0 gusmir_integ
xe vssa ve rst rstb hi 0 gusmir_integ
xb vssa vb rst rstb hib_b rstb gusmir_integ
xc vssa vc rst rstb 0 0 gusmir_integ
xd vssa vd rst rstb rstb 0 gusmir_integ
xt vssa vt rst rstb integ_twin

* MEASURE
.control
tran 0.05n 40n
let t1 = 30n
meas tran va1 find v(va) at=$&t1
meas tran vc1 find v(xa.vc2) at=$&t1
meas tran ia1 find i(vsa) at=$&t1
meas tran ve1 find v(ve) at=$&t1
meas tran vc2e find v(xe.vc2) at=$&t1
meas tran ie1 find i(vse) at=$&t1
let ron_kohm = ((va1 - vc1) / abs(ia1) + (vc2e - ve1) / abs(ie1)) / 2e3
echo "ron_kohm = $&ron_kohm"
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let cb = -imag(i(vsb)) / w
let chi = imag(i(vhb)) / w
let k = real(v(xc.vc2) / v(vc))
let cd = -imag(i(vsd)) / w
let cvc2 = k / (1 - k) * (cd - cb)
let ct = -imag(i(vst)) / w
let load_hi_ff = chi * 1e15
let load_vc2_ff = cvc2 * 1e15
let load_ff = load_hi_ff + load_vc2_ff
let load_twin_ff = (cb - ct) * 1e15
let c_vint_pf = cb * 1e12
echo "load_ff = $&load_ff"
echo "load_hi_ff = $&load_hi_ff"
echo "load_vc2_ff = $&load_vc2_ff"
echo "load_twin_ff = $&load_twin_ff"
echo "c_vint_pf = $&c_vint_pf"
.endc
.end
