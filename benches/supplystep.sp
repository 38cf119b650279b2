* supplystep: code change of the channel for a 10 mV supply step during a conversion
.options num_threads=1
.param iin=50n tconv={1.6e-12 / iin}
.csparam v0={vdd} v1={vdd + 10m}
.csparam tsup={0.6u + 2.5 * (tconv + 0.45u)} tstop={0.6u + 6.3 * (1.2 * tconv + 0.45u)}
* low range
.param mode=1
* SUPPLIES, CONTROLLER AND PHOTODIODE
* THE PRESET HELD OFF: the operating point is the lit state long after power-up
.param hold_pre=1
.include $ROOT/benches/channel_fixture.inc
* FORCE
Iph DETCOM IN {iin}
* MEASURE
.save v(RST) v(CODEV) v(VDDA)
.control
let t1 = tsup + 100n
let k = 0
* the first run's codes, kept in the const plot across the runs
let ref3 = 0
let ref4 = 0
let ref5 = 0
let ref6 = 0
foreach run none vdda detcom
  if k = 1
    alter @vdd[pwl] = [ 0 $&v0 $&tsup $&v0 $&t1 $&v1 ]
  end
  if k = 2
    alter @vdet[pwl] = [ 0 $&v0 $&tsup $&v0 $&t1 $&v1 ]
  end
  tran 5n $&tstop
  let half = v(vdda)[0] / 2
  let dcode = 0
  let peak = 0
* the code register changes as RST rises at each conversion's end
  foreach n 3 4 5 6
    meas tran t_end when v(rst)=$&half rise=$n
    let tn = t_end + 50n
    meas tran code_n find v(codev) at=$&tn
    if k = 0
      let const.ref$n = code_n
    else
      let dcode = dcode + code_n - const.ref$n
      if abs(code_n - const.ref$n) > peak
        let peak = abs(code_n - const.ref$n)
      end
    end
  end
  if k > 0
    echo "dcode_$run = $&dcode"
  end
  let k = k + 1
end
let dcode_detcom_abs = abs(dcode)
echo "dcode_detcom_abs = $&dcode_detcom_abs"
echo "dcode_detcom_peak = $&peak"
.endc
.end
