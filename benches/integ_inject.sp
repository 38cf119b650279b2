GUSMIR integ_inject: reset charge injection and reset hold of gusmir_integ
* RST and RSTB reach the switches through the kit's buffer cells, as in the channel benches (R24).
* Prints skew_ps (RSTB's rise after RST's fall at the switches, buffers alone), inj_mv (signed step
* of VINT at release, 50 nA; budget +-2 mV) at each added skew of the buffers' inputs from -200 to
* +200 ps (inj_mv_skew_m200p for -200 ps), inj_worst_mv (the largest magnitude of those), inj_dark_mv (no current, no added skew),
* vint_reset_mv (VINT after 400 ns of reset at 250 nA, from VINT = vdd), c_vint_pf, c_int_pf.
.options num_threads=1 reltol=1e-5
.param trel=400n tedge=100p tskew=0
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND RESET THROUGH THE KIT'S BUFFERS
vssa  vssa 0 0
vdig  vdig 0 {vdd}
vrst  rstc  0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vrstb rstbc 0 pwl(0 0 {trel+tskew} 0 {trel+tskew+tedge} {vdd})
xbrst  rstc  0 0 vdig vdig rst  sky130_fd_sc_hd__buf_2
xbrstb rstbc 0 0 vdig vdig rstb sky130_fd_sc_hd__buf_2

* DUT, THREE COPIES ON ONE RESET, LOW RANGE (HI LOW, C2 HELD AT VSSA BY HIB)
xa vssa va rst rstb 0 vdig gusmir_integ
ia 0 va 50n
xb vssa vb rst rstb 0 vdig gusmir_integ
xc vssa vc rst rstb 0 vdig gusmir_integ
ic 0 vc 250n
.ic v(vc)={vdd}

.csparam trel={trel} tedge={tedge}

* MEASURE
.control
let tstop = trel + 400n
let tb = trel - 1n
let t1 = trel + 100n
let t2 = trel + 300n
let worst = 0
let k = -2
foreach s m200p m100p 0 100p 200p
  let ts = k * 100p
  alterparam tskew = $&ts
  let k = k + 1
  reset
  tran 0.1n $&tstop 0 0.5n
  meas tran va0 find v(va) at=$&tb
  meas tran va1 find v(va) at=$&t1
  meas tran va2 find v(va) at=$&t2
  let slope = (va2 - va1) / (t2 - t1)
  let inj_mv = (va1 - slope * (t1 - trel - tedge/2) - va0) * 1e3
  echo "inj_mv_skew_$s = $&inj_mv"
  if abs(inj_mv) > const.worst
    let const.worst = abs(inj_mv)
  end
  if ts = 0
    let half = v(vdig)[0] / 2
    meas tran t_rst when v(rst)=$&half fall=1
    meas tran t_rstb when v(rstb)=$&half rise=1
    let skew_ps = (t_rstb - t_rst) * 1e12
    meas tran vb0 find v(vb) at=$&tb
    meas tran vb1 find v(vb) at=$&t1
    meas tran vc0 find v(vc) at=$&tb
    let inj_dark_mv = (vb1 - vb0) * 1e3
    let vint_reset_mv = vc0 * 1e3
    let c_vint_pf = 50n / slope * 1e12
    let c_int_pf = @c.xa.xc1.c1[capacitance] * 1e12
    echo "skew_ps = $&skew_ps"
    echo "inj_mv = $&inj_mv"
    echo "inj_dark_mv = $&inj_dark_mv"
    echo "vint_reset_mv = $&vint_reset_mv"
    echo "c_vint_pf = $&c_vint_pf"
    echo "c_int_pf = $&c_int_pf"
  end
end
echo "inj_worst_mv = $&const.worst"
.endc
.end
