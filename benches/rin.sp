* rin: input resistance and loop gain of gusmir_cmi by .tf (design review R9)
* At the operating point of 10 nA (and, as figures for R2, of 2 nA and 200 nA), .tf gives
* R_in = dV(IN)/dI and dV(GP)/dI for the photocurrent I; P1's well is on IN, so
* gamma = dV_GP / (dV_GP - dV_IN) is the CMI paper's Eq. 2 gamma (Eq. 3 holds as written).
* Prints r_in_mohm and gamma at 10 nA (the r_in and gamma rows), gamma_2n and gamma_200n.
* The photodiode is the bench model: a current source with 5 pF and 1 GOhm in parallel.
.options num_threads=1
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
Iph DETCOM IN 10n
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED gusmir_cmi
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
