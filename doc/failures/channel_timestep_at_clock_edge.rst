Channel transient stopped with "Timestep too small"
===================================================

What failed
-----------

In ``signoff run signoff/mpd_tia.toml --release`` the channel bench stopped at
tt on mismatch sample 2 with "Timestep too small; time = 0.0007" (channel_gain
and channel_offset gave no value). Halving the largest step to 50 ns let that
run through, but the same bench then stopped on the first sample of seed 7 at
tt at 1.15 ms, and at slow when its search started at another time (1.6 ms).
Each time ngspice named no node ("cause unrecorded").

What was run and found
----------------------

All runs below have the extracted core and ``method=gear reltol=1e-4``.

1. The landed tree (before the clamp's boost and the release delay) with
   ``signoff sim signoff/mpd_tia.toml channel --corner tt --samples 2 --seed
   7`` stopped again on sample 70001, "time = 0.00115001, timestep =
   6.25e-20". With every node saved, the last accepted point is 1150.0064
   us, on the 5 ns falling edge of the clock source, 1.1 ns before the kit
   inverter that makes ck switches. The steps had grown along the edge
   (0.10, 0.20, 0.40, 0.73 ns). The next step failed at every size down to
   ngspice's smallest, 1e-11 of the largest step (5e-19 s), and then once
   more after a cut by 8, the cut that ngspice makes when Newton does not
   converge. The same deck with 100 ps clock edges, with 100 ps edges on the
   logic's output bridges, with both, or with a 100 ns largest step, ran
   through on this sample: the stop depends on where the steps fall.
2. On this tree, with 100 ps edges and the 100 ns step, the new target
   ``make channel-robustness`` (below) stopped at slow with the start at
   250 us, "time = 0.000400588, timestep = 1.25e-19". No search had begun:
   the 80 us start pulse rose 0.1 ns after a rising edge of ck and fell before
   the next, so the logic never took it (a fault of the bench). With every
   node saved, the latch was deciding outside a search, with out at 0.2 V and
   mid, which is off outside a search, at 0 V: one input device was off and
   the other had 0.2 V on its gate at -40 C. Its output out_p fell from 1.12 V
   to 0.55 V over 500 ns into the latch's kit buffer, at steps of 9 to 29 ns,
   and the run stopped as that buffer began to switch.
3. After the latch was gated (below), the wake bench at fast and the supply
   bench at slow stopped at the release of sum, "trouble with node pd". With
   every node saved: the delay's reader output det fell from 1.24 V to
   0.92 V over 140 ns at the largest step (20 ns) into the kit NOR2 that makes
   release, and the next step failed at every size. The same deck with 40 or
   200 Newton iterations a step still stopped there. It ran through with
   reltol 1e-3, with chgtol 1e-16, with vntol 1e-7, with rshunt 1e12, with
   trap integration or with a 10 ns largest step.

Cause
-----

Each stop came where a kit cell began to switch with its input moving slowly
against the step (a 5 ns edge taken in 0.7 ns steps, a 500 ns crawl at up to
29 ns, a 140 ns crawl at 20 ns). From the last accepted point Newton then
failed at every step size, also with 200 iterations a step, so this is not a
slow convergence but a point from which ngspice finds no solution at all.
Which device refused to converge was not found: ngspice records no device
when no node fails its own test, and its source was not instrumented here.
Stand-alone kit cells (inverter, buffer, NOR2, NAND2 and AND2 at ss and
-40 C) driven by a 1 us ramp at 100 ns steps ran through, so the stop needs
the rest of the channel around the cell. Every change to the run's history
that was tried avoided the stop in the deck where it came, so one passing
run shows little; what the mends below rest on is that they remove the slow
crossings where the circuit does not need them, and the runs over seeds,
start times and corners recorded in doc/benches.rst.

Fix
---

- The latch decides only during a search: mpd_modes gates its clock with
  trim_en (sg13g2_and2_1), and cmp holds its last decision outside a search.
  It no longer decides with one input off each clock period, and it no longer
  kicks out while the channel is read.
- The clock source and the logic's output bridges have 100 ps edges, so each
  kit cell that they drive switches within 100 ps of a source breakpoint,
  where ngspice restarts at first order with a tenth of the edge as its step.
- The start pulse lasts 150 us, so a rising edge of ck takes it wherever it
  starts. Its start is a parameter, tstart.
- The wake and supply benches set chgtol to 1e-16 C. ngspice allows each
  node's charge an error of reltol times the larger of its charge and
  chgtol, so at the default of 1e-14 C a node of a few fF, as a kit cell's,
  is allowed the error of a node several times larger; at 1e-16 C each node
  is held to its own charge. It is kept from the list above because it only
  tightens the solution, and both benches ran through with it where they had
  stopped. It was tried in the whole configuration as well: the channel
  bench then ran through as it does without it, at 40 % more CPU, so it was
  kept out of the other benches.
- The channel bench's largest step is 200 ns, twice the 100 ns that it had
  before it was halved: with the mends above it ran through on every seed
  and start time at 100 ns and at 200 ns with the same figures, and 200 ns
  takes 35 % less CPU (45.6 against 70.1 min for the 14 runs).

With these, ``make channel-robustness`` ran through at 200 ns on two samples each of
seeds 7, 11 and 23 at tt and from five start times at slow (doc/benches.rst),
and the wake and supply benches ran through at every corner and crossing. In
the trial with chgtol in the whole configuration it cost 11 to 50 % more CPU
on the short benches at tt (overload 29.7 to 33.1 s, supply 22.4 to 27.8 s,
step 11.1 to 14.3 s, wake_light 32.7 to 49.0 s) and 40 % on the channel bench.

Later, to save CPU in CI, the largest step was raised to 1 us with the trim
reference at vref. ``make channel-robustness`` then stopped again at clock
edges: the nominal tt run at 2.000 ms and the slow run with the start at
250 us at 0.700 ms, both with "Timestep too small"; the six tt samples and
the other four start times went through. A run of the nominal tt channel on
the tree before the trim reference moved had gone through at 1 us, so a
single run says little. At 500 ns the nominal tt run stopped at 2.000 ms
again, while the five start times at slow went through. The latch decides
more slowly with its inputs at vref (18 ns at tt against 3.5 ns at vdd/4),
which may give the kit buffers behind it slower inputs, the condition under
which these stops began; which device stopped the run was not looked for.
The step stays at 200 ns, where the nominal tt run
goes through, with the record of its robustness run in doc/benches.rst.
