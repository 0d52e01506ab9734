DAC charge centroids under a modulator's code sequence

* supplies, references held stiff so that no unit sees another's drop
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0.2

* 576 MHz clock and enable
VCLK clks 0 pulse(0 {dvdd} 1n 50p 50p 818.06p 1736.11p)
RCLK clks clk 50
VEN ens 0 pwl(0 0 1n 0 1.1n {dvdd})
REN ens en 500

* clocks and retiming, the codes come from benches/dac_centroid.py on t0 to t6
XCKGEN clk en clk0 clk0f clk90r vddd 0 ckgen
Xretime t0 t1 t2 t3 t4 t5 t6 clk90r d0 d1 d2 d3 d4 d5 d6 vddd 0 retime

* the other clock loads, the flash a quarter LSB above mid-scale, the booster and the logic
VHI hi 0 {dvdd}
VCM cm 0 0.6
VFP fp 0 0.612
VFN fn 0 0.588
Xflash fp fn clk0f en vrefp vrefn cm f0 f1 f2 f3 f4 f5 f6 vdda vddd 0 flash
Xtrimboost clk0 en hi hi hi tb0 tb1 tb2 vrefp vddd 0 trimboost

* logic as kit cells, fed the retimed bits through their buffers as in the top level
XbD0 dl0 d0 vddd 0 sg13g2_buf_1
XbD1 dl1 d1 vddd 0 sg13g2_buf_1
XbD2 dl2 d2 vddd 0 sg13g2_buf_1
XbD3 dl3 d3 vddd 0 sg13g2_buf_1
XbD4 dl4 d4 vddd 0 sg13g2_buf_1
XbD5 dl5 d5 vddd 0 sg13g2_buf_1
XbD6 dl6 d6 vddd 0 sg13g2_buf_1
Xlogic clk0 en dl0 dl1 dl2 dl3 dl4 dl5 dl6 seq_rst seq_valid out0 out1 out2 outclk vddd 0 ctdsm_logic

* first integrator with its virtual grounds held and every idle line fixed
Xinteg1 in1p in1n g1p g1n o1p o1n x2p x2n d0 d1 d2 d3 d4 d5 d6 rst en tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ1
VG1P g1p 0 0.6
VG1N g1n 0 0.6
VIN1P in1p 0 0.6
VIN1N in1n 0 0.6
VO1P o1p 0 0.6
VO1N o1n 0 0.6
VX2P x2p 0 0.6
VX2N x2n 0 0.6
VRST rst 0 0

* trim gate lines at the booster's level, every switch on
* With the switches off the units' middle nodes float and integ2 finds no operating point.
VTG0 tg0 0 1.86
VTG1 tg1 0 1.86
VTG2 tg2 0 1.86

* second integrator the same way, its DAC2 driven from the same retimed code
Xinteg2 x1p x1n g2p g2n o2p o2n d0 d1 d2 d3 d4 d5 d6 clk90r rst en tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ2
VG2P g2p 0 0.6
VG2N g2n 0 0.6
VX1P x1p 0 0.6
VX1N x1n 0 0.6
VO2P o2p 0 0.6
VO2N o2n 0 0.6

.end
