DAC1 unit steps into held virtual grounds, one unit at a time

* supplies and references, held stiff
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0.2
VENA ena 0 {dvdd}
VLO lo 0 0
VCM cm 0 0.6

* thermometer code from the control voltage sel, one unit every 10 ns, up to 7 and back down
* A unit's current is within 0.05% of its final value 10 ns after its line switches.
VSEL sel 0 pwl(0 0 1n 0 1.05n 1 11n 1 11.05n 2 21n 2 21.05n 3 31n 3 31.05n 4 41n 4 41.05n 5 51n 5 51.05n 6 61n 6 61.05n 7
+ 71n 7 71.05n 6 81n 6 81.05n 5 91n 5 91.05n 4 101n 4 101.05n 3 111n 3 111.05n 2 121n 2 121.05n 1 131n 1 131.05n 0 141n 0)
BT0 b0 0 v = {dvdd}*min(max(v(sel), 0), 1)
BT1 b1 0 v = {dvdd}*min(max(v(sel)-1, 0), 1)
BT2 b2 0 v = {dvdd}*min(max(v(sel)-2, 0), 1)
BT3 b3 0 v = {dvdd}*min(max(v(sel)-3, 0), 1)
BT4 b4 0 v = {dvdd}*min(max(v(sel)-4, 0), 1)
BT5 b5 0 v = {dvdd}*min(max(v(sel)-5, 0), 1)
BT6 b6 0 v = {dvdd}*min(max(v(sel)-6, 0), 1)
RT0 b0 t0 1k
RT1 b1 t1 1k
RT2 b2 t2 1k
RT3 b3 t3 1k
RT4 b4 t4 1k
RT5 b5 t5 1k
RT6 b6 t6 1k

* retime latches held transparent, so that each line switches as in operation
Xretime t0 t1 t2 t3 t4 t5 t6 vddd d0 d1 d2 d3 d4 d5 d6 vddd 0 retime

* DAC2's input inverter on every line, the rest of the lines' load
XL0 0 d0 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XL0P vddd d0 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XL1 0 d1 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XL1P vddd d1 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XL2 0 d2 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XL2P vddd d2 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XL3 0 d3 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XL3P vddd d3 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XL4 0 d4 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XL4P vddd d4 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XL5 0 d5 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XL5P vddd d5 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XL6 0 d6 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XL6P vddd d6 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u

* first integrator, every pin but the DAC lines held
VG1P g1p 0 0.6
VG1N g1n 0 0.6
Xinteg1 cm cm g1p g1n cm cm cm cm d0 d1 d2 d3 d4 d5 d6 lo ena tg0 tg1 tg2 vrefp vrefn vdda vddd 0 integ1
VTG0 tg0 0 {1.86*trim0}
VTG1 tg1 0 {1.86*trim1}
VTG2 tg2 0 {1.86*trim2}

* starting point of the latches, so that the operating point converges directly
.nodeset v(xretime.clkb)=0 v(xretime.x0.n1)=0 v(xretime.x0.n2)={dvdd} v(xretime.x1.n1)=0 v(xretime.x1.n2)={dvdd}
.nodeset v(xretime.x2.n1)=0 v(xretime.x2.n2)={dvdd} v(xretime.x3.n1)=0 v(xretime.x3.n2)={dvdd}
.nodeset v(xretime.x4.n1)=0 v(xretime.x4.n2)={dvdd} v(xretime.x5.n1)=0 v(xretime.x5.n2)={dvdd}
.nodeset v(xretime.x6.n1)=0 v(xretime.x6.n2)={dvdd} v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0 v(d6)=0

* A 1 TOhm path from every node to ground gives the nodes that switched-off devices leave
* floating a DC solution, without which the operating point fell back to a transient one.
.option rshunt=1e12 itl1=400

.control
set num_threads=1

* each step starts on a breakpoint of sel, which keeps its edges fine, and a 200 ps bound on the
* step holds the 50% points within 8 ps of a run with 20 ps steps at reltol 1e-4
option method=trap reltol=1e-3
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vg1p) i(vg1n)
tran 100p 141.3n 0 200p
set filetype=binary
write dac1.raw
.endc

.end
