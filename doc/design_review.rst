Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete cases by hand and with a small loop model. A second reading of the plan added two cases (14 and 15) about the loop model and the agreement figure. Rows 16 to 20 come from a review of the first whole-circuit version, which ran an exact-in-time model of the loop through the project's SNDR reader, small decks on the DAC2 units and the blocks in power-down, and a timing study of the whole-circuit deck. Rows 21 and 22 were found while the DAC2 drive was repaired, and row 23 records the reading of the trim gate booster, a block added by those repairs. Each row gives the failing case, its severity, the fix taken or the reason for none, and the test or run that covers it today. Where nothing covers a case yet, the row says so and the item stands in ``signoff/pending``.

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
     - The tone bench prints the swing of x1 and x2 per side at every corner (``x1p_swing_mv`` and the like). The model's swing clipping is not built yet.
   * - 2
     - Between samples x2 rises to 1.35 times its sampled peak (1.45 with the delay at 0.35 T), so a quantizer range of 0.25 V per side drives amp2 to 0.30 V.
     - high
     - The quantizer full scale is 0.34 V differential, with thresholds at 0, 97, 194 and 291 mV.
     - Tone bench swings and overload count at every corner. The flash threshold run (``make benches``).
   * - 3
     - DAC2 returning to VCM through mid-rail transmission gates is nearly off at the slow corner, so the unit resistor carries the node charge and k2 grows 10% to 19%, which overloads the quantizer from +12%.
     - high
     - In the return phase both ends of a unit are driven to the same reference, four units to VREFP and three to VREFN with unit 6 alternating, by gates supplied from the references. There is no VCM switch.
     - The overload row of the tone bench at every corner. The pulse bench, which measures the RZ pulse charge for the model, is not built yet.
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
     - The bias wait is 160 cycles (556 ns) and VALID follows 32 cycles later. EN must be low while the supplies ramp, which also clears the sequencer.
     - The startup bench (supply ramp with EN low), the wake row of the tone bench, and the logic bench, which cuts EN mid-sequence in 40 fixed-seed random pulses.
   * - 8
     - Long rppd resistors are distributed RC lines that the kit's model lumps at the ends. A DAC1 unit delays its current by about 0.13 T, and an rppd Rres would move the NTF zeros.
     - medium
     - Rres is rhigh, and every DAC unit and Rres is written as five series segments. The DAC1 step bench (``benches/dac1_step.sp``, schematic, typical) shows the unit current crossing its midpoint 0.43 ns (0.12 T) after the driver input.
     - The whole-circuit tone bench carries the segmented units. The pulse bench and the model's DAC edge times are not built yet.
   * - 9
     - d_cosim draws no current, so a power-down bench with RTL leaves out the logic's leakage of about 0.8 uA.
     - medium
     - The pd bench simulates the sequencer as kit cells synthesised from the RTL.
     - pd bench.
   * - 10
     - Comparing the agreement coefficients one by one fails on a near-zero term, and a model without the non-overlap and the clk90-to-DAC delay is off by up to 17% in one term.
     - medium
     - The model takes each corner's DAC edge times from block runs, and the error is taken over each DAC path's largest sample.
     - Not covered yet: the pulse bench and the model are not built.
   * - 11
     - DAC1 unit mismatch of 0.09% without DWA gives -68 dBc of distortion in the worst of eight samples.
     - medium
     - The budget uses -68 dBc. DWA in the retime path is the first remedy if the worst corner misses the stretch row.
     - Not covered yet: the ``sndr_mismatch`` row needs the model.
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
     - Not covered yet: the model is not built. The rule stands in its pending row.
   * - 15
     - The agreement figure taken over six raw samples of each DAC path's response passes a loop delay that is 0.2 T late (4% against 5%), because DAC1's samples grow through two integrators and its largest sample dwarfs the first.
     - high
     - The sampled responses must be turned into the numerator coefficients of the discrete-time loop filter, removing the known resonator recursion, and those compared within 5% (the late case then gives about 19%).
     - Not covered yet: the pulse bench is not built. The rule stands in its pending row.
