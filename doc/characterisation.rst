Block characterisation
======================

The loop model does not simulate transistors. It takes the parameters of each block from short transistor-level benches: the gain, bandwidth and output range of the two integrator amplifiers, the threshold and decision time of each flash comparator, the charge and edge times of each DAC unit, the time constant of each trim branch and the RC product of the first integrator after trim. These benches are run at the three corners of the specification (typ, slow and fast) and over eight fixed-seed mismatch samples at the typical corner. As in CI, amp1 and integ1 are simulated from the extraction of their layout and every other block from its schematic. The trim_branch bench places integ1's trim unit on its own, which the extraction does not keep as a cell, so it runs on the schematic (``--schematic``), and dac_charge includes the schematic of integ1 and integ2 itself.

Running the benches
-------------------

You run the whole set with::

    make -j2 characterise

or, to keep the run folders outside the worktree::

    make characterise CHARACTERISE_OUT=/path/to/runs

For each bench in the table below the target runs ``signoff sim benches/blocks.toml BENCH --corner CORNER`` once for each of typ, slow and fast, into ``CHARACTERISE_OUT/BENCH/CORNER``, and then ``signoff sim benches/blocks.toml BENCH --corner typ --samples 8`` on two cores into ``CHARACTERISE_OUT/BENCH/samples``. Each corner is a call of its own, because signoff sim stops a deck that never uses ``{vdd}`` (ckgen and dac_charge run from VDDD alone) when the corners of one call differ in supply. It records the commit in ``CHARACTERISE_OUT/commit.txt`` first, with a note when the worktree holds uncommitted changes. ``scripts/characterise.py`` then reads the logs of every run and writes ``doc/characterisation_table.txt``. That file is generated and must not be edited by hand. The target exits non-zero when any run failed or printed fewer figures than the others, after the table has been written, and the table lists each such run with the line of its log that explains it.

The flash bench's ramps span 97 mV each, so that they tile the whole input range, and a run takes about 24 minutes, so the bench allows 45. The stability and trim_branch benches take 3 to 8 minutes and the others 1 to 3 minutes, so the whole set takes several hours of CPU time, about 4.5 hours of it in the flash bench. Each bench is a make target of its own, so ``make -j2`` runs two benches side by side, and the sample runs of each bench use two cores. Note that signoff sim can exit with status 0 after a configuration error, so only the table's list of failed runs tells you whether every run went through.

Mismatch samples
~~~~~~~~~~~~~~~~

For a sample, signoff loads the kit's mismatch libraries in place of the corner libraries (``mos_tt_mismatch``, ``res_typ_mismatch``, ``cap_typ_mismatch``) and sets ``.option seed=N`` for sample N, so samples 1 to 8 are the same draws in every run. The libraries give every device instance its own deviation, scaled by its area. A transistor with ``ng`` fingers is one instance and takes one draw. No block uses ``m`` copies, so matched units (DAC units, trim branches, comparators, the two sides of each amplifier) all mismatch independently. Samples run at the typical corner only. Note that the benches with a differential network of large devices (the trim search in particular) move very little between samples, because global process spread, not mismatch, sets their error.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 12 14 40 34

   * - Bench
     - Block
     - Figures
     - Method
   * - flash
     - flash, with retime as load
     - ``tK_offset_mv`` and ``tK_delay_ps`` for each comparator K, ``tau_ps``, ``flash_offset_mv``, ``delay_ps``
     - input ramps through each threshold with a 1 mV square on top, ``measure/flash.py``
   * - stab1, stab2
     - amp1 in integ1, amp2 in integ2
     - ``ugf_mhz`` (loop UGF), ``pm_deg``, ``amp_gain_db`` (100 Hz), common-mode loop figures
     - the CI stability decks, double injection at the amplifier gates
   * - swing1, swing2
     - amp1, amp2
     - ``gain_db``, ``swing_v``, ``clip_v``, ``offset_mv``
     - open-loop ramp of the gates, ``measure/swing.py``
   * - dac_charge
     - DAC1 and DAC2 units, ckgen, retime, with the flash, trimboost and the logic as clock loads
     - charge of every unit per period, clk90r to current delays, DAC2 pulse width and return, ``dac2_spread_pct``
     - static codes into held virtual grounds
   * - trim_branch
     - trim branches of both integrators, trimboost
     - time constant and capacitance of every branch, gate line levels
     - output step into each branch copy, ``measure/branch.py``
   * - trim
     - integ1 with amp1
     - ``trim_code``, ``ugf_mhz`` at that code, ``rc_error_pct``
     - the trim search of the tone bench, ``benches/trim_search.py``
   * - ckgen
     - ckgen driving the flash, retime, integ2, trimboost and the logic
     - skew of clk90r against clk0f, rising and falling, worst and mean over six periods (``skew_ps`` is the worst of both), power
     - the clock generator bench
   * - dac_centroid
     - DAC1 units in the extracted integ1, DAC2 in integ2, ckgen, retime, with the flash, trimboost and the logic as clock loads
     - ``dac1_uK_centroid_ps`` for each unit K, ``dac1_centroid_spread_ps``, ``dac1_h2_dbc``, ``dac2_h2_dbc``, ``cpu_s_per_period``
     - a modulator's code sequence into held virtual grounds, ``benches/dac_centroid.py`` and ``measure/centroid.py``

Amplifier gain and swing
~~~~~~~~~~~~~~~~~~~~~~~~

The loop UGF and phase margin come from the stability decks that CI runs, with the full two-integrator loop and the flash as load. The DC gain and the output range come from ``swing1`` and ``swing2``. There the amplifier under test is driven open loop from ideal sources at its gates, at 0.6 V common mode, with a differential ramp up and back down, 4 us each way, from -12 mV to 12 mV for amp1 and from -30 mV to 30 mV for amp2. A DC sweep was tried first and fell back to a transient operating point at most steps, so the ramp runs as a transient. Against the open-loop time constant of about 30 ns the output lags the input by 0.2 mV to 0.4 mV, equally and oppositely on the two ramps, which ``offset_mv`` averages out. Each span covers the input offset of its amplifier over the mismatch samples (under 4 mV for amp1, up to 8 mV for amp2) with room to clip on both sides. The first amp2 runs used the 12 mV span, and in one sample the offset left too little input on one side to reach the clipping level, so amp2 was run again with the wider span.

The amplifier keeps its real resistive loads at DC. For amp1 these are the coupling resistors of integ2 (7.14 kOhm a side) into integ2's virtual grounds, which are held at 0.6 V by sources, and its own common-mode sense. For amp2 they are the resonator resistors of integ1 (about 278 kOhm a side) into integ1's held virtual grounds, the flash inputs and its own sense. The other amplifier is taken off its virtual grounds and given unity-gain resistive feedback, because an open-loop amplifier with equal inputs stalls the operating point.

The figures are:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - ``gain_db``
     - peak small-signal differential gain, the lower of the two ramps
   * - ``swing_v``
     - differential output at which the small-signal gain has fallen to half its peak, the smaller of the two sides and ramps
   * - ``clip_v``
     - largest differential output reached within the ramp, the smaller side
   * - ``offset_mv``
     - input at zero differential output, mean of both ramps

The loop model clips each integrator output at ``clip_v``, where the amplifier output stops. Between ``swing_v`` and ``clip_v`` the gain has dropped below half, so the model flags any output beyond ``swing_v`` as outside the linear range. For a tanh-shaped output, ``swing_v`` is ``clip_v`` divided by the square root of two. Note that the output still creeps up in saturation, so ``clip_v`` grows with the span of the ramp. The first amp2 runs, with the 12 mV span at commit fa16c88 (``signoff sim benches/blocks.toml swing2 --corner typ,slow,fast``, schematic), read 1.04 V at typical against 1.12 V with 30 mV, while ``swing_v`` moved by under 2%. Compare the two amplifiers by ``swing_v``.

Comparator threshold and decision time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tK_offset_mv`` is the measured threshold of comparator K minus its ideal level of (K - 3) times 97 mV, signed, so a negative offset on the upper comparators means the thresholds are compressed. Every decision delay is timed from the clk0 rising edge to the output at half the supply. ``tau_ps`` and ``delay_ps`` come from one fit over all comparators, delay = offset - tau ln(overdrive / 1 mV), with one offset per output edge, using decisions between 0.25 mV and 4 mV of overdrive. The bench gives most comparators only one or two decisions near 1 mV, too few for a fit of their own. ``tK_delay_ps`` therefore moves each decision of comparator K between 0.1 mV and 4 mV of overdrive to 1 mV along the shared tau, averages each edge and takes the slower edge it showed. Where a comparator showed only rising decisions, its figure is the rising edge, which is the slower edge in the fit at every corner run so far (see ``delay_ps`` against the per-edge log lines of ``measure/flash.py``).

DAC unit centroids
~~~~~~~~~~~~~~~~~~

The dac_centroid bench drives the real ckgen and retime, and through them the seven DAC1 units of the extracted integ1 and the DAC2 of integ2, with 1034 periods of the codes of an ideal second-order modulator. Its quantizer has eight levels and feeds its error back through 2z^-1 - z^-2, and its input is a -3 dBFS tone in bin 16 of 1024 (4.5 MHz). The codes reach the retime inputs through 1 kOhm with 50 ps edges, 300 ps after each rising edge of the comparators' clock (clk0f). The flash, held a quarter LSB above mid-scale, trimboost and the logic's kit cells load the clocks as in the whole circuit. The virtual grounds of both integrators are held at 0.6 V by sources, and every idle line is held at a fixed level. The trim gate lines are held at 1.86 V, because with the trim switches off their units' middle nodes float and integ2 finds no operating point. The bench is part of ``make benches``, not of ``make characterise``, because one run takes about as long as the flash bench.

The units share gp and gn, so ``measure/centroid.py`` separates them by linear least squares. The charge of each clk0f period, and its first moment about the period's start, are fitted on a constant, on every unit's bit in the present and the two previous periods, and on the products of each unit's bits in neighbouring periods. The products take up any difference between a unit's rising and falling edges, so a unit's linear terms are its response to its bit being set for exactly one period. The unit's centroid is the first moment of that response about the clk0f edge that starts the period, divided by the response's charge. Units that are alike give the same figure, whatever their edges. ``dac1_centroid_spread_ps`` is the largest centroid less the smallest.

``dac1_h2_dbc`` and ``dac2_h2_dbc`` take each DAC's charge per period over the last 1024 periods, subtract its least-squares fit on a constant and the present and previous codes, and give the residual's power at bin 32 over the charge's power at bin 16. No window is needed, because the tone is coherent. A delay that grows with the unit index makes the charge a curved function of the code, which is what these figures show.

RC after trim
~~~~~~~~~~~~~

The ``trim`` bench runs the trim search of the tone bench alone. It measures the unity-gain frequency of integ1 at every code, with 100 kOhm of DC feedback a side so that the operating point holds, and picks the code nearest the design target of 17.60 MHz (Rin 10 kOhm into C1 0.9 pF with that feedback). ``rc_error_pct`` is the error of the RC product at the picked code, target over measured frequency less one, in percent. The bench sees only the network and amp1 of integ1, so it does not include the trim branch switches' own delay, which ``trim_branch`` gives.

Block runs for the loop model
-----------------------------

The loop model reads its block parameters at each corner and mismatch sample from one short bench, ``model_blocks``. The model's bench calls it at every corner, over eight mismatch samples and again under a planted fault, so the block runs of one corner must fit in 150 s of CPU on the stock ngspice build. The bench is ``benches/model_blocks.py``. The model's own bench imports it and calls ``measure(setting)`` with the setting of ``benches/deck.environment()``. To run it alone, you type::

    signoff sim benches/blocks.toml model_blocks --corner typ

It prints every figure as ``name = value``, the per-unit and per-comparator figures as ``name_0`` to ``name_6``, writes the same figures to ``blocks.json`` in the run folder and exits non-zero on any failure. Add ``--samples 2`` for mismatch samples. As in the rest of ``benches/blocks.toml``, amp1 and integ1 are simulated from their extraction and every other block from its schematic. The bench runs seven short decks, each through the corner header and netlist:

.. list-table::
   :header-rows: 1
   :widths: 14 18 50 18

   * - Deck
     - Blocks
     - What it does
     - CPU at typ (s)
   * - ``trim.sp``
     - bias, flash, amp1, integ1
     - the tone bench's trim search: integ1's AC response from INP and INN at every code
     - 3.6
   * - ``model_amp.sp``
     - bias, flash, amp1, amp2, integ1, integ2
     - both amplifiers at unity gain for DC through 1 kH and open for AC, loaded by both integrators with their virtual grounds held (C1 and R21 on x1, C2, the resonator and the flash on x2). One AC sweep from 10 MHz to 20 GHz, then one DC sweep that takes both outputs from +1.2 V to -1.2 V in 60 mV steps and then the DAC1 code from 0 to 7
     - 6.2
   * - ``model_integ.sp``
     - bias, flash, amp1, amp2, integ1, integ2
     - both integrators as in the loop, their DC held through 1 kH, the resonator returned to AC ground and code 4 on both DACs, balanced by one unit of input. An AC run of integ2 from x1, and ``.noise`` of integ1 with the default solver
     - 7.2
   * - ``model_rnoise.sp``
     - the kit's rppd
     - ``.noise`` of one DAC1 unit segment fed by a current source
     - 0.2
   * - ``model_flash.sp``
     - flash, retime
     - the threshold search below, with the retime latches held opaque as the comparators' load
     - 12.6
   * - ``model_dac.sp``
     - ckgen, retime, DAC2
     - ckgen from a 576 MHz clock, code 7 and then code 0 into the retime latches through 1 kOhm, each DAC2 unit into its own held virtual grounds, for three periods
     - 5.4
   * - ``model_dac1.sp``
     - retime, integ1
     - the retime latches held transparent, one DAC1 unit switched every 10 ns, up to code 7 and back down, into held virtual grounds
     - 4.6

The figures are:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``trim_code``
     - the trim search's code, as the tone bench picks it
   * - ``integ1_ugf_hz``, ``integ1_target_hz``
     - integ1's unity-gain frequency from the input at that code, with the trim search's 100 kOhm of DC feedback, and the design target of ``measure/trim.py``
   * - ``integ2_ugf_hz``, ``integ2_target_hz``
     - integ2's unity-gain frequency from x1 with amp2 at the same code, and 1/(2 pi R21 C2) of the drawn R21 (rppd, 260 Ohm/sq) and of C2's nominal value, its fixed MIM part (1.5 fF/um^2) over 0.75
   * - ``rin_ohm``, ``rres_ohm``, ``r21_ohm``
     - each resistor's resistance per side, averaged over both sides, from currents into held virtual grounds: Rin at 0.1 V across it, Rres and R21 from the slope of current against voltage while the amplifier outputs stay within 0.3 V
   * - ``dac1_charge_c_K``
     - DAC1 unit K's differential charge per period (into gn less into gp) with its bit high less with its bit low, over two, from the DC current step as the code passes K
   * - ``dac2_charge_c_K``
     - the same for DAC2 unit K, one RZ pulse, integrated from one rise of clk90r to the next
   * - ``dac1_delay_s``, ``dac1_delay_s_K``, ``dac1_rise_s``
     - clk0f (its rise through half of VDDD at the flash) to the 50% point of DAC1 unit K's current step, averaged over both code directions, and the mean over the units. The rise is the current's 10-90% time, averaged over units and directions
   * - ``dac2_start_s``, ``dac2_end_s``, ``dac2_rise_s``
     - the DAC2 pulse's 50% start and end after clk0f, and its 10-90% edge time, averaged over units, both signs and both edges
   * - ``ampN_gain``, ``ampN_swing_v``
     - peak incremental differential gain (V/V) of the DC sweep, and the differential output at which the incremental gain has fallen to half of it, the smaller side, as ``swing_v`` of ``measure/swing.py``
   * - ``ampN_gbw_hz``, ``ampN_pole2_hz``
     - unity-gain frequency of the open-loop differential gain with the loads above, and the second pole that a two-pole amplifier with that gain needs for the phase at that frequency
   * - ``comp_threshold_v_K``
     - comparator K's threshold as a differential x2 voltage at the bench's source, ahead of its 200 Ohm a side. K = 0 is the lowest, ideally -291 mV, K = 3 is 0 and K = 6 is +291 mV
   * - ``comp_delay_s``, ``comp_tau_s``
     - clk0f to the output t3 at 1 mV of overdrive, the slower edge, and the slope of that delay against ln(overdrive), from the middle comparator
   * - ``noise_v2_per_hz``
     - integ1's input-referred noise density (V^2/Hz), averaged over 0.1 to 9 MHz at the corner's temperature, as an estimate from ``.noise``
   * - ``noise_check_ratio``
     - a lone rppd segment's simulated noise over 4kTR. The bench fails outside 0.8 to 1.25, because the noise figure then means nothing
   * - ``cpu_s``
     - the CPU time of the seven ngspice runs

How the runs are kept short
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Most of the old benches' time went into operating points that failed gmin and source stepping and fell back to a transient. Every deck here sets ``rshunt=1e12``, which gives the nodes that switched-off devices leave floating a DC path, and ``itl1=400``, and starts each amplifier's and the bias cell's nodes from their typical values, with the PMOS-side nodes written as offsets from ``{vdd}`` so that they fit every supply. DAC2's lines in their return phase are started at their reference and falling towards the virtual ground (``dac2_start`` in the bench). With these, every operating point at typ, slow and fast and in two mismatch samples converged without stepping, except the flash deck's in one sample, whose gmin stepping completed. Note that a starting value for the integrators' own outputs and virtual grounds does harm: set to 0.6 V, it sent one mismatch sample into 80 s of source stepping.

A DC sweep of an open-loop amplifier does not converge, so each amplifier sits at unity gain through 1 MOhm in series with 1 kH. At DC the loop is closed, and from 10 MHz up the inductor leaves the amplifier open and its output loaded only by the integrators. The open-loop gain is read at 10 MHz and above, because below about 100 kHz integ2, which then has no DC feedback, leaves amp1's R21 load on a virtual ground that is no longer at AC ground (its gain read 257 there against 231 at DC).

The comparator thresholds come from a bisection inside one transient. The control section stops 0.9 period after each rise of clk0f, reads the comparator under test, moves the input while clk0f is low and resumes. Each period tests one comparator, in rounds up and down the ladder, and six rounds take each threshold from a 128 mV window to 2 mV. The middle comparator then gets three more halvings and decisions 4, 2, 1 and 0.5 mV either side of its threshold, alternately, so that its output flips at every one, and those decisions give the delay law. The decisions are written to ``decisions.txt``, because ngspice's messages interleave with echoed lines in its log.

DAC1's units share gp and gn inside the extraction, so their edges are taken apart in time. ``model_dac.sp`` times each line from clk0f through ckgen and the clocked retime latches, and ``model_dac1.sp`` times each unit's current from its own line, stepping one unit every 10 ns (a unit's current is within 0.01% of its final value by then). Each step starts on a breakpoint of its control voltage, so a 200 ps bound on the step holds the 50% points within 8 ps of a run with 20 ps steps at reltol 1e-4. ``model_dac.sp`` needs a 20 ps bound throughout, because edges follow the 576 MHz clock everywhere. The DAC1 step heights come from the DC sweep of ``model_amp.sp``.

``model_dac.sp`` leaves out the blocks that only load its clocks and lines, and stands gate dummies in for them: the sequencer's and trimboost's clock pins on clk0 (as ckgen's own clk90 dummy does), the flash's 112/28 um of clock gate and 20 fF on clk0f, and on every DAC line the DAC1 unit's input inverter and the wiring that the extraction puts on that line, summed from ``$SIGNOFF_NETLIST``. With the real flash the run took 14 s against 9 s, and clk0f's 50% points moved by 2 ps, although its 10-90% time was 109 ps against 80 ps with the dummy.

The trim search itself was sped up the same way, with the same codes:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Before (s)
     - After (s)
     - Codes and integ1 unity gain
   * - typ
     - 85
     - 3.6
     - code 3 both, 17.435 against 17.441 MHz
   * - slow
     - 115
     - 2.9
     - code 1 both, 16.941 MHz both
   * - fast
     - 19
     - 2.7
     - code 6 both, within 0.05% at every code

Before is the deck at commit 1f511e0, which ran 200 AC points a decade from 2 MHz to 200 MHz after an operating point that failed gmin stepping at every code. After is this one, with the DC path and starting point above and 40 points a decade from 8 MHz to 50 MHz, which holds every code's unity gain at every corner and crossing (11.6 MHz to 29 MHz for RC from -19% to +21%).

CPU time
~~~~~~~~

One corner took 39.8 s of ngspice CPU at typ with ``FARM_NGSPICE=0`` (44.6 s for the whole command with signoff and Python), and 35.3 s at slow and 37.3 s at fast with the default build. On this machine the stock build ran as fast as the default one (the old trim search took 91 s and 85 s), so the bench keeps below 45 s whichever build CI takes. The timings vary by about 30% with the load that the other jobs put on the machine, most in the flash deck (11 s to 23 s).

Results against the characterisation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from ``signoff sim benches/blocks.toml model_blocks`` at each corner, with amp1 and integ1 extracted. The characterisation table below was made by the slower benches at commit 7b26419 (dac_charge at 2bf59a9), before the clock buffers and the redrawn DAC1 units.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - typ, slow, fast here
     - typ, slow, fast in the table
     - Why they differ
   * - trim code, integ1 unity gain
     - 3, 1, 6; 17.44, 16.94, 17.47 MHz
     - 3, 1, 6; 17.44, 16.95, 17.47 MHz
     - they agree
   * - amp1 DC gain
     - 231, 228, 234
     - 227, 225, 228 (47.12, 47.05, 47.17 dB)
     - the table reads the lower of two 4 us transient ramps, with the other amplifier and code 4 in place; not traced further
   * - amp1, amp2 swing (V)
     - 0.754, 0.628, 0.700; 0.752, 0.609, 0.709
     - 0.748, 0.616, 0.700; 0.730, 0.586, 0.694
     - the same ramps; not traced further
   * - DAC1 unit charge (fC)
     - 39.05, 35.63, 42.96
     - 39.05, 35.62, 42.96
     - they agree
   * - DAC2 unit charge (fC)
     - 38.71, 35.12, 42.55
     - 38.97, 35.50, 42.78
     - the table's run predates the clock buffers; not traced further
   * - outer thresholds t0, t6 from ideal (mV)
     - +11, +17, +1; -11, -17, -1
     - +15.0, +23.8, +7.1; -15.0, -23.8, -7.1
     - the table reads the input at the flash at the clock edge, after the kickback through 200 Ohm has moved it. Read that way here, typ gives +16.0 and -16.0 mV
   * - decision delay at 1 mV (ps)
     - 270, 606, 170
     - 287, 690, 177 (t3: 283, 657, 175)
     - one comparator here, the table fits all seven with thresholds known to 1 mV
   * - regeneration time constant (ps)
     - 20.0, 66.4, 9.8
     - 35.0, 113.4, 14.5
     - the table's fit over 0.25 to 4 mV of overdrive carries its 1 mV threshold error. The StrongARM's own xb and yb give 15 ps to 16 ps at typ from 0.5 mV to 32 mV

At typ, integ2's unity gain reads 40.4 MHz against its drawn 43.2 MHz (code 3, which trims integ1). amp2's finite gain over the DAC2 units' 5 kOhm on its virtual ground takes most of it, so the model must take integ2's figure, not the drawn one. integ1's input-referred noise averages 1.37e-15 V^2/Hz at typ, 1.16e-15 at slow and 1.73e-15 at fast (85 C). amp1's flicker noise dominates below about 1 MHz (110 nV/sqrt(Hz) at 100 kHz against 30 nV/sqrt(Hz) at 9 MHz at typ), so over the 9 MHz band the first integrator alone gives 1.5e-8 V^2 at fast, more than the 1.0e-8 V^2 that the plan budgets for the whole modulator. In two mismatch samples at typ the DAC1 unit charges spread by 0.3% and 0.2%, the DAC2 unit charges by 0.3% and 0.5%, and the thresholds moved by up to 32 mV from their typical values.

Results
-------

The table at the end of this page is ``doc/characterisation_table.txt``. Its header names the commands and commits of the runs that made every figure in it, and every figure quoted in this section comes from those runs. flash, stab1, stab2, swing1, swing2, trim and ckgen ran at commit 7b26419, with the comparators' latch nodes equalised. dac_charge and trim_branch ran again at commit 2bf59a9, after the retime latch's edges were balanced, which moves the DAC edge times and nothing else that these benches measure.

Both amplifiers have 47 dB of DC gain at every corner and in every sample. Their loop UGF on the extraction of amp1 and integ1 is 931 MHz (amp1) and 758 MHz (amp2) at typical, 809 MHz and 645 MHz at slow, and 1044 MHz and 861 MHz at fast, with a spread of about 30 MHz over the samples. The gain holds above half its peak up to 0.75 V of differential output at typical and about 0.6 V at slow, and the outputs clip near 1 V differential at typical and fast and near 0.86 V (amp1) and 0.92 V (amp2) at slow. The tone bench peaks at about 0.45 V differential at x1 and 0.49 V at x2, so at slow the two integrators run at three quarters (x1) and four fifths (x2) of their linear range.

The flash thresholds are compressed against the ideal ladder. The outer comparators sit 15 mV inside their ideal levels at typical, 24 mV at slow and 7 mV at fast, and the offsets fall in proportion towards the middle comparator. With mismatch every sample gave figures, because the ramps now tile the input range, and the thresholds move far more than the input quad's area alone suggests: the standard deviation over the eight samples is 6 mV to 20 mV per comparator, and the worst threshold lies 42.7 mV from its ideal level, 0.44 of an LSB. The loop model must use each corner's measured thresholds and the sampled spread, not the ideal ladder. The decision time at 1 mV of overdrive is 281 ps to 300 ps at typical, 657 ps to 750 ps at slow and 174 ps to 180 ps at fast, so at slow the slowest comparator leaves about 120 ps before clk90 rises.

The DAC edges lag the clock edge that starts them. DAC1's current crosses zero about 670 ps after clk90 rises at typical (890 ps at slow, 550 ps at fast), within 6 ps for a rising and a falling code at every corner. DAC2's pulse starts about 518 ps after clk90 rises and ends about 525 ps after it falls (736 ps and 804 ps at slow). The loop model must add these to the quarter-period delay of the plan. The DAC2 units' charges agree within 0.08% at every corner, and within 0.42% to 0.95% over the mismatch samples.

The dac_centroid bench puts the seven DAC1 units of the extracted integ1 within 10.9 ps of each other at typical, 19.0 ps at slow and 7.0 ps at fast, against 2.3 ps on the schematic at typical. The residual second harmonic of the DAC1 charge is -73.8 dBc at typical, -69.7 dBc at slow and -87.2 dBc at fast (-79.4 dBc on the schematic), and that of DAC2 is -104.5, -83.2 and -80.0 dBc. These runs are not part of the table below. The schematic run was made on commit 1e992e5, the typical and fast runs on commit 83b839b and the slow run on commit cfc8e20, each with ``signoff sim benches/blocks.toml dac_centroid`` at one corner, and each took 1.1 s to 1.4 s of CPU per period on the faster ngspice build. Those runs loaded the clocks with guessed loads and timed the centroids from clk0. With the real clock loads and clk0f as the reference (commit 426e890, typical, figures computed again from the bench's record after the measurement took the new clock's name) the spread is 11.6 ps, the residual second harmonic -78.0 dBc for DAC1 and -90.8 dBc for DAC2, and the units' centroids lie 4.57 ns after clk0f. That run took about 50 minutes beside the CI run and four tone records. The extracted wiring puts every DAC1 pulse about 1.16 ns later than the schematic at typical, which the loop model must add to the DAC1 delay.

Every trim branch settles with a time constant under 42 ps at every corner and in every sample (schematic), against the 104 ps (0.03 T) that the design allows.

The trim search picks code 3 at typical, 1 at slow and 6 at fast, and code 3 in every mismatch sample. On the extraction the RC product after trim is 0.9% from its design value at typical, 3.8% at slow and 0.7% at fast, and within 1.1% in every sample.

.. literalinclude:: characterisation_table.txt
   :language: text
