Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete cases by hand and with a small loop model. A second reading of the plan added two cases (14 and 15) about the loop model and the agreement figure. Rows 16 to 20 come from a review of the first whole-circuit version, which ran an exact-in-time model of the loop through the project's SNDR reader, small decks on the DAC2 units and the blocks in power-down, and a timing study of the whole-circuit deck. Rows 21 and 22 were found while the DAC2 drive was repaired, and row 23 records the reading of the trim gate booster, a block added by those repairs. Rows 24 to 30 come from a review of the corners version, which reran the tone bench on the extraction and the schematic, ran long records of variants of the drawn first integrator, timed the tone deck under several solver settings, and ran the SNDR reader on an exact-in-time model of the loop. Each row gives the failing case, its severity, the fix taken or the reason for none, and the test or run that covers it today. Where nothing covers a case yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Rin 10 kOhm and C1 0.41 pF, x1 peaks at 1.3 units at -3 dBFS, about 0.52 V per side, so amp1 clips while an unclipped model still passes.
     - high
     - C1 is 0.9 pF and R21 is scaled to keep the loop gain, so every amplifier output stays within 0.25 V per side.
     - The tone bench prints the swing of x1 and x2 per side at every corner (``x1p_swing_mv`` and the like). The loop model holds each amplifier at its measured swing while its capacitor keeps integrating (``tests/test_model.py``, a 0.2 V swing on amp1 keeps x1 within it and costs SNDR), and the model bench prints ``x1_peak_v`` and ``x2_peak_v``.
   * - 2
     - Between samples x2 rises to 1.35 times its sampled peak (1.45 with the delay at 0.35 T), so a quantizer range of 0.25 V per side drives amp2 to 0.30 V.
     - high
     - The quantizer full scale is 0.34 V differential, with thresholds at 0, 97, 194 and 291 mV.
     - Tone bench swings and overload count at every corner. The flash threshold run (``make benches``).
   * - 3
     - DAC2 returning to VCM through mid-rail transmission gates is nearly off at the slow corner, so the unit resistor carries the node charge and k2 grows 10% to 19%, which overloads the quantizer from +12%.
     - high
     - Each unit is two halves. In the return phase both ends of one half are driven to VREFN and both ends of the other to VREFP, by gates supplied from the references. There is no VCM switch.
     - The overload row of the tone bench at every corner. The pulse bench (``benches/pulse.py``, typical) measures DAC2's sampled response through the real second integrator, -138.3 mV at x2 for one unit (``doc/agreement.rst``), and its agreement with the model waits for the model's block runs.
   * - 4
     - In power-down the cleared sequencer closes the reset switches and the ladder's one switch leaves VCM at VREFP, so 11 uA to 17 uA flow from VREFP through the ladder, the DAC units and Rin to the inputs.
     - high
     - Every DAC driver is in high impedance while EN is low, there is no VCM switch in the DACs, and the ladder is opened at both ends.
     - The pd bench (``pd_current`` row) with the clock stopped high and then low.
   * - 5
     - A clock stopped while EN is high freezes the DACs, x1 slews at about 55 mV/ns into saturation, and VALID stays high over saturated integrators.
     - high
     - CLK must run whenever EN is high, and EN falls before CLK stops. The port table states the rule. A missing-clock detector is not planned for this version.
     - Every bench follows the order (pd takes EN low 18.5 ns before it stops the clock). No bench checks the rule itself, because the macro has no way to notice a stopped clock.
   * - 6
     - A common-mode loop broken at the input gates never crosses 0 dB, because the CMFB loop does not pass through them, so its phase margin cannot be measured.
     - high
     - The differential loop is broken by a Tian probe at the input gates and the common-mode loop at the amplifier outputs, ahead of the sense resistors (the amplifiers bring the sense inputs out as pins for this).
     - stab1 and stab2 at every corner, and the tests of the phase-margin reader on a known two-pole loop.
   * - 7
     - Releasing the integrators at 448 ns precedes the 500 ns that the bias may take to start, and with EN high during a supply ramp the flip-flops start in any state.
     - medium
     - The first cut waited 160 cycles. The startup bench now also measures the flash ladder's taps and VCM, and the slowest of the three settles in 92.2 ns (the ladder at ss, 1.08 V, 85 C). The bias wait is 56 cycles (194 ns), at least twice that, and VALID follows 32 cycles later, about 313 ns after EN. EN must be low while the supplies ramp, which also clears the sequencer.
     - The startup bench (supply ramp with EN low) at every corner and at the five crossings of ``benches/crossings.toml``, the wake row of the tone bench, and the logic bench, which cuts EN mid-sequence in 40 fixed-seed random pulses.
   * - 8
     - Long rppd resistors are distributed RC lines that the kit's model lumps at the ends. A DAC1 unit delays its current by about 0.13 T, and an rppd Rres would move the NTF zeros.
     - medium
     - Rres is rhigh, and every DAC unit and Rres is written as five series segments. The DAC1 step bench (``benches/dac1_step.sp``, schematic, typical) shows the unit current crossing its midpoint 0.43 ns (0.12 T) after the driver input.
     - The whole-circuit tone bench carries the segmented units. The pulse bench times both DAC paths through the segmented units from the comparators' clock, and its DAC1 coefficients place the effective pulse 0.82 T after the sample (``doc/agreement.rst``). The model's DAC edge times come from its block runs, which are not in this tree yet.
   * - 9
     - d_cosim draws no current, so a power-down bench with RTL leaves out the logic's leakage of about 0.8 uA.
     - medium
     - The pd bench simulates the logic (sequencer and output encoder) as kit cells synthesised from the RTL.
     - pd bench.
   * - 10
     - Comparing the agreement coefficients one by one fails on a near-zero term, and a model without the non-overlap and the clk90-to-DAC delay is off by up to 17% in one term.
     - medium
     - The model takes each corner's DAC edge times from block runs, and the error is taken over each DAC path's largest sample.
     - The pulse bench takes both DAC paths' responses timed from the comparators' clock, and ``measure/pulse.py`` takes the error over each path's largest coefficient (``tests/test_pulse.py``). The model takes the DAC edge times, lags and unit charges from its block runs (``benches/model_blocks.py``). At typ the transistor and model coefficients agree within 1.45% for DAC1 and 0.61% for DAC2 (``signoff sim signoff/ctdsm.toml pulse --corner typ``, commit 6f1b412, after the capacitance fix of the design failure note "Model capacitances counted the amplifier twice").
   * - 11
     - DAC1 unit mismatch of 0.09% without DWA gives -68 dBc of distortion in the worst of eight samples.
     - medium
     - The budget uses -68 dBc. DWA in the retime path is the first remedy if the worst corner misses the stretch row.
     - The model's ``sndr_mismatch`` row takes each sample's DAC1 and DAC2 unit charges and comparator thresholds from the block runs. DAC1 units spread by 0.1% to 0.2% in the eight samples, and giving every DAC1 unit the mean charge moved the worst sample by under 1 dB. The row is missed because of the comparators (row 31).
   * - 12
     - Trim switches sit at the 0.6 V virtual grounds. With fast passives every switch is on, and the series resistance adds a proportional term of up to 14% of T.
     - medium
     - Replaced by the fix of row 18. Each trim unit now sits behind one NMOS switch whose gate line the trim gate booster pumps to about 1.86 V.
     - The trim branch bench (``benches/trim_branch.sp``, ``make benches``) and the trim search at the crossing of slow MOS with fast passives (``benches/crossings.toml``), as in row 18.
   * - 13
     - A whole-circuit tone run takes 1.7 s to 2.5 s per period, 35 to 50 minutes per corner, past the default run limit.
     - medium
     - The run rate was measured and the tone bench's minutes set from it.
     - The README records the measured rate and the CI time.
   * - 14
     - A loop model that refits k1, c2, k2 and g at each corner judges a circuit that no single chip can be, because the coefficients are fixed resistor and capacitor ratios and the one shared trim code cannot change k2/k1.
     - high
     - The model must fit one coefficient set, drawn as fixed values, and change only the measured block parameters and the trim code from corner to corner and in the delay sweep.
     - The model holds one set of drawn values (``model/design.py``) and takes only block figures and the trim code from the corner's runs (``model/blocks.py``). The delay sweep moves the pulses with the coefficients held (``model/sweeps.py``).
   * - 15
     - The agreement figure taken over six raw samples of each DAC path's response passes a loop delay that is 0.2 T late (4% against 5%), because DAC1's samples grow through two integrators and its largest sample dwarfs the first.
     - high
     - The sampled responses must be turned into the numerator coefficients of the discrete-time loop filter, removing the known resonator recursion, and those compared within 5% (the late case then gives about 19%).
     - ``tests/test_pulse.py`` fits the ideal loop's closed-form responses with the resonator removed, and the same loop with both pulses 0.2 T late reads 18.9%. The pulse bench reads 1.45% at typ against the model (row 10).
   * - 16
     - The SNDR reader took a rectangular window over 256 samples with the tone in bin 1, so every low bin picked up leakage from the first integrator's drift. On the ideal loop forty consecutive records read 40.3 dB to 66.9 dB, and the tone figures of the first version said nothing about the circuit.
     - high
     - The reader takes a periodic Hann window, counts the tone's three bins as signal, and leaves bins 0 to 2 (the window's lobe around DC) out of the noise. The tone sits at bin 11 of 1024 or bin 5 of 512 and 256.
     - ``tests/test_spectrum.py``: a coherent sine plus white noise shaped by (1 - z^-1)^2 from fixed seeds, whose in-band SNR is known in closed form (64.3 dB), reads within 1 dB from 8192 samples, and the rectangular 256-point reading of the same kind of record misses by more than 1 dB. The same records read with a scatter of 3.8 dB (256 samples), 2.3 dB (512) and 1.6 dB (1024) from seed to seed, so the 256-sample figures of CI are rough.
   * - 17
     - DAC2 unit charge depended on the reference that the unit returned to, because the return phase came from a second inverter 160 ps to 260 ps after the drive phase. The units differed by 2.7% to 4.8%, which alone limits the ideal loop to 55.6 dB to 59.4 dB.
     - high
     - Every unit's edges come from one phase pair (ph, phb) and two return phases (rn, rp) that every unit shares. Each unit is split into a 70 kOhm half that returns to VREFN and one that returns to VREFP, so the difference between the two kinds of half (0.3% to 5.5% across the corners) is the same in every unit and only scales k2.
     - The DAC charge bench (``benches/dac_charge.sp``, ``make benches``, schematic) prints each unit's charge in two periods. The spread is 0.015% at typical, 0.076% at slow and 0.012% at fast, against 0.5%. Random mismatch is not in the bench.
   * - 18
     - At slow MOS with fast passives every trim switch is on, and a transmission gate at the 0.6 V virtual ground measures 10.2 kOhm, so each trim branch has a time constant near 0.38 T. In the ideal loop the overloads rise from 11 to 226 in 8192 samples.
     - high
     - Each trim unit sits behind one NMOS switch whose gate line the trim gate booster (``circuits/trimboost.sp``) pumps to about 1.86 V from VREFP while its bit and EN are high. One um of switch per 50 fF gives each branch the same time constant.
     - The trim branch bench (``benches/trim_branch.sp``, schematic) reads 29 ps to 41 ps (0.010 T to 0.012 T) at typical, slow, fast and at slow MOS with fast passives, against 104 ps. The trim search at that crossing picks code 6, and the tone bench there (``make crossings``, 256 samples after VALID, schematic of the version before the DAC2 split) read 62.1 dB with no overload. ``doc/crossings.rst`` gives the branch time constants at all five crossings (30 ps to 49 ps).
   * - 19
     - In power-down 5.3 uA flowed from INP and INN through Rin and the closed reset switches into the amplifiers' output sinks, which the pd bench did not count, and the floating ladder taps drew up to 4.3 uA from VDDD at equilibrium, long after the bench read its figure.
     - high
     - EN-gated footers under the current sources, and the ladder's bottom switch closed in power-down so that the taps sit at VREFN.
     - The pd bench counts every pin (VDDA, VDDD, VREFP, VREFN, INP, INN, CLK, EN, TRIM) over the last 2 us of a 20 us hold with the clock stopped high and then low. It reads 1.98 uA at the fast corner in CI (schematic), where the old circuit read 11.86 uA on the same bench. On the circuit before the trim gate booster was added, a 2 ms run read 1.874 uA against the 20 us bench's 1.875 uA.
   * - 20
     - The whole-circuit run cost 8.5 s per period at the slow corner, so a 1024-sample record would take hours per corner and CI could not fit a machine with two cores.
     - high
     - The wake-up is shortened (row 7), so each run simulates about 100 fewer periods. Trap with ``set xtrtol=7`` stopped with "timestep too small" at 3.67 us of a 1024-sample record, so it was not used then. Gear with ``set xtrtol=7`` read 59.55 dB on a 1024-sample record at typical against 60.49 dB with the first setting, at 5.3 s against 11.6 s per period, so CI used it until the trap setting of row 28 replaced it. The long records are a make target.
     - CI prints its wall time and total CPU (47 min 40 s and 167 min 8 s on 8 cores in the last clean-clone run). ``make records`` runs the long records and the solver comparison. The comparison ran at typical on the schematic of the version before the DAC2 split, and the 512-sample records at slow and fast have not been run.
   * - 21
     - DAC2's odd unit took its return level from alt, which toggles 185 ps (typical) to 297 ps (slow) after clk90 falls and so raced the return edge. The unit's charge alternated by 4.7% from period to period, a weight error at fs/2 on one unit.
     - medium
     - alt was taken into a flip-flop on the rising edge of the drive phase. Since the split of row 17 no unit alternates, and DAC2 no longer uses alt.
     - The DAC charge bench reads every unit in two successive periods.
   * - 22
     - The DAC2 drive phase rose two inverters after clk90, about 200 ps before the retimed data had settled, so every RZ pulse began with the previous code. A bench with static codes cannot see this intersymbol error.
     - medium
     - clk90 is delayed by five stages before the phase pair, so the data and their complement in the unit settle before the drive phase starts.
     - The DAC charge bench prints the time from the later of d6 and its complement to ph (``dac2_data_margin``), 84 ps and 116 ps at typical, 122 ps and 175 ps at slow and 63 ps and 87 ps at fast for rising and falling data (schematic). Intersymbol error with changing codes is not measured yet.
   * - 23
     - The trim gate booster is a block added by the repairs. Its pumped lines reach 1.87 V, above VDDA, and could overstress the thin oxide, draw current in power-down, or disturb the virtual grounds.
     - medium
     - Read against the specification by a developer who did not design it. The gate-to-channel voltage of every switch stays at or below 1.32 V, within the 1.65 V gate rating that the kit's process specification gives for the thin-oxide devices. Gate to bulk reaches 1.87 V on the switches and about 1.94 V on the refresh pair, above the 1.6 V operating-area check of the kit's model file, while their channels are inverted. The lines rest at VREFP while EN is low and the booster then draws under 30 nA. The AC benches (trim search, stab1, stab2) hold the lines at 1.86 V through 100 kOhm, because an AC analysis cannot run the pump.
     - The trim branch bench prints the line levels (1.84 V to 1.87 V), their ripple (5 mV to 11 mV peak to peak), start-up (under 48 ns) and idle current at each corner. The gate-to-bulk voltage of the refresh pair was measured on an earlier version only.
   * - 24
     - The drawn DAC1 array gave its units wiring that grew with the unit index, so their charge centroids after clk0 spread over 573 ps at typical, 791 ps at slow and 457 ps at fast. Thermometer coding turns that into a second harmonic, and the 1024-sample record at typical read 50.0 dB on the extraction against 66.5 dB on the schematic.
     - high
     - The seven units are identical tiles, each driven by its own 1/2 um input inverter, with the a-side gates behind an inverter and the b-side gates behind an always-on pass gate of the same size. Every unit's nets take the same height and trunk slot in its tile, every link and drive track is as long as its neighbours, and VSS shields run between the tracks and between the Metal1 stubs. The links' shielding adds about 1.16 ns of delay on the extraction at typical, which row 25 must take back.
     - The ``dac_centroid`` bench (``benches/blocks.toml``, ``make benches``) drives the real ckgen, retime and both DAC arrays from 1024 periods of modulator codes into held virtual grounds, with integ1 extracted, and prints each DAC1 unit's charge centroid and the residual second harmonic. Its spread reads 10.9 ps at typical, 19.0 ps at slow and 7.0 ps at fast against 50 ps (2.3 ps on the schematic), and 11.6 ps at typical with the real clock loads, and the residual second harmonic -73.8, -69.7 and -87.2 dBc. The 1024-sample tone records at typical (``make records``, commit 426e890) read 64.08 dB on the extraction against 61.86 dB on the schematic, 2.2 dB apart in the extraction's favour, where an earlier pair without the flip-flops' clock load on the sequencer's stand-in read 63.37 dB and 63.53 dB.
   * - 25
     - The loop delay is far from a quarter period. The DAC1 current crosses half its step 0.44 T after sampling on the schematic at typical and 0.7 T to 0.86 T on the extraction, and DAC2's pulse runs from 0.40 T to 0.90 T. Most of it is the RC of the 70 kOhm rppd lines (about 2.7 ns in the kit's model), so the eld_loss row would judge a loop that no corner has.
     - high
     - Not fixed yet. The unit resistance, its width and its drive must be chosen for the delay, with the coefficients refitted, once the loop model can judge each step.
     - Not covered yet. The tone bench prints the clock skew but not the loop delay, and ``signoff/pending`` lists the loop delay.
   * - 26
     - clk0 carried the comparators' clock devices, trimboost and the sequencer (about 250 fF) against about 40 fF on clk90, while ckgen's equal drivers hold the quarter period only within 40 fF of load, and no bench had the real loads.
     - medium
     - The comparators have their own clock buffer (clk0f) with a matched twin for the retime latches and the DAC2 drive (clk90r), each loaded alike by a dummy. The ckgen and DAC charge benches now carry the real blocks as their clock load.
     - The ckgen bench (``make benches``, schematic) read 48.1 ps, 67.1 ps and 45.3 ps of skew at typ, slow and fast before the change and 3.4 ps, 4.1 ps and 7.0 ps after it. The tone bench prints the skew between clk0f and clk90r over its record at every corner (``skew_worst_ps``), with the sequencer's stand-in loaded by the kit flip-flops' clock pins.
   * - 27
     - DAC2's unit charge spreads by 0.42% to 0.95% over the eight mismatch samples, because the return devices' strength sets the RZ width and the halves are 0.5 um wide, and the mismatch budget leaves DAC2 out.
     - medium
     - Not fixed yet. The RZ width must be set by clock edges through matched devices, and the halves sized for matching, together with the loop delay change of row 25.
     - The model's ``sndr_mismatch`` row takes each sample's DAC2 unit charges from the block runs, which spread by 0.3% to 0.5% in two samples. The fix is not made, and ``signoff/pending`` lists it.
   * - 28
     - The tone bench's gear setting stopped with "timestep too small" near 0.84 us on two 1024-sample records at slow, so CI's slow run could fail at random.
     - high
     - The tone bench runs trap with ``set xtrtol=7`` and a largest step of 50 ps.
     - ``make records`` (commit 07b2269, extracted amp1 and integ1): trap read 54.32 dB against 54.43 dB for gear on 1024 samples at typical and 51.68 dB against 51.68 dB on 512 samples at slow, at 1.34 s and 1.25 s against 1.75 s and 1.71 s of CPU per period. On the circuit with the buffered clocks and the redrawn DAC1 array (commit 426e890) trap finished 1024-sample records at typical, slow and fast and on the schematic at typical.
   * - 29
     - A 256-sample record reads its in-band noise from three bins, so on the ideal loop the Hann reader scattered from 59.5 dB to 71.6 dB over twelve records, and the tone rows were judged partly by chance.
     - high
     - CI takes 512 samples, the most that its CPU budget allows on the stock ngspice build, and reads them with a four-parameter sine fit and a multitaper estimate of the residual's in-band power, with the harmonics fitted beside the tone (``doc/sndr_reader.rst``).
     - ``tests/test_spectrum.py``: known-answer records whose in-band noise is known in closed form, known harmonics, and the spread over 24 seeded records of the discrete-time ideal loop (fit 59.0 dB to 70.8 dB at 256 samples, 60.7 dB to 65.5 dB at 512, 60.6 dB to 67.1 dB at 1024). That loop is the discrete-time equivalent, not an exact-in-time model.
   * - 30
     - CI took 77 minutes of wall time and 247 CPU minutes, with tone runs timed on the faster ngspice build that sessions run, while CI runs the stock build at 3 to 4 times the CPU per period.
     - high
     - CI's record length was set from tone runs on the stock build (``make tone-timing``), the tone bench runs the trap setting of row 28, and the two configurations run side by side on split cores (two and six on 8 cores). Listing the tone bench last in its configuration did not make signoff start it after the short benches: the tone runs started in the first minute, and the short benches had finished within eight minutes. Merging identical fingers of the extracted cells (about 7%) was not tried.
     - The clean-clone CI run of commit 33cd141 with the stock build took 39 min 33 s of wall time and 125 min 17 s of CPU on 8 cores, with tone runs at 3.38 s (typ), 2.72 s (slow) and 3.70 s (fast) of CPU per period. A second run of commit 82bea30 took 41 min 6 s and 128 min 10 s. CI prints both times and each tone run's CPU per period at its end.
   * - 31
     - The flash comparators' thresholds move by up to 32 mV between mismatch samples (about 15 to 20 mV sigma, 0.15 to 0.2 of a step), which the plan's budget leaves out. The loop model read 56.07 dB to 61.87 dB over the eight samples at typ against 63.29 dB without mismatch (CI run of commit c11a526), and putting the typical thresholds back into the worst sample restores 61.6 dB. Random offsets of 5, 10 and 15 mV sigma cost the model about 0.7, 1.5 and 3 dB on average.
     - high
     - Not fixed yet. The comparators must come to about 5 mV sigma. One resized comparator reached 9 mV at 560 uW, over the flash budget, and was taken back (design failure note "Comparator offset against the mismatch row").
     - The model bench's ``sndr_mismatch`` row (eight samples at typ), listed in ``signoff/pending``.
   * - 32
     - The documents called the DAC1 pulse's start (0.84 T at typ) its charge centroid (1.34 T), and gave the noise of the 100 kHz to 9 MHz density as the whole band's.
     - low
     - Corrected.
     - Documents only, no test.
