Model agreement
===============

The loop model and the transistors are compared on the discrete-time loop filter that each DAC path sees. A DAC unit's bit raised from 0 to 1 for one period gives a pulse response at x2, the quantizer input, sampled at the comparators' clock edges. Removing the resonator's known recursion 1 + a1 z^-1 + a2 z^-2 from that response leaves the few numerator coefficients of the loop filter. The specification's agreement row holds these within 5% of the model's at the typical corner, and the figure is ``pulse.coef_error_pct``.

Pulse bench
-----------

``benches/pulse.py`` runs the trim search of the tone bench, and then three transients of ``benches/pulse.sp`` at the chosen trim code. The deck holds the real ckgen, bias, trimboost, amp1 and integ1 (extracted, as in every configuration), amp2 and integ2, and the flash, which loads x2 and clk0f. The loop is opened at the retime inputs. PWL sources at VDDD levels, with 50 ps edges behind 1 kOhm, stand in for the comparators' decisions and change 0.3 ns after each rising edge of clk0f, so every DAC edge is set by clk90r through the real retime latches and drivers. integ1 and integ2 each have their own retime instance on clk90r, so that a code can reach one DAC alone. The deck keeps the circuit's loads where it departs from it:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Departure from the circuit
     - Load kept
   * - a second retime on clk90r
     - an equal gate load (5.0/5.1 um and 10 fF) on clk0f, so both clock buffers slow alike
   * - each data line drives one DAC only
     - the other DAC's input inverter on every data line
   * - no logic
     - the clock pins of the whole logic (fourteen flip-flops, the falling-edge clock inverter and the CLKOUT buffer) on clk0, and the reset line driven through ``sg13g2_buf_2``
   * - flash outputs unused
     - none, because nothing after the comparators is timed in this bench

The analog blocks are enabled from the operating point, and ckgen 0.5 ns later, so the bias, the ladder and the amplifiers start settled. The trim gate lines whose bits are set start at the 1.86 V that trimboost pumps them to, because the operating point cannot pump.

Every run holds the same baseline code: units 0 to 2 high, 4 to 6 low and unit 3 alternating, so that the mean DAC current is zero apart from the lifts below. The integrators leave reset as DAC1's unit 3 turns low, which centres x1's ripple. The runs differ only in the period that the third clk0f edge starts (sample 0): unit 4 is raised on DAC1 alone in one run and on DAC2 alone in another. The response of each path is that run's x2 less the baseline's, taken at the clk0f edges (the crossing of VDDD/2) from sample 0 to sample 12.

One DAC1 unit moves x2 by 0.6 V differential by sample 12, beyond amp2's linear range, so every run also lowers DAC2's unit 2 for one period at samples 3, 5 and 10. Because these periods are the same in every run they leave the difference alone, and no run's samples leave 0.32 V at typical. The bench fails if the codes do not change between 100 ps and 500 ps after each clk0f edge, or if a clk0f edge is missing.

The transients run with trapezoidal integration, reltol 1e-3, KLU and a 50 ps largest step, and skip gmin stepping, which never converges on this deck and tripled the time of the operating point. With gear integration, reltol 1e-4 and a 20 ps largest step, which took seven to ten times the CPU, the samples of both responses agreed within 1.4 mV and the kept coefficients within 0.7% of each path's largest (DAC2's b1 by 0.96 mV).

Coefficients
------------

``measure/pulse.py`` takes the sampled response h[n] of each path, with h zero before the pulse, and forms

.. code-block:: text

   b[n] = h[n] + a1 h[n-1] + a2 h[n-2]

with (a1, a2) the model's resonator. The kept coefficients are the taps where the ideal loop's numerator is not zero: b1 to b3 for DAC1, whose NRZ pulse reaches into the next period and passes both integrators, and b1 and b2 for DAC2. The residual is the largest of the other taps (b0 and every tap after the kept ones) in percent of the largest kept coefficient. It is small only where the denominator and the kept taps describe the response. The error of a path is the largest difference between the transistors' and the model's kept coefficients over the model's largest one, and ``coef_error_pct`` is the worse of the two paths. ``python3 -m measure.pulse TRANSISTOR MODEL --denominator A1 A2`` computes the same from two response files as the bench writes them.

``tests/test_pulse.py`` checks the numerator against the closed form of the ideal loop with the resonator (NRZ pulse from T/4 to 5T/4, RZ pulse from T/4 to 3T/4, both exact in time). The same loop with both pulses 0.2 T late reads 18.9%, and a response doubled or of the wrong sign reads 100% or 200%.

Results
-------

The responses below come from ``signoff sim signoff/ctdsm.toml pulse --corner typ`` on commit 82fce14, with amp1 and integ1 extracted and every other block from its schematic, trim code 3. The coefficients are taken here with the drawn resonator (f0 = 5.22 MHz, a1 = -1.98704, a2 = 1), because the model's denominator needs the block runs at the corner. b1 is h1 whatever the denominator, and poles at a radius of 0.994 in place of 1 (a2 = 0.988) move the other coefficients by up to 1.65 mV (DAC2's b2), 1.2% of the largest.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Sample
     - DAC1 h[n], mV
     - DAC2 h[n], mV
   * - 0
     - 0
     - 0
   * - 1
     - -1.47
     - -138.33
   * - 2
     - -43.92
     - -135.59
   * - 3
     - -115.40
     - -132.02
   * - 4 to 12
     - -186.34, -254.45, -319.36, -379.00, -434.05, -483.45, -526.34, -562.50, -591.55
     - -126.71, -119.84, -112.24, -102.53, -92.10, -80.28, -67.93, -54.85, -41.16

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Path
     - b1, mV
     - b2, mV
     - b3, mV
     - Residual
   * - DAC1
     - -1.47
     - -41.00
     - -29.59
     - 2.8%
   * - DAC2
     - -138.33
     - +139.28
     -
     - 0.7%

DAC1's b3 is 0.72 of b2, where a pulse from T/4 gives 0.045. For a square pulse the ratio b1/b3 = ((1 - t0)/t0)^2 places the pulse's start at t0 = 0.82 T, and its centroid at 1.32 T (4.58 ns) after the sample, as the DAC centroid bench measures on the same extraction (4.57 ns). This is the open loop delay of ``signoff/pending``, and the model agrees only if it takes the same DAC1 timing.

The comparators' kickback moves x2 by several millivolts within 100 ps of each clk0f edge, and by different amounts in each run, because their decisions differ. Taken 50 ps before the edge, DAC1's b3 moves by 0.9 mV (2% of b2) and DAC2's coefficients by under 0.4%. The bench keeps the edge itself, the comparators' sampling instant.

The model side comes from the same bench. It runs the model's block runs at the corner (``benches/model_blocks.py``), pulses the same unit in the loop model and takes the model's two slowest sampled poles as the denominator for both. On commit 6f1b412 the two agree within 1.45% on DAC1 and 0.61% on DAC2:

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 15 15

   * - Path
     - b1 (mV)
     - b2 (mV)
     - b3 (mV)
     - Residual
     - Error
   * - DAC1, transistors
     - -1.469
     - -41.016
     - -30.010
     - 4.0%
     - 1.45%
   * - DAC1, model
     - -1.298
     - -40.429
     - -30.414
     - 4.6%
     -
   * - DAC2, transistors
     - -138.33
     - +137.92
     -
     - 0.6%
     - 0.61%
   * - DAC2, model
     - -138.67
     - +137.08
     -
     - 0.6%
     -

The denominator there is 1 - 1.977174 z^-1 + 0.989072 z^-2. The first model, which took its capacitances from the integrators' unity gain as if the amplifiers were ideal, read 17.3% (the design failure note "Model capacitances counted the amplifier twice").

The first run of the transistor part took 279 s of CPU on the stock ngspice build (the trim search 77 s and each transient 65 s to 70 s), on a machine shared with other simulations.
