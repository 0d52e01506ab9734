* Clock generator skew and power

* supply, 576 MHz clock and enable
VDDD vddd 0 {dvdd}
VCLK clks 0 pulse(0 {dvdd} 1n 50p 50p 818.06p 1736.11p)
RCLK clks clk 50
VEN ens 0 pwl(0 0 5.3n 0 5.4n {dvdd})
REN ens en 500

* device under test
XCKGEN clk en clk0 clk90 alt vddd 0 ckgen

* clk0 load, the flash clock gate, the sequencer clock pins and the route
XMC0N 0 clk0 0 0 sg13_lv_nmos w=11u l=0.13u ng=3 ad=1.9p as=1.9p pd=14u ps=14u
XMC0P vddd clk0 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.4p as=1.4p pd=10u ps=10u
XCC0 clk0 0 cparasitic c=40f

* clk90 load, the retime latches, the DAC2 phase inverter and the route
XMC9N 0 clk90 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.1p as=1.1p pd=8u ps=8u
XMC9P vddd clk90 vddd vddd sg13_lv_pmos w=7u l=0.13u ng=2 ad=1.2p as=1.2p pd=9u ps=9u
XCC9 clk90 0 cparasitic c=40f

* alt load, one DAC2 unit
XMALN 0 alt 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMALP vddd alt vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* supply level for the control section
.csparam supply = {dvdd}

.control
set num_threads=1
tran 2p 40n 0 5p

let half = 0.5 * supply
let quarter = 868.06e-12
let period = 3472.22e-12
let worst = 0
let bad = 0

* pair each clk0 edge with the next clk90 edge over three periods
let start = 20e-9
let k = 0
while k < 3
  let t0r = -1
  let t9r = -1
  let t0f = -1
  let t9f = -1
  meas tran t0r when v(clk0)=$&half rise=1 td=$&start
  meas tran t9r when v(clk90)=$&half rise=1 td=$&t0r
  meas tran t0f when v(clk0)=$&half fall=1 td=$&start
  meas tran t9f when v(clk90)=$&half fall=1 td=$&t0f
  if t0r < 0 or t9r < 0 or t0f < 0 or t9f < 0
    let bad = 1
  end
  let rise_error = abs(t9r - t0r - quarter)
  let fall_error = abs(t9f - t0f - quarter)
  if rise_error > worst
    let worst = rise_error
  end
  if fall_error > worst
    let worst = fall_error
  end
  let start = start + period
  let k = k + 1
end

* check the divide ratio and the alt toggle
let a1 = -1
let a2 = -1
let p1 = -1
let p2 = -1
meas tran p1 when v(clk0)=$&half rise=1 td=20n
meas tran p2 when v(clk0)=$&half rise=2 td=20n
meas tran a1 when v(alt)=$&half rise=1 td=20n
meas tran a2 when v(alt)=$&half rise=2 td=20n
if p1 < 0 or p2 < 0 or a1 < 0 or a2 < 0
  let bad = 1
end
if abs(p2 - p1 - period) > 2e-12 or abs(a2 - a1 - 2 * period) > 2e-12
  let bad = 1
end

* first clk0 pulse after enable must be a whole half period
let f1 = -1
let f2 = -1
meas tran f1 when v(clk0)=$&half rise=1 td=5.3n
meas tran f2 when v(clk0)=$&half fall=1 td=5.3n
if f1 < 0 or f2 < f1 or abs(f2 - f1 - 0.5 * period) > 100e-12
  let bad = 1
end

* supply power over four clk0 periods
let e = -1
meas tran e integ i(VDDD) from=20n to=33.88888n
let power = -e * supply / (4 * period)

if bad > 0 or e > 0
  echo "ckgen bench: measurement failed"
  quit 1
end
let skew = worst * 1e12
let power_uw = power * 1e6
echo "skew_ps = $&skew"
echo "power_uw = $&power_uw"
.endc
.end
