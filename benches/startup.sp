* Bias and flash reference start-up after a slow supply ramp

* supplies, bench reference and enable
VDDA vdda 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {dvdd})
VREFP vrefp_s 0 pwl(0 0 10u 1.0)
RREFP vrefp_s vrefp 10
VREFN vrefn_s 0 pwl(0 0 10u 0.2)
RREFN vrefn_s vrefn 10
VEN enp 0 pwl(0 0 11u 0 11.0001u {dvdd})
REN enp en 500

* bias under test
XBIAS en vbn vdda 0 bias

* amplifier mirror load, 160 reference units with their enable footers, and the vbn route
VLOAD load 0 0.6
XMLOAD load vbn loadf 0 sg13_lv_nmos w=2u l=1u ng=1 m=160 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLOADF loadf en 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=160 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCWIRE vbn 0 cparasitic c=100f

* flash ladder with its taps and VCM, input at the common mode
* clk0 is held low, so the comparators stay in reset and their kickback does not hide
* the ladder's own settling.
VIN in 0 0.6
VCLK0 clk0 0 0
XFLASH in in clk0 en vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd 0 flash

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.5n 12.5u 10u 1n

* write unit and supply currents and the reference nodes for measure/settle.py
let iunit = -i(VLOAD)/160
let isup = -i(VDDA)
let enable = v(en)
let v_vcm = v(vcm)
let v_r6p = v(xflash.r6p)
let v_r5p = v(xflash.r5p)
let v_r4p = v(xflash.r4p)
let v_r4n = v(xflash.r4n)
let v_r5n = v(xflash.r5n)
let v_r6n = v(xflash.r6n)
wrdata startup.dat iunit isup enable v_vcm v_r6p v_r5p v_r4p v_r4n v_r5n v_r6n
.endc
.end
