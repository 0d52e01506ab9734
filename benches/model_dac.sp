DAC data edges and DAC2 pulses timed from the comparators' clock

* supplies and references, held stiff
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0.2

* 576 MHz clock with 50 ps edges through 50 Ohm, enable just after it starts
VCLK clks 0 pulse(0 {dvdd} 0.2n 50p 50p 818.06p 1736.11p)
RCLK clks clk 50
VEN ens 0 pwl(0 0 0.25n 0 0.3n {dvdd})
REN ens en 500
XCKGEN clk en clk0 clk0f clk90r vddd 0 ckgen

* clock loads that stand in for blocks this bench leaves out
* clk0 carries the whole logic's clock pins (11.65/17.64 um) and trimboost's input inverter,
* which ckgen's clk90 dummy balances. clk0f carries the flash's 112/28 um of clock gate and
* 20 fF of route. This dummy puts clk0f's 50% points within 2 ps of the real flash at typ.
XMLN 0 clk0 0 0 sg13_lv_nmos w=11.95u l=0.13u ng=2 ad=2.27p as=4.06p pd=12.6u ps=25.2u
XMLP vddd clk0 vddd vddd sg13_lv_pmos w=18.14u l=0.13u ng=4 ad=3.45p as=4.82p pd=19.6u ps=29.2u
XMFN 0 clk0f 0 0 sg13_lv_nmos w=112u l=0.13u ng=28 ad=21.3p as=21.3p pd=126u ps=126u
XMFP vddd clk0f vddd vddd sg13_lv_pmos w=28u l=0.13u ng=7 ad=5.3p as=5.3p pd=32u ps=32u
XCF clk0f 0 cparasitic c=20f

* code 7 until 300 ps after clk0f's second rise, then code 0, into the retime latches through 1 kOhm
VCODE codes 0 pwl(0 {dvdd} 5.95n {dvdd} 6n 0)
RT0 codes t0 1k
RT1 codes t1 1k
RT2 codes t2 1k
RT3 codes t3 1k
RT4 codes t4 1k
RT5 codes t5 1k
RT6 codes t6 1k
Xretime t0 t1 t2 t3 t4 t5 t6 clk90r d0 d1 d2 d3 d4 d5 d6 vddd 0 retime

* each DAC1 unit's input inverter and the wiring of its line in the first integrator
XI0 0 d0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0P vddd d0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW0 d0 0 {wire0}
XI1 0 d1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1P vddd d1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW1 d1 0 {wire1}
XI2 0 d2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2P vddd d2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW2 d2 0 {wire2}
XI3 0 d3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3P vddd d3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW3 d3 0 {wire3}
XI4 0 d4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4P vddd d4 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW4 d4 0 {wire4}
XI5 0 d5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI5P vddd d5 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW5 d5 0 {wire5}
XI6 0 d6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI6P vddd d6 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW6 d6 0 {wire6}

* DAC2, each unit into its own held virtual grounds
Xdac2 d0 d1 d2 d3 d4 d5 d6 clk90r en u0p u0n u1p u1n u2p u2n u3p u3n u4p u4n u5p u5n u6p u6n vrefp vrefn vddd 0 dac2
VU0P u0p 0 0.6
VU0N u0n 0 0.6
VU1P u1p 0 0.6
VU1N u1n 0 0.6
VU2P u2p 0 0.6
VU2N u2n 0 0.6
VU3P u3p 0 0.6
VU3N u3n 0 0.6
VU4P u4p 0 0.6
VU4N u4n 0 0.6
VU5P u5p 0 0.6
VU5N u5n 0 0.6
VU6P u6p 0 0.6
VU6N u6n 0 0.6

* starting point with EN low, every latch cleared, so that the operating point converges directly
.nodeset v(xckgen.enb)={dvdd} v(xckgen.g)={dvdd} v(xckgen.h)=0 v(xckgen.c1)={dvdd} v(xckgen.ck)=0
.nodeset v(xckgen.c2)=0 v(xckgen.ckb)={dvdd} v(xckgen.sync)=0 v(xckgen.run)=0 v(xckgen.rst)={dvdd}
.nodeset v(xckgen.qa)=0 v(xckgen.qb)=0 v(xckgen.da)={dvdd} v(xckgen.b0)={dvdd} v(xckgen.b90)={dvdd}
.nodeset v(xckgen.clk90)=0 v(xckgen.f1)={dvdd} v(xckgen.r1)={dvdd} v(clk0)=0 v(clk0f)=0 v(clk90r)=0
.nodeset v(xckgen.xla.x)={dvdd} v(xckgen.xlb.x)={dvdd} v(xckgen.xsyncm.x)={dvdd} v(xckgen.xsyncs.x)={dvdd}
.nodeset v(xretime.clkb)={dvdd} v(xretime.x0.n1)=0 v(xretime.x0.n2)={dvdd} v(xretime.x1.n1)=0 v(xretime.x1.n2)={dvdd}
.nodeset v(xretime.x2.n1)=0 v(xretime.x2.n2)={dvdd} v(xretime.x3.n1)=0 v(xretime.x3.n2)={dvdd}
.nodeset v(xretime.x4.n1)=0 v(xretime.x4.n2)={dvdd} v(xretime.x5.n1)=0 v(xretime.x5.n2)={dvdd}
.nodeset v(xretime.x6.n1)=0 v(xretime.x6.n2)={dvdd} v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0 v(d6)=0
.nodeset v(xdac2.enb)={dvdd} v(xdac2.c1)={dvdd} v(xdac2.c2)=0 v(xdac2.c3)={dvdd} v(xdac2.c4)=0 v(xdac2.c5)={dvdd}
.nodeset v(xdac2.ct)=0 v(xdac2.cp)={dvdd} v(xdac2.ph)=0 v(xdac2.phb)={dvdd} v(xdac2.rn)=0 v(xdac2.rp)={dvdd}

* A 1 TOhm path from every node to ground gives the nodes that switched-off devices leave
* floating a DC solution, without which the operating point fell back to a transient one.
.option rshunt=1e12 itl1=400

.control
set num_threads=1

* edges need a 20 ps bound on the step, which holds them within 2 ps of reltol 1e-4
option method=trap reltol=1e-3
save v(clk0f) v(clk90r) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
save i(vu0p) i(vu0n) i(vu1p) i(vu1n) i(vu2p) i(vu2n) i(vu3p) i(vu3n) i(vu4p) i(vu4n) i(vu5p) i(vu5n) i(vu6p) i(vu6n)
tran 5p 11.31n 0 20p
set filetype=binary
write dac.raw
.endc

.end
