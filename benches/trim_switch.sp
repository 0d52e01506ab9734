Trim switch on-resistance at the virtual ground

VG g 0 1.86
VA a 0 0.6
VB b 0 0.601

* the NMOS switch of the 2Cnom/14 unit of C1, gate at the level that trimboost settles to
XN a g b 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

.control
op
let ron_kohm = 0.001 / abs(i(vb)) / 1e3
echo "ron_kohm = $&ron_kohm"
.endc

.end
