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

* driver enable
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEIp enb en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive phase, clk90 delayed by two stages so that the retimed data settle first
XMZ1 rzm clk90 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ1p rzm clk90 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMZ2 rz rzm vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMZ2p rz rzm vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMZ3 rzb rz vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMZ3p rzb rz vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* seven RZ units, return levels four to VREFP and three to VREFN with unit 6 alternating
XU0 d0 vddd rz rzb en enb gp gn vrefp vrefn vddd vss dac2unit
XU1 d1 vddd rz rzb en enb gp gn vrefp vrefn vddd vss dac2unit
XU2 d2 vddd rz rzb en enb gp gn vrefp vrefn vddd vss dac2unit
XU3 d3 vss rz rzb en enb gp gn vrefp vrefn vddd vss dac2unit
XU4 d4 vss rz rzb en enb gp gn vrefp vrefn vddd vss dac2unit
XU5 d5 vss rz rzb en enb gp gn vrefp vrefn vddd vss dac2unit
XU6 d6 alt rz rzb en enb gp gn vrefp vrefn vddd vss dac2unit

* wire loads
XWgp gp vss cparasitic c=15f
XWgn gn vss cparasitic c=15f
XWop outp vss cparasitic c=20f
XWon outn vss cparasitic c=20f
XWrz rz vss cparasitic c=10f

.ends integ2

* trim unit with its switch, gate line at about 1.86 V from trimboost when on
.subckt trimcap2 vg out on vss cs=4.92u wn=0.75
XC mid out cap_cmim w={cs} l={cs}
XS vg on mid vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
.ends trimcap2

* return-to-zero unit, 35 kOhm per side in five folds
.subckt dac2unit d r rz rzb en enb gp gn vrefp vrefn vddd vss
XMI db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIp db d vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* a = not(rz.d + rzb.r), supplied from the references
XMAn1 a rz an1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series, so three times the unit width
XMAn2 an1 d an vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAn3 a rzb an2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAn4 an2 r an vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAn5 an en vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAp5 ap0 enb vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAp1 ap1 rz ap0 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAp2 ap1 d ap0 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAp3 a rzb ap1 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMAp4 a r ap1 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* b = not(rz.db + rzb.r)
XMBn1 b rz bn1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBn2 bn1 db bn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBn3 b rzb bn2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBn4 bn2 r bn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBn5 bn en vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBp5 bp0 enb vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBp1 bp1 rz bp0 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBp2 bp1 db bp0 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBp3 b rzb bp1 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBp4 b r bp1 vrefp sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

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
