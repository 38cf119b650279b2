GUSMIR leak: current leaked by VINT of gusmir_integ held at 0.8 V, reset off
* Reset released (RST low, RSTB at vdd), VINT held at VTH = 0.8 V by vhold: the current
* that vhold supplies is what the integrator takes from I_OUT during a conversion
* (M_RST off-state subthreshold current and junctions, M_DUM's junctions and channel).
* The corner (models, temperature, vdd) comes from the runner's header.
* ngspice puts gmin (default 1e-12 S) across every junction: 0.8 pA a junction at 0.8 V,
* which silicon does not have. i_leak_pa is taken with gmin = 1e-15 S; i_leak_gmin_pa
* repeats it with the default gmin, as the channel benches see it.
.options num_threads=1 gmin=1e-15

vssa  vssa  0     0
vrst  rst   0     0
vrstb rstb  0     {vdd}
vhold vint  0     0.8

xdut vssa vint rst rstb gusmir_integ

.control
op
let i_leak_pa = abs(i(vhold)) * 1e12
echo "i_leak_pa = $&i_leak_pa"
option gmin=1e-12
op
let i_leak_gmin_pa = abs(i(vhold)) * 1e12
echo "i_leak_gmin_pa = $&i_leak_gmin_pa"
.endc
.end
