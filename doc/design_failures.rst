Design failures
===============

Each note records a block that did not work at first, what caused it and what fixed it.

Clock generator skew from a dummy inverter
------------------------------------------

The first ckgen showed clk90 41 ps off its quarter period at typical. A dummy inverter had been added on the first latch's output to match the inverter on the second, but the second latch's input already loads that output as the match, so the first latch was 20 ps slow. Removing the dummy brought the skew under 8 ps at every corner (``benches/ckgen.sp``).

Clock generator input paths out of step
---------------------------------------

The pass-gate path to the inverted internal clock was 10 ps to 14 ps faster than the two-inverter path to the true clock. The pass gate was shrunk from 0.5/1 um to 0.4/0.8 um. The match is sensitive to this size (0.3/0.6 um gives 11 ps to 17 ps the other way).

Clock generator skew against load imbalance
-------------------------------------------

The skew moves by about 0.45 ps per fF of imbalance between the clk0 and clk90 loads. With guessed loads of 140 fF and 100 fF it reached 30 ps. The loads were then estimated from the blocks at 50 fF to 60 fF each and both drivers made equal. That estimate was wrong, as the next note shows.

Clock skew from the comparators' clock load
-------------------------------------------

ckgen's two equal drivers were judged on a bench that loaded clk0 with 19 um of gate and 40 fF. In the circuit clk0 carried the comparators' clock switches, resets and equalisers (140 um of gate), trimboost and the sequencer, against about 15 um on clk90. With the real blocks as the load (``benches/ckgen.sp``, schematic) clk90 arrived early by up to 48.1 ps at typ, 67.1 ps at slow and 45.3 ps at fast, over the 35 ps limit. The comparators now have their own two-stage clock buffer (clk0f), and the retime latches and the DAC2 drive an identical twin (clk90r) loaded by a dummy equal to the flash's clock devices less their own. clk90 also carries a dummy for the clock pins of the sequencer and trimboost. The same bench now reads 3.4 ps at typ, 4.1 ps at slow and 7.0 ps at fast. The dummies follow the flash, retime and DAC2 drive, so keep them in step with any change to those blocks.

Clock skew in the whole circuit at slow
---------------------------------------

The first 1024-sample tone record at slow with the buffered clocks printed a skew of 33.0 ps on rising edges and 35.2 ps at worst between clk0f and clk90r, against 4.1 ps on the ckgen bench. In the tone deck the sequencer runs as RTL in d_cosim, whose input bridge puts no load on clk0, while ckgen's clk90 dummy balances the kit flip-flops' clock pins, so clk0 ran early. The sequencer's stand-in in ``benches/tone.py`` now carries the eleven flip-flops' clock-pin gates, and a 256-sample record at slow then printed 9.6 ps on rising edges and 11.2 ps at worst (bench ``tone_short`` of ``benches/records.toml``, before the DAC1 redraw).

Clock bench operating point at slow
-----------------------------------

With the buffered clocks and the real loads, the ckgen bench's operating point at ss, 1.08 V, -20 C failed gmin and source stepping, and the run stopped. The bench now ramps its supplies from zero over 1 ns and starts with ``uic``. The typ and fast figures moved by less than 0.4 ps. The DAC charge bench failed the same way at slow once the DAC1 units had their own input stages, and it now starts the same way.

Trim unit width given in metres
-------------------------------

The first integrator networks passed the trim switch width to the trim unit as ``wn=5u`` while the unit multiplies it by ``1u``, so the switch was drawn 5 pm wide and the kit model stopped with "Parameter W is out of bounds". The unit now takes a plain number of micrometres.

Trim switches at the slow corner
--------------------------------

A transmission gate of 10 um and 20 um at a 0.6 V virtual ground measures 10.2 kOhm at the slow corner and 0.47 kOhm at typical (``benches/trim_switch.sp``, schematic). Holding the on-resistance times the switched capacitance under 3% of T at the slow corner would need gates about 25 times wider, whose junctions would then load the virtual ground. This is not fixed. The switches are sized 5/10, 10/20 and 20/40 um for C1, and the slow-corner error is an open item in ``signoff/pending``.

Whole-circuit run time
----------------------

The first whole-circuit runs took 12 s to 20 s per 288 MHz period at typical with other runs sharing the machine, against the 1.7 s to 2.5 s of the plan, so a 1024-sample record would have needed several hours. Profiling 13 periods showed two causes. Gear integration at a relative tolerance of 1e-4 with the sparse solver needed about 1600 Newton iterations per period, and any XSPICE element in the deck (even one ADC bridge on an unused node) doubled the accepted time points, from 120 to 260 per period, with the same waveforms apart from metastable comparator decisions. The tone bench now uses the KLU solver and a relative tolerance of 1e-3, and it keeps the sequencer in d_cosim as planned. The 20-period timing run at the slow corner (the tone deck stopped 20 periods after enable, schematic) took 171 s of transient time, 8.5 s per period. The record was cut to 256 samples after VALID and the simulated time after enable to 0.8 us plus the record, about 490 periods in all.

Amplifier common-mode loop at 26 degrees
----------------------------------------

The first amplifier had 26 degrees of common-mode phase margin, 41.9 dB of gain and a loop UGF of 630 MHz. Long first-stage loads put a mirror pole near 360 MHz on the CMFB diode node, and the tail, in near-triode at 0.17 V, let the output common mode couple through C1 back into the pair as positive common-mode feedback. The loads were made minimum length, the CMFB was made stronger (0.2 mA, mirror ratio 3), the input pair was lengthened to 0.5 um, a cross-coupled PMOS pair at 1/30 of the output devices recovers gain, and the compensation is 0.29 pF with a nulling resistor of about 2.5/gm6.

Cascoded amplifier loads
------------------------

Cascoded first-stage loads were tried and dropped. Their bias left the loads in triode, and the amplifier settled with its outputs at 1.13 V.

Operating point of the two-integrator loop
------------------------------------------

Gmin and source stepping fail on the stability benches, and the transient fallback stalled three times (100 ns steps at the fast corner, a start from zero, and once at typical with "timestep too small"). The benches then used ``optran 1 1 1 20n 2u 0`` with node sets as starting guesses. After the enable footers and the trim switches with their gate lines were added, the fallback failed again at typical with "Transient op failed, timestep too small". The benches now step the fallback transient at 5 ns over 4 us and give node sets for the trim units' middle nodes, which float behind a switch that is off. Convergence stays fragile. At the crossing of ss, 1.08 V and 85 C (``make crossings``) stab2 then found no operating point for its first AC analysis after 19 minutes, because every analysis solves the operating point again and the fallback transient stalled from gmin stepping's last state. The benches now skip gmin stepping (``optran 1 0 1 5n 4u 0``), so the transient starts from source stepping's last state. That crossing then ran in 2 minutes, stab2 at typical took half its former time with the same figures, and stab1 at slow gave the same figures from a 4 us and a 12 us transient (65.6 degrees, 0.2 degrees above the former setting).

Amplifier leakage in power-down
-------------------------------

With vbn at ground, amp1 drew 6.4 uA and amp2 3.2 uA at the fast corner, because the first-stage outputs floated 0.17 V below VDDA and the output devices leaked. A clamp that senses vbn now pulls the first-stage outputs up, which brings the two to 2.6 uA and 1.6 uA. Most of the rest is leakage of the 1 um tail fed through the input pair.

Ladder taps disturbed by kickback
---------------------------------

Without decoupling, the flash ladder taps swung from -0.3 V to +0.5 V every cycle and did not settle. Each tap now has 1 pF of MIM to ground. The ladder then settles with a time constant of about 25 ns at the slow corner, well inside the wake-up time.

Comparator memory
-----------------

Three sources of memory were found in the comparators. A NAND SR latch loaded the two regeneration nodes differently depending on its state, which gave more than 5 mV of hysteresis. Equal inverters now buffer both nodes into a latch of pull-downs with a weak holding pair. A clocked tail pulled the input common mode down by 150 mV through a 200 ohm source at every clk0 edge, so the clock switches were moved above the input quad. The nodes between the latch and those switches then kept the last decision (1.5 mV of memory and 40 inconsistent decisions in one run), and a PMOS now equalises them while clk0 is low.

Comparator regeneration at the slow corner
------------------------------------------

At ss, 1.08 V, -20 C the NMOS and PMOS thresholds add to about 1.2 V, more than the supply, so the latch regenerates in weak inversion. The first comparator took 1.2 ns to 1.4 ns at 1 mV of overdrive. Removing the enable gate from the comparator clock and widening the tail, latch and input devices brought it to 640 ps. That still misses the planned 450 ps, but it leaves 228 ps before clk90 rises and the retime latches open.

Integrators locked at ground in reset
-------------------------------------

In the first whole-circuit run both amplifiers sat with their outputs at ground through the whole reset, and the loop stayed saturated after release with every code at 0. The reset switches tie each virtual ground to the opposite output, across the integrating capacitor, so while the bias came up the output current sinks pulled the outputs low, the switches pulled the NMOS input pair's gates low with them, and the pair stayed off. Switches that shorted the outputs to each other and the virtual grounds to each other were in one version and were then put back across the capacitors. Instead, each amplifier now has a common-mode start-up (``circuits/amp1.sp``, ``circuits/amp2.sp``): a skewed inverter on the sensed output common mode trips near 0.3 V and pulls both first-stage outputs down, which turns the output devices on and lifts the outputs and, through the switches, the input pair.

Sequencer left unknown in co-simulation
---------------------------------------

In the first CI run the tone bench failed at every corner because VALID never rose, and the integrators were never held in reset. The RTL clears its registers on the falling edge of EN, and d_cosim starts its inputs at 0 with no edge, while ckgen holds clk0 low with EN low, so the registers stayed unknown and the bridges drove both outputs low. The kit-cell netlist of the pd bench clears on the level and was not affected. The tone bench now pulses EN high from 1 ns to 2 ns before the enable at 20 ns, which gives the RTL its clearing edge. The Icarus reset test sets EN from unknown to 0 at time 0, which is such an edge, so it did not show the problem.

DAC2 charge set by the return reference
---------------------------------------

The first DAC2 units formed their outputs from a drive phase and a return phase that came from two inverters in a row, so units returning to VREFN and to VREFP delivered charges 2.7% to 4.8% apart. The attempts against the 0.5% goal are listed below. Each spread is the largest difference between unit charges over their mean, from ``benches/dac_charge.sp`` on the schematic at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 64 12 12 12

   * - Attempt
     - typ
     - slow
     - fast
   * - Each unit a multiplexer on one phase pair (ph, phb) with matched buffers and a weak cross-coupled pair, with the return levels alternating along the code
     - 1.25%
     - 2.88%
     - 1.36%
   * - Phase buffers supplied from the references, dropped before a charge run because the two phases were 100 ps to 120 ps apart and the phase devices had 0.8 V of gate drive
     - not run
     - not run
     - not run
   * - Each unit split into a half that returns to VREFN and a half that returns to VREFP
     - 0.015%
     - 0.076%
     - 0.012%

The multiplexer units failed because a unit returning to VREFP makes its pulse on the edges of ph and one returning to VREFN on the edges of phb. The phases swing about VDDD/2 while the unit devices turn near 0.6 V, so the two kinds of unit differ by an amount that changes sign with the supply.

In the split units every unit holds one 70 kOhm half of each kind, so every unit carries the same edge error and the error only scales k2. On their own the two halves still differ by 1.1% at typical, 5.5% at slow and 0.3% at fast (a copy of the bench with one unit built from two VREFN halves and one from two VREFP halves). The return devices are driven by their own phases, rn with phb and rp with ph, which the enable holds off together with ph and phb, so no branch needs an enable device and a unit has 22 devices as before. Within one period the seven units agree to the printed digits. The remaining spread is the change of every unit's charge from one period to the next (up to 0.06% at slow) and between the two code steps of the bench.

The pulse now starts 27 ps (typical), 19 ps (slow) and 24 ps (fast) later than with the multiplexer units. About 9 ps of it at typical comes from the phase edges and the rest from the half resistors, because a 70 kOhm line 0.5 um wide has a longer RC delay than a 35 kOhm line 1 um wide. Its width is unchanged at typical (1767 ps) and fast (1756 ps) and 23 ps wider at slow (1833 ps). DAC2 no longer uses alt.

DAC2 odd unit raced by alt
--------------------------

Unit 6 returned to the level given by alt, which toggles 185 ps to 297 ps after clk90 falls, at the same moment as the return edge. Its charge alternated by 4.7% from one period to the next. alt was then taken into a flip-flop on the rising edge of the drive phase. Since the units were split into halves returning to each reference, no unit alternates, and the flip-flop has been removed.

DAC2 drive ahead of the data
----------------------------

The drive phase rose two inverters after clk90, while the retimed data settle about 200 ps after clk90 at typical, so each RZ pulse started with the previous code. clk90 now passes five stages before the phase pair. The charge bench prints the time from the later of d6 and its complement in unit 6 to ph crossing VDDD/2 (``dac2_data_margin``). With the split units it reads 84 ps and 116 ps at typical, 122 ps and 175 ps at slow and 63 ps and 87 ps at fast, for rising and falling data (schematic). The multiplexer units read 54 ps and 90 ps, 77 ps and 134 ps, and 44 ps and 70 ps on the same bench.

Trim gate booster
-----------------

The first booster's two clock phases were skewed, so the gate line discharged backwards into a flying node and sat at 1.75 V with 90 mV of ripple. A pass gate now stands in for the first inverter of one phase, as in ckgen, and larger flying capacitors (96 fF) bring the line to 1.86 V. A 100 kOhm rhigh filter takes the remaining 60 mV of ripple at each edge down to 5 mV to 11 mV. With the lines clamped to VSS in power-down the trim plates floated and the trim branch bench found no operating point at the slow corner, so the stopped lines now rest at VREFP through 1 MOhm.

Faster solver setting stopped
-----------------------------

The trap integration with ``set xtrtol=7``, which a short timing study had run at 2.5 s per period, was tried on a 1024-sample record at typical (``make records``, bench ``tone_fast``, schematic of the circuit before the DAC2, trim and power-down repairs). It ran at about 6 s per period with six other simulations on the machine and stopped with "timestep too small" at 3.67 us of 4.39 us. A 72-period run of the same deck took 5.7 s per period with trap and ``xtrtol=7``, 7.0 s with gear and ``xtrtol=7``, and over 8.5 s with the gear setting that the tone bench keeps. The bench kept gear at a relative tolerance of 1e-3 with KLU until a long record showed that a faster setting reads the same SNDR.

That gear setting then stopped with "timestep too small" near 0.84 us on two 1024-sample records at slow. Trap with ``set xtrtol=7`` and a largest step of 50 ps finished a 1024-sample record at typical and a 512-sample record at slow, and read the same SNDR as gear on both (``make records``, commit 07b2269, extracted amp1 and integ1): 54.32 dB against 54.43 dB at typical and 51.68 dB against 51.68 dB at slow, at 1.34 s and 1.25 s of CPU per period against 1.75 s and 1.71 s. Both records read with the Hann reader, and gear finished at slow this time. The tone bench now runs trap with the 50 ps bound.

Small MIM top plates left open
------------------------------

In the first layout of amp1, LVS found the top plates of Csp and Csn on no net. The cmim PCell insets its TopMetal1 plate by 0.1 um to 0.55 um depending on the unit's size, and the TopMetal1 tab that brings the plate out started 0.2 um inside the MIM, so it missed the plate of the 6 um units. The tab now reaches 1 um into the unit. Where it stuck out past the plate's side it also broke TM1.a, so it now ends 0.76 um inside the unit's edge.

DAC1 array at too fine a pitch
------------------------------

At a column pitch of 1.8 um the SalBlock of neighbouring 1 um rppd segments was 0.40 um apart, against 0.42 um (Sal.b), which gave 73 DRC errors. The pitch is now 1.85 um.

Lone Metal2 and Metal4 pads
---------------------------

A two-finger device has a single drain stripe, whose Metal2 pad (0.29 um square) was under the minimum area of 0.144 um^2 (M2.d), and a net with one strap in a channel got a Metal4 track of the same size (M4.d). A single-stripe pad is now 0.5 um tall, and every track is at least 0.6 um long.

Virtual grounds loaded by long trunks
-------------------------------------

In the first integ1 layout the trim and reset switches sat in the bottom row with the DAC1 drivers, 230 um from C1. The trunks of gp, gn and the trim units' middle nodes then ran side by side over that height, which gave 157 fF of wiring on gp and 174 fF on gn, and 37 fF from gp to the middle node of an n-side trim unit. stab1 on that extraction read 57.2 degrees at typical and 56.0 at fast. The switches now sit next to the capacitor array, the trunks are 1.2 um apart, the n side is mirrored and the capacitor channel stacks its tracks as mirror images, which brought gp to 72 fF and gn to 76 fF and the margin to 59.2 degrees at typical and 57.7 at fast (``signoff run signoff/integ1.toml``).

Comparator memory at slow and hot
---------------------------------

At ss, 1.08 V and 85 C (``make crossings``, flash bench, schematic) every comparator made one rising decision near its threshold and then held it while the input stepped 6 mV back down, so the bench could time no falling decision there. A deck of the flash alone, with the middle threshold crossed by a ramp that carries a 3 mV square, showed the cause at that crossing. The latch nodes x and y were pulled up only by two 0.5 um PMOS resets, which needed the whole 1.7 ns low phase, and the node that had fallen in the last decision began the next one about 2 mV below the other. The latch then repeated its last decision for any input within about 3 mV of the threshold, in the same 150 ps every time. The input pair's drains, suspected first, discharge fully through the pair while the clock is low. The resets are now 1 um wide, and a third PMOS joins x and y while the clock is low. With that change the same deck put the middle threshold between -0.75 mV and +0.75 mV on the way up and on the way down, with decisions of about 171 ps within 3 mV of it and 150 ps further out (schematic, ss, 1.08 V, 85 C). The tone bench at slow (ss, 1.08 V, -20 C, 256 samples after VALID, extracted amp1 and integ1) read 53.4 dB SNDR before this change and 62.48 dB after it, with nothing else in the circuit changed, although the comparators of the version before showed no memory larger than 0.75 mV at ss, 1.08 V and -20 C (with fast passives) in the same deck of the flash alone.

Second harmonic in the band
---------------------------

The 512-sample tone records at slow and fast (``make records``, extracted amp1 and integ1, commit 0ecae03) read 49.82 dB and 57.2 dB SNDR, with the second harmonic of the 2.8 MHz tone at -52.5 dBc and -60.2 dBc. CI's 256-sample runs had put the tone at 5.6 MHz, where the second harmonic falls outside the band, so their figures left the distortion out. CI's short record now puts the tone in bin 4 (4.5 MHz), so that its second harmonic lands at the band edge.

An NRZ unit whose current switches at different times in the two directions makes a charge error at every transition, and the number of transitions follows the signal's slope, so the error is even order. The dac_charge bench found such a difference: the DAC1 current crossed zero 60 ps later after a rising code than after a falling one at slow (36 ps at typ, 24 ps at fast). Nearly all of it came from the retime latch, whose input node rises only once the transmission gate's PMOS sees clkb. The latch's storage NMOS (0.4 um to 0.5 um) and output PMOS (2 um to 2.5 um) now favour the other edge, and the two delays differ by 5.6 ps at slow, 2.3 ps at typ and under 1 ps at fast (dac_charge, schematic).

That was not the main source. With the balanced latch (commit b310be0), the 512-sample record at slow read 51.68 dB with the second harmonic at -53.7 dBc, against 49.82 dB and -52.5 dBc before, and CI's records with the tone in bin 4 still show the second harmonic at -55.6 dBc at typ, -50.0 dBc at slow and -58.6 dBc at fast, and the SNDR reads 54.2 dB, 48.84 dB and 57.27 dB. In the first integrator's output, sampled at clk0, the harmonic's bin sits about 48 dB below the 0.4 V tone at typ and at slow.

The source was the drawn DAC1 array. Every unit's drivers sat in one long row with each net on its own track, so a unit's wiring (d, db, a, b and the links between its segments) grew with its index, and the b-side gates were driven by a 0.5/1 um inverter over a long route. The units' charge centroids then spread over 573 ps at typical, 791 ps at slow and 457 ps at fast, and thermometer coding turns a delay that grows with the unit index into a second harmonic. The units are now identical tiles, each with its own 1/2 um input inverter that drives the a-side gates through an inverter and the b-side gates through an always-on pass gate of the same size. Every unit's nets run at the same height and take the same trunk slot in its tile, and every link and drive track is as long as its neighbours. With equal wiring alone the spread was still 114.7 ps at typical, and with the tracks shielded by VSS 78.2 ps at typical and 91.5 ps at slow, because the strings at the ends of the interleave (units 0 and 6) have no neighbour that swings the other way and see less coupling. VSS shields between the Metal1 stubs as well brought the spread on the extraction to 10.9 ps at typical, 19.0 ps at slow and 7.0 ps at fast (``dac_centroid`` bench of ``benches/blocks.toml``), with every link within 0.08 fF of the others (``scripts/dac_wiring.py``). The price is delay. On the extraction the units' centroids now lie about 1.16 ns after the schematic's at typical, mostly from the 18 fF of each shielded link, which the change of the loop delay must take back.

SNDR reader on the modulator residual
-------------------------------------

The sine-fit reader (``fit_sndr`` in ``measure/spectrum.py``) took four tries on its known-answer records (``tests/test_spectrum.py``). A plain DPSS multitaper estimate of the residual read 5 dB to 16 dB low, because the tapers leaked the large out-of-band noise, which rises as f^4, into the band. A sine fit on the raw record picked up that noise's leakage from the record's ends, about 9 dB of false noise. The record is now whitened by a double integrator before the fit and the tapers, and the estimate is shaped back. An exact double integrator let white in-band noise pile up near DC and read 2 dB to 9 dB low, so its double pole sits at a quarter of the band edge, and its start state and the offset are fitted terms. Last, a harmonic one bin past the band edge reached into the band through the tapers (47.5 dB read for 94.6 dB), so every harmonic is taken out of the residual and counted by its fitted power, and one within half a bin of the edge counts half.


Model capacitances counted the amplifier twice
----------------------------------------------

The first loop model took each integrating capacitance from the integrator's measured unity-gain frequency as if the amplifier were ideal, and then simulated the amplifier's finite gain, poles and virtual-ground loads again. At 40 MHz amp2 has a gain of about 20, and integ2's virtual ground carries R21 and seven DAC2 units (about 340 uS), so the measured unity gain of integ2 lies 7% below its drawn target for reasons the model already holds. The model's C2 came out at 0.558 pF, and its pulse coefficients were 11% (DAC2) and 15% (DAC1) below the transistors' (pulse bench at typ, commit 164cfca, 17.3%, and 1.45% on commit 6f1b412). Each capacitance is now the one for which the model's own integrator, with its amplifier and the loads of the bench that measured it, has unit gain at the measured frequency (``model/blocks.py``, ``capacitance``). C2 then comes out at 0.486 pF and C1 at 0.883 pF, and the same transistor responses agree with the model within 1.45% (DAC1) and 0.61% (DAC2).

Clock balance after the output encoder
--------------------------------------

The output encoder added three flip-flops, the clock inverter of its three falling-edge flip-flops and the CLKOUT buffer to clk0, 3.51/5.32 um of gate on top of the sequencer's eleven flip-flops. With ckgen's clk90 dummy still sized for the sequencer, the ckgen bench at typ (schematic) moved the mean rising skew of clk90r against clk0f from -1.9 ps to -8.6 ps, and the drivers' own rising skew from 0.2 ps to -3.5 ps. The dummy now carries the whole logic's clock pins (12/18 um against 11.65/17.64 um of logic and 0.3/0.5 um of the booster), and the same bench reads -3.6 ps and 0.1 ps.

Bridged clock output in the tone bench
--------------------------------------

The first stand-in of the whole logic in the tone bench took CLKOUT from the RTL through a DAC bridge. A bridge sets a breakpoint at each end of every edge, so CLKOUT added four breakpoints a period, and the first 450 ns of the tone deck at typ needed 15194 accepted time points against 14352 before the encoder. CLKOUT now comes from the kit buffer that synthesis places between clk and clkout, simulated as transistors in the stand-in, and the same 450 ns then needed 14566 time points.

Comparator offset against the mismatch row
-------------------------------------------

The loop model missed the mismatch row (SNDR at least 60 dB over eight samples at typ). The model bench at commit 96603e1 read 62.60 dB at typ and 54.33 dB to 60.69 dB over the samples (``signoff sim signoff/ctdsm.toml model --corner typ``, schematic). The comparator thresholds caused it. With the first comparator sizes (quad 10/0.15 um, latch NMOS 6/0.13 um, latch PMOS 5/0.13 um) ``model_blocks`` over eight samples (``signoff sim benches/blocks.toml model_blocks --corner typ --samples 8``, schematic) put the thresholds -37 mV to +39 mV from their ideal levels, with a standard deviation of 6.2 mV to 20.8 mV per comparator and 14.9 mV pooled over the seven.

The cause is the comparator's topology. The input quad's sources sit at ground and its drains p and q are discharged while the clock is low, so at the clock edge the latch sources pl and ql and the regeneration nodes x and y dump their charge into p and q. x and y fall to about 0.6 V within 50 ps, past the PMOS latch's threshold, while the quad is still in triode with 20 mV to 40 mV across it. The quad then acts as a pair of conductances under a latch that is already regenerating, as in a Lewis-Gray comparator, and the devices in the latch path set the threshold as much as the input does. The attribution below came from the threshold bisection of ``benches/model_flash.sp`` on the flash and retime alone, at typ with the kit's mismatch models and seeds 1 to 8 (the same figures as ``model_blocks`` for the first sizes), with the mismatch of every other comparator device switched off by the model parameter ``mm_ok=0``.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Devices with mismatch (first sizes)
     - Threshold sigma, pooled (mV)
   * - all
     - 14.9
   * - input quad (M1 to M4)
     - 8.1
   * - latch NMOS (M5, M6)
     - 10.1
   * - clock switches (S1, S2)
     - 10.4
   * - latch PMOS (M7, M8)
     - 3.8
   * - resets and equalisers
     - 1.2
   * - output latch (M15 to M20)
     - 0.9

The quad's 8.1 mV is more than its Vth mismatch alone (2 x 3.2 mV) because the kit's 2 nm length mismatch is not scaled by area and matters at 0.15 um. The clock switches and the latch NMOS gave nearly the same errors for the same draws, because they carry the same current in series.

Each attempt below changed the named devices of the comparator, and every row is from the same bisection deck, typ, seeds 1 to 8 (sigma pooled over the seven comparators), with the offset of the outer comparators at typ without mismatch and the middle comparator's decision time at 1 mV. From the third row on, the deck's search window was widened to 128 mV either side of each ideal level with one more halving, which keeps the 2 mV resolution, because the second row's thresholds left the 64 mV window.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Attempt
     - sigma (mV)
     - outer offset (mV)
     - typ (ps)
     - slow (ps)
   * - first sizes
     - 14.9
     - 11
     - 270
     - 606
   * - quad 20/0.3 um, latch unchanged
     - over 60 in one sample
     - 3
     - 273
     - not run
   * - clock switches 16/0.26, latch 12/0.26 and 10/0.26 um, quad unchanged
     - 7.9
     - 13
     - 403
     - 660
   * - both of the above
     - 24.7
     - 3
     - 404
     - 631
   * - quad 10/0.5 um
     - 33.3
     - 7
     - 300
     - not run
   * - clocked tail below the quad (StrongARM), quad 10/0.15 and 12/0.5 um
     - not read
     - over 110
     - not read
     - not run
   * - latch sources precharged to VDDD, first sizes
     - 13.7
     - 9
     - 278
     - not run
   * - the same with 20 fF on each latch source
     - 8.9
     - 19
     - 288
     - not run
   * - the same with quad 10/0.3 um and the 4x latch and clock switches
     - 7.3
     - 11
     - 414
     - 619
   * - the same with 30 fF on each latch source
     - 6.6
     - 15
     - 412
     - not run
   * - precharge, 20 fF MIM, quad 10/0.3, latch 16/0.2 and 12/0.2 um, first clock switches
     - 9.2
     - 11
     - 360
     - see below
   * - the same with latch 10/0.2 and 8/0.2 um and 10 fF MIM
     - 12.8
     - 7
     - 344
     - not run

A larger quad adds capacitance on p and q, which takes more of the charge of x and y at the clock edge, so at 20/0.3 um the threshold spread grew although the quad's own part fell to 4.1 mV. A longer quad of the same width has less conductance and gave the latch path still more weight. A clocked tail makes the quad work in saturation, but the input channels then form at every clock edge and pull the input common mode down through the 200 Ohm source, which moved the outer thresholds beyond the bench's window. Precharging the latch sources to VDDD with a reservoir keeps x and y up through the charge step and halves the latch path's part. The clock switches matter as much as the latch NMOS, but at 16/0.26 um they would put four times the gate on clk0f, whose buffer and clk90r dummy in ckgen are sized for the present load, so the switches were kept.

The precharged comparator with 20 fF of MIM per latch source, quad 10/0.3 um and latch 16/0.2 and 12/0.2 um was taken through the benches (commit c0b4507). Its figures, all on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - first sizes
     - precharged comparator
     - run
   * - threshold sigma per comparator, eight samples (mV)
     - 6.2 to 20.8
     - 7.1 to 12.2
     - ``model_blocks --corner typ --samples 8``
   * - threshold error over the samples (mV)
     - -37 to +39
     - -19 to +31
     - ``model_blocks --corner typ --samples 8``
   * - SNDR at typ (dB)
     - 62.60
     - 61.34
     - ``model --corner typ``
   * - SNDR over eight samples (dB)
     - 54.33 to 60.69
     - 59.55 to 61.58
     - ``model --corner typ``
   * - flash power at typ (uW)
     - 215.2
     - 559.9
     - ``flash --corner typ``
   * - decision time at 1 mV, typ (ps)
     - 286.6
     - 390.7
     - ``flash --corner typ``
   * - outer comparator offset at typ (mV)
     - 14.97
     - 14.68
     - ``flash --corner typ``
   * - inconsistent decisions at typ
     - 0
     - 0
     - ``flash --corner typ``
   * - decision time at 1 mV, slow (ps)
     - 690.4
     - 628.3
     - ``flash --corner slow``
   * - outer comparator offset at slow (mV)
     - 23.84
     - 19.76
     - ``flash --corner slow``
   * - inconsistent decisions at slow
     - 0
     - 0
     - ``flash --corner slow``
   * - flash power at slow (uW)
     - 167.2
     - 434.2
     - ``flash --corner slow``
   * - SNDR at slow (dB)
     - not run
     - 60.96
     - ``model --corner slow``
   * - SNDR over eight samples at slow (dB)
     - not run
     - 58.95 to 61.80
     - ``model --corner slow``
   * - SNDR at fast (dB)
     - not run
     - 62.32
     - ``model --corner fast --samples 0``
   * - amp2 phase margin at typ, differential and common mode (deg)
     - 74.03 and 63.67
     - 70.56 and 58.59
     - ``stab2 --corner typ``
   * - amp2 phase margin at fast, differential and common mode (deg)
     - 73.25 and 57.12
     - 69.68 and 53.09
     - ``stab2 --corner fast``
   * - power-down current at fast (uA)
     - not run
     - 2.23
     - ``pd --corner fast``

The first-size flash and stab2 figures are those of the characterisation table (commit 7b26419). stab2 at slow and the startup bench were not run on the precharged comparator. The precharged comparator still misses the row in one sample (59.55 dB) and takes 560 uW against the flash's budget of 0.4 mW, because the 20 fF reservoirs and the larger latch are charged and discharged in every period. Narrowing the latch to bring the power near the budget returned the spread to 12.8 mV, so within this topology the offset and the power trade almost one for one. The comparator is therefore kept at its first sizes, and the row stays open. A comparator whose input stage gains before the latch regenerates, without a common-mode step at the inputs, is the next step (for example a clocked tail whose channel charge is cancelled by dummy devices, or a separate preamplifier stage).
