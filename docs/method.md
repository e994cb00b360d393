# stray-pulse: the method as built

What the tool does today, section by section, against Shepard and Narayanan, "Noise in Deep
Submicron Digital Design" (1996). Built so far: corners, the deck runner, NLDM timing, pin
capacitance and DC noise margins for sky130_fd_sc_hd__inv_8 and sky130_fd_sc_hd__a21oi_1, the
topology of the cells (classes and preconditioning), their noise-immunity tables at the first
unity-gain point of the pulse transfer characteristic (design review R8) with the own checks of
those tables, the propagated-noise tables and their own check (built on request; no
table meets its bound yet, section 10), the manifest of expected tables, and the Liberty writer.
Where the paper has no counterpart, this file says so. The plan for the whole tool is the
architecture; the faults found in it are the design review's F1..F15 and, in the built slice,
R1 and R8, R9, R11, R12, R13 (table at the end); the cases of the plan's second review are in "Design review: cases from
the second review of the plan".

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
    0.5: far from a fold the height only has to say that nothing fails. Such entries are listed and one-sided in every check
    (R4); as the largest slope passes through 1 with width or load, the first crossing and that
    height meet, so the table has no jump at such a fold. Deviation from R9: a slope largest at
    h = 0 and falling from there is written as vdd, not as a height near 0, which would say that
    every glitch fails (a21oi_1 A1 VH at ss_125C_1v60, 10 ps, 3.4 fF: P peaks at 27 mV near
    1.2 V, its slope 0.036 at 0 and falling; a build run while this was written). And where an
    entry at a wider pulse on a lighter load has no unity-gain point, none is here either
    (monotony): the entry is vdd once its own slope at vdd is below 1 (measured), with no sweep
    for the largest slope's height. So the largest slope's height is searched only at the edge of
    the region with no unity-gain point, where R9 needs it.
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
  whichever is larger; one-sided where a corner of its cell has no unity-gain point; no error
  where the centre itself has none, since the cell fails at no height there), the midpoints of that cell's four edges are run and the axis whose one-dimensional
  interpolation misses there gains its midpoint (both where both miss or neither does), as the
  NLDM refinement does; at most 3 passes. A table whose last check exceeds the full bound (5% or
  20 mV) leaves its cell out.
- Runs: every run of a table goes through one ngspice session in pipe mode (pipe.py,
  `glitch_circuit.sp`): the models load once per table, each run is a block of commands (alter
  the load and the pulse, `destroy all`, `tran`, print the output's extreme and end value at full
  precision), and each block's values are cached (section 2). The run folder's `commands.sp`
  repeats a session by hand: `ngspice -p circuit.sp < commands.sp`.
- Liberty: `noise_lut_template` (`variable_1 : input_noise_width; variable_2 :
  total_output_net_capacitance`) per grid size, and `noise_immunity_high` / `noise_immunity_low`
  in each timing group after its NLDM tables; OpenSTA 3.1.0 and Yosys read them with no warning
  (signoff's liberty check).
- Built at the missing corner in CI for the fixed noise sample (inv_8 and a21oi_1 at
  ss_125C_1v60; `stray-pulse build --noise-cells` builds others: a22oi_2's were built once
  outside CI, and five of its eight miss the bound after their three centre passes, worst 1.40,
  so that run left the cell out and no own check could read them; reports/ss_125C_1v60.md and
  signoff/pending); the validation build runs `--no-noise` (CI budget), so the tt_025C_1v80
  tables stand on signoff/pending.
- `reports/immunity_curves.py` draws one table's curves (height against width, one curve per load)
  from a build's results.json.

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
  >= 1 at h proves it; otherwise the check's sweep from 0 up to h decides (R11). Points where a 5%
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
  no propagated table is built (CI builds none, see the pilot below).
- Per pin, as the noise-immunity tables (section 8): the same triangle on the timing group's
  related pin alone, the other inputs at the preconditioned state of section 7.
  `propagated_noise_height_low` / `propagated_noise_width_low` are the VL case (the pin quiet at
  0, the pulse rising), `_high` the VH case, as `noise_immunity_low/high` (architecture,
  Propagated noise: `_high` and `_low` name the quiet level of the related pin).
- Quantity (design review S1): the output's peak departure from its quiet rail, clipped at the
  departure of the header's output threshold (0.8 V at 50% of 1.6 V). That level defines
  failure, and it is also the peak exactly at the failure front, so the table is continuous
  across each (width, load)'s front; an entry at that level means "fails: see noise_immunity".
  Writing the switched peaks instead would put a jump of about half the swing inside every grid
  cell that straddles a front (design review R3). The width is the time between the output's
  first crossing away from its rail and its last crossing back, at half the clipped peak. At
  height 0 no glitch propagates: 0 and 0. A departure under 1e-4 x vdd (the decks' relative
  tolerance on a node voltage) has no crossings that the run resolves and is written with width
  0. The same words stand in the Liberty comment above the propagation templates and in the
  report.
- Axes: index_1 the width at half height, doubling from the cell's smallest NLDM slew to the
  first at or past its largest (0.01 to 5.12 ns for both cells at ss_125C_1v60); index_2 the
  height, from 0 to vdd, so it reaches the arc's largest `noise_immunity` over the table's
  widths and loads (design review F2 as revised by S1: a narrow, tall glitch that passes
  immunity has an entry); index_3 the load, the cell's shipped NLDM load axis to start with.
- Sweep (design review F14): one deck per (table, load), prop_sweep.sp, runs every width as an
  entry; each entry sweeps the heights k * vdd / 32 and then bisects the failure front between
  the last height that passed and the first that failed, 6 steps, inside the deck. Every run
  echoes a ROW record (height, the output's extreme, the two crossings, the value at the end,
  the last time point, the deck's verdict, the window multiple, tstop), which propagation.py
  replays under the deck's rule; a run off the rule, one that ended short, an h = 0 run off its
  rail by more than 1% of vdd (F5), or a run whose output is not back inside half its clipped
  departure by its end fails the entry. The window after the triangle's base is 0.2 ns plus
  3 ns times the load over the largest load; a run whose output is not back runs again inside
  the deck with the window 4, 16 and 64 times as long (counted, each run counted as a
  transient); an entry that still fails runs again with `method=gear`.
- Height axis: placed from the measured curves. Starting from {0, vdd}, the candidate height
  (k * vdd / 512) nearest the worst point is added while any measured point of any grid column
  is off the interpolant through the column's values at the axis heights by more than half the
  bound: 2.5% of the peak or 10 mV, and 2.5% of the width or 1 ps where the peak is at least
  20 mV. The front bisection's points are among the measured points, so heights gather toward
  the fronts, where the rise to the threshold is steep (about 16 V/V on inv_8 at wide pulses and
  light loads), and where the curves bend. Heights of the axis not yet run are then run at every
  grid column (a fill pass, one deck per worker) and the placement repeats, at most 3 times; the
  axis holds at most 96 heights. Table values are read only from runs at the axis heights.
- Width and load: centre checks. At the geometric centre of every (width, load) grid cell a
  column runs at the axis heights and is compared with the table's interpolant; a cell that
  misses half the bound at any height gains its geometric midpoints in both axes, whose columns
  are swept (axis heights and front bisection) and filled; at most 3 passes. Widths
  and loads span decades and the peak falls roughly as 1/load where the output is slower than
  the pulse, bending most at an interval's low end, which a geometric split narrows more than a
  linear one.
- Counts: every table records its transients, decks (each one model load), columns, passes
  and wall time; the first propagated table of a build is its pilot, built first and alone
  (design review F14), and the report takes the full library's target from it.
- Liberty: `propagation_lut_template` (`variable_1 : input_noise_width; variable_2 :
  input_noise_height; variable_3 : total_output_net_capacitance`) per grid size, and the four
  groups in each timing group after its `noise_immunity` tables; values one string per (index_1,
  index_2) pair, index_2 fastest, each over index_3. OpenSTA 3.1.0 and Yosys read them with no
  warning (signoff's liberty check).
- `reports/propagation_curves.py` draws one table's curves (peak against input height, one curve
  per width, at one load) from a build's results.json:
  reports/propagation_a21oi_1_ss_125C_1v60.png, from the pilot below.
- The pilot (design review F14), reports/propagation_pilot_ss_125C_1v60.md (`make pilot` runs it
  again with its report and curves): `stray-pulse build ss_125C_1v60 --cells a21oi_1
  --propagation a21oi_1:A1:VL`, run on 6 cores from a copy of the
  working tree whose measurement files equal commit 29c92c5 (its build.py differed only in the
  order of two statements), with the cell's other decks from the cache. The table took 169241
  transients, 55 decks, 5098 s of ngspice CPU and 1113 s wall. Its three centre-check passes
  checked grids of 10x39x7, 19x70x13 and 33x93x25 (widths x heights x loads); the cells whose
  centre missed half the bound went from 46 of 54 to 136 of 216 to 415 of 768, the centre points
  that missed from 864 of 2106 to 1644 of 15120 to 1047 of 71424, and the worst point from 8.0 to
  5.1 to 2.8 times half the bound (1.42 times the bound: table 0.743 V, direct 0.8 V at 0.073 ns,
  1.52 V, 0.56 fF, just above a narrow pulse's front). The misses lie at every width and load.
  Read again from that run's cache by a probe outside the project: in the second pass about half
  lay at or just below a failure front (the clipped peak's kink, which no shared height axis
  places at every (width, load)) and the rest where the peak still bends in load and width; in
  the third, all lay at a front (514 of the 1047 just above one, 411 just below with a
  departure over 0.4 V) or were widths (122); and 68 of the pass-3 centre points lie past the bound
  itself (39 just above a front, 24 just below one, 5 widths). So the table is not written, and
  a21oi_1 is left out of that build. The same probe ran the own check's walk (section 11) on the
  unwritten table: 165 judged points, none past the limit, worst 0.78 of it. The walk, about a
  hundred points on a 33x93x25 table, does not see misses this sparse; the build's centre
  checks do, and they decide whether a table is written. Each pass multiplied the grid's
  width-load plane by about three to four, and a fourth would again. At the pilot's cost (an
  estimate, not a measurement; inv_8's transients cost more) the manifest's 34 tables a corner
  would take about 48 CPU-hours, and the CI sample's 8 about 11, against CI's 60 minutes on 2
  cores: CI builds no propagated table, and requirement 5
  stands on signoff/pending as not met. The plan's answer to F14 (dense height sweeps, height
  axis from curvature, centre checks) holds the height direction (the axis meets half the bound
  at every measured point, 0.98 of it) but not width and load across the fronts.

## 11. Own check of the propagated-noise tables

verify.py's `propagated-unseen` check reads the written Liberty (its own units and output
thresholds) and tests/cases/noise_classes.toml, and runs its own deck (check_prop.sp); it never
reads propagation.py, its sweep deck or the build's results.

- Points: 1/3 and 2/3 of intervals in all three axes, never the centres that the refinement ran
  (F3): a walk over every interval of every axis with alternating fractions, plus the last
  interval of all three axes at all 8 fraction triples.
- At each point one direct run in the check's own deck, after a quiet run (h = 0, the output
  within 1% of vdd of its rail); `tmax` = max(1 ps, w/50), `tstop` = start + 2w + 2w + 0.5 ns,
  with counted longer allowances (0.5 ns x 4, 16, 64) for an output not back inside its half
  level (F8).
- The direct peak is clipped by the same definition. Peak: |table - direct| at most 5% of the
  direct value or 20 mV, whichever is larger (the specification's limit). Width: at most 5% or
  2 ps (the specification's bound for times, its arcs row), judged where the direct clipped peak
  is at least 20 mV; below that the width is named not checkable (a glitch within the peak
  bound of the rail has no width worth judging). Each finding says whether the point lies above
  or below its front. A gate: it fails CI when missed.
- Its reach: the walk takes the longest axis' interval count plus 8 points, about a hundred on a
  table of the pilot's size. On the pilot table, which its build's centre checks found past the
  bound at 68 of 71424 points, the walk found no miss (section 10); the build's centre checks,
  not this walk, keep such a table out of the library.
- Where a build wrote no propagated table, `stray-pulse check CORNER` prints that this check did
  not run and why; asked for by name (`--checks propagated-unseen`) it fails.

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
  of section 10.
- Not written: no power, no leakage, no `when` conditions (each entry is the slowest state's).

## 13. The manifest

`tests/cases/manifest.toml` lists every corner x cell x arc x table the specification asks for
(requirements 2 to 6; design review F6, S4, R7), and a named CI subset: NLDM, capacitance and
margins of every built cell at both CI corners, and the noise-immunity tables of inv_8 and
a21oi_1 at ss_125C_1v60. `stray-pulse manifest` checks the subset against the written Liberty
files (a gate in CI): a gap passes only where its cell is left out of that corner and
signoff/pending lists it as `.../present`. `stray-pulse manifest --full` prints the gaps of the
whole list with the pending row that covers each, until a release run checks them.

## 14. Not built yet

- Noise immunity at tt_025C_1v80 in CI, and for the other four cells: signoff/pending
  `req4-noise-tolerance`.
- Propagated noise (Shepard and Narayanan, §3.2.1 and §3.2.2) is built (section 10) but not met:
  the pilot table does not reach the bound within its counted passes, so no propagated table is
  written and CI builds none; signoff/pending `req5-propagated-noise`.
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
| F2 | One propagated-noise height axis ran past the failure front at narrow widths. | as revised by the second review (case 1, S1): the height axis runs from 0 to vdd and the table holds the peak clipped at the output threshold's departure, continuous across the front (section 10); `tests/test_propagation.py::test_s1_entries_above_the_front_are_the_threshold_below_the_measured_peak`, `tests/test_propagation_sim.py::test_above_the_front_the_entry_is_the_threshold` (inv_8 in ngspice), `tests/test_verify_prop.py::test_direct_peak_clipped_at_threshold`, `test_unclipped_table_fails_above_the_front`; the unseen-point check on every propagated table is built (section 11) but runs on no table in CI: no table meets its bound yet (the pilot, section 10) |
| F3 | The width check tested its own source; unseen points sat on refinement centres. | the width check bisects on width at the tabulated height and the unseen points sit at 1/3 and 2/3 of intervals (section 9); `tests/test_verify_noise.py::test_unseen_points_avoid_centres_and_take_last_intervals`, `test_unseen_plan_off_centre_and_clipped_corners`, `test_narrowest_failing_width`; fault 2 caught on value by `signoff run` |
| F4 | The `write_path_spice` deck ran at ngspice's default temperature with no models loaded. | not built yet (requirement 7, the path check) |
| F5 | ebufn_2 Z floats with its driver off: the TE_B curve is flat and every search ends at a rail. | h = 0 must pass before any search (section 8): `tests/test_immunity.py::test_f5_failing_h0_fails_the_table`, `test_quiet_run_rule`; ebufn_2 with its bus fixture not built yet (requirement 2) |
| F6 | A non-converging entry left a stale plot and a stale or dropped table, and CI stayed green. | `tests/test_f6_nonconverging.py` (added with this issue); the status parser's tests in `tests/test_deck_parse.py` (`test_failed_entry`, `test_error_fails_that_entry_only`, `test_entry_never_started`); the manifest check (section 13): `tests/test_manifest.py::test_removed_table_fails` (a table removed fails the CI subset), `test_left_out_cell_on_pending_passes` |
| F7 | The CI sample was not fixed and CI ran past its budget. | the CI sample: NLDM, capacitance and margins of inv_8, a21oi_1 and a22oi_2 at both CI corners, the noise-immunity tables of inv_8 and a21oi_1 at ss_125C_1v60 (the manifest's CI subset; a22oi_2 joined it with the cost issue); `.ci/run` prints the time of `make test`: 29 min 14 s on a clean clone of commit 650aaef under `taskset -c 0,1` with an empty HOME, of which the ss_125C_1v60 build took 728 s (1330 s of ngspice CPU, 22 of its 68 decks the noise tables) and the tt_025C_1v80 validation build 501 s; on commit b243e94, with the same decks and transients, it took 32 min 55 s (1494 s of ngspice CPU in that ss_125C_1v60 build); on commit b235b0e (propagated-noise tables built only on request, none in CI) 33 min 43 s, the ss_125C_1v60 build 746 s wall and 1396 s of ngspice CPU with the same 68 decks and 14895 transients, the tt_025C_1v80 validation build 532 s; on commit bb5bad7 (noise immunity on the unity-gain criterion, one pipe session per table) 66 min 53 s, the ss_125C_1v60 build 2344 s wall and 4372 s of ngspice CPU with 54 decks and sessions and 56121 transients (52225 of them the eight noise tables), the tt_025C_1v80 validation build 539 s: past the plan's 45 and the specification's 60 minutes; on commit 5916a80 (a22oi_2 in the sample, NLDM in pipe pools) 68 min 28 s; on commit c4d36a7 (each deck and session loading the kit's one model section, a block's commands joined into a few input lines, the NLDM stop after the input's threshold) 41 min 2 s: pytest 1.8 min, the ss_125C_1v60 build 1366 s wall and 2434 s of ngspice CPU (NLDM of three cells 1069 s over 15755 runs, the eight noise tables 1355 s over 52225 transients), the tt_025C_1v80 validation build 323 s (600 s of CPU), the own checks 8.2 min, the manifest and sign-off 2.7 min; on commit c02e410 (one print a block, samples by index) 32 min 54 s: pytest 1.5 min, the ss_125C_1v60 build 1064 s wall and 1928 s of ngspice CPU (NLDM 888 s, noise 1032 s), the tt_025C_1v80 validation build 229 s (431 s of CPU), the own checks 7.3 min, the manifest and sign-off 2.5 min |
| F8 | Widths in the wrong unit drove the checks to runs of hours. | check runs with `tmax` and `tstop` from the width, and the pre-check on value at the first and last widths (section 9); `tests/test_verify_noise.py::test_width_axis_in_ps_fails_the_pre_check`, `test_transient_window_and_direction`, `test_window_retries_are_counted`; fault 2 caught on value by `signoff run` |
| F9 | mux2i_1 S has an inverting and a non-inverting state; one state per input lost half the margins. | states keyed by (input, state) in every deck, senses grouped into separate timing groups; `tests/test_logic.py` (`test_sensitising_states_a21oi`), `tests/test_margins_curve.py` (`test_non_inverting_curve`, `test_per_input_picks_minimum_naming_state`); mux2i_1 not built yet, so the test of both S states is not built yet |
| F10 | The immunity width axis waited for a height that never comes. | the axis ends where successive failing heights are equal on the vdd/1024 grid, and its last heights lie within the sum of the resolutions of VIL or vdd - VIH of the `.dc` curve at the same delta (section 8, R12); `tests/test_immunity_sim.py::test_f10_width_axis_ends_on_the_dc_limit` (inv_8), `tests/test_immunity.py::test_width_axis_that_never_settles_fails`, `tests/test_left_out.py::test_width_axis_off_the_dc_limit_leaves_the_cell_out` |
| F11 | Sensitivity signs and bias points in volts broke the stability check and its fault. | not built yet (requirement 6) |
| F12 | A fixed 1 ps step and a pool from `os.cpu_count()` ran past the budget. | `tests/test_f12_tmax.py` (added with this issue); `tmax` from the edge (section 3); pool from `sched_getaffinity` and `cpu.max` (section 2) |
| F13 | One deck per immunity entry made model loads dominate. | one deck per table (one related pin with all its side states) with models loaded once, counted as decks and model loads in the build's counts (the cold ss_125C_1v60 build of commit af354ae: 46 decks, 46 model loads, 3896 transients); immunity: one pipe session per table, its models loaded once (section 8), counted in the report |
| F14 | Centre-check refinement of 3-D propagated tables needed too many runs. | one deck per (table, load) sweeps heights with the front bisected in the deck, the height axis placed from the measured curves, width and load refined by centre checks, counted passes (section 10); `tests/test_propagation.py::test_axis_gathers_at_the_front_and_holds_half_the_bound`, the replay tests there; the pilot's run count and the misses of each pass: reports/propagation_pilot_ss_125C_1v60.md. The pilot shows the fix is not enough: see section 10, "The pilot" |
| F15 | A cache keyed by deck text alone served stale values and missed in a moved project. | `tests/test_f15_cache.py` (added with this issue) |
| R1 | `max_transition` and `max_capacitance` were the grid ends, laxer than the kit's design rules. | `default_max_transition` read from the header, `max_capacitance` from the cell's own transition tables (section 12); `tests/test_rules.py`, `tests/test_rules_sim.py`, `tests/test_rules_sta.py`, `tests/test_kit_header.py::test_header_without_default_max_transition_fails` |
| R2 | The plan's CI estimate was five times too low; model loads (28% of ngspice CPU), pilot reruns and pass chains set the cost per written entry. | NLDM runs in pipe pools, a cell's models loaded once per worker (section 2); one run per output edge from the DC operating point, ending at the stop level (section 4); pilot figures kept where the edge-tied `tmax` equals the pilot's (section 3); sessions restarted every 2000 transients (section 2); each deck and session loading the kit's one model section (section 2: 0.3-0.5 s of CPU a load against 8-9 s); a block's commands joined into a few input lines, one `print`, samples taken by index (section 2); the NLDM stop once the input has crossed its threshold (section 4); `make bench` and reports/bench.md, before (8e90d56) and after (b753c2a) side by side on one machine: model loads 1.3% of the CI corner's ngspice CPU, the fixed table's ngspice CPU per written state-entry 0.34 of before and its wall 0.10, the CI corner's ngspice CPU 0.33 and wall 0.38; the projection for the six cells at both corners with the noise sample: 41.0 minutes of CI on 2 cores from the clean-clone CI of c02e410's own two builds (within the 45-minute budget), 55.7 from the bench's 4-core CI corner (over it; signoff/pending `cost-per-entry-goals` says why the two differ); the CI of the three cells took 32 min 54 s (commit c02e410, F7); `tests/test_f6_nonconverging.py` (the pool: an aborting run in both orders, a killed ngspice, a run never started), `tests/test_pipe.py`, `tests/test_benchmark.py` |
| R8 | The 50% failure front cannot be interpolated by a propagated table, and a 50% immunity beside it is optimistic between the unity-gain point and the 50% point. | the failing height is the first unity-gain point of the pulse transfer characteristic (section 8); `tests/test_immunity_sim.py::test_failing_height_against_own_deck_and_the_other_noise_type` (inv_8 A VL at 0.2 ns, 0.05 pF: the test's own deck gives a slope within 0.05 of 1 at the written height and below 1 one grid step lower, and the VH height elsewhere), `tests/test_immunity.py::test_bracket_used_where_its_ends_hold_just_inside`, `test_criterion_constants`; the own checks on the same criterion with their own definitions (section 9), `tests/test_verify_noise.py::test_failing_height_against_own_transients`; the propagated tables continued at unity gain not built yet (requirement 5) |
| R9 | A column whose largest slope passes through 1 jumps from a crossing to vdd. | the largest slope's height where no crossing exists (section 8, with the stated deviation at h = 0); `tests/test_immunity.py::test_interior_maximum_of_0_99_gives_its_height_and_1_01_its_first_crossing`, `test_largest_of_two_maxima_is_written_in_either_order`, `test_slope_rising_to_vdd_just_below_one_is_clipped_at_vdd` |
| R11 | A slope below 1 at one height hid a narrow band of slope above 1 lower down. | "fails at h" from a sweep from 0 and bisection, a band below the first crossing swept again finer, in the build and the check (sections 8, 9); `tests/test_immunity.py::test_narrow_band_below_a_slope_of_0_8_is_found`, `test_second_crossing_above_the_first_is_not_returned`, `tests/test_verify_noise.py::test_narrow_band_below_a_slope_of_08`, `test_fails_at_above_a_saturated_output` |
| R12 | F10 at one step rejected correct tables. | the tolerance is the sum of the stated resolutions, 2 vdd/1024 + 1 mV (section 8); `tests/test_immunity.py::test_tail_tolerance_is_the_sum_of_the_resolutions`, `test_tail_just_inside_passes_just_past_fails_on_either_side`, `test_tail_vil_and_vih_exchanged_fails`; `tests/test_margins_curve.py` (`unity_at_delta`) |
| R13 | Full sweeps for every immunity entry would take CI past its budget. | neighbours' brackets checked at their ends, sweeps only where none holds (section 8); `tests/test_immunity.py::test_bracket_lower_end_just_past_the_limit_is_swept_from_zero`, `test_bracket_upper_end_past_the_limit_is_swept_from_zero`, `test_known_clipped_neighbour_at_vdd_just_inside_and_just_past`; CI minutes in the closing note of the issue |
| R20 | The margins check compared the build's falling sweep with its rising one, and each fault's `says` matched the line of a check that cannot run. | the written levels and the report's margins against the check's own deck and finder (section 6); `tests/test_check_margins.py` (`test_written_levels_pass_and_exchanged_fail`, `test_level_limit_both_sides`, `test_report_margin_limit_both_sides`, `test_missing_or_garbled_voltage_group_fails`, `test_report_margins_read_and_bad_rows`, `test_vil_against_direct_dc_deck`, `test_worst_levels_both_orders`, `test_least_margins_both_orders`); each fault's `says` is a MISS line: `tests/test_verify.py::test_check_that_cannot_run_prints_no_fault_says`, `test_fault_patches_apply_exactly`; the capacitance check's bad input and edges: `tests/test_verify.py::test_capacitance_bad_input_fails_with_reason`, `test_cap_findings_swapped_edge_fails`, `test_cap_findings_largest_over_two_states_both_orders`; the noise checks' gaps named at that review: fault 1 on value, `tests/test_verify_noise.py::test_high_and_low_exchanged_fails_unseen_two_sided`; expected values written in the tests, `tests/test_verify_noise.py::test_unseen_plan_off_centre_and_clipped_corners`, `test_clipped_head_never_searched`, `tests/test_verify_prop.py::test_check_on_case_tables_and_main`, `test_interpolant_in_the_last_cell_against_a_hand_calculation`; the check's own search, `tests/test_check_immunity_search.py` (`test_greater_of_two_slope_maxima_in_either_order`, `test_first_of_two_crossings_in_either_order`, `test_band_floor_just_inside_and_just_past`); the width check at its edge, `tests/test_check_immunity_width.py::test_true_failing_width_either_side_of_the_limit`, `tests/test_verify_noise.py::test_width_check_on_a_table_all_on_the_flat_tail_cannot_run`; limits just inside and past, `tests/test_check_immunity_runs.py`, `tests/test_check_prop_edges.py::test_replay_tolerances_just_inside_and_just_past`; bad input, `tests/test_check_immunity_inputs.py`, `tests/test_check_immunity_runs.py::test_session_printing_fewer_values_than_asked_fails`, `tests/test_check_prop_edges.py` (`test_tables_clipped_at_another_threshold_than_the_header`, `test_garbled_or_missing_group`, `test_deck_returning_fewer_or_other_points`, `test_record_missing_a_field`); fault 1 and fault 2 caught by `signoff run` on MISS lines (faults 2 of 2 in a run on a clone of commit bf19c0d with the builds of commit 914f666) |
