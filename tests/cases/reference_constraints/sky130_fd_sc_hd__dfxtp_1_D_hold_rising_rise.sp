* reference deck: sky130_fd_sc_hd__dfxtp_1 hold of a rising D after the rising CLK at one point
* jeqcrit: cell=sky130_fd_sc_hd__dfxtp_1 pin=D related=CLK timing_type=hold_rising table=rise_constraint related_transition=0.5 constrained_transition=0.5 load=0.0005 corner=tt_025C_1v80
* point: CLK and D transitions 0.5 ns (20-80 %), load capacitor 0.5 fF on Q, tt_025C_1v80
* ramp: 0.5 ns / 0.6 = 833.3333 ps from rail to rail, so an edge crosses 50 % 416.6667 ps after it starts
* start: a fast CLK pulse at 0.1 ns while D is high clocks Q high, then D falls at 0.5 ns, and the deck stops if Q is not high before the test edge
* offset: hold = D 50 % time minus CLK 50 % time, with the test CLK edge at 50 % at 2.1 ns; the late rising D must not disturb the falling Q
* pass: Q falls no more than 10 % later (CLK 50 % to Q 50 %) than with the relaxed hold of 800 ps, and stays below 10 % of Vdd once it gets there
* search: -800 ps fails and 800 ps passes; bisection to 0.5 ps in at most 12 steps
.lib "{models}" tt
.include "{netlists}/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25
.option reltol=1e-4
vpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 100p 0 150p 1.8 400p 1.8 450p 0 1.683333n 0 2.516667n 1.8)
vd d 0 pwl(0 1.8 500p 1.8 550p 0 2.483333n 0 3.316667n 1.8)
xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cload q 0 0.5f
.control
let tclk = 2.1e-9
let tstop = 3.8e-9
let lo = -800
let hi = 800
let offset = hi
let relaxed = 0
let pass = 0
let k = 0
* run 0 is the relaxed end and run 1 the failing end, then the bisection
while k lt 14
  if k eq 1
    let offset = lo
  end
  if k gt 1
    let offset = (lo + hi) / 2
  end
  let dstart = tclk + offset * 1e-12 - 416.6667e-12
  let dend = dstart + 833.3333e-12
  alter @vd[pwl] = [ 0 1.8 500p 1.8 550p 0 $&dstart 0 $&dend 1.8 ]
  tran 1p 3.8n 0 2p
  meas tran qbefore find v(q) at=1.6n
  if qbefore lt 1.62
    echo "error: Q is not high before the test edge"
    quit 1
  end
  let tq = -1
  let tfull = -1
  meas tran tq when v(q)=0.9 fall=1
  meas tran tfull when v(q)=0.18 fall=1
  let pass = 0
  if tq gt 0 and tfull gt 0
    meas tran qhigh max v(q) from=$&tfull to=$&tstop
    if k eq 0
      let relaxed = tq - tclk
      let relaxed_ps = relaxed * 1e12
      echo "relaxed_delay_ps = $&relaxed_ps"
    end
    if tq - tclk le 1.1 * relaxed and qhigh le 0.181
      let pass = 1
    end
  end
  echo "offset_ps = $&offset pass = $&pass"
  if k eq 0 and pass eq 0
    echo "error: the relaxed hold fails"
    quit 1
  end
  if k eq 1 and pass eq 1
    echo "error: the failing end of the bracket passes"
    quit 1
  end
  if k gt 1
    if pass eq 1
      let hi = offset
    else
      let lo = offset
    end
  end
  destroy all
  let k = k + 1
  if k gt 1 and hi - lo le 0.5
    break
  end
end
echo "constraint_ps = $&hi"
.endc
.end
