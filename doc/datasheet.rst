ctdsm datasheet
===============

ctdsm is a second-order continuous-time delta-sigma modulator for the baseband of a duty-cycled IoT receiver, as a hard macro on IHP SG13G2 with sg13_lv devices. It converts a differential input of 0.8 V peak full scale into a 3-bit binary code at 288 MHz over a 9 MHz band (oversampling ratio 16). The loop is two active-RC integrators, a 3-bit flash quantizer and two resistive feedback DACs: an outer NRZ DAC into the first integrator and an inner RZ DAC into the second, both clocked a quarter period after the quantizer samples. It wakes in about 0.3 us, so you can switch it off between receive slots, where it draws a few microamperes.

Every figure below names its source: the loop model (``model/``), the schematic, or the extracted layout of amp1 and integ1, which every configuration simulates in place of their schematics. The figures marked CI come from one ``.ci/run`` on a clean clone of commit c11a526 with the ngspice 45 build that CI runs.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - VDDA, VDDD
     - supply
     - analog and digital supplies, 1.08 V to 1.32 V
   * - VSS
     - ground
     - common ground
   * - VREFP, VREFN
     - reference
     - 1.0 V and 0.2 V from a low-impedance source. VREFP - VREFN is the 0.8 V full scale, and the flash ladder's midpoint is the amplifiers' common-mode reference
   * - INP, INN
     - input
     - differential input, common mode 0.6 V +- 50 mV, 10 kOhm per side into a virtual ground
   * - CLK
     - input
     - 576 MHz, 50% duty, VDDD levels
   * - EN
     - input
     - enable, asynchronous, high to run
   * - TRIM0 to TRIM2
     - input
     - capacitor trim code, C = Cnom (0.75 + code/14) in both integrators
   * - DOUT0 to DOUT2
     - output
     - binary output code, DOUT0 the least significant bit, one sample per 288 MHz period. It changes on the falling edge of CLKOUT and is 0 while EN is low
   * - CLKOUT
     - output
     - 288 MHz output clock. Sample DOUT on its rising edge
   * - VALID
     - output
     - high once DOUT is valid after enable

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VDDA, VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - CLK frequency
     -
     - 576 MHz
     -
   * - Input, peak differential
     -
     -
     - 0.8 V (0 dBFS)
   * - Input common mode
     - 0.55 V
     - 0.6 V
     - 0.65 V

Using the macro
---------------

You hold EN low while the supplies ramp, which also clears the logic. Start CLK, set TRIM, and raise EN. The bias, the quantizer's reference ladder and the common-mode reference settle while the integrators are held in reset, and VALID rises about 0.31 us after EN. From then on DOUT carries one sample per period, one and a half periods after the quantizer takes it.

CLK must run whenever EN is high. Nothing in the macro notices a stopped clock, and without DAC feedback the integrators run into saturation within about 10 ns. Take EN low before you stop CLK.

The trim code sets both integrators' capacitors, because the kit's RC product spreads by about -19% to +21%. Choose the code once per part by measuring the first integrator's unity-gain frequency at each code and taking the one nearest 1/(2 pi Rin C1) = 17.6 MHz, as the testbenches do. The codes so chosen at the three corners were 3 (typ), 1 (slow) and 6 (fast). Every SNDR figure in this datasheet is taken after trim.

Performance
-----------

The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, slow passives) and fast (ff, 1.32 V, 85 C, fast passives). Mismatch samples run at typ with fixed seeds 1 to 8.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Figure
     - Specification
     - typ
     - slow
     - fast
     - Source
   * - SNDR, -3 dBFS, 9 MHz band, after trim, 32768 samples
     - at least 60 dB
     - 63.29
     - 62.04
     - 62.50
     - model
   * - SNDR over eight mismatch samples at typ
     - at least 60 dB
     - 56.07 to 61.87 (not met)
     - 
     - 
     - model
   * - SNDR goal (stretch row)
     - 62 dB
     - 63.29
     - 62.04
     - 62.50
     - model
   * - SNDR loss with the loop delay 0.1 T either side of a quarter period
     - at most 2 dB
     - 0.21
     - 0.70
     - 0.00
     - model, rectangular pulses
   * - Loop filter coefficients, transistors against model
     - at most 5%
     - 1.48%
     - 
     - 
     - extracted amp1 and integ1, and model
   * - SNDR of the whole circuit, -3 dBFS at 3.94 MHz, 512 samples after VALID, sine fit
     - 58 dB at typ, 55 dB
     - 61.61
     - 66.88
     - 62.73
     - extracted amp1 and integ1
   * - Second / third harmonic, dBc (the third lies outside the band)
     - 
     - -72.6 / -61.2
     - -86.7 / -59.7
     - -83.0 / -63.8
     - extracted amp1 and integ1
   * - VALID after EN
     - at most 1000 ns
     - 310.8 ns
     - 312.7 ns
     - 310.6 ns
     - extracted amp1 and integ1
   * - Samples beyond overload after VALID
     - 0
     - 0
     - 0
     - 0
     - extracted amp1 and integ1
   * - DOUT samples that differ from the retimed bits
     - 
     - 0
     - 0
     - 0
     - extracted amp1 and integ1
   * - Power at 288 MHz, -3 dBFS tone
     - at most 9 mW at typ
     - 5.82 mW
     - 3.94 mW
     - 8.60 mW
     - extracted amp1 and integ1
   * - Power-down current, every pin, clock stopped high / low
     - at most 5 uA at fast
     - 
     - 
     - 2.48 / 2.47 uA
     - extracted amp1 and integ1
   * - amp1 phase margin, differential / common mode
     - at least 50 deg
     - 59.4 / 63.1
     - 61.7 / 66.3
     - 58.1 / 56.4
     - extracted amp1 and integ1
   * - amp2 phase margin, differential / common mode
     - at least 50 deg
     - 74.0 / 62.5
     - 75.8 / 65.4
     - 73.2 / 57.1
     - schematic, amp1 and integ1 extracted
   * - Bias start-up to 2% after a slow supply ramp
     - at most 500 ns
     - 42.2 ns
     - 47.9 ns
     - 43.6 ns
     - schematic
   * - Logic bench failures, unknowns after reset
     - 0, 0
     - 0, 0
     - 
     - 
     - RTL
   * - Logic setup / hold slack, 5% derate
     - at least 0 ns
     - 
     - 0.115 / 0.184 ns
     - 0.620 / 0.056 ns
     - kit cells, stock flow
   * - Logic routing and antenna violations
     - 0
     - 0
     - 
     - 
     - kit cells, stock flow
   * - Input-referred noise, 100 kHz to 9 MHz density over the band, estimate from .noise
     - 
     - 111 uV
     - 102 uV
     - 125 uV
     - extracted integ1 and amp1
   * - Thermal SNR at -3 dBFS, 100 kHz to 9 MHz density over the band, estimate from .noise
     - 
     - 71.1 dB
     - 71.9 dB
     - 70.1 dB
     - extracted integ1 and amp1

Every figure in the table comes from the CI run of commit c11a526, simulated by the bench that ``signoff/ctdsm.toml`` and ``signoff/integ1.toml`` list: model (sndr, eld_loss and noise), pulse, tone, pd, stab1, stab2, startup, logic and flow. The model figures take their block parameters from transistor runs at the same corner (``doc/model.rst``). The model's SNDR holds the thermal noise estimate, and the transistor tone records hold no device noise. At typ the model reads 63.29 dB from 32768 samples, and the whole circuit 61.61 dB from 512 samples, which scatter by a few dB from record to record (``doc/sndr_reader.rst``).

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so the thermal noise is an estimate. The model's block runs take the input-referred noise density of the first integrator (extracted integ1 with amp1, Rin, Rres and the DAC1 units as in operation) from ``.noise`` at the corner's temperature, after checking that a lone rppd resistor makes 4kTR of noise there (ratio 1.000 at every corner). From the mean density between 100 kHz and 9 MHz, taken over the 9 MHz band, this gives 111 uV rms at typ, 102 uV at slow and 125 uV at fast, input-referred, which allows a thermal SNR of 71.1, 71.9 and 70.1 dB for a -3 dBFS tone. Flicker noise below 100 kHz is not counted. amp1's flicker noise sets most of it below about 1 MHz. The model adds that noise to the input as a seeded sequence, so the model's SNDR figures hold it, while the transistor tone records hold none.

Loop delay
~~~~~~~~~~

The technique places both DAC pulses a quarter period after the sample. The drawn circuit does not yet do so. The model's block runs put the DAC1 pulse's start (its charge centroid less half a period) 0.84 T after the comparators' clock at typ, 0.98 T at slow and 0.76 T at fast, where the technique has T/4 (commit c11a526, extracted integ1), because of the RC of the 70 kOhm rppd lines, and the DAC2 pulse runs from 0.42 T to 0.92 T at typ and from 0.50 T to 1.01 T at slow. The loop still converts at these delays, as the SNDR rows show, but the delay-sweep row is taken about a quarter period with rectangular pulses, because the measured DAC1 lag alone (0.31 T at typ) cannot place the pulse's start 0.15 T after the sample.

Curves
------

.. figure:: datasheet_spectrum.png

   Output spectrum at -3 dBFS: the loop model with the block runs at typ (left) and the transistor record of the tone bench at typ (right, extracted amp1 and integ1).

.. figure:: datasheet_amplitude.png

   SNDR against input level, loop model with the block runs at typ.

.. figure:: datasheet_delay.png

   SNDR against loop delay with the coefficients as drawn, loop model with the block runs at typ and rectangular DAC pulses. The axis is the start of both DAC pulses after the sample (the image's older axis label calls it the charge centroid), and the DAC1 charge centroid lies half a period later. The dotted lines mark 0.1 T either side of a quarter period.

.. figure:: integ1_layout.png

   The drawn first integrator, integ1 (left) and amp1 (right), from ``layout/integ1.py`` (``make layout-plot``).

``make datasheet`` draws the first three curves from the model with the block runs at typ and, when ``make records`` has left a long transistor record at typ, from that record. The curves above were drawn by ``scripts/datasheet.py`` from the block figures and the typ tone record of the CI run of commit c11a526, because no long record was at hand. The model peaks at 63.3 dB at -3 dBFS and falls to 58.8 dB at 0 dBFS, where the quantizer overloads. Across the delay sweep from 0.05 T to 0.45 T it stays between 62.7 and 63.7 dB, within the scatter of one record.

Open items
----------

Three items are open, and ``signoff/pending`` lists them with their figures.

- The SNDR over the eight mismatch samples (56.07 to 61.87 dB). The flash comparators' thresholds spread by about 15 mV sigma, and the model needs about 5 mV. One resized comparator brought 9 mV at 560 uW, over the flash's power budget, and was taken back.
- The loop delay of a quarter period. The DAC1 pulse starts 0.76 T to 0.98 T after the sample, because of the DAC units' RC lines, so the delay-sweep row is judged with rectangular pulses about a quarter period.
- The DAC2 unit matching, whose RZ width is set by its return devices rather than by clock edges.
