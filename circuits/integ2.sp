* Second integrator network

.subckt integ2 x1p x1n gp gn outp outn d0 d1 d2 d3 d4 d5 d6 clk90 alt rst en trim0 trim1 trim2 vrefp vrefn vdda vddd vss

* coupling resistors from the first integrator, 7.14 kOhm for c2 = 1
XR21p x1p gp vss rppd w=2u l=54.85u
XR21n x1n gn vss rppd w=2u l=54.85u

* integrating capacitors, 0.75 Cnom fixed with Cnom 0.52 pF
XCfp gp outn cap_cmim w=16.07u l=16.07u
XCfn gn outp cap_cmim w=16.07u l=16.07u

* trim units Cnom/14, 2Cnom/14, 4Cnom/14 behind NMOS switches at the virtual ground
* trim0 to trim2 are the gate lines from trimboost, 0 V or about 1.86 V. One um of switch per 50 fF
* holds each branch near 45 ps (0.013 T) at the corner of slow MOS with fast passives.
XT0p gp outn trim0 vss trimcap2 cs=4.92u wn=0.75
XT0n gn outp trim0 vss trimcap2 cs=4.92u wn=0.75
XT1p gp outn trim1 vss trimcap2 cs=6.98u wn=1.5
XT1n gn outp trim1 vss trimcap2 cs=6.98u wn=1.5
XT2p gp outn trim2 vss trimcap2 cs=9.9u wn=3
XT2n gn outp trim2 vss trimcap2 cs=9.9u wn=3

* reset switches across C2
XMRSp gp rst outn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSpp gp rstb outn vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRSn gn rst outp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSnp gn rstb outp vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRI rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRIp rstb rst vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* return-to-zero feedback DAC
Xdac2 d0 d1 d2 d3 d4 d5 d6 clk90 alt en gp gn gp gn gp gn gp gn gp gn gp gn gp gn vrefp vrefn vddd vss dac2

* wire loads
XWgp gp vss cparasitic c=15f
XWgn gn vss cparasitic c=15f
XWop outp vss cparasitic c=20f
XWon outn vss cparasitic c=20f

.ends integ2

* trim unit with its switch, gate line at about 1.86 V from trimboost when on
.subckt trimcap2 vg out on vss cs=4.92u wn=0.75
XC mid out cap_cmim w={cs} l={cs}
XS vg on mid vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
.ends trimcap2

* return-to-zero unit, 35 kOhm per side in five folds
.subckt dac2unit d r ph phb en enb gp gn vrefp vrefn vddd vss
XMI db d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIp db d vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* a = ph ? not d : not r, supplied from the references
* The phase devices sit next to the output and the data devices below them, so
* every edge of a is made by one phase device whichever level the unit returns to.
XMAn1 a ph an1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series, so three times the unit width
XMAn2 an1 d an vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAn3 a phb an2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAn4 an2 r an vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAn5 an en vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAp5 ap enb vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAp2 ap1 d ap vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAp1 a phb ap1 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAp4 ap2 r ap vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAp3 a ph ap2 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* b = ph ? not db : not r
XMBn1 b ph bn1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBn2 bn1 db bn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBn3 b phb bn2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBn4 bn2 r bn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBn5 bn en vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBp5 bp enb vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBp2 bp1 db bp vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBp1 b phb bp1 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBp4 bp2 r bp vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBp3 b ph bp2 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

XRa1 a a1 vss rppd w=1u l=26.97u
XRa2 a1 a2 vss rppd w=1u l=26.97u
XRa3 a2 a3 vss rppd w=1u l=26.97u
XRa4 a3 a4 vss rppd w=1u l=26.97u
XRa5 a4 gp vss rppd w=1u l=26.97u
XRb1 b b1 vss rppd w=1u l=26.97u
XRb2 b1 b2 vss rppd w=1u l=26.97u
XRb3 b2 b3 vss rppd w=1u l=26.97u
XRb4 b3 b4 vss rppd w=1u l=26.97u
XRb5 b4 gn vss rppd w=1u l=26.97u
.ends dac2unit

* seven RZ units and their drive
.subckt dac2 d0 d1 d2 d3 d4 d5 d6 clk90 alt en g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n vrefp vrefn vddd vss

* driver enable
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEIp enb en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay clk90 by five stages so that d and its complement settle before ph rises
XMD1 c1 clk90 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1p c1 clk90 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 c2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2p c2 c1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 c3 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3p c3 c2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4 c4 c3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4p c4 c3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD5 c5 c4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD5p c5 c4 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* split into ph and phb, a pass gate standing in for an inverter on the ph side
XMST ct c5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSTp ct c5 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP c5 vddd cp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSPp c5 vss cp vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* matched phase buffers, 14 driver sides each
XMF1 ph cp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=1.52p ps=11.5u pd=11.5u
XMF1p ph cp vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=23u pd=23u
XMF2 phb ct vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=1.52p ps=11.5u pd=11.5u
XMF2p phb ct vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=23u pd=23u

* cross-coupled pair, pulls the crossing of ph and phb together
XMX1 phb ph vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1p phb ph vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMX2 ph phb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2p ph phb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* alt taken on ph rising, so that the level of unit 6 only moves in its drive phase
XMMT alt phb ma vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMTp alt ph ma vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMI mb ma vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMIp mb ma vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMF1 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMMF1p mf mb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMMF2 mf ph ma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMMF2p mf phb ma vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMLT mb ph sa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLTp mb phb sa vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLI sb sa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLIp sb sa vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLF1 sf sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMLF1p sf sb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMLF2 sf phb sa vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMLF2p sf ph sa vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMLO altq sa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLOp altq sa vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* units, return levels alternating along the code with unit 6 alternating in time
* A unit that returns to VREFP is timed by NMOS edges and one that returns to VREFN by
* PMOS edges, so the two groups differ by about 1% over supply. Alternating them along
* the thermometer code keeps that error from bowing the DAC's transfer.
XU0 d0 vddd ph phb en enb g0p g0n vrefp vrefn vddd vss dac2unit
XU1 d1 vss ph phb en enb g1p g1n vrefp vrefn vddd vss dac2unit
XU2 d2 vddd ph phb en enb g2p g2n vrefp vrefn vddd vss dac2unit
XU3 d3 vss ph phb en enb g3p g3n vrefp vrefn vddd vss dac2unit
XU4 d4 vddd ph phb en enb g4p g4n vrefp vrefn vddd vss dac2unit
XU5 d5 vss ph phb en enb g5p g5n vrefp vrefn vddd vss dac2unit
XU6 d6 altq ph phb en enb g6p g6n vrefp vrefn vddd vss dac2unit

* wire loads
XWph ph vss cparasitic c=10f
XWphb phb vss cparasitic c=10f

.ends dac2
