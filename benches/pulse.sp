DAC pulse responses through both integrators

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}

* bench reference, 10 ohm source
VREFP vrefp_s 0 1.0
RREFP vrefp_s vrefp 10
VREFN vrefn_s 0 0.2
RREFN vrefn_s vrefn 10

* inputs held at the common mode, 50 ohm per side
VINP inp_s 0 0.6
RINP inp_s inp 50
VINN inn_s 0 0.6
RINN inn_s inn 50

* trim code from the search
VTR0 trim0 0 {trim0 * dvdd}
VTR1 trim1 0 {trim1 * dvdd}
VTR2 trim2 0 {trim2 * dvdd}

* the clock, enables, reset line and codes on t1_0 to t2_6 come from benches/pulse.py
* The analog blocks are enabled from the start, so the operating point already holds the bias,
* the ladder and the amplifiers, while ckgen is enabled a little later from its own source.
Xbrst rst seq_rst vddd 0 sg13g2_buf_2

* clocks, bias and trim gate lines
Xckgen clk enck clk0 clk0f clk90r vddd 0 ckgen
Xbias en vbn vdda 0 bias
Xtrimboost clk0 en trim0 trim1 trim2 tg0 tg1 tg2 vrefp vddd 0 trimboost

* first integrator, its DAC1 driven by the first retime
Xamp1 g1p g1n x1p x1n x1p x1n vcm vbn en vdda 0 amp1
Xinteg1 inp inn g1p g1n x1p x1n x2p x2n d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 rst en tg0 tg1 tg2
+ vrefp vrefn vdda vddd 0 integ1

* second integrator, its DAC2 driven by the second retime
Xamp2 g2p g2n x2p x2n x2p x2n vcm vbn en vdda 0 amp2
Xinteg2 x1p x1n g2p g2n x2p x2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 clk90r rst en tg0 tg1 tg2
+ vrefp vrefn vdda vddd 0 integ2

* quantizer, the load of x2 and clk0f, its decisions left open
Xflash x2p x2n clk0f en vrefp vrefn vcm th0 th1 th2 th3 th4 th5 th6 vdda vddd 0 flash

* two retimes on the same clk90r, one for each DAC
Xretime1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 clk90r d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 vddd 0 retime
Xretime2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 clk90r d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vddd 0 retime

* clk0f dummy for the second retime's clock pins
* The second retime adds 5.0/5.1 um of gate and 10 fF to clk90r. The same load on clk0f delays
* both twin buffers alike, so the quarter period between the two clocks holds as in the circuit.
XMD0N 0 clk0f 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMD0P vddd clk0f vddd vddd sg13_lv_pmos w=5.1u l=0.13u ng=1 ad=1.73p as=1.73p pd=10.88u ps=10.88u
XCD0 clk0f 0 cparasitic c=10f

* clock pins of the whole logic on clk0: fourteen flip-flops, the falling-edge flip-flops' clock
* inverter and the CLKOUT buffer
XMCKN 0 clk0 0 0 sg13_lv_nmos w=11.65u l=0.13u ng=2 ad=1.98p as=3.96p pd=12.3u ps=24.6u
XMCKP vddd clk0 vddd vddd sg13_lv_pmos w=17.64u l=0.13u ng=4 ad=3.35p as=4.68p pd=19.1u ps=28.4u

* each data line also drives the other DAC's input inverter, as in the circuit
XL1_0 d1_0 l1_0 vddd 0 dac2input
XL1_1 d1_1 l1_1 vddd 0 dac2input
XL1_2 d1_2 l1_2 vddd 0 dac2input
XL1_3 d1_3 l1_3 vddd 0 dac2input
XL1_4 d1_4 l1_4 vddd 0 dac2input
XL1_5 d1_5 l1_5 vddd 0 dac2input
XL1_6 d1_6 l1_6 vddd 0 dac2input
XL2_0 d2_0 l2_0 vddd 0 dac1input
XL2_1 d2_1 l2_1 vddd 0 dac1input
XL2_2 d2_2 l2_2 vddd 0 dac1input
XL2_3 d2_3 l2_3 vddd 0 dac1input
XL2_4 d2_4 l2_4 vddd 0 dac1input
XL2_5 d2_5 l2_5 vddd 0 dac1input
XL2_6 d2_6 l2_6 vddd 0 dac1input

* input inverters of the DAC units, as drawn in integ1 and integ2
.subckt dac1input d dn vddd vss
XMI dn d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp dn d vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dac1input

.subckt dac2input d db vddd vss
XMI db d vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMIp db d vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
.ends dac2input

* solver settings, analysis and saved nodes come from benches/pulse.py

.end
