* Second integrator amplifier

.subckt amp2 inp inn outp outn senp senn vcm vbn en vdda vss

* input pair, the density of amp1's for the same tail headroom
XM1 o1n inp tail vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
XM2 o1p inn tail vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

* tail, 40 reference units for 0.4 mA
XM5 tail vbn tailf vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* first-stage loads, four times the common-mode diode, short for a fast mirror pole
XM3 o1n cmg vdda vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XM4 o1p cmg vdda vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* cross-coupled pair at 1/30 of the output devices, as in amp1
XMX1 o1n o1p vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMX2 o1p o1n vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* output stage, 0.35 mA a side
XM6 outp o1n vdda vdda sg13_lv_pmos w=36u l=0.2u ng=6 as=8.64p ad=6.84p ps=50.9u pd=38.3u
XM7 outn o1p vdda vdda sg13_lv_pmos w=36u l=0.2u ng=6 as=8.64p ad=6.84p ps=50.9u pd=38.3u
XM8 outp vbn sinkfp vss sg13_lv_nmos w=70u l=1u ng=14 as=14.8p ad=13.3p ps=85.9u pd=75.3u
XM9 outn vbn sinkfn vss sg13_lv_nmos w=70u l=1u ng=14 as=14.8p ad=13.3p ps=85.9u pd=75.3u

* Miller compensation, 0.27 pF with a nulling resistor near 3/gm6 that puts the zero
* in the left half-plane
XCcp o1n zp cap_cmim w=13.5u l=13.5u
XRzp zp outp vss rppd w=2u l=7u
XCcn o1p zn cap_cmim w=13.5u l=13.5u
XRzn zn outn vss rppd w=2u l=7u

* common-mode sense, 40 kOhm with feed-forward capacitors
XRsp senp cms vss rhigh w=1u l=29u
XRsn senn cms vss rhigh w=1u l=29u
XCsp senp cms cap_cmim w=6u l=6u
XCsn senn cms cap_cmim w=6u l=6u

* common-mode amplifier, 0.1 mA
XM10 ctail vbn ctailf vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM11 cmg cms ctail vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM12 cmd vcm ctail vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM13 cmg cmg vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM14 cmd cmd vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* enable footers, each as wide as its source at minimum length, as in amp1
XMF5 tailf en vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
XMF8 sinkfp en vss vss sg13_lv_nmos w=70u l=0.13u ng=14 as=14.8p ad=13.3p ps=85.9u pd=75.3u
XMF9 sinkfn en vss vss sg13_lv_nmos w=70u l=0.13u ng=14 as=14.8p ad=13.3p ps=85.9u pd=75.3u
XMF10 ctailf en vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* power-down clamp
* With vbn at vss the first-stage outputs float about 0.17 V below vdda, and the
* output devices then leak several uA at the fast corner. run falls once vbn
* drops, and the pull-ups take both first-stage outputs to vdda.
XMD1 pdn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 pdn vss vdda vdda sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3 run pdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4 run pdn vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD5 o1n run vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD6 o1p run vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* common-mode start-up
* An integrator in reset ties the inputs to the outputs, so while the bias ramps the
* output sinks can pull both outputs low, turn the input pair off and hold them there.
* A low output common mode now pulls the first-stage outputs down, which turns the
* output devices on. The skewed inverter trips near 0.3 V and is idle at 0.6 V.
XMA1 low cms lowf vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAF lowf en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the inverter draws 0.45 uA at 0.6 V
XMA2 low cms vdda vdda sg13_lv_pmos w=0.22u l=5u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMA3 o1n low kick vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4 o1p low kick vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA5 kick run vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
XWo1n o1n vss cparasitic c=10f
XWo1p o1p vss cparasitic c=10f
XWop outp vss cparasitic c=15f
XWon outn vss cparasitic c=15f
XWcmg cmg vss cparasitic c=5f

.ends amp2
