Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification and found the cases below; nothing was
simulated for it. Each case that held for the plan is entered here with what the project does
about it. The first review's rows F1 to F15 and their tests are in the method document's review
table.

Case 1: propagated-noise tables stop below tall, narrow glitches
-----------------------------------------------------------------
Held for the plan. The plan's domain ends the height axis at the arc's smallest immunity (the
wide-pulse, DC-like limit), so a narrow glitch taller than that but still passing
``noise_immunity`` has no propagated entry, and the next stage gets no input figure for it.
Rule for requirement 5 when it is built: the height axis reaches at least the largest immunity
of the table, the measured peaks there are written (also past the failure front where they are
defined), and the unseen-point check samples that region too. Status: not built yet; the rule
stands in the ``req5-propagated-noise`` row of signoff/pending.

Case 2: leaving out one timing arc hides paths from sign-off
-------------------------------------------------------------
Held for the plan, which allowed an arc alone to be left out. A cell without its B1 arc still
links, and OpenSTA would then drop every path through B1. The build now never writes a cell with
an arc missing: when any run of a cell fails or any of its tables misses the bound after
refinement, the whole cell is left out of the library, named with its reason or measured error,
and the build exits non-zero, so a design that uses the cell fails to link. Shown by
``tests/test_left_out.py``.

Case 3: three-state results depend on when the bus fixture turns on
-------------------------------------------------------------------
Held for the plan: the fixture's enable waveform was not defined, and the enable arcs and the Z
capacitance must not see it. Rule for ebufn_2 when it is built: each TE_B measurement states the
fixture's enable waveform in its deck; enable arcs and the Z capacitance run without the fixture;
disable delay is defined by the cell's own output current falling to a stated fraction. Status:
not built yet; the ``ebufn-te_b-fixture-timing`` row of signoff/pending.

Case 4: the manifest and the CI sample disagree
------------------------------------------------
Held for the plan: a full manifest fails CI on cells that CI builds without noise tables, and a
manifest cut down to the sample leaves four cells' noise tables unchecked. Rule for the manifest
when it is built: a release manifest checked after ``make lib-full`` with every own check on all
six cells, required before a library ships, and a separate, named CI subset manifest. Status: not
built yet; the ``manifest-release-and-ci`` row of signoff/pending.
