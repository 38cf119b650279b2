GUSMIR integ_inject: reset charge injection and reset hold of gusmir_integ
* Three copies of the integrator share one reset: RST high from 0 to trel, then falling
* to 0 in tedge while RSTB rises to vdd (RSTB's edge late by tskew).
*  xa, 50 nA into VINT (a mid-range conversion): inj_mv is the step of VINT at release,
*     VINT just before release (the I*R_on of M_RST in reset) subtracted from the ramp
*     after release extrapolated back to the middle of the edge. Signed: negative when
*     M_RST's channel electrons outweigh what M_DUM takes back. Budget +-2 mV.
*     c_vint_pf = 50 nA / ramp slope: C_INT plus every parasitic on VINT (wire load,
*     M_DUM's channel, junctions and overlaps); c_int_pf is C_INT alone, the capacitance
*     of its element as the kit's model sets it at this corner (ngspice reports it with
*     the instance's m=4 already applied).
*  xb, no current: inj_dark_mv, the same step with nothing else moving VINT.
*  xc, 250 nA into VINT (200 nA plus margin, the CMI output keeps sourcing in reset),
*     starting from VINT = vdd (the worst case, after an overflow): vint_reset_mv is VINT
*     at the end of the 400 ns reset; it must have settled to a few mV above VSSA.
* The corner (models, temperature, vdd) comes from the runner's header.
.options num_threads=1 reltol=1e-5
.param trel=400n tedge=1n tskew=0

vssa  vssa 0 0
vrst  rst  0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vrstb rstb 0 pwl(0 0 {trel+tskew} 0 {trel+tskew+tedge} {vdd})

xa vssa va rst rstb gusmir_integ
ia 0 va 50n
xb vssa vb rst rstb gusmir_integ
xc vssa vc rst rstb gusmir_integ
ic 0 vc 250n
.ic v(vc)={vdd}

.csparam trel={trel} tedge={tedge}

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
* the ramp of xa from 100 to 300 ns after release, extrapolated back to mid-edge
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
