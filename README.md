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

RESULTS_TABLE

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
