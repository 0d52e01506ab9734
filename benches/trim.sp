Trim search of the first integrator

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}
VREFP vrefp_s 0 1.0
RREFP vrefp_s vrefp 10
VREFN vrefn_s 0 0.2
RREFN vrefn_s vrefn 10

* bias and ladder running, DAC drivers off, comparators held in reset
VENA ena 0 {dvdd}
VEND end 0 0
VCLK clk0 0 0
Xbias ena vbn vdda 0 bias
Xflash vcm vcm clk0 ena vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd 0 flash

* integrator under test, 1 V differential AC at the input, 50 ohm source
VINP inp_s 0 dc 0.6 ac 0.5
RINP inp_s inp 50
VINN inn_s 0 dc 0.6 ac -0.5
RINN inn_s inn 50
Xamp1 gp gn x1p x1n x1p x1n vcm vbn ena vdda 0 amp1
Xinteg1 inp inn gp gn x1p x1n vcm vcm 0 0 0 0 0 0 0 0 end tr0 tr1 tr2 vrefp vrefn vdda vddd 0 integ1

* DC feedback of 100 kOhm per side so the operating point holds, as measure/trim.py assumes
RFP x1n gp 100k
RFN x1p gn 100k

* trim gate lines through the booster's 100 kOhm filter
* An AC run cannot pump, so each line is held at the 1.86 V that trimboost settles to (trim_branch).
VTR0 tr0_s 0 0
RTR0 tr0_s tr0 100k
VTR1 tr1_s 0 0
RTR1 tr1_s tr1 100k
VTR2 tr2_s 0 0
RTR2 tr2_s tr2 100k

* starting point and a DC path for the nodes that switched-off devices leave floating
* Without them every code's operating point failed gmin and source stepping and fell back
* to a transient one, which took 90% of the search.
.option rshunt=1e12 itl1=400
.nodeset v(vcm)=0.6 v(x1p)=0.586 v(x1n)=0.586 v(gp)=0.599 v(gn)=0.599
.nodeset v(vbn)=0.417 v(xbias.vn)=0.415 v(xbias.vp)={vdd-0.583} v(xbias.src)=0.098 v(xbias.x)=0.007
.nodeset v(xbias.enb)=0 v(xbias.vbnf)=0.0031 v(xbias.vnf)=0.0015 v(xbias.srcf)=0.0015
.nodeset v(xamp1.tail)=0.166 v(xamp1.o1n)={vdd-0.647} v(xamp1.o1p)={vdd-0.647} v(xamp1.cmg)={vdd-0.595}
.nodeset v(xamp1.cmd)={vdd-0.615} v(xamp1.cms)=0.585 v(xamp1.zp)=0.585 v(xamp1.zn)=0.585 v(xamp1.ctail)=0.159
.nodeset v(xamp1.tailf)=0.0033 v(xamp1.sinkfp)=0.004 v(xamp1.sinkfn)=0.004 v(xamp1.ctailf)=0.0033 v(xamp1.kick)=0
.nodeset v(xamp1.low)=0.001 v(xamp1.lowf)=0.0001 v(xamp1.pdn)=0.0105 v(xamp1.run)={vdd}

.control
set num_threads=1
set level = 1.86
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alter vtr0 dc = $bit0 * $level
      alter vtr1 dc = $bit1 * $level
      alter vtr2 dc = $bit2 * $level
      * 8 to 50 MHz holds every code's unity gain at every corner and crossing (11.6 to 29 MHz
      * for RC from -19% to +21%), 40 points a decade keep the interpolation within 0.03%
      ac dec 40 8meg 50meg
      let gain = db(v(x1p) - v(x1n))
      let ugf = -1
      meas ac ugf when gain=0 fall=1
      let code = 4 * $bit2 + 2 * $bit1 + $bit0
      echo "trim_code = $&code ugf_hz = $&ugf"
    end
  end
end
.endc

.end
