* model cmi_wake: the charge that gusmir_cmi holds back when light returns after dark, or gives up when it falls
.options num_threads=1 gmin=1e-15
.param i0=0 iin=50n tstep=5u qlight=14p
.csparam tstop={tstep + qlight / iin}
.csparam tmax={qlight / iin / 4000}
* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
* PHOTODIODE: I0 (0 DARK), THEN IIN FROM TSTEP (10 NS EDGE)
Iph DETCOM D PWL(0 {i0} {tstep} {i0} {tstep + 10n} {iin})
Rsh DETCOM D 1G
Cdet DETCOM D 5p
Vin D IN 0
* DUT, IOUT AT 0.4 V
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi
* MEASURE
.save v(in) v(detcom) i(Vin) i(Vout)
.control
tran 10n $&tstop 0 $&tmax
set wr_vecnames
set wr_singlescale
wrdata wake.txt v(in) v(detcom) i(vin) i(vout)
.endc
.end
