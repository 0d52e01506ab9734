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
