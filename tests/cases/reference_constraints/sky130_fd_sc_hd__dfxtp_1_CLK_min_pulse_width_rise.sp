* reference deck: sky130_fd_sc_hd__dfxtp_1 minimum width of a high CLK pulse at one point
* jeqcrit: cell=sky130_fd_sc_hd__dfxtp_1 pin=CLK related=CLK timing_type=min_pulse_width table=rise_constraint related_transition=0.01 load=0.0005 corner=tt_025C_1v80
* point: CLK transition 0.01 ns (20-80 %), load capacitor 0.5 fF on Q, tt_025C_1v80
* ramp: 0.01 ns / 0.6 = 16.66667 ps from rail to rail at 108 V/ns, so an edge crosses 50 % 8.33333 ps after it starts
* start: a fast CLK pulse at 0.1 ns while D is low clocks Q low, then D rises at 0.5 ns, and the deck stops if Q is not low before the test pulse
* offset: the pulse width at 50 %, with the pulse's rising edge at 50 % at 1.6 ns; a pulse narrower than 16.66667 ps is a triangle of the same slopes that peaks below Vdd
* pass: Q rises no more than 10 % later (CLK 50 % to Q 50 %) than with the relaxed width of 2000 ps, and stays above 90 % of Vdd once it gets there
* search: 0 ps fails and 2000 ps passes; bisection to 0.5 ps in at most 12 steps
.lib "{models}" tt
.include "{netlists}/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25
.option reltol=1e-4
vpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 100p 0 150p 1.8 400p 1.8 450p 0 1.591667n 0 1.608333n 1.8 3.6n 1.8 3.616667n 0)
vd d 0 pwl(0 0 500p 0 550p 1.8)
xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cload q 0 0.5f
.control
let tclk = 1.6e-9
let lo = 0
let hi = 2000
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
  let width = offset * 1e-12
  let cstart = tclk - 8.33333e-12
  let cend = tclk + width + 8.33333e-12
  let tstop = cend + 800e-12
  if width ge 16.66667e-12
    let ctop = cstart + 16.66667e-12
    let cfall = tclk + width - 8.33333e-12
    alter @vclk[pwl] = [ 0 0 100p 0 150p 1.8 400p 1.8 450p 0 $&cstart 0 $&ctop 1.8 $&cfall 1.8 $&cend 0 ]
  else
    let cpeak = tclk + width / 2
    let vpeak = 0.9 + 1.08e11 * width / 2
    alter @vclk[pwl] = [ 0 0 100p 0 150p 1.8 400p 1.8 450p 0 $&cstart 0 $&cpeak $&vpeak $&cend 0 ]
  end
  tran 1p $&tstop 0 2p
  meas tran qbefore find v(q) at=1.18n
  if qbefore gt 0.18
    echo "error: Q is not low before the test pulse"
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
    echo "error: the relaxed width fails"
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
