* retime latches

* static latch, transparent while clk is high
.subckt retime_latch t clk clkb d vddd vss

* input transmission gate
XM1 t clk n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM2 t clkb n1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* storage inverter
* Its NMOS and the output PMOS are sized up because n1 rises about 60 ps later
* than it falls at slow, when the input gate's PMOS waits for clkb. Unequal edges
* on d give every DAC1 unit a charge error at each transition, which is even order.
XM3 n2 n1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
XM4 n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* feedback inverter, on while clk is low
XM5 fp n2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM6 n1 clk fp vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM7 n1 clkb fn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM8 fn n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* output driver for the DAC1 and DAC2 input inverters and the wire
XM9 d n2 vddd vddd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM10 d n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends retime_latch


.subckt retime t0 t1 t2 t3 t4 t5 t6 clk90 d0 d1 d2 d3 d4 d5 d6 vddd vss

* complementary clock
XM1 clkb clk90 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM2 clkb clk90 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* latches
X0 t0 clk90 clkb d0 vddd vss retime_latch
X1 t1 clk90 clkb d1 vddd vss retime_latch
X2 t2 clk90 clkb d2 vddd vss retime_latch
X3 t3 clk90 clkb d3 vddd vss retime_latch
X4 t4 clk90 clkb d4 vddd vss retime_latch
X5 t5 clk90 clkb d5 vddd vss retime_latch
X6 t6 clk90 clkb d6 vddd vss retime_latch

* wire loads
XC1 clk90 vss cparasitic c=10f
XC2 clkb vss cparasitic c=10f
.ends retime
