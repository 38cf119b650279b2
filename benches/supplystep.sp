* supplystep: code change of the channel for a 10 mV supply step during a conversion (design review R25)
* First VDDA (and IREF's source) steps +10 mV with DETCOM held, then VDDA and DETCOM step together.
* The step comes halfway through the third conversion at the photocurrent iin (50 nA; 2 nA outside
* CI). The charge that the step moves lands in the third or the fourth conversion, so the code change is
* code3 + code4 - 2 code2. Prints it as dcode_vdda and dcode_detcom, and dcode_detcom_abs.
.options num_threads=1
.param iin=50n tconv={1.6e-12 / iin}
.csparam v0={vdd} v1={vdd + 10m}
.csparam tsup={0.6u + 2.5 * (tconv + 0.45u)} tstop={0.6u + 4.3 * (1.2 * tconv + 0.45u)}
* SUPPLIES, CONTROLLER AND PHOTODIODE
.include $ROOT/benches/channel_fixture.inc
* FORCE
Iph DETCOM IN {iin}
* MEASURE
.save v(RST) v(CODEV) v(VDDA)
.control
let t1 = tsup + 100n
alter @vdd[pwl] = [ 0 $&v0 $&tsup $&v0 $&t1 $&v1 ]
let k = 0
foreach run vdda detcom
  if k = 1
    alter @vdet[pwl] = [ 0 $&v0 $&tsup $&v0 $&t1 $&v1 ]
  end
  tran 5n $&tstop
  let half = v(vdda)[0] / 2
* the code register changes as RST rises at each conversion's end
  meas tran t_end2 when v(rst)=$&half rise=2
  meas tran t_end3 when v(rst)=$&half rise=3
  meas tran t_end4 when v(rst)=$&half rise=4
  let ta = t_end2 + 50n
  let tb = t_end3 + 50n
  let tc = t_end4 + 50n
  meas tran code2 find v(codev) at=$&ta
  meas tran code3 find v(codev) at=$&tb
  meas tran code4 find v(codev) at=$&tc
  let dcode = code3 + code4 - 2 * code2
  echo "dcode_$run = $&dcode"
  let k = k + 1
end
let dcode_detcom_abs = abs(dcode)
echo "dcode_detcom_abs = $&dcode_detcom_abs"
.endc
.end
