Trim switch on-resistance at the virtual ground

VDD vdd 0 {vdd}
VA a 0 0.6
VB b 0 0.601

* the transmission gate of the 2Cnom/14 unit of C1
XN a vdd b 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XP a 0 b vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.control
op
let ron_kohm = 0.001 / abs(i(vb)) / 1e3
echo "ron_kohm = $&ron_kohm"
.endc

.end
