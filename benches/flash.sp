* flash quantizer thresholds, decision delay and power

.param vdd=1.2 dvdd=1.2
.param per=3.4722n tclock=200n tramp={tclock+1.5*per} tw={100*per} td={tramp+7*tw} tstop={td+19*per} w=48.5m

* supplies, the retime load on its own VDDD
Vdda vdda 0 {vdd}
Vddd vddd 0 {dvdd}
Vdddr vdddr 0 {dvdd}

* references through their source impedance
Vrefp refp_source 0 1.0
Rrefp refp_source vrefp 5
Vrefn refn_source 0 0.2
Rrefn refn_source vrefn 5

* enable, then clk0 and clk90 at 288 MHz with 50 ps edges once the
* ladder's decoupling has settled
Ven en_source 0 PULSE(0 {dvdd} 0.5n 50p 50p 1 2)
Ren en_source en 100
Vclk0 clk0_source 0 PULSE(0 {dvdd} {tclock} 50p 50p {per/2-50p} {per})
Rclk0 clk0_source clk0 100
Vclk90 clk90_source 0 PULSE(0 {dvdd} {tclock+per/4} 50p 50p {per/2-50p} {per})
Rclk90 clk90_source clk90 100

* input ramp of 97 mV through each threshold in turn, so the ramps tile the
* whole input range whatever the offsets, then three thresholds held for the
* delay phase
Vbase base 0 PWL(
+ 0 {-0.291-w} {tramp+3*per} {-0.291-w} {tramp+tw} {-0.291+w}
+ {tramp+tw+50p} {-0.194-w} {tramp+tw+3*per} {-0.194-w} {tramp+2*tw} {-0.194+w}
+ {tramp+2*tw+50p} {-0.097-w} {tramp+2*tw+3*per} {-0.097-w} {tramp+3*tw} {-0.097+w}
+ {tramp+3*tw+50p} {-w} {tramp+3*tw+3*per} {-w} {tramp+4*tw} {w}
+ {tramp+4*tw+50p} {0.097-w} {tramp+4*tw+3*per} {0.097-w} {tramp+5*tw} {0.097+w}
+ {tramp+5*tw+50p} {0.194-w} {tramp+5*tw+3*per} {0.194-w} {tramp+6*tw} {0.194+w}
+ {tramp+6*tw+50p} {0.291-w} {tramp+6*tw+3*per} {0.291-w} {td} {0.291+w}
+ {td+50p} 0 {td+6*per} 0 {td+6*per+50p} 0.291 {td+12*per} 0.291
+ {td+12*per+50p} -0.291 {tstop} -0.291)

* 3 mV square, alternating each period and switching while clk0 is low
* With a 1 mV square on the 1 mV-per-period ramp, a comparator whose threshold
* fell in the wrong half of a step saw only one rising decision and no falling
* one. 3 mV gives every comparator two to three decisions of each edge.
Vsquare vd base PULSE(-3m 3m {tramp} 50p 50p {per-50p} {2*per})

* differential input at 0.6 V common mode through 200 Ohm per side
Vcm cm 0 0.6
Einp inp_source cm vd 0 0.5
Einn inn_source cm vd 0 -0.5
Rinp inp_source inp 200
Rinn inn_source inn 200

* device under test with the retime latches as its load
Xflash inp inn clk0 en vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd 0 flash
Xretime t0 t1 t2 t3 t4 t5 t6 clk90 d0 d1 d2 d3 d4 d5 d6 vdddr 0 retime

* two DAC driver inputs and wire on every retime output
XCd0 d0 0 cparasitic c=12f
XCd1 d1 0 cparasitic c=12f
XCd2 d2 0 cparasitic c=12f
XCd3 d3 0 cparasitic c=12f
XCd4 d4 0 cparasitic c=12f
XCd5 d5 0 cparasitic c=12f
XCd6 d6 0 cparasitic c=12f

.save v(clk0) v(inp) v(inn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(vdda) v(vddd) v(vdddr) v(refp_source) v(refn_source)
+ i(Vdda) i(Vddd) i(Vdddr) i(Vrefp) i(Vrefn)
.tran 5p {tstop} 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata flash.dat v(clk0) v(inp) v(inn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vdda) v(vddd) v(vdddr) v(refp_source) v(refn_source) i(Vdda) i(Vddd) i(Vdddr) i(Vrefp) i(Vrefn)
.endc

.end
