* model cmi_dc: mirror gain G(I) and detector bias V_det(I) of gusmir_cmi with gusmir_bias, DC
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
Vout IOUT 0 DC 0.4 AC 1
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi
* MEASURE
.control
foreach i 2n 2.779n 3.861n 5.365n 7.455n 10.36n 14.39n 20n 27.79n 38.61n 53.65n 74.55n 103.6n 143.9n 200n 277.9n 386.1n 536.5n 745.5n 1.036u 1.439u 2u
  alter Iph dc=$i
  op
  let i_in = i(Vin)
  let i_out = i(Vout)
  let v_det = v(detcom) - v(in)
  echo "cmi_dc i_ph = $i i_in = $&i_in i_out = $&i_out v_det = $&v_det"
end
alter Iph dc=50n
op
ac lin 1 100k 100k
let c_out_ff = abs(imag(i(Vout))) / (2 * pi * 100e3) * 1e15
echo "cmi_cout c_out_ff = $&c_out_ff"
.endc
.end
