* Second integrator network

.subckt integ2 x1p x1n gp gn outp outn d0 d1 d2 d3 d4 d5 d6 clk90 alt rst en trim0 trim1 trim2 vrefp vrefn vdda vddd vss

* coupling resistors from the first integrator, 7.14 kOhm for c2 = 1
XR21p x1p gp vss rppd w=2u l=54.85u
XR21n x1n gn vss rppd w=2u l=54.85u

* integrating capacitors, 0.75 Cnom fixed with Cnom 0.52 pF
XCfp gp outn cap_cmim w=16.07u l=16.07u
XCfn gn outp cap_cmim w=16.07u l=16.07u

* trim units
XT0p gp outn trim0 trimb0 vdda vss trimcap2 cs=4.92u wn=3
XT0n gn outp trim0 trimb0 vdda vss trimcap2 cs=4.92u wn=3
XT1p gp outn trim1 trimb1 vdda vss trimcap2 cs=6.98u wn=6
XT1n gn outp trim1 trimb1 vdda vss trimcap2 cs=6.98u wn=6
XT2p gp outn trim2 trimb2 vdda vss trimcap2 cs=9.9u wn=12
XT2n gn outp trim2 trimb2 vdda vss trimcap2 cs=9.9u wn=12
XMIT0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIT0p trimb0 trim0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIT1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIT1p trimb1 trim1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIT2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIT2p trimb2 trim2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* trim unit with its transmission gate
.subckt trimcap2 vg out on off vdda vss cs=4.92u wn=3
XC mid out cap_cmim w={cs} l={cs}
XSN vg on mid vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
XSP vg off mid vdda sg13_lv_pmos w={2*wn*1u} l=0.13u ng=1 as={2*wn*0.34p} ad={2*wn*0.34p} ps={4*wn*1u+0.68u} pd={4*wn*1u+0.68u}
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

* seven RZ units and their drive
.subckt dac2 d0 d1 d2 d3 d4 d5 d6 clk90 alt en g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n vrefp vrefn vddd vss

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

* units, four return to VREFP and three to VREFN with unit 6 alternating
XU0 d0 vddd rz rzb en enb g0p g0n vrefp vrefn vddd vss dac2unit
XU1 d1 vddd rz rzb en enb g1p g1n vrefp vrefn vddd vss dac2unit
XU2 d2 vddd rz rzb en enb g2p g2n vrefp vrefn vddd vss dac2unit
XU3 d3 vss rz rzb en enb g3p g3n vrefp vrefn vddd vss dac2unit
XU4 d4 vss rz rzb en enb g4p g4n vrefp vrefn vddd vss dac2unit
XU5 d5 vss rz rzb en enb g5p g5n vrefp vrefn vddd vss dac2unit
XU6 d6 alt rz rzb en enb g6p g6n vrefp vrefn vddd vss dac2unit

* wire loads
XWrz rz vss cparasitic c=10f

.ends dac2
