* First integrator network

.subckt integ1 inp inn gp gn outp outn x2p x2n d0 d1 d2 d3 d4 d5 d6 rst en trim0 trim1 trim2 vrefp vrefn vdda vddd vss

* input resistors, rppd 2 um wide for 10 kOhm and low 1/f noise
XRinp inp gp vss rppd w=2u l=77.1u
XRinn inn gn vss rppd w=2u l=77.1u

* resonator feedback, rhigh about 278 kOhm per side in five folds
XRresp1 x2p rp1 vss rhigh w=0.5u l=17.04u
XRresp2 rp1 rp2 vss rhigh w=0.5u l=17.04u
XRresp3 rp2 rp3 vss rhigh w=0.5u l=17.04u
XRresp4 rp3 rp4 vss rhigh w=0.5u l=17.04u
XRresp5 rp4 gn vss rhigh w=0.5u l=17.04u
XRresn1 x2n rn1 vss rhigh w=0.5u l=17.04u
XRresn2 rn1 rn2 vss rhigh w=0.5u l=17.04u
XRresn3 rn2 rn3 vss rhigh w=0.5u l=17.04u
XRresn4 rn3 rn4 vss rhigh w=0.5u l=17.04u
XRresn5 rn4 gp vss rhigh w=0.5u l=17.04u

* integrating capacitors, 0.75 Cnom fixed
* Each side is two 14.96 um halves (the area of one 21.16 um square) on a diagonal
* of the common-centroid array, written as drawn because LVS merges only equal units.
XCfp1 gp outn cap_cmim w=14.96u l=14.96u
XCfp2 gp outn cap_cmim w=14.96u l=14.96u
XCfn1 gn outp cap_cmim w=14.96u l=14.96u
XCfn2 gn outp cap_cmim w=14.96u l=14.96u

* trim units Cnom/14, 2Cnom/14, 4Cnom/14 behind NMOS switches at the virtual ground
* trim0 to trim2 are the gate lines from trimboost, 0 V or about 1.86 V. One um of switch per 50 fF
* holds each branch near 45 ps (0.013 T) at the corner of slow MOS with fast passives.
XT0p gp outn trim0 vss trimcap1 cs=6.49u wn=1.25
XT0n gn outp trim0 vss trimcap1 cs=6.49u wn=1.25
XT1p gp outn trim1 vss trimcap1 cs=9.21u wn=2.5
XT1n gn outp trim1 vss trimcap1 cs=9.21u wn=2.5
XT2p gp outn trim2 vss trimcap1 cs=13.04u wn=5
XT2n gn outp trim2 vss trimcap1 cs=13.04u wn=5

* reset switches across C1
XMRSp gp rst outn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSpp gp rstb outn vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRSn gn rst outp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSnp gn rstb outp vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRI rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRIp rstb rst vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* driver enable
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEIp enb en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* seven NRZ units, thermometer weighted
XU0 d0 en enb gp gn vrefp vrefn vddd vss dac1unit
XU1 d1 en enb gp gn vrefp vrefn vddd vss dac1unit
XU2 d2 en enb gp gn vrefp vrefn vddd vss dac1unit
XU3 d3 en enb gp gn vrefp vrefn vddd vss dac1unit
XU4 d4 en enb gp gn vrefp vrefn vddd vss dac1unit
XU5 d5 en enb gp gn vrefp vrefn vddd vss dac1unit
XU6 d6 en enb gp gn vrefp vrefn vddd vss dac1unit

.ends integ1

* trim unit with its switch, gate line at about 1.86 V from trimboost when on
.subckt trimcap1 vg out on vss cs=6.49u wn=1.25
XC mid out cap_cmim w={cs} l={cs}
XS vg on mid vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
.ends trimcap1

* complementary resistive unit, 70 kOhm per side in five folds
.subckt dac1unit d en enb gp gn vrefp vrefn vddd vss

* input inverter at the unit, the only load on d besides DAC2
XMI dn d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the a buffer, the pass gate and the b gates behind it
XMIp dn d vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate buffers, one stage each, so that the a and b sides switch together
* The b side's stage is a pass gate that is always on, which keeps the polarity. Its delay against the a buffer is not measured yet.
XMGA ga dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 6 um of driver gate and the tile's wire at fan-out 3
XMGAp ga dn vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT gb vddd dn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the a buffer's widths, for about its resistance
XMTp gb vss dn vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tri-state drivers supplied from the references
XMAp1 ap enb vrefp vrefp sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 V of gate drive from VREFP
XMAp2 a ga ap vrefp sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAn2 a ga an vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.88 V of gate drive above VREFN at 1.08 V
XMAn1 an en vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBp1 bp enb vrefp vrefp sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBp2 b gb bp vrefp sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBn2 b gb bn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBn1 bn en vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XRa1 a a1 vss rppd w=1u l=54.22u
XRa2 a1 a2 vss rppd w=1u l=54.22u
XRa3 a2 a3 vss rppd w=1u l=54.22u
XRa4 a3 a4 vss rppd w=1u l=54.22u
XRa5 a4 gp vss rppd w=1u l=54.22u
XRb1 b b1 vss rppd w=1u l=54.22u
XRb2 b1 b2 vss rppd w=1u l=54.22u
XRb3 b2 b3 vss rppd w=1u l=54.22u
XRb4 b3 b4 vss rppd w=1u l=54.22u
XRb5 b4 gn vss rppd w=1u l=54.22u
.ends dac1unit
