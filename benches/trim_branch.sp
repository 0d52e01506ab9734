trim_branch: time constant of every trim branch with its gate line from trimboost

.param per=3.4722n tstep={80n+0.4*per} tdown=90n dv=25m

* supplies, the booster on its own VDDD and VREFP
Vdda vdda 0 {vdd}
Vddd vddd 0 {dvdd}
Vdddb vdddb 0 {dvdd}
Vrefp refp_source 0 1.0
Rrefp refp_source vrefp 10
Vrefb refb_source 0 1.0
Rrefb refb_source vrefb 10
Vrefn vrefn 0 0.2
Vhi hi 0 {dvdd}
Vlo lo 0 0

* 576 MHz clock with 50 ps edges, enable at 5 ns, off again at tdown
Vclk clk_source 0 PULSE(0 {dvdd} 0.2n 50p 50p {per/4-50p} {per/2})
Rclk clk_source clk 100
Ven en_source 0 PWL(0 0 5n 0 5.05n {dvdd} {tdown} {dvdd} {tdown+50p} 0)
Ren en_source en 100
Vtrim trim_source 0 {dvdd}
Rtrim trim_source trim 100

* clock generator with clk0f loaded as by the flash, and the booster with every trim bit set
Xckgen clk en clk0 clk0f clk90r vddd 0 ckgen
XWclk0f clk0f 0 cparasitic c=150f
Xboost clk0 en trim trim trim tg0 tg1 tg2 vrefb vdddb 0 trimboost

* both integrators as the lines' own load, every node held at the common mode and the DACs idle
* The measured branches below are copies, so each line carries twice its load here.
Vcm cm 0 0.6
Xinteg1 cm cm cm cm cm cm cm cm hi hi hi lo lo lo lo lo en tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ1
Xinteg2 cm cm cm cm cm cm hi hi hi lo lo lo lo lo lo en tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ2

* virtual grounds held at 0.6 V, outputs stepped by dv in antiphase at tstep with 20 ps edges
Vvg vg 0 0.6
Vop op 0 PWL(0 0.6 {tstep-10p} 0.6 {tstep+10p} {0.6+dv})
Von on 0 PWL(0 0.6 {tstep-10p} 0.6 {tstep+10p} {0.6-dv})

* each branch of both integrators, its own sense source at the virtual ground
V1u1p vg a1u1p 0
V1u1n vg a1u1n 0
V1u2p vg a1u2p 0
V1u2n vg a1u2n 0
V1u4p vg a1u4p 0
V1u4n vg a1u4n 0
V2u1p vg a2u1p 0
V2u1n vg a2u1n 0
V2u2p vg a2u2p 0
V2u2n vg a2u2n 0
V2u4p vg a2u4p 0
V2u4n vg a2u4n 0
X1u1p a1u1p on tg0 0 trimcap1 cs=6.49u wn=1.25
X1u1n a1u1n op tg0 0 trimcap1 cs=6.49u wn=1.25
X1u2p a1u2p on tg1 0 trimcap1 cs=9.21u wn=2.5
X1u2n a1u2n op tg1 0 trimcap1 cs=9.21u wn=2.5
X1u4p a1u4p on tg2 0 trimcap1 cs=13.04u wn=5
X1u4n a1u4n op tg2 0 trimcap1 cs=13.04u wn=5
X2u1p a2u1p on tg0 0 trimcap2 cs=4.92u wn=0.75
X2u1n a2u1n op tg0 0 trimcap2 cs=4.92u wn=0.75
X2u2p a2u2p on tg1 0 trimcap2 cs=6.98u wn=1.5
X2u2n a2u2n op tg1 0 trimcap2 cs=6.98u wn=1.5
X2u4p a2u4p on tg2 0 trimcap2 cs=9.9u wn=3
X2u4n a2u4n op tg2 0 trimcap2 cs=9.9u wn=3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 20p 160n

* write the traces for measure/branch.py, currents into each branch from its virtual ground
let enable = v(en)
let drive = (v(op) - v(on)) / 2
let gate0 = v(tg0)
let gate1 = v(tg1)
let gate2 = v(tg2)
let refp_current = -i(Vrefb)
let vddd_current = -i(Vdddb)
let c1_unit1_p = i(V1u1p)
let c1_unit1_n = -i(V1u1n)
let c1_unit2_p = i(V1u2p)
let c1_unit2_n = -i(V1u2n)
let c1_unit4_p = i(V1u4p)
let c1_unit4_n = -i(V1u4n)
let c2_unit1_p = i(V2u1p)
let c2_unit1_n = -i(V2u1n)
let c2_unit2_p = i(V2u2p)
let c2_unit2_n = -i(V2u2n)
let c2_unit4_p = i(V2u4p)
let c2_unit4_n = -i(V2u4n)
wrdata trim_branch.dat enable drive gate0 gate1 gate2 refp_current vddd_current c1_unit1_p c1_unit1_n c1_unit2_p c1_unit2_n c1_unit4_p c1_unit4_n c2_unit1_p c2_unit1_n c2_unit2_p c2_unit2_n c2_unit4_p c2_unit4_n
.endc

.end
