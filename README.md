# ctdsm

ctdsm is a second-order continuous-time delta-sigma modulator for the baseband of a duty-cycled IoT receiver, built as a hard macro on IHP SG13G2 with sg13_lv devices. It converts a differential input of 0.8 V peak full scale into a 3-bit code at 288 MHz over a 9 MHz band (OSR 16), from 1.08 V to 1.32 V and -20 C to 85 C. The loop uses mixed NRZ/RZ feedback with a fixed quarter-period loop delay: the outer DAC1 sends NRZ pulses from T/4 to 5T/4, and the inner DAC2 sends an RZ pulse from T/4 to 3T/4, so the loop needs no direct-path DAC or adder. It wakes within 1 us of enable and is meant to be switched off between receive slots.

```
          Rin       integ1 + amp1          R21      integ2 + amp2           flash           retime
 INP ---/\/\--+--[ -1/sC1 ]--+-- x1 ----/\/\--+--[ -1/sC2 ]--+-- x2 --[ 7 comparators ]--[ 7 latches ]--+--> d[6:0] --> therm2bin --> DOUT[2:0], CLKOUT
 INN          |              |                |              |          clk0f rising       clk90r high   |
              |    Rres      |                |              |                                           |
              +----/\/\------|----------------|--------------+                                           |
              |              |                |                                                          |
            DAC1 (NRZ) <-----|----------------+-- DAC2 (RZ, phase pair from clk90r) <--------------------+
                             |
 CLK 576 MHz --> ckgen --> clk0, clk0f, clk90r  TRIM --> trimboost --> trim gate lines     EN --> bias, wake_seq --> VALID
```

## Results

The figures below come from one `.ci/run` on a clean clone of commit c11a526 with the ngspice 45 build that CI runs, simulated by the bench named in the last column but one. amp1 and integ1 are simulated from the extraction of their layout (`make layout`, `doc/layout.rst`) and every other block from its schematic. The model rows come from the loop model (`doc/model.rst`) with block parameters from transistor runs at the same corner. `doc/datasheet.rst` gives the same figures as a user guide.

| Row | Limit | typ | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| SNDR, -3 dBFS, 9 MHz band, after trim, 32768 samples, dB | 60 dB | 63.29 | 62.04 | 62.50 | model | model |
| SNDR over eight mismatch samples at typ, dB | 60 dB | 56.07 to 61.87, not met | | | model | model |
| SNDR goal (stretch), dB | 62 dB | 63.29 | 62.04 | 62.50 | model | model |
| SNDR loss, loop delay 0.1 T either side of T/4, dB | 2 dB | 0.21 | 0.70 | 0.00 | model | model, rectangular pulses |
| Loop filter coefficients, transistors against model | 5% at typ | 1.48% | | | pulse | extracted amp1 and integ1, and model |
| SNDR, -3 dBFS at 3.94 MHz, 512 samples after VALID, sine fit, dB | 58 dB at typ, 55 dB at every corner | 61.61 | 66.88 | 62.73 | tone | extracted amp1 and integ1 |
| Second / third harmonic, dBc (the third lies outside the band) | | -72.6 / -61.2 | -86.7 / -59.7 | -83.0 / -63.8 | tone | extracted amp1 and integ1 |
| Samples beyond overload | 0 | 0 | 0 | 0 | tone | extracted amp1 and integ1 |
| DOUT samples that differ from the retimed bits | | 0 | 0 | 0 | tone | extracted amp1 and integ1 |
| Valid after enable, ns | 1000 ns | 310.8 | 312.7 | 310.6 | tone | extracted amp1 and integ1 |
| Power at 288 MHz, mW | 9 mW at typ | 5.82 | 3.94 | 8.60 | tone | extracted amp1 and integ1 |
| Peak swing per side, x1 / x2, mV | 250 mV (design) | 222 / 252 | 223 / 240 | 219 / 242 | tone | extracted amp1 and integ1 |
| Skew of clk90r against clk0f, worst over the record, ps | 35 ps (design) | 11.3 | 15.3 | 12.1 | tone | schematic |
| Power-down current, every pin, clock high / low, uA | 5 uA at fast | | | 2.48 / 2.47 | pd | extracted amp1 and integ1 |
| amp1 phase margin, differential / common mode, deg | 50 deg | 59.4 / 63.1 | 61.7 / 66.3 | 58.1 / 56.4 | stab1 | extracted amp1 and integ1 |
| amp2 phase margin, differential / common mode, deg | 50 deg | 74.0 / 62.5 | 75.8 / 65.4 | 73.2 / 57.1 | stab2 | extracted amp1 and integ1 |
| Bias start-up to 2%, ns | 500 ns | 42.2 | 47.9 | 43.6 | startup | schematic |
| Logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | logic | RTL |
| Logic setup and hold slack, 5% derate, ns | 0 ns | | 0.115, 0.184 | 0.620, 0.056 | flow | kit cells |
| Logic routing and antenna violations | 0 | 0 | | | flow | kit cells |
| Input-referred noise, 100 kHz to 9 MHz density over the band, estimate from .noise, uV | | 111 | 102 | 125 | model | extracted integ1 and amp1 |

At typ the model reads 63.29 dB from 32768 samples with the thermal noise estimate, and the whole transistor circuit 61.61 dB from 512 samples without device noise. A 512-sample record scatters by a few dB from one record to the next (`doc/sndr_reader.rst`), and the model's own record by about 0.2 dB, so the two agree within the transistor record's scatter. The coefficient agreement compares the two directly.

`signoff run signoff/ctdsm.toml` ended SIGNOFF OPEN on the spec rows in that run, with only the mismatch row open, but SIGNOFF FAIL on its faults: the lost start-up device made the start-up bench stop with an error at typ and slow, which signoff does not count as a missed row. The start-up measurement now reports a bias that never starts as not settled by the end of the record (1500 ns, a lower bound), and a second clean-clone run of commit ad44053 then caught all three planted faults of the configuration and ended SIGNOFF OPEN, with only the mismatch row open, and the same figures as the table. That run took 52 min 48 s of wall time and 174 min 19 s of CPU on 8 cores, with tone runs at 4.17 s (typ), 3.42 s (slow) and 4.52 s (fast) of CPU per period. `signoff run signoff/integ1.toml` ended SIGNOFF PASS: zero DRC errors, an LVS match for amp1 and integ1, the planted missing via caught. In the same run the planted DAC1 unit at the wrong length was caught by the model's sndr row (44.6, 47.4 and 43.6 dB at the three corners), and the sequencer counter one bit short by the logic bench.

That CI run took 62 min 39 s of wall time and 195 min 18 s of total CPU time on 8 cores, while other simulations shared the machine, so its tone runs took 4.54 s (typ), 3.78 s (slow) and 4.93 s (fast) of CPU per period, against 3.4 s to 3.9 s in the runs of commit 82bea30. The model bench's block runs take about 50 s of CPU per corner and sample.

The loop delay is not a quarter period yet. The model's block runs put the DAC1 pulse's start (its charge centroid less half a period) 0.84 T after the comparators' clock at typ, 0.98 T at slow and 0.76 T at fast, where the technique has T/4, and `signoff/pending` lists this with the DAC2 matching and the mismatch row.

### Output encoder

The encoder (therm2bin) and the sequencer form one logic top, ctdsm_logic, which the benches simulate as one d_cosim instance or as one kit-cell netlist. The figures below come from `signoff sim` runs of single benches, not from CI. The logic and flow figures ran on commit 557f02e, the tone figures on commit 264237f and the pd and ckgen figures on commit 268efeb, which hold the same circuit and logic. The column "before" is commit 1f511e0, run the same way, except the flow figures, which come from the CI run above.

| Figure | Before | With the encoder | Bench | Source |
|---|---|---|---|---|
| Logic bench failures, unknowns after reset | 0, 0 | 0, 0 (3211, 1177 and 2454 checks) | logic | RTL |
| Setup slack at slow / fast, 5% derate, ns | 1.852 / 2.358 | 0.115 / 0.620 | flow | kit cells |
| Hold slack at slow / fast, 5% derate, ns | 0.249 / 0.076 | 0.184 / 0.056 | flow | kit cells |
| Routing and antenna violations | 0 | 0 | flow | kit cells |
| Power-down current at fast, clock high / low, uA | 2.195 / 2.192 | 2.476 / 2.473 | pd | extracted amp1 and integ1 |
| Mean skew of clk90r against clk0f at typ, rising / falling, ps | -1.9 / 3.3 | -3.6 / 2.2 | ckgen | schematic |
| Worst skew of clk90r against clk0f at slow, ps | | 1.3 | ckgen | schematic |
| SNDR, 256 samples at typ (`tone_short`), dB | 62.47 | 59.56 | tone | extracted amp1 and integ1 |
| Samples where DOUT differs from the retimed bits | | 0 | tone | extracted amp1 and integ1 |
| CPU per period on the stock build, `tone_short` at typ, s | 3.97 | 3.94 | tone | extracted amp1 and integ1 |

The worst setup path runs from the falling-edge DOUT register to its pin, against 0.7 ns of output delay taken from the rising edge of clk0, which leaves out the delay of CLKOUT itself. The retimed bits reach the count register with 0.33 ns of setup slack at slow, for bits that arrive up to 1.9 ns after clk0 rises. The ones count alone takes 1.34 ns there, so a register on the falling edge of clk0 would miss its setup by about 0.5 ns even for bits that settle 1.1 ns after clk0 rises (an estimate from the same timing report). The codes read from DOUT equal, sample for sample, those that the former reader takes from the retimed bits at the comparators' clock, so the SNDR of a record does not depend on the reader. The loop is chaotic, so any change to the netlist moves single decisions, and a 256-sample record scatters by several dB. The two SNDR figures therefore do not compare the circuits. The two CPU figures come from runs made side by side, and commit 1f511e0 run alone earlier took 3.80 s per period.

### Long records

The long records run outside CI (`make records`, `benches/records.toml`) with 1024 samples after VALID, the same tone and the same reader as CI. They ran on commit 426e890, which holds the present circuit and tone bench, with amp1 and integ1 extracted except where the source says schematic, and four records sharing the machine.

| Record | Source | SNDR (fit) | SNDR (Hann) | Second harmonic | Third harmonic | VALID | Overloads | Skew, worst | CPU per period |
|---|---|---|---|---|---|---|---|---|---|
| typ | extracted amp1 and integ1 | 64.08 dB | 63.68 dB | -72.6 dBc | -59.9 dBc | 311.6 ns | 0 | 14.8 ps | 0.85 s |
| typ | schematic | 61.86 dB | 62.74 dB | -78.2 dBc | -59.5 dBc | 311.6 ns | 0 | 14.8 ps | 0.68 s |
| slow | extracted amp1 and integ1 | 61.04 dB | 61.78 dB | -72.2 dBc | -71.5 dBc | 313.6 ns | 0 | 11.3 ps | 0.65 s |
| fast | extracted amp1 and integ1 | 63.64 dB | 63.12 dB | -94.4 dBc | -58.4 dBc | 311.5 ns | 0 | 12.8 ps | 0.92 s |

The CPU per period is that of the faster ngspice build that the `ngspice` command runs outside CI. The third harmonic of the 3.94 MHz tone lies at 11.8 MHz, outside the band, so it does not count in the SNDR. Its level of about -59 dBc at typ and fast is not explained yet. It would fall inside the band for a tone below 3 MHz.

The extraction reads 2.2 dB above the schematic at typical, which is within the scatter of one 1024-sample record (60.6 dB to 67.1 dB over 24 records of the discrete-time ideal loop, `doc/sndr_reader.rst`). An earlier pair of the same circuit, whose sequencer stand-in did not yet load clk0 with the flip-flops' clock pins, read 63.37 dB on the extraction and 63.53 dB on the schematic. Before the DAC1 array was redrawn, the extraction read 54.32 dB at typ and 51.68 dB at slow with the second harmonic near -55 dBc (commit 07b2269, Hann reader, tone at 3.1 MHz and 2.8 MHz).

### Solver setting

Any XSPICE element (here d_cosim and its bridges) makes ngspice lower trtol to 1, which about doubles the time points of the whole-circuit run. `set xtrtol=7` restores it. The gear setting with `set xtrtol=7` stopped with "timestep too small" on long records at slow, so trap integration with `set xtrtol=7` and a largest step of 50 ps was compared with it on a 1024-sample record at typical and a 512-sample record at slow (`make records` on commit 07b2269, bench `tone_gear7` and the trap bench that `tone_long` now runs, extracted amp1 and integ1 before the DAC1 redraw, Hann reader).

| Setting | typ, 1024 samples | CPU per period | slow, 512 samples | CPU per period |
|---|---|---|---|---|
| gear, reltol 1e-3, KLU, `set xtrtol=7` | 54.43 dB | 1.75 s | 51.68 dB | 1.71 s |
| trap, reltol 1e-3, KLU, `set xtrtol=7`, step at most 50 ps (CI) | 54.32 dB | 1.34 s | 51.68 dB | 1.25 s |

Both records finished with both settings and read within 0.11 dB, so the tone bench runs trap. An older comparison on commit b958b55 had read 60.49 dB with the first gear setting (no `xtrtol`) and 59.55 dB with `set xtrtol=7`.

### Block characterisation

`make -j2 characterise` runs the block benches that the loop model will read, at typ, slow and fast and over eight fixed-seed mismatch samples at typical, and writes `doc/characterisation_table.txt` (generated by `scripts/characterise.py`). The figures below come from that table. amp1 and integ1 are simulated from their extraction and the other blocks from their schematic. flash, stab1, stab2, swing1, swing2 and trim ran at commit 7b26419 and dac_charge and trim_branch at commit 2bf59a9, which differ only in the retime latch. The spread is over the eight samples at typical. The table predates the clock buffers and the redrawn DAC1 units, and `make characterise` has not been run on them. Since then the DAC charge bench (schematic, commit 95a668a) reads clk90r to the DAC1 current's zero crossing in 728 ps and 727 ps at typ, 982 ps and 981 ps at slow and 592 ps and 587 ps at fast for rising and falling codes, and a DAC2 spread of 0.006%, 0.013% and 0.008%.

| Figure | typ | slow | fast | Samples, min to max (std) |
|---|---|---|---|---|
| amp1 DC gain, dB | 47.1 | 47.1 | 47.2 | 46.9 to 47.3 (0.12) |
| amp1 loop UGF, MHz | 931 | 809 | 1044 | 915 to 992 (29) |
| amp1 linear swing, differential, V | 0.75 | 0.62 | 0.70 | 0.73 to 0.75 (0.008) |
| amp2 DC gain, dB | 47.4 | 47.1 | 47.4 | 47.0 to 47.7 (0.23) |
| amp2 loop UGF, MHz | 758 | 645 | 861 | 742 to 815 (29) |
| amp2 linear swing, differential, V | 0.73 | 0.59 | 0.69 | 0.70 to 0.73 (0.011) |
| Outer comparator offsets (t0, t6), mV | +15.0, -15.0 | +23.8, -23.8 | +7.1, -7.1 | t0 +2.1 to +42.7 (14.4), t6 -40.7 to +11.6 (20.5) |
| Comparator decision time at 1 mV, ps | 281 to 300 | 657 to 750 | 174 to 180 | 267 to 321 |
| clk90 to DAC1 current, code rising / falling, ps | 672 / 670 | 893 / 887 | 550 / 550 | 665 to 676 / 668 to 672 |
| clk90 to DAC2 pulse start, ps | 518 | 736 | 397 | 515 to 520 (1.9) |
| DAC2 unit charge spread, % | 0.016 | 0.076 | 0.012 | 0.42 to 0.95 (0.18) |
| Worst trim branch time constant, ps | 38.2 | 41.4 | 36.3 | 37.2 to 40.2 (0.92) |
| Trim code | 3 | 1 | 6 | 3 in every sample |
| integ1 RC error after trim, % | +0.88 | +3.81 | +0.72 | +0.78 to +1.10 (0.11) |

Every comparator gave figures in every sample, because the flash bench's ramps now tile the input range. The comparator thresholds move by far more than the input quad's area alone would give, up to 0.44 of an LSB, which the loop model must take from these samples. `doc/characterisation.rst` describes the benches.

### Crossings

`make crossings` runs every block's shortest bench at five crossings of the ranges (slow and hot at 1.08 V, fast and hot at 1.08 V, fast and cold at 1.32 V, slow MOS with fast passives, fast MOS with slow passives), and the tone bench at slow MOS with fast passives, where the trim search picks code 6. There the tone run (schematic, 256 samples after VALID, version before the DAC2 split) read 62.1 dB with no overload. The stab2 bench first found no operating point at slow and hot, which led to the present operating-point setting of the stability benches. At slow and hot the comparators held their last decision against several millivolts, because their latch nodes came back from reset unequal. The latch nodes are now equalised while the clock is low, and the flash bench there gives decision times of 491 ps to 563 ps at 1 mV with no inconsistent decision (schematic, commit 0ecae03). `doc/crossings.rst` lists every figure with the version it ran on.

### Model agreement

The pulse bench (`doc/agreement.rst`) measures the numerator coefficients of the loop filter on transistors, with amp1 and integ1 extracted, and compares them with the loop model's for the same unit at typ. In the CI run of commit c11a526 the largest difference was 1.48% of the largest coefficient of its path, against the 5% of the specification. One DAC1 unit gives b1 to b3 of -1.47, -41.0 and -30.0 mV at x2, and one DAC2 unit -138.3 and +137.9 mV. DAC1's b3 is 0.73 of b2, where the quarter-period delay of the technique gives 0.045, because the drawn DAC1 lines delay the pulse (the open loop delay). The model agrees because it takes the same timing from its block runs.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDDD | supply | analog and digital supplies, 1.08 V to 1.32 V |
| VSS | ground | common ground |
| VREFP, VREFN | reference | 1.0 V and 0.2 V from the bench. VREFP - VREFN is the 0.8 V full scale, and the flash ladder's midpoint gives the amplifiers' common-mode reference |
| INP, INN | input | differential input, common mode 0.6 V +- 50 mV |
| CLK | input | 576 MHz, 50% duty, VDDD levels |
| EN | input | enable, asynchronous, high to run |
| TRIM0, TRIM1, TRIM2 | input | capacitor trim code at VDDD levels, C = Cnom (0.75 + code/14) in both integrators. Hold it steady while EN is high |
| DOUT0, DOUT1, DOUT2 | output | binary output code (DOUT0 is the least significant bit), one sample per 288 MHz period. It changes on the falling edge of CLKOUT and is 0 while EN is low |
| CLKOUT | output | clk0 at 288 MHz, buffered like DOUT. Sample DOUT on its rising edge |
| VALID | output | high once the output is valid after enable |

CLK must run whenever EN is high, because nothing in the macro notices a stopped clock and the integrators run into saturation without DAC feedback. Hold EN low while the supplies ramp (this also clears the logic), and take EN low before you stop CLK.

DOUT is the number of comparators that decided high, so a single bubble in the thermometer code moves it by one step at most. The encoder registers the count of the retimed bits as clk0 rises and drives it onto DOUT as clk0 falls. A sample therefore appears on DOUT one and a half periods after the comparators take it, and DOUT holds it for half a period on either side of the rising edge of CLKOUT. The trim code is chosen by measuring the first integrator's unity-gain frequency at each code and taking the code nearest 1/(2 pi Rin C1).

## Blocks

| Block | File | Topology |
|---|---|---|
| ckgen | circuits/ckgen.sp | CMOS input buffer, divide-by-two of two static latches in a ring (clk0, clk90 a quarter period later), a two-stage buffer for the comparators' clock (clk0f) and its matched twin for the retime latches and the DAC2 drive (clk90r), with dummies that balance the two loads |
| trimboost | circuits/trimboost.sp | one cross-coupled doubler on VREFP per trim bit, clocked by clk0, pumping the trim switches' gate lines to about 1.86 V while the bit and EN are high |
| bias | circuits/bias.sp | constant-gm (beta-multiplier) reference on rppd, with start-up and power-down |
| amp1, amp2 | circuits/amp1.sp, circuits/amp2.sp | two-stage Miller fully differential amplifier, NMOS input pair, continuous-time CMFB with resistive sense |
| integ1 | circuits/integ1.sp | Rin 10 kOhm, C1 0.9 pF with 3-bit trim behind NMOS switches, Rres 278 kOhm (rhigh), reset switches, seven NRZ DAC1 units of 70 kOhm |
| integ2 | circuits/integ2.sp | R21 7.14 kOhm, C2 0.52 pF with 3-bit trim behind NMOS switches, reset switches, seven RZ DAC2 units of 35 kOhm, each made of two 70 kOhm halves, driven by phases delayed from clk90r |
| flash | circuits/flash.sp | seven differential-difference StrongARM comparators with latches, rppd ladder opened at both ends in power-down |
| retime | circuits/retime.sp | seven transmission-gate latches, transparent while clk90r is high |
| wake_seq | rtl/wake_seq.sv | two-flop enable synchroniser, 56 cycles of integrator reset, VALID 32 cycles later |
| therm2bin | rtl/therm2bin.sv | ones counter of the seven retimed bits, registered as clk0 rises and driven onto DOUT as it falls, and CLKOUT from clk0 |
| ctdsm_logic | rtl/ctdsm_logic.sv | top of the logic, holding wake_seq and therm2bin, so the benches need one d_cosim instance and one kit-cell netlist |

A DAC unit is a complementary resistive cell: two rppd resistors, each written as five series segments, driven from VREFP or VREFN by gates supplied from the references. Each DAC1 unit has its own 1/2 um input inverter, which drives the a-side gates through an inverter and the b-side gates through an always-on pass gate of the same size, and every unit is drawn as an identical tile with shielded tracks (`doc/layout.rst`). Each DAC2 unit is made of two halves of 70 kOhm per side. In the RZ return phase both ends of one half go to VREFN and both ends of the other to VREFP, so no switch sits at mid-rail and the differential current is zero. Each half is a multiplexer between its data and its return level, switched by a phase pair (ph, phb) for the drive devices and a pair of return phases (rn, rp) that every unit shares. A half returning to VREFN is timed by the falling edge of phb and one returning to VREFP by the rising edge of ph, so the two kinds of half differ by 0.3% to 5.5% across the corners. Because every unit holds one half of each kind, that difference is common to all units and only scales k2. While EN is low the drive holds ph and rn low and phb and rp high, which puts every driver in high impedance.

Each trim unit of C1 and C2 sits behind one NMOS switch at the virtual ground, sized at 1 um per 50 fF. Its gate line is pumped by trimboost to about 1.86 V, which keeps the gate-to-channel voltage near 1.26 V, within the 1.65 V gate rating of the thin-oxide devices, and every branch's time constant near 0.012 T. While EN is low the lines rest at VREFP.

## Testbenches

| Bench | File | What it runs |
|---|---|---|
| tone | benches/tone.py, benches/tone.sp, benches/trim.sp | trim search on the first integrator, then the whole circuit with the logic RTL in d_cosim, EN at 20 ns and a -3 dBFS tone at 3.94 MHz, whose second harmonic lies inside the band. It reads 512 samples of DOUT at the rising edges of CLKOUT after VALID with a sine fit and a multitaper estimate of the residual (`doc/sndr_reader.rst`), and prints the second and third harmonics, the swings, the skew between the comparators' clock and the retime clock, and `encoder_mismatches`, the samples where DOUT differs from the count of ones of the retimed bits of the same period |
| pd | benches/pd.sp | whole circuit with the logic as kit cells, EN low after a short run, then the clock stopped high for 20 us and low for 20 us. The figure is the sum of the magnitudes of every pin current (VDDA, VDDD, VREFP, VREFN, INP, INN, CLK, EN, TRIM) over the last 2 us of each hold |
| stab1, stab2 | benches/stab1.sp, benches/stab2.sp | each amplifier in its integrator with the next stage as load, Tian probe at the input gates, common-mode probe at the outputs |
| startup | benches/startup.sp | bias cell and flash ladder after a 10 us supply ramp with EN low, then EN. It prints the bias settling (the row) and the settling of the ladder taps and VCM, each to 2% of its final value, which set the sequencer's wait |
| pulse | benches/pulse.py, benches/pulse.sp | trim search, then the real clocks, both integrators (integ1 extracted) and the flash as the load of x2, with the loop opened at the retime inputs. One unit's bit is raised for one period on DAC1 alone and on DAC2 alone, and x2 is sampled at the comparators' clock edges against a baseline run. `measure/pulse.py` turns both DAC paths' responses and the loop model's into numerator coefficients of the discrete-time loop filter and prints `coef_error_pct` (`doc/agreement.rst`) |
| logic | benches/logic.py | self-checking benches of the sequencer and the encoder against reference models, and a reset test of the whole logic, in Icarus. The encoder bench applies every thermometer code, every code with one bit flipped and 300 seeded random codes, some late in the retime window |
| flow | benches/flow.py | the logic (sequencer and encoder) through the kit's stock OpenROAD flow, slack at slow and fast with a 5% derate |
| flash, ckgen, dac1_step, trim_switch | benches/blocks.toml | block characterisation, run by `make benches` outside CI |
| dac_charge | benches/dac_charge.sp | the real ckgen, retime, seven DAC1 units and the DAC2 drive with static codes, each unit into its own held virtual ground. It prints every unit's charge in two successive periods, the DAC2 spread, the DAC edge times and the time from the retimed data to the DAC2 drive phase (`make benches`) |
| trim_branch | benches/trim_branch.sp | trimboost running with every bit set and both integrators as its load, and a copy of every trim branch between a held virtual ground and a stepped output. It prints each branch's time constant from its current, the gate lines' level, ripple and start-up, and the booster's current (`make benches`) |
| swing1, swing2 | benches/swing1.sp, benches/swing2.sp | each amplifier driven open loop at its gates by a slow ramp, with the other integrator's virtual grounds held, for its DC gain, the output at which its gain has halved and its clipping level (`make benches`) |
| trim | benches/trim_search.py, benches/trim.sp | the trim search alone, printing the code, integ1's unity-gain frequency at that code and its RC error from the design value (`make benches`) |
| crossings | benches/crossings.toml | startup, trim_branch, the trim search, stab1, stab2, flash, ckgen and dac_charge at the five crossings of the ranges, and the tone bench at slow MOS with fast passives (`make crossings`, `doc/crossings.rst`) |
| model | benches/model.py | the model's block runs at the corner or mismatch sample, then the loop model: SNDR after trim from 32768 samples, the loop delay sweep, the peaks of x1 and x2 and the noise estimate (`doc/model.rst`) |
| model_blocks | benches/model_blocks.py and the decks benches/model_*.sp | the block figures that the loop model reads, at one corner or sample in about 40 s of CPU: the trim search, the amplifiers' gain, swing and bandwidth with their loads, the integrators' resistors, unity gain and noise, the flash thresholds and decision delay, and the DAC charges and edge times (`doc/characterisation.rst`) |
| dac_centroid | benches/dac_centroid.py, benches/dac_centroid.sp | the real ckgen, retime and both DAC arrays, with integ1 extracted and the real clock loads, driven by 1024 periods of an ideal modulator's codes into held virtual grounds. It prints each DAC1 unit's charge centroid after the comparators' clock, their spread, and the residual second harmonic of each DAC's charge per period (`make benches`) |
| records | benches/records.toml | the long tone records, 1024 samples at every corner and on the schematic at typical, and the same record with the gear setting at typical and slow (`make records`). CI's record on the stock ngspice build, for its CPU per period (`make tone-timing`) |

The measurements (SNDR, edges, power, phase margin, settling, trim choice, loop-filter coefficients) are Python in `measure/`, with their tests in `tests/`.

The phase margin of each loop is taken at its highest 0 dB crossing, which is the amplifier's own crossover. Around amp2 the loop also holds the resonator of the loop filter, whose notch near 6 MHz adds two low-frequency crossings. Their margin is printed as `pm_worst_deg` and gates nothing.

## Getting started

The macro needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, KLayout, Python 3 with pip, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. These two commands do all set-up on a fresh machine:

```
make tone     # installs the Python packages, builds the RTL, runs the whole modulator at typical
make test     # the same set-up, then the measurement tests
```

`make tone CORNER=slow` runs another corner. `make datasheet` runs the model's block runs at typical and draws the datasheet's curves from the loop model (`doc/datasheet.rst`, `doc/model.rst`). `make signoff` runs the full sign-off, and `make benches` the block characterisation benches. `make characterise` runs the block benches that the loop model reads at every corner and over eight mismatch samples, and writes `doc/characterisation_table.txt` (see `doc/characterisation.rst`). `make layout` draws amp1 and integ1 into `build/gds`, which the sign-off configurations need. `make crossings` runs every block's shortest bench at the five crossings of the ranges, `make records` the long tone records, and `make tone-timing` CI's tone record on the stock ngspice build.

## Sign-off

`signoff` is the project's sign-off tool and must be installed. `signoff run signoff/ctdsm.toml` runs every bench at every corner of the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The limits come from the specification and are kept unchanged in `signoff/ctdsm.limits.toml`.

`signoff/integ1.toml` is the analog configuration of the drawn first integrator. It checks DRC and LVS of amp1 and integ1 (`make layout` draws them) and the phase margin of amp1 on their extraction, and it plants a missing via to check that LVS catches it.

CI (`.ci/run`) installs the Python packages, builds the RTL and the layout, runs `make test`, then `signoff run` on every configuration in `signoff/`, the two side by side on split cores, prints each tone run's CPU per period and the pending list, and ends with its wall time and total CPU time.
