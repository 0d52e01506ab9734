* First integrator amplifier

.subckt amp1 inp inn outp outn senp senn vcm vbn en vdda vss

* input pair
* l=0.5u because the shortest devices lose about 0.1 V to the halo threshold,
* which the 0.18 V tail headroom at ss, 1.08 V, -20 C cannot spare
XM1 o1n inp tail vss sg13_lv_nmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
XM2 o1p inn tail vss sg13_lv_nmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u

* tail, 60 reference units for 0.6 mA
XM5 tail vbn tailf vss sg13_lv_nmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145u pd=125u

* first-stage loads, three times the common-mode diode
* Minimum length keeps the gate load on cmg small. The mirror pole sets the
* common-mode phase margin.
XM3 o1n cmg vdda vdda sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XM4 o1p cmg vdda vdda sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* cross-coupled pair cancelling part of the first-stage output conductance
* It mirrors the output devices (same Vsg and length) at 1/30, so the
* cancellation tracks over the corners and stays about half.
XMX1 o1n o1p vdda vdda sg13_lv_pmos w=2.1u l=0.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMX2 o1p o1n vdda vdda sg13_lv_pmos w=2.1u l=0.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

* output stage, 0.6 mA a side
XM6 outp o1n vdda vdda sg13_lv_pmos w=64u l=0.2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
XM7 outn o1p vdda vdda sg13_lv_pmos w=64u l=0.2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
XM8 outp vbn sinkfp vss sg13_lv_nmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XM9 outn vbn sinkfn vss sg13_lv_nmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145u pd=125u

* Miller compensation, 0.29 pF with a nulling resistor near 2.5/gm6 that puts the
* zero in the left half-plane
XCcp o1n zp cap_cmim w=14u l=14u
XRzp zp outp vss rppd w=2u l=3.1u
XCcn o1p zn cap_cmim w=14u l=14u
XRzn zn outn vss rppd w=2u l=3.1u

* common-mode sense, 40 kOhm with feed-forward capacitors
XRsp senp cms vss rhigh w=1u l=29u
XRsn senn cms vss rhigh w=1u l=29u
XCsp senp cms cap_cmim w=6u l=6u
XCsn senn cms cap_cmim w=6u l=6u

* common-mode amplifier, 0.2 mA, diode loads mirrored into the first-stage loads
XM10 ctail vbn ctailf vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XM11 cmg cms ctail vss sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XM12 cmd vcm ctail vss sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XM13 cmg cmg vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XM14 cmd cmd vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* enable footers under every current source
* Each footer is as wide as its source at minimum length, about 4 mV at
* ss, 1.08 V, -20 C, and the bias reference diode has the same footer, so the
* mirror ratios hold. Minimum length leaks least here: at ff, 85 C a 0.13 um
* device leaks 4 nA/um against over 20 nA/um at 0.3 um and above.
XMF5 tailf en vss vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XMF8 sinkfp en vss vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XMF9 sinkfn en vss vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XMF10 ctailf en vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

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

.ends amp1
