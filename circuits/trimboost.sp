* Trim switch gate booster

* one gate line, a cross-coupled doubler on VREFP that runs while its bit and EN are high
.subckt trimboost_unit clk clkb en enb trim tg vrefp vddd vss

* run enable, low to pump
XMNP1 runb en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNP2 runb trim vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNN1 runb en rn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNN2 rn trim vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* clamp enable, high while EN is high and the bit low
XMKP1 kp enb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKP2 clamp trim kp vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKN1 clamp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMKN2 clamp trim vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* phase drivers from VREFP, both held low while stopped
* VDDD is never below VREFP, so a high input turns the PMOS fully off.
XMAP1 ap1 runb vrefp vrefp sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMAP2 pa clkb ap1 vrefp sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMAN1 pa runb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMAN2 pa clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBP1 bp1 runb vrefp vrefp sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBP2 pb clk bp1 vrefp sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBN1 pb runb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBN2 pb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* flying capacitors, 96 fF each, about six times the parasitics of a flying node, so the line settles near 1.86 V
XCA pa fa cap_cmim w=8u l=8u
XCB pb fb cap_cmim w=8u l=8u

* cross-coupled refresh of each flying node to VREFP
* Each device sees at most VREFP across its oxide. Its gate rises to 2 VREFP only with its source at VREFP.
XMRA vrefp fb fa vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRB vrefp fa fb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output switches, well on the pumped node
XMOA fo fb fa fo sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOB fo fa fb fo sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* rest level, 1 MOhm to VREFP, under 1 uA of load on the pump while it runs
* It holds every stopped line at VREFP, so the off switches still conduct weakly through power-down
* and no node of the booster or trim plate of the integrators is left floating.
XRP1 vrefp rp vss rhigh w=0.5u l=183.8u
XRP2 rp fo vss rhigh w=0.5u l=183.8u

* ripple filter, 100 kOhm into the line's own load of 40 fF to 80 fF
* At each clock edge both flying nodes pass below the pumped node and take back about 60 mV of it.
* The line carries no DC current, so the filter costs only a few ns of start-up.
XRF1 fo rf vss rhigh w=0.5u l=18.4u
XRF2 rf tg vss rhigh w=0.5u l=18.4u

* clamps to VSS for a bit that is off, cascoded on VREFP to keep 2 VREFP off the lower oxide
* The flying nodes are cleared too, because above the clamped line they would forward-bias the output wells.
* With EN low nothing is clamped and every node rests at VREFP.
XMKA fa vrefp ka vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLA ka clamp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKB fb vrefp kb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLB kb clamp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKG tg vrefp kg vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLG kg clamp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
XWfa fa vss cparasitic c=5f
XWfb fb vss cparasitic c=5f
XWpa pa vss cparasitic c=3f
XWpb pb vss cparasitic c=3f

.ends trimboost_unit


.subckt trimboost clk en trim0 trim1 trim2 tg0 tg1 tg2 vrefp vddd vss

* clock phases, edges matched so both flying nodes move together
* A pass gate stands in for the first inverter of the true phase, as in ckgen, because a skew
* between the phases lets the gate line discharge backwards into a flying node.
XMC1P cki clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC1N cki clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMC2P ck cki vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC2N ck cki vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTN clk vddd ckp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMTP clk vss ckp vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC3P ckb ckp vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC3N ckb ckp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* enable inverter for the clamps
XMEP enb en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* one gate line per trim bit
XU0 ck ckb en enb trim0 tg0 vrefp vddd vss trimboost_unit
XU1 ck ckb en enb trim1 tg1 vrefp vddd vss trimboost_unit
XU2 ck ckb en enb trim2 tg2 vrefp vddd vss trimboost_unit

* wire loads, each gate line runs to both integrators
XWck ck vss cparasitic c=5f
XWckb ckb vss cparasitic c=5f
XWtg0 tg0 vss cparasitic c=30f
XWtg1 tg1 vss cparasitic c=30f
XWtg2 tg2 vss cparasitic c=30f

.ends trimboost
