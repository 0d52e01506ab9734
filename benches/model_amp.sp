Amplifiers, resistors and DAC1 units at DC, loaded by the integrators

* supplies and references, held stiff
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0.2

* bias and ladder running, DAC drivers on, clocks and resets low
VENA ena 0 {dvdd}
VLO lo 0 0
Xbias ena vbn vdda 0 bias
Xflash x2p x2n lo ena vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd 0 flash

* one DC sweep: both outputs up to 1.2 V, down to -1.2 V in 60 mV steps and back, then DAC1 codes 0 to 7
VSWEEP sweep 0 dc 0
BIN in 0 v = pwl(v(sweep), 0,0, 0.04,1.2, 0.44,-1.2, 0.48,0, 1,0)
BD0 d0 0 v = pwl(v(sweep), 0,0, 0.495,0, 0.496,{dvdd}, 1,{dvdd})
BD1 d1 0 v = pwl(v(sweep), 0,0, 0.505,0, 0.506,{dvdd}, 1,{dvdd})
BD2 d2 0 v = pwl(v(sweep), 0,0, 0.515,0, 0.516,{dvdd}, 1,{dvdd})
BD3 d3 0 v = pwl(v(sweep), 0,0, 0.525,0, 0.526,{dvdd}, 1,{dvdd})
BD4 d4 0 v = pwl(v(sweep), 0,0, 0.535,0, 0.536,{dvdd}, 1,{dvdd})
BD5 d5 0 v = pwl(v(sweep), 0,0, 0.545,0, 0.546,{dvdd}, 1,{dvdd})
BD6 d6 0 v = pwl(v(sweep), 0,0, 0.555,0, 0.556,{dvdd}, 1,{dvdd})

* both amplifiers at unity gain for DC through 1 kH, open and driven at their gates for AC
* The 1 MOhm feedback loads each output at DC and moves amp1's gain by about 0.1%.
VCMI cmi 0 0.6
EINP inp cmi in 0 0.5
EINN inn cmi in 0 -0.5
VAC ac 0 dc 0 ac 1
EAC acn 0 ac 0 -1
RI1P inp a1p 1meg
RI1N inn a1n 1meg
RF1P x1n f1p 1meg
LF1P f1p a1p 1k
RF1N x1p f1n 1meg
LF1N f1n a1n 1k
CA1P ac a1p 1
CA1N acn a1n 1
Xamp1 a1p a1n x1p x1n x1p x1n vcm vbn ena vdda 0 amp1
RI2P inp a2p 1meg
RI2N inn a2n 1meg
RF2P x2n f2p 1meg
LF2P f2p a2p 1k
RF2N x2p f2n 1meg
LF2N f2n a2n 1k
CA2P ac a2p 1
CA2N acn a2n 1
Xamp2 a2p a2n x2p x2n x2p x2n vcm vbn ena vdda 0 amp2

* first integrator with its virtual grounds held: C1 on x1, the resonator on x2, Rin 0.1 V either side
VG1P g1p 0 0.6
VG1N g1n 0 0.6
VR1P r1p 0 0.7
VR1N r1n 0 0.5
Xinteg1 r1p r1n g1p g1n x1p x1n x2p x2n d0 d1 d2 d3 d4 d5 d6 lo ena tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ1

* second integrator with its virtual grounds held: R21 on x1, C2 on x2, DAC2 returned to zero
VG2P g2p 0 0.6
VG2N g2n 0 0.6
Xinteg2 x1p x1n g2p g2n x2p x2n d0 d1 d2 d3 d4 d5 d6 lo lo ena tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ2

* trim gate lines at the code, held at trimboost's level through its filter
VTG0 tg0_s 0 {1.86*trim0}
RTG0 tg0_s tg0 100k
VTG1 tg1_s 0 {1.86*trim1}
RTG1 tg1_s tg1 100k
VTG2 tg2_s 0 {1.86*trim2}
RTG2 tg2_s tg2 100k

* starting point, so that the operating point converges without gmin stepping
.nodeset v(vcm)=0.6 v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
.nodeset v(a1p)=0.6 v(a1n)=0.6 v(a2p)=0.6 v(a2n)=0.6
.nodeset v(vbn)=0.417 v(xbias.vn)=0.415 v(xbias.vp)={vdd-0.583} v(xbias.src)=0.098 v(xbias.x)=0.007
.nodeset v(xbias.enb)=0 v(xbias.vbnf)=0.0031 v(xbias.vnf)=0.0015 v(xbias.srcf)=0.0015
.nodeset v(xamp1.tail)=0.166 v(xamp1.o1n)={vdd-0.647} v(xamp1.o1p)={vdd-0.647} v(xamp1.cmg)={vdd-0.595}
.nodeset v(xamp1.cmd)={vdd-0.615} v(xamp1.cms)=0.585 v(xamp1.zp)=0.585 v(xamp1.zn)=0.585 v(xamp1.ctail)=0.159
.nodeset v(xamp1.tailf)=0.0033 v(xamp1.sinkfp)=0.004 v(xamp1.sinkfn)=0.004 v(xamp1.ctailf)=0.0033 v(xamp1.kick)=0
.nodeset v(xamp1.low)=0.001 v(xamp1.lowf)=0.0001 v(xamp1.pdn)=0.0105 v(xamp1.run)={vdd}
.nodeset v(xamp2.tail)=0.161 v(xamp2.o1n)={vdd-0.63} v(xamp2.o1p)={vdd-0.63} v(xamp2.cmg)={vdd-0.597}
.nodeset v(xamp2.cmd)={vdd-0.613} v(xamp2.cms)=0.587 v(xamp2.zp)=0.587 v(xamp2.zn)=0.587 v(xamp2.ctail)=0.159
.nodeset v(xamp2.tailf)=0.0033 v(xamp2.sinkfp)=0.0036 v(xamp2.sinkfn)=0.0036 v(xamp2.ctailf)=0.0033 v(xamp2.kick)=0
.nodeset v(xamp2.low)=0.001 v(xamp2.lowf)=0.0001 v(xamp2.pdn)=0.0105 v(xamp2.run)={vdd}
.nodeset v(xinteg2.xdac2.enb)=0 v(xinteg2.xdac2.c1)={dvdd} v(xinteg2.xdac2.c2)=0 v(xinteg2.xdac2.c3)={dvdd}
.nodeset v(xinteg2.xdac2.c4)=0 v(xinteg2.xdac2.c5)={dvdd} v(xinteg2.xdac2.ct)=0 v(xinteg2.xdac2.cp)={dvdd}
.nodeset v(xinteg2.xdac2.ph)=0 v(xinteg2.xdac2.phb)={dvdd} v(xinteg2.xdac2.rn)={dvdd} v(xinteg2.xdac2.rp)=0

* A 1 TOhm path from every node to ground gives the nodes that switched-off devices leave
* floating a DC solution, without which the operating point fell back to a transient one.
.option rshunt=1e12 itl1=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* open-loop gain around the amplifiers' unity-gain frequencies
ac dec 20 10meg 20g
let a1 = (v(x1p)-v(x1n))/(v(a1p)-v(a1n))
let a2 = (v(x2p)-v(x2n))/(v(a2p)-v(a2n))
wrdata amp_ac.txt a1 a2

* DC sweep, 60 mV steps on the outputs, which converge at the looser tolerance
option reltol=1e-3
dc vsweep 0 0.56 0.01
let in1 = v(a1p)-v(a1n)
let out1 = v(x1p)-v(x1n)
let in2 = v(a2p)-v(a2n)
let out2 = v(x2p)-v(x2n)
let rres_p = v(x2p)-v(g1n)
let rres_n = v(x2n)-v(g1p)
let r21_p = v(x1p)-v(g2p)
let r21_n = v(x1n)-v(g2n)
wrdata amp_dc.txt in1 out1 in2 out2 rres_p rres_n r21_p r21_n v(r1p) v(r1n) v(g1p) v(g1n) i(vr1p) i(vr1n) i(vg1p) i(vg1n) i(vg2p) i(vg2n)
.endc

.end
