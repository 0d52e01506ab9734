Thermal noise of a lone rppd resistor

* one DAC1 unit segment, 1 um by 54.22 um, fed by a current source with no DC
ICHK 0 r dc 0 ac 1
XRCHK r 0 0 rppd w=1u l=54.22u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* its resistance is onoise over inoise, and onoise times inoise is then 4kT
noise v(r) ichk lin 3 1meg 3meg
setplot noise1
wrdata rnoise.txt inoise_spectrum onoise_spectrum
.endc

.end
