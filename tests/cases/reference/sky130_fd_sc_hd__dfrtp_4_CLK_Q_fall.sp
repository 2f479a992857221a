* reference deck: sky130_fd_sc_hd__dfrtp_4 CLK to Q, falling Q, soft delay and window at one point
* jeqcrit: cell=sky130_fd_sc_hd__dfrtp_4 arc=CLK_Q edge=fall transition=0.1224745 load=0.0166006 charge=8 corner=tt_025C_1v80
* point: CLK transition 0.1224745 ns (20-80 %), load capacitor 16.6006 fF beside the filter's input, charge 8 fC, tt_025C_1v80, RESET_B held at 1.8 V
* ramp: 0.1224745 ns / 0.6 = 204.1242 ps from 0 to 1.8 V, starting at 20 ps
* pulse: I0 = Q / (tf - tr) = 8 fC / (50 ps - 5 ps) = 177.78 uA, from the supply into Q on the falling edge
.lib "{models}" tt
.include "{netlists}/sky130_fd_sc_hd__dfrtp_4.spice"
.include "{netlists}/sky130_fd_sc_hd__inv_1.spice"
.temp 25
.option reltol=1e-4
vpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 20p 0 224.1242p 1.8)
vd d 0 0
vreset_b reset_b 0 1.8
xdut clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
cload q 0 16.6006f
* Q starts high: the node that drives the output stage starts low
.nodeset v(xdut.a_1283_21)=0
* filter on Q itself, so its first inverter is a real gate input on the node
xf1 q 0 0 vpwr vpwr f1 sky130_fd_sc_hd__inv_1
xf2 f1 0 0 vpwr vpwr f2 sky130_fd_sc_hd__inv_1
istrike vpwr q exp(0 0 1n 5p 1n 50p)
.control
tran 1p 1.5n 0 2p
meas tran td when v(q)=0.9 fall=1
meas tran clean when v(f2)=0.9 fall=last
meas tran edge_start when v(q)=1.44 fall=1
meas tran edge_end when v(q)=0.18 fall=1
let window = (edge_end - edge_start) * 1e12
echo "window_ps = $&window"
* the pulse starts where the clean Q crosses Vdd/2
alter @istrike[exp] = [ 0 177.7778e-6 $&td 5e-12 $&td 50e-12 ]
tran 1p 2n 0 2p
meas tran struck when v(f2)=0.9 fall=last
let soft = (struck - tran1.clean) * 1e12
echo "soft_delay_ps = $&soft"
.endc
.end
