DAC unit charge per period with static codes

.include circuits/integ1.sp
.include circuits/integ2.sp
.include build/rtl/ctdsm_logic.sp

* supplies, references held stiff so that no unit sees another's drop
* They ramp from zero and the run starts there (uic), because at ss and -20 C the operating
* point fails on the DAC1 units' input stages with the clock loads in place.
VDDD vddd 0 pwl(0 0 1n {dvdd})
VDDA vdda 0 pwl(0 0 1n {vdd})
VHI hi 0 pwl(0 0 1n {dvdd})
VREFP vrefp 0 pwl(0 0 1n 1.0)
VREFN vrefn 0 pwl(0 0 1n 0.2)

* 576 MHz clock and enable
VCLK clks 0 pulse(0 {dvdd} 1n 50p 50p 818.06p 1736.11p)
RCLK clks clk 50
VEN ens 0 pwl(0 0 1n 0 1.1n {dvdd})
REN ens en 500

* thermometer code, stepped once while clk90r is low, then static
.param first = 0
VCODE codes 0 pwl(0 {first*dvdd} 10n {first*dvdd} 10.05n {(1-first)*dvdd})
RT0 codes t0 1k
RT1 codes t1 1k
RT2 codes t2 1k
RT3 codes t3 1k
RT4 codes t4 1k
RT5 codes t5 1k
RT6 codes t6 1k

* clocks and retiming
XCKGEN clk en clk0 clk0f clk90r vddd 0 ckgen
Xretime t0 t1 t2 t3 t4 t5 t6 clk90r d0 d1 d2 d3 d4 d5 d6 vddd 0 retime

* the other clock loads, the flash a quarter LSB above mid-scale, the booster and the logic
VCM cm 0 0.6
VINP inp 0 0.612
VINN inn 0 0.588
Xflash inp inn clk0f en vrefp vrefn vcm f0 f1 f2 f3 f4 f5 f6 vdda vddd 0 flash
Xtrimboost clk0 en hi hi hi tg0 tg1 tg2 vrefp vddd 0 trimboost

* logic as kit cells, fed the retimed bits through their buffers as in the top level
XbD0 dl0 d0 vddd 0 sg13g2_buf_1
XbD1 dl1 d1 vddd 0 sg13g2_buf_1
XbD2 dl2 d2 vddd 0 sg13g2_buf_1
XbD3 dl3 d3 vddd 0 sg13g2_buf_1
XbD4 dl4 d4 vddd 0 sg13g2_buf_1
XbD5 dl5 d5 vddd 0 sg13g2_buf_1
XbD6 dl6 d6 vddd 0 sg13g2_buf_1
Xlogic clk0 en dl0 dl1 dl2 dl3 dl4 dl5 dl6 seq_rst seq_valid out0 out1 out2 outclk vddd 0 ctdsm_logic

* DAC1 enable inverter as in the first integrator
XMEI enb en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEIp enb en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DAC1 units, each into its own held virtual grounds
XA0 d0 en enb h0p h0n vrefp vrefn vddd 0 dac1unit
XA1 d1 en enb h1p h1n vrefp vrefn vddd 0 dac1unit
XA2 d2 en enb h2p h2n vrefp vrefn vddd 0 dac1unit
XA3 d3 en enb h3p h3n vrefp vrefn vddd 0 dac1unit
XA4 d4 en enb h4p h4n vrefp vrefn vddd 0 dac1unit
XA5 d5 en enb h5p h5n vrefp vrefn vddd 0 dac1unit
XA6 d6 en enb h6p h6n vrefp vrefn vddd 0 dac1unit
VH0P h0p 0 0.6
VH0N h0n 0 0.6
VH1P h1p 0 0.6
VH1N h1n 0 0.6
VH2P h2p 0 0.6
VH2N h2n 0 0.6
VH3P h3p 0 0.6
VH3N h3n 0 0.6
VH4P h4p 0 0.6
VH4N h4n 0 0.6
VH5P h5p 0 0.6
VH5N h5n 0 0.6
VH6P h6p 0 0.6
VH6N h6n 0 0.6

* DAC2, each unit into its own held virtual grounds
Xdac2 d0 d1 d2 d3 d4 d5 d6 clk90r en g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n vrefp vrefn vddd 0 dac2
VG0P g0p 0 0.6
VG0N g0n 0 0.6
VG1P g1p 0 0.6
VG1N g1n 0 0.6
VG2P g2p 0 0.6
VG2N g2n 0 0.6
VG3P g3p 0 0.6
VG3N g3n 0 0.6
VG4P g4p 0 0.6
VG4N g4n 0 0.6
VG5P g5p 0 0.6
VG5N g5n 0 0.6
VG6P g6p 0 0.6
VG6N g6n 0 0.6

.csparam supply = {dvdd}

.control
set num_threads=1
save clk0f clk90r d6 xdac2.xu6.db xdac2.ph
save vh0p#branch vh0n#branch vh1p#branch vh1n#branch vh2p#branch vh2n#branch vh3p#branch vh3n#branch
save vh4p#branch vh4n#branch vh5p#branch vh5n#branch vh6p#branch vh6n#branch
save vg0p#branch vg0n#branch vg1p#branch vg1n#branch vg2p#branch vg2n#branch vg3p#branch vg3n#branch
save vg4p#branch vg4n#branch vg5p#branch vg5n#branch vg6p#branch vg6n#branch

let half = 0.5 * supply
let bad = 0
let charges = vector(28)
let count = 0

* code 0 stepped to 7, then code 7 stepped to 0
let pass = 0
while pass < 2
  if pass = 1
    alterparam first = 1
    reset
  end
  tran 1p 21n 0 5p uic
  if pass = 0
    set level = d1
    let sign = 1
  else
    set level = d0
    let sign = -1
  end

  * total currents of each DAC, positive in the direction of the code
  let dac1 = 0 * time
  let dac2 = 0 * time
  let k = 0
  while k < 7
    let dac1 = dac1 + sign * (i(vh{$&k}n) - i(vh{$&k}p))
    let dac2 = dac2 + sign * (i(vg{$&k}n) - i(vg{$&k}p))
    let k = k + 1
  end

  * clk90r rising to the DAC1 current crossing zero after the step
  let step90 = -1
  let step1 = -1
  meas tran step90 when v(clk90r)=$&half rise=1 td=10.05n
  meas tran step1 when dac1=0 cross=1 td=10.05n
  if step90 < 0 or step1 < step90
    let bad = 1
  end
  let dac1_delay_ps = (step1 - step90) * 1e12
  echo "dac1_delay_{$level}_ps = $&dac1_delay_ps"

  * retimed data and its complement against the DAC2 drive phase
  let data6 = -1
  let comp6 = -1
  let drive = -1
  meas tran data6 when v(d6)=$&half cross=1 td=$&step90
  meas tran comp6 when v(xdac2.xu6.db)=$&half cross=1 td=$&step90
  meas tran drive when v(xdac2.ph)=$&half rise=1 td=$&step90
  if data6 < step90 or comp6 < step90 or drive < step90
    let bad = 1
  end
  let settled = data6
  if comp6 > data6
    let settled = comp6
  end
  let dac2_margin_ps = (drive - settled) * 1e12
  echo "dac2_data_margin_{$level}_ps = $&dac2_margin_ps"

  * two whole periods between clk0f rising edges, after the step has settled
  let edge1 = -1
  let edge2 = -1
  let edge3 = -1
  meas tran edge1 when v(clk0f)=$&half rise=1 td=12.5n
  meas tran edge2 when v(clk0f)=$&half rise=2 td=12.5n
  meas tran edge3 when v(clk0f)=$&half rise=3 td=12.5n
  if edge1 < 0 or edge2 < edge1 or edge3 < edge2
    let bad = 1
  end

  * DAC2 pulse edges at half its drive current in the first period
  let rise90 = -1
  let fall90 = -1
  let peak = 0
  let start2 = -1
  let end2 = -1
  meas tran rise90 when v(clk90r)=$&half rise=1 td=$&edge1
  meas tran fall90 when v(clk90r)=$&half fall=1 td=$&edge1
  if rise90 < 0 or fall90 < rise90
    let bad = 1
  end
  let middle = (rise90 + fall90) / 2
  meas tran peak find dac2 at=$&middle
  let level2 = peak / 2
  meas tran start2 when dac2=$&level2 rise=1 td=$&edge1
  meas tran end2 when dac2=$&level2 fall=1 td=$&middle
  if peak <= 0 or start2 < rise90 or end2 < start2
    let bad = 1
  end
  let dac2_delay_ps = (start2 - rise90) * 1e12
  let dac2_return_ps = (end2 - fall90) * 1e12
  let dac2_width_ps = (end2 - start2) * 1e12
  echo "dac2_delay_{$level}_ps = $&dac2_delay_ps"
  echo "dac2_return_{$level}_ps = $&dac2_return_ps"
  echo "dac2_width_{$level}_ps = $&dac2_width_ps"

  * DAC1 units over both periods
  let k = 0
  while k < 7
    let current = sign * (i(vh{$&k}n) - i(vh{$&k}p))
    let q = 0
    meas tran q integ current from=$&edge1 to=$&edge3
    let q_fc = q / 2 * 1e15
    echo "dac1_u{$&k}_{$level}_fc = $&q_fc"
    let k = k + 1
  end

  * DAC2 units, each period on its own
  let k = 0
  while k < 7
    let current = sign * (i(vg{$&k}n) - i(vg{$&k}p))
    let qa = 0
    let qb = 0
    meas tran qa integ current from=$&edge1 to=$&edge2
    meas tran qb integ current from=$&edge2 to=$&edge3
    let qa_fc = qa * 1e15
    let qb_fc = qb * 1e15
    let charges[count] = qa_fc
    let charges[count + 1] = qb_fc
    let count = count + 2
    echo "dac2_u{$&k}_first_{$level}_fc = $&qa_fc"
    echo "dac2_u{$&k}_second_{$level}_fc = $&qb_fc"
    let k = k + 1
  end

  let pass = pass + 1
end

if bad > 0 or vecmin(charges) <= 0
  echo "dac_charge bench: measurement failed"
  quit 1
end
let spread = (vecmax(charges) - vecmin(charges)) / mean(charges) * 100
echo "dac2_spread_pct = $&spread"
.endc

.end
