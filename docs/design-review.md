# Design review: cases from the second review of the plan

This document lists the cases that the second review of the plan found, and what the project does
about each. The second review read the plan and the specification, and nothing was simulated for
it. Each case that held for the plan is entered here. The first review's rows F1 to F15 and their
tests are in the method document's review table.

## 1. Propagated-noise tables stop below tall, narrow glitches

The case held for the plan. The plan's domain ended the height axis at the arc's smallest immunity,
the wide-pulse, DC-like limit. So a narrow glitch taller than that but still passing
`noise_immunity` had no propagated entry, and the next stage got no input figure for it.

The rule for requirement 5, as the plan was revised (architecture, Propagated noise), has four
parts. The height axis reaches at least the largest immunity of the table. The table holds the
output's peak clipped at the output threshold's departure, so it is continuous across each failure
front. Heights are refined toward the fronts. The unseen-point check clips its direct runs alike and
samples the whole table.

The clipped peak was later withdrawn (design review R8). Above each front the table now holds the
output's peak and width continued at unity gain, and the height axis runs from 0 to vdd (the method
document, Propagated noise).

Status: built on request (`stray-pulse build --propagation`; the method document, Propagated noise,
and Own check of the propagated-noise tables), not met in part. The first pilot, on the clipped
peak, still missed the bound at centre points after its 3 passes (the method document, Propagated
noise: the pilots). The pilot table on the continued quantity,
a21oi_1 A1 VL at ss_125C_1v60, was written after 6 centre passes, worst centre 0.49 of the bound,
and passes its own check (reports/propagation_pilot_ss_125C_1v60.md). CI builds no propagated
table, since at the pilot's measured cost the planned CI sample cannot fit CI's budget. The rest
stands in the `req5-propagated-noise` row of signoff/pending.

## 2. Leaving out one timing arc hides paths from sign-off

The case held for the plan, which allowed an arc alone to be left out. A cell without its B1 arc
still links, and OpenSTA would then drop every path through B1.

The build now never writes a cell with an arc missing. When any run of a cell fails, or any of its
tables misses the bound after refinement, the whole cell is left out of the library, named with its
reason or measured error. The build exits non-zero, so a design that uses the cell fails to link.
`tests/test_left_out.py` shows it.

## 3. Three-state results depend on when the bus fixture turns on

The case held for the plan. The fixture's enable waveform was not defined, and the enable arcs and
the Z capacitance must not see it.

The rule for ebufn_2, when it is built, has three parts. Each TE_B measurement states the fixture's
enable waveform in its deck. Enable arcs and the Z capacitance run without the fixture. Disable
delay is defined by the cell's own output current falling to a stated fraction.

Status: not built yet. It stands in the `ebufn-te_b-fixture-timing` row of signoff/pending.

## 4. The manifest and the CI sample disagree

The case held for the plan. A full manifest fails CI on cells that CI builds without noise tables,
and a manifest cut down to the sample leaves four cells' noise tables unchecked.

The rule for the manifest has two parts. A release manifest is checked after `make lib-full` with
every own check on all six cells, and is required before a library ships. A separate, named CI
subset manifest is checked in CI.

Status: the CI subset is built (`stray-pulse manifest`, a CI gate, on the subset named in
`tests/cases/manifest.toml`). The release run is not built yet and stands in the `manifest-release`
row of signoff/pending.
