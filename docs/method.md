# stray-pulse: the method as built

What the tool does today, section by section, against Shepard and Narayanan, "Noise in Deep
Submicron Digital Design" (1996). Built so far: corners, the deck runner, NLDM timing, pin
capacitance and DC noise margins for sky130_fd_sc_hd__inv_8 and sky130_fd_sc_hd__a21oi_1, the
topology of the cells (classes and preconditioning), their noise-immunity tables at the first
unity-gain point of the pulse transfer characteristic (design review R8) with the own checks of
those tables, the propagated-noise tables continued at unity gain and their own check (built on
request, none in CI; section 10), the manifest of expected tables, and the Liberty
writer. Where the paper has no counterpart, this file says so. The plan for the whole tool is the
architecture; the faults found in it are the design review's F1..F15 and, in the built slice,
R1, R8 to R13 and R20 (table at the end); the cases of the plan's second review are in "Design
review: cases from the second review of the plan".

## 1. Corners and what is read from the kit

The paper has no section on corners. A corner here is (process, temperature, vdd), named as the
kit names its Liberty files (`ss_125C_1v60`); the process is a `.lib` section of
`libs.tech/combined/sky130.lib.spice` (tt, ss, ff, sf, fs).

- Shipped corners are the `sky130_fd_sc_hd__<corner>.lib` file names; `stray-pulse corners`
  confirms each against its `operating_conditions` group. `stray-pulse build` refuses a shipped
  corner unless `--validate`, which writes to `build/validate/CORNER/` and labels the Liberty as a
  validation run; `--validate` on a corner the kit does not ship is refused too.
- Extrapolation flags: a temperature outside -40..125 C (the specification, requirement 1) and, as
  the project's own flag, a vdd outside the range of the kit's shipped corners. Both go into the
  Liberty header comment and the build's `results.json`.
- Nearest shipped Liberty: same process first (else tt), then nearest vdd, then nearest
  temperature. From its header only: `time_unit`, `voltage_unit`, `current_unit`,
  `pulling_resistance_unit`, `capacitive_load_unit`, `input_threshold_pct_rise/fall`,
  `output_threshold_pct_rise/fall`, `slew_lower/upper_threshold_pct_rise/fall`,
  `slew_derate_from_library`, the design rule `default_max_transition` and the `voltage_map`
  names. A missing or garbled one fails the build (a header without `default_max_transition`
  too: `tests/test_kit_header.py::test_header_without_default_max_transition_fails`).
- Index grids: each cell's `index_1` (input_net_transition) and `index_2`
  (total_output_net_capacitance) from that cell's own timing tables in the same file. Index values
  only; no table value is read. The header and the wanted `cell` groups are cut out by brace
  matching before parsing.
- From the kit besides: the cell's `.subckt` from `libs.ref/sky130_fd_sc_hd/spice`, written into
  the run folder; area from the LEF `SIZE`, which must match the shipped `area` within 0.1%;
  `function`, pin directions and `three_state` from the shipped cell group.

## 2. Decks and runs

Shepard and Narayanan, §3: a static analysis built on simulations of small numbers of transistors,
basically individual gates. Every deck here simulates one cell.

- Templates in `src/stray_pulse/decks/` (`cap.sp`, `dc_vtc.sp`, and the pipe circuits
  `tran_circuit.sp`, `glitch_circuit.sp`) are plain ngspice decks with `@NAME@` placeholders; a
  placeholder left unfilled is an error.
- Models: every deck and session loads section `<process>` of the kit's
  `libs.tech/combined/sky130.lib.spice` once, as `.lib "sky130_<process>.lib.spice" <process>` on
  a file in its run folder that holds that one section: the kit file's lines from `.lib <process>`
  to `.endl <process>` in order and unchanged, but for each `.include` path, made absolute
  (kit.py, `_model_section`). The reason is cost: ngspice 45's `.lib` reads the files included by
  every section of a library file before it keeps the one asked for (a library whose second
  section includes a missing file fails to load when its first is asked for), and the kit's file
  has 17 sections. Measured on this machine (a deck that loads section ss and runs one `op` of inv_8):
  5.96 s of CPU with `.lib` on the kit's file, 0.48 s with the section's lines as a file of their
  own, the same output voltage to seven digits. `tests/test_model_section.py` compares the
  section's lines with the kit's at all five processes and runs one a21oi_1 transient both ways,
  every printed time point equal at 15 digits. This is a stated deviation from the plan's letter
  (architecture, Decks and runs: `.lib` on the kit's file itself); the models and the statements
  that load them are the kit's. The second simulations of the tests (tests/cases) still load the
  kit's file itself.
- Batch decks (capacitance and transfer curves): one per cell for capacitance, one per cell for
  transfer curves. Each deck loads its models once (above), sets `.temp`,
  `.option reltol=1e-4`, `set num_threads=1` and `set rndseed=1`; all its entries run nested in
  its `.control` block (`alter` of the sources and the load, `destroy all`, then the analysis and
  its `meas`).
- NLDM runs go through pipe sessions (below): each cell at a corner has one pool of sessions of
  `tran_circuit.sp`, at most one per worker, started as runs need them and kept across its pins,
  side states, grid points, centre checks and refinement passes until the build ends, so the
  models load once per worker and cell (and after every 2000 transients, below) rather than once
  per pin and pass (the batch runner before this: 46 loads on the ss_125C_1v60 build of inv_8
  and a21oi_1).
- Per-entry status: each entry echoes `ENTRY key`, then `STATUS key <plot name>`, `TEND key <last
  time point>` and one `MEAS key name value` per measure. An entry fails alone when its ENTRY line
  never appears, an ngspice error line (error, fatal, timestep too small, singular matrix, no
  convergence, interrupted, aborted) falls inside it, its plot is not a fresh `tran` or `dc` plot,
  its last time point falls short of `tstop`, a measure is missing or not a number, or its curve
  (an ngspice raw file written with `write`, read with spicelib's RawRead) is missing, garbled or
  empty, or the measurement's own test of its measures fails (NLDM: the
  output settled on its rails). ngspice 45 exits 1 when the deck's last analysis aborted; the
  entries that finished before it keep their own complete status (tests/test_f6_nonconverging.py
  runs the aborting entry first and last).
- Counted retries: failed entries, and only they, run again in a new deck that changes one stated
  option, written into the deck's comment line and kept with the entry's result. NLDM: first the
  settling windows four times as long, then `method=gear`. Capacitance: `method=gear`. Transfer
  curves: `itl1=500`. An entry still failing has no value; its reason is kept. Nothing is ever
  written in its place.
- Cache key: SHA-256 of the filled deck text (which holds no path of the project: the netlist is
  included by name from the run folder), the included netlist text, a content hash of every file
  under `libs.tech/combined`, the ngspice version and the measure parser's version. Stored values
  are the parsed measures and curves; a deck is stored only when all its entries are ok.
- Worker pool: the cores in `os.sched_getaffinity(0)`, capped by the quota of the cgroup's
  `cpu.max`; one run folder per worker, made fresh for each process so that two builds in one
  project never share a folder, and at most one ngspice per worker, each run as
  `ngspice -b -o ngspice.log deck.sp` (a thin subprocess call; the log keeps ngspice's messages in
  order) with `OMP_NUM_THREADS=1` and `num_threads=1`.
- Pipe sessions (pipe.py), for the NLDM runs and for searches whose next run depends on the last
  (the noise-immunity searches of the build and of the own checks): `ngspice -p circuit.sp` in a
  run folder of its own loads a
  circuit deck with no `.control` block once, then takes each transient as a block of commands on
  its standard input (`destroy all`, the `alter` lines, `tran`, `print` of the plot's last time
  point and the asked vectors with `numdgt` 15; `echo` and `meas` keep six or seven digits, too few
  for a slope from two runs 4 mV apart), closed by an echoed sentinel. A block fails alone on an
  ngspice error line, a plot that is not a fresh `tran` plot, a last time point short of `tstop` or
  a value that is missing or not a number (F6); counted retries with `tmax` a quarter as long, then
  `method=gear`. A session whose ngspice stopped is started again, counted as a model load. Each
  block's values (or its failure) are cached under the session's key (the circuit text, included
  files, model tree hash, ngspice and parser versions) and the block's text, one JSON-lines file
  per session key (shared by the sessions of a pool); a session whose blocks are all cached starts
  no ngspice. Every ngspice start and every transient holds one of the runner's CPU slots (one per
  worker) while ngspice works, so batch decks and sessions together never run more ngspice at once
  than there are workers.
- A block's commands reach ngspice as few input lines as it can take them: consecutive commands
  joined by ` ; `, a command that names a variable (`echo STATUS $curplot`) on a line of its own,
  since ngspice expands a line's variables when it reads the line. In pipe mode ngspice spends
  about 0.2 ms of CPU on each input line it reads (by `strace`: a read of /proc/meminfo and one of
  /proc/self/statm a line), against about 0.02 ms on a command inside a line, and it reads its
  input one byte at a time (a `pselect` and a `read` for each character). Measured while this was
  written on 2000 transients of an a21oi_1 noise session at ss_125C_1v60 (27 commands each): 37.1 s
  of CPU one command a line, 24.1 s joined, every printed value the same. So a block is also kept
  short: one `print` of all its values, and the samples around the noise output's extreme taken
  by index (`v(y)[ia]`); on the same 2000 transients (joined) 36.4 s of CPU with eleven prints and
  the samples picked by masking (`vecmax((vector(length(time)) eq ia) * v(y) - (vector(length(time))
  ne ia) * 1e9)`, the form before), 27.4 s by index, 25.6 s with one print, all 22000 printed values
  the same. `commands.sp` holds the lines as sent.
- A session's ngspice is started again after 2000 transients (a counted model load). With one
  command a line, each transient of a long session cost more than the one before (a noise run 29
  and 36 ms after 1000 and 2000 transients), in proportion to the lines a block sent. The same
  2000 noise transients replayed (wall seconds of the second, third and fourth 500, one process a
  core): 9.9, 11.0 and 12.3 one command a line; 7.7, 8.1 and 7.2 joined. With joined lines the
  growth is no longer seen in the build either: the bench's CI corner of commit c4d36a7
  (4 cores each, side by side) took 1016 s of ngspice CPU for its noise runs with a restart every
  2000 transients and 1053 s with one every 500. A transient's values do not depend on what its session ran before (the same run before
  and after 300 others gave the same 15 digits), so restarts change no value.
- A run may end early at a stop condition (`stop when v(node) lt|gt value`, the NLDM runs):
  ngspice then prints that the condition was met and the analysis was interrupted, which is that
  run's expected end; any other error line still fails it, and its end time may fall short of
  `tstop` only where the condition holds at its last time point (the block prints it). The block
  clears breakpoints and saves (`delete all`), sets its saved vectors and its condition before the
  `tran` and clears them after it, so no condition outlives its run.
- The build log and `results.json` count decks (and pipe sessions), cached decks and
  transients, model loads, transients, DC sweeps, retried and failed entries, ngspice CPU seconds
  (from `wait4`) and wall time.

## 3. Time step

- `tmax` is 1/50 of the fastest edge of the run, never below 1 ps: the run's full-swing input
  ramp and the output's expected full-swing edge of the kind the run makes (its 20-80% slew over
  0.6; the fastest over the timing group's states). The output edges of a grid point come from a
  pilot run whose `tmax` follows the input ramp alone; where the edge-tied `tmax` of both runs
  of an entry equals the pilot's (the output edge is no faster than the ramp, or both give the
  1 ps floor), the measured runs would repeat the pilot's exactly, so its figures stand;
  elsewhere the entry runs again and pilot values are never written. A later point (centre,
  probe, added grid point) takes the fastest measured edges of the grid points around it. The
  `tran` step is the same value. `reltol=1e-4` in every deck. Until the NLDM runs moved to pipe
  sessions (one run per output edge), `tmax` was the entry's: both ramps and the faster output
  edge of both kinds; on a21oi_1 B1 at ss_125C_1v60 the two rules' written values differ by at
  most 0.055% (0.54 of the 0.1%-or-0.1-ps goal of the cost issue), reports/bench.md.
- Why the output edge counts: on a21oi_1 B1 at ss_125C_1v60, 5 ns slew and 0.9 fF, `tmax` from
  the input ramp alone (167 ps) put `cell_fall` 25 ps away from a 4 ps step; the slow input with
  a light load gives a fast output edge. tests/test_f12_tmax.py compares the edge-tied step with
  1 ps runs at the four grid corners of inv_8 A at ss_125C_1v60 (0.5% or 0.2 ps), and at one
  point of a22oi_2 (B1 at the largest slew and the smallest load) in each of its three states.
  Listed miss: in the state A1=1, A2=0, B2=1 the edge-tied `cell_fall` there, -12.06 ps, lies
  0.216 ps from the 1 ps run's -12.28 ps (bound 0.2 ps; the entry-wide `tmax` gave the same
  figure); the test marks it as an expected failure, and it stays until the rule is revised.
- The rule comes from a probe on inv_8 at ss_125C_1v60 that compared `tmax` of 1 ps, 20 ps and
  100 ps, with `reltol` 1e-3 and 1e-4. At 20 ps with `reltol` 1e-3 the output slew at 0.5 fF came
  out 5.5 ps, against 4.4 ps at 1 ps. That is why the floor is 1 ps; `reltol` 1e-4 was chosen
  from the same probe.
- `tstop`: the input's edge starts at 50 ps and is followed by a settling window of 1 ns plus
  12 ns times the load over the cell's largest shipped load; the run ends earlier at its stop
  level (section 4), and `tmax` holds only up to there.

## 4. NLDM timing

Shepard and Narayanan, §3, set noise analysis beside static timing analysis, whose waveforms are
saturated ramps, and drive the gate simulations with worst-case assumptions. The NLDM tables are
that timing side, and the slowest side state is their worst case.

- Driver waveform: an ideal straight ramp at the related pin whose full swing lasts
  slew / slew_derate_from_library / ((upper - lower) / 100) for the header's slew thresholds.
- Two transients per entry, one per output edge, each from the DC operating point with the pin
  on its starting rail (the rail before one edge is the settled state after the other): the pin
  ramps up in one run and down in the other. Delay from the input at
  `input_threshold_pct_rise/fall` to the output at `output_threshold_pct_rise/fall`; slew between
  the slew thresholds, times `slew_derate_from_library`. The load is a capacitor on the output,
  set per entry. A run ends at its stop level, past the output's last slew threshold by half the
  way from it to the final rail (0.1 vdd on a fall, 0.9 vdd on a rise for 20-80% thresholds),
  at the first time point after the input has crossed its delay threshold where the output is
  past that level: every measure lies before it. With a slow ramp and a fast output the output
  can pass the level before the input's threshold (a negative delay), which the delay's measure
  needs, so the stop waits for the input's crossing (a known time: the ramp is straight). Before
  this it waited for the ramp's end; the values are the same (the same time points up to the
  stop), the runs of slow ramps shorter.
- Stated deviation from the batch runner before the cost issue, which measured both edges in one
  transient (ramp up, settle, ramp down, settle): there the second edge started from the state a
  fixed settling window (1 ns plus 12 ns times the load share) left, in which the output was
  within 1% of its rail but an internal node of a series stack need not be. On a21oi_1 A1 and A2
  (the output's rise through the A pFET and the B1 pFET in series) the node between them had not
  settled: at slew 0.63 ns and 0.5 fF the batch runner's `cell_rise` was 0.2255 ns with its 1 ns
  window, 0.2280, 0.2303 and 0.2324 ns with windows of 4, 16 and 64 ns (all at a 1 ps step),
  moving towards the 0.2370 ns of the run from the DC operating point; `rise_transition` 0.1129,
  0.1109, 0.1091 and 0.1076 ns towards 0.1044 ns. The DC start is the settled state before the
  edge and does not depend on a window length; on the CI corner's build of inv_8 and a21oi_1 the
  two runners' tables differ beyond 0.1% or 0.1 ps only in `cell_rise` and `rise_transition` of
  a21oi_1 A1 and A2 (up to 5.3% and 7.5%), and within it everywhere else (reports/bench.md).
- Side states: every assignment of the other inputs under which the output follows the pin,
  enumerated from the shipped `function`; each state's sense comes from the function. States of
  one sense form one timing group.
- Each entry of `cell_rise` and `cell_fall` is the slowest state's value at that point (ties: the
  larger state name); `rise_transition` and `fall_transition` come from the run of the state that
  set the matching delay.
- Settle check: where each run's input edge starts, the output must lie within 1% of vdd of the
  rail its sense expects (so the rails before, between and after the two edges are all checked,
  from DC), and at the run's end it must be past its stop level (the edge completed within the
  window). It runs on each run's values inside the session, so a miss is retried with the
  settling window four times as long, then with `method=gear`, before the entry fails.
- Grid: the cell's shipped grid first, every state at every grid point. Then at the centre of
  every grid interval (both axes' midpoints) the states are run that set some table at the four
  grid points around it (the slowest state at the centre is taken to be one of them), and the bilinear interpolant of each table is compared with the
  direct value. Where it misses half the bound (2.5% or 1 ps, whichever is larger), the
  midpoints of the interval's edges are run (one pair along each axis): the axis whose
  one-dimensional interpolation misses gains the interval's midpoint; both axes gain it where both
  miss or where neither does (the miss is in the cross term). At most 3 passes; a (slew, load)
  point already run is never run again. A first version chose the axis from a quadratic through
  neighbouring grid points; near 0.5-1 fF at slow slews the delay grows like the square root of
  the load, the estimate picked the slew axis each time, and a21oi_1 B1 still missed after 3
  passes.
- After the last check a group whose worst centre error exceeds the full bound (5% or 2 ps) leaves
  its cell out of the Liberty whole, named with table, slew, load and error; a failed entry in any
  of the cell's decks does the same. The build then exits non-zero.

## 5. Pin capacitance

Shepard and Narayanan, §4, model receiver inputs as capacitances in the interconnect analysis;
this is the capacitance a receiver input presents.

- Charge over swing: one transient per (input, side state) ramps the pin up and down at the
  measurement point; the charge delivered by the pin's source from the start of each ramp until
  the next edge (the settling window included), divided by vdd, is that edge's capacitance. It
  includes the Miller charge of the switching stage. The output must settle within 1% of vdd.
- Per pin, `rise_capacitance` and `fall_capacitance` are each the largest over the states (each
  naming its state in `results.json`); `capacitance` is their mean.
- Measurement point: the middle slew of the cell's shipped `index_1` and the lightest load of its
  `index_2`.
- Own check (`stray-pulse check`, capacitance): a second method, a 20 ns ramp up and down (far
  slower than the build's), charge over swing on the lightest load of the written `cell_rise`
  grid, each edge the largest over the states of the written function; the written
  `rise_capacitance` and `fall_capacitance` each within 5% of its own edge. A Liberty whose
  `capacitive_load_unit` the checks' header reader does not know, whose `nom_voltage` or
  `nom_temperature` is not the corner's, whose output
  has no `cell_rise` table, or whose pin lacks a capacitance or holds one that is not a positive
  number fails the check with its reason, before any run.

## 6. DC noise margins

Shepard and Narayanan, §2.3, define NML and NMH from the unity-gain points of the DC voltage
transfer characteristic; §2.1 names the noise types (VL on a quiet low, VH on a quiet high).

- For each (input, side state) a `.dc` sweep of the input from 0 to vdd at 1 mV, and a second
  from vdd to 0, with the side inputs at the state's levels, writes Vout(Vin).
- dVout/dVin by central difference (one-sided at the two ends). Unity-gain points where
  |dVout/dVin| = 1, interpolated between samples. Exactly two, or the curve fails, named with the
  points found, and the cell is left out.
- VIL is the first unity-gain point from the low side, VIH the last. The state is inverting when
  Vout at the low end exceeds Vout at the high end (measured from the curve). Inverting:
  VOH = Vout(VIL), VOL = Vout(VIH). Non-inverting: VOL = Vout(VIL), VOH = Vout(VIH).
  NML = VIL - VOL, NMH = VOH - VIH.
- Per input, NML and NMH are each the minimum over its states from the rising sweeps, naming the
  state. The falling sweeps' margins are kept beside them in `results.json`.
- The report (reports/CORNER.md) gives NML and NMH per input with the state; the Liberty carries
  the worst levels as `input_voltage` groups (per input: the lowest VIL and the highest VIH over
  its states) and one `output_voltage` group per cell (the highest VOL and the lowest VOH over
  every input and state), with `vimin`/`vomin` 0 and `vimax`/`vomax` vdd, the swept range.
  OpenSTA 3.1.0 and Yosys read them with no warning (signoff's liberty check reads every build).
  A Liberty level pair cannot name a state, so per-state margins stay in the report.
- Own check (`stray-pulse check`, margins; design review R20): the written levels judged on value
  against the check's own deck, `check_dc.sp` (each input swept from 0 to vdd every 0.5 mV in
  each sensitising state of the written function, DC sources, reltol 1e-6), and its own
  unity-gain finder (the slope at each sample by a least-squares line over the samples within
  1 mV on either side, the points where |slope| = 1 interpolated between samples, exactly two).
  The check takes the same worst over states as the written levels mean and compares `vil`,
  `vih` of each input and `vol`, `voh` of each output with them, and the report's NML and NMH of
  each input (the least over its states) with its own, each within 5 mV. Run as `stray-pulse check
  CORNER --checks margins capacitance` with the check of commit 05e4ee2 on builds of commit
  914f666 (inv_8, a21oi_1, a22oi_2; the build's code is the same at both), the worst of the 38
  figures was 0.018 mV at ss_125C_1v60 and 0.25 mV at tt_025C_1v80 (the report's NML of
  a22oi_2 B2 both times). The first
  version compared the build's falling sweep with its rising one, both from `results.json`
  through margins.py's finder: a static cell has no hysteresis, so they agreed to 1 uV and
  nothing written was judged (a Liberty with VIL and VIH exchanged passed).

## 7. Topology: states, classes, preconditioning

Shepard and Narayanan, §3.2.2 (restoring segments): "for a given input and given noise type, VH or
VL, other conduction paths in parallel with the one in question are preconditioned on except for
the transistor closest to the evaluate node, which will be noise equivalent to the input under
test." topology.py reads the cell's transistor netlist and applies that rule.

- Channel-connected components join devices through source and drain nets, never through VPWR,
  VGND or the bulk nets; the stage driving the output is the component holding the output net.
- For an input that gates the output stage and a noise type (VL: quiet low, rising pulse, the
  NMOS pull-down in question; VH: quiet high, falling pulse, the PMOS pull-up; the paper's §2.1),
  the simple paths of that network from the output to its rail are listed, fingers with one gate
  between the same two nodes counting as one device. The paths through the input's device are held
  on; every other path is held on except its device nearest the output, which is held off and is
  noise-equivalent to the input. The input and those devices' inputs form the noise equivalence
  class; the levels so set are the preconditioned state. An input nothing sets takes its level
  from the first sensitising state that fits. Levels that conflict, a state that does not
  sensitise the input, or an input that reaches the output through another stage raise an error
  naming the case: nothing is guessed. For a21oi_1 this gives the paper's Figure 7 classes:
  {A1, B1} for VL (A2 on, B1 off) and {A1, A2} for VH (B1 on, A2 off); B1 VL holds the A1-A2 stack
  on but A1, nearest Y, off.
- Derived for inv_8, a21oi_1, a22oi_2 and nand3_2. mux2i_1's data inputs give a conflict (the
  parallel path asks for the other level of S), and mux2i_1 S and ebufn_2's inputs reach the
  output through an inverter: these are reported as not derived.
- `tests/cases/noise_classes.toml`, labelled by reading each netlist, states the expected state,
  class, paths and parallel paths of every cell, input and noise type of the six cells;
  `tests/test_topology.py` compares the derived cases with it. The own checks of section 9 take
  their side-input levels from that file, never from topology.py.
- The report lists every sensitising state with its sense from the function beside the sense
  its rising `.dc` curve showed, and the classes and preconditioning of every case.

## 8. Noise immunity

Shepard and Narayanan, §2.3 (noise tolerance) and §3.2.2: the height of a noise pulse a gate
tolerates depends on its width; the paper's noise tolerance is the DC noise margins (unity-gain
points of the transfer curve) generalised to pulses, and a static noise analysis compares each
pulse with such a curve.

- Per pin (design review F1): the triangle is on the timing group's related pin alone; the other
  inputs sit at the preconditioned state of section 7. `noise_immunity_low` is the VL case (the
  pin quiet at 0, the pulse rising), `noise_immunity_high` the VH case (quiet at vdd, falling).
- Pulse: a symmetric PWL triangle from the quiet rail (never `pulse`); height h is its departure
  from the rail in volts, width w its width at half height, so its base lasts 2w.
- Criterion (design review R8): P(h) is the output's peak departure from its quiet rail, towards
  the other rail, for the triangle of height h at (w, load): the pulse transfer characteristic
  (the paper's Figure 7). The failing height is its first unity-gain point, the smallest h at
  which dP/dh reaches 1; above it the stage amplifies the noise. dP/dh is the central difference
  (P(h + 2 mV) - P(h - 2 mV)) / 4 mV of two transients (delta 4 mV, `bench.SLOPE_DELTA_V`). The
  written value is the lowest height on the grid k * vdd/1024 whose slope was seen to reach 1,
  the height one step lower having a slope below 1. The first version's criterion (the output
  past the header's 50% threshold) is withdrawn: between the two points the peak rises with the
  DC gain, and no propagated table can be interpolated across that front. The same words stand
  in the Liberty comment above the noise templates.
- "Fails at h" means that a crossing exists at or below h, and is never read from the slope at
  one height (R11): a slope of 0.8 at h says nothing of a band of slope above 1 lower down.
- Search of an entry (immunity.py, `find`):
  - Neighbours' bracket (R13): the known entries give, by monotony (the failing height falls with
    width and rises with load), a height with no crossing beneath it (the largest lower end of
    the entries at a wider pulse on a lighter load) and one at or above a crossing (the lowest
    upper end at a narrower pulse on a heavier load), and a guess of the crossing (bilinear
    inside a known cell, else kA + kB - kC from the narrower width, the lighter load and their
    corner). Probes of the slope close the bracket to one grid step, the first at the guess; the
    second steps by the neighbours' change of slope per grid step, later ones by false position
    between the bracket's measured ends, and a plain halving wherever two probes have not halved
    the bracket, so it closes within 30 probes. The ends the result leans on are measured: below
    1 at the lower, at least 1 at the upper (checked, not assumed). An end on the wrong side
    sends the entry to the sweep and is counted ("contradicted").
  - Sweep from 0 where no bracket holds: P every vdd/16 rising until a secant reaches 1 (between
    two heights whose secant is at least 1 the slope reaches 1, by the mean value theorem). A
    secant below that interval that is a local maximum of at least 0.5 may hide a band of slope
    >= 1 narrower than two sweep steps: the intervals around it are swept again every vdd/128
    (R11). The first interval whose secant reaches 1 gives the bracket: its upper end where the
    slope there reaches 1, else the point of largest slope inside it (golden sections) where that
    reaches 1; its lower end, stepped down by vdd/128 while the slope there is at least 1.
  - No unity-gain point within the rails (R9): where no secant and no probed slope reaches 1,
    the entry is the height of the largest slope among the slope's interior maxima and vdd: vdd
    where the slope rises to the end, else the maximum found by golden sections over the three
    intervals around the largest secant where that secant is at least 0.5 (near a fold), and the
    middle of the largest secant's interval (the sweep's resolution, vdd/16) where it is below
    0.5: far from a fold the height only has to say that nothing fails. Such entries are listed;
    those written as vdd are one-sided in every check (R4), those written below vdd read as any
    other height (the Liberty says "no unity-gain point" only by vdd). As the largest slope
    passes through 1 with width or load, the first crossing and that height are meant to meet,
    so that the table has no jump at such a fold (where they did not: the next bullet). Deviation from R9: a slope largest at
    h = 0 and falling from there is written as vdd, not as a height near 0, which would say that
    every glitch fails (a21oi_1 A1 VH at ss_125C_1v60, 10 ps, 3.4 fF: P peaks at 27 mV near
    1.2 V, its slope 0.036 at 0 and falling; a build run while this was written). And where an
    entry at a wider pulse on a lighter load has no unity-gain point, none is here either
    (monotony): the entry is vdd once its own slope at vdd is below 0.9 (measured), with no
    sweep for the largest slope's height. So the largest slope's height is searched only at the
    edge of the region with no unity-gain point, where R9 needs it.
  - Beside the fold (R9 as revised, a stated deviation): where the largest slope lies between
    0.9 (`FOLD_NEAR`) and 1, the entry is written at the lowest height of the run of slope at
    least the largest minus 0.005 (`FOLD_EPS`) that holds down from the largest slope's height
    (`_plateau_start`: stepped down every vdd/32 while the slope holds, then bisected to one
    grid step, about 18 transients). The reason is measured: a21oi_1 A2 noise_immunity_low at
    ss_125C_1v60 has, at widths near 63 ps and loads near 2.3 fF, a slope that rises to a
    plateau at 1.00 +/- 0.01 from about 1.45 V up to vdd (a probe of that point's P(h), 5 mV
    pairs every 50 mV, while this was written). On the fold's one side the first crossing is at
    the plateau's start (1.445 V), on the other the largest slope sat at vdd and the entry was
    written vdd: a jump of 0.15 V at the front. Its centre checks chased that jump for 16
    passes (a 67x48 grid, still 1.07 of the bound: a build of commit fbbbac9 with only its pass
    count raised to 16, run outside the repository while this was written). The plateau's start meets the crossing to 0.005
    over the slope's rise (35 mV there, below it: on the pessimistic side; written below vdd,
    the entry's cells are judged two-sided, in the centre checks as in the own checks); on a
    peaked fold (a Gaussian slope of largest 0.99, 0.2 V wide) the
    entry lies 14 mV below the largest slope's height and 6 mV from the crossing at 1.01
    (tests/test_immunity.py). The monotony shortcut leans only on entries far from the fold
    (`far_from_fold`: largest slope below 0.9, or secants below 0.5): next to an entry beside
    the fold an entry is swept and searched itself. The propagated tables keep the largest
    slope's height as their anchor (section 10); where the immunity table takes such a column's
    search as a seed, it finds the run's start in its own session.
- Each search's notes (bracket broken, band swept again, no unity-gain point) go to results.json.
- h = 0 first (F5): the first entry of every load column runs h = 0 alone, and the output must stay
  within 1% of vdd of its rail at its extreme and at the end; otherwise the table fails.
- Window of a run: `tmax` 1/50 of the pulse width, never below 1 ps; the window after the base is
  0.02 ns plus 0.2 ns times the load over the cell's largest load (a probe on 18 points of inv_8
  A VL and a21oi_1 A1 VH gave the same entries as with 0.1 ns plus 0.5 ns, in half the ngspice
  time on inv_8: a transient costs about 0.1 ms of ngspice a time point). A run counts only where the
  output has come back from its extreme by a quarter of its peak departure (or sits within 1% of
  vdd of its rail) at the end, so the peak was seen; otherwise it runs again with windows 4, 16
  and 64 times as long (counted); past the last the table fails. A single pulse drives the output
  one way and then the quiet input pulls it back, so once the output turns the peak is over.
- Width axis (F10, R12): widths double from the cell's smallest NLDM slew (0.01 ns for these
  cells), at most 28 times; a load column ends where two successive failing heights with a
  crossing are equal on the grid, the table's axis at the largest such width over its loads. At
  the last width every written height with a crossing is compared with the unity-gain input of
  the `.dc` transfer curve of the same pin and state, taken with the same 4 mV central difference
  (margins.py, `unity_at_delta`): VIL of the rising sweep for VL, vdd - VIH of the falling sweep
  for VH. Tolerance, the sum of the stated resolutions: the end rule's residual (successive
  heights equal on the grid: up to one grid step; the failing height closes on its limit roughly
  as 1/w, so the remaining distance is about the last difference), the bisection step (the
  crossing lies within one grid step below the written height) and the `.dc` sweep's step (1 mV):
  2 vdd/1024 + 1 mV, 4.125 mV at 1.6 V. A miss leaves the cell out; the report gives the
  difference in mV per table.
- Loads: the cell's shipped NLDM load axis (index_2).
- Centre checks: at the centre of every grid interval a search is run and compared with the
  bilinear interpolant; where it misses half the bound (2.5% of the direct height or 10 mV,
  whichever is larger; one-sided where a corner of its cell is written vdd; no error
  where the centre itself has none, since the cell fails at no height there), the midpoints of
  that cell's four edges are run and the axis whose one-dimensional interpolation misses there
  gains its midpoint (both where both miss or neither does), as the NLDM refinement does. The
  passes stop when no centre misses half the bound ("converged"), at most 16 (`MAX_PASSES`, a
  count). A table whose passes end on the count with a centre still past half the bound has not
  converged: the build names it and leaves its cell out, whether or not that centre is past the
  full bound (5% or 20 mV), and exits non-zero. Each pass's worst centres (five, worst first),
  the distance in width from each to the nearest entry with no unity-gain point at a load of
  its cell, and the axis its cell split are kept in results.json and tabled in the report.
- Runs: every run of a table goes through one ngspice session in pipe mode (pipe.py,
  `glitch_circuit.sp`): the models load once per table, each run is a block of commands (alter
  the load and the pulse, `destroy all`, `tran`, print the output's extreme and end value at full
  precision), and each block's values are cached (section 2). The run folder's `commands.sp`
  repeats a session by hand: `ngspice -p circuit.sp < commands.sp`.
- One sweep, both tables (design review R8, R13): for an arc whose propagated tables are built
  (section 10), the propagated columns are searched first, each by the full sweep from 0 (every
  vdd/32, or over the table's height axis with every vdd/16 added) with the band rule and the
  bisection above, and the arc's immunity table is built after them with every column's search
  as a seed (`immunity.build_table` with `seeds`): where its grid meets a column it takes that
  search as it is, counted there, and no run is made twice; its other entries are its own
  searches as above (the neighbours' bracket, the sweep from 0 where none holds), in its own
  session. So full sweeps are paid only for arcs whose propagated tables are built, and
  neighbour brackets serve the immunity-only arcs (R13). Where the propagated width axis ends
  before the immunity table's (section 10, Axes), the immunity table goes on to its own end (F10)
  with searches of its own. CI builds no propagated table (section 10), so there every immunity
  table, inv_8 A's two included, is built by its own searches alone; `make pilot-sample` builds
  inv_8 A's two from the seeds. Tests:
  `tests/test_immunity.py::test_seeded_search_is_taken_as_it_is_and_runs_nothing` (a seeded
  point is the seed's Search as it is, no transient run, no search of its own counted),
  `test_noise_and_propagation_hands_the_columns_searches_to_the_immunity_table` (the immunity
  table built after the propagated one, with its searches as seeds), and
  `tests/test_propagation.py::test_build_table_passes_on_a_synthetic_cell` (the seeds are the
  columns' searches, one at every grid column).
- Liberty: `noise_lut_template` (`variable_1 : input_noise_width; variable_2 :
  total_output_net_capacitance`) per grid size, and `noise_immunity_high` / `noise_immunity_low`
  in each timing group after its NLDM tables; OpenSTA 3.1.0 and Yosys read them with no warning
  (signoff's liberty check).
- Built at the missing corner in CI for the fixed noise sample (inv_8 and a21oi_1 at
  ss_125C_1v60); `stray-pulse build --noise-cells` builds others: a22oi_2's are built by the
  named run below, outside CI, and recorded in reports/ss_125C_1v60.md. The validation build
  runs `--no-noise` (CI budget), so the tt_025C_1v80 tables stand on signoff/pending.
- `reports/immunity_curves.py` draws one table's curves (height against width, one curve per load)
  from a build's results.json.

### Convergence of the centre checks

Measured first, on the rule of 3 passes: `stray-pulse build ss_125C_1v60 --noise-cells inv_8
a21oi_1 a22oi_2` at commit fbbbac9, cold, on 6 cores, outside the repository (its per-pass
records are in that run's results.json, and the report's pass table shows them for any build).
Five of a22oi_2's eight tables ended their 3 passes past the bound:

| table | worst centre per pass (of the bound) | last pass: width (ns), load (pF) | table, direct (V) | to no unity-gain point (ns) | split of the worst cell, passes 1 and 2 |
|---|---|---|---|---|---|
| a22oi_2 A2 noise_immunity_low | 1.72, 0.94, 1.40 | 0.2, 0.02036 | 1.221, 1.141 | 0 | width, width |
| a22oi_2 A1 noise_immunity_low | 1.80, 1.07, 1.13 | 1.6, 0.1531 | 1.144, 1.083 | 0.48 | both, both |
| a22oi_2 A1 noise_immunity_high | 1.76, 1.31, 1.11 | 0.28, 0.01696 | 1.311, 1.242 | 0.04 | both, both |
| a22oi_2 B1 noise_immunity_low | 1.71, 1.16, 1.08 | 0.56, 0.06116 | 1.217, 1.155 | 0.08 | width, load |
| a22oi_2 A2 noise_immunity_high | 1.72, 1.28, 1.04 | 0.8, 0.05095 | 1.284, 1.22 | 0.16 | both, both |

Over all eight tables, the 110 kept centre records past half the bound (the five worst of each
pass) were all optimistic (table above direct) and all lay beside the region with no unity-gain
point: in width, a median of a third of the centre's own width from an entry with none (at most
0.75 of it). That front runs diagonally, near w = 10 to 20 ns per pF of load, so the splits cut
both axes (37 of the records' cells), width (33) or load (6). The error fell by 1.1 to 1.7 a pass,
where a smooth surface falls by 4 a halving: the failing height has a fold there, and in a21oi_1
A2 noise_immunity_low a jump (below). inv_8's and a21oi_1's CI tables ended 7 of 8 on the count
too, with worst centres 0.65 to 0.92 of the bound.

What the count alone does (the same commit with only its count raised, outside the repository):
with 8 passes every table but one converged in 4 to 7 passes, on grids up to 60x43; with 16,
a21oi_1 A2 noise_immunity_low did not (1.07 of the bound on a 67x48 grid, its cells at a few
femtoseconds of width chasing one point): the jump at a slope plateau (the fold bullet above).

The rule now: the fold entries (above), the monotony shortcut only next to entries far from the
fold, one-sided centre errors only where a corner is written vdd (as the own check reads the
Liberty), up to 16 counted passes, and a table ended by the count fails the run. The named run,
`stray-pulse build ss_125C_1v60 --noise-cells inv_8 a21oi_1 a22oi_2` at commit 8b61831, cold,
with `stray-pulse check ss_125C_1v60` after it in its own folder (reports/ss_125C_1v60.md, its
section on noise tables built outside CI): every one of the 16 tables stopped because no centre
missed half the bound, in 2 to 7 passes (a22oi_2: 4 to 7; worst centres 0.15 to 0.49 of the
bound). Their cost before and after, table by table: reports/noise_cost.md (`python
reports/noise_cost.py`): CI's eight tables take 79872 transients against 52225 (1.53 times) and
852 s of their sessions' ngspice CPU against 468 s (1.82 times), a22oi_2's 92355 against 52942
and 1538 s against 755 s; the grids grew where the front is (inv_8 A low 32x15 to 41x21,
a22oi_2 B1 low 31x14 to 44x27) and shrank nowhere. The rise in CI's transients is what
convergence costs: 7 of CI's 8 tables had stopped on the count with centres past half the bound.

## 9. Own checks of the noise-immunity tables

check_immunity.py reads the written Liberty (its own units), the kit's netlists and
tests/cases/noise_classes.toml, and runs its own circuit (`check_glitch_circuit.sp`) in its own
pipe sessions; it never reads the tool's tables, searches, decks or topology.py. It has its own
definitions of the same criterion: the slope over 6 mV (transients at h -/+ 3 mV), heights on the
grid k * vdd/1000, a sweep from 0 every vdd/25 with its own band rule (a secant local maximum of
at least 0.4 swept again every vdd/200), bisection on the slope to one grid step, the largest
slope found by golden sections where no secant reaches 1. Its window: `tmax` = max(1 ps, w/50),
the pulse after 10 steps of `tmax`, `tstop` = start + 2w + ALLOW w with ALLOW 2, then 16, 128 and
1024 (counted) until the output is back from its extreme by half its peak departure or within 1%
of vdd of its rail; the input's own extreme is read back and must be the pulse asked for. So a
wrong unit cannot make a run last hours (F8).

- Unseen points (F3): per table, points at 1/3 and 2/3 of intervals, never at the centres the
  refinement ran: a walk that visits every width and load interval once with alternating
  fractions, plus the last interval of both axes at all four fraction pairs. At each, the check's
  own search; two-sided error |table - direct| at most 5% of the direct height or 20 mV,
  whichever is larger. One-sided (only an optimistic table counts) where a corner of the point's
  interpolation cell is written as vdd (R4); where the check's own search finds no unity-gain
  point within the rails the cell holds every height, no table value is optimistic, and the
  point is named one-sided with the check's largest slope and its height. A gate: it fails CI
  when missed.
- Width axis (F3, F10): at a checkerboard of grid points, the narrowest width that fails at the
  tabulated height, by geometric bisection on width from [0.95 w, 1.05 w] (where its ends behave
  the width is within 5% by those two decisions, and one halving places the reported figure
  within 2.5%; else widened to [w/2, 2w] and halved to the same ratio); within 5% of the axis
  value. "Fails at h": a slope
  >= 1 at h proves it; otherwise the check's sweep from 0 up to h decides (R11). The sweep's
  last interval ends at h and is never shorter than the slope's spacing (6 mV): a point of the
  sweep less than 6 mV below h is left out (`_below_top`). A secant over a shorter span reads the
  runs' numerical noise: at a21oi_1 A1 noise_immunity_high, ss_125C_1v60, w = 1.216 ns, 1.3 fF,
  the secant over the 1.8 mV from 0.856 V to the tested 0.8578 V was 1.0103 where the slopes over
  6 mV are 0.91 to 0.97 (the check's own runs, a probe while this was written), and it failed the
  grid point at 1.28 ns on a width of 1.19 ns, 6.89% (the first build whose refined grid put that
  point on the checkerboard, commit 80b00c8, outside the repository). Points where a 5%
  width change moves the table's height by less than 2 of the check's grid steps (flat tail),
  points at or beside an entry written as vdd (clipped head) and points where the check finds no
  unity-gain point are named as not checkable.
- Before any width search (F8), on value: the check's own failing height at the Liberty's first
  width (lightest load) and last width (lightest and heaviest loads) against the table's entries
  there, and at twice the last width against the last (the axis ends on the settled tail), each
  within 5% or 20 mV. With the check's own delta and grid its settling width no longer matches the
  build's to 5% (the settle point moves by a doubling), so the pre-check compares heights, not
  settling widths; a width axis 1000 times off fails at the first width in seconds.
- The log prints every failure, and per check the counts and the first five one-sided and
  not-checkable lines; every finding's line is in the build's checks.txt.

## 10. Propagated noise

Shepard and Narayanan, §3.2.1: a noise pulse at a gate's input propagates to its output reduced
or amplified, and a static noise analysis carries it from stage to stage; a table of the output
pulse against the input pulse is what that carrying needs.

- Built on request: `stray-pulse build CORNER --propagation` builds the tables of every input of
  the built cells, `--propagation a21oi_1:A1:VL` (or `A1:VL`) only those named; without the flag
  no propagated table is built. CI builds none: `make test`, `make lib` and `make fault-build`
  run `stray-pulse build ss_125C_1v60` without `--propagation`, and the manifest's CI subset
  holds no propagated table (section 13). The planned CI sample (architecture, CI and budgets;
  design review R13), inv_8 A VL and VH at ss_125C_1v60 (the Makefile's `PROPAGATION`), is
  measured by `make pilot-sample`: a build of inv_8 with `--propagation inv_8:A:VL inv_8:A:VH`,
  `stray-pulse report --pilot --pilot-tag inv_8` (reports/propagation_pilot_inv_8_ss_125C_1v60.md)
  and the curves (reports/propagation_inv_8_ss_125C_1v60.png, inv_8 A VL). It is not part of CI
  and stands on signoff/pending `req5-propagated-noise` with its measured cost: at the pilot's
  measured cost the two tables cannot fit CI's 45 minutes on 2 cores (the pilot subsection).
  Every arc's tables are built only on request.
- Per pin, as the noise-immunity tables (section 8): the same triangle on the timing group's
  related pin alone, the other inputs at the preconditioned state of section 7.
  `propagated_noise_height_low` / `propagated_noise_width_low` are the VL case (the pin quiet at
  0, the pulse rising), `_high` the VH case, as `noise_immunity_low/high` (architecture,
  Propagated noise: `_high` and `_low` name the quiet level of the related pin).
- Quantity (design review R8). At one (w, load), P(h) is the output's peak departure from its
  quiet rail towards the other rail, at least 0 (section 8's P), and W(h) its width at half that
  peak: from the output's first crossing of the half level (the quiet rail moved by half the
  sampled extreme's departure) to its last crossing back, each linearly interpolated between the
  samples around it (immunity.py, `tran` with `width`, and `width_of`; a crossing clamped at an
  end of the run is an error of the run, never a width). A departure under 1e-4 x vdd (the
  decks' relative tolerance on a node voltage) has no half level the run resolves and is written
  with width 0; at h = 0 the entries are 0 and 0. The first version's quantity, the peak
  clipped at the departure of the header's output threshold (design review S1), is withdrawn:
  below the clip the peak rises with the DC gain's slope, so a front that moves with width needs
  widths about 3% apart (design review R8; "The first pilot", below).
- The anchor h_a: the failing height of section 8, the first unity-gain point of P, resolved
  further. The search's final one-step bracket on the vdd/1024 grid, with the slopes s_lo < 1 and
  s_hi >= 1 measured at its ends, gives the crossing by false position, k_lo + (1 - s_lo) / (s_hi
  - s_lo) grid steps, rounded to the nearest vdd/8192 (`anchor_height`); where the bracket starts
  at h = 0 (no slope measured there) its upper end. At and below h_a every entry is a direct run
  at its axis height. Above h_a the cell fails (as `noise_immunity` says), and the entry is a
  continuation, not the switched output's peak:
  - peak P(h_a) + (h - h_a): dP/dh is 1 at h_a, so the entry has a continuous first derivative
    across the front, and to first order it does not move when h_a moves (so the own check's
    anchor may differ from the build's by a step of either grid);
  - width held at W(h_a) (`WIDTH_CONTINUATION = "held"`), the output's width at the unity-gain
    point: Shepard and Narayanan, §3.2.2, whose recovery mechanism propagates the output at the
    unity-gain point for a class in violation. The peak is not held there (the paper's flat
    output): a flat cap leaves a ridge where the front moves with width (architecture,
    Propagated noise, a stated deviation).
- No unity-gain point within the rails (design review R9): where the slope has an interior
  largest value below 1, h_a is its height, which these columns always locate by golden
  sections (`find` with `exact_max`, never an interval's middle as an immunity-only entry far
  from a fold may be), and the peak is continued from it with that slope, the width held; as that
  slope passes through 1 with width or load, the first crossing and that height meet, so the
  table has no jump at such a fold. Where the slope rises to vdd, or falls from h = 0, every
  entry is direct up to vdd.
- A continuation out of range is a measured failure of its column, never floored: a continued
  peak past vdd by vdd, a fitted width at or below 0 by vdd (below), an anchor whose run has no
  width. Such a column's table is not written, its cell is left out, and the reason goes to
  `results.json` (`failures`) and the report.
- The width continuation (design review R10). The plan had the pilot measure two fitted forms
  and keep one (architecture, Propagated noise). Both are built and measured, but the written
  form is the held width, a stated deviation. The fitted forms: W linear in h, and ln W linear in
  h, each anchored at W(h_a) with its slope from an ordinary least-squares fit over the four fit
  heights h_a - j vdd/64, j = 1..4 (heights whose P is under 1e-4 vdd left out, at least 2 left,
  else no fitted form). Fixed fit heights, not the sweep's heights as the plan had them, so that
  every column and the own check fit the same stretch of the curve, and never two runs delta
  apart. They run for the pilot table of a build only (below), which at each centre check
  measures each form's worst width error at the centre points above their fronts (peak at least
  20 mV), as a share of the bound; a form that leaves the physical range at a grid column has no
  table there, and its columns are counted. Why held: a probe run while this was written, not
  committed (one load's columns on doubling widths with their midpoints: inv_8 A VL at 5 fF and
  0.1 pF, VH at 20 fF, a21oi_1 A1 VL at 5 fF, ss_125C_1v60), put the fitted forms' interpolation
  error across width at 3 to 490 times the width bound (the linear form reaching 0 below vdd on
  many columns) and the held width's at 0.35-0.77 of it; a build of the a21oi_1 pilot table with
  ln W written (commit ae74835, stopped after 2 passes) had its worst centre at 21.9 and then
  13.3 times the bound, mostly widths.
- The R10 gate: every column also runs its anchor one vdd/8192 step higher, h_a + vdd/8192
  (where that lies within vdd). The written form's change for that one step, at the higher
  anchor and at vdd (each form is monotone in h, so an end decides), as a share of half the width
  bound there (2.5% or 1 ps), must stay at or under 1, else the column fails (reported). With the
  held width this is the change of W between the two anchor runs. `results.json` keeps the
  worst, `step_worst`.
- One sweep, both tables (design review R8, R13): one ngspice pipe session per (arc, noise type,
  load) on the immunity tables' `glitch_circuit.sp`, so its blocks share their cache (section 2),
  kept across passes. Its first run is h = 0 (F5: the output within 1% of vdd of its rail); each
  width's column then runs the sweep from 0 every vdd/32 with the band rule (R11) and the
  immunity search's bisection to vdd/1024 (immunity.py, `find`; every run also reads W), the
  anchor run and the gate run (and, in the pilot, the fit heights). The columns that the
  refinement adds (centres, edge midpoints, new grid lines) sweep instead over the table's height
  axis with every vdd/16 added (`sweep_heights`), so their runs at the axis heights are entries:
  on a sparse axis a narrow band's interval need not be a local maximum of the secants, and the
  band rule is stated for the immunity sweep's spacing. Window: the immunity runs' (section 8),
  grown 4, 16 and 64 times (counted) until the output is back inside its half level; past the
  last the column fails. The arc's immunity table is built after its propagated tables, from
  their columns' searches (section 8).
- Axes (design review F14): index_1 the width at half height, doubling from the cell's smallest
  NLDM slew; each load's widths end where its failing height settles (as the immunity tables,
  F10) or where a column repeats the previous width's within half the bound
  (`columns_settled`: the peak at every vdd/32 height, and the width scaled by the widths' ratio
  where the peak is at least 20 mV; the pulse is then slow beside the stage, so the peak no
  longer depends on the width and the output width follows the input's, though the failing
  height may still creep on the vdd/1024 grid), whichever comes first; at most 28 widths, else
  the table fails (`tests/test_propagation.py::test_columns_settled_at_half_the_bound`). The
  table's width axis ends at the largest such width over its loads, and the other loads'
  columns are run up to it. So the propagated width axis starts as the immunity's
  and may end before it; the immunity table goes on to its own end with its own searches
  (section 8). index_3
  the load, the cell's shipped NLDM load axis to start with; index_2 the height, from 0 to vdd
  (design review F2 as revised by S1: a narrow, tall glitch that passes immunity has an entry),
  placed from the measured curves.
  Starting from {0, vdd}, the candidate height (k * vdd/512) nearest the worst point is added
  while any measured point of any grid column at or below its anchor, or its continuation at the
  vdd/32 heights above it, is off the interpolant through the column's values at the axis heights
  by more than half the bound: 2.5% of the peak or 10 mV, and 2.5% of the width or 1 ps where the
  peak is at least 20 mV (`place_axis`); at most 96 heights. Fill passes then run the axis heights
  at or below each column's anchor that it has not run (above it the continuation needs none),
  and the placement repeats, at most 3 times; a height axis that still misses the full bound
  leaves the cell out. Below an anchor, table values are read only from runs at the axis heights.
- Width and load: centre checks. At the arithmetic centre of every (width, load) grid cell a
  column runs and is compared at every axis height with the trilinear interpolant of both
  tables. A cell that misses half the bound at any height has the midpoints of its four edges
  run, and the axis whose one-dimensional interpolation misses there gains the cell's midpoint
  (both where both or neither do: the miss is in the cross term); the new grid lines' columns
  are run and filled; at most 6 counted passes (`MAX_PASSES`; why 6: the pilot subsection). A
  column that an earlier pass ran as a centre or an edge midpoint is filled with the axis heights
  added since before a later pass reads it (as a centre, an edge midpoint or a grid column), so
  every column a check reads holds a run at every axis height at or below its anchor;
  `tests/test_propagation.py::test_build_table_passes_on_a_synthetic_cell` runs `build_table`
  end to end on a synthetic cell, its sessions and runs stood in, and checks that no pass reads
  an unrun height (such a read raises), that spot entries are the columns' values (direct
  at or below each anchor, continued above) and that the seeds are the columns' searches. Each
  pass records its centre points past half the bound by kind (the peak above its column's
  front, the peak at or below it, the width) and those past the bound itself. A table whose
  last check misses the full bound (5% or 20 mV on peaks, 5% or 2 ps on widths where the peak
  is at least 20 mV) leaves its cell out, named with the point, table and direct values.
- Counts: every table records its transients, sessions started (each one model load), columns,
  passes, fill passes, wall time and transients per written entry, and each grid column's anchor
  (w, load, h_a, P(h_a), W(h_a), crossing or not). The first propagated table of a build is its
  pilot (design review F14), built first and alone so that its counts are its own; it alone runs
  the fitted forms' fit heights, and the report takes the full library's target from it. In
  `make pilot-sample` the pilot is the first of inv_8 A's two.
- Liberty: `propagation_lut_template` (`variable_1 : input_noise_width; variable_2 :
  input_noise_height; variable_3 : total_output_net_capacitance`) per grid size, and the four
  groups in each timing group after its `noise_immunity` tables; values one string per (index_1,
  index_2) pair, index_2 fastest, each over index_3. The comment above the templates (liberty.py,
  `PROPAGATION_COMMENT`) states the axes, P and W, h_a as the first unity-gain point of P
  resolved by false position to vdd/8192, the direct entries at and below it and, above it, the
  continuation: height P(h_a) + (h - h_a) (from the largest slope's height with that slope where
  P has no unity-gain point within the rails; every entry direct where the slope rises to vdd),
  width held at W(h_a) (Shepard and Narayanan, §3.2.2). OpenSTA 3.1.0 and Yosys read the groups
  with no warning (signoff's liberty check; `tests/test_left_out.py` reads a stand-in build's
  four groups with OpenSTA).
- Report: the report's propagation section and the pilot report (`stray-pulse report --pilot`,
  report.py) give per table the grid, the width form written, the fronts, each centre pass, the
  R10 gate, the three width forms' errors (the pilot's), the height placement, the counts and
  the failures, and the pilot report sets the pilot beside the first pilot's figures. The pilot
  report is reports/propagation_pilot_CORNER.md, or with `--pilot-tag TAG`
  reports/propagation_pilot_TAG_CORNER.md (a tag of letters, digits and `_`, with `--pilot`;
  any other exits 2 and writes nothing:
  `tests/test_report_propagation.py::test_pilot_tag_names_the_report`).
  `reports/propagation_curves.py` draws one table's curves (peak against input height, one curve
  per width, at one load) from a build's results.json, each failing height marked, the direct
  part solid and the continued part dashed; `make pilot` runs the pilot's build, its report and
  its curves, and `make pilot-sample` those of inv_8 A's two (above).

### The first pilot

The first pilot (design review F14), on the withdrawn clipped peak of design review S1, is kept
in the committed history (its pilot report as committed at 59074e8) and is not described here at
length. It built a21oi_1 A1 `propagated_noise_height_low` at ss_125C_1v60 in 3 centre passes,
the last on a 33x93x25 grid (widths x heights x loads), from 169241 transients and 5098 s of
ngspice CPU; its worst centre stayed at 1.42 of the bound, at failure fronts, so the table was
not written. Those figures led to design review R8.

### The pilot

The pilot on the continued quantity, reports/propagation_pilot_ss_125C_1v60.md (`make pilot`;
curves in reports/propagation_a21oi_1_ss_125C_1v60.png): `stray-pulse build ss_125C_1v60
--cells a21oi_1 --propagation a21oi_1:A1:VL` at commit a77cbcb, on 5 cores (taskset), with the
cache of earlier runs of the same table at commits e71a766 to 4ebe69f (one ended at its then 3
passes; the others were stopped before their end by two faults, of the passes' bookkeeping and
of memory, mended in d74096a and 4ebe69f, or by a restart); the cache keeps their transients.

- The table, a21oi_1 A1 `propagated_noise_height_low` and `_width_low`, was written: 6 centre
  passes on grids of 17x22x7, 29x22x12, 40x25x21, 52x26x33, 59x26x43 and 61x26x44 (widths x
  heights x loads); worst centre 4.03, 2.64, 1.60, 0.87, 0.56 and 0.49 of the bound; centre
  points past the bound itself 100, 25, 6, 0, 0, 0; in the last pass no cell missed half the
  bound. From the third pass on every miss was a width at or just below a front, where the
  output's width at half its peak has a narrow bump before it falls (the stage lingers near its
  unity-gain point); the continued peak met half the bound everywhere from the third pass on.
  The error fell about as the square root of the columns run (4.03 at 147 columns, 1.60 at 924),
  so passes, not a finer first grid, carry the cost; the propagated width axis ended at 655 ns
  (the columns repeating, `columns_settled`), where the immunity table's ran to 10486 ns.
- Cost: 6493 columns; 425471 transients in all (265597 run in 3614 s of ngspice CPU and 947 s
  wall on 5 cores, 159874 answered from the cache); cold, at the CPU per transient of those
  run, about 5790 s, 1.6 CPU-hours (an estimate); 6.1 transients per written entry of the
  69784-entry table; the arc's immunity table took 1040 of its entries from the columns' searches
  and made 191 searches of its own. At that cost the manifest's 34 tables a corner would take
  about 55 CPU-hours (an estimate, not a measurement).
- Width forms (R10), worst width error above the fronts at the last pass: held (written) 0.49
  of the bound, ln W linear 3.27, W linear no table (its width reached 0 below vdd at 932 of the
  6493 columns).
- R10's gate: the held width moved at most 0.02 of half the width bound for one vdd/8192 step of
  the anchor.
- Own check on the written table (`stray-pulse check ss_125C_1v60 --checks propagated-unseen`
  in that run's folder, at commit bb77b4a, which reads the pairs a build wrote): PASS, 113
  figures (68 peaks, 45 widths judged, 23 widths not checkable under a 20 mV peak), 40 of the
  judged points above their fronts; worst peak 3.3 mV (0.16 of its limit), worst width 0.252 ns
  at 136.5 ns (0.30 of its limit); 2628 transients. The check is not in CI (below).

The planned CI sample, inv_8 A VL and VH at ss_125C_1v60 (design review R13; `make
pilot-sample`), reports/propagation_pilot_inv_8_ss_125C_1v60.md and
reports/propagation_inv_8_ss_125C_1v60.png: `stray-pulse build ss_125C_1v60 --cells inv_8
--propagation inv_8:A:VL inv_8:A:VH` at commit bb77b4a on 8 cores, VL with the cache of earlier
stopped runs of it (as above), VH cold.

- Both tables written after 6 centre passes each, worst centre 0.50 of the bound: VL on
  73x32x59 (worst 5.02, 3.00, 1.81, 1.06, 0.67, 0.50 by pass), VH on 80x25x60 (4.32, 2.82,
  1.85, 0.98, 0.66, 0.50); the widths end at 1311 ns (VL) and 328 ns (VH).
- Cost: VL 10603 columns and 564167 transients (cold about 10950 s of ngspice CPU, an estimate
  from the 197911 run in 3838 s); VH 11746 columns and 457016 transients, all run, 8723 s of
  ngspice CPU (19 ms a transient) and 1421 s wall on 8 cores; about 46 transients a column. The
  two immunity tables took 1011 and 324 entries from the columns' searches and made 86 and 56
  searches of their own. Width forms at VL's last pass: held 0.48 of the bound, ln W linear
  10.2, W linear no table (3572 columns out of range). R10's gate: 0.04 (VL) and 0.06 (VH) of
  half the width bound.
- Own check (`stray-pulse check ss_125C_1v60 --checks propagated-unseen` in that run's folder,
  commit bb77b4a): PASS, 277 figures (167 peaks and 110 widths judged, 57 widths not
  checkable), 100 of the judged points above their fronts; worst peak 3.3 mV (0.16 of its
  limit), worst width 6.8 ps at 2.99 ns, 0.92 V, 1.5 fF (0.47 of its limit, above the front,
  held width); 5556 transients, 18 s wall on 8 cores.
- Why CI does not carry them: the two tables take about 19700 s of ngspice CPU cold (5.5
  CPU-hours), about 2.7 hours on CI's 2 cores, against the 26 minutes that `make test` leaves
  of its 45 (it took 19 min 14 s without them on a clean clone of d74096a under `taskset -c
  0,1`). Where the time goes: 22349 columns of about 46 transients each at about 19 ms of
  ngspice CPU a transient; the columns come from the passes, since the width at half the peak
  bumps just below each front and a tensor grid refines every width and load line that a front
  crosses. The gate is not eased: the sample stands on signoff/pending with these figures.

## 11. Own check of the propagated-noise tables

check_propagated.py's `propagated-unseen` check (run by verify.py) reads the written
`propagated_noise` groups with the Liberty's own units (the checks' header reader, section 5)
and the side inputs of tests/cases/noise_classes.toml, and runs its own circuit,
`check_glitch_circuit.sp`, in its own ngspice pipe sessions (one pool per table pair) with the
search of the immunity checks (section 9: the slope over 6 mV, the grid vdd/1000, the sweep from
0 every vdd/25 with its band rule, the bisection, golden sections for the largest slope); it
never reads propagation.py, immunity.py, the build's decks, grids, searches or results.

- Its quantity, section 10's, from its own runs: P(h), the output's peak departure from its quiet
  rail, at least 0, the extreme read between samples (check_immunity.py, `extreme`); W(h), from
  the output's first crossing of the half level (the rail moved by P(h)/2) to its last crossing
  back, linearly interpolated between samples (`width_of`: a half level more than one sample
  past the sampled one, crossings out of order or before the pulse, or an output that starts past
  its half level are a CheckError); measured only where it is judged or continued.
- Its own anchor: where its search finds the first unity-gain point, the final bracket [h_hi -
  vdd/1000, h_hi] with slopes s_lo < 1 <= s_hi gives h_a by false position, rounded to the
  nearest vdd/8000 (h_hi where the bracket starts at 0), and s_a = 1; where it finds none (design
  review R9), the largest slope's height and that slope where it lies inside the rails, and no
  continuation where it lies at vdd or at 0. Its own run at h_a, for a column with a point above
  it.
- Its value at a point: at or below h_a (and everywhere without a continuation) its direct run
  at h; above h_a, P(h_a) + s_a (h - h_a) and the width held at W(h_a), the written form
  (`WIDTH_CONTINUATION`). The fitted forms (ln W and W linear, the least-squares slope over h_a -
  j vdd/64, j = 1..4, fit heights whose peak is under 1e-4 vdd left out, fewer than 2 left a
  failure) are built and tested but not what it judges with. A continuation that leaves the
  physical range up to vdd (a peak past vdd, a linear width at or below 0) fails the check naming
  it, never floored (design review R10).
- Points: 1/3 and 2/3 of intervals in all three axes, never the centres that the refinement ran
  (F3): a walk over every interval of every axis with alternating fractions, plus the last
  interval of all three axes at all 8 fraction triples (`prop_unseen_points`). The points are
  grouped by column (w, load), so each column's search and anchor run are made once for all its
  points; the columns run in parallel on the table pair's pool.
- Limits, two-sided at every point (the continuation is defined everywhere, so no point is
  one-sided): peak within max(5% of the check's value, 20 mV), the specification's limit; width
  within max(5%, 2 ps) (the specification's bound for times, its arcs row) where the check's peak
  is at least 20 mV, else named not checkable (a glitch within the peak bound of the rail has no
  width worth judging). Each finding names the table, the point with its intervals and fractions,
  and how the check's value was found (a direct run, or continued from its h_a at unity gain or
  with the largest slope). A gate: `stray-pulse check` fails when it misses (CI writes no
  propagated table, so there it does not run; below).
- Window: the immunity checks' (section 9), `tmax` = max(1 ps, w/50), `tstop` = start + 2w +
  ALLOW w with ALLOW 2, then 16, 128 and 1024 (counted) until the output is back past its half
  level (without a width: back from its extreme by half its departure); past the last the check
  fails (F8). The input's own extreme is read back and must be the pulse asked for.
- Bad input fails before any run, a CheckError naming cell, pin, group and reason: a Liberty that
  does not parse, a propagated group missing or twice, no template or one with other variables,
  a missing index or values, values garbled, not finite or of the wrong shape, a noise type's
  height and width on different axes, a height axis not from 0 or not strictly increasing,
  heights outside [0, vdd] and negative widths. A run that fails or prints fewer values than it
  asked, and a column whose search fails (a quiet run off its rail, F5), fail the check naming
  the table and the column.
- Its reach: the walk takes the longest axis' interval count plus 8 points, about a hundred on a
  table of the first pilot's size (33x93x25). On that table (the withdrawn quantity, section 10),
  where the build's centre checks had found 68 of 71424 centre points past the bound, a probe
  outside the project ran the walk: 165 judged points, none past the limit. The build's centre
  checks, not this walk, keep such a table out of the library.
- Where a build wrote no propagated table, `stray-pulse check CORNER` prints that this check did
  not run and why; asked for by name (`--checks propagated-unseen`) it fails. CI builds no
  propagated table (section 10), so in `make test` it prints that it did not run; it runs on the
  build of any request that writes propagated tables. Tests: `tests/test_verify_prop.py` and
  `tests/test_check_prop_edges.py` (the review table, R8 to R10 and R20).

## 12. Writing Liberty

- One file per corner, `build/lib/CORNER/stray_pulse__CORNER.lib` (validation runs under
  `build/validate/`), library `stray_pulse__CORNER`. A header comment names the command, commit,
  date, corner, the shipped file that gave units and grids, extrapolation and the cells left out.
- Header: `technology`, `delay_model : table_lookup`, the units and thresholds read in section 1,
  `nom_process`, `nom_temperature`, `nom_voltage`, `operating_conditions` and
  `default_operating_conditions` at the corner, `voltage_map` (VGND, VNB, VPB, VPWR), and one
  `lu_table_template` per grid size (`variable_1 : input_net_transition; variable_2 :
  total_output_net_capacitance`).
- Cell: `area`; `pg_pin` with `pg_type`, `physical_connection`, `related_bias_pin`,
  `voltage_name`; input `pin` with `direction`, `capacitance`, `rise_capacitance`,
  `fall_capacitance`, `max_transition` (design rules, below), `related_power_pin`,
  `related_ground_pin`; output `pin` with `direction`, `function`, `max_capacitance` (design
  rules, below), `related_power_pin`,
  `related_ground_pin`, and one `timing` group per related pin and sense: `related_pin`,
  `timing_sense`, `timing_type : combinational`, `cell_rise`, `cell_fall`, `rise_transition`,
  `fall_transition`, each with `index_1`, `index_2` and `values`, ten significant digits.
- DC levels: the `input_voltage` and `output_voltage` groups of section 6, referenced from each
  pin.
- Design rules (rules.py). `max_transition` is the nearest shipped header's
  `default_max_transition` (section 1), written as the library's `default_max_transition` and as
  each input's `max_transition`. Each output's `max_capacitance` is the largest load at which
  both output transitions (`rise_transition`, `fall_transition`) of every timing group of that
  output, at every input slew up to `max_transition`, stay within `max_transition`, read in the
  cell's own written tables with the interpolation OpenSTA uses and capped at the tables' last
  load index. The tables are bilinear inside each grid cell, so at a fixed load the largest
  transition over the slews from the first slew index up to `max_transition` lies at a slew index below `max_transition` or at
  `max_transition` itself; at each of those the limit is the first load where the transition
  passes `max_transition`, by linear interpolation in that load interval. A transition already
  past it at the first load is read in the first interval, as OpenSTA extends a table; a cell
  for which no positive load meets the rule is left out with that reason. The report gives each
  value beside the shipped one of the nearest kit corner (a figure, not a gate). Tests:
  `tests/test_rules.py` (hand calculations off the grid in both axes and in the last interval,
  unequal rise and fall limits and two timing groups in both orders, a limit just past and just
  inside the last load, missing tables); `tests/test_rules_sim.py` (a21oi_1 at tt_025C_1v80
  from the committed validation sample: a direct ngspice run at the written `max_capacitance`,
  input slew `max_transition`, 1 ps step, gives the worse output transition on the limiting
  edge within 5% of `max_transition`); `tests/test_rules_sta.py` (OpenSTA on the committed
  samples, a21oi_1 at tt_025C_1v80 and inv_8 at ss_125C_1v60: a load 1% above the written
  `max_capacitance` is a violation, 1% below with an input slew 1% below `max_transition` no
  pin passes either limit, and an input slew 1% above `max_transition` is a max_slew
  violation).
- Noise: the `noise_lut_template` groups and the `noise_immunity_high/low` tables of section 8;
  the `propagation_lut_template` groups and the `propagated_noise_height/width_high/low` tables
  of section 10, with the comment above the templates (liberty.py, `PROPAGATION_COMMENT`): the
  quantity continued at unity gain, the peak at slope 1 and the width held at W(h_a), in the
  words of section 10.
- Not written: no power, no leakage, no `when` conditions (each entry is the slowest state's).

## 13. The manifest

`tests/cases/manifest.toml` lists every corner x cell x arc x table the specification asks for
(requirements 2 to 6; design review F6, S4, R7), and a named CI subset: NLDM, capacitance and
margins of every built cell at both CI corners and the noise-immunity tables of inv_8 and
a21oi_1 at ss_125C_1v60, 142 entries, no propagated-noise table
(`tests/test_manifest.py::test_ci_subset_holds_exactly_the_selection`): every cell's
`propagated_noise` groups, inv_8 A's included, are on the full list only (the planned CI
sample, inv_8 A's, is measured by `make pilot-sample`, section 10). `stray-pulse manifest`
checks the subset against the written Liberty files (a gate in CI): a gap passes only where its
cell is left out of that corner and signoff/pending lists it as `.../present`. `stray-pulse
manifest --full` prints the gaps of the whole list with the pending row that covers each, until
a release run checks them.

## 14. Not built yet

- Noise immunity at tt_025C_1v80 in CI, and for the other four cells: signoff/pending
  `req4-noise-tolerance`.
- Propagated noise (Shepard and Narayanan, §3.2.1 and §3.2.2) is built on the quantity continued
  at unity gain (section 10), with its own check (section 11); CI builds none, and every arc's
  tables are built only on request: at the pilot's measured cost the planned CI sample, inv_8
  A's two at ss_125C_1v60, cannot fit CI's 45 minutes on 2 cores (the pilot subsection), and
  `make pilot-sample` measures it. A table whose last centre check misses the bound, or one of
  whose columns fails, leaves its cell out. What the pilot on this quantity shows is in section
  10, "The pilot"; the planned CI sample with its measured cost, the tables
  of every other arc and cell, and the full list stand on signoff/pending
  `req5-propagated-noise`.
- Noise equivalence classes, preconditioning and the |s| < 1 stability check (Shepard and
  Narayanan, §3.2.2): signoff/pending `req6-classes-stability`.
- The OpenSTA path check (Shepard and Narayanan, §3 and §2.2.2): signoff/pending
  `req7-opensta-path`.
- nand3_2, mux2i_1 and ebufn_2: signoff/pending, their `.../present` rows.
- The release run's check of the manifest's full list: signoff/pending `manifest-release`.

## 15. The project's own review table

Every fault of the design review, and what shows its fix in this repository.

| # | fault | shown by |
|---|---|---|
| F1 | Noise tables pulsed a whole class where a `timing` group means one pin. | noise immunity per pin, side inputs at the preconditioned state (sections 7, 8); `tests/test_immunity.py::test_f1_a21oi_a1_deck_pulses_a1_alone` (the a21oi_1 A1 session's circuit pulses A1 alone, A2 at vdd, B1 at 0); the path check's endpoint comparison not built yet |
| F2 | One propagated-noise height axis ran past the failure front at narrow widths. | as revised by the second review (case 1, S1), the height axis runs from 0 to vdd, so a narrow, tall glitch that passes immunity has an entry; S1's clipped peak is withdrawn (R8), and above each (width, load)'s front the entry is the continuation at unity gain, continuous with a continuous first derivative across it (section 10): `tests/test_propagation.py::test_column_anchor_and_continued_peak`, `test_continuity_in_height_of_value_and_first_derivative`, `test_continued_peak_moves_to_second_order_with_the_anchor`, `tests/test_propagation_sim.py::test_column_against_a_second_simulation_and_the_other_noise_type` (inv_8 in ngspice: the entry above the front is the test's own P(h_a) + (h - h_a), not the switched peak); the unseen-point check on every written propagated table (section 11), on the continued quantity, `tests/test_verify_prop.py::test_column_above_and_below_the_anchor`, `test_wrong_tables_fail` (a table holding the switched peak above the front, or continued at slope 2, misses), `tests/test_check_prop_edges.py::test_header_threshold_no_longer_clips`; it runs on every build that writes a propagated table (none in CI, section 10) |
| F3 | The width check tested its own source; unseen points sat on refinement centres. | the width check bisects on width at the tabulated height and the unseen points sit at 1/3 and 2/3 of intervals (section 9); `tests/test_verify_noise.py::test_unseen_points_avoid_centres_and_take_last_intervals`, `test_unseen_plan_off_centre_and_clipped_corners`, `test_narrowest_failing_width`; fault 2 caught on value by `signoff run` |
| F4 | The `write_path_spice` deck ran at ngspice's default temperature with no models loaded. | not built yet (requirement 7, the path check) |
| F5 | ebufn_2 Z floats with its driver off: the TE_B curve is flat and every search ends at a rail. | h = 0 must pass before any search (section 8): `tests/test_immunity.py::test_f5_failing_h0_fails_the_table`, `test_quiet_run_rule`; ebufn_2 with its bus fixture not built yet (requirement 2) |
| F6 | A non-converging entry left a stale plot and a stale or dropped table, and CI stayed green. | `tests/test_f6_nonconverging.py` (added with this issue); the status parser's tests in `tests/test_deck_parse.py` (`test_failed_entry`, `test_error_fails_that_entry_only`, `test_entry_never_started`); the manifest check (section 13): `tests/test_manifest.py::test_removed_table_fails` (a table removed fails the CI subset), `test_left_out_cell_on_pending_passes` |
| F7 | The CI sample was not fixed and CI ran past its budget. | the CI sample: NLDM, capacitance and margins of inv_8, a21oi_1 and a22oi_2 at both CI corners, the noise-immunity tables of inv_8 and a21oi_1 at ss_125C_1v60 (the manifest's CI subset; a22oi_2 joined it with the cost issue); no propagated-noise table: the planned propagated sample, inv_8 A VL and VH at ss_125C_1v60, was taken out of CI again in commit 78f24f7, since at the pilot's measured cost its two tables cannot fit CI's 45 minutes on 2 cores (section 10, "The pilot"); `make pilot-sample` measures it and signoff/pending `req5-propagated-noise` lists it; `.ci/run` prints the time of `make test`: 29 min 14 s on a clean clone of commit 650aaef under `taskset -c 0,1` with an empty HOME, of which the ss_125C_1v60 build took 728 s (1330 s of ngspice CPU, 22 of its 68 decks the noise tables) and the tt_025C_1v80 validation build 501 s; on commit b243e94, with the same decks and transients, it took 32 min 55 s (1494 s of ngspice CPU in that ss_125C_1v60 build); on commit b235b0e (propagated-noise tables built only on request, none in CI) 33 min 43 s, the ss_125C_1v60 build 746 s wall and 1396 s of ngspice CPU with the same 68 decks and 14895 transients, the tt_025C_1v80 validation build 532 s; on commit bb5bad7 (noise immunity on the unity-gain criterion, one pipe session per table) 66 min 53 s, the ss_125C_1v60 build 2344 s wall and 4372 s of ngspice CPU with 54 decks and sessions and 56121 transients (52225 of them the eight noise tables), the tt_025C_1v80 validation build 539 s: past the plan's 45 and the specification's 60 minutes; on commit 5916a80 (a22oi_2 in the sample, NLDM in pipe pools) 68 min 28 s; on commit c4d36a7 (each deck and session loading the kit's one model section, a block's commands joined into a few input lines, the NLDM stop after the input's threshold) 41 min 2 s: pytest 1.8 min, the ss_125C_1v60 build 1366 s wall and 2434 s of ngspice CPU (NLDM of three cells 1069 s over 15755 runs, the eight noise tables 1355 s over 52225 transients), the tt_025C_1v80 validation build 323 s (600 s of CPU), the own checks 8.2 min, the manifest and sign-off 2.7 min; on commit c02e410 (one print a block, samples by index) 32 min 54 s: pytest 1.5 min, the ss_125C_1v60 build 1064 s wall and 1928 s of ngspice CPU (NLDM 888 s, noise 1032 s), the tt_025C_1v80 validation build 229 s (431 s of CPU), the own checks 7.3 min, the manifest and sign-off 2.5 min |
| F8 | Widths in the wrong unit drove the checks to runs of hours. | check runs with `tmax` and `tstop` from the width, and the pre-check on value at the first and last widths (section 9); `tests/test_verify_noise.py::test_width_axis_in_ps_fails_the_pre_check`, `test_transient_window_and_direction`, `test_window_retries_are_counted`; fault 2 caught on value by `signoff run` |
| F9 | mux2i_1 S has an inverting and a non-inverting state; one state per input lost half the margins. | states keyed by (input, state) in every deck, senses grouped into separate timing groups; `tests/test_logic.py` (`test_sensitising_states_a21oi`), `tests/test_margins_curve.py` (`test_non_inverting_curve`, `test_per_input_picks_minimum_naming_state`); mux2i_1 not built yet, so the test of both S states is not built yet |
| F10 | The immunity width axis waited for a height that never comes. | the axis ends where successive failing heights are equal on the vdd/1024 grid, and its last heights lie within the sum of the resolutions of VIL or vdd - VIH of the `.dc` curve at the same delta (section 8, R12); `tests/test_immunity_sim.py::test_f10_width_axis_ends_on_the_dc_limit` (inv_8), `tests/test_immunity.py::test_width_axis_that_never_settles_fails`, `tests/test_left_out.py::test_width_axis_off_the_dc_limit_leaves_the_cell_out` |
| F11 | Sensitivity signs and bias points in volts broke the stability check and its fault. | not built yet (requirement 6) |
| F12 | A fixed 1 ps step and a pool from `os.cpu_count()` ran past the budget. | `tests/test_f12_tmax.py` (added with this issue); `tmax` from the edge (section 3); pool from `sched_getaffinity` and `cpu.max` (section 2) |
| F13 | One deck per immunity entry made model loads dominate. | one deck per table (one related pin with all its side states) with models loaded once, counted as decks and model loads in the build's counts (the cold ss_125C_1v60 build of commit af354ae: 46 decks, 46 model loads, 3896 transients); immunity: one pipe session per table, its models loaded once (section 8), counted in the report |
| F14 | Centre-check refinement of 3-D propagated tables needed too many runs. | one pipe session per (arc, noise type, load), each column swept every vdd/32 and bisected, the height axis placed from the measured curves and their continuations, width and load refined by centre checks, at most 6 counted passes, a column of an earlier pass filled with the axis heights added since before a later pass reads it, the width axis ending per load where the failing height settles or a column repeats the previous width's within half the bound; the pilot built first and alone with its own counts (section 10); `tests/test_propagation.py::test_place_axis_holds_every_truth_point_and_gathers_at_a_bend`, `test_point_ratio_just_inside_and_past_half_the_bound`, `test_build_table_passes_on_a_synthetic_cell` (the passes' bookkeeping end to end, runs stood in), `tests/test_immunity.py::test_axis_sweep_finds_the_crossing_of_the_uniform_sweep` (a refinement column swept over the axis finds the uniform sweep's crossing and runs no axis height above it), `tests/test_left_out.py::test_propagated_table_past_the_bound_leaves_the_cell_out` (1.01 and 0.99 of the bound), `tests/test_report_propagation.py::test_pilot_holds_passes_forms_and_first_pilot`, `test_pilot_tag_names_the_report`; the first pilot, on the withdrawn quantity, still missed after 3 passes (section 10, "The first pilot"); the pilot on this quantity: section 10, "The pilot" |
| F15 | A cache keyed by deck text alone served stale values and missed in a moved project. | `tests/test_f15_cache.py` (added with this issue) |
| R1 | `max_transition` and `max_capacitance` were the grid ends, laxer than the kit's design rules. | `default_max_transition` read from the header, `max_capacitance` from the cell's own transition tables (section 12); `tests/test_rules.py`, `tests/test_rules_sim.py`, `tests/test_rules_sta.py`, `tests/test_kit_header.py::test_header_without_default_max_transition_fails` |
| R2 | The plan's CI estimate was five times too low; model loads (28% of ngspice CPU), pilot reruns and pass chains set the cost per written entry. | NLDM runs in pipe pools, a cell's models loaded once per worker (section 2); one run per output edge from the DC operating point, ending at the stop level (section 4); pilot figures kept where the edge-tied `tmax` equals the pilot's (section 3); sessions restarted every 2000 transients (section 2); each deck and session loading the kit's one model section (section 2: 0.3-0.5 s of CPU a load against 8-9 s); a block's commands joined into a few input lines, one `print`, samples taken by index (section 2); the NLDM stop once the input has crossed its threshold (section 4); `make bench` and reports/bench.md, before (8e90d56) and after (b753c2a) side by side on one machine: model loads 1.3% of the CI corner's ngspice CPU, the fixed table's ngspice CPU per written state-entry 0.34 of before and its wall 0.10, the CI corner's ngspice CPU 0.33 and wall 0.38; the projection for the six cells at both corners with the noise sample: 41.0 minutes of CI on 2 cores from the clean-clone CI of c02e410's own two builds (within the 45-minute budget), 55.7 from the bench's 4-core CI corner (over it; signoff/pending `cost-per-entry-goals` says why the two differ); the CI of the three cells took 32 min 54 s (commit c02e410, F7); `tests/test_f6_nonconverging.py` (the pool: an aborting run in both orders, a killed ngspice, a run never started), `tests/test_pipe.py`, `tests/test_benchmark.py` |
| R8 | The 50% failure front cannot be interpolated by a propagated table, and a 50% immunity beside it is optimistic between the unity-gain point and the 50% point. | the failing height is the first unity-gain point of the pulse transfer characteristic (section 8); `tests/test_immunity_sim.py::test_failing_height_against_own_deck_and_the_other_noise_type` (inv_8 A VL at 0.2 ns, 0.05 pF: the test's own deck gives a slope within 0.05 of 1 at the written height and below 1 one grid step lower, and the VH height elsewhere), `tests/test_immunity.py::test_bracket_used_where_its_ends_hold_just_inside`, `test_criterion_constants`; the own checks on the same criterion with their own definitions (section 9), `tests/test_verify_noise.py::test_failing_height_against_own_transients`; the propagated tables continued at unity gain from the same anchor (section 10), `tests/test_propagation.py::test_anchor_height_false_position_rounded_to_vdd_over_8192`, `test_anchor_height_at_the_upper_end_without_a_lower_slope`, `test_column_anchor_and_continued_peak`, `test_continuity_in_height_of_value_and_first_derivative`, `tests/test_propagation_sim.py::test_column_against_a_second_simulation_and_the_other_noise_type`, and their own check on its own anchor (section 11), `tests/test_verify_prop.py::test_anchor_by_false_position_and_rounding`, `test_column_above_and_below_the_anchor`, `test_one_real_column` (inv_8 in ngspice); one sweep, both tables: the arc's immunity table takes the propagated columns' searches as seeds (section 8), `tests/test_immunity.py::test_seeded_search_is_taken_as_it_is_and_runs_nothing`, `test_noise_and_propagation_hands_the_columns_searches_to_the_immunity_table`, `tests/test_propagation.py::test_build_table_passes_on_a_synthetic_cell` |
| R9 | A column whose largest slope passes through 1 jumps from a crossing to vdd. | the largest slope's height where no crossing exists (section 8, with the stated deviation at h = 0), and beside the fold (a largest slope of 0.9 to 1) the start of its run of slope within 0.005 of the largest, where a plateau's first crossing lies (section 8, a stated revision: a21oi_1 A2 noise_immunity_low jumped to vdd at a slope plateau, and 16 passes did not close it); the monotony shortcut only next to entries far from the fold; `tests/test_immunity.py::test_interior_maximum_below_and_beside_the_fold_and_past_1`, `test_largest_of_two_maxima_is_written_in_either_order`, `test_slope_rising_to_vdd_just_below_one`, `test_known_clipped_neighbour_far_and_beside_the_fold`, `tests/test_immunity_refine.py::test_entries_beside_the_fold_meet_the_front`, `test_far_from_fold_limits`; the propagated column continued from the largest slope's height with that slope, every entry direct where the slope rises to vdd or falls from 0 (section 10), `tests/test_propagation.py::test_fold_continuous_across_a_largest_slope_of_one` (largest slopes 0.99 and 1.01 meet at the fold), `test_no_continuation_where_the_slope_rises_to_the_end_or_falls_from_zero`; the check alike (section 11), `tests/test_verify_prop.py::test_anchor_without_a_unity_gain_point`, `test_column_with_an_interior_largest_slope_is_continued_with_it`, `test_column_whose_slope_rises_to_the_end_is_direct_everywhere` |
| R10 | The width continued from two runs delta apart multiplies their error by (h - h_f)/delta, and dW/dh may be negative, so a linear width can reach zero below vdd. | the anchor resolved to vdd/8192 by false position; the width held at W(h_a), the written form (Shepard and Narayanan, §3.2.2); the fitted forms (W linear and ln W linear, least squares over the fixed fit heights h_a - j vdd/64, j = 1..4, never two runs delta apart) measured beside it by the pilot, whose report gives each form's width error per pass (section 10, "The pilot"); the gate on the written form's change for one vdd/8192 step of the anchor (at most half the width bound); a continuation out of range a failure, never floored (section 10); stated deviations from the review's fix: the held width written, fixed fit heights instead of the sweep's; `tests/test_propagation.py` (`test_width_linear_form_by_hand_least_squares`, `test_width_log_form_by_hand_least_squares`, `test_width_fit_leaves_out_heights_under_the_floor_and_needs_two`, `test_column_with_too_few_fit_heights_carries_the_failure`, `test_linear_width_reaching_zero_below_vdd_is_a_failure`, `test_peak_continued_past_vdd_is_a_failure`, `test_column_with_a_linear_width_reaching_zero_carries_the_failure`, `test_step_change_by_hand`, `test_step_change_log_form_by_hand`, `test_r10_gate_fails_a_column_whose_width_jumps_in_one_step`); the check's forms, `tests/test_verify_prop.py` (`test_fit_heights`, `test_linear_and_log_continuations_by_hand`, `test_linear_width_reaching_zero_below_vdd_fails`, `test_peak_continued_past_vdd_fails`, `test_fewer_than_two_fit_heights_fails`, `test_check_passes_on_the_model_table` with each of the three forms written and checked); the written form in the Liberty comment and the report, `tests/test_report_propagation.py::test_liberty_comment_names_the_written_width`, `test_pilot_holds_passes_forms_and_first_pilot` |
| R11 | A slope below 1 at one height hid a narrow band of slope above 1 lower down. | "fails at h" from a sweep from 0 and bisection, a band below the first crossing swept again finer, in the build and the check (sections 8, 9); `tests/test_immunity.py::test_narrow_band_below_a_slope_of_0_8_is_found`, `test_second_crossing_above_the_first_is_not_returned`, `tests/test_verify_noise.py::test_narrow_band_below_a_slope_of_08`, `test_fails_at_above_a_saturated_output`; the propagated columns by the same sweep every vdd/32, and those the refinement adds over the table's height axis with every vdd/16 added (section 10), `tests/test_immunity.py::test_axis_sweep_band_rule_on_a_wide_interval` (a narrow band missed on the axis alone, found with every vdd/16 added), `test_axis_sweep_finds_the_crossing_of_the_uniform_sweep`, `test_axis_sweep_refuses_heights_that_do_not_reach_vdd`; the propagated check's search is the immunity checks' own (section 11) |
| R12 | F10 at one step rejected correct tables. | the tolerance is the sum of the stated resolutions, 2 vdd/1024 + 1 mV (section 8); `tests/test_immunity.py::test_tail_tolerance_is_the_sum_of_the_resolutions`, `test_tail_just_inside_passes_just_past_fails_on_either_side`, `test_tail_vil_and_vih_exchanged_fails`; `tests/test_margins_curve.py` (`unity_at_delta`) |
| R13 | Full sweeps for every immunity entry would take CI past its budget. | neighbours' brackets checked at their ends, sweeps only where none holds (section 8); `tests/test_immunity.py::test_bracket_lower_end_just_past_the_limit_is_swept_from_zero`, `test_bracket_upper_end_past_the_limit_is_swept_from_zero`, `test_known_clipped_neighbour_far_and_beside_the_fold`; full sweeps only in the columns of arcs whose propagated tables are built, whose immunity tables take those searches as seeds (section 8), `tests/test_immunity.py::test_seeded_search_is_taken_as_it_is_and_runs_nothing`, `test_noise_and_propagation_hands_the_columns_searches_to_the_immunity_table`; no propagated table in CI, since at the pilot's measured cost the planned sample cannot fit CI's 45 minutes on 2 cores (section 10, "The pilot"); CI minutes in the closing note of the issue |
| R20 | The margins check compared the build's falling sweep with its rising one, and each fault's `says` matched the line of a check that cannot run. | the written levels and the report's margins against the check's own deck and finder (section 6); `tests/test_check_margins.py` (`test_written_levels_pass_and_exchanged_fail`, `test_level_limit_both_sides`, `test_report_margin_limit_both_sides`, `test_missing_or_garbled_voltage_group_fails`, `test_report_margins_read_and_bad_rows`, `test_vil_against_direct_dc_deck`, `test_worst_levels_both_orders`, `test_least_margins_both_orders`); each fault's `says` is a MISS line: `tests/test_verify.py::test_check_that_cannot_run_prints_no_fault_says`, `test_fault_patches_apply_exactly`; the capacitance check's bad input and edges: `tests/test_verify.py::test_capacitance_bad_input_fails_with_reason`, `test_cap_findings_swapped_edge_fails`, `test_cap_findings_largest_over_two_states_both_orders`; the noise checks' gaps named at that review: fault 1 on value, `tests/test_verify_noise.py::test_high_and_low_exchanged_fails_unseen_two_sided`; expected values written in the tests, `tests/test_verify_noise.py::test_unseen_plan_off_centre_and_clipped_corners`, `test_clipped_head_never_searched`, `tests/test_verify_prop.py::test_read_case_tables`, `test_main_prints_the_summary_and_a_miss`, `test_interpolant_in_the_last_cell_against_a_hand_calculation`, `test_linear_and_log_continuations_by_hand`, `test_column_above_and_below_the_anchor`; the check's own search, `tests/test_check_immunity_search.py` (`test_greater_of_two_slope_maxima_in_either_order`, `test_first_of_two_crossings_in_either_order`, `test_band_floor_just_inside_and_just_past`); the width check at its edge, `tests/test_check_immunity_width.py::test_true_failing_width_either_side_of_the_limit`, `tests/test_verify_noise.py::test_width_check_on_a_table_all_on_the_flat_tail_cannot_run`; limits just inside and past, `tests/test_check_immunity_runs.py`, the propagated check's limits, `tests/test_verify_prop.py` (`test_peak_limit_edges`, `test_width_limit_edges`, `test_width_under_20_mV_peak_not_checkable`, `test_linear_width_reaching_zero_below_vdd_fails`, `test_peak_continued_past_vdd_fails`) and its width read at its edges, `tests/test_check_prop_edges.py` (`test_half_level_one_sample_past_the_sampled_one`, `test_back_past_the_half_level_by_the_end`, `test_crossing_rules`, `test_windows_are_counted`); both orders, `tests/test_verify_prop.py::test_worst_picks_the_larger_error_in_both_orders`; bad input, `tests/test_check_immunity_inputs.py`, `tests/test_check_immunity_runs.py::test_session_printing_fewer_values_than_asked_fails`, `tests/test_check_prop_edges.py` (`test_garbled_or_missing_group`, `test_width_of_a_missing_value_or_no_peak`, `test_failed_or_short_run_fails`, `test_column_whose_search_fails_is_named`), `tests/test_verify_prop.py` (`test_missing_group`, `test_garbled_values`, `test_wrong_template_variables`, `test_height_and_width_axes_differ`, `test_negative_width_and_heights_past_vdd`, `test_missing_group_fails_the_whole_check`); fault 1 and fault 2 caught by `signoff run` on MISS lines (faults 2 of 2 in a run on a clone of commit bf19c0d with the builds of commit 914f666) |
