* reference deck: sky130_fd_sc_hd__dlclkp_2 clock-gating setup of a rising GATE to the rising CLK at one point
* jeqcrit: cell=sky130_fd_sc_hd__dlclkp_2 pin=GATE related=CLK timing_type=setup_rising table=rise_constraint related_transition=0.5 constrained_transition=0.5 load=0.0005 corner=tt_025C_1v80
* point: CLK and GATE transitions 0.5 ns (20-80 %), load capacitor 0.5 fF on GCLK, tt_025C_1v80
* ramp: 0.5 ns / 0.6 = 833.3333 ps from rail to rail, so an edge crosses 50 % 416.6667 ps after it starts
* start: CLK and GATE start low, so the latch is open and GCLK starts low from the operating point itself, and the deck stops if GCLK is not low before the CLK edge
* clock: one high CLK pulse 1 ns wide at 50 %, its rising edge at 50 % at 1.6 ns
* offset: setup = CLK 50 % time minus GATE 50 % time
* pass: GCLK pulses to above 90 % of Vdd, and its width at 50 % is within 10 % of its width with the relaxed setup of 1000 ps
* search: -1000 ps fails and 1000 ps passes; bisection to 0.5 ps in at most 12 steps
.lib "{models}" tt
.include "{netlists}/sky130_fd_sc_hd__dlclkp_2.spice"
.temp 25
.option reltol=1e-4
vpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 1.183333n 0 2.016667n 1.8 2.183333n 1.8 3.016667n 0)
vgate gate 0 pwl(0 0 183.3333p 0 1.016667n 1.8)
xdut clk gate 0 0 vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_2
cload gclk 0 0.5f
.control
let tclk = 1.6e-9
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
  let gstart = tclk - offset * 1e-12 - 416.6667e-12
  let gend = gstart + 833.3333e-12
  alter @vgate[pwl] = [ 0 0 $&gstart 0 $&gend 1.8 ]
  tran 1p 3.5n 0 2p
  meas tran gbefore find v(gclk) at=1.18n
  if gbefore gt 0.18
    echo "error: GCLK is not low before the CLK edge"
    quit 1
  end
  let trise = -1
  let tfall = -1
  meas tran trise when v(gclk)=0.9 rise=1
  meas tran tfall when v(gclk)=0.9 fall=1
  meas tran gpeak max v(gclk) from=0 to=3.5n
  let pass = 0
  if trise gt 0 and tfall gt trise
    let width = tfall - trise
    if k eq 0
      let relaxed = width
      let relaxed_ps = relaxed * 1e12
      echo "relaxed_width_ps = $&relaxed_ps"
    end
    if abs(width - relaxed) le 0.1 * relaxed and gpeak ge 1.62
      let pass = 1
    end
  end
  echo "offset_ps = $&offset pass = $&pass"
  if k eq 0 and pass eq 0
    echo "error: the relaxed setup fails"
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
