* ctdsm top level

* The sequencer and the output encoder are the subcircuit ctdsm_logic (clk en therm_0 to
* therm_6 rst valid dout_0 to dout_2 clkout vddd vss). A testbench supplies it, either as RTL
* through d_cosim or as the synthesised kit cells.

.subckt ctdsm VDDA VDDD VSS VREFP VREFN INP INN CLK EN TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 CLKOUT VALID

* clocks, bias and trim gate lines
* clk0f is the comparators' clock, and clk90r clocks the retime latches and the DAC2 drive.
* The two must stay within 35 ps (0.01 T) of a quarter period apart.
* clk0 runs trimboost and the logic, whose timing does not depend on it.
Xckgen CLK EN clk0 clk0f clk90r VDDD VSS ckgen
Xbias EN vbn VDDA VSS bias
Xtrimboost clk0 EN TRIM0 TRIM1 TRIM2 tg0 tg1 tg2 VREFP VDDD VSS trimboost

* first integrator
Xamp1 g1p g1n x1p x1n x1p x1n vcm vbn EN VDDA VSS amp1
Xinteg1 INP INN g1p g1n x1p x1n x2p x2n d0 d1 d2 d3 d4 d5 d6 rst EN tg0 tg1 tg2 VREFP VREFN VDDA VDDD VSS integ1

* second integrator
Xamp2 g2p g2n x2p x2n x2p x2n vcm vbn EN VDDA VSS amp2
Xinteg2 x1p x1n g2p g2n x2p x2n d0 d1 d2 d3 d4 d5 d6 clk90r rst EN tg0 tg1 tg2 VREFP VREFN VDDA VDDD VSS integ2

* quantizer and retiming
Xflash x2p x2n clk0f EN VREFP VREFN vcm th0 th1 th2 th3 th4 th5 th6 VDDA VDDD VSS flash
Xretime th0 th1 th2 th3 th4 th5 th6 clk90r d0 d1 d2 d3 d4 d5 d6 VDDD VSS retime

* sequencer and output encoder
* Each retimed bit reaches the logic through a buffer of its own, so every bit carries the
* same load whatever the logic's gates on that bit.
XbD0 dl0 d0 VDDD VSS sg13g2_buf_1
XbD1 dl1 d1 VDDD VSS sg13g2_buf_1
XbD2 dl2 d2 VDDD VSS sg13g2_buf_1
XbD3 dl3 d3 VDDD VSS sg13g2_buf_1
XbD4 dl4 d4 VDDD VSS sg13g2_buf_1
XbD5 dl5 d5 VDDD VSS sg13g2_buf_1
XbD6 dl6 d6 VDDD VSS sg13g2_buf_1
Xlogic clk0 EN dl0 dl1 dl2 dl3 dl4 dl5 dl6 seq_rst seq_valid out0 out1 out2 outclk VDDD VSS ctdsm_logic

* reset and output buffers
* DOUT and CLKOUT take equal buffers, which keeps their edges together.
Xbrst rst seq_rst VDDD VSS sg13g2_buf_2
Xbvalid VALID seq_valid VDDD VSS sg13g2_buf_1
XbDOUT0 DOUT0 out0 VDDD VSS sg13g2_buf_1
XbDOUT1 DOUT1 out1 VDDD VSS sg13g2_buf_1
XbDOUT2 DOUT2 out2 VDDD VSS sg13g2_buf_1
XbCLKOUT CLKOUT outclk VDDD VSS sg13g2_buf_1

.ends ctdsm
