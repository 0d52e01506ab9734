Flash thresholds by bisection, with the decision delays on the way

* supplies and references through their source impedance
VDDA vdda 0 {vdd}
VDDD vddd 0 {dvdd}
VREFP refp_s 0 1.0
RREFP refp_s vrefp 5
VREFN refn_s 0 0.2
RREFN refn_s vrefn 5
VEN en 0 {dvdd}

* comparators' clock at 288 MHz, 50 ps edges through 100 Ohm, first rise at 1 ns
VCLK0 clk0_s 0 pulse(0 {dvdd} 1n 50p 50p 1.68611n 3.47222n)
RCLK0 clk0_s clk0f 100

* differential input at 0.6 V common mode through 200 Ohm a side
VX2 vd 0 dc 0
VCM cm 0 0.6
EX2P x2p_s cm vd 0 0.5
EX2N x2n_s cm vd 0 -0.5
RX2P x2p_s x2p 200
RX2N x2n_s x2n 200

* quantizer, the retime latches as its load
* They are held opaque, as they are while the comparators decide, which also spares
* their clock edges. clk90r rises only after the slowest decision at 1 mV (about 720 ps).
Xflash x2p x2n clk0f en vrefp vrefn vcm t0 t1 t2 t3 t4 t5 t6 vdda vddd 0 flash
Xretime t0 t1 t2 t3 t4 t5 t6 0 d0 d1 d2 d3 d4 d5 d6 vddd 0 retime

* A 1 TOhm path from every node to ground gives the nodes that switched-off devices leave
* floating a DC solution, without which the operating point fell back to a transient one.
.option rshunt=1e12 itl1=400

.csparam supply = {dvdd}

.control
set num_threads=1
option method=trap reltol=1e-3
save v(clk0f) v(x2p) v(x2n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
let period = 3.47222e-9
let first = 1e-9
let half = 0.5 * supply

* each threshold lies within 64 mV of its ideal level (k - 3) 97 mV
let lower = vector(7)
let upper = vector(7)
let k = 0
while k < 7
  let lower[k] = (k - 3) * 0.097 - 0.064
  let upper[k] = (k - 3) * 0.097 + 0.064
  let k = k + 1
end

* bisection, one comparator a period, alternate rounds up and down the ladder
* The input moves while clk0f is low, 0.9 period after each rising edge, where the
* decision is read. Six rounds leave each threshold inside 2 mV.
let rounds = 6
let searched = 7 * rounds

* then the middle comparator alone, three more halvings to 0.25 mV, and decisions
* 4, 2, 1 and 0.5 mV either side of it, alternately, so that its output flips every time
let finer = 3
let offsets = vector(8)
let offsets[0] = 4e-3
let offsets[1] = -4e-3
let offsets[2] = 2e-3
let offsets[3] = -2e-3
let offsets[4] = 1e-3
let offsets[5] = -1e-3
let offsets[6] = 0.5e-3
let offsets[7] = -0.5e-3
let total = searched + finer + 8

let n = 0
let k = 0
let test = (lower[0] + upper[0]) / 2
alter vx2 dc = $&test
let when = first + 0.9 * period
stop when time = $&when
echo "threshold search of the flash" > decisions.txt
tran 20p 200n 0 200p
while n < total
  let last = length(time) - 1
  let state = v(t{$&k})[last]
  echo "decision $&n comparator $&k input $&test output $&state" >> decisions.txt
  if state > half
    let upper[k] = test
  else
    let lower[k] = test
  end
  let n = n + 1
  if n < total
    if n < searched
      let round = floor(n / 7)
      let k = n - 7 * round
      if round - 2 * floor(round / 2) > 0
        let k = 6 - k
      end
      let test = (lower[k] + upper[k]) / 2
    else
      let k = 3
      if n < searched + finer
        let test = (lower[3] + upper[3]) / 2
      else
        if n = searched + finer
          let middle = (lower[3] + upper[3]) / 2
        end
        let test = middle + offsets[n - searched - finer]
      end
    end
    alter vx2 dc = $&test
    let when = first + (n + 0.9) * period
    stop when time = $&when
    resume
  end
end
set filetype=binary
write flash.raw v(clk0f) v(x2p) v(x2n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc

.end
