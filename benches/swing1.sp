swing1: first integrator amplifier DC gain and output swing

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {dvdd}
Vrefp vrefp_s 0 1.0
Rrefp vrefp_s vrefp 20
Vrefn vrefn_s 0 0.2
Rrefn vrefn_s vrefn 20

* modulator inputs offset by one DAC unit, as in the stability bench
Vinp inp_s 0 0.6571
Rinp inp_s inp 50
Vinn inn_s 0 0.5429
Rinn inn_s inn 50

* control levels, code 4 held, every trim bit on, clocks stopped low
Ven en_s 0 {dvdd}
Ren en_s en 100
Vhi hi_s 0 {dvdd}
Rhi hi_s hi 100
Vlo lo_s 0 0
Rlo lo_s lo 100
Vtg tg_s 0 1.86
Rtg tg_s tg 100k

* bias
Xbias en vbn vdda 0 bias

* amplifier under test driven open loop at 0.6 V common mode, a slow ramp up and down
* The loop through the resonator closes at DC, so the gates are driven from sources
* and the integrator's own virtual grounds are left to its network. A DC sweep fell
* back to a transient operating point at most steps, so the ramp runs as a transient.
* It lags the input by about 0.2 mV against the open-loop time constant of about
* 30 ns, equally and oppositely on the two ramps. The +-12 mV span covers amp1's
* offset over the mismatch samples (under 4 mV). amp2 needs +-30 mV.
Vcmi cmi 0 0.6
Vsweep sweep 0 PWL(0 -12m 0.5u -12m 4.5u 12m 8.5u -12m)
Eap a1p cmi sweep 0 0.5
Ean a1n cmi sweep 0 -0.5
Xamp1 a1p a1n x1p x1n x1p x1n vcm vbn en vdda 0 amp1
Xinteg1 inp inn g1p g1n x1p x1n x2p x2n hi hi hi hi lo lo lo lo en lo lo tg vrefp vrefn vdda vddd 0 integ1

* second integrator and quantizer as the load, its virtual grounds held where amp2 keeps them
* amp2 is taken off them and given unity-gain resistive feedback, because an open-loop
* amplifier with equal inputs stalls the operating point.
Vg2p g2p 0 0.6
Vg2n g2n 0 0.6
Xamp2 b2p b2n x2p x2n x2p x2n vcm vbn en vdda 0 amp2
Rb2p cmi b2p 100k
Rb2n cmi b2n 100k
Rf2p x2n b2p 100k
Rf2n x2p b2n 100k
Xinteg2 x1p x1n g2p g2n x2p x2n hi hi hi hi lo lo lo lo lo en lo lo tg vrefp vrefn vdda vddd 0 integ2
Xflash x2p x2n lo en vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd 0 flash

.nodeset v(vbn)=0.42 v(vcm)=0.6 v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
.nodeset v(xamp1.tail)=0.17 v(xamp1.o1n)=0.55 v(xamp1.o1p)=0.55 v(xamp1.cmg)=0.6 v(xamp1.cms)=0.6
.nodeset v(xamp1.tailf)=0.004 v(xamp1.sinkfp)=0.004 v(xamp1.sinkfn)=0.004 v(xamp1.ctailf)=0.004
.nodeset v(xbias.vn)=0.415 v(xbias.vp)=0.617 v(xbias.src)=0.098 v(xbias.vbnf)=0.003 v(xbias.vnf)=0.0015 v(xbias.srcf)=0.0015

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
optran 1 1 1 5n 4u 0

* ramp from -12 mV to 12 mV and back, 4 us each way
tran 2n 8.5u 0 5n
let input = v(sweep)
let output = v(x1p) - v(x1n)
wrdata swing1.dat input output
.endc

.end
