Power-down current with the clock stopped

.include circuits/ctdsm.sp
.include build/rtl/ctdsm_logic.sp

* supplies and bench reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}
VREFP vrefp_s 0 1.0
RREFP vrefp_s vrefp 10
VREFN vrefn_s 0 0.2
RREFN vrefn_s vrefn 10

* input at its common mode, 50 ohm per side
VINP inp_s 0 0.6
RINP inp_s inp 50
VINN inn_s 0 0.6
RINN inn_s inn 50

* clock runs, EN falls at 60 ns, the clock stops high at 78.5 ns and goes low at 20 us
VCLK clk_a 0 pulse(0 {dvdd} 0.3n 50p 50p 818p 1.736111n 45)
VHOLD clk_s clk_a pwl(0 0 78.5n 0 78.55n {dvdd} 20u {dvdd} 20.00005u 0)
RCLK clk_s clk 50
VEN en_s 0 pwl(0 0 5n 0 5.05n {dvdd} 60n {dvdd} 60.05n 0)
REN en_s en 100

* mid-range trim
VTR0 trim0 0 {dvdd}
VTR1 trim1 0 {dvdd}
VTR2 trim2 0 0

Xdut vdda vddd 0 vrefp vrefn inp inn clk en trim0 trim1 trim2 dout0 dout1 dout2 clkout valid ctdsm

* Steps may grow to 1 us once the clock has stopped, which reaches the
* equilibrium of the stopped circuit cheaply. Keep gear: trap rings on the
* capacitor currents at such steps and read 7.6 uA where gear reads 1.9 uA.
.options method=gear reltol=1e-3 klu
.tran 50p 40u 0 1u
.save i(vdda) i(vddd) i(vrefp) i(vrefn) i(vinp) i(vinn) i(vhold) i(ven) i(vtr0) i(vtr1) i(vtr2)

.control
set num_threads=1
run

* pin currents and their sum of magnitudes, with CLK, EN and TRIM as control
let pin_vdda = abs(i(vdda)) * 1e6
let pin_vddd = abs(i(vddd)) * 1e6
let pin_vrefp = abs(i(vrefp)) * 1e6
let pin_vrefn = abs(i(vrefn)) * 1e6
let pin_inp = abs(i(vinp)) * 1e6
let pin_inn = abs(i(vinn)) * 1e6
let pin_control = (abs(i(vhold)) + abs(i(ven)) + abs(i(vtr0)) + abs(i(vtr1)) + abs(i(vtr2))) * 1e6
let pin_total = pin_vdda + pin_vddd + pin_vrefp + pin_vrefn + pin_inp + pin_inn + pin_control

* average the last 2 us with the clock high, then with it low
meas tran vdda_high_ua avg pin_vdda from=17.9u to=19.9u
meas tran vddd_high_ua avg pin_vddd from=17.9u to=19.9u
meas tran vrefp_high_ua avg pin_vrefp from=17.9u to=19.9u
meas tran vrefn_high_ua avg pin_vrefn from=17.9u to=19.9u
meas tran inp_high_ua avg pin_inp from=17.9u to=19.9u
meas tran inn_high_ua avg pin_inn from=17.9u to=19.9u
meas tran control_high_ua avg pin_control from=17.9u to=19.9u
meas tran total_high_ua avg pin_total from=17.9u to=19.9u
meas tran vdda_low_ua avg pin_vdda from=38u to=40u
meas tran vddd_low_ua avg pin_vddd from=38u to=40u
meas tran vrefp_low_ua avg pin_vrefp from=38u to=40u
meas tran vrefn_low_ua avg pin_vrefn from=38u to=40u
meas tran inp_low_ua avg pin_inp from=38u to=40u
meas tran inn_low_ua avg pin_inn from=38u to=40u
meas tran control_low_ua avg pin_control from=38u to=40u
meas tran total_low_ua avg pin_total from=38u to=40u

echo "current_ua = $&total_high_ua"
echo "current_ua = $&total_low_ua"
.endc

.end
