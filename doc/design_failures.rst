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

The skew moves by about 0.45 ps per fF of imbalance between the clk0 and clk90 loads. With guessed loads of 140 fF and 100 fF it reached 30 ps. The loads were estimated again from the blocks (50 fF to 60 fF each) and both drivers made equal. Keep the two loads within about 40 fF of each other.

Trim unit width given in metres
-------------------------------

The first integrator networks passed the trim switch width to the trim unit as ``wn=5u`` while the unit multiplies it by ``1u``, so the switch was drawn 5 pm wide and the kit model stopped with "Parameter W is out of bounds". The unit now takes a plain number of micrometres.

Trim switches at the slow corner
--------------------------------

A transmission gate of 10 um and 20 um at a 0.6 V virtual ground measured 10.2 kOhm at ss, 1.08 V, -20 C, and 0.47 kOhm at typical. Holding the on-resistance times the switched capacitance under 3% of T at the slow corner would need gates about 25 times wider, whose junctions would then load the virtual ground. This is not fixed. The switches are sized 5/10, 10/20 and 20/40 um for C1, and the slow-corner error is an open item in ``signoff/pending``.

Whole-circuit run time
----------------------

The first whole-circuit run took 20 s per 288 MHz period at typical (with other runs sharing the machine), against the 1.7 s to 2.5 s of the plan, so a 1024-sample record would have needed about seven hours. Most of the time went into Newton iterations with gear integration at a relative tolerance of 1e-4 and a 20 ps step limit. The tone bench now uses the KLU solver, a relative tolerance of 5e-4 and a 200 ps step limit, which brings the transient to about 2.4 s per period. The record holds 512 samples after VALID.
