GUSMIR CMI cell alone: input resistance and loop gain at 10 nA by .tf
.options num_threads=1

* SUPPLY AND PEDESTAL BIAS
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iped VDDA VPED {20n / 6}
XMD VPED VPED 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHOTODIODE: 10 nA, 1 GOhm, 5 pF
Iph DETCOM IN 10n
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p

* DUT, IOUT held at 0.4 V, the preset off (PRE on VSSA)
Vout IOUT 0 0.4
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi

* MEASURE
.control
tf v(in) Iph
let r_in = transfer_function
set r_in_text = "$&r_in"
tf v(xdut.gp) Iph
let r_gp = transfer_function
let gamma = r_gp / (r_gp - $r_in_text)
let r_in_mohm = $r_in_text / 1e6
echo "r_in_mohm = $&r_in_mohm"
echo "gamma = $&gamma"
.endc
.end
