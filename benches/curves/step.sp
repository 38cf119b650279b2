* curves step: output current of gusmir_cmi after +10% and -10% light steps at 20 nA (datasheet)
.options num_threads=1 method=gear
.param iph=20n w={4.8e-12 / iph} tr=10n
* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
* PHOTODIODE AND LIGHT STEPS
Iph DETCOM IN PWL(0 {iph} {w} {iph} {w + tr} {1.1 * iph} {2 * w} {1.1 * iph} {2 * w + tr} {iph})
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
* DUT, IOUT AT 0.4 V
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi
* MEASURE
.control
tran 0.12u 720u
let io = i(Vout) * 1e9
meas tran i_before_na find io at=239u
meas tran i_after_na find io at=479u
wrdata cmistep_20n.txt io
.endc
.end
