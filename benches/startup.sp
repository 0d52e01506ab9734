* Bias start-up after a slow supply ramp

* supplies and enable
VDDA vdda 0 pwl(0 0 10u {vdd})
VEN enp 0 pwl(0 0 11u 0 11.0001u {dvdd})
REN enp en 500

* device under test
XBIAS en vbn vdda 0 bias

* amplifier mirror load, 160 reference units with their enable footers, and the vbn route
VLOAD load 0 0.6
XMLOAD load vbn loadf 0 sg13_lv_nmos w=2u l=1u ng=1 m=160 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLOADF loadf en 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=160 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCWIRE vbn 0 cparasitic c=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.5n 12.5u 10u 1n

* write unit and supply currents for measure/settle.py
let iunit = -i(VLOAD)/160
let isup = -i(VDDA)
let enable = v(en)
wrdata startup.dat iunit isup enable
.endc
.end
