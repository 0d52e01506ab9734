* Second integrator network

.subckt integ2 x1p x1n gp gn outp outn d0 d1 d2 d3 d4 d5 d6 clk90 rst en trim0 trim1 trim2 vrefp vrefn vdda vddd vss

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
Xdac2 d0 d1 d2 d3 d4 d5 d6 clk90 en gp gn gp gn gp gn gp gn gp gn gp gn gp gn vrefp vrefn vddd vss dac2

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

* return-to-zero unit, one half returning to each reference
* A half that returns to VREFN is timed by phb and one that returns to VREFP by ph,
* and their charges differ with the supply. Every unit holds one half of each, so
* all units carry the same error and it only scales k2.
.subckt dac2unit d ph phb rn rp gp gn vrefp vrefn vddd vss
* data inverter, sized so that d loads the retime latch as before and DAC1 keeps its timing
XMI db d vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMIp db d vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XN d db ph phb rn gp gn vrefp vrefn vss dac2half_n
XP d db ph phb rp gp gn vrefp vrefn vss dac2half_p
.ends dac2unit

* half unit returning to VREFN, 70 kOhm per side in five folds
* No branch has an enable device. While EN is low the drive holds ph and rn low and
* phb and rp high, which leaves every branch off.
.subckt dac2half_n d db ph phb rn gp gn vrefp vrefn vss
* a = ph ? not d : VREFN
XMAn1 a ph an vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAn2 an d vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAp1 a phb ap vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAp2 ap d vrefp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAn3 a rn vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ return device, its strength sets the RZ width (1767 ps at typical)

* b = ph ? not db : VREFN
XMBn1 b ph bn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBn2 bn db vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBp1 b phb bp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBp2 bp db vrefp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBn3 b rn vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* unit resistors, two 70 kOhm halves 0.5 um wide in the area of one 35 kOhm unit 1 um wide
XRa1 a a1 vss rppd w=0.5u l=27.29u
XRa2 a1 a2 vss rppd w=0.5u l=27.29u
XRa3 a2 a3 vss rppd w=0.5u l=27.29u
XRa4 a3 a4 vss rppd w=0.5u l=27.29u
XRa5 a4 gp vss rppd w=0.5u l=27.29u
XRb1 b b1 vss rppd w=0.5u l=27.29u
XRb2 b1 b2 vss rppd w=0.5u l=27.29u
XRb3 b2 b3 vss rppd w=0.5u l=27.29u
XRb4 b3 b4 vss rppd w=0.5u l=27.29u
XRb5 b4 gn vss rppd w=0.5u l=27.29u
.ends dac2half_n

* half unit returning to VREFP
.subckt dac2half_p d db ph phb rp gp gn vrefp vrefn vss
* a = ph ? not d : VREFP
XMAn1 a ph an vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAn2 an d vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAp1 a phb ap vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAp2 ap d vrefp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAp3 a rp vrefp vrefp sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* b = ph ? not db : VREFP
XMBn1 b ph bn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBn2 bn db vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBp1 b phb bp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBp2 bp db vrefp vrefp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBp3 b rp vrefp vrefp sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* unit resistors
XRa1 a a1 vss rppd w=0.5u l=27.29u
XRa2 a1 a2 vss rppd w=0.5u l=27.29u
XRa3 a2 a3 vss rppd w=0.5u l=27.29u
XRa4 a3 a4 vss rppd w=0.5u l=27.29u
XRa5 a4 gp vss rppd w=0.5u l=27.29u
XRb1 b b1 vss rppd w=0.5u l=27.29u
XRb2 b1 b2 vss rppd w=0.5u l=27.29u
XRb3 b2 b3 vss rppd w=0.5u l=27.29u
XRb4 b3 b4 vss rppd w=0.5u l=27.29u
XRb5 b4 gn vss rppd w=0.5u l=27.29u
.ends dac2half_p

* seven RZ units and their drive
.subckt dac2 d0 d1 d2 d3 d4 d5 d6 clk90 en g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n vrefp vrefn vddd vss

* driver enable
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEIp enb en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay clk90 by five stages so that d and its complement settle before ph rises
* The second stage is a NOR with enb, which holds ph low and phb high while EN is low.
XMD1 c1 clk90 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1p c1 clk90 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 c2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2e c2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2p c2 c1 c2p vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2q c2p enb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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

* phase buffers, ph for the NMOS and phb for the PMOS drive devices
XMF1 ph cp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMF1p ph cp vddd vddd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMF2 phb ct vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2p phb ct vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.52p ps=11.5u pd=11.5u

* return phases, rn as phb and rp as ph while EN is high
* Sized so that rn crosses 0.6 V within 20 ps of phb and rp within 20 ps of ph at typical.
XMRN1 rn ct vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMRN2 rn enb vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMRN1p rn ct rnp vddd sg13_lv_pmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
XMRN2p rnp enb vddd vddd sg13_lv_pmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
XMRP1 rp cp rpn vss sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XMRP2 rpn en vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XMRP1p rp cp vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMRP2p rp en vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u

* cross-coupled pair, pulls the crossing of ph and phb together
XMX1 phb ph vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1p phb ph vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMX2 ph phb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2p ph phb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* units
XU0 d0 ph phb rn rp g0p g0n vrefp vrefn vddd vss dac2unit
XU1 d1 ph phb rn rp g1p g1n vrefp vrefn vddd vss dac2unit
XU2 d2 ph phb rn rp g2p g2n vrefp vrefn vddd vss dac2unit
XU3 d3 ph phb rn rp g3p g3n vrefp vrefn vddd vss dac2unit
XU4 d4 ph phb rn rp g4p g4n vrefp vrefn vddd vss dac2unit
XU5 d5 ph phb rn rp g5p g5n vrefp vrefn vddd vss dac2unit
XU6 d6 ph phb rn rp g6p g6n vrefp vrefn vddd vss dac2unit

* wire loads
XWph ph vss cparasitic c=10f
XWphb phb vss cparasitic c=10f
XWrn rn vss cparasitic c=10f
XWrp rp vss cparasitic c=10f

.ends dac2
