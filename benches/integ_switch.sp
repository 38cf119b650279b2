GUSMIR integ_switch: on-resistance of the range switch and the load of both switches on VINT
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
