# ctdsm

ctdsm is a second-order continuous-time delta-sigma modulator for the baseband of a duty-cycled IoT receiver, built as a hard macro on IHP SG13G2 with sg13_lv devices. It converts a differential input of 0.8 V peak full scale into a 3-bit code at 288 MHz over a 9 MHz band (OSR 16), from 1.08 V to 1.32 V and -20 C to 85 C. The loop uses mixed NRZ/RZ feedback with a fixed quarter-period loop delay: the outer DAC1 sends NRZ pulses from T/4 to 5T/4, and the inner DAC2 sends an RZ pulse from T/4 to 3T/4, so the loop needs no direct-path DAC or adder. It wakes within 1 us of enable and is meant to be switched off between receive slots.

```
          Rin       integ1 + amp1          R21      integ2 + amp2           flash           retime
 INP ---/\/\--+--[ -1/sC1 ]--+-- x1 ----/\/\--+--[ -1/sC2 ]--+-- x2 --[ 7 comparators ]--[ 7 latches ]--+--> T[6:0]
 INN          |              |                |              |          clk0 rising         clk90 high   |
              |    Rres      |                |              |                                           |
              +----/\/\------|----------------|--------------+                                           |
              |              |                |                                                          |
            DAC1 (NRZ) <-----|----------------+-- DAC2 (RZ, T/4 to 3T/4) <-------------------------------+
                             |
 CLK 576 MHz --> ckgen --> clk0, clk90 (a quarter period later), alt        EN --> bias, wake_seq --> VALID
```

## Results

Every figure below comes from the schematic (no layout is extracted yet), simulated in ngspice 45 by the bench named in the last column. The benches ran in one `.ci/run` on a clean clone. The tone figures were read from that run's records by `measure/` with the integrators running from the start, because the RTL sequencer had not been cleared there (d_cosim started EN at 0 with no falling edge). The tone bench now pulses EN at 1 ns to clear it, and the wake figure comes from a separate, shorter run of the tone deck with that pulse (64 samples after VALID at typ and slow, which also gave 0 overloads, and 5.58 mW and 3.78 mW).

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| SNDR, -3 dBFS, 256 samples | 58 dB at typ, 55 dB at all | 56.4 (not met) | 56.3 | 46.5 (not met) | tone |
| Samples beyond overload | 0 | 0 | 0 | 0 | tone |
| Power at 288 MHz | 9 mW at typ | 5.59 | 3.78 | 8.31 | tone |
| Peak swing per side, x1 / x2 | 250 mV (design) | 223 / 250 | 216 / 251 | 218 / 241 | tone |
| Valid after enable | 1000 ns | 672.8 | 673.1 | not run yet | tone |
| Power-down current | 5 uA at fast | | | 6.56 (not met) | pd |
| amp1 phase margin, differential | 50 deg | 61.8 | 66.7 | 60.8 | stab1 |
| amp1 phase margin, common mode | 50 deg | 62.9 | 65.8 | 58.4 | stab1 |
| amp2 phase margin, differential | 50 deg | 73.1 | 78.4 | 72.8 | stab2 |
| amp2 phase margin, common mode | 50 deg | 62.9 | 65.5 | 58.3 | stab2 |
| Bias start-up to 2% | 500 ns | 40.9 | 45.0 | 42.8 | startup |
| Sequencer bench failures, unknowns after reset | 0, 0 | 0, 0 | | | logic |
| Sequencer setup and hold slack, 5% derate | 0 ns | | 1.745, 0.246 | 2.358, 0.075 | flow |
| Sequencer routing and antenna violations | 0 | 0 | | | flow |

The loop model rows (SNDR after trim, mismatch, loop-delay loss) and the coefficient agreement are not built yet, and `signoff/pending` lists them with every row above that is not met. The amplifier loop UGF at the slow corner is 803 MHz for amp1 and 559 MHz for amp2 (stab1, stab2), under the planned 900 MHz and 600 MHz. The flash decides in 640 ps at the slow corner with 1 mV overdrive (flash bench, `make benches`), under the 868 ps at which the retime latches open but over the planned 450 ps.

The whole CI run took 76 minutes on 8 cores, most of it in the three tone runs (63 to 74 minutes each). A 20-period timing run of the tone deck at the slow corner took 8.5 s per period.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDDD | supply | analog and digital supplies, 1.08 V to 1.32 V |
| VSS | ground | common ground |
| VREFP, VREFN | reference | 1.0 V and 0.2 V from the bench. VREFP - VREFN is the 0.8 V full scale, and the flash ladder's midpoint gives the amplifiers' common-mode reference |
| INP, INN | input | differential input, common mode 0.6 V +- 50 mV |
| CLK | input | 576 MHz, 50% duty, VDDD levels |
| EN | input | enable, asynchronous, high to run |
| TRIM0, TRIM1, TRIM2 | input | capacitor trim code, C = Cnom (0.75 + code/14) in both integrators |
| T0 to T6 | output | retimed thermometer code, one sample per 288 MHz period |
| VALID | output | high once the output is valid after enable |

CLK must run whenever EN is high, because nothing in the macro notices a stopped clock and the integrators run into saturation without DAC feedback. Hold EN low while the supplies ramp (this also clears the sequencer), and take EN low before you stop CLK. The trim code is chosen by measuring the first integrator's unity-gain frequency at each code and taking the code nearest 1/(2 pi Rin C1).

## Blocks

| Block | File | Topology |
|---|---|---|
| ckgen | circuits/ckgen.sp | CMOS input buffer, divide-by-two of two static latches in a ring (clk0, clk90 a quarter period later), alt toggle for DAC2's odd unit |
| trimboost | circuits/trimboost.sp | one cross-coupled doubler on VREFP per trim bit, clocked by clk0, pumping the trim switches' gate lines to about 1.86 V while the bit and EN are high |
| bias | circuits/bias.sp | constant-gm (beta-multiplier) reference on rppd, with start-up and power-down |
| amp1, amp2 | circuits/amp1.sp, circuits/amp2.sp | two-stage Miller fully differential amplifier, NMOS input pair, continuous-time CMFB with resistive sense |
| integ1 | circuits/integ1.sp | Rin 10 kOhm, C1 0.9 pF with 3-bit trim behind NMOS switches, Rres 278 kOhm (rhigh), reset switches, seven NRZ DAC1 units of 70 kOhm |
| integ2 | circuits/integ2.sp | R21 7.14 kOhm, C2 0.52 pF with 3-bit trim behind NMOS switches, reset switches, seven RZ DAC2 units of 35 kOhm driven by one phase pair delayed from clk90 |
| flash | circuits/flash.sp | seven differential-difference StrongARM comparators with latches, rppd ladder opened at both ends in power-down |
| retime | circuits/retime.sp | seven transmission-gate latches, transparent while clk90 is high |
| wake_seq | rtl/wake_seq.sv | two-flop enable synchroniser, 56 cycles of integrator reset, VALID 32 cycles later |

A DAC unit is a complementary resistive cell: two rppd resistors, each written as five series segments, driven from VREFP or VREFN by gates supplied from the references. In the RZ return phase both ends of a DAC2 unit go to the same reference, so no switch sits at mid-rail, and every driver is in high impedance while EN is low. Each DAC2 unit is a multiplexer between its data and its return level, switched by one phase pair (ph, phb) that every unit shares. The return levels alternate along the thermometer code (units 0, 2 and 4 return to VREFN, units 1, 3 and 5 to VREFP), and unit 6 alternates from period to period.

Each trim unit of C1 and C2 sits behind one NMOS switch at the virtual ground, sized at 1 um per 50 fF. Its gate line is pumped by trimboost to about 1.86 V, which keeps the gate-to-channel voltage near 1.26 V, within the 1.65 V gate rating of the thin-oxide devices, and every branch's time constant near 0.012 T. While EN is low the lines rest at VREFP.

## Testbenches

| Bench | File | What it runs |
|---|---|---|
| tone | benches/tone.py, benches/tone.sp, benches/trim.sp | trim search on the first integrator, then the whole circuit with the sequencer RTL in d_cosim, EN at 20 ns and a -3 dBFS tone in bin 1 of a 256-sample record after VALID |
| pd | benches/pd.sp | whole circuit with the sequencer as kit cells, EN low after a short run, then the clock stopped high and then low |
| stab1, stab2 | benches/stab1.sp, benches/stab2.sp | each amplifier in its integrator with the next stage as load, Tian probe at the input gates, common-mode probe at the outputs |
| startup | benches/startup.sp | bias cell after a 10 us supply ramp with EN low, then EN |
| logic | benches/logic.py | self-checking sequencer bench against a reference model, and a reset test, in Icarus |
| flow | benches/flow.py | sequencer through the kit's stock OpenROAD flow, slack at slow and fast with a 5% derate |
| flash, ckgen | benches/flash.sp, benches/ckgen.sp | block characterisation, run by `make benches` outside CI |

The measurements (SNDR, edges, power, phase margin, settling, trim choice) are Python in `measure/`, with their tests in `tests/`.

The phase margin of each loop is taken at its highest 0 dB crossing, which is the amplifier's own crossover. Around amp2 the loop also holds the resonator of the loop filter, whose notch near 6 MHz adds two low-frequency crossings. Their margin is printed as `pm_worst_deg` and gates nothing.

## Getting started

The macro needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Python 3 with pip, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. These two commands do all set-up on a fresh machine:

```
make tone     # installs the Python packages, builds the RTL, runs the whole modulator at typical
make test     # the same set-up, then the measurement tests
```

`make tone CORNER=slow` runs another corner. `make signoff` runs the full sign-off, and `make benches` the block characterisation benches.

## Sign-off

`signoff` is the project's sign-off tool and must be installed. `signoff run signoff/ctdsm.toml` runs every bench at every corner of the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The limits come from the specification and are kept unchanged in `signoff/ctdsm.limits.toml`.

CI (`.ci/run`) installs the Python packages, builds the RTL, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints the pending list.
