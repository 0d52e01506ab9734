# ctdsm

ctdsm is a second-order continuous-time delta-sigma modulator for the baseband of a duty-cycled IoT receiver, built as a hard macro on IHP SG13G2 with sg13_lv devices. It converts a differential input of 0.8 V peak full scale into a 3-bit code at 288 MHz over a 9 MHz band (OSR 16), from 1.08 V to 1.32 V and -20 C to 85 C. The loop uses mixed NRZ/RZ feedback with a fixed quarter-period loop delay: the outer DAC1 sends NRZ pulses from T/4 to 5T/4, and the inner DAC2 sends an RZ pulse from T/4 to 3T/4, so the loop needs no direct-path DAC or adder. It wakes within 1 us of enable and is meant to be switched off between receive slots.

```
          Rin       integ1 + amp1          R21      integ2 + amp2           flash           retime
 INP ---/\/\--+--[ -1/sC1 ]--+-- x1 ----/\/\--+--[ -1/sC2 ]--+-- x2 --[ 7 comparators ]--[ 7 latches ]--+--> T[6:0]
 INN          |              |                |              |          clk0 rising         clk90 high   |
              |    Rres      |                |              |                                           |
              +----/\/\------|----------------|--------------+                                           |
              |              |                |                                                          |
            DAC1 (NRZ) <-----|----------------+-- DAC2 (RZ, phase pair from clk90) <---------------------+
                             |
 CLK 576 MHz --> ckgen --> clk0, clk90, alt     TRIM --> trimboost --> trim gate lines     EN --> bias, wake_seq --> VALID
```

## Results

The figures below come from one `.ci/run` on a clean clone of commit 6d88dae, simulated in ngspice 45 by the bench named in the last column. amp1 and integ1 are simulated from the extraction of their layout (`make layout`, `doc/layout.rst`) and every other block from its schematic, so the column "Source" says which of the two a figure depends on. That commit differs from this one only in documents, the pending list and the flash bench's time-out in the configurations outside CI. The DAC charge and trim branch figures come from `signoff sim` runs of the named bench at each corner, not from CI.

| Row | Limit | typ | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| SNDR, -3 dBFS, 256 samples after VALID, dB | 58 dB at typ, 55 dB at every corner | 62.99 | 53.4 | 65.15 | tone | extracted amp1 and integ1 |
| Samples beyond overload | 0 | 0 | 0 | 0 | tone | extracted amp1 and integ1 |
| Valid after enable, ns | 1000 ns | 311.7 | 313.7 | 311.5 | tone | extracted amp1 and integ1 |
| Power at 288 MHz, mW | 9 mW at typ | 5.60 | 3.77 | 8.33 | tone | extracted amp1 and integ1 |
| Peak swing per side, x1 / x2, mV | 250 mV (design) | 220 / 245 | 226 / 248 | 220 / 243 | tone | extracted amp1 and integ1 |
| Power-down current, every pin, uA | 5 uA at fast | | | 1.96 (clock high), 1.96 (clock low) | pd | extracted amp1 and integ1 |
| amp1 phase margin, differential / common mode, deg | 50 deg | 59.2 / 63.7 | 61.6 / 66.9 | 57.8 / 57.1 | stab1 | extracted amp1 and integ1 |
| amp2 phase margin, differential / common mode, deg | 50 deg | 74.0 / 62.5 | 75.8 / 65.4 | 73.3 / 57.1 | stab2 | extracted amp1 and integ1 |
| amp1 and amp2 loop UGF, MHz | 900 and 600 (design) | 931 / 758 | 810 / 645 | 1044 / 861 | stab1, stab2 | extracted amp1 and integ1 |
| Bias start-up to 2%, ns | 500 ns | 42.2 | 47.9 | 43.6 | startup | schematic |
| Ladder taps and VCM to 2%, ns (sets the sequencer's wait) | | 76.4 | 91.4 | 63.1 | startup | schematic |
| Sequencer bench failures, unknowns after reset | 0, 0 | 0, 0 | | | logic | RTL |
| Sequencer setup and hold slack, 5% derate, ns | 0 ns | | 1.852, 0.249 | 2.358, 0.076 | flow | kit cells |
| Sequencer routing and antenna violations | 0 | 0 | | | flow | kit cells |
| DAC2 unit charge spread | 0.5% (design) | 0.015% | 0.076% | 0.012% | dac_charge | schematic |
| Worst trim branch time constant, ps | 104 ps, 0.03 T (design) | 38.3 | 41.4 | 36.2 | trim_branch | schematic, before the DAC2 split |

SNDR at slow misses tone_all (55 dB at every corner) on this run, and `signoff/pending` lists the row with what is known of its cause. The version before the drawing and the DAC2 split read 57.8 dB there. A 256-sample reading scatters by 3.8 dB from record to record, so the 512-sample record at slow (`make records`) is the next step. The other rows of the table are met. `signoff run signoff/integ1.toml` ended SIGNOFF PASS in the same run: zero DRC errors, an LVS match for amp1 and integ1, the planted missing via caught, and the amp1 phase margin on the extraction 59.2, 61.6 and 57.8 degrees at typ, slow and fast. The ctdsm sign-off ended SIGNOFF FAIL because the tone_all row was not yet in the pending list, which now holds it.

The loop model rows (SNDR after trim, mismatch, loop-delay loss, the stretch goal) and the coefficient agreement are not built yet, and `signoff/pending` lists them.

That CI run took 47 min 40 s of wall time and 167 min 8 s of total CPU time on 8 cores, inside the budget of an hour and 200 CPU minutes. Most of it is the three tone runs (5.9 to 7.3 s of CPU per period). The stability benches now skip gmin stepping in their operating point, which halved their run time, and the two sign-off configurations run side by side.

The SNDR figures of CI come from 256 samples after VALID, because a 1024-sample record does not fit CI's hour. On noise shaped by (1 - z^-1)^2 the Hann reader scatters by 3.8 dB from one 256-sample record to the next, 2.3 dB at 512 and 1.6 dB at 1024, so these figures are rough. The two 1024-sample records at typical below read 59.6 and 60.5 dB.

### Solver setting

Any XSPICE element (here d_cosim and its bridges) makes ngspice lower trtol to 1, which about doubles the time points of the whole-circuit run. `set xtrtol=7` restores it. The two gear settings were compared on one 1024-sample record each at typical (`make records`, benches tone_first and tone_gear7 of `benches/records.toml`), on the schematic of the version before the DAC2 split and before amp1 and integ1 were drawn (commit b958b55), with two to seven other simulations sharing the machine.

| Setting | SNDR, 1024 samples | VALID | Overloads | CPU per period |
|---|---|---|---|---|
| gear, reltol 1e-3, KLU (first setting) | 60.49 dB | 311.6 ns | 0 | 11.6 s |
| gear with `set xtrtol=7` (CI) | 59.55 dB | 311.7 ns | 0 | 5.3 s |

The two readings agree within 1 dB (0.94 dB apart), so CI keeps the gear setting with `set xtrtol=7`, at less than half the CPU time. Trap integration with `set xtrtol=7` ran at 5.7 s per period on a 72-period run but stopped with "timestep too small" at 3.67 us of a 1024-sample record, so it is not used.

Note that these long records read 4 to 5 dB below CI's 256-sample figure at typical. The 1024-sample records are the better estimate of the circuit's SNDR, and the 256-sample figures of CI only show that a run converts.

### Block characterisation

`make characterise` runs the block benches that the loop model will read, at typ, slow and fast and over eight fixed-seed mismatch samples at typical, and writes `doc/characterisation_table.txt` (generated by `scripts/characterise.py`). The figures below come from that table, on the schematic of the version before the DAC2 units were split and before amp1 and integ1 were drawn. The spread is over the eight samples at typical.

| Figure | typ | slow | fast | Samples, min to max (std) |
|---|---|---|---|---|
| amp1 DC gain, dB | 47.1 | 47.1 | 47.2 | 46.5 to 47.4 (0.28) |
| amp1 loop UGF, MHz | 1111 | 956 | 1254 | 1093 to 1189 (39), 7 samples |
| amp1 linear swing, differential, V | 0.75 | 0.62 | 0.70 | 0.73 to 0.75 (0.009) |
| amp2 DC gain, dB | 47.4 | 47.1 | 47.4 | 47.2 to 47.7 (0.21) |
| amp2 loop UGF, MHz | 788 | 672 | 896 | 761 to 841 (32), 5 samples |
| amp2 linear swing, differential, V | 0.73 | 0.59 | 0.69 | 0.70 to 0.73 (0.010) |
| Outer comparator offsets (t0, t6), mV | +15.5, -14.5 | +23.9, -22.8 | +6.7, -7.2 | one sample measured |
| Comparator decision time at 1 mV, ps | 266 to 281 | 617 to 683 | 166 to 184 | one sample measured |
| clk90 to DAC1 current, code rising, ps | 693 | 929 | 565 | 686 to 698 (3.8) |
| clk90 to DAC2 pulse start, ps | 490 | 717 | 373 | 487 to 500 (3.7) |
| DAC2 unit charge spread, % | 1.25 | 2.88 | 1.36 | 1.27 to 1.77 (0.17) |
| Worst trim branch time constant, ps | 38.3 | 41.4 | 36.2 | 37.9 to 39.9 (0.81) |
| Trim code | 3 | 1 | 6 | 3 in every sample |
| integ1 RC error after trim, % | -1.16 | +1.35 | -1.17 | -1.24 to -0.95 (0.09) |

The flash bench's input ramps cover 30 mV either side of each ideal threshold, and mismatch moved thresholds further in seven of the eight samples, so those samples gave no comparator figures. The stab2 samples 6 to 8 and stab1 sample 8 had not finished when the table was written. The set must run again on the present circuit (split DAC2 units, extracted amp1 and integ1), and `signoff/pending` lists this. `doc/characterisation.rst` describes the benches.

### Crossings

`make crossings` runs every block's shortest bench at five crossings of the ranges (slow and hot at 1.08 V, fast and hot at 1.08 V, fast and cold at 1.32 V, slow MOS with fast passives, fast MOS with slow passives), and the tone bench at slow MOS with fast passives, where the trim search picks code 6. There the tone run (schematic, 256 samples after VALID, version before the DAC2 split) read 62.1 dB with no overload. The stab2 bench first found no operating point at slow and hot, which led to the present operating-point setting of the stability benches. At slow and hot the comparators held their last decision against several millivolts, because their latch nodes came back from reset unequal. The latch nodes are now equalised while the clock is low, and the flash bench there gives decision times of 491 ps to 563 ps at 1 mV with no inconsistent decision (schematic, commit 0ecae03). `doc/crossings.rst` lists every figure with the version it ran on.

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
| T0 to T6 | output | retimed thermometer code, one sample per 288 MHz period |
| VALID | output | high once the output is valid after enable |

CLK must run whenever EN is high, because nothing in the macro notices a stopped clock and the integrators run into saturation without DAC feedback. Hold EN low while the supplies ramp (this also clears the sequencer), and take EN low before you stop CLK. The trim code is chosen by measuring the first integrator's unity-gain frequency at each code and taking the code nearest 1/(2 pi Rin C1).

## Blocks

| Block | File | Topology |
|---|---|---|
| ckgen | circuits/ckgen.sp | CMOS input buffer, divide-by-two of two static latches in a ring (clk0, clk90 a quarter period later), alt toggle (no longer used by DAC2) |
| trimboost | circuits/trimboost.sp | one cross-coupled doubler on VREFP per trim bit, clocked by clk0, pumping the trim switches' gate lines to about 1.86 V while the bit and EN are high |
| bias | circuits/bias.sp | constant-gm (beta-multiplier) reference on rppd, with start-up and power-down |
| amp1, amp2 | circuits/amp1.sp, circuits/amp2.sp | two-stage Miller fully differential amplifier, NMOS input pair, continuous-time CMFB with resistive sense |
| integ1 | circuits/integ1.sp | Rin 10 kOhm, C1 0.9 pF with 3-bit trim behind NMOS switches, Rres 278 kOhm (rhigh), reset switches, seven NRZ DAC1 units of 70 kOhm |
| integ2 | circuits/integ2.sp | R21 7.14 kOhm, C2 0.52 pF with 3-bit trim behind NMOS switches, reset switches, seven RZ DAC2 units of 35 kOhm, each made of two 70 kOhm halves, driven by phases delayed from clk90 |
| flash | circuits/flash.sp | seven differential-difference StrongARM comparators with latches, rppd ladder opened at both ends in power-down |
| retime | circuits/retime.sp | seven transmission-gate latches, transparent while clk90 is high |
| wake_seq | rtl/wake_seq.sv | two-flop enable synchroniser, 56 cycles of integrator reset, VALID 32 cycles later |

A DAC unit is a complementary resistive cell: two rppd resistors, each written as five series segments, driven from VREFP or VREFN by gates supplied from the references. Each DAC2 unit is made of two halves of 70 kOhm per side. In the RZ return phase both ends of one half go to VREFN and both ends of the other to VREFP, so no switch sits at mid-rail and the differential current is zero. Each half is a multiplexer between its data and its return level, switched by a phase pair (ph, phb) for the drive devices and a pair of return phases (rn, rp) that every unit shares. A half returning to VREFN is timed by the falling edge of phb and one returning to VREFP by the rising edge of ph, so the two kinds of half differ by 0.3% to 5.5% across the corners. Because every unit holds one half of each kind, that difference is common to all units and only scales k2. While EN is low the drive holds ph and rn low and phb and rp high, which puts every driver in high impedance.

Each trim unit of C1 and C2 sits behind one NMOS switch at the virtual ground, sized at 1 um per 50 fF. Its gate line is pumped by trimboost to about 1.86 V, which keeps the gate-to-channel voltage near 1.26 V, within the 1.65 V gate rating of the thin-oxide devices, and every branch's time constant near 0.012 T. While EN is low the lines rest at VREFP.

## Testbenches

| Bench | File | What it runs |
|---|---|---|
| tone | benches/tone.py, benches/tone.sp, benches/trim.sp | trim search on the first integrator, then the whole circuit with the sequencer RTL in d_cosim, EN at 20 ns and a -3 dBFS coherent tone, 256 samples after VALID with the tone in bin 5 (5.625 MHz), read through a Hann window |
| pd | benches/pd.sp | whole circuit with the sequencer as kit cells, EN low after a short run, then the clock stopped high for 20 us and low for 20 us. The figure is the sum of the magnitudes of every pin current (VDDA, VDDD, VREFP, VREFN, INP, INN, CLK, EN, TRIM) over the last 2 us of each hold |
| stab1, stab2 | benches/stab1.sp, benches/stab2.sp | each amplifier in its integrator with the next stage as load, Tian probe at the input gates, common-mode probe at the outputs |
| startup | benches/startup.sp | bias cell and flash ladder after a 10 us supply ramp with EN low, then EN. It prints the bias settling (the row) and the settling of the ladder taps and VCM, each to 2% of its final value, which set the sequencer's wait |
| logic | benches/logic.py | self-checking sequencer bench against a reference model, and a reset test, in Icarus |
| flow | benches/flow.py | sequencer through the kit's stock OpenROAD flow, slack at slow and fast with a 5% derate |
| flash, ckgen, dac1_step, trim_switch | benches/blocks.toml | block characterisation, run by `make benches` outside CI |
| dac_charge | benches/dac_charge.sp | the real ckgen, retime, seven DAC1 units and the DAC2 drive with static codes, each unit into its own held virtual ground. It prints every unit's charge in two successive periods, the DAC2 spread, the DAC edge times and the time from the retimed data to the DAC2 drive phase (`make benches`) |
| trim_branch | benches/trim_branch.sp | trimboost running with every bit set and both integrators as its load, and a copy of every trim branch between a held virtual ground and a stepped output. It prints each branch's time constant from its current, the gate lines' level, ripple and start-up, and the booster's current (`make benches`) |
| swing1, swing2 | benches/swing1.sp, benches/swing2.sp | each amplifier driven open loop at its gates by a slow ramp, with the other integrator's virtual grounds held, for its DC gain, the output at which its gain has halved and its clipping level (`make benches`) |
| trim | benches/trim_search.py, benches/trim.sp | the trim search alone, printing the code, integ1's unity-gain frequency at that code and its RC error from the design value (`make benches`) |
| crossings | benches/crossings.toml | startup, trim_branch, the trim search, stab1, stab2, flash, ckgen and dac_charge at the five crossings of the ranges, and the tone bench at slow MOS with fast passives (`make crossings`, `doc/crossings.rst`) |
| records | benches/records.toml | the long tone records, 1024 samples at typical and 512 at slow and fast, and the solver comparison (`make records`) |

The measurements (SNDR, edges, power, phase margin, settling, trim choice) are Python in `measure/`, with their tests in `tests/`.

The phase margin of each loop is taken at its highest 0 dB crossing, which is the amplifier's own crossover. Around amp2 the loop also holds the resonator of the loop filter, whose notch near 6 MHz adds two low-frequency crossings. Their margin is printed as `pm_worst_deg` and gates nothing.

## Getting started

The macro needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, KLayout, Python 3 with pip, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. These two commands do all set-up on a fresh machine:

```
make tone     # installs the Python packages, builds the RTL, runs the whole modulator at typical
make test     # the same set-up, then the measurement tests
```

`make tone CORNER=slow` runs another corner. `make signoff` runs the full sign-off, and `make benches` the block characterisation benches. `make characterise` runs the block benches that the loop model reads at every corner and over eight mismatch samples, and writes `doc/characterisation_table.txt` (see `doc/characterisation.rst`). `make layout` draws amp1 and integ1 into `build/gds`, which the sign-off configurations need. `make crossings` runs every block's shortest bench at the five crossings of the ranges, and `make records` the long tone records.

## Sign-off

`signoff` is the project's sign-off tool and must be installed. `signoff run signoff/ctdsm.toml` runs every bench at every corner of the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The limits come from the specification and are kept unchanged in `signoff/ctdsm.limits.toml`.

`signoff/integ1.toml` is the analog configuration of the drawn first integrator. It checks DRC and LVS of amp1 and integ1 (`make layout` draws them) and the phase margin of amp1 on their extraction, and it plants a missing via to check that LVS catches it.

CI (`.ci/run`) installs the Python packages, builds the RTL, runs `make test`, then `signoff run` on every configuration in `signoff/`, prints the pending list, and ends with its wall time and total CPU time.
