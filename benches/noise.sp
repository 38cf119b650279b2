* noise: input-referred noise of gusmir_cmi and its bias bank at 2 nA over one integration time
* .noise gives the spectral density S(f) of the output current (IOUT held at 0.4 V, read through a
* 1-Ohm transresistance), 1 Hz to 10 MHz. A conversion at 2 nA integrates for T = 800 us, which
* weights the spectrum by sinc^2(pi f T); the input-referred rms current over T is
*   sigma_I = sqrt( integral S(f) sinc^2(pi f T) df ) / G,  G = I_OUT / I_IN at 2 nA,
* printed as noise_pct = 100 sigma_I / 2 nA (the noise row), with the spectrum integrated by trapezoids.
* sparse: KLU does not run .noise; itl1, itl6: the operating point of .noise needs more iterations
* than ngspice gives by default. The photodiode is the bench model (its 1 GOhm shunt's noise is counted; the current source is ideal).
.options num_threads=1 sparse itl1=2000 itl6=200
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Iref VDDA IREF 200n
xbias VDDA 0 IREF VPED VBN gusmir_bias
Iph DETCOM D DC 2n AC 1
Rsh DETCOM D 1G
Cdet DETCOM D 5p
Vin D IN 0
Vout IOUT 0 0.4
Hout NOUT 0 Vout 1
xdut VDDA 0 IN IOUT VPED gusmir_cmi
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
