stab1: first integrator amplifier loop gain

* supplies and references
Vdda vdda 0 {vdd}
Vamp vamp 0 {vdd}
Vddd vddd 0 {dvdd}
Vrefp vrefp_s 0 1.0
Rrefp vrefp_s vrefp 20
Vrefn vrefn_s 0 0.2
Rrefn vrefn_s vrefn 20

* inputs offset by one DAC unit so that code 4 balances the first integrator
Vinp inp_s 0 0.6571
Rinp inp_s inp 50
Vinn inn_s 0 0.5429
Rinn inn_s inn 50

* control levels, code 4 held, trim 4, clocks stopped low
Ven en_s 0 {dvdd}
Ren en_s en 100
Vhi hi_s 0 {dvdd}
Rhi hi_s hi 100
Vlo lo_s 0 0
Rlo lo_s lo 100

* trim gate line at the 1.86 V that trimboost settles to, through its 100 kOhm filter
Vtg tg_s 0 1.86
Rtg tg_s tg 100k

* bias
Xbias en vbn vdda 0 bias

* first integrator with its amplifier
Xamp1 a1p a1n y1p y1n x1p x1n vcm vbn en vamp 0 amp1
Xinteg1 inp inn g1p g1n x1p x1n x2p x2n hi hi hi hi lo lo lo lo en lo lo tg vrefp vrefn vdda vddd 0 integ1

* second integrator and quantizer as its load
Xamp2 g2p g2n x2p x2n x2p x2n vcm vbn en vdda 0 amp2
Xinteg2 x1p x1n g2p g2n x2p x2n hi hi hi hi lo lo lo lo lo en lo lo tg vrefp vrefn vdda vddd 0 integ2
Xflash x2p x2n lo en vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd 0 flash

* differential probe at the input gates
Vdp a1p g1p dc 0 ac 0
Vdn a1n g1n dc 0 ac 0
Idp 0 a1p dc 0 ac 0
Idn 0 a1n dc 0 ac 0

* common-mode probe at the outputs, ahead of the sense resistors
Vcp x1p y1p dc 0 ac 0
Vcn x1n y1n dc 0 ac 0
Icp 0 x1p dc 0 ac 0
Icn 0 x1n dc 0 ac 0
* starting guesses, because the operating point of the two-integrator loop often
* fails from ngspice's own start
.nodeset v(vbn)=0.42 v(vcm)=0.6 v(g1p)=0.6 v(g1n)=0.6 v(g2p)=0.6 v(g2n)=0.6
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(a1p)=0.6 v(a1n)=0.6 v(y1p)=0.6 v(y1n)=0.6
.nodeset v(xamp1.tail)=0.17 v(xamp1.o1n)=0.55 v(xamp1.o1p)=0.55 v(xamp1.cmg)=0.6 v(xamp1.cms)=0.6
.nodeset v(xamp2.tail)=0.17 v(xamp2.o1n)=0.55 v(xamp2.o1p)=0.55 v(xamp2.cmg)=0.6 v(xamp2.cms)=0.6
.nodeset v(xamp1.tailf)=0.004 v(xamp1.sinkfp)=0.004 v(xamp1.sinkfn)=0.004 v(xamp1.ctailf)=0.004
.nodeset v(xamp2.tailf)=0.004 v(xamp2.sinkfp)=0.004 v(xamp2.sinkfn)=0.004 v(xamp2.ctailf)=0.004
.nodeset v(xbias.vn)=0.415 v(xbias.vp)=0.617 v(xbias.src)=0.098 v(xbias.vbnf)=0.003 v(xbias.vnf)=0.0015 v(xbias.srcf)=0.0015
.nodeset v(xinteg1.xt0p.mid)=0.6 v(xinteg1.xt0n.mid)=0.6 v(xinteg1.xt1p.mid)=0.6 v(xinteg1.xt1n.mid)=0.6 v(xinteg1.xt2p.mid)=0.6 v(xinteg1.xt2n.mid)=0.6
.nodeset v(xinteg2.xt0p.mid)=0.6 v(xinteg2.xt0n.mid)=0.6 v(xinteg2.xt1p.mid)=0.6 v(xinteg2.xt1n.mid)=0.6 v(xinteg2.xt2p.mid)=0.6 v(xinteg2.xt2n.mid)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point by a short transient from source stepping's last state
* Gmin stepping never converges on the two-integrator loop and took half the
* run, and at ss, 1.08 V, 85 C its last state left the transient stalled.
* Started from zero the transient stalls too, and 100 ns steps stalled at the
* fast corner. 12 us gave the same figures as 4 us at slow.
optran 1 0 1 5n 4u 0

* supply current of the amplifier
tran 20p 30n
meas tran iamp avg i(vamp) from=20n to=30n
meas tran vocm avg v(x1p) from=20n to=30n
let amp_ma = -1000*iamp
echo "idd_ma = $&amp_ma"
echo "out_cm_v = $&vocm"

* differential loop, voltage then current injection
* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), with each side
* driven at half amplitude in antiphase
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
ac dec 20 100 100g
let tv = -(v(g1p)-v(g1n))/(v(a1p)-v(a1n))
let again = (v(y1p)-v(y1n))/(v(a1p)-v(a1n))
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
alter @idn[acphase] = 180
ac dec 20 100 100g
let ti = (i(vdp)-i(vdn))/(1-i(vdp)+i(vdn))
let tdm = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let amp_gain_db = db(ac1.again[0])
echo "amp_gain_db = $&amp_gain_db"
wrdata stab1_dm.txt tdm
alter @idp[acmag] = 0
alter @idn[acmag] = 0

* common-mode loop, voltage then current injection, both sides in phase
alter @vcp[acmag] = 0.5
alter @vcn[acmag] = 0.5
ac dec 20 100 100g
let tv = -(v(y1p)+v(y1n))/(v(x1p)+v(x1n))
alter @vcp[acmag] = 0
alter @vcn[acmag] = 0
alter @icp[acmag] = 0.5
alter @icn[acmag] = 0.5
ac dec 20 100 100g
let ti = (i(vcp)+i(vcn))/(1-i(vcp)-i(vcn))
let tcm = (ac3.tv*ti-1)/(ac3.tv+ti+2)
wrdata stab1_cm.txt tcm
.endc

.end
