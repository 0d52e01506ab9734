Loop model
==========

The loop model in ``model/`` simulates the modulator's loop in continuous time, with the block parameters that short transistor runs measure at each corner and mismatch sample. It carries the SNDR rows of the specification, the loop delay sweep and the long records, which are too long for the transistors. It has no transistors in it, and every figure it prints is marked as coming from the model.

Equations
---------

The loop is written in differential quantities, with each integrator's capacitor per side. For the first integrator, with e1 the amplifier's differential input (the virtual-ground error) and s1 = x1 + e1 the voltage across C1:

.. code-block:: text

   C1 ds1/dt = (u + n - e1)/Rin - (x2 + e1)/Rres - i1 - 7 e1/Rdac1
   tau_a dy1/dt = A1 e1 - y1            tau_a = A1 / (2 pi GBW1)
   tau_b dx1/dt = y1 - x1               tau_b = 1 / (2 pi f_p2)

and for the second integrator, fed from x1 through R21:

.. code-block:: text

   C2 ds2/dt = (x1 - e2)/R21 - i2 - 7 e2/Rdac2

with amp2 written as amp1. The DAC currents i1 and i2 follow their targets through first-order lags, which stand for the RC lines of the units, and the input tone u comes from an undamped oscillator, so that the whole loop is one linear system dx/dt = A x + B w. Between two events the inputs w (the DAC targets and the noise) are constant, and the state is advanced exactly by the matrix exponential of the system augmented by its inputs. The events in each period are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Action
   * - sample, t = 0
     - each comparator k compares x2 with its measured threshold, giving bit b_k
   * - DAC1 edge
     - the DAC1 target becomes the sum over units of (2 b_k - 1) I1_k
   * - DAC2 start and end
     - the DAC2 target is the sum of (2 b_k - 1) I2_k between them, and zero elsewhere
   * - every T/8
     - a new input noise value, and the clipping check

An amplifier whose output reaches its measured swing is held there while its capacitor keeps integrating, and is let go once its input pulls it back inside. A comparator that decides later than clk90 (its delay at 1 mV plus its regeneration time constant times ln(1 mV/overdrive)) moves its unit's DAC edges by the excess. The input noise is a seeded sequence whose density is the input-referred noise density of the first integrator from ``.noise``, so the noise in every SNDR figure is an estimate, as ``.noise`` cannot see the clocked circuit.

Parameters
----------

The model uses one coefficient set, the drawn resistor and capacitor values of ``model/design.py`` (Rin 10 kOhm, Rres 278 kOhm, C1 0.9 pF, DAC1 unit 70 kOhm, R21 7.14 kOhm, C2 0.52 pF, DAC2 unit 35 kOhm, references 0.8 V apart, thresholds every 97 mV). Only the measured block parameters and the shared trim code change between corners. ``model/blocks.py`` turns the block figures into the model's values:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Model value
     - From
   * - C1 and C2
     - each integrator's unity-gain frequency at the chosen trim code against its design target, with the measured Rin and R21
   * - Rin, Rres, R21
     - DC currents with the virtual grounds held
   * - I1_k, I2_k
     - each DAC unit's charge per period, over the period for DAC1 and over the pulse width for DAC2
   * - DAC edges and lags
     - the 50% times of the DAC currents after the comparators' clock, less ln 2 lags, with each lag from the 10-90% time
   * - A, GBW, f_p2, swing
     - the amplifiers' open-loop runs with their real loads
   * - thresholds, delay, tau
     - the comparators' run
   * - noise density
     - ``.noise`` of the first integrator at the corner's temperature

A missing, non-numeric or impossible figure (a negative charge, thresholds out of order, a pulse that ends before it starts) stops the model with an error.

Loop delay
----------

The loop delay is taken as the time from the sample to the DAC1 charge centroid less half a period, which is a quarter period for an NRZ pulse from T/4 to 5T/4. The delay sweep places the DAC1 pulse's start and the DAC2 pulse's start a quarter period after the sample, so that their charge centroids lie at 0.75 T and 0.5 T, keeping the measured lags, pulse width and every other block value, and then moves both by 0.1 T either way. The coefficients are not fitted again. ``eld_loss_db`` is the larger of the two SNDR losses against the quarter-period reading.

Running the model
-----------------

The model bench, ``benches/model.py``, runs the block runs at its corner and sample through signoff, and then the model. You run it at one corner with::

    signoff sim signoff/ctdsm.toml model --corner typ

It prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``sndr_db``
     - SNDR of a -3 dBFS tone near 4 MHz in the 9 MHz band, after trim, with the measured timing, from 32768 samples under a Hann window
   * - ``eld_loss_db``
     - largest SNDR loss with both pulses 0.1 T from a quarter period
   * - ``sndr_early_db``, ``sndr_quarter_db``, ``sndr_late_db``
     - the three readings of the sweep
   * - ``dac1_start_t``, ``dac2_start_t``, ``dac2_end_t``
     - the measured loop delay (the DAC1 pulse's start) and the DAC2 pulse, in periods
   * - ``x1_peak_v``, ``x2_peak_v``, ``overloads``
     - peaks of the amplifier outputs, and samples beyond the last level plus half a step
   * - ``noise_estimate_uv``, ``thermal_snr_estimate_db``
     - in-band input-referred noise from ``.noise`` and the SNR it allows, an estimate

A 32768-sample record is used because the loop's SNDR reading scatters with the record: on one parameter set six 8192-sample records with different tone phases read 62.7 to 64.5 dB (0.67 dB standard deviation) and six 32768-sample records 63.4 to 63.9 dB (0.16 dB). Those records come from the model with design values and amplifiers of 200 V/V and 1 GHz.

Tests
-----

``tests/test_model.py`` checks the model against closed forms. With ideal amplifiers and no resonator, the sampled response of x2 to one DAC1 unit's NRZ pulse from T/4 is (3/4)^2/2, 5/4, 9/4 and so on in units of 2 I T^2 / (C1 R21 C2), and to one DAC2 RZ pulse a constant 2 I T / (2 C2) from the first sample on. A pulse at 3T/4 gives 1/32 in place of 9/32 in the first sample. The sampled resonator poles lie at exp(+-j 2 pi f0 T) with f0 = 1/(2 pi sqrt(Rres C1 R21 C2)) = 5.2 MHz. The tests also cover a clipped amplifier, input noise against the in-band power it should add, the worst of several readings in either order, and garbled block figures.
