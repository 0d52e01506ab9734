Tone testbench of the whole modulator

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}

* bench reference, 10 ohm source
VREFP vrefp_s 0 1.0
RREFP vrefp_s vrefp 10
VREFN vrefn_s 0 0.2
RREFN vrefn_s vrefn 10

* -3 dBFS coherent tone, 50 ohm per side
VINP inp_s 0 sin(0.6 0.28284 {ftone} 0 0 0)
RINP inp_s inp 50
VINN inn_s 0 sin(0.6 -0.28284 {ftone} 0 0 0)
RINN inn_s inn 50

* 576 MHz clock with 50 ps edges, 50 ohm source
VCLK clk_s 0 pulse(0 {dvdd} 0.3n 50p 50p 818p 1.736111n)
RCLK clk_s clk 50

* enable pulse at 1 ns, then enable at 20 ns
* The RTL's asynchronous clear acts on the falling edge of EN, and d_cosim starts its
* inputs at 0 with no edge, so the pulse clears the logic as a low level would.
VEN en_s 0 pwl(0 0 1n 0 1.05n {dvdd} 2n {dvdd} 2.05n 0 20n 0 20.05n {dvdd})
REN en_s en 100

* trim code from the search
VTR0 trim0 0 {trim0 * dvdd}
VTR1 trim1 0 {trim1 * dvdd}
VTR2 trim2 0 {trim2 * dvdd}

Xdut vdda vddd 0 vrefp vrefn inp inn clk en trim0 trim1 trim2 dout0 dout1 dout2 clkout valid ctdsm

* output loads
CDOUT0 dout0 0 5f
CDOUT1 dout1 0 5f
CDOUT2 dout2 0 5f
CCLKOUT clkout 0 5f
CVALID valid 0 5f

* solver settings, analysis and saved nodes come from benches/tone.py

.end
