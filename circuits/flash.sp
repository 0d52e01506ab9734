* flash quantizer

* differential-difference StrongARM comparator with NAND SR latch
* t is high while v(inp)-v(inn) > v(refp)-v(refn). At threshold the two
* branches see the same pair of gate voltages, so the ladder sets the threshold
* exactly whatever the input pair's nonlinearity.
.subckt flash_comparator inp inn refp refn clk t vddd vss

* tail, sized for 1 mV decisions at ss, 1.08 V, -20 C
XM0 tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* input quad, W*L = 1 um^2 for about 3.9 mV sigma of Vth each
XM1 p inp tail vss sg13_lv_nmos w=5u l=0.18u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM2 p refn tail vss sg13_lv_nmos w=5u l=0.18u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM3 q inn tail vss sg13_lv_nmos w=5u l=0.18u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM4 q refp tail vss sg13_lv_nmos w=5u l=0.18u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* regenerative latch
XM5 x y p vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6 y x q vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM7 x y vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM8 y x vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset while clk is low
XM9 x clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM10 y clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* set side, t = not(x and tb)
* x and y drive the bottom devices of the stacks, whose channels are on in
* either latch state, so the latch state does not load one side more (hysteresis)
XM13 t x vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM14 t tb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM15 t tb sn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM16 sn x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset side, tb = not(y and t)
XM17 tb y vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM18 tb t vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM19 tb t rn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM20 rn y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
XC1 x vss cparasitic c=1f
XC2 y vss cparasitic c=1f
XC3 p vss cparasitic c=1f
XC4 q vss cparasitic c=1f
.ends flash_comparator


.subckt flash inp inn clk0 en vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd vss

* ladder switch drive
XM1 enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ladder switches, their 5 mV drop is taken from the end sections
XM3 top enb vrefp vdda sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.6p pd=32.4u ps=43.1u
XM4 bottom en vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=20.68u

* ladder, 48.5 mV units (the 0.2545 V end sections are 5.247 units)
XR1 top e1 vss rppd w=1u l=3.95u b=0
XR2 e1 e2 vss rppd w=1u l=3.4u b=0
XR3 e2 e3 vss rppd w=1u l=3.4u b=0
XR4 e3 e4 vss rppd w=1u l=3.4u b=0
XR5 e4 r6p vss rppd w=1u l=3.4u b=0
XR6 r6p r5p vss rppd w=1u l=3.4u b=0
XR7 r5p r4p vss rppd w=1u l=3.4u b=0
XR8 r4p vcm vss rppd w=1u l=3.4u b=0
XR9 vcm r4n vss rppd w=1u l=3.4u b=0
XR10 r4n r5n vss rppd w=1u l=3.4u b=0
XR11 r5n r6n vss rppd w=1u l=3.4u b=0
XR12 r6n f4 vss rppd w=1u l=3.4u b=0
XR13 f4 f3 vss rppd w=1u l=3.4u b=0
XR14 f3 f2 vss rppd w=1u l=3.4u b=0
XR15 f2 f1 vss rppd w=1u l=3.4u b=0
XR16 f1 bottom vss rppd w=1u l=3.95u b=0

* comparators, thresholds (k-3)*97 mV
X0 inp inn r6n r6p clk0 t0 vddd vss flash_comparator
X1 inp inn r5n r5p clk0 t1 vddd vss flash_comparator
X2 inp inn r4n r4p clk0 t2 vddd vss flash_comparator
X3 inp inn vcm vcm clk0 t3 vddd vss flash_comparator
X4 inp inn r4p r4n clk0 t4 vddd vss flash_comparator
X5 inp inn r5p r5n clk0 t5 vddd vss flash_comparator
X6 inp inn r6p r6n clk0 t6 vddd vss flash_comparator

* tap decoupling, 1 pF each so that a decision's kickback moves a tap by a few mV
XD1 r6p vss cap_cmim w=25.8u l=25.8u
XD2 r5p vss cap_cmim w=25.8u l=25.8u
XD3 r4p vss cap_cmim w=25.8u l=25.8u
XD4 vcm vss cap_cmim w=25.8u l=25.8u
XD5 r4n vss cap_cmim w=25.8u l=25.8u
XD6 r5n vss cap_cmim w=25.8u l=25.8u
XD7 r6n vss cap_cmim w=25.8u l=25.8u

* wire loads
XC1 clk0 vss cparasitic c=20f
XC2 inp vss cparasitic c=15f
XC3 inn vss cparasitic c=15f
XC4 r6p vss cparasitic c=5f
XC5 r5p vss cparasitic c=5f
XC6 r4p vss cparasitic c=5f
XC7 vcm vss cparasitic c=5f
XC8 r4n vss cparasitic c=5f
XC9 r5n vss cparasitic c=5f
XC10 r6n vss cparasitic c=5f
.ends flash
