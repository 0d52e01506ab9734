* flash quantizer

* differential-difference StrongARM comparator with SR latch
* t is high while v(inp)-v(inn) > v(refp)-v(refn). At threshold the two
* branches see the same pair of gate voltages, so the ladder sets the threshold
* exactly whatever the input pair's nonlinearity.
* At the clock edge x and y dump their charge into p and q, which start at
* ground, and fall past the PMOS latch's threshold within 50 ps while the quad
* is still in triode. The devices of the latch path then set the threshold as
* much as the quad: over mismatch at typ the clock switches and the latch NMOS
* give about 10 mV of threshold sigma each, the quad 8 mV and the latch PMOS
* 4 mV, about 15 mV in all. Larger latch devices cut it only for power, and a
* larger quad makes it worse (Design failures, comparator offset).
.subckt flash_comparator inp inn refp refn clk t vddd vss

* clock switches above the input quad
* The clock switches sit between the latch and the input quad, whose sources
* stay at ground. With a clocked tail the input channels formed at every clk0
* edge and pulled the input nodes about 150 mV down through a 200 Ohm source,
* which moved the outer thresholds by more than 100 mV.
XS1 pl clk p vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XS2 ql clk q vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* input quad, W*L = 1.5 um^2 for about 3.2 mV sigma of Vth each
* With the kit's 2 nm length mismatch at 0.15 um the quad gives 8 mV, not 6.4 mV.
XM1 p inp vss vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XM2 p refn vss vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XM3 q inn vss vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XM4 q refp vss vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* regenerative latch, wide because it regenerates in weak inversion at ss, 1.08 V, -20 C
XM5 x y pl vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XM6 y x ql vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XM7 x y vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XM8 y x vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u

* reset while clk is low, and equalize x and y
* With 0.5 um resets alone, x and y came back 2 mV apart at ss, 1.08 V, 85 C,
* and the latch kept its last decision against 6 mV at the input.
XM9 x clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM10 y clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM22 x clk y vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* equalize the latch sources while clk is low
* Left apart, pl and ql kept the last decision and gave about 1.5 mV of memory.
XM21 pl clk ql vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output buffers, equal on both sides
* x and y see only these inverters, whose outputs start low in every cycle. A
* NAND SR latch on x and y loads them by its own state and gave the comparator
* about 1.5 mV of memory from one decision to the next.
XM11 xb x vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM12 xb x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM13 yb y vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM14 yb y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* set and reset pull-downs
XM15 tb xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM16 t yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* holding pair, weaker than the pull-downs
XM17 t tb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM18 t tb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM19 tb t vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM20 tb t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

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
* Only the top switch opens in power-down. The bottom one stays on to hold the
* taps and their decoupling at VREFN, because floating taps drift and draw
* several uA from VDDD through the comparators.
XM3 top enb vrefp vdda sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
XM4 bottom vdda vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* ladder, 48.5 mV units, each end section (switch, a longer unit and four units) 0.2545 V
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
