* model integ_ramp: charge of gusmir_integ from reset release to VINT, two current ramps, one range
.options num_threads=1 gmin=1e-15
.param trel=400n tedge=10p ihi=200n ilo=20n hi=0 thold=200n cint=2.2p
.csparam tstop={trel + cint * 0.9 / ilo}
.csparam tmax={cint * 0.9 / ilo / 5000}
* RESET
vssa  vssa 0 0
vrst  rst  0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vrstb rstb 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
* RANGE: HI, AND HIB RELEASED THOLD BEFORE THE RESET IN THE HIGH RANGE
vhi   vhi  0 {hi * vdd}
vhib  vhib 0 pwl(0 {vdd} {trel-thold} {vdd} {trel-thold+tedge} {(1 - hi) * vdd})
* DUT, TWO COPIES ON ONE RESET
xa vssa va rst rstb vhi vhib gusmir_integ
ia 0 va {ihi}
xb vssa vb rst rstb vhi vhib gusmir_integ
ib 0 vb {ilo}
* MEASURE
.control
tran 1n $&tstop 0 $&tmax
set wr_vecnames
set wr_singlescale
wrdata ramp.txt v(va) v(vb)
.endc
.end
