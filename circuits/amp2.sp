* Second integrator amplifier

.subckt amp2 inp inn outp outn senp senn vcm vbn vdda vss

* input pair, l=0.3u because the shortest devices lose about 0.1 V to the halo threshold
XM1 o1n inp tail vss sg13_lv_nmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
XM2 o1p inn tail vss sg13_lv_nmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

* tail, 40 reference units for 0.4 mA
XM5 tail vbn vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* first-stage loads, four times the common-mode diode
XM3 o1n cmg vdda vdda sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
XM4 o1p cmg vdda vdda sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

* output stage, 0.35 mA a side
XM6 outp o1n vdda vdda sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.6u pd=31u
XM7 outn o1p vdda vdda sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.6u pd=31u
XM8 outp vbn vss vss sg13_lv_nmos w=70u l=1u ng=14 as=14.8p ad=13.3p ps=85.9u pd=75.3u
XM9 outn vbn vss vss sg13_lv_nmos w=70u l=1u ng=14 as=14.8p ad=13.3p ps=85.9u pd=75.3u

* Miller compensation with nulling resistor
XCcp o1n zp cap_cmim w=18u l=18u
XRzp zp outp vss rppd w=2u l=2u
XCcn o1p zn cap_cmim w=18u l=18u
XRzn zn outn vss rppd w=2u l=2u

* common-mode sense
XRsp senp cms vss rhigh w=1u l=29u
XRsn senn cms vss rhigh w=1u l=29u
XCsp senp cms cap_cmim w=6u l=6u
XCsn senn cms cap_cmim w=6u l=6u

* common-mode amplifier, diode loads mirrored into the first-stage loads
XM10 ctail vbn vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM11 cmg cms ctail vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM12 cmd vcm ctail vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM13 cmg cmg vdda vdda sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM14 cmd cmd vdda vdda sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* wire loads
XWo1n o1n vss cparasitic c=10f
XWo1p o1p vss cparasitic c=10f
XWop outp vss cparasitic c=15f
XWon outn vss cparasitic c=15f
XWcmg cmg vss cparasitic c=5f

.ends amp2
