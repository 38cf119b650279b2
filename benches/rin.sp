* rin: input resistance and loop gain of gusmir_cmi by .tf
.options num_threads=1
* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
* PHOTODIODE
Iph DETCOM IN 10n
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
* DUT, IOUT AT 0.4 V
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi
* MEASURE
.control
foreach i 2n 200n 10n
  alter Iph dc=$i
  tf v(in) Iph
  let r_in = transfer_function
  set r_in_text = "$&r_in"
  tf v(xdut.gp) Iph
  let r_gp = transfer_function
  let g = r_gp / (r_gp - $r_in_text)
  set gamma_$i = "$&g"
end
let r_in_mohm = $r_in_text / 1e6
echo "r_in_mohm = $&r_in_mohm"
echo "gamma = $gamma_10n"
echo "gamma_2n = $gamma_2n"
echo "gamma_200n = $gamma_200n"
.endc
.end
