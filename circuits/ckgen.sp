* Clock generator

* static latch, transparent while g is high, q cleared while rst is high
.subckt ckgen_latch d g gb rst q vddd vss

* clocked input stage
XMP1 p1 d vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 x gb p1 vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 x g n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN1 n1 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output NOR with clear
XMP3 p3 rst vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP4 q x p3 vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3 q x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN4 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* keeper, on while opaque
XMP5 p5 q vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMP6 x g p5 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMN6 x gb n5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMN5 n5 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

.ends ckgen_latch


.subckt ckgen clk en clk0 clk0f clk90r vddd vss

* enable inverter
XMENP enb en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMENN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* input gate, holds the clock low while disabled
XMGP1 g clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGP2 g en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMGN1 g clk gm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGN2 gm en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMHP h g vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMHN h g vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* true clock, two inverters
XMC1P c1 h vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC1N c1 h vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCKP ck c1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMCKN ck c1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* complement clock, pass gate and inverter
* The pass gate stands in for the first inverter of the true clock, so the
* rise of ck after clk rises matches the rise of ckb after clk falls.
XMC2N h vddd c2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u
XMC2P h vss c2 vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
XMCBP ckb c2 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMCBN ckb c2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* enable synchroniser, released just after ck falls
XSYNCM vddd ck ckb enb sync vddd vss ckgen_latch
XSYNCS sync ckb ck enb run vddd vss ckgen_latch
XMRP rst run vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN rst run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* divide-by-two ring, qa on ck rising and qb on ck falling
XLA da ck ckb rst qa vddd vss ckgen_latch
XLB qa ckb ck rst qb vddd vss ckgen_latch
XMDAP da qb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDAN da qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clk0 and clk90 drivers, equal and equally loaded
* clk0 goes out to trimboost and the logic, and each driver feeds one of the
* two matched buffers below. The skew moves by about 0.45 ps per fF of load
* imbalance here, so clk90 carries a dummy for the booster and logic pins.
XMB0P b0 qa vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB0N b0 qa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO0P clk0 b0 vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=3.4p pd=18.7u ps=23.4u
XMO0N clk0 b0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
XMB9P b90 qb vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB9N b90 qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO9P clk90 b90 vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=3.4p pd=18.7u ps=23.4u
XMO9N clk90 b90 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* clk90 dummy for the clock pins on clk0
* The logic's kit cells (11.65/17.64 um: fourteen flip-flops, the clock inverter of the
* falling-edge ones and the CLKOUT buffer) and the booster's input inverter (0.3/0.5 um).
XMD9N vss clk90 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMD9P vddd clk90 vddd vddd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u

* flash clock buffer, clk0f to the seven comparators
* The comparators' clock switches, resets and equalisers are 140 um of gate
* (about 200 fF with the route), so a fanout of about 4 per stage.
XMF1P f1 clk0 vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMF1N f1 clk0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMF2P clk0f f1 vddd vddd sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMF2N clk0f f1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* retime clock buffer, clk90r to the retime latches and the DAC2 drive, the flash buffer's twin
XMR1P r1 clk90 vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMR1N r1 clk90 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMR2P clk90r r1 vddd vddd sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMR2N clk90r r1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* clk90r dummy, the flash's clock load less the retime's and the DAC2 drive's
* The flash holds 112/28 um of NMOS/PMOS gate and 20 fF of route on clk0f. The
* retime latches, their clkb inverter and the DAC2 delay line hold 5.5/6.1 um and
* 10 fF on clk90r. Keep this dummy in step with any change to those blocks.
XMDRN vss clk90r vss vss sg13_lv_nmos w=106u l=0.13u ng=26 ad=20.1p as=21.4p pd=115.9u ps=124.6u
XMDRP vddd clk90r vddd vddd sg13_lv_pmos w=22u l=0.13u ng=6 ad=4.18p as=5.28p pd=24.28u ps=32.21u
XCDR clk90r vss cparasitic c=10f

.ends ckgen
