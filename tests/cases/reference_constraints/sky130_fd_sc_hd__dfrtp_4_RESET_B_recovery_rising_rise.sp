* reference deck: sky130_fd_sc_hd__dfrtp_4 recovery of a rising RESET_B to the rising CLK at one point
* jeqcrit: cell=sky130_fd_sc_hd__dfrtp_4 pin=RESET_B related=CLK timing_type=recovery_rising table=rise_constraint related_transition=0.5 constrained_transition=0.5 load=0.0005 corner=tt_025C_1v80
* point: CLK and RESET_B transitions 0.5 ns (20-80 %), load capacitor 0.5 fF on Q, tt_025C_1v80, D held high
* ramp: 0.5 ns / 0.6 = 833.3333 ps from rail to rail, so an edge crosses 50 % 416.6667 ps after it starts
* start: RESET_B starts low, so Q starts low from the operating point itself, and the deck stops if Q is not low before the CLK edge
* offset: recovery = CLK 50 % time minus RESET_B 50 % time, with the CLK edge at 50 % at 1.6 ns
* pass: Q rises no more than 10 % later (CLK 50 % to Q 50 %) than with the relaxed recovery of 1000 ps, and stays above 90 % of Vdd once it gets there
* search: -1000 ps fails and 1000 ps passes; bisection to 0.5 ps in at most 12 steps
.lib "{models}" tt
.include "{netlists}/sky130_fd_sc_hd__dfrtp_4.spice"
.temp 25
.option reltol=1e-4
vpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 1.183333n 0 2.016667n 1.8)
vd d 0 1.8
vreset_b reset_b 0 pwl(0 0 183.3333p 0 1.016667n 1.8)
xdut clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
cload q 0 0.5f
.control
let tclk = 1.6e-9
let tstop = 2.8e-9
let lo = -1000
let hi = 1000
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
  let rstart = tclk - offset * 1e-12 - 416.6667e-12
  let rend = rstart + 833.3333e-12
  alter @vreset_b[pwl] = [ 0 0 $&rstart 0 $&rend 1.8 ]
  tran 1p 2.8n 0 2p
  meas tran qbefore find v(q) at=1.18n
  if qbefore gt 0.18
    echo "error: Q is not low before the CLK edge"
    quit 1
  end
  let tq = -1
  let tfull = -1
  meas tran tq when v(q)=0.9 rise=1
  meas tran tfull when v(q)=1.62 rise=1
  let pass = 0
  if tq gt 0 and tfull gt 0
    meas tran qlow min v(q) from=$&tfull to=$&tstop
    if k eq 0
      let relaxed = tq - tclk
      let relaxed_ps = relaxed * 1e12
      echo "relaxed_delay_ps = $&relaxed_ps"
    end
    if tq - tclk le 1.1 * relaxed and qlow ge 1.619
      let pass = 1
    end
  end
  echo "offset_ps = $&offset pass = $&pass"
  if k eq 0 and pass eq 0
    echo "error: the relaxed recovery fails"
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
