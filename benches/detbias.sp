* detbias: detector bias, mirror gain and mirror V_DS of gusmir_cmi from 2 nA to 200 nA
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
* DUT, IOUT AT 0.4 V
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi
* MEASURE
.control
let vdet = vector(7)
let gain = vector(7)
let vds = vector(7)
let k = 0
foreach i 2n 5n 10n 20n 50n 100n 200n
  alter Iph dc=$i
  op
  let vdet[k] = abs(v(detcom) - v(in)) * 1000
  let gain[k] = i(Vout) / i(Vin)
  let vds[k] = min(min(v(xdut.y1), v(xdut.y2)), v(xdut.y3)) * 1000
  let k = k + 1
end
print vdet gain vds
let det_bias_mv = maximum(vdet)
let gain_dev_pct = 100 * maximum(abs(gain / gain[4] - 1))
let vds_min_mv = minimum(vds)
echo "det_bias_mv = $&det_bias_mv"
echo "gain_dev_pct = $&gain_dev_pct"
echo "vds_min_mv = $&vds_min_mv"
.endc
.end
