GUSMIR integ_inject: reset charge injection and reset hold of gusmir_integ, in either range
.options num_threads=1 reltol=1e-5
.param range=0
.param trel={400n + range * 400n} thib={trel - 200n} tedge=100p tskew=0
.param iina={50n + range * 450n} iinc={250n * (1 - range)} vstart={range * 0.82 + (1 - range) * vdd}
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY, RESET AND RANGE THROUGH THE KIT'S BUFFERS
vssa  vssa 0 0
vdig  vdig 0 {vdd}
vrst  rstc  0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vrstb rstbc 0 pwl(0 0 {trel+tskew} 0 {trel+tskew+tedge} {vdd})
vhi   hic   0 {range * vdd}
vhib  hibc  0 pwl(0 {vdd} {thib} {vdd} {thib+tedge} {(1 - range) * vdd})
xbrst  rstc  0 0 vdig vdig rst  sky130_fd_sc_hd__buf_2
xbrstb rstbc 0 0 vdig vdig rstb sky130_fd_sc_hd__buf_2
xbhi   hic   0 0 vdig vdig hi   sky130_fd_sc_hd__buf_2
xbhib  hibc  0 0 vdig vdig hib  sky130_fd_sc_hd__buf_2

* DUT, FOUR COPIES ON ONE RESET
xa vssa va rst rstb hi hib gusmir_integ
ia 0 va {iina}
xb vssa vb rst rstb hi hib gusmir_integ
xc vssa vc rst rstb hi hib gusmir_integ
ic 0 vc {iinc}
xd vssa vd rst rstb hi hib gusmir_integ
id 0 vd {2u * range}
.ic v(vc)={vstart} v(xc.vc2)={range * 0.82} v(vd)={vstart} v(xd.vc2)={range * 0.82}
* THE KIT'S MODEL OF C1 AND C2, FOR c_int_pf
xr1 r1 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=4 m=4
xr2 r2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=36 m=36
vr1 r1 0 0
vr2 r2 0 0

.csparam trel={trel} tedge={tedge} range={range}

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
    meas tran vd0 find v(vd) at=$&tb
    let inj_dark_mv = (vb1 - vb0) * 1e3
    let c_vint_pf = (50n + range * 450n) / slope * 1e12
    let c_int_pf = (@c.xr1.c1[capacitance] + range * @c.xr2.c1[capacitance]) * 1e12
    echo "skew_ps = $&skew_ps"
    echo "inj_mv = $&inj_mv"
    echo "inj_dark_mv = $&inj_dark_mv"
    echo "c_vint_pf = $&c_vint_pf"
    echo "c_int_pf = $&c_int_pf"
    if range = 0
      let vint_reset_mv = vc0 * 1e3
      echo "vint_reset_mv = $&vint_reset_mv"
    else
      let vint_reset_high_signed_mv = vc0 * 1e3
      let vint_reset_high_mv = abs(vc0) * 1e3
      let vint_static_2u_mv = vd0 * 1e3
      echo "vint_reset_high_mv = $&vint_reset_high_mv"
      echo "vint_reset_high_signed_mv = $&vint_reset_high_signed_mv"
      echo "vint_static_2u_mv = $&vint_static_2u_mv"
    end
  end
end
echo "inj_worst_mv = $&const.worst"
.endc
.end
