* model cmi_noise: output noise spectrum of gusmir_cmi with gusmir_bias at the photocurrent iph
.options num_threads=1 gmin=1e-15 sparse itl1=2000 itl6=200
.param iph=2n
* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
* PHOTODIODE
Iph DETCOM D DC {iph} AC 1
Rsh DETCOM D 1G
Cdet DETCOM D 5p
Vin D IN 0
* DUT, IOUT AT 0.4 V, READ THROUGH 1 OHM
Vout IOUT 0 0.4
Hout NOUT 0 Vout 1
xdut VDDA 0 IN IOUT VPED 0 gusmir_cmi
* MEASURE
.control
op
let i_in = i(Vin)
let i_out = i(Vout)
echo "cmi_noise i_in = $&i_in i_out = $&i_out"
noise v(nout) Iph dec 20 1 10e6
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt onoise_spectrum
.endc
.end
