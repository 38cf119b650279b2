* cmi_powerup: how far IN of gusmir_cmi falls below DETCOM in the dark after power-up, with and without the preset
.options num_threads=1 gmin=1e-15
.param pre=1 tpre=5.3u
.csparam tfrom={tpre + 1u} vddv={vdd}
* SUPPLY AND BIAS: VDDA and DETCOM from 0 V in 1 us; PRE high until tpre (pre = 1) or never (pre = 0):
* 5.3 us is when the controller releases it after rst_n rises at 2 us, as in the powerup bench
Vdd VDDA 0 PWL(0 0 1u {vdd})
Vdet DETCOM 0 PWL(0 0 1u {vdd})
Vpre PRE 0 PWL(0 {pre ? vdd : 0} {tpre} {pre ? vdd : 0} {tpre + 10n} 0)
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
* PHOTODIODE, DARK: 1 GOhm, 5 pF
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
* DUT, IOUT AT 0.4 V
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED PRE gusmir_cmi
* MEASURE
.control
tran 10n 20m 0 2u
let below_mv = (v(detcom) - v(in)) * 1000
meas tran in_below_max_mv max below_mv from=$&tfrom to=20m
meas tran in_below_1m_mv find below_mv at=1m
meas tran in_below_3m_mv find below_mv at=3m
meas tran in_below_10m_mv find below_mv at=10m
meas tran in_below_20m_mv find below_mv at=20m
* the dark operating point, supplies steady and PRE low, for comparison
alter @vdd[pwl] = [ 0 $&vddv 1 $&vddv ]
alter @vdet[pwl] = [ 0 $&vddv 1 $&vddv ]
alter @vpre[pwl] = [ 0 0 1 0 ]
op
let dark_below_mv = (v(detcom) - v(in)) * 1000
echo "dark_below_mv = $&dark_below_mv"
.endc
.end
