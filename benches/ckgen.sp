* Clock generator skew at the blocks that use its clocks

.include build/rtl/ctdsm_logic.sp

* supplies and references ramped from zero, the clock loads on their own VDDD
* The run starts from zero (uic), because at ss and -20 C the operating point of the
* whole load failed every gmin and source stepping.
VDDD vddd 0 pwl(0 0 1n {dvdd})
VDDL vdddl 0 pwl(0 0 1n {dvdd})
VDDA vdda 0 pwl(0 0 1n {vdd})
VREFP vrefp 0 pwl(0 0 1n 1.0)
VREFN vrefn 0 pwl(0 0 1n 0.2)
VHI hi 0 pwl(0 0 1n {dvdd})
VLO lo 0 0

* 576 MHz clock and enable
VCLK clks 0 pulse(0 {dvdd} 1n 50p 50p 818.06p 1736.11p)
RCLK clks clk 50
VEN ens 0 pwl(0 0 5.3n 0 5.4n {dvdd})
REN ens en 500

* device under test
XCKGEN clk en clk0 clk0f clk90r vddd 0 ckgen

* flash held a quarter LSB above mid-scale, so the middle comparator decides quickly
VCM cm 0 pwl(0 0 1n 0.6)
VINP inp 0 pwl(0 0 1n 0.612)
VINN inn 0 pwl(0 0 1n 0.588)
Xflash inp inn clk0f en vrefp vrefn vcm th0 th1 th2 th3 th4 th5 th6 vdda vdddl 0 flash

* retime latches on the flash's decisions
Xretime th0 th1 th2 th3 th4 th5 th6 clk90r d0 d1 d2 d3 d4 d5 d6 vdddl 0 retime

* second integrator with every node held at the common mode, so its DAC2 drive runs on the codes
Xinteg2 cm cm cm cm cm cm d0 d1 d2 d3 d4 d5 d6 clk90r lo en tg0 tg1 tg2 vrefp vrefn vdda vdddl 0 integ2

* booster with every trim bit set
Xtrimboost clk0 en hi hi hi tg0 tg1 tg2 vrefp vdddl 0 trimboost

* logic as kit cells, fed the retimed bits through their buffers as in the top level
XbD0 dl0 d0 vdddl 0 sg13g2_buf_1
XbD1 dl1 d1 vdddl 0 sg13g2_buf_1
XbD2 dl2 d2 vdddl 0 sg13g2_buf_1
XbD3 dl3 d3 vdddl 0 sg13g2_buf_1
XbD4 dl4 d4 vdddl 0 sg13g2_buf_1
XbD5 dl5 d5 vdddl 0 sg13g2_buf_1
XbD6 dl6 d6 vdddl 0 sg13g2_buf_1
Xlogic clk0 en dl0 dl1 dl2 dl3 dl4 dl5 dl6 seq_rst seq_valid out0 out1 out2 outclk vdddl 0 ctdsm_logic

.csparam supply = {dvdd}

.control
set num_threads=1
save clk0 clk0f clk90r xckgen.clk90 vddd#branch
tran 2p 45n 0 5p uic

let half = 0.5 * supply
let quarter = 868.06e-12
let period = 3472.22e-12
let count = 6
let bad = 0

* pair each clk0f edge with the next clk90r edge over six periods, and the same at the drivers
let rise_sum = 0
let fall_sum = 0
let rise_worst = 0
let fall_worst = 0
let driver_rise_sum = 0
let driver_fall_sum = 0
let start = 20e-9
let k = 0
while k < count
  let t0r = -1
  let t9r = -1
  let t0f = -1
  let t9f = -1
  meas tran t0r when v(clk0f)=$&half rise=1 td=$&start
  meas tran t0f when v(clk0f)=$&half fall=1 td=$&t0r
  meas tran t9r when v(clk90r)=$&half rise=1 td=$&t0r
  meas tran t9f when v(clk90r)=$&half fall=1 td=$&t0f
  if t0r < 0 or t0f < t0r or t9r < t0r or t9f < t0f
    let bad = 1
  end
  let rise_skew = t9r - t0r - quarter
  let fall_skew = t9f - t0f - quarter
  let rise_sum = rise_sum + rise_skew
  let fall_sum = fall_sum + fall_skew
  if abs(rise_skew) > rise_worst
    let rise_worst = abs(rise_skew)
  end
  if abs(fall_skew) > fall_worst
    let fall_worst = abs(fall_skew)
  end

  * the drivers' own outputs, the edges just before the buffered ones
  let d0r = -1
  let d9r = -1
  let d0f = -1
  let d9f = -1
  let before = t0r - 0.25 * period
  meas tran d0r when v(clk0)=$&half rise=1 td=$&before
  meas tran d0f when v(clk0)=$&half fall=1 td=$&d0r
  meas tran d9r when v(xckgen.clk90)=$&half rise=1 td=$&d0r
  meas tran d9f when v(xckgen.clk90)=$&half fall=1 td=$&d0f
  if d0r < before or d0r > t0r or d0f < d0r or d9r < d0r or d9f < d0f
    let bad = 1
  end
  let driver_rise_sum = driver_rise_sum + d9r - d0r - quarter
  let driver_fall_sum = driver_fall_sum + d9f - d0f - quarter

  let start = t0r + 0.5 * period
  let k = k + 1
end

* check the divide ratio
let p1 = -1
let p2 = -1
meas tran p1 when v(clk0)=$&half rise=1 td=20n
meas tran p2 when v(clk0)=$&half rise=2 td=20n
if p1 < 0 or p2 < 0 or abs(p2 - p1 - period) > 2e-12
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

* comparator clock edge time, 10% to 90%
let low = 0.1 * supply
let high = 0.9 * supply
let e10 = -1
let e90 = -1
meas tran e10 when v(clk0f)=$&low rise=1 td=20n
meas tran e90 when v(clk0f)=$&high rise=1 td=$&e10
if e10 < 0 or e90 < e10
  let bad = 1
end

* ckgen supply power over four clk0 periods, the clock loads' gates included
let e = -1
meas tran e integ i(VDDD) from=20n to=33.88888n
let power = -e * supply / (4 * period)

if bad > 0 or e > 0
  echo "ckgen bench: measurement failed"
  quit 1
end
let skew_rise_ps = rise_worst * 1e12
let skew_fall_ps = fall_worst * 1e12
let skew_rise_mean_ps = rise_sum / count * 1e12
let skew_fall_mean_ps = fall_sum / count * 1e12
let skew = rise_worst
if fall_worst > skew
  let skew = fall_worst
end
let skew_ps = skew * 1e12
let driver_skew_rise_mean_ps = driver_rise_sum / count * 1e12
let driver_skew_fall_mean_ps = driver_fall_sum / count * 1e12
let clk0f_rise_ps = (e90 - e10) * 1e12
let power_uw = power * 1e6
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_rise_mean_ps = $&skew_rise_mean_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_fall_mean_ps = $&skew_fall_mean_ps"
echo "skew_ps = $&skew_ps"
echo "driver_skew_rise_mean_ps = $&driver_skew_rise_mean_ps"
echo "driver_skew_fall_mean_ps = $&driver_skew_fall_mean_ps"
echo "clk0f_rise_ps = $&clk0f_rise_ps"
echo "power_uw = $&power_uw"
.endc
.end
