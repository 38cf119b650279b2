GUSMIR bias bank alone: unit sink current and pedestal current
.options num_threads=1

* SUPPLY AND REFERENCE
Vdd VDDA 0 {vdd}
Iref VDDA IREF 200n

* DUT
xdut VDDA 0 IREF VPED VBN gusmir_bias

* LOADS
Vunit DU 0 0.9
XMU DU VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vped DP 0 1.2
XP1 q1 VPED 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 q2 VPED q1 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 q3 VPED q2 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 q4 VPED q3 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 q5 VPED q4 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6 q6 VPED q5 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP7 q7 VPED q6 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8 q8 VPED q7 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP9 q9 VPED q8 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP10 DP VPED q9 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MEASURE
.op
.control
run
let i_unit_na = -i(Vunit) * 1e9
let i_ped_na = -i(Vped) * 1e9
echo "i_unit_na = $&i_unit_na"
echo "i_ped_na = $&i_ped_na"
.endc
.end
