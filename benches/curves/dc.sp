* curves dc: detector bias and mirror gain of gusmir_cmi against current, 1 nA to 2 uA (datasheet)
.options num_threads=1 gmin=1e-15
* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
* PHOTODIODE
Iph DETCOM D 10n
Rsh DETCOM D 1G
Cdet DETCOM D 5p
Vin D IN 0
* DUT, IOUT AT 0.4 V (MID-RAMP OF THE INTEGRATOR)
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi
* MEASURE
.control
foreach i 1n 2n 3n 5n 7n 10n 20n 30n 50n 70n 100n 150n 200n 300n 500n 1u 2u
  alter Iph dc=$i
  op
  let vdet = (v(detcom) - v(in)) * 1000
  let gain = i(Vout) / i(Vin)
  echo "vdet_mv_$i = $&vdet"
  echo "gain_$i = $&gain"
end
.endc
.end
