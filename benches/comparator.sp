* Comparator offset and hysteresis
.include ../cells/comparator.spice
.include ../cells/dff.spice

.param tclk=23.364n vin=0 vpre=20m
.param tstep={2n+2*tclk+2n}

* supply and clock
vdd vdd 0 {vddd}
vck ck 0 pulse(0 {vddd} 2n 0.2n 0.2n {tclk/2-0.2n} {tclk})
rck ck clk 50
rckd ck clkd 50
vpd pd 0 0

* input from a node-B-like source
* Three clocks at vpre set the previous decision, then the next edge decides at vin.
vip ip 0 pwl(0 {1.0+vpre/2} {tstep} {1.0+vpre/2} {tstep+0.2n} {1.0+vin/2})
vim im 0 pwl(0 {1.0-vpre/2} {tstep} {1.0-vpre/2} {tstep+0.2n} {1.0-vin/2})
rip ip inp 1k
rim im inn 1k
cip inp 0 3p
cin inn 0 3p

* comparator loaded by its flip-flop
xcmp vdd 0 inp inn clk pd out outb comparator
xdff vdd 0 out clkd pd q qb dout dff
cdout dout 0 50f

.control
set num_threads=1
save v(out) v(inp) v(inn) v(vdd)
let trip = vector(2)
let pass = 0
while pass < 2
  if pass = 0
    alterparam vpre = 20m
  else
    alterparam vpre = -20m
  end
  let lo = -40m
  let hi = 40m
  let step = 0
  while step < 14
    let mid = (lo + hi) / 2
    alterparam vin = $&mid
    reset
    tran 50p 82.6n 0 100p
    set run = $curplot
    let last = v(out)[length(v(out)) - 1]
    setplot const
    let dec = {$run}.last
    destroy {$run}
    echo step $&step at $&mid V decides $&dec
    if dec > 0.9
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let found = (lo + hi) / 2
  let trip[pass] = found
  let previous = 1 - pass
  echo trip point $&found V after decision $&previous
  let pass = pass + 1
end
let offset_mv = 1000 * (trip[0] + trip[1]) / 2
let hysteresis_mv = 1000 * abs(trip[0] - trip[1])
let hysteresis_signed_mv = 1000 * (trip[1] - trip[0])
print offset_mv
print hysteresis_mv
print hysteresis_signed_mv

* decide 1 mV past the trip point after a -20 mV decision, on the clock edge at 72.09 ns
let overdrive = trip[1] + 1m
alterparam vpre = -20m
alterparam vin = $&overdrive
reset
tran 10p 82.6n 0 20p
let half = v(vdd)[0] / 2
meas tran decided when v(out)=$&half rise=1 from=72n
let decision_ns = (decided - 72.19n) * 1e9
print decision_ns

* kick on the input nodes through the 1 kohm source during that decision
let input = v(inp) - v(inn)
meas tran before find input at=72n
meas tran kick_low min input from=72n to=74n
meas tran kick_high max input from=72n to=74n
let kick_mv = 1000 * max(abs(kick_high - before), abs(kick_low - before))
print kick_mv
.endc
.end
