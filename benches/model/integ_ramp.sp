* model integ_ramp: charge of gusmir_integ from reset release to VINT, two current ramps
* Writes ramp.txt: VINT of two copies charged by ihi and ilo through reset and after its release
* at trel (RST and RSTB edges of 10 ps, as the controller's bridges give them).
* gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not
.options num_threads=1 gmin=1e-15
.param trel=400n tedge=10p ihi=200n ilo=20n
.csparam tstop={trel + 2.2p * 0.9 / ilo}
.csparam tmax={2.2p * 0.9 / ilo / 5000}
* RESET
vssa  vssa 0 0
vrst  rst  0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vrstb rstb 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
* LOW RANGE: C2 HELD AT VSSA
vhib  vhib 0 {vdd}
* DUT, TWO COPIES ON ONE RESET
xa vssa va rst rstb 0 vhib gusmir_integ
ia 0 va {ihi}
xb vssa vb rst rstb 0 vhib gusmir_integ
ib 0 vb {ilo}
* MEASURE
.control
tran 1n $&tstop 0 $&tmax
set wr_vecnames
set wr_singlescale
wrdata ramp.txt v(va) v(vb)
.endc
.end
