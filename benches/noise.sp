* noise: input-referred noise of gusmir_cmi and its bias bank at 2 nA over one integration time
.options num_threads=1 sparse itl1=2000 itl6=200
* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
* PHOTODIODE
Iph DETCOM D DC 2n AC 1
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
let g = i(Vout) / i(Vin)
set gain_text = "$&g"
noise v(nout) Iph dec 20 1 10e6
setplot noise1
let f = frequency
let x = pi * f * 800e-6
let w = (sin(x) / x) ^ 2
let s = onoise_spectrum ^ 2 * w
let n = length(f)
let total = 0
let k = 0
while k < n - 1
  let total = total + 0.5 * (s[k] + s[k+1]) * (f[k+1] - f[k])
  let k = k + 1
end
let noise_pct = 100 * sqrt(total) / $gain_text / 2e-9
echo "noise_pct = $&noise_pct"
.endc
.end
