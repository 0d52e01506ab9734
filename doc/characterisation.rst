Block characterisation
======================

The loop model does not simulate transistors. It takes the parameters of each block from short transistor-level benches: the gain, bandwidth and output range of the two integrator amplifiers, the threshold and decision time of each flash comparator, the charge and edge times of each DAC unit, the time constant of each trim branch and the RC product of the first integrator after trim. These benches are run on the schematic at the three corners of the specification (typ, slow and fast) and over eight fixed-seed mismatch samples at the typical corner. Every figure quoted here comes from the schematic, because no block is drawn yet.

Running the benches
-------------------

You run the whole set with::

    make characterise

or, to keep the run folders outside the worktree::

    make characterise CHARACTERISE_OUT=/path/to/runs

For each bench in the table below the target runs ``signoff sim benches/blocks.toml BENCH --corner CORNER`` once for each of typ, slow and fast, into ``CHARACTERISE_OUT/BENCH/CORNER``, and then ``signoff sim benches/blocks.toml BENCH --corner typ --samples 8`` on two cores into ``CHARACTERISE_OUT/BENCH/samples``. Each corner is a call of its own, because signoff sim stops a deck that never uses ``{vdd}`` (ckgen and dac_charge run from VDDD alone) when the corners of one call differ in supply. It records the commit in ``CHARACTERISE_OUT/commit.txt`` first, with a note when the worktree holds uncommitted changes. ``scripts/characterise.py`` then reads the logs of every run and writes ``doc/characterisation_table.txt``. That file is generated and must not be edited by hand. The target exits non-zero when any run failed or printed fewer figures than the others, after the table has been written, and the table lists each such run with the line of its log that explains it.

The flash bench took about 11 minutes per run with the 60 mV ramps of the table below. Its ramps now span 97 mV each, so that they tile the whole input range, and a run at ss, 1.08 V, 85 C did not finish within 20 minutes on a loaded machine, so the bench now allows 45. The stability benches take about 3 minutes and the others 1 to 3 minutes, so the whole set takes about 5 hours of CPU time. Note that signoff sim can exit with status 0 after a configuration error, so only the table's list of failed runs tells you whether every run went through.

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
     - DAC1 and DAC2 units, ckgen, retime
     - charge of every unit per period, clk90 to current delays, DAC2 pulse width and return, ``dac2_spread_pct``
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
     - ckgen
     - clk0 to clk90 skew, power
     - the clock generator bench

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

RC after trim
~~~~~~~~~~~~~

The ``trim`` bench runs the trim search of the tone bench alone. It measures the unity-gain frequency of integ1 at every code, with 100 kOhm of DC feedback a side so that the operating point holds, and picks the code nearest the design target of 17.60 MHz (Rin 10 kOhm into C1 0.9 pF with that feedback). ``rc_error_pct`` is the error of the RC product at the picked code, target over measured frequency less one, in percent. The bench sees only the network and amp1 of integ1, so it does not include the trim branch switches' own delay, which ``trim_branch`` gives.

Results
-------

The table at the end of this page is ``doc/characterisation_table.txt``. When it was written the stab1 and stab2 mismatch runs and the ckgen corner runs had not finished, and its list of failed runs says which are missing. Its header names the commands and the commit of the run that made every figure in it, and every figure quoted in this section comes from that run, on the schematic.

Both amplifiers have 47 dB of DC gain at every corner, about 1 dB under the 100 Hz gain that the stability bench prints at its own operating point. The gain holds above half its peak over about 1.5 V of differential output at typical and 1.2 V at slow, and the outputs clip near plus or minus 1 V differential at typical and fast and near 0.9 V at slow. The tone bench peaks below 0.25 V per side (0.5 V differential), so both integrators stay inside their linear range at every corner.

The flash thresholds are compressed against the ideal ladder. The outer comparators sit 15 mV inside their ideal levels at typical, 24 mV at slow and 7 mV at fast, and the offsets fall in proportion towards the middle comparator. This is systematic, so the loop model must use the measured thresholds of each corner, not the ideal ladder with a random offset. The decision time at 1 mV of overdrive is 270 ps to 280 ps at typical and 620 ps to 680 ps at slow, which leaves about 185 ps before clk90 rises at the slow corner.

The DAC edges lag the clock edge that starts them. DAC1's current crosses zero about 690 ps after clk90 rises at typical (930 ps at slow), and DAC2's pulse starts about 490 ps after clk90 rises and ends about 500 ps after it falls (720 ps and 760 ps at slow). The loop model must add these to the quarter-period delay of the plan. At half its peak current the DAC2 pulse is 1.77 ns wide at typical, against 1.74 ns for half a period.

The flash bench could not measure the mismatch samples. Its input ramps cover 30 mV either side of each ideal threshold, with gaps between them, and with mismatch the thresholds move further than that. Six of the eight samples stopped because a comparator never changed state inside its ramp or its threshold fell into a gap, a seventh had too few falling decisions near 1 mV for the delay fit, and only sample 8 gives flash figures. The thresholds that the post-processor resolved before stopping (its log lines, not figures of the table) lie up to 31 mV from their ideal levels, with a spread of about 11 mV about each comparator's mean, which is a third of an LSB of 97 mV at the extremes. The flash ramps must be widened to tile the whole input range before the comparator offsets over mismatch can be read.

The trim search picks code 3 at typical, 1 at slow and 6 at fast, and code 3 in every mismatch sample. The RC product after trim is within 1.4% of its design value at every corner and in every sample.

.. literalinclude:: characterisation_table.txt
   :language: text
