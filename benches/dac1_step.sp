DAC1 unit step into a held virtual ground

* supplies and references
VDDD vddd 0 {dvdd}
VREFP vrefp 0 1.0
VREFN vrefn 0 0.2
VDDA vdda 0 {vdd}
VEN en 0 {dvdd}
VHI hi 0 {dvdd}

* virtual grounds and outputs held at the common mode, unit 0 steps at 1 ns with 50 ps edges
VGP gp 0 0.6
VGN gn 0 0.6
VOUT out 0 0.6
VD d_s 0 pwl(0 0 1n 0 1.05n {dvdd})
RD d_s d 100

* units 1 to 6 held, trim code 0
Xinteg out out gp gn out out out out d hi hi hi 0 0 0 0 en 0 0 0 vrefp vrefn vdda vddd 0 integ1

.tran 2p 6n

.control
run
let igp = -i(vgp)
meas tran before find igp at=0.95n
meas tran after find igp at=5.9n
let middle = (before + after) / 2
meas tran cross when igp=middle cross=1
let delay_ns = (cross - 1.025n) * 1e9
let unit_kohm = 0.8 / abs(after - before) / 1e3
echo "unit_kohm = $&unit_kohm"
echo "delay_ns = $&delay_ns"
.endc

.end
