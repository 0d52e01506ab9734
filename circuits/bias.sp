* Constant-gm bias

.subckt bias en vbn vdda vss

* enable inverter
XMIP enb en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* beta multiplier, 10 uA a branch
* M2 is four reference units, so gm of M1 is close to 1/R
XM1 vn vn vnf vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 vp vn src vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=1.84p pd=8.76u ps=11.4u
XR src srcf vss rppd w=1u l=40u b=0

* enable footers, equal in both branches so that their drops cancel
* Without them M2 leaks about 0.1 uA from vp in power-down at ff, 85 C.
XM1F vnf en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2F srcf en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1 vn vp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2 vp vp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output branch, 4 x 10 uA into four reference units
* vbn carries the amplifiers' mirror gates (several pF), so it is driven
* from its own branch to keep that load out of the core's loop
XMP3 vbn vp vdda vdda sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=3.68p pd=17.5u ps=22.8u
XMO vbn vbn vbnf vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=1.84p pd=8.76u ps=11.4u
XMOF vbnf en vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=1.84p pd=8.76u ps=11.4u $ matches the amplifiers' enable footers

* start-up
* The weak pull-up raises x while the core is off, and MK then pulls vp
* low. Once vn rises, MS2 pulls x down and MK lets go.
XMS1 x enb vdda vdda sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMS2 x vn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS3 x enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMK vp x vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power-down
XMD1 vp en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD2 vn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD3 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends bias
