First integrator noise and second integrator unity gain, as in the loop

* supplies and references, noiseless
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0.2

* bias and ladder running, clocks and resets low, DAC drivers on with code 4
VENA ena 0 {dvdd}
VHI hi 0 {dvdd}
VLO lo 0 0
Xbias ena vbn vdda 0 bias

* differential input from noiseless sources, offset by one DAC1 unit so that code 4 balances
VIN in 0 dc 0.1142 ac 1
VCMI cmi 0 0.6
EINP inp cmi in 0 0.5
EINN inn cmi in 0 -0.5

* first integrator, its DC held through 1 kH and the resonator returned to AC ground
Xamp1 g1p g1n x1p x1n x1p x1n vcm vbn ena vdda 0 amp1
Xinteg1 inp inn g1p g1n x1p x1n cmi cmi hi hi hi hi lo lo lo lo ena tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ1
RF1P x1n f1p 100k noisy=0
LF1P f1p g1p 1k
RF1N x1p f1n 100k noisy=0
LF1N f1n g1n 1k

* second integrator on x1 the same way, with the flash on its output
Xamp2 g2p g2n x2p x2n x2p x2n vcm vbn ena vdda 0 amp2
Xinteg2 x1p x1n g2p g2n x2p x2n hi hi hi hi lo lo lo lo lo ena tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ2
RF2P x2n f2p 3.5k noisy=0
LF2P f2p g2p 1k
RF2N x2p f2n 3.5k noisy=0
LF2N f2n g2n 1k
Xflash x2p x2n lo ena vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd 0 flash

* trim gate lines at the code, held at trimboost's level through its filter
VTG0 tg0_s 0 {1.86*trim0}
RTG0 tg0_s tg0 100k noisy=0
VTG1 tg1_s 0 {1.86*trim1}
RTG1 tg1_s tg1 100k noisy=0
VTG2 tg2_s 0 {1.86*trim2}
RTG2 tg2_s tg2 100k noisy=0

* starting point, so that the operating point converges without gmin stepping
* The integrators' own nodes have none. Set to 0.6 V, they sent a mismatch sample into 80 s of
* source stepping, because the loops settle tens of mV away from it.
.nodeset v(vcm)=0.6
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

* second integrator from x1 around its unity-gain frequency
ac dec 40 15meg 120meg
let h2 = (v(x2p)-v(x2n))/(v(x1p)-v(x1n))
wrdata integ2_ac.txt h2

* input-referred noise of the first integrator over the band, default solver
noise v(x1p,x1n) vin lin 45 0.1meg 9meg
setplot noise1
wrdata integ1_noise.txt inoise_spectrum onoise_spectrum
.endc

.end
