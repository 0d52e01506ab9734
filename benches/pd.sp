Power-down current with the clock stopped

.include circuits/ctdsm.sp
.include build/rtl/wake_seq_logic.sp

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

* clock runs, EN falls at 60 ns, the clock stops high at 78.5 ns and goes low at 260 ns
VCLK clk_a 0 pulse(0 {dvdd} 0.3n 50p 50p 818p 1.736111n 45)
VHOLD clk_s clk_a pulse(0 {dvdd} 78.5n 50p 50p 181.5n 400n 1)
RCLK clk_s clk 50
VEN en_s 0 pwl(0 0 5n 0 5.05n {dvdd} 60n {dvdd} 60.05n 0)
REN en_s en 100

* mid-range trim
VTR0 trim0 0 {dvdd}
VTR1 trim1 0 {dvdd}
VTR2 trim2 0 0

Xdut vdda vddd 0 vrefp vrefn inp inn clk en trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 valid ctdsm

.tran 50p 400n

.control
set num_threads=1
run
let supply = -(i(vdda) + i(vddd) + i(vrefp))
meas tran high avg supply from=200n to=255n
meas tran low avg supply from=340n to=400n
let high_ua = high * 1e6
let low_ua = low * 1e6
echo "current_ua = $&high_ua"
echo "current_ua = $&low_ua"
.endc

.end
