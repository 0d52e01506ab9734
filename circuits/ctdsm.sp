* ctdsm top level

* The wake-up sequencer is the subcircuit wake_seq_logic (clk en rst valid vddd vss).
* A testbench supplies it, either as RTL through d_cosim or as the synthesised kit cells.

.subckt ctdsm VDDA VDDD VSS VREFP VREFN INP INN CLK EN TRIM0 TRIM1 TRIM2 T0 T1 T2 T3 T4 T5 T6 VALID

* clocks, bias and trim gate lines
* clk0f is the comparators' clock, and clk90r clocks the retime latches and the DAC2 drive.
* The two must stay within 35 ps (0.01 T) of a quarter period apart.
* clk0 runs trimboost and the sequencer, whose timing does not depend on it.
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

* sequencer and its output buffers
Xseq clk0 EN seq_rst seq_valid VDDD VSS wake_seq_logic
Xbrst rst seq_rst VDDD VSS sg13g2_buf_2
Xbvalid VALID seq_valid VDDD VSS sg13g2_buf_1

* thermometer outputs until the encoder is in place
XbT0 T0 d0 VDDD VSS sg13g2_buf_1
XbT1 T1 d1 VDDD VSS sg13g2_buf_1
XbT2 T2 d2 VDDD VSS sg13g2_buf_1
XbT3 T3 d3 VDDD VSS sg13g2_buf_1
XbT4 T4 d4 VDDD VSS sg13g2_buf_1
XbT5 T5 d5 VDDD VSS sg13g2_buf_1
XbT6 T6 d6 VDDD VSS sg13g2_buf_1

.ends ctdsm
