# stray-pulse: method

## 1. Design

stray-pulse re-characterises cells of sky130_fd_sc_hd at a corner that the kit does not ship, or
at a shipped corner as a validation run. It writes one Liberty file for that corner with NLDM timing, pin capacitances, design rules, DC noise
levels and noise tables. The method is Shepard and Narayanan's noise-stability analysis, "Noise in
Deep Submicron Digital Design" (1996). Each section on a measurement names the paper's
counterpart, or says that the paper has none.

The inputs are the kit and the name of a corner. From the kit the tool takes the sky130 models,
each cell's transistor netlist and LEF size, and the shipped Liberty file nearest the corner. From
that file it reads units, thresholds, the design rule and each cell's index grids. It reads no
table value.

Every table value comes from the tool's own ngspice 45 runs. The tool fills plain ngspice deck
templates and loads the kit's models once per deck or session. Capacitance and transfer curves run
as batch decks (`ngspice -b`). Timing and noise runs go through ngspice sessions in pipe mode
(`ngspice -p`), which load a circuit once and then take one transient at a time, so that a search
can choose each run from the last. Every run reports its own status. A run that fails has no value,
and nothing is written in its place.

The tool turns the measures into tables. NLDM tables hold the slowest side state at each point.
Noise-immunity tables hold the first unity-gain point of the pulse transfer characteristic.
Propagated-noise tables, built on request, hold the output's peak and width continued at unity gain
above that point. Each table's grid is refined by centre checks until interpolation meets half its
bound. A cell with a failed run, or with a table past its bound, is left out of the library whole,
named with its reason, and the build exits non-zero. The tool then writes the Liberty file, a
`results.json` and a report.

The own checks read the written Liberty and the report's figures, beside the kit and the
project's own list of noise classes. They run their own decks with their own definitions of the
same quantities and never read the tool's tables, searches or decks. The manifest check compares
the written Liberty files with the list of tables the specification asks for. Sign-off is the
installed command `signoff`. It judges each written Liberty and the planted faults, each a patch
applied to a copy of the project that must fail on value.

The cells built so far are sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__a21oi_1 and
sky130_fd_sc_hd__a22oi_2. For them the tool builds corners, runs decks, and writes NLDM timing, pin
capacitance and DC noise margins. It derives their topology (classes and preconditioning) and builds
their noise-immunity tables at the first unity-gain point of the pulse transfer characteristic
(design review R8). It builds the propagated-noise tables continued at unity gain on request, none
in CI (section 10). Each kind of table has its own check, and the manifest lists the tables
expected. What is not built yet is in section 17.

## 2. Corners and what is read from the kit

The paper has no section on corners. A corner here is (process, temperature, vdd), named as the
kit names its Liberty files (`ss_125C_1v60`). The process is a `.lib` section of
`libs.tech/combined/sky130.lib.spice` (tt, ss, ff, sf, fs).

- Shipped corners are the `sky130_fd_sc_hd__<corner>.lib` file names. `stray-pulse corners`
  confirms each against its `operating_conditions` group.
- `stray-pulse build` refuses a shipped corner unless `--validate` is given. `--validate` writes to
  `build/validate/CORNER/` and labels the Liberty as a validation run. `--validate` on a corner the
  kit does not ship is refused too.
- Extrapolation is flagged twice. A temperature outside -40 to 125 C is flagged (the
  specification, requirement 1). A vdd outside the range of the kit's shipped corners is flagged
  as the project's own rule. Both flags go into the Liberty header comment and the build's
  `results.json`.
- The nearest shipped Liberty is the one of the same process (else tt), then the nearest vdd, then
  the nearest temperature. Only its header is read for the library's units and thresholds (table
  below). A missing or garbled item fails the build. A header without `default_max_transition`
  fails it too (`tests/test_kit_header.py::test_header_without_default_max_transition_fails`).
- Index grids come from the same file. Each cell's `index_1` (input_net_transition) and `index_2`
  (total_output_net_capacitance) are those of that cell's own timing tables. Index values only are
  read, never a table value. The shipped Liberty files are 12 MB each, so the header and the wanted
  `cell` groups are cut out by brace matching and only those pieces are parsed (kit.py,
  `cut_group`, `Kit.cell`).
- The cell's `.subckt` comes from `libs.ref/sky130_fd_sc_hd/spice` and is written into the run
  folder. The area comes from the LEF `SIZE`, which must match the shipped `area` within 0.1%. The
  `function`, the pin directions and `three_state` come from the shipped cell group.

The header items read from the nearest shipped Liberty are these.

| kind | items |
|---|---|
| units | `time_unit`, `voltage_unit`, `current_unit`, `pulling_resistance_unit`, `capacitive_load_unit` |
| thresholds | `input_threshold_pct_rise/fall`, `output_threshold_pct_rise/fall`, `slew_lower/upper_threshold_pct_rise/fall` |
| slew derating | `slew_derate_from_library` |
| design rule | `default_max_transition` |
| supplies | the `voltage_map` names |

## 3. Decks and runs

Shepard and Narayanan, §3, describe a static analysis built on simulations of small numbers of
transistors, basically individual gates. Every deck here simulates one cell.

- The templates in `src/stray_pulse/decks/` are plain ngspice decks with `@NAME@` placeholders:
  `cap.sp` and `dc_vtc.sp` for batch decks, and the pipe circuits `tran_circuit.sp` and
  `glitch_circuit.sp`. A placeholder left unfilled is an error.
- Batch decks run capacitance and transfer curves, one deck per cell for each. Each deck loads its
  models once (below) and sets `.temp`, `.option reltol=1e-4`, `set num_threads=1` and
  `set rndseed=1`. All its entries run nested in its `.control` block: `alter` of the sources and
  the load, `destroy all`, then the analysis and its `meas`.
- Each entry of a batch deck echoes `ENTRY key`, then `STATUS key <plot name>`, `TEND key <last
  time point>` and one `MEAS key name value` per measure. Its curve, where it has one, is an
  ngspice raw file written with `write` and read with spicelib's RawRead. An entry that runs a
  search of several transients echoes one `ROW key run ...` record per run, and the runner counts
  that entry as that many transients (one where it echoes none). What fails an entry is in
  section 14.
- NLDM runs go through pipe sessions (below). Each cell at a corner has one pool of sessions of
  `tran_circuit.sp`, at most one per worker. A session starts as runs need it and is kept across
  the cell's pins, side states, grid points, centre checks and refinement passes until the build
  ends. So the models load once per worker and cell (and after every 2000 transients, below),
  rather than once per pin and pass. The batch runner before this made 46 loads on the
  ss_125C_1v60 build of inv_8 and a21oi_1.
- The cache key is the SHA-256 of the filled deck text, the included netlist text, a content hash
  of every file under `libs.tech/combined`, the ngspice version and the measure parser's version.
  The deck text holds no path of the project, since the netlist is included by name from the run
  folder. Stored values are the parsed measures and curves. A deck is stored only when all its
  entries are ok.
- The worker pool has the cores in `os.sched_getaffinity(0)`, capped by the quota of the cgroup's
  `cpu.max`. Each worker has one run folder, made fresh for each process so that two builds in one
  project never share a folder, and at most one ngspice. Each batch deck runs as
  `ngspice -b -o ngspice.log deck.sp`, a thin subprocess call whose log keeps ngspice's messages in
  order, with `OMP_NUM_THREADS=1` and `num_threads=1`.
- The build log and `results.json` count decks (and pipe sessions), cached decks and transients,
  model loads, transients, DC sweeps, retried and failed entries, ngspice CPU seconds (from
  `wait4`) and wall time.

The build's counts are kept per template (deck.py, `Counts.charge`), and each template names its
measurement as this table shows.

| template | measurement |
|---|---|
| `tran_circuit` | NLDM timing |
| `glitch_circuit` | noise immunity (and propagated noise) |
| `cap` | pin capacitance |
| `dc_vtc` | the margins' transfer curves |

### 3.1 Models

Every deck and session loads section `<process>` of the kit's `libs.tech/combined/sky130.lib.spice`
once. It does so as `.lib "sky130_<process>.lib.spice" <process>` on a file in its run folder that
holds that one section (kit.py, `_model_section`). The file holds the kit file's lines from
`.lib <process>` to `.endl <process>`, in order and unchanged, except that each `.include` path is
made absolute.

The reason is cost. ngspice 45's `.lib` reads the files included by every section of a library
file before it keeps the one asked for, and the kit's file has 17 sections. A library whose second
section includes a missing file fails to load when its first is asked for. Measured on this machine
with a deck that loads section ss and runs one `op` of inv_8, `.lib` on the kit's file took 5.96 s
of CPU and the section's lines as a file of their own 0.48 s. The output voltage was the same to
seven digits.

`tests/test_model_section.py` compares the section's lines with the kit's at all five processes. It
runs one a21oi_1 transient both ways (tests/cases/model_section_tran.sp: A1 rising in 100 ps,
A2 = 1, B1 = 0, 5 fF on Y), and every printed time point is equal at 15 digits. This is a
stated deviation from the plan's letter (architecture, Decks and runs: `.lib` on the kit's file
itself). The models and the statements that load them are the kit's. The second simulations of the
tests (tests/cases) still load the kit's file itself.

### 3.2 Pipe sessions

Pipe sessions (pipe.py) serve the NLDM runs and the searches whose next run depends on the last
(the noise-immunity searches of the build and of the own checks).

- `ngspice -p circuit.sp`, in a run folder of its own, loads a circuit deck with no `.control` block
  once. It then takes each transient as a block of commands on its standard input, closed by an
  echoed sentinel.
- A block runs `destroy all`, the `alter` lines and `tran`. It then prints the plot's last time
  point and the asked vectors with `numdgt` 15. `echo` and `meas` keep six or seven digits, too few
  for a slope from two runs 4 mV apart. One `print` of scalar vectors gives one `name = value` line
  per value, which pipe.py's `parse_block` reads back.
- Each block's values, or its failure, are cached under the session's key and the block's text.
  The session's key covers the circuit text, the included files, the model tree hash, and the
  ngspice and parser versions. There is one JSON-lines file per session key, shared by the sessions
  of a pool. A session whose blocks are all cached starts no ngspice.
- Every ngspice start and every transient holds one of the runner's CPU slots (one per worker)
  while ngspice works. So batch decks and sessions together never run more ngspice at once than
  there are workers.
- What fails a block, its counted retries and the restart of a stopped session are in section 14.

A block's commands reach ngspice in as few input lines as it can take them. Consecutive commands
are joined by ` ; `. A command that names a variable (`echo STATUS $curplot`) goes on a line of its
own, since ngspice expands a line's variables when it reads the line. The reason is measured. In
pipe mode ngspice spends about 0.2 ms of CPU on each input line it reads, against about 0.02 ms on
a command inside a line. By `strace`, it reads /proc/meminfo and /proc/self/statm once a line, and
it reads its input one byte at a time (a `pselect` and a `read` for each character). Measured while
this was written on 2000 transients of an a21oi_1 noise session at ss_125C_1v60 (27 commands each),
one command a line took 37.1 s of CPU and joined lines 24.1 s, every printed value the same.

A block is also kept short: one `print` of all its values, and the samples around the noise
output's extreme taken by index (`v(y)[ia]`). On the same 2000 transients, with joined lines, the
form before took 36.4 s of CPU. It had eleven prints and picked the samples by masking
(`vecmax((vector(length(time)) eq ia) * v(y) - (vector(length(time)) ne ia) * 1e9)`). Taking the
samples by index took 27.4 s, and one print 25.6 s. All 22000 printed values were the same.
`commands.sp` holds the lines as sent.

A session's ngspice is started again after 2000 transients, a counted model load. With one command a
line, each transient of a long session cost more than the one before: by the ngspice process's own
CPU, a noise run took 29 and 36 ms after 1000 and 2000 transients, in proportion to the lines a
block sent. The same 2000 noise transients were replayed, one process a core, and the wall seconds
of their second, third and fourth 500 are these.

| input lines | second 500 (s) | third 500 (s) | fourth 500 (s) |
|---|---|---|---|
| one command a line | 9.9 | 11.0 | 12.3 |
| joined | 7.7 | 8.1 | 7.2 |

With joined lines the growth is no longer seen in the build either. The bench's CI corner of commit
c4d36a7 (4 cores each, side by side) took 1016 s of ngspice CPU for its noise runs with a restart
every 2000 transients and 1053 s with one every 500. A transient's values do not depend on what its
session ran before: the same run before and after 300 others gave the same 15 digits. So restarts
change no value.

A run may end early at a stop condition, `stop when v(node) lt|gt value` (the NLDM runs). ngspice
then prints that the condition was met and the analysis was interrupted, which is that run's
expected end. Any other error line still fails it. Its end time may fall short of `tstop` only
where the condition holds at its last time point, which the block prints. The block clears
breakpoints and saves (`delete all`) and sets its saved vectors and its condition before the
`tran`. It clears them after it (`delete all`), so no condition outlives its run, and a later run
without one saves every vector again. The NLDM circuit has no `.save`: each run sets the vectors it
reads (nldm.py, `cell_pool`).

### 3.3 The cost benchmark

The cost benchmark is a run and a report, never a timed test. `stray-pulse bench` (`make bench`)
builds cold, in its own build folder build/bench/ with no cache, two parts (benchmark.py, `run`,
`bench_table`, `bench_corner`). The first is one fixed table, the NLDM timing groups of a21oi_1 B1
at ss_125C_1v60 (three side states). The second is the CI corner as CI builds it (`build
ss_125C_1v60`): the CI cells' NLDM, capacitance, margins and the fixed noise sample. `--no-noise`
leaves the noise sample out, and `--cells` names the corner build's cells.

- For each part it prints transients, model loads, the CPU spent loading models and its share of
  ngspice CPU, ngspice CPU seconds, wall seconds and cores. It prints the written state-entries
  (each timing group's written grid points times its side states), and transients and ngspice CPU
  per written state-entry. It writes them to build/bench/bench-COMMIT.json (`figures`,
  `state_entries`).
- The runner measures model-load CPU only for pipe sessions (the ngspice process once its circuit
  has loaded). A batch deck's load is not measured apart from its runs. So the benchmark measures
  one load itself, with a batch deck that loads the corner's model section as the build's decks do
  and quits, and counts each unmeasured load at that figure, saying so in its output
  (`measure_load`).
- `stray-pulse bench --report BEFORE.json AFTER.json` writes reports/bench.md from two such runs on
  one machine (`write_report`, `compare_tables`, `compare_libs`). Before and after stand as ratios.
  The written tables are compared at the points both wrote, as a share of the goal 0.1% or 0.1 ps
  (the larger). With `--libs`, the two corner builds' Liberty files are compared table by table
  (NLDM as a share of that goal, noise_immunity in volts). With `--ci-minutes PYTEST CHECKS` and
  `--ci-run`, the parts of a CI run that the bench does not build are added to the projection and
  set against the 45-minute budget.
- The first projection (`project_ci`) gives minutes of CI on 2 cores for the six cells at both
  corners plus the noise sample, from the after run's CI corner. Its NLDM CPU (`tran_circuit`,
  loads included) over the CI cells' side-state arcs is scaled to the six cells' state-arcs, and
  the same again at the validation corner. The capacitance and margins decks per cell are scaled to
  six cells at both corners. The noise sample's CPU (`glitch_circuit`) counts as measured. The total
  runs over 2 cores at the run's measured parallel efficiency (ngspice CPU over wall times cores).
- The second projection (`--ci-builds RESULTS_MISSING RESULTS_VALIDATION`, `project_from_ci`)
  starts from the results.json files of one CI run's two builds, the missing corner and the
  validation corner, as `make test` runs them. Each build's NLDM CPU (`tran_circuit`) over its
  cells' state-arcs is scaled to the six cells' state-arcs at that corner. Its capacitance and
  transfer-curve decks per cell are scaled to six cells, and its noise runs (`glitch_circuit`)
  count as measured. The total runs over CI's 2 cores at the two builds' own parallel efficiency
  (their ngspice CPU over wall times cores). The report notes that the noise checks read the fixed
  noise sample and do not grow with cells, while the capacitance, margins and sign-off checks do
  and are counted at their three-cell time.

The side-state arcs (related pin x sensitising side state) of the six cells come from the cells'
functions (logic.py, `sensitising_states`), as this table gives them (benchmark.py, `STATE_ARCS`).

| cell | side-state arcs |
|---|---|
| inv_8 | 1 |
| a21oi_1 | 5 (A1 1, A2 1, B1 3) |
| a22oi_2 | 12 (3 on each of four inputs) |
| nand3_2 | 3 |
| mux2i_1 | 6 (A0 2, A1 2, S 2 of opposite senses) |
| ebufn_2 | 3 (A 1, and TE_B's enable and disable arcs 2: three-state arcs, two output edges each) |

`tests/test_benchmark.py::test_state_arcs_follow_the_functions` counts the five combinational cells'
from their functions in the kit. ebufn_2's stand as stated.

## 4. Time step

- `tmax` is 1/50 of the fastest edge of the run, never below 1 ps. The edges are the run's
  full-swing input ramp and the output's expected full-swing edge of the kind the run makes (its
  20-80% slew over 0.6, the fastest over the timing group's states). The `tran` step is the same
  value. `reltol=1e-4` holds in every deck.
- The output edges of a grid point come from a pilot run whose `tmax` follows the input ramp
  alone. Where the edge-tied `tmax` of both runs of an entry equals the pilot's, the measured runs
  would repeat the pilot's exactly, so its figures stand. That is the case where the output edge is
  no faster than the ramp, or where both give the 1 ps floor. Elsewhere the entry runs again, and
  pilot values are never written.
- A later point (a centre, a probe, an added grid point) takes the fastest measured edges of the
  grid points around it.
- Until the NLDM runs moved to pipe sessions (one run per output edge), `tmax` was the entry's,
  from both ramps and the faster output edge of both kinds. On a21oi_1 B1 at ss_125C_1v60 the two
  rules' written values differ by at most 0.055%, 0.54 of the 0.1%-or-0.1-ps goal of the cost
  issue (reports/bench.md).
- The output edge counts because a slow input with a light load gives a fast output edge. On
  a21oi_1 B1 at ss_125C_1v60, 5 ns slew and 0.9 fF, `tmax` from the input ramp alone (167 ps) put
  `cell_fall` 25 ps away from a 4 ps step.
- tests/test_f12_tmax.py compares the edge-tied step with 1 ps runs, within 0.5% or 0.2 ps. It
  does so at the four grid corners of inv_8 A at ss_125C_1v60, and at one point of a22oi_2 (B1 at
  the largest slew and the smallest load) in each of its three states.
- One miss is listed. In the state A1=1, A2=0, B2=1 the edge-tied `cell_fall` there, -12.06 ps,
  lies 0.216 ps from the 1 ps run's -12.28 ps, against a bound of 0.2 ps. The entry-wide `tmax`
  gave the same figure. The test marks it as an expected failure, and it stays until the rule is
  revised.
- The rule comes from a probe on inv_8 at ss_125C_1v60 that compared `tmax` of 1 ps, 20 ps and
  100 ps, with `reltol` 1e-3 and 1e-4. At 20 ps with `reltol` 1e-3 the output slew at 0.5 fF came
  out 5.5 ps, against 4.4 ps at 1 ps. That is why the floor is 1 ps. `reltol` 1e-4 was chosen from
  the same probe.
- `tstop` leaves the input's edge starting at 50 ps, followed by a settling window of 1 ns plus
  12 ns times the load over the cell's largest shipped load. The run ends earlier at its stop level
  (section 5), and `tmax` holds only up to there.

## 5. NLDM timing

Shepard and Narayanan, §3, set noise analysis beside static timing analysis, whose waveforms are
saturated ramps, and drive the gate simulations with worst-case assumptions. The NLDM tables are
that timing side, and the slowest side state is their worst case.

- The driver waveform is an ideal straight ramp at the related pin. Its full swing lasts
  slew / slew_derate_from_library / ((upper - lower) / 100) for the header's slew thresholds.
- Each entry takes two transients, one per output edge. Each starts from the DC operating point
  with the pin on its starting rail, so the rail before one edge is the settled state after the
  other. The pin ramps up in one run and down in the other.
- Delay runs from the input at `input_threshold_pct_rise/fall` to the output at
  `output_threshold_pct_rise/fall`. Slew runs between the slew thresholds, times
  `slew_derate_from_library`. The load is a capacitor on the output, set per entry.
- A run ends at its stop level. That level lies past the output's last slew threshold by half the
  way from it to the final rail (0.1 vdd on a fall, 0.9 vdd on a rise for 20-80% thresholds). The
  run stops at the first time point after the input has crossed its delay threshold where the
  output is past that level, so every measure lies before it. With a slow ramp and a fast output,
  the output can pass the level before the input's threshold (a negative delay), which the delay's
  measure needs. So the stop waits for the input's crossing, a known time since the ramp is
  straight. Before this it waited for the ramp's end. The values are the same (the same time points
  up to the stop), and the runs of slow ramps are shorter.
- Side states are every assignment of the other inputs under which the output follows the pin,
  enumerated from the shipped `function` (logic.py, `sensitising_states`). Each state's sense comes
  from the function and is checked by the runs, never assumed from logic.py. The settle check below
  requires the output's start rail and stop level to agree with it, and the transfer curve measures
  it (section 7). States of one sense form one timing group.
- Each entry of `cell_rise` and `cell_fall` is the slowest state's value at that point. Ties go to
  the larger state name. `rise_transition` and `fall_transition` come from the run of the state
  that set the matching delay (nldm.py, `slowest_state`, `_combine`). signoff's `models` item asks
  the same: a delay is that of the slowest side state its `when` allows.
- The settle check judges where each run's input edge starts: the output must lie within 1% of vdd
  of the rail its sense expects. So the rails before, between and after the two edges are all
  checked, from DC. At the run's end the output must be past its stop level, so the edge completed
  within the window. The check runs on each run's values inside the session, so a miss is retried
  (section 14) before the entry fails.

### 5.1 Grid and centre checks

- The grid starts as the cell's shipped grid, every state at every grid point.
- At the centre of every grid interval (both axes' midpoints) the states run that set some table at
  the four grid points around it. The slowest state at the centre is taken to be one of them. The
  bilinear interpolant of each table is compared with the direct value.
- Where it misses half the bound (2.5% or 1 ps, whichever is larger), the midpoints of the
  interval's edges run, one pair along each axis. The axis whose one-dimensional interpolation
  misses gains the interval's midpoint. Both axes gain it where both miss or where neither does,
  since then the miss is in the cross term.
- There are at most 3 passes. A (slew, load) point already run is never run again.
- A first version chose the axis from a quadratic through neighbouring grid points. Near 0.5-1 fF at
  slow slews the delay grows like the square root of the load. The estimate picked the slew axis
  each time, and a21oi_1 B1 still missed after 3 passes.
- After the last check, a group whose worst centre error exceeds the full bound (5% or 2 ps) leaves
  its cell out of the Liberty whole, named with table, slew, load and error. A failed entry in any
  of the cell's decks does the same. The build then exits non-zero.

### 5.2 Deviation from the batch runner

The batch runner before the cost issue measured both edges in one transient: ramp up, settle, ramp
down, settle. There the second edge started from the state that a fixed settling window (1 ns plus
12 ns times the load share) left. In that state the output was within 1% of its rail, but an
internal node of a series stack need not be. On a21oi_1 A1 and A2 the output rises through the A
pFET and the B1 pFET in series, and the node between them had not settled.

At slew 0.63 ns and 0.5 fF, all at a 1 ps step, the batch runner's figures moved with its window
towards those of the run from the DC operating point, as this table shows.

| settling window | `cell_rise` (ns) | `rise_transition` (ns) |
|---|---|---|
| 1 ns (the batch runner's) | 0.2255 | 0.1129 |
| 4 ns | 0.2280 | 0.1109 |
| 16 ns | 0.2303 | 0.1091 |
| 64 ns | 0.2324 | 0.1076 |
| run from the DC operating point | 0.2370 | 0.1044 |

The DC start is the settled state before the edge and does not depend on a window length. On the
CI corner's build of inv_8 and a21oi_1, the two runners' tables differ beyond 0.1% or 0.1 ps only in
`cell_rise` and `rise_transition` of a21oi_1 A1 and A2 (up to 5.3% and 7.5%). They agree within it
everywhere else (reports/bench.md).

## 6. Pin capacitance

Shepard and Narayanan, §4, model receiver inputs as capacitances in the interconnect analysis.
This is the capacitance a receiver input presents.

- The method is charge over swing. One transient per (input, side state) ramps the pin up and down
  at the measurement point. The charge delivered by the pin's source from the start of each ramp
  until the next edge (the settling window included), divided by vdd, is that edge's capacitance.
  It includes the Miller charge of the switching stage. The output must settle within 1% of vdd.
- Per pin, `rise_capacitance` and `fall_capacitance` are each the largest over the states, each
  naming its state in `results.json`. `capacitance` is their mean.
- The measurement point is the middle slew of the cell's shipped `index_1` and the lightest load of
  its `index_2`.
- The own check is in section 13.1.

## 7. DC noise margins

Shepard and Narayanan, §2.3, define NML and NMH from the unity-gain points of the DC voltage
transfer characteristic. §2.1 names the noise types: VL on a quiet low, VH on a quiet high.

- For each (input, side state) a `.dc` sweep of the input from 0 to vdd at 1 mV, and a second from
  vdd to 0, writes Vout(Vin). The side inputs sit at the state's levels.
- dVout/dVin comes by central difference, one-sided at the two ends. Unity-gain points are where
  |dVout/dVin| = 1, interpolated between samples. There must be exactly two. Otherwise the curve
  fails, named with the points found, and the cell is left out.
- VIL is the first unity-gain point from the low side, VIH the last. The state is inverting when
  Vout at the low end exceeds Vout at the high end, measured from the curve.
- Inverting states give VOH = Vout(VIL) and VOL = Vout(VIH). Non-inverting states give
  VOL = Vout(VIL) and VOH = Vout(VIH). Then NML = VIL - VOL and NMH = VOH - VIH.
- Per input, NML and NMH are each the minimum over its states from the rising sweeps, naming the
  state. The falling sweeps' margins are kept beside them in `results.json`.
- margins.py also computes each curve's switching level (`Margins.v_switch`, `switch_level`), the
  input level at which the output crosses the header's output threshold in the sweep's direction.
  It was the DC limit of the noise-immunity width axis under the withdrawn 50% criterion. The width
  axis's last heights are now judged against the unity-gain point at the slope's delta
  (`Margins.unity_delta`, `unity_at_delta`, section 9.6), and nothing else in the tool reads
  `v_switch`.
- The report (reports/CORNER.md) gives NML and NMH per input with the state. A Liberty level pair
  cannot name a state, so per-state margins stay in the report.
- The Liberty carries the worst levels. Each input has an `input_voltage` group with the lowest VIL
  and the highest VIH over its states. Each cell has one `output_voltage` group with the highest VOL
  and the lowest VOH over every input and state. `vimin` and `vomin` are 0 and `vimax` and `vomax`
  are vdd, the swept range. OpenSTA 3.1.0 and Yosys read them with no warning (signoff's liberty
  check reads every build).
- The own check is in section 13.2.

## 8. Topology: states, classes, preconditioning

Shepard and Narayanan, §3.2.2 (restoring segments): "for a given input and given noise type, VH or
VL, other conduction paths in parallel with the one in question are preconditioned on except for
the transistor closest to the evaluate node, which will be noise equivalent to the input under
test." topology.py reads the cell's transistor netlist and applies that rule.

- Channel-connected components join devices through source and drain nets, never through VPWR,
  VGND or the bulk nets. The stage driving the output is the component holding the output net.
- The noise types follow the paper's §2.1. VL is a quiet low with a rising pulse, and the NMOS
  pull-down is the network in question. VH is a quiet high with a falling pulse, and the PMOS
  pull-up is the network in question.
- For an input that gates the output stage and a noise type, the simple paths of that network from
  the output to its rail are listed. Fingers with one gate between the same two nodes count as one
  device.
- The paths through the input's device are held on. Every other path is held on except its device
  nearest the output, which is held off and is noise-equivalent to the input. The input and those
  devices' inputs form the noise equivalence class. The levels so set are the preconditioned state.
- An input that nothing sets takes its level from the first sensitising state that fits. Levels
  that conflict, a state that does not sensitise the input, or an input that reaches the output
  through another stage raise an error naming the case. Nothing is guessed.
- For a21oi_1 this gives the paper's Figure 7 classes: {A1, B1} for VL (A2 on, B1 off) and {A1, A2}
  for VH (B1 on, A2 off). B1 VL holds the A1-A2 stack on but A1, nearest Y, off.
- The topology is derived for inv_8, a21oi_1, a22oi_2 and nand3_2. mux2i_1's data inputs give a
  conflict, since the parallel path asks for the other level of S. mux2i_1 S and ebufn_2's inputs
  reach the output through an inverter. These are reported as not derived.
- `tests/cases/noise_classes.toml`, labelled by reading each netlist, states the expected state,
  class, paths and parallel paths of every cell, input and noise type of the six cells.
  `tests/test_topology.py` compares the derived cases with it. The own checks of sections 13.3 and
  13.4 take their side-input levels from that file, never from topology.py.
- The report lists every sensitising state with its sense from the function beside the sense its
  rising `.dc` curve showed, and the classes and preconditioning of every case.

## 9. Noise immunity

Shepard and Narayanan, §2.3 (noise tolerance) and §3.2.2, state that the height of a noise pulse a
gate tolerates depends on its width. The paper's noise tolerance is the DC noise margins (unity-gain
points of the transfer curve) generalised to pulses, and a static noise analysis compares each pulse
with such a curve.

### 9.1 Pulse and criterion

- The pulse is per pin (design review F1). The triangle is on the timing group's related pin alone,
  and the other inputs sit at the preconditioned state of section 8. `noise_immunity_low` is the VL
  case (the pin quiet at 0, the pulse rising). `noise_immunity_high` is the VH case (quiet at vdd,
  falling).
- The pulse is a symmetric PWL triangle from the quiet rail, never `pulse`. Its height h is its
  departure from the rail in volts, and its width w is its width at half height, so its base lasts
  2w.
- P(h) is the output's peak departure from its quiet rail, towards the other rail, for the triangle
  of height h at (w, load). This is the pulse transfer characteristic, the paper's Figure 7.
- The failing height is its first unity-gain point (design review R8): the smallest h at which
  dP/dh reaches 1. Above it the stage amplifies the noise.
- dP/dh is the central difference (P(h + 2 mV) - P(h - 2 mV)) / 4 mV of two transients (delta
  4 mV, `bench.SLOPE_DELTA_V`).
- The written value is the lowest height on the grid k * vdd/1024 whose slope was seen to reach 1,
  the height one step lower having a slope below 1.
- The first version's criterion, the output past the header's 50% threshold, is withdrawn. Between
  the two points the peak rises with the DC gain, and no propagated table can be interpolated
  across that front. The same words stand in the Liberty comment above the noise templates.
  tests/cases/dc_half_vdd.sp, read by no test now, was that criterion's second calculation: the
  input level at which the output crosses 50% of vdd, by a `.dc` sweep of the pulsed input at 1 mV
  steps with the side inputs at their quiet levels. A very wide triangle failed at that level (VL)
  or at vdd minus it (VH).
- "Fails at h" means that a crossing exists at or below h (R11). It is never read from the slope at
  one height: a slope of 0.8 at h says nothing of a band of slope above 1 lower down.

### 9.2 Search of an entry

The search of an entry is immunity.py's `find`. It takes one of the paths below.

- Neighbours' bracket (R13). By monotony, the failing height falls with width and rises with load.
  So the known entries give a height with no crossing beneath it: the largest lower end of the
  entries at a wider pulse on a lighter load. They give one at or above a crossing: the lowest upper
  end at a narrower pulse on a heavier load. They also give a guess of the crossing: bilinear inside
  a known cell, else kA + kB - kC from the narrower width, the lighter load and their corner.
- The guess (immunity.py, `guess`) is, in this order: bilinear inside a known cell; kA + kB - kC
  from the narrower width at this load, the lighter load at this width and their corner; linear in
  log width from the two narrower widths at this load (or the narrower width's entry alone); the
  lighter load's entry at this width. Else there is none, and the first probe is the bracket's
  middle. The slope's change per grid step (`slope_step`) comes from the nearest known entry at the
  same width or load, by distance in log width plus log load. Both only place probes, and the
  search measures the rest.
- Probes of the slope close the bracket to one grid step (`_guided`). The first probe is at the
  guess. The second steps by the neighbours' change of slope per grid step. Later ones step by
  false position between the bracket's ends, which needs both ends measured with the upper slope
  above the lower. Where an end is not measured yet, the next probe lies on the secant of the slope
  through the last two probes. Wherever two probes have not halved the bracket, the next one halves
  it, so the bracket closes within 30 probes. No slope is measured at a lower end of h = 0, since no
  height lies beneath it.
- The ends the result leans on are measured, not assumed: below 1 at the lower end, at least 1 at
  the upper. An end on the wrong side sends the entry to the sweep and is counted ("contradicted").
- Sweep from 0 where no bracket holds. P runs every vdd/16, rising, until a secant reaches 1.
  Between two heights whose secant is at least 1 the slope reaches 1, by the mean value theorem.
- Band rule (R11). A secant below that interval that is a local maximum of at least 0.5 may hide a
  band of slope >= 1 narrower than two sweep steps. The intervals around it are swept again every
  vdd/128.
- The first interval whose secant reaches 1 gives the bracket. Its upper end is that interval's
  upper end where the slope there reaches 1. Otherwise it is the point of largest slope inside the
  interval (golden sections), where that reaches 1. Its lower end is stepped down by vdd/128 while
  the slope there is at least 1.
- Each search's notes (bracket broken, band swept again, no unity-gain point) go to `results.json`.

### 9.3 No unity-gain point within the rails

Where no secant and no probed slope reaches 1 (R9), the entry is the height of the largest slope
among the slope's interior maxima and vdd. The rule depends on where that slope lies.

| slope profile | entry written |
|---|---|
| the slope rises to the end | vdd |
| the largest secant is at least 0.5 (near a fold) | the maximum found by golden sections over the three intervals around the largest secant |
| the largest secant is below 0.5 | the middle of the largest secant's interval (the sweep's resolution, vdd/16); far from a fold the height only has to say that nothing fails |
| the slope is largest at h = 0 and falls from there | vdd (a deviation from R9, below) |
| an entry at a wider pulse on a lighter load has no unity-gain point, and this entry's measured slope at vdd is below 0.9 | vdd, with no sweep for the largest slope's height: by monotony, none is here either |

- Such entries are listed. Those written as vdd are one-sided in every check (R4). Those written
  below vdd read as any other height: the Liberty says "no unity-gain point" only by vdd.
- As the largest slope passes through 1 with width or load, the first crossing and that height are
  meant to meet, so that the table has no jump at such a fold. Where they did not, the fold rule
  below applies.
- Deviation from R9: a slope largest at h = 0 and falling from there is written as vdd, not as a
  height near 0, which would say that every glitch fails. The case is a21oi_1 A1 VH at
  ss_125C_1v60, 10 ps, 3.4 fF: P peaks at 27 mV near 1.2 V, its slope 0.036 at 0 and falling (a
  build run while this was written).
- The monotony shortcut means that the largest slope's height is searched only at the edge of the
  region with no unity-gain point, where R9 needs it.

### 9.4 Beside the fold

Beside the fold the largest slope lies between 0.9 (`FOLD_NEAR`) and 1 (R9 as revised, a stated
deviation). There the entry is the lowest height of the run of slope at least the largest minus
0.005 (`FOLD_EPS`) that holds down from the largest slope's height. `_plateau_start` finds it. It
steps down every vdd/32 while the slope holds, at most 32 times, then bisects in 5 halvings to one
grid step, about 18 transients.

The reason is measured. a21oi_1 A2 noise_immunity_low at ss_125C_1v60, at widths near 63 ps and
loads near 2.3 fF, has a slope that rises to a plateau at 1.00 +/- 0.01 from about 1.45 V up to vdd.
A probe of that point's P(h), 5 mV pairs every 50 mV, showed it while this was written. On the
fold's one side the first crossing is at the plateau's start (1.445 V). On the other the largest
slope sat at vdd and the entry was written vdd, a jump of 0.15 V at the front. Its centre checks
chased that jump for 16 passes, and a 67x48 grid still stood at 1.07 of the bound. That was a build
of commit fbbbac9 with only its pass count raised to 16, run outside the repository while this was
written.

- The plateau's start meets the crossing to 0.005 over the slope's rise: 35 mV there, below it, on
  the pessimistic side. Written below vdd, the entry's cells are judged two-sided, in the centre
  checks as in the own checks.
- On a peaked fold (a Gaussian slope of largest 0.99, 0.2 V wide) the entry lies 14 mV below the
  largest slope's height and 6 mV from the crossing at 1.01 (tests/test_immunity.py).
- The monotony shortcut leans only on entries far from the fold (`far_from_fold`). Such an entry
  has no unity-gain point, and its largest slope is measured below 0.9, or is known below 0.5 from
  the sweep's secants only, or the slope falls from h = 0 (no slope stored). Next to an entry beside
  the fold an entry is swept and searched itself. Leaning on an entry beside the fold would write
  vdd beyond it, a jump of up to vdd minus the plateau-start height at the front.
- The propagated tables keep the largest slope's height as their anchor (section 10). Where the
  immunity table takes such a column's search as a seed (a largest slope from 0.9 to 1), it runs
  `_plateau_start` in its own session on the shared cache, and those runs are counted in the
  immunity table, not the column (`_Table.search`).

### 9.5 Runs

- h = 0 runs first (F5). The first entry of every load column runs h = 0 alone, and the output must
  stay within 1% of vdd of its rail at its extreme and at the end. Otherwise the table fails.
- The window of a run has `tmax` 1/50 of the pulse width, never below 1 ps. The window after the
  base is 0.02 ns plus 0.2 ns times the load over the cell's largest load (immunity.py, `window`). A
  probe on 18 points of inv_8 A VL and a21oi_1 A1 VH at ss_125C_1v60 gave the same entries as with
  0.1 ns plus 0.5 ns, in half the ngspice time on inv_8. A transient costs about 0.1 ms of ngspice a
  time point. At narrow widths, where `tmax` sits at its 1 ps floor, the window after the base makes
  most of a run's time points, which is why it is kept short.
- The output's extreme is read from the parabola through the sampled extreme and its two
  neighbouring samples (`vertex`, `peak_value`). A sampled peak moved failing heights by a few mV
  between neighbouring widths, and a slope from two runs 4 mV apart needs the peak itself. Where the
  sampled extreme is the window's last sample, or the three samples lie on a line, the sampled
  extreme is taken.
- A run counts only where the output has come back from its extreme by a quarter of its peak
  departure, or sits within 1% of vdd of its rail, at the end, so the peak was seen. A single pulse
  drives the output one way and then the quiet input pulls it back, so once the output turns the
  peak is over. A run whose peak was not seen runs again with a longer window (section 14).
- Every run of a table goes through one ngspice session in pipe mode (pipe.py,
  `glitch_circuit.sp`), so the models load once per table. Each run is a block of commands: alter
  the load and the pulse, `destroy all`, `tran`, and print the output's extreme and end value at
  full precision. Each block's values are cached (section 3.2). The run folder's `commands.sp`
  repeats a session: `ngspice -p circuit.sp < commands.sp`.

### 9.6 Axes

- The width axis (F10, R12) doubles from the cell's smallest NLDM slew (0.01 ns for these cells), at
  most 28 times. A load column ends where two successive failing heights with a crossing are equal
  on the grid. The table's axis ends at the largest such width over its loads.
- The loads are the cell's shipped NLDM load axis (index_2).
- At the last width every written height with a crossing is compared with the unity-gain input of
  the `.dc` transfer curve of the same pin and state (margins.py, `unity_at_delta`). The curve's
  point is taken with the same 4 mV central difference. For VL it is VIL of the rising sweep, and
  for VH vdd - VIH of the falling sweep.
- The tolerance is the sum of the stated resolutions, 2 vdd/1024 + 1 mV, 4.125 mV at 1.6 V. The
  end rule's residual is up to one grid step, since successive heights are equal on the grid. The
  failing height closes on its limit roughly as 1/w, so the remaining distance is about the last
  difference. The bisection step adds one grid step, since the crossing lies within one grid step
  below the written height. The `.dc` sweep's step adds 1 mV.
- A miss leaves the cell out. The report gives the difference in mV per table.

### 9.7 Centre checks

- At the centre of every grid interval a search runs and is compared with the bilinear
  interpolant.
- Half the bound is 2.5% of the direct height or 10 mV, whichever is larger. The error is
  one-sided where a corner of its cell is written vdd. There is no error where the centre itself
  has none, since the cell fails at no height there.
- Where a centre misses half the bound, the midpoints of that cell's four edges run. The axis whose
  one-dimensional interpolation misses there gains its midpoint, both where both miss or neither
  does (the miss is then in the cross term), as the NLDM refinement does (`split`). The edge
  midpoints lie on the new grid lines, so an axis that is split runs none of them twice.
- The passes stop when no centre misses half the bound ("converged"), at most 16 (`MAX_PASSES`, a
  count).
- A table whose passes end on the count with a centre still past half the bound has not converged.
  The build names it and leaves its cell out, whether or not that centre is past the full bound (5%
  or 20 mV), and exits non-zero.
- Each pass's worst centres (five, worst first) are kept in `results.json` and tabled in the report.
  Each comes with the distance in width to the nearest entry with no unity-gain point at a load of
  its cell, and the axis its cell split. The records are ordered worst first, ties to the narrower
  width, then the lighter load. A record whose ratio is missing, NaN or negative is garbled and
  fails the build (`worst_centres`). How the rule came about is in section 15.

### 9.8 One sweep, both tables

An arc whose propagated tables are built (section 10) gets both tables from one set of searches
(design review R8, R13).

- The propagated columns are searched first, each by the full sweep from 0 with the band rule and
  the bisection above. The sweep runs every vdd/32, or over the table's height axis with every
  vdd/16 added.
- The arc's immunity table is built after them with every column's search as a seed
  (`immunity.build_table` with `seeds`). Where its grid meets a column it takes that search as it
  is, counted there, and no run is made twice. Its other entries are its own searches as above (the
  neighbours' bracket, the sweep from 0 where none holds), in its own session.
- So full sweeps are paid only for arcs whose propagated tables are built, and neighbour brackets
  serve the immunity-only arcs (R13).
- Where the propagated width axis ends before the immunity table's (section 10.6), the immunity
  table goes on to its own end (F10) with searches of its own.
- CI builds no propagated table (section 10), so there every immunity table, inv_8 A's two
  included, is built by its own searches alone. `make pilot-sample` builds inv_8 A's two from the
  seeds.
- Tests: `tests/test_immunity.py::test_seeded_search_is_taken_as_it_is_and_runs_nothing` (a seeded
  point is the seed's Search as it is, no transient run, no search of its own counted),
  `test_noise_and_propagation_hands_the_columns_searches_to_the_immunity_table` (the immunity table
  built after the propagated one, with its searches as seeds), and
  `tests/test_propagation.py::test_build_table_passes_on_a_synthetic_cell` (the seeds are the
  columns' searches, one at every grid column).

### 9.9 Liberty and scope

- The Liberty has one `noise_lut_template` per grid size (`variable_1 : input_noise_width;
  variable_2 : total_output_net_capacitance`). `noise_immunity_high` and `noise_immunity_low` stand
  in each timing group after its NLDM tables. OpenSTA 3.1.0 and Yosys read them with no warning
  (signoff's liberty check).
- CI builds the tables at the missing corner for the fixed noise sample, inv_8 and a21oi_1 at
  ss_125C_1v60. `stray-pulse build --noise-cells` builds others. a22oi_2's are built by the named
  run of section 15, outside CI, and recorded in reports/ss_125C_1v60.md.
- The validation build runs `--no-noise` (CI budget), so the tt_025C_1v80 tables stand on
  signoff/pending.
- `reports/immunity_curves.py` draws one table's curves (height against width, one curve per load)
  from a build's `results.json`, and reports/CORNER.md links its picture. Entries with no unity-gain
  point within the rails (the height of the largest slope, vdd where it rises to the end) are drawn
  as open marks.

## 10. Propagated noise

Shepard and Narayanan, §3.2.1, state that a noise pulse at a gate's input propagates to its output
reduced or amplified, and that a static noise analysis carries it from stage to stage. A table of
the output pulse against the input pulse is what that carrying needs.

### 10.1 When the tables are built

- The tables are built on request. `stray-pulse build CORNER --propagation` builds the tables of
  every input of the built cells, and `--propagation a21oi_1:A1:VL` (or `A1:VL`) only those named.
  Without the flag no propagated table is built. Every arc's tables are built only on request.
- CI builds none. `make test`, `make lib` and `make fault-build` run `stray-pulse build
  ss_125C_1v60` without `--propagation`, and the manifest's CI subset holds no propagated table
  (section 12).
- The planned CI sample (architecture, CI and budgets; design review R13) is inv_8 A VL and VH at
  ss_125C_1v60, the Makefile's `PROPAGATION`. `make pilot-sample` measures it with a build of inv_8
  with `--propagation inv_8:A:VL inv_8:A:VH`, then `stray-pulse report --pilot --pilot-tag inv_8`
  (reports/propagation_pilot_inv_8_ss_125C_1v60.md) and the curves
  (reports/propagation_inv_8_ss_125C_1v60.png, inv_8 A VL).
- The sample is not part of CI. It stands on signoff/pending `req5-propagated-noise` with its
  measured cost: at the pilot's measured cost the two tables cannot fit CI's 45 minutes on 2 cores
  (section 16.2).

### 10.2 Pulse and quantity

- The pulse is per pin, as for the noise-immunity tables (section 9). The same triangle is on the
  timing group's related pin alone, and the other inputs sit at the preconditioned state of
  section 8.
- `propagated_noise_height_low` and `propagated_noise_width_low` are the VL case (the pin quiet at
  0, the pulse rising), and `_high` the VH case, as `noise_immunity_low/high`. `_high` and `_low`
  name the quiet level of the related pin (architecture, Propagated noise).
- The quantity follows design review R8. At one (w, load), P(h) is the output's peak departure from
  its quiet rail towards the other rail, at least 0 (section 9's P).
- W(h) is the output's width at half that peak. It runs from the output's first crossing of the
  half level (the quiet rail moved by half the sampled extreme's departure) to its last crossing
  back. Each crossing is linearly interpolated between the samples around it (immunity.py, `tran`
  with `width`, and `width_of`). A crossing clamped at an end of the run is an error of the run,
  never a width.
- A departure under 1e-4 x vdd (the decks' relative tolerance on a node voltage) has no half level
  the run resolves and is written with width 0. At h = 0 the entries are 0 and 0.
- The first version's quantity, the peak clipped at the departure of the header's output threshold
  (design review S1), is withdrawn. Below the clip the peak rises with the DC gain's slope, so a
  front that moves with width needs widths about 3% apart (design review R8; section 16.1).

### 10.3 The anchor and the continuation

- The anchor h_a is the failing height of section 9, the first unity-gain point of P, resolved
  further. The search's final one-step bracket on the vdd/1024 grid has the slopes s_lo < 1 and
  s_hi >= 1 measured at its ends. False position gives the crossing, k_lo + (1 - s_lo) / (s_hi -
  s_lo) grid steps, rounded to the nearest vdd/8192 (`anchor_height`). Where the bracket starts at
  h = 0, with no slope measured there, h_a is its upper end.
- At and below h_a every entry is a direct run at its axis height.
- Above h_a the cell fails, as `noise_immunity` says. The entry is a continuation, not the switched
  output's peak.
- The continued peak is P(h_a) + (h - h_a). dP/dh is 1 at h_a, so the entry has a continuous first
  derivative across the front. To first order it does not move when h_a moves, so the own check's
  anchor may differ from the build's by a step of either grid.
- The continued width is held at W(h_a) (`WIDTH_CONTINUATION = "held"`), the output's width at the
  unity-gain point. This follows Shepard and Narayanan, §3.2.2, whose recovery mechanism propagates
  the output at the unity-gain point for a class in violation. The peak is not held there (the
  paper's flat output): a flat cap leaves a ridge where the front moves with width (architecture,
  Propagated noise, a stated deviation).
- Where P has no unity-gain point within the rails (design review R9) and the slope has an interior
  largest value below 1, h_a is its height. These columns always locate it by golden sections
  (`find` with `exact_max`), never at an interval's middle as an immunity-only entry far from a fold
  may be. The peak is continued from it with that slope and the width held. As that slope passes
  through 1 with width or load, the first crossing and that height meet, so the table has no jump at
  such a fold.
- Where the slope rises to vdd, or falls from h = 0, every entry is direct up to vdd.
- A continuation out of range is a measured failure of its column, never floored. The cases are a
  continued peak past vdd by vdd, a fitted width at or below 0 by vdd (section 10.4), and an anchor
  whose run has no width. Such a column's table is not written, its cell is left out, and the
  reason goes to `results.json` (`failures`) and the report.

### 10.4 The width continuation

The plan had the pilot measure two fitted forms and keep one (design review R10; architecture,
Propagated noise). Both are built and measured, but the written form is the held width, a stated
deviation.

- The fitted forms are W linear in h and ln W linear in h. Each is anchored at W(h_a), with its
  slope from an ordinary least-squares fit over the four fit heights h_a - j vdd/64, j = 1..4.
  Heights whose P is under 1e-4 vdd are left out. At least 2 must be left, else there is no fitted
  form.
- The fit heights are fixed, not the sweep's heights as the plan had them. So every column and the
  own check fit the same stretch of the curve, and never two runs delta apart.
- The fitted forms run for the pilot table of a build only (section 10.8). At each centre check the
  pilot measures each form's worst width error at the centre points above their fronts (peak at
  least 20 mV), as a share of the bound. A form that leaves the physical range at a grid column has
  no table there, and its columns are counted.
- Why held: a probe run while this was written, not committed, put the fitted forms' interpolation
  error across width at 3 to 490 times the width bound, the linear form reaching 0 below vdd on many
  columns. The held width's stood at 0.35-0.77 of it. The probe ran one load's columns on doubling
  widths with their midpoints: inv_8 A VL at 5 fF and 0.1 pF, VH at 20 fF, and a21oi_1 A1 VL at
  5 fF, ss_125C_1v60.
- A build of the a21oi_1 pilot table with ln W written (commit ae74835, stopped after 2 passes) had
  its worst centre at 21.9 and then 13.3 times the bound, mostly widths.
- The R10 gate: every column also runs its anchor one vdd/8192 step higher, h_a + vdd/8192, where
  that lies within vdd. The written form's change for that one step is taken at the higher anchor
  and at vdd, since each form is monotone in h and an end decides. As a share of half the width
  bound there (2.5% or 1 ps) it must stay at or under 1, else the column fails and is reported. With
  the held width this is the change of W between the two anchor runs. `results.json` keeps the
  worst, `step_worst`.

### 10.5 Runs

One sweep gives both tables (design review R8, R13).

- There is one ngspice pipe session per (arc, noise type, load) on the immunity tables'
  `glitch_circuit.sp`, so its blocks share their cache (section 3.2). It is kept across passes.
- Its first run is h = 0 (F5: the output within 1% of vdd of its rail).
- Each width's column then runs the sweep from 0 every vdd/32 with the band rule (R11) and the
  immunity search's bisection to vdd/1024 (immunity.py, `find`). Every run also reads W. The column
  adds the anchor run and the gate run, and in the pilot the fit heights.
- The columns that the refinement adds (centres, edge midpoints, new grid lines) sweep instead over
  the table's height axis with every vdd/16 added (`sweep_heights`), so their runs at the axis
  heights are entries. On a sparse axis a narrow band's interval need not be a local maximum of the
  secants, and the band rule is stated for the immunity sweep's spacing.
- The window is the immunity runs' (section 9.5). It grows while the output is not back inside its
  half level (section 14).
- The arc's immunity table is built after its propagated tables, from their columns' searches
  (section 9.8).

### 10.6 Axes

The axes follow design review F14.

- index_1 is the width at half height, doubling from the cell's smallest NLDM slew.
- Each load's widths end where its failing height settles, as for the immunity tables (F10), or
  where a column repeats the previous width's within half the bound (`columns_settled`), whichever
  comes first. A repeat compares the peak at every vdd/32 height, and the width scaled by the
  widths' ratio where the peak is at least 20 mV. The pulse is then slow beside the stage, so the
  peak no longer depends on the width and the output width follows the input's, though the failing
  height may still creep on the vdd/1024 grid.
- There are at most 28 widths, else the table fails
  (`tests/test_propagation.py::test_columns_settled_at_half_the_bound`).
- The table's width axis ends at the largest such width over its loads, and the other loads'
  columns are run up to it. So the propagated width axis starts as the immunity's and may end
  before it. The immunity table goes on to its own end with its own searches (section 9.8).
- index_3 is the load, the cell's shipped NLDM load axis to start with.
- index_2 is the height, from 0 to vdd (design review F2 as revised by S1: a narrow, tall glitch
  that passes immunity has an entry), placed from the measured curves.
- The height axis starts from {0, vdd}. The candidate height (k * vdd/512) nearest the worst point
  is added while a point is off the interpolant by more than half the bound (`place_axis`). The
  points judged are every measured point of any grid column at or below its anchor, and its
  continuation at the vdd/32 heights above it. The interpolant runs through the column's values at
  the axis heights. Half the bound is 2.5% of the peak or 10 mV, and 2.5% of the width or 1 ps where
  the peak is at least 20 mV. There are at most 96 heights.
- Fill passes then run the axis heights at or below each column's anchor that it has not run.
  Above the anchor the continuation needs none. The placement repeats, at most 3 times. A height
  axis that still misses the full bound leaves the cell out.
- Below an anchor, table values are read only from runs at the axis heights.

### 10.7 Width and load: centre checks

- At the arithmetic centre of every (width, load) grid cell a column runs. It is compared at every
  axis height with the trilinear interpolant of both tables.
- A cell that misses half the bound at any height has the midpoints of its four edges run. The axis
  whose one-dimensional interpolation misses there gains the cell's midpoint, both where both or
  neither do, since then the miss is in the cross term. The new grid lines' columns are run and
  filled.
- There are at most 6 counted passes (`MAX_PASSES`). Why 6 is in section 16.2.
- A column that an earlier pass ran as a centre or an edge midpoint is filled with the axis heights
  added since, before a later pass reads it as a centre, an edge midpoint or a grid column. So every
  column a check reads holds a run at every axis height at or below its anchor.
- `tests/test_propagation.py::test_build_table_passes_on_a_synthetic_cell` runs `build_table` end
  to end on a synthetic cell, its sessions and runs stood in. It checks that no pass reads an unrun
  height (such a read raises), that spot entries are the columns' values (direct at or below each
  anchor, continued above) and that the seeds are the columns' searches.
- Each pass records its centre points past half the bound by kind (the peak above its column's
  front, the peak at or below it, the width) and those past the bound itself.
- A table whose last check misses the full bound leaves its cell out, named with the point, table
  and direct values. The full bound is 5% or 20 mV on peaks, and 5% or 2 ps on widths where the
  peak is at least 20 mV.

### 10.8 Counts, Liberty and report

- Every table records its transients, sessions started (each one model load), columns, passes, fill
  passes, wall time and transients per written entry. It records each grid column's anchor (w,
  load, h_a, P(h_a), W(h_a), crossing or not).
- The first propagated table of a build is its pilot (design review F14). It is built first and
  alone, so that its counts are its own. It alone runs the fitted forms' fit heights, and the report
  takes the full library's target from it. In `make pilot-sample` the pilot is the first of inv_8
  A's two.
- The Liberty has one `propagation_lut_template` per grid size (`variable_1 : input_noise_width;
  variable_2 : input_noise_height; variable_3 : total_output_net_capacitance`). The four groups
  stand in each timing group after its `noise_immunity` tables. Values are one string per (index_1,
  index_2) pair, index_2 fastest, each over index_3.
- The comment above the templates (liberty.py, `PROPAGATION_COMMENT`) states the axes, P and W, and
  h_a as the first unity-gain point of P resolved by false position to vdd/8192. It states the
  direct entries at and below h_a and, above it, the continuation. The height is P(h_a) + (h - h_a),
  from the largest slope's height with that slope where P has no unity-gain point within the rails,
  and every entry is direct where the slope rises to vdd. The width is held at W(h_a) (Shepard and
  Narayanan, §3.2.2).
- OpenSTA 3.1.0 and Yosys read the groups with no warning (signoff's liberty check).
  `tests/test_left_out.py` reads a stand-in build's four groups with OpenSTA.
- The report's propagation section and the pilot report (`stray-pulse report --pilot`, report.py)
  give per table the grid, the width form written, the fronts, each centre pass, the R10 gate, the
  three width forms' errors (the pilot's), the height placement, the counts and the failures. The
  pilot report sets the pilot beside the first pilot's figures.
- The pilot report is reports/propagation_pilot_CORNER.md, or with `--pilot-tag TAG`
  reports/propagation_pilot_TAG_CORNER.md. A tag is letters, digits and `_`, and is taken with
  `--pilot` only. Any other tag, or a tag without `--pilot`, exits 2 and writes nothing
  (`tests/test_report_propagation.py::test_pilot_tag_names_the_report`).
- `reports/propagation_curves.py` draws one table's curves (peak against input height, one curve per
  width, at one load) from a build's `results.json`, and reports/CORNER.md links its picture. Each
  failing height is marked, the direct part solid and the continued part dashed. Below the peak
  panel it draws the output's width at half the peak against height. Each curve's h_a is a dot,
  open where the curve has no unity-gain point within the rails and h_a is the height of the largest
  slope (R9). It reads each grid column's anchor [w, load, h_a, P(h_a), W(h_a) in seconds, crossing]
  from `results.json`. `--load` is one of the table's loads (index_3, library units), the first by
  default.
- `make pilot` runs the pilot's build, its report and its curves, and `make pilot-sample` those of
  inv_8 A's two (section 10.1).

## 11. Writing Liberty

Only what was measured is written (liberty.py, `write`, `_cell`). The header's units and thresholds
come from the nearest shipped Liberty, and the operating conditions and `voltage_map` are the
corner's. The area comes from the LEF, checked against the shipped area.

- There is one file per corner, `build/lib/CORNER/stray_pulse__CORNER.lib` (validation runs under
  `build/validate/`), library `stray_pulse__CORNER`.
- A header comment names the command, commit, date, corner, the shipped file that gave units and
  grids, extrapolation and the cells left out.
- The header holds `technology`, `delay_model : table_lookup`, the units and thresholds read in
  section 2, `nom_process`, `nom_temperature`, `nom_voltage`, `operating_conditions` and
  `default_operating_conditions` at the corner, and `voltage_map` (VGND, VNB, VPB, VPWR). It holds
  one `lu_table_template` per grid size (`variable_1 : input_net_transition; variable_2 :
  total_output_net_capacitance`).
- Each cell holds `area` and its `pg_pin` groups with `pg_type`, `physical_connection`,
  `related_bias_pin` and `voltage_name`.
- Each input `pin` holds `direction`, `capacitance`, `rise_capacitance`, `fall_capacitance`,
  `max_transition` (design rules, below), `related_power_pin` and `related_ground_pin`.
- Each output `pin` holds `direction`, `function`, `max_capacitance` (design rules, below),
  `related_power_pin` and `related_ground_pin`. It holds one `timing` group per related pin and
  sense, with `related_pin`, `timing_sense`, `timing_type : combinational`, `cell_rise`,
  `cell_fall`, `rise_transition` and `fall_transition`. Each table has `index_1`, `index_2` and
  `values`, at ten significant digits.
- The DC levels are the `input_voltage` and `output_voltage` groups of section 7, referenced from
  each pin.
- The noise groups are the `noise_lut_template` groups and the `noise_immunity_high/low` tables of
  section 9, and the `propagation_lut_template` groups and the
  `propagated_noise_height/width_high/low` tables of section 10. The comment above the templates
  (liberty.py, `PROPAGATION_COMMENT`) states the quantity continued at unity gain, the peak at
  slope 1 and the width held at W(h_a), in the words of section 10.
- Not written: no power, no leakage, and no `when` conditions, since each entry is the slowest
  state's.

### 11.1 Design rules

The design rules are written by rules.py.

- `max_transition` is the nearest shipped header's `default_max_transition` (section 2). It is
  written as the library's `default_max_transition` and as each input's `max_transition`.
- Each output's `max_capacitance` is the largest load at which both output transitions
  (`rise_transition`, `fall_transition`) of every timing group of that output stay within
  `max_transition`, at every input slew up to `max_transition`. It is read in the cell's own
  written tables with the interpolation OpenSTA uses, and capped at the tables' last load index.
- The tables are bilinear inside each grid cell. So at a fixed load the largest transition over the
  slews from the first slew index up to `max_transition` lies at a slew index below
  `max_transition` or at `max_transition` itself. At each of those the limit is the first load
  where the transition passes `max_transition`, by linear interpolation in that load interval.
- A transition already past it at the first load is read in the first interval, as OpenSTA extends
  a table. A cell for which no positive load meets the rule is left out with that reason.
- The report gives each value beside the shipped one of the nearest kit corner, a figure and not a
  gate. The shipped `max_capacitance` is read for that comparison only, never written or used in a
  build (kit.py, `Kit.cell`, `CellInfo.kit_max_capacitance`).

The tests of the design rules are these.

| test | what it shows |
|---|---|
| `tests/test_rules.py` | written-out calculations off the grid in both axes and in the last interval, unequal rise and fall limits and two timing groups in both orders, a limit just past and just inside the last load, missing tables |
| `tests/test_rules_sim.py` | a21oi_1 at tt_025C_1v80 from the committed validation sample: a direct ngspice run at the written `max_capacitance`, input slew `max_transition`, 1 ps step, gives the worse output transition on the limiting edge within 5% of `max_transition` |
| `tests/test_rules_sta.py` | OpenSTA on the committed samples, a21oi_1 at tt_025C_1v80 and inv_8 at ss_125C_1v60: a load 1% above the written `max_capacitance` is a violation; 1% below, with an input slew 1% below `max_transition`, no pin passes either limit; an input slew 1% above `max_transition` is a max_slew violation. tests/cases/design_rules.tcl with top_inv_8.v or top_a21oi_1.v has OpenSTA read the written Liberty, one instance u1 in module top, the output loaded with LOAD and every input driven with slew SLEW (library units); it reports the worst max_slew and max_capacitance checks with five digits |

### 11.2 Reports and samples

- `stray-pulse report CORNER` (report.py, `main`, `render`) writes reports/CORNER.md, or
  CORNER-validation.md for a validation run. It reads build/lib/CORNER/results.json
  (build/validate/CORNER/ for a validation run) and checks.json, written by `stray-pulse build` and
  `stray-pulse check`, and signoff's build/signoff/stray-pulse/report.json. A missing input is an
  error (exit 2), never an empty section.
- The report's sign-off section (`signoff_figures`, `signoff_section`) quotes signoff's verdict, its
  figures and its items at the corner as signoff gives them (status and text), and computes nothing
  from them. A signoff report without its verdict or checks, or an item without its name, status or
  text, is garbled and the report fails.
- The pilot report (`render_pilot`, section 10.8) reads the build's `results.json` alone, with no
  own-check findings.
- reports/kit_histogram.py reads build/signoff/stray-pulse/models/reference.CORNER.csv. `signoff run
  signoff/stray-pulse.toml` writes that file when it compares the validation library's delays and
  slews with the kit's tables (columns own_ps and kit_ps). The script prints a text histogram of the
  signed relative errors (ours against the kit's) with the median of their magnitudes, and with
  matplotlib and `--png FILE` it also draws it. It reads no table itself: every figure is signoff's.
- `make samples` copies the committed Liberty samples in libs/ from a finished build, check and
  signoff run.

## 12. The manifest

`tests/cases/manifest.toml` lists every corner x cell x arc x table the specification asks for
(requirements 2 to 6; design review F6, S4, R7), and a named CI subset.

- The CI subset holds NLDM, capacitance and margins of every built cell at both CI corners, and the
  noise-immunity tables of inv_8 and a21oi_1 at ss_125C_1v60. It has 142 entries and no
  propagated-noise table (`tests/test_manifest.py::test_ci_subset_holds_exactly_the_selection`).
- Every cell's `propagated_noise` groups, inv_8 A's included, are on the full list only. The planned
  CI sample, inv_8 A's, is measured by `make pilot-sample` (section 10.1).
- `stray-pulse manifest` checks the subset against the written Liberty files, a gate in CI. A gap
  passes only where its cell is left out of that corner and signoff/pending lists it as
  `.../present`.
- `stray-pulse manifest --full` prints the gaps of the whole list with the pending row that covers
  each, until a release run checks them.
- The CI subset is named as selections over the full list by cells, corners and kinds (nldm,
  capacitance, margins, immunity, propagated, classes). A selection that holds no entry of the
  manifest is refused as a typo (manifest.py, `load`, `Selection`).
- The check reads the written Liberty of each corner and looks up each entry (`_Written.find`,
  `_attr`, `_table`, `_class_rows`). For a table it takes the cell group, the one timing group
  matched by related_pin, timing_type and timing_sense, and in it the one named table group, whose
  values must all be finite numbers. For a pin it takes the attribute. A capacitance must be a
  positive number, since a zero or negative one would stand in for a measurement that is not there.
  An `input_voltage` or `output_voltage` must name one library-level group holding finite vil and
  vih, or vol and voh. For the class figures it takes a row of build/noise/CORNER/classes.csv
  naming the cell.
- A garbled manifest, a missing or unparsable Liberty, an unreadable pending list or a garbled
  classes.csv fail the check (exit 2 in both modes). Nothing is skipped and nothing has a
  default.

## 13. Own checks

`stray-pulse check CORNER` runs the own checks on a written Liberty (verify.py). Each check reads
the written Liberty, with its own units, or the written results, and runs ngspice with its own
decks. None reads the tool's tables or decks. A check that cannot run fails, printing "FAIL CHECK:
cannot run", and nothing is skipped. verify.py's `run_check` dispatches each check, and what the
checks share (findings, the worst, the parallel runner, the Liberty and noise-class readers) is in
checkrun.py.

The own checks run all their jobs at once, each in a thread of its own, and let the runner's CPU
slots (one per worker) bound how many ngspice work at a time (checkrun.py, `parallel`). So a long
job runs beside the others from the start instead of waiting for a free worker. The first check
error is raised only after every job has finished, so no ngspice is left running. The checks and
their limits are these.

| check | module | what it judges | limit |
|---|---|---|---|
| capacitance | verify.py | each input's `rise_capacitance` and `fall_capacitance` against a slow ramp | 5% |
| margins | check_margins.py | the written `input_voltage` and `output_voltage` levels, and the report's NML and NMH, against its own transfer curves | 5 mV |
| immunity-unseen | check_immunity.py | `noise_immunity` heights at points the tool never simulated | 5% or 20 mV |
| immunity-width | check_immunity.py | the width axis, by its own bisection on width at the tabulated height | 5% |
| propagated-unseen | check_propagated.py | `propagated_noise` peaks and widths at points the tool never simulated | peaks 5% or 20 mV, widths 5% or 2 ps |

### 13.1 Pin capacitance

- The check uses a second method, a 20 ns ramp up and down, far slower than the build's, so that the
  pin charges quasi-statically (verify.py, `check_capacitance`, `check_cap.sp`). It takes
  charge over swing on the lightest load of the written `cell_rise` grid, each edge the largest over
  the states of the written function.
- The written `rise_capacitance` and `fall_capacitance` must each be within 5% of its own edge.
- Bad input fails the check with its reason, before any run. That is a Liberty whose
  `capacitive_load_unit` the checks' header reader does not know, or whose `nom_voltage` or
  `nom_temperature` is not the corner's. It is also an output with no `cell_rise` table, or a pin
  that lacks a capacitance or holds one that is not a positive number.

### 13.2 DC noise margins

The margins check (design review R20) judges the written levels on value against the check's own
deck and its own unity-gain finder.

- The deck is `check_dc.sp` (check_margins.py, `own_levels`). Each input is swept alone from 0 to
  vdd every 0.5 mV, with the other inputs held at the DC levels of one sensitising state of the
  written function, for each such state, with DC sources and reltol 1e-6.
- The finder takes the slope at each sample by a least-squares line over the samples within 1 mV on
  either side. The points where |slope| = 1 are interpolated between samples, and there must be
  exactly two.
- The check takes the same worst over states as the written levels mean. It compares `vil` and
  `vih` of each input and `vol` and `voh` of each output with them. It compares the report's NML and
  NMH of each input (the least over its states) with its own. Each must lie within 5 mV.
- It ran as `stray-pulse check CORNER --checks margins capacitance`, with the check of commit
  05e4ee2, on builds of commit 914f666 (inv_8, a21oi_1, a22oi_2). The build's code is the same
  at both. The worst of the 38 figures was 0.018 mV at ss_125C_1v60 and 0.25 mV at tt_025C_1v80, the
  report's NML of a22oi_2 B2 both times.
- The first version compared the build's falling sweep with its rising one, both from
  `results.json` through margins.py's finder. A static cell has no hysteresis, so they agreed to
  1 uV and nothing written was judged: a Liberty with VIL and VIH exchanged passed.
- The written levels' names are resolved through each pin's `input_voltage` or `output_voltage`
  attribute. A pin without one, a name with no group, a level that is missing or not a number, or a
  report row without its margin fails the check with its reason, before any run
  (`read_written_levels`, `read_report_margins`).

### 13.3 Own checks of the noise-immunity tables

check_immunity.py reads the written Liberty (its own units), the kit's netlists and
tests/cases/noise_classes.toml. It runs its own circuit (`check_glitch_circuit.sp`) in its own pipe
sessions. It never reads the tool's tables, searches, decks or topology.py. It has its own
definitions of the same criterion, as this table sets beside the build's.

| item | build (section 9) | check |
|---|---|---|
| slope | central difference over 4 mV | over 6 mV (transients at h -/+ 3 mV) |
| height grid | k * vdd/1024 | k * vdd/1000 |
| sweep from 0 | every vdd/16 | every vdd/25 |
| band rule | secant local maximum of at least 0.5, swept again every vdd/128 | at least 0.4, swept again every vdd/200 |

The tables and the circuit are read as follows.

- Every timing group of a cell that holds any noise_immunity table must hold both groups, each
  once, readable, on a `noise_lut_template` with variables (input_noise_width,
  total_output_net_capacitance), with heights in 0 < h <= vdd (`read_noise_tables`). A
  three_state_disable group may hold none, since tests/cases/manifest.toml puts TE_B's tables in its
  three_state_enable group.
- A cell that holds no noise table is outside the build's noise cells (the manifest's CI subset says
  which cells must have them), and is named not checkable (`bare_findings`). A cell holding some is
  checked whole.
- Each pulsed input's side-input levels come from tests/cases/noise_classes.toml, and the output's
  quiet level from the written `function` at that state (checkrun.py, `noise_arcs`, `side_state`).
  A state under which the output does not follow the pin fails the check.
- The circuit holds the related pin's source at its quiet rail between runs. Each transient sets the
  related pin's triangle and the load capacitor with `alter`, and prints the output's extreme, its
  last value and the input's extreme. `ngspice -p circuit.sp < commands.sp` in the run folder
  repeats a check's session, as for the build's sessions.
- The checks run one ngspice session per table (per table and phase for the width check), the tables
  in parallel on the runner's workers (`check_immunity_unseen`, `check_immunity_width`).

The check's search at one (width, load) goes as follows (`unity_point`).

- h = 0 runs first, and the output must stay within 1% of vdd of its rail at its extreme and at the
  end, else the check fails (`read_run`, `unity_point`, `fails_at`).
- The band rule sweeps the secant maximum's own interval and the intervals on either side of it
  every vdd/200, and takes the first secant reaching 1 from the merged sweep (`_fine`, `sweep`).
- The bracket's upper end is where the slope there reaches 1, else the lowest grid point, found by
  golden sections, whose slope reaches 1. Its lower end is where the slope there is under 1, else
  stepped down by vdd/200, at most 16 steps. Bisection on the slope then closes it to one grid step,
  at most ten halvings, so the written height's slope is at least 1 and the slope one grid step
  lower under 1 (`_bracket`).
- Where no secant reaches 1, the check first sweeps the intervals around the largest secant every
  vdd/200, and a secant reaching 1 there gives the bracket. It then finds the largest slope by
  golden sections over the three intervals around the largest secant. A largest slope reaching 1
  gives a bracket from vdd/200 below it. Otherwise there is no unity-gain point, at vdd where the
  slope rises to the end.
- The check's extreme is its own quadratic (Lagrange form) through the sampled extreme and its two
  neighbours, with times taken relative to the sampled extreme so that the coefficients stay well
  scaled (`extreme`). The sampled extreme is taken where it is an end sample or the turning point
  falls outside the three samples. The time step samples the peak, and a slope over 6 mV needs the
  peak itself.
- A run that prints fewer values than it asked for fails the check, since the extreme would be read
  from fewer samples (`TableRuns.peak`).

The check's window is `tmax` = max(1 ps, w/50), with the pulse after 10 steps of `tmax` and `tstop`
= start + 2w + ALLOW w. ALLOW is 2, then 16, 128 and 1024 (counted), until the output is back from
its extreme by half its peak departure or within 1% of vdd of its rail. Past the last allowance the
check fails. The input's own extreme is read back and must be the pulse asked for. So a wrong unit
cannot make a run last hours (F8).

#### 13.3.1 Unseen points

- Per table (F3), the points lie at 1/3 and 2/3 of intervals, never at the centres the refinement
  ran. A walk k = 0 .. max(n_w, n_l) - 2 takes width interval k mod (n_w - 1) and load interval
  k mod (n_l - 1), at (1/3, 2/3) for even k and (2/3, 1/3) for odd k. The last interval of both axes
  is then taken at all four fraction pairs. A 12x7 table gets 15 points (`unseen_points`,
  `unseen_plan`).
- The table's height at a point is its bilinear interpolant as OpenSTA reads it. At each point the
  check runs its own search. The error |table - direct| must be at most 5% of the direct height or
  20 mV, whichever is larger, two-sided.
- The error is one-sided, so that only an optimistic table counts, where a corner of the point's
  interpolation cell is written as vdd (R4). Where the check's own search finds no unity-gain point
  within the rails, the cell holds every height and no table value is optimistic. The point is then
  named one-sided, with the check's largest slope and its height.
- The unseen points are a gate: they fail CI when missed.

#### 13.3.2 Width axis

- At a checkerboard of grid points (F3, F10) the check finds the narrowest width that fails at the
  tabulated height. It must lie within 5% of the axis value. The checkerboard (i + j even) takes
  every width index at every other load, 42 of a 12x7 table's 84 points (`width_points`).
- The search is a geometric bisection on width from [0.95 w, 1.05 w]. Where its ends behave, the
  width is within 5% by those two decisions, and one halving places the reported figure within
  2.5%. Otherwise the bracket is widened to [w/2, 2w] and halved to the same ratio. Where nothing
  fails up to 2w but w has a crossing, the width is reported as 2w with a note.
- "Fails at h": a slope >= 1 at h proves it. Otherwise the check's sweep from 0 up to h decides
  (R11).
- The sweep's last interval ends at h and is never shorter than the slope's spacing (6 mV). A point
  of the sweep less than 6 mV below h is left out (`_below_top`). A secant over a shorter span reads
  the runs' numerical noise. At a21oi_1 A1 noise_immunity_high, ss_125C_1v60, w = 1.216 ns, 1.3 fF,
  the secant over the 1.8 mV from 0.856 V to the tested 0.8578 V was 1.0103, where the slopes over
  6 mV are 0.91 to 0.97 (the check's own runs, a probe while this was written). It failed the grid
  point at 1.28 ns on a width of 1.19 ns, 6.89%. That was the first build whose refined grid put
  that point on the checkerboard, commit 80b00c8, outside the repository.
- The slope dh/dw comes from the Liberty's neighbouring entries at the same load, central where both
  neighbours exist (`width_class`). A point is checkable when a 5% change of its width moves its
  height by at least 2 of the check's grid steps, so that the grid stays small against the bound.
- Points where a 5% width change moves the table's height by less than that (flat tail), and points
  at or beside an entry written as vdd (clipped head), are named as not checkable. A point whose
  neighbours or itself are written as vdd has no slope to go by.
- A point that does not fail at its height at 1.05 w, and where the check's own search at w finds no
  unity-gain point, is judged one-sided and passes (`_width_work`). The entry, a largest slope's
  height, claims no failure there, so it cannot be optimistic.

#### 13.3.3 Pre-check on value

- Before any width search (F8) comes a pre-check on value. The check's own failing height at the
  Liberty's first width (lightest load) and last width (lightest and heaviest loads) is compared
  with the table's entries there. The last width is read in the Liberty's own time unit. Each must
  lie within 5% or 20 mV.
- Its height at twice the last width must lie within max(5%, 20 mV) of its height at the last width,
  since the axis ends on the settled tail (`tail_finding`). Without a crossing at either width the
  finding fails, since the axis does not end on a settled tail.
- The last width alone cannot catch a width axis 1000 times too large (ps written where ns is
  meant), since both ends then sit on the settled tail. The first width then lies 1000 times too
  wide, and the table's narrow-pulse height is optimistic there, so the axis fails on value. A width
  axis 1000 times off fails at the first width in seconds.
- With the check's own delta and grid, its settling width no longer matches the build's to 5%: the
  settle point moves by a doubling. So the pre-check compares heights, not settling widths.
- Any miss in the pre-check ends the check before the width searches (`_precheck_work`,
  `check_immunity_width`).

#### 13.3.4 Log

The log prints every failure, and per check the counts and the first five one-sided and
not-checkable lines. Every finding's line is in the build's checks.txt.

### 13.4 Own check of the propagated-noise tables

check_propagated.py's `propagated-unseen` check, run by verify.py, reads the written
`propagated_noise` groups with the Liberty's own units (the checks' header reader, section 13.1)
and the side inputs of tests/cases/noise_classes.toml. It runs its own circuit,
`check_glitch_circuit.sp`, in its own ngspice pipe sessions, one pool per table pair. It uses the
search of the immunity checks (section 13.3): the slope over 6 mV, the grid vdd/1000, the sweep from
0 every vdd/25 with its band rule, the bisection, and golden sections for the largest slope. It
never reads propagation.py, immunity.py, the build's decks, grids, searches or results.

- Its quantity is section 10's, from its own runs. P(h) is the output's peak departure from its
  quiet rail, at least 0, with the extreme read between samples (check_immunity.py, `extreme`).
- W(h) runs from the output's first crossing of the half level (the rail moved by P(h)/2) to its
  last crossing back, linearly interpolated between samples (`width_of`). A half level more than
  one sample past the sampled one, crossings out of order or before the pulse, or an output that
  starts past its half level are a CheckError. W is measured only where it is judged or continued.
- Its own anchor: where its search finds the first unity-gain point, the final bracket [h_hi -
  vdd/1000, h_hi] with slopes s_lo < 1 <= s_hi gives h_a by false position, rounded to the nearest
  vdd/8000. Where the bracket starts at 0, h_a is h_hi. Then s_a = 1.
- Where it finds none (design review R9), the anchor is the largest slope's height and that slope,
  where it lies inside the rails. There is no continuation where it lies at vdd or at 0.
- It makes its own run at h_a, for a column with a point above it.
- Its value at a point is its direct run at h, at or below h_a and everywhere without a
  continuation. Above h_a it is P(h_a) + s_a (h - h_a), with the width held at W(h_a), the written
  form (`WIDTH_CONTINUATION`).
- The fitted forms (ln W and W linear) are built and tested but are not what it judges with. Their
  slope is the least-squares slope over h_a - j vdd/64, j = 1..4. Fit heights whose peak is under
  1e-4 vdd are left out, and fewer than 2 left is a failure.
- A continuation that leaves the physical range up to vdd, a peak past vdd or a linear width at or
  below 0, fails the check naming it, never floored (design review R10).
- Points lie at 1/3 and 2/3 of intervals in all three axes, never at the centres that the
  refinement ran (F3). A walk covers every interval of every axis with alternating fractions, and
  the last interval of all three axes is taken at all 8 fraction triples (`prop_unseen_points`).
- The points are grouped by column (w, load), so each column's search and anchor run are made once
  for all its points. The columns run in parallel on the table pair's pool.
- The limits are two-sided at every point. The continuation is defined everywhere, so no point is
  one-sided.
- The peak must lie within max(5% of the check's value, 20 mV), the specification's limit. The
  width must lie within max(5%, 2 ps), the specification's bound for times (its arcs row), where the
  check's peak is at least 20 mV. Below that the width is named not checkable, since a glitch
  within the peak bound of the rail has no width worth judging.
- Each finding names the table, the point with its intervals and fractions, and how the check's
  value was found: a direct run, or continued from its h_a at unity gain or with the largest slope.
- It is a gate: `stray-pulse check` fails when it misses. CI writes no propagated table, so there
  it does not run.
- The window is the immunity checks' (section 13.3): `tmax` = max(1 ps, w/50) and `tstop` = start +
  2w + ALLOW w, with ALLOW 2, then 16, 128 and 1024 (counted). It grows until the output is back
  past its half level, or, without a width, back from its extreme by half its departure. Past the
  last the check fails (F8). The input's own extreme is read back and must be the pulse asked for.
- Bad input fails before any run, with a CheckError naming cell, pin, group and reason. The cases
  are a Liberty that does not parse, a propagated group missing or twice, no template or one with
  other variables, a missing index or values, and values garbled, not finite or of the wrong shape.
  They are also a noise type's height and width on different axes, a height axis not from 0 or not
  strictly increasing, heights outside [0, vdd] and negative widths.
- A run that fails or prints fewer values than it asked, and a column whose search fails (a quiet
  run off its rail, F5), fail the check naming the table and the column.
- Its reach: the walk takes the longest axis' interval count plus 8 points, about a hundred on a
  table of the first pilot's size (33x93x25). That table (the withdrawn quantity, section 16.1) had
  68 of 71424 centre points past the bound in the build's centre checks. A probe outside the project
  ran the walk on it: 165 judged points, none past the limit. The build's centre checks, not this
  walk, keep such a table out of the library.
- Where a build wrote no propagated table, `stray-pulse check CORNER` prints that this check did not
  run and why. Asked for by name (`--checks propagated-unseen`) it fails. CI builds no propagated
  table (section 10.1), so in `make test` it prints that it did not run. It runs on the build of any
  request that writes propagated tables.
- Tests: `tests/test_verify_prop.py` and `tests/test_check_prop_edges.py` (the review table, rows R8
  to R10 and R20). tests/cases/prop_fixed_step.sp is the tests' second simulation of one
  propagated-noise point, compared with the check's own direct run in its pipe session. It uses the
  same triangle, a fixed maximum step (w/500, at most 0.2 ps), reltol 1e-5, the pulse at 50 ps and a
  window 3 ns after the pulse. The waveform is written with wrdata, and the peak and half-level
  crossings are found by the test's own linear interpolation, not by ngspice `meas`
  (tests/test_verify_prop.py, tests/test_verify_noise.py).

### 13.5 Sign-off and the planted faults

- `make test` is CI's command, run by .ci/run after it checks the tools and installs the venv. It
  runs the unit and simulation tests, a cold build of both corners (noise tables at the missing
  one), the own checks, the manifest's CI subset, sign-off whole, then the pending list. The
  builds', the checks', the manifest's and signoff's exit statuses all gate.
- The validation corner is built without noise tables, because the manifest's CI subset asks for
  noise tables at the missing corner only (CI budget).
- signoff/stray-pulse.toml includes the specification's part (kind, kit, corners, cells) as the
  locked signoff/stray-pulse.limits.toml. It adds each corner's built Liberty and the planted faults
  of the specification.
- Each planted fault is a patch whose first lines say it is a deliberate test bug. Both touch only
  the Liberty writer, so `make fault-build` writes the Liberty again from the cache and no
  simulation runs again.
- Each fault's command runs only its own check, for the CI budget. Fault 1
  (`immunity_high_low_swapped`, `make fault-check-unseen`) must fail the unseen points, and fault 2
  (`immunity_width_ps_for_ns`, `make fault-check-width`) the width axis.
- Each fault's `says` is the start of a MISS finding's line, which a check prints only for a figure
  it judged and found past its limit. A check that cannot run prints "FAIL CHECK: cannot run", which
  no `says` matches (design review R20).

## 14. Failed runs and retries

A run that fails has no value, and its reason is kept. Nothing is ever written in its place
(design review F6).

### 14.1 What fails a run

An entry of a batch deck fails alone in any of these cases.

- Its ENTRY line never appears.
- An ngspice error line falls inside it: error, fatal, timestep too small, singular matrix, no
  convergence, interrupted or aborted.
- Its plot is not a fresh `tran` or `dc` plot.
- Its last time point falls short of `tstop`.
- A measure is missing or not a number.
- Its curve (the raw file of section 3) is missing, garbled or empty.
- The measurement's own test of its measures fails (NLDM: the output settled on its rails).

ngspice 45 exits 1 when the deck's last analysis aborted. The entries that finished before it keep
their own complete status. tests/test_f6_nonconverging.py runs the aborting entry first and last.

A block of a pipe session fails alone on an ngspice error line, a plot that is not a fresh `tran`
plot, a last time point short of `tstop`, or a value that is missing or not a number (F6). The
message of a stop condition is the expected end of a run that has one (section 3.2). A session
whose ngspice stopped is started again, and the start is counted as a model load.
tests/test_f6_nonconverging.py kills a session's ngspice with tests/cases/kill_ngspice.sh, which a
test's block runs through ngspice's `shell`, never the product. It kills its nearest ancestor named
ngspice with SIGKILL.

### 14.2 Counted retries

Failed entries, and only they, run again in a new deck or block that changes one stated option. The
option is written into the deck's comment line and kept with the entry's result. An entry still
failing has no value, and its reason is kept. The retries of each kind of run are these.

| runs | first retry | second retry |
|---|---|---|
| NLDM (pipe pool, section 5; also on a miss of the settle check) | the settling window four times as long | `method=gear` |
| capacitance (batch deck, section 6) | `method=gear` | none |
| transfer curves (batch deck, section 7) | `itl1=500` | none |
| other pipe sessions (noise immunity, propagated noise, own checks) | `tmax` a quarter as long | `method=gear` |

### 14.3 Windows that grow

A noise run counts only where its window showed the whole peak (sections 9.5, 10.5, 13.3). Where it
did not, the run goes again with a longer window, each retry counted, as this table states.

| runs | window after the pulse's base | retries | past the last |
|---|---|---|---|
| noise immunity (section 9.5) | 0.02 ns plus 0.2 ns times the load over the cell's largest load | 4, 16 and 64 times as long | the table fails |
| propagated columns (section 10.5) | the immunity runs' | 4, 16 and 64 times as long, until the output is back inside its half level | the column fails |
| own checks (sections 13.3, 13.4) | ALLOW w, ALLOW 2 | ALLOW 16, 128 and 1024 | the check fails (F8) |

### 14.4 Cells left out

A cell with any failed run, or with any table that misses its bound after refinement, is left out
of the library whole. The build names it with its reason or measured error and exits non-zero, so
a design that uses the cell fails to link (`tests/test_left_out.py`). The reasons are these.

| reason | section |
|---|---|
| a failed entry in any of the cell's decks or sessions, after its retries | 14.1, 14.2 |
| an NLDM group whose worst centre error exceeds 5% or 2 ps after the last check | 5.1 |
| a transfer curve without exactly two unity-gain points | 7 |
| an immunity table whose h = 0 run leaves the rail, whose width axis does not settle, or whose last heights miss the `.dc` limit | 9.5, 9.6 |
| an immunity table that has not converged after 16 passes | 9.7 |
| a propagated column out of range or past the R10 gate, a height axis past the full bound, a table past the full bound after its last check | 10.3, 10.4, 10.6, 10.7 |
| no positive load that meets the design rule | 11.1 |

## 15. Convergence of the centre checks

The first measurement was made on the rule of 3 passes. It was `stray-pulse build ss_125C_1v60
--noise-cells inv_8 a21oi_1 a22oi_2` at commit fbbbac9, cold, on 6 cores, outside the repository.
Its per-pass records are in that run's `results.json`, and the report's pass table shows them for
any build. Five of a22oi_2's eight tables ended their 3 passes past the bound, as this table shows.

| table | worst centre per pass (of the bound) | last pass: width (ns), load (pF) | table, direct (V) | to no unity-gain point (ns) | split of the worst cell, passes 1 and 2 |
|---|---|---|---|---|---|
| a22oi_2 A2 noise_immunity_low | 1.72, 0.94, 1.40 | 0.2, 0.02036 | 1.221, 1.141 | 0 | width, width |
| a22oi_2 A1 noise_immunity_low | 1.80, 1.07, 1.13 | 1.6, 0.1531 | 1.144, 1.083 | 0.48 | both, both |
| a22oi_2 A1 noise_immunity_high | 1.76, 1.31, 1.11 | 0.28, 0.01696 | 1.311, 1.242 | 0.04 | both, both |
| a22oi_2 B1 noise_immunity_low | 1.71, 1.16, 1.08 | 0.56, 0.06116 | 1.217, 1.155 | 0.08 | width, load |
| a22oi_2 A2 noise_immunity_high | 1.72, 1.28, 1.04 | 0.8, 0.05095 | 1.284, 1.22 | 0.16 | both, both |

- Over all eight tables, 110 centre records past half the bound were kept (the five worst of each
  pass). All were optimistic (table above direct), and all lay beside the region with no unity-gain
  point. In width they lay a median of a third of the centre's own width from an entry with none,
  at most 0.75 of it.
- That front runs diagonally, near w = 10 to 20 ns per pF of load, so the splits cut both axes (37
  of the records' cells), width (33) or load (6).
- The error fell by 1.1 to 1.7 a pass, where a smooth surface falls by 4 a halving. The failing
  height has a fold there, and in a21oi_1 A2 noise_immunity_low a jump (section 9.4).
- inv_8's and a21oi_1's CI tables ended 7 of 8 on the count too, with worst centres 0.65 to 0.92 of
  the bound.

The count alone was then raised, on the same commit, outside the repository. With 8 passes every
table but one converged in 4 to 7 passes, on grids up to 60x43. With 16, a21oi_1 A2
noise_immunity_low did not: it stood at 1.07 of the bound on a 67x48 grid, its cells at a few
femtoseconds of width chasing one point. That is the jump at a slope plateau (section 9.4).

The rule now has these parts: the fold entries (section 9.4), the monotony shortcut only next to
entries far from the fold, and one-sided centre errors only where a corner is written vdd (as the
own check reads the Liberty). Up to 16 counted passes run, and a table ended by the count fails the
run.

The named run was `stray-pulse build ss_125C_1v60 --noise-cells inv_8 a21oi_1 a22oi_2` at commit
8b61831, cold, with `stray-pulse check ss_125C_1v60` after it in its own folder
(reports/ss_125C_1v60.md, its section on noise tables built outside CI). Every one of the 16 tables
stopped because no centre missed half the bound, in 2 to 7 passes (a22oi_2: 4 to 7). Their worst
centres stood at 0.15 to 0.49 of the bound.

Their cost before and after, table by table, is in reports/noise_cost.md (`python
reports/noise_cost.py`). The totals are these.

| tables | transients before | transients after | ngspice CPU of their sessions before | after |
|---|---|---|---|---|
| CI's eight | 52225 | 79872 (1.53 times) | 468 s | 852 s (1.82 times) |
| a22oi_2's | 52942 | 92355 | 755 s | 1538 s |

The grids grew where the front is (inv_8 A low 32x15 to 41x21, a22oi_2 B1 low 31x14 to 44x27) and
shrank nowhere. The rise in CI's transients is what convergence costs: 7 of CI's 8 tables had
stopped on the count with centres past half the bound.

## 16. Propagated noise: the pilots

### 16.1 The first pilot

The first pilot (design review F14) was built on the withdrawn clipped peak of design review S1. It
is kept in the committed history (its pilot report as committed at 59074e8) and is not described
here at length. It built a21oi_1 A1 `propagated_noise_height_low` at ss_125C_1v60 in 3 centre
passes, the last on a 33x93x25 grid (widths x heights x loads), from 169241 transients and 5098 s of
ngspice CPU. Its worst centre stayed at 1.42 of the bound, at failure fronts, so the table was not
written. Those figures led to design review R8.

- The pilot report's first-pilot paragraph (report.py, `FIRST_PILOT`) is fixed text from that run's
  committed report ("stray-pulse ss_125C_1v60: propagated-noise pilot", commit 59074e8). The count
  past the bound comes from a probe of that run's cache (signoff/pending, req5-propagated-noise).
  That run is not repeated.
- Its batch deck, src/stray_pulse/decks/prop_sweep.sp, is loaded by no code now. Each entry was one
  width at one load. Its runs swept the heights given, rising, then bisected the failure front
  between the last height that passed and the first that failed, a counted number of steps. The
  front was the lowest height whose output departs past the header's output threshold.
- Each run measured the output's extreme and, at half the departure clipped at the threshold's
  departure, the first crossing away from the rail and the last crossing back. It echoed a ROW
  record (h, extreme, crossing away, crossing back, value at the end, last time point, verdict,
  window multiple, tstop), read back by propagation.py. A departure under DEP_FLOOR V had no
  crossings measured (0 0 echoed).
- Its window was tstop = the triangle's end + the entry's settling allowance x m, with m = 1. A run
  whose output was not back inside half its clipped departure at the end ran again with m four
  times as large, up to the entry's largest multiple (counted). The last run of a height was
  recorded.

### 16.2 The pilot

The pilot on the continued quantity is reports/propagation_pilot_ss_125C_1v60.md (`make pilot`),
with its curves in reports/propagation_a21oi_1_ss_125C_1v60.png. It ran `stray-pulse build
ss_125C_1v60 --cells a21oi_1 --propagation a21oi_1:A1:VL` at commit a77cbcb, on 5 cores (taskset).
It had the cache of earlier runs of the same table at commits e71a766 to 4ebe69f, and the cache
keeps their transients. One of those runs ended at its then 3 passes. The others were stopped before
their end by two faults, of the passes' bookkeeping and of memory, mended in d74096a and 4ebe69f, or
by a restart.

The table, a21oi_1 A1 `propagated_noise_height_low` and `_width_low`, was written after 6 centre
passes. Its passes are these (grids as widths x heights x loads).

| pass | grid | worst centre (of the bound) | centre points past the bound |
|---|---|---|---|
| 1 | 17x22x7 | 4.03 | 100 |
| 2 | 29x22x12 | 2.64 | 25 |
| 3 | 40x25x21 | 1.60 | 6 |
| 4 | 52x26x33 | 0.87 | 0 |
| 5 | 59x26x43 | 0.56 | 0 |
| 6 | 61x26x44 | 0.49 | 0 |

- In the last pass no cell missed half the bound.
- From the third pass on, every miss was a width at or just below a front. There the output's width
  at half its peak has a narrow bump before it falls, as the stage lingers near its unity-gain
  point. The continued peak met half the bound everywhere from the third pass on.
- The error fell about as the square root of the columns run (4.03 at 147 columns, 1.60 at 924), so
  passes, not a finer first grid, carry the cost.
- The propagated width axis ended at 655 ns (the columns repeating, `columns_settled`), where the
  immunity table's ran to 10486 ns.
- Cost: 6493 columns and 425471 transients in all. 265597 ran in 3614 s of ngspice CPU and 947 s
  wall on 5 cores, and 159874 were answered from the cache. Cold, at the CPU per transient of those
  run, it would take about 5790 s, 1.6 CPU-hours (an estimate). That is 6.1 transients per written
  entry of the 69784-entry table.
- The arc's immunity table took 1040 of its entries from the columns' searches and made 191
  searches of its own.
- At that cost the manifest's 34 tables a corner would take about 55 CPU-hours (an estimate, not a
  measurement).
- Width forms (R10), worst width error above the fronts at the last pass: held (written) 0.49 of the
  bound, ln W linear 3.27. W linear had no table, since its width reached 0 below vdd at 932 of the
  6493 columns.
- R10's gate: the held width moved at most 0.02 of half the width bound for one vdd/8192 step of
  the anchor.
- Own check on the written table: `stray-pulse check ss_125C_1v60 --checks propagated-unseen` in
  that run's folder, at commit bb77b4a, which reads the pairs a build wrote. It passed with 113
  figures: 68 peaks and 45 widths judged, 23 widths not checkable under a 20 mV peak, 40 of the
  judged points above their fronts. The worst peak was 3.3 mV (0.16 of its limit), and the worst
  width 0.252 ns at 136.5 ns (0.30 of its limit). It took 2628 transients. The check is not in CI
  (section 16.3).

### 16.3 The planned CI sample

The planned CI sample is inv_8 A VL and VH at ss_125C_1v60 (design review R13; `make
pilot-sample`), with reports/propagation_pilot_inv_8_ss_125C_1v60.md and
reports/propagation_inv_8_ss_125C_1v60.png. It ran `stray-pulse build ss_125C_1v60 --cells inv_8
--propagation inv_8:A:VL inv_8:A:VH` at commit bb77b4a on 8 cores. VL ran with the cache of earlier
stopped runs of it (as in section 16.2), and VH cold.

Both tables were written after 6 centre passes each, worst centre 0.50 of the bound. Their passes
are these.

| pass | VL worst centre (of the bound) | VH worst centre (of the bound) |
|---|---|---|
| 1 | 5.02 | 4.32 |
| 2 | 3.00 | 2.82 |
| 3 | 1.81 | 1.85 |
| 4 | 1.06 | 0.98 |
| 5 | 0.67 | 0.66 |
| 6 | 0.50 | 0.50 |

- The last grids were 73x32x59 (VL) and 80x25x60 (VH). The widths end at 1311 ns (VL) and 328 ns
  (VH).
- Cost of VL: 10603 columns and 564167 transients, cold about 10950 s of ngspice CPU (an estimate
  from the 197911 run in 3838 s).
- Cost of VH: 11746 columns and 457016 transients, all run, in 8723 s of ngspice CPU (19 ms a
  transient) and 1421 s wall on 8 cores. That is about 46 transients a column.
- The two immunity tables took 1011 and 324 entries from the columns' searches and made 86 and 56
  searches of their own.
- Width forms at VL's last pass: held 0.48 of the bound, ln W linear 10.2. W linear had no table
  (3572 columns out of range).
- R10's gate: 0.04 (VL) and 0.06 (VH) of half the width bound.
- Own check: `stray-pulse check ss_125C_1v60 --checks propagated-unseen` in that run's folder,
  commit bb77b4a. It passed with 277 figures: 167 peaks and 110 widths judged, 57 widths not
  checkable, 100 of the judged points above their fronts. The worst peak was 3.3 mV (0.16 of its
  limit). The worst width was 6.8 ps at 2.99 ns, 0.92 V, 1.5 fF (0.47 of its limit, above the front,
  held width). It took 5556 transients and 18 s wall on 8 cores.

CI does not carry them. The two tables take about 19700 s of ngspice CPU cold (5.5 CPU-hours),
about 2.7 hours on CI's 2 cores. `make test` leaves 26 minutes of its 45. It took 19 min 14 s
without them on a clean clone of d74096a under `taskset -c 0,1`. The time goes to 22349 columns of
about 46 transients each, at about 19 ms of ngspice CPU a transient. The columns come from the
passes, since the width at half the peak bumps just below each front and a tensor grid refines
every width and load line that a front crosses. The gate is not eased: the sample stands on
signoff/pending with these figures.

## 17. Not built yet

- Noise immunity at tt_025C_1v80 in CI, and for the other four cells, stands on signoff/pending
  `req4-noise-tolerance`.
- Propagated noise (Shepard and Narayanan, §3.2.1 and §3.2.2) is built on the quantity continued at
  unity gain (section 10), with its own check (section 13.4). CI builds none, and every arc's tables
  are built only on request. At the pilot's measured cost the planned CI sample, inv_8 A's two at
  ss_125C_1v60, cannot fit CI's 45 minutes on 2 cores (section 16.3), and `make pilot-sample`
  measures it.
- A table whose last centre check misses the bound, or one of whose columns fails, leaves its cell
  out. What the pilot on this quantity shows is in section 16.2. The planned CI sample with its
  measured cost, the tables of every other arc and cell, and the full list stand on signoff/pending
  `req5-propagated-noise`.
- Noise equivalence classes, preconditioning and the |s| < 1 stability check (Shepard and
  Narayanan, §3.2.2) stand on signoff/pending `req6-classes-stability`.
- The OpenSTA path check (Shepard and Narayanan, §3 and §2.2.2) stands on signoff/pending
  `req7-opensta-path`.
- nand3_2, mux2i_1 and ebufn_2 stand on signoff/pending, in their `.../present` rows.
- The release run's check of the manifest's full list stands on signoff/pending `manifest-release`.

## 18. The project's own review table

The plan for the whole tool is the architecture. The faults found in it are the design review's F1
to F15, and in the built slice R1, R2, R8 to R13 and R20. The cases of the plan's second review are
in "Design review: cases from the second review of the plan". This table gives each fault, its fix
with the section that states it, the code that carries the fix and the tests and runs that show it.
It also holds S1, S2 and S4 of the second review, and R4 and R7 of the plan's reviews, which the
code follows. Rows of parts not built yet name no code.

| # | fault | fix | code | tests and runs |
|---|---|---|---|---|
| F1 | Noise tables pulsed a whole class where a `timing` group means one pin. | Noise immunity per pin, the side inputs at the preconditioned state (sections 8, 9.1). The path check's endpoint comparison is not built yet. | immunity.py `cases`, `circuit`; topology.py `derive`; propagation.py `_Build` (the same circuit) | `tests/test_immunity.py::test_f1_a21oi_a1_deck_pulses_a1_alone` (the a21oi_1 A1 session's circuit pulses A1 alone, A2 at vdd, B1 at 0) |
| F2 | One propagated-noise height axis ran past the failure front at narrow widths. | As revised by the second review (case 1, S1), the height axis runs from 0 to vdd, so a narrow, tall glitch that passes immunity has an entry. S1's clipped peak is withdrawn (R8). Above each (width, load)'s front the entry is the continuation at unity gain, continuous with a continuous first derivative across it (section 10.3). The unseen-point check runs on every written propagated table, on the continued quantity (section 13.4), on every build that writes one (none in CI, section 10.1). | propagation.py `make_anchor`, `Anchor.peak`, `Column.value`, `place_axis`; check_propagated.py `PropColumn.reference`, `check_propagated_unseen` | `tests/test_propagation.py::test_column_anchor_and_continued_peak`, `test_continuity_in_height_of_value_and_first_derivative`, `test_continued_peak_moves_to_second_order_with_the_anchor`; `tests/test_propagation_sim.py::test_column_against_a_second_simulation_and_the_other_noise_type` (inv_8 in ngspice: the entry above the front is the test's own P(h_a) + (h - h_a), not the switched peak); `tests/test_verify_prop.py::test_column_above_and_below_the_anchor`, `test_wrong_tables_fail` (a table holding the switched peak above the front, or continued at slope 2, misses); `tests/test_check_prop_edges.py::test_header_threshold_no_longer_clips` |
| F3 | The width check tested its own source, and unseen points sat on refinement centres. | The width check bisects on width at the tabulated height, and the unseen points sit at 1/3 and 2/3 of intervals (section 13.3). | check_immunity.py `unseen_points`, `unseen_plan`, `narrowest_failing`, `width_plan`, `check_immunity_width`; check_propagated.py `prop_unseen_points`; check_immunity.py `width_points`; check_immunity.py `check_immunity_unseen` | `tests/test_verify_noise.py::test_unseen_points_avoid_centres_and_take_last_intervals`, `test_unseen_plan_off_centre_and_clipped_corners`, `test_narrowest_failing_width`; fault 2 caught on value by `signoff run`; `tests/test_verify_prop.py::test_unseen_walk`, `test_planned_points_are_off_centre_and_grouped_by_column`; `tests/test_check_immunity_width.py::test_true_failing_width_either_side_of_the_limit`; `tests/test_verify_noise.py` (the whole file) |
| F4 | The `write_path_spice` deck ran at ngspice's default temperature with no models loaded. | Not built yet (requirement 7, the path check). | none | none |
| F5 | ebufn_2 Z floats with its driver off, so the TE_B curve is flat and every search ends at a rail. | h = 0 must pass before any search (sections 9.5, 10.5). ebufn_2 with its bus fixture is not built yet (requirement 2). | immunity.py `quiet_check`, `_Table.search`; propagation.py `LoadRuns.curve`; check_immunity.py `unity_point`, `fails_at`; check_immunity.py `read_run` | `tests/test_immunity.py::test_f5_failing_h0_fails_the_table`, `test_quiet_run_rule`; `tests/test_check_immunity_runs.py::test_quiet_run_end_at_one_percent`; `tests/test_check_prop_edges.py::test_column_whose_search_fails_is_named`; `tests/test_immunity_sim.py` (`tool_search`: the h = 0 run first, in both tests); `tests/test_verify_noise.py` (the whole file) |
| F6 | A non-converging entry left a stale plot and a stale or dropped table, and CI stayed green. | Each entry reports its status and fails alone, with counted retries that change one stated option (section 14). The manifest check lists the expected tables (section 12). | deck.py `parse_output`, `_parse_entry`, `Runner.run`; pipe.py `parse_block`, `Session.run`; manifest.py `check`; pipe.py `RETRIES` | `tests/test_f6_nonconverging.py` (added with this issue); the status parser's tests in `tests/test_deck_parse.py` (`test_failed_entry`, `test_error_fails_that_entry_only`, `test_entry_never_started`); `tests/test_manifest.py::test_removed_table_fails` (a table removed fails the CI subset), `test_left_out_cell_on_pending_passes`; `tests/test_f6_nonconverging.py::test_aborted_transient_fails_its_entry_only`, `test_pipe_aborted_transient_fails_alone`, `test_pipe_killed_ngspice_fails_its_own_transient`, `test_pipe_transient_never_started_fails`, `test_failed_entry_fails_the_table`; `tests/test_pipe.py::test_parse_block_garbled_output_fails`, `test_session_failed_transient_retried_then_replayed_from_the_cache` (counted retries); `tests/test_manifest.py` (the whole file); the planted non-converging decks tests/cases/nonconverging.sp and nonconverging_circuit.sp, and tests/cases/kill_ngspice.sh |
| F7 | The CI sample was not fixed, and CI ran past its budget. | The CI sample is NLDM, capacitance and margins of inv_8, a21oi_1 and a22oi_2 at both CI corners, and the noise-immunity tables of inv_8 and a21oi_1 at ss_125C_1v60 (the manifest's CI subset, section 12). a22oi_2 joined it with the cost issue. It holds no propagated-noise table. The planned propagated sample, inv_8 A VL and VH at ss_125C_1v60, was taken out of CI again in commit 78f24f7, since at the pilot's measured cost its two tables cannot fit CI's 45 minutes on 2 cores (section 16.3). `make pilot-sample` measures it, and signoff/pending `req5-propagated-noise` lists it. | build.py `NOISE_SAMPLE`; the CI subset of tests/cases/manifest.toml; the Makefile's `test` target | `.ci/run` prints the time of `make test`; the times by commit are in the table below |
| F8 | Widths in the wrong unit drove the checks to runs of hours. | Check runs take `tmax` and `tstop` from the width, and a pre-check on value runs at the first and last widths (section 13.3). | check_immunity.py `window`, `tran_of`, `_precheck_work`, `tail_finding`; check_propagated.py `width_tran`; verify.py `run_check` | `tests/test_verify_noise.py::test_width_axis_in_ps_fails_the_pre_check`, `test_transient_window_and_direction`, `test_window_retries_are_counted`; fault 2 caught on value by `signoff run`; `tests/test_check_immunity_runs.py::test_end_within_one_percent_of_the_rail`, `test_session_printing_fewer_values_than_asked_fails`; `tests/test_verify_noise.py::test_both_checks_pass_on_the_model_table`, `test_width_check_on_a_table_all_on_the_flat_tail_cannot_run` (`test_transient_window_and_direction`: at most 10 + 50 (2 + 1024) points a run) |
| F9 | mux2i_1 S has an inverting and a non-inverting state, and one state per input lost half the margins. | States are keyed by (input, state) in every deck, and senses are grouped into separate timing groups (sections 5, 7). mux2i_1 is not built yet, so the test of both S states is not built yet. | logic.py `sensitising_states`, `expected_sense`; nldm.py `build_pin`; margins.py `from_curve`, `per_input` | `tests/test_logic.py` (`test_sensitising_states_a21oi`), `tests/test_margins_curve.py` (`test_non_inverting_curve`, `test_per_input_picks_minimum_naming_state`); `tests/test_topology.py::test_mux2i_s_two_senses` |
| F10 | The immunity width axis waited for a height that never comes. | The axis ends where successive failing heights are equal on the vdd/1024 grid. Its last heights lie within the sum of the resolutions of VIL or vdd - VIH of the `.dc` curve at the same delta (section 9.6, R12). | immunity.py `settle_index`, `base_grid`, `tail_against_dc`; margins.py `unity_at_delta`; propagation.py `build_table`, `columns_settled`; margins.py `Margins.unity_delta`; bench.py `SLOPE_DELTA_V`; build.py `judge_models` | `tests/test_immunity_sim.py::test_f10_width_axis_ends_on_the_dc_limit` (inv_8), `tests/test_immunity.py::test_width_axis_that_never_settles_fails`, `tests/test_left_out.py::test_width_axis_off_the_dc_limit_leaves_the_cell_out`; `tests/test_immunity.py::test_settle_index`, `test_width_axis_ends_at_the_last_column_to_settle`, `test_tail_tolerance_is_the_sum_of_the_resolutions`, `test_tail_just_inside_passes_just_past_fails_on_either_side`, `test_tail_vil_and_vih_exchanged_fails`, `test_tail_without_its_dc_curve_fails`, `test_tail_clipped_entries_are_not_judged` |
| F11 | Sensitivity signs and bias points in volts broke the stability check and its fault. | Not built yet (requirement 6). | none | none |
| F12 | A fixed 1 ps step and a pool from `os.cpu_count()` ran past the budget. | `tmax` from the edge (section 4). The pool from `sched_getaffinity` and `cpu.max` (section 3). | bench.py `tmax_for`; nldm.py `run_tmax`; immunity.py `window`; deck.py `usable_cores`; nldm.py `_refine` (the pilot whose figures stand), `cell_pool`; check_immunity.py `window` (`TMAX_DIV`) | `tests/test_f12_tmax.py` (added with this issue); its tests `test_edge_tied_tmax_matches_1ps_at_grid_corners`, `test_a22oi_2_point_against_1ps`, `test_a22oi_2_point_slowest_state` |
| F13 | One deck per immunity entry made model loads dominate. | One deck per table (one related pin with all its side states) with models loaded once, counted as decks and model loads in the build's counts. Immunity runs one pipe session per table, its models loaded once (section 9.5), counted in the report. | immunity.py `build_table`, `_Table`; pipe.py `Session`; deck.py `Counts` | the cold ss_125C_1v60 build of commit af354ae: 46 decks, 46 model loads, 3896 transients |
| F14 | Centre-check refinement of 3-D propagated tables needed too many runs. | One pipe session per (arc, noise type, load), each column swept every vdd/32 and bisected (section 10.5). The height axis is placed from the measured curves and their continuations, and width and load are refined by centre checks, at most 6 counted passes (sections 10.6, 10.7). A column of an earlier pass is filled with the axis heights added since before a later pass reads it. The width axis ends per load where the failing height settles or a column repeats the previous width's within half the bound. The pilot is built first and alone with its own counts (section 10.8). The first pilot, on the withdrawn quantity, still missed after 3 passes (section 16.1). The pilot on this quantity is in section 16.2. | propagation.py `build_table`, `LoadRuns`, `place_axis`, `columns_settled`, `point_ratio`, `sweep_heights`; build.py `run_tasks`; report.py `render_pilot`; report.py `propagation_section`; the Makefile's `pilot` target; decks/prop_sweep.sp (the first pilot's deck, loaded by no code now) | `tests/test_propagation.py::test_place_axis_holds_every_truth_point_and_gathers_at_a_bend`, `test_point_ratio_just_inside_and_past_half_the_bound`, `test_build_table_passes_on_a_synthetic_cell` (the passes' bookkeeping end to end, runs stood in); `tests/test_immunity.py::test_axis_sweep_finds_the_crossing_of_the_uniform_sweep` (a refinement column swept over the axis finds the uniform sweep's crossing and runs no axis height above it); `tests/test_left_out.py::test_propagated_table_past_the_bound_leaves_the_cell_out` (1.01 and 0.99 of the bound); `tests/test_report_propagation.py::test_pilot_holds_passes_forms_and_first_pilot`, `test_pilot_tag_names_the_report` |
| F15 | A cache keyed by deck text alone served stale values and missed in a moved project. | The cache key of section 3: the deck text with no project path, the included netlist, the model tree's hash, and the ngspice and parser versions. Pipe sessions key their blocks alike (section 3.2). | deck.py `Runner.key`, `PARSER_VERSION`; kit.py `_tree_hash`; pipe.py `session_key`, `Store` | `tests/test_f15_cache.py` (added with this issue); `tests/test_f15_cache.py::test_cache_hits_and_misses`; `tests/test_pipe.py::test_session_value_against_the_first_order_answer_and_cache_hit`, `test_session_failed_transient_retried_then_replayed_from_the_cache`, `test_session_garbled_cache_line_is_run_again` |
| S1 | Propagated tables ending at the smallest immunity had no entry for a narrow glitch taller than that, which passes `noise_immunity` yet propagates most (second review, case 1). | The height axis runs from 0 to vdd (section 10.6). The clipped peak that S1 proposed is withdrawn (R8). The first pilot was built on it (section 16.1). | immunity.py `threshold` (the header's output threshold, used by the clipped peak); report.py `FIRST_PILOT`; decks/prop_sweep.sp, loaded by no code now | `tests/test_check_prop_edges.py::test_header_threshold_no_longer_clips` |
| S2 | Leaving out one arc kept the cell linkable, and OpenSTA dropped every path through the missing pin (second review, case 2). | A cell with any failed run or missed table is left out whole (section 14.4). | build.py `judge_models` | `tests/test_left_out.py` (the whole file) |
| S4 | A full manifest failed CI on sample cells, and a sample manifest left four cells unchecked (second review, case 4). | A named CI subset is checked in CI, and the full list is printed with the pending row of each gap (section 12). The release run is not built yet. | manifest.py `load`, `check` | `tests/test_manifest.py` (the whole file) |
| R1 | `max_transition` and `max_capacitance` were the grid ends, laxer than the kit's design rules. | `default_max_transition` is read from the header, and `max_capacitance` from the cell's own transition tables (section 11.1). | kit.py `parse_header`; rules.py `max_capacitance`, `crossing`; liberty.py `design_rules` | `tests/test_rules.py`, `tests/test_rules_sim.py`, `tests/test_rules_sta.py`, `tests/test_kit_header.py::test_header_without_default_max_transition_fails`; `tests/test_rules_sim.py::test_max_capacitance_against_a_direct_run`, `tests/test_rules_sta.py::test_opensta_applies_the_written_rules` |
| R2 | The plan's CI estimate was five times too low. Model loads (28% of ngspice CPU), pilot reruns and pass chains set the cost per written entry. | NLDM runs in pipe pools, a cell's models loaded once per worker (section 3). One run per output edge from the DC operating point, ending at the stop level (section 5). Pilot figures kept where the edge-tied `tmax` equals the pilot's (section 4). Sessions restarted every 2000 transients (section 3.2). Each deck and session loads the kit's one model section, 0.3-0.5 s of CPU a load against 8-9 s (section 3.1). A block's commands are joined into a few input lines, with one `print` and samples taken by index (section 3.2). The NLDM stop comes once the input has crossed its threshold (section 5). | nldm.py `cell_pool`, `run_points`, `run_tmax`, `stop_level`, `input_crossed`; pipe.py `Pool`, `joined`, `RESTART_EVERY`; kit.py `_model_section`; benchmark.py `run`, `write_report` | `make bench` and reports/bench.md, before (8e90d56) and after (b753c2a) side by side on one machine: model loads 1.3% of the CI corner's ngspice CPU, the fixed table's ngspice CPU per written state-entry 0.34 of before and its wall 0.10, the CI corner's ngspice CPU 0.33 and wall 0.38. The projection for the six cells at both corners with the noise sample is 41.0 minutes of CI on 2 cores from the clean-clone CI of c02e410's own two builds (within the 45-minute budget), and 55.7 from the bench's 4-core CI corner (over it; signoff/pending `cost-per-entry-goals` says why the two differ). The CI of the three cells took 32 min 54 s (commit c02e410, F7). `tests/test_f6_nonconverging.py` (the pool: an aborting run in both orders, a killed ngspice, a run never started), `tests/test_pipe.py`, `tests/test_benchmark.py` |
| R4 | Immunity entries with no failure within the rails, written as vdd, failed the width check and the unseen points beside them. | Entries written as vdd are one-sided, since the table must not be optimistic there (sections 9.3, 9.7, 13.3). Clipped-head points are named and not given to the width check. | checkrun.py `ONE_SIDED`; immunity.py `centre_error`, `written_vdd`; check_immunity.py `height_finding`, `_width_work` | `tests/test_immunity.py::test_centre_error_half_bound_and_one_sided`; `tests/test_check_immunity_width.py::test_true_failing_width_either_side_of_the_limit`; `tests/test_verify_noise.py` (the whole file) |
| R7 | A manifest of every table failed CI on the tt corner, where no noise table is built. | The manifest and its named CI subset came together with the first noise tables (section 12). | manifest.py `load`, `check` | `tests/test_manifest.py::test_ci_subset_holds_exactly_the_selection`, and the whole file |
| R8 | The 50% failure front cannot be interpolated by a propagated table, and a 50% immunity beside it is optimistic between the unity-gain point and the 50% point. | The failing height is the first unity-gain point of the pulse transfer characteristic (section 9.1). The own checks use the same criterion with their own definitions (section 13.3). The propagated tables are continued at unity gain from the same anchor (section 10.3), and their own check uses its own anchor (section 13.4). One sweep gives both tables: the arc's immunity table takes the propagated columns' searches as seeds (section 9.8). | immunity.py `find`, `Curve.slope`, `build_table` (`seeds`); propagation.py `anchor_height`, `make_anchor`; build.py `noise_and_propagation`; check_immunity.py `unity_point`; check_propagated.py `anchor_of`; bench.py `SLOPE_DELTA_V`; immunity.py `_guided`, `_Table.search`; propagation.py `Anchor.peak`, `PropTable.immunity_seeds`; build.py `plan_tasks`; check_immunity.py `Curve.slope`; check_propagated.py `check_propagated_unseen`; liberty.py `NOISE_COMMENT`, `PROPAGATION_COMMENT`; report.py `propagation_section`; decks `glitch_circuit.sp`, `check_glitch_circuit.sp`; reports/immunity_curves.py, reports/propagation_curves.py | `tests/test_immunity_sim.py::test_failing_height_against_own_deck_and_the_other_noise_type` (inv_8 A VL at 0.2 ns, 0.05 pF: the test's own deck gives a slope within 0.05 of 1 at the written height and below 1 one grid step lower, and the VH height elsewhere); `tests/test_immunity.py::test_bracket_used_where_its_ends_hold_just_inside`, `test_criterion_constants`; `tests/test_verify_noise.py::test_failing_height_against_own_transients`; `tests/test_propagation.py::test_anchor_height_false_position_rounded_to_vdd_over_8192`, `test_anchor_height_at_the_upper_end_without_a_lower_slope`, `test_column_anchor_and_continued_peak`, `test_continuity_in_height_of_value_and_first_derivative`; `tests/test_propagation_sim.py::test_column_against_a_second_simulation_and_the_other_noise_type`; `tests/test_verify_prop.py::test_anchor_by_false_position_and_rounding`, `test_column_above_and_below_the_anchor`, `test_one_real_column` (inv_8 in ngspice); for the seeds, `tests/test_immunity.py::test_seeded_search_is_taken_as_it_is_and_runs_nothing`, `test_noise_and_propagation_hands_the_columns_searches_to_the_immunity_table`, `tests/test_propagation.py::test_build_table_passes_on_a_synthetic_cell`; `tests/test_check_immunity_search.py::test_first_of_two_crossings_in_either_order`; `tests/test_immunity.py::test_bracket_upper_end_past_the_limit_is_swept_from_zero`, `test_second_crossing_above_the_first_is_not_returned`, `test_narrow_band_below_a_slope_of_0_8_is_found`, `test_probe_count_is_bounded`, `test_search_from_zero_runs_are_bounded`, `test_seed_beside_the_fold_is_written_at_its_runs_start`; `tests/test_check_prop_edges.py::test_column_whose_search_fails_is_named`; `tests/test_verify_noise.py`, `tests/test_verify_prop.py` and `tests/test_propagation.py` (the whole files) |
| R9 | A column whose largest slope passes through 1 jumps from a crossing to vdd. | Where no crossing exists, the entry is the largest slope's height (section 9.3, with the stated deviation at h = 0). Beside the fold (a largest slope of 0.9 to 1) it is the start of the run of slope within 0.005 of the largest, where a plateau's first crossing lies (section 9.4). That is a stated revision: a21oi_1 A2 noise_immunity_low jumped to vdd at a slope plateau, and 16 passes did not close it. The monotony shortcut leans only on entries far from the fold. The propagated column is continued from the largest slope's height with that slope, and every entry is direct where the slope rises to vdd or falls from 0 (section 10.3). The check does alike (section 13.4). | immunity.py `_no_crossing`, `_plateau_start`, `far_from_fold`, `written_vdd`; propagation.py `make_anchor`; check_immunity.py `unity_point`; check_propagated.py `anchor_of`; immunity.py `_sweep` (`exact_max`), `_Table.search`; propagation.py `LoadRuns.column`; check_immunity.py `NoiseTable.clipped`, `height_finding`, `_width_work`; liberty.py `PROPAGATION_COMMENT`; report.py `propagation_section`; reports/propagation_curves.py | `tests/test_immunity.py::test_interior_maximum_below_and_beside_the_fold_and_past_1`, `test_largest_of_two_maxima_is_written_in_either_order`, `test_slope_rising_to_vdd_just_below_one`, `test_known_clipped_neighbour_far_and_beside_the_fold`; `tests/test_immunity_refine.py::test_entries_beside_the_fold_meet_the_front`, `test_far_from_fold_limits`; `tests/test_propagation.py::test_fold_continuous_across_a_largest_slope_of_one` (largest slopes 0.99 and 1.01 meet at the fold), `test_no_continuation_where_the_slope_rises_to_the_end_or_falls_from_zero`; `tests/test_verify_prop.py::test_anchor_without_a_unity_gain_point`, `test_column_with_an_interior_largest_slope_is_continued_with_it`, `test_column_whose_slope_rises_to_the_end_is_direct_everywhere`; `tests/test_check_immunity_search.py::test_greater_of_two_slope_maxima_in_either_order`; `tests/test_verify_noise.py::test_width_point_with_no_unity_gain_point_is_one_sided`; `tests/test_verify_prop.py::test_linear_and_log_continuations_by_hand`; `tests/test_verify_noise.py`, `tests/test_verify_prop.py` and `tests/test_propagation.py` (the whole files) |
| R10 | The width continued from two runs delta apart multiplies their error by (h - h_f)/delta, and dW/dh may be negative, so a linear width can reach zero below vdd. | The anchor is resolved to vdd/8192 by false position. The width is held at W(h_a), the written form (Shepard and Narayanan, §3.2.2). The fitted forms (W linear and ln W linear, least squares over the fixed fit heights h_a - j vdd/64, j = 1..4, never two runs delta apart) are measured beside it by the pilot, whose report gives each form's width error per pass (section 16.2). The gate bounds the written form's change for one vdd/8192 step of the anchor at half the width bound. A continuation out of range is a failure, never floored (sections 10.3, 10.4). Stated deviations from the review's fix: the held width is written, and the fit heights are fixed instead of the sweep's. | propagation.py `anchor_height`, `fit_heights`, `lsq_slope`, `Anchor.width`, `Anchor.out_of_range`, `step_change`, `compare_continuations`; check_propagated.py `fit_heights`, `lsq_slope`, `continuation_of`; liberty.py `PROPAGATION_COMMENT`; propagation.py `make_anchor`, `LoadRuns.column` (the one-step gate), `WIDTH_CONTINUATION`; check_propagated.py `Continuation.width`, `WIDTH_CONTINUATION`; build.py `noise_and_propagation` (the pilot measures the fitted forms); report.py `propagation_section`, `form_cell` | `tests/test_propagation.py` (`test_width_linear_form_by_hand_least_squares`, `test_width_log_form_by_hand_least_squares`, `test_width_fit_leaves_out_heights_under_the_floor_and_needs_two`, `test_column_with_too_few_fit_heights_carries_the_failure`, `test_linear_width_reaching_zero_below_vdd_is_a_failure`, `test_peak_continued_past_vdd_is_a_failure`, `test_column_with_a_linear_width_reaching_zero_carries_the_failure`, `test_step_change_by_hand`, `test_step_change_log_form_by_hand`, `test_r10_gate_fails_a_column_whose_width_jumps_in_one_step`); the check's forms, `tests/test_verify_prop.py` (`test_fit_heights`, `test_linear_and_log_continuations_by_hand`, `test_linear_width_reaching_zero_below_vdd_fails`, `test_peak_continued_past_vdd_fails`, `test_fewer_than_two_fit_heights_fails`, `test_check_passes_on_the_model_table` with each of the three forms written and checked); the written form in the Liberty comment and the report, `tests/test_report_propagation.py::test_liberty_comment_names_the_written_width`, `test_pilot_holds_passes_forms_and_first_pilot`; `tests/test_check_prop_edges.py::test_width_between_samples`, `test_half_level_one_sample_past_the_sampled_one`, `test_back_past_the_half_level_by_the_end`, `test_crossing_rules`, `test_width_of_a_missing_value_or_no_peak`, `test_width_tran_text`, `test_windows_are_counted`; `tests/test_report_propagation.py::test_section_names_each_figure`, `test_r10_gate_with_no_column_continued`; `tests/test_propagation.py::test_column_anchor_and_continued_peak` (the second anchor one vdd/8192 step higher); `tests/test_verify_prop.py` and `tests/test_propagation.py` (the whole files) |
| R11 | A slope below 1 at one height hid a narrow band of slope above 1 lower down. | "Fails at h" comes from a sweep from 0 and bisection, with a band below the first crossing swept again finer, in the build and the check (sections 9.2, 13.3). The propagated columns use the same sweep every vdd/32, and those the refinement adds sweep over the table's height axis with every vdd/16 added (section 10.5). The propagated check's search is the immunity checks' own (section 13.4). | immunity.py `find`, `_sweep`, `_band_maxima`; propagation.py `sweep_heights`; check_immunity.py `sweep`, `_band`, `_fine`, `fails_at`; check_propagated.py `PropColumn.anchor`; decks `glitch_circuit.sp`, `check_glitch_circuit.sp` | `tests/test_immunity.py::test_narrow_band_below_a_slope_of_0_8_is_found`, `test_second_crossing_above_the_first_is_not_returned`; `tests/test_verify_noise.py::test_narrow_band_below_a_slope_of_08`, `test_fails_at_above_a_saturated_output`; `tests/test_immunity.py::test_axis_sweep_band_rule_on_a_wide_interval` (a narrow band missed on the axis alone, found with every vdd/16 added), `test_axis_sweep_finds_the_crossing_of_the_uniform_sweep`, `test_axis_sweep_refuses_heights_that_do_not_reach_vdd`; `tests/test_check_immunity_search.py::test_band_floor_just_inside_and_just_past`, `test_last_interval_is_never_shorter_than_the_slope_spacing`, `test_sweep_point_just_inside_and_past_the_slope_spacing_below_the_top`; `tests/test_immunity.py::test_probe_count_is_bounded`, `test_search_from_zero_runs_are_bounded`; `tests/test_verify_noise.py` and `tests/test_propagation.py` (the whole files) |
| R12 | F10 at one step rejected correct tables. | The tolerance is the sum of the stated resolutions, 2 vdd/1024 + 1 mV (section 9.6). | immunity.py `tail_tolerance`, `tail_against_dc`; margins.py `unity_at_delta` | `tests/test_immunity.py::test_tail_tolerance_is_the_sum_of_the_resolutions`, `test_tail_just_inside_passes_just_past_fails_on_either_side`, `test_tail_vil_and_vih_exchanged_fails`; `tests/test_margins_curve.py` (`unity_at_delta`); `tests/test_immunity.py::test_tail_without_its_dc_curve_fails`, `test_tail_clipped_entries_are_not_judged`; `tests/test_immunity_sim.py::test_f10_width_axis_ends_on_the_dc_limit`; `tests/test_left_out.py` (`stand_ins`: unity-gain inputs at the slope's delta); `tests/test_margins_curve.py::test_unity_at_delta_piecewise_linear_against_written_out_answer`, `test_unity_at_delta_tanh_against_closed_form`, `test_from_curve_keeps_unity_at_the_slope_delta_in_either_order`, `test_unity_at_delta_needs_an_even_number_of_steps`, `test_unity_at_delta_none_where_the_slope_stays_below_one`, `test_unity_at_delta_unevenly_stepped_curve_fails`, `test_unity_at_delta_value_not_a_number_fails` |
| R13 | Full sweeps for every immunity entry would take CI past its budget. | Neighbours' brackets are checked at their ends, and sweeps run only where none holds (section 9.2). Full sweeps run only in the columns of arcs whose propagated tables are built, whose immunity tables take those searches as seeds (section 9.8). CI has no propagated table, since at the pilot's measured cost the planned sample cannot fit CI's 45 minutes on 2 cores (section 16.3). | immunity.py `bracket`, `guess`, `slope_step`, `_guided`, `_Table.search`; build.py `noise_and_propagation`, `plan_tasks`; immunity.py `find`; propagation.py `PropTable.immunity_seeds`; the Makefile's `PROPAGATION` and `pilot-sample` | `tests/test_immunity.py::test_bracket_lower_end_just_past_the_limit_is_swept_from_zero`, `test_bracket_upper_end_past_the_limit_is_swept_from_zero`, `test_known_clipped_neighbour_far_and_beside_the_fold`, `test_seeded_search_is_taken_as_it_is_and_runs_nothing`, `test_noise_and_propagation_hands_the_columns_searches_to_the_immunity_table`; CI minutes in the closing note of the issue; `tests/test_immunity.py::test_bracket_used_where_its_ends_hold_just_inside`, `test_bracket_whose_lower_end_is_well_past_one_is_swept`, `test_bracket_from_known_points_takes_the_tightest_in_both_orders`, `test_bracket_from_contradicting_points_keeps_no_lower_end`, `test_seed_beside_the_fold_is_written_at_its_runs_start` |
| R14 | The coupling capacitance on the path's victim net could be missed by STA or counted twice in the path deck. | Not built yet (the path check). | none | none |
| R15 | An endpoint-only comparison of the path check passes an all-zero or high/low-exchanged table. | Not built yet (the path check). | none | none |
| R16 | CI builds propagated tables for inv_8 A only, yet a victim net ahead of a21oi_1 needs a21oi_1 A1's tables. | Not built yet (the path check). | none | none |
| R17 | The path deck's side inputs were OpenSTA's first sensitising cube, not the state the table took. | Not built yet (the path check). | none | none |
| R18 | Past the upper unity-gain point a local \|s\| < 1 passes a stage that has failed. | Not built yet (the stability check and the path check). | none | none |
| R19 | `abc -g AOI3,NAND` leaves some entries of a map unused. | Not built yet (the path check's Yosys mapping). | none | none |
| R20 | The margins check compared the build's falling sweep with its rising one, and each fault's `says` matched the line of a check that cannot run. | The written levels and the report's margins are judged against the check's own deck and finder (section 13.2). Each fault's `says` is a MISS line, which a check prints only for a figure it judged and found past its limit. | check_margins.py `check_margins`, `curve_levels`, `fitted_slope`, `worst_levels`, `least_margins`, `judge_cell`; verify.py `check_capacitance`, `cap_findings`; checkrun.py `Finding.line`; the faults' `says` in signoff/stray-pulse.toml; verify.py `main` (a check that cannot run prints FAIL, never a MISS line), `written_cap`, `lightest_load`; check_margins.py `own_levels` (`check_dc.sp`) | `tests/test_check_margins.py` (`test_written_levels_pass_and_exchanged_fail`, `test_level_limit_both_sides`, `test_report_margin_limit_both_sides`, `test_missing_or_garbled_voltage_group_fails`, `test_report_margins_read_and_bad_rows`, `test_vil_against_direct_dc_deck`, `test_worst_levels_both_orders`, `test_least_margins_both_orders`); each fault's `says` a MISS line, `tests/test_verify.py::test_check_that_cannot_run_prints_no_fault_says`, `test_fault_patches_apply_exactly`; the capacitance check's bad input and edges, `tests/test_verify.py::test_capacitance_bad_input_fails_with_reason`, `test_cap_findings_swapped_edge_fails`, `test_cap_findings_largest_over_two_states_both_orders`; the noise checks' gaps named at that review, fault 1 on value, `tests/test_verify_noise.py::test_high_and_low_exchanged_fails_unseen_two_sided`; expected values written in the tests, `tests/test_verify_noise.py::test_unseen_plan_off_centre_and_clipped_corners`, `test_clipped_head_never_searched`, `tests/test_verify_prop.py::test_read_case_tables`, `test_main_prints_the_summary_and_a_miss`, `test_interpolant_in_the_last_cell_against_a_hand_calculation`, `test_linear_and_log_continuations_by_hand`, `test_column_above_and_below_the_anchor`; the check's own search, `tests/test_check_immunity_search.py` (`test_greater_of_two_slope_maxima_in_either_order`, `test_first_of_two_crossings_in_either_order`, `test_band_floor_just_inside_and_just_past`); the width check at its edge, `tests/test_check_immunity_width.py::test_true_failing_width_either_side_of_the_limit`, `tests/test_verify_noise.py::test_width_check_on_a_table_all_on_the_flat_tail_cannot_run`; limits just inside and past, `tests/test_check_immunity_runs.py`; the propagated check's limits, `tests/test_verify_prop.py` (`test_peak_limit_edges`, `test_width_limit_edges`, `test_width_under_20_mV_peak_not_checkable`, `test_linear_width_reaching_zero_below_vdd_fails`, `test_peak_continued_past_vdd_fails`), and its width read at its edges, `tests/test_check_prop_edges.py` (`test_half_level_one_sample_past_the_sampled_one`, `test_back_past_the_half_level_by_the_end`, `test_crossing_rules`, `test_windows_are_counted`); both orders, `tests/test_verify_prop.py::test_worst_picks_the_larger_error_in_both_orders`; bad input, `tests/test_check_immunity_inputs.py`, `tests/test_check_immunity_runs.py::test_session_printing_fewer_values_than_asked_fails`, `tests/test_check_prop_edges.py` (`test_garbled_or_missing_group`, `test_width_of_a_missing_value_or_no_peak`, `test_failed_or_short_run_fails`, `test_column_whose_search_fails_is_named`), `tests/test_verify_prop.py` (`test_missing_group`, `test_garbled_values`, `test_wrong_template_variables`, `test_height_and_width_axes_differ`, `test_negative_width_and_heights_past_vdd`, `test_missing_group_fails_the_whole_check`); fault 1 and fault 2 caught by `signoff run` on MISS lines (faults 2 of 2 in a run on a clone of commit bf19c0d with the builds of commit 914f666); `tests/test_check_margins.py` (`test_tanh_curve_analytic_unity_points`, `test_non_inverting_curve_reads_vol_at_vil`, `test_curve_without_two_unity_points_fails`, `test_garbled_curve_fails`, `test_read_written_levels`, `test_unreadable_liberty_fails`); `tests/test_verify.py` (the whole file: what every own check shares) |
| R21 | inv_8 A's propagated tables on the full shipped load axis cost about 2.7 hours on CI's 2 cores, so CI builds no propagated table and propagated-unseen runs on no landing. | Not built yet (the propagated sample in CI over one load interval). The measured cost is in section 16.3. | none | none |
| R22 | A wide glitch leaves inv_8 below its front by less than a checkable stage needs, so the CI path check compares no stage. | Not built yet (the path check). | none | none |
| R23 | A seeded bracket on a two-band slope returns a crossing that is not the first, both end slopes confirming it. | Not built yet (the propagated sample in CI). | none | none |
| R24 | Seeding every column leaves no runs on the knee for `place_axis`. | Not built yet (the propagated sample in CI). | none | none |
| R25 | The CI budget of the propagated sample, and windows that scale with the sample's last load. | Not built yet (the propagated sample in CI). | none | none |
| R26 | A release build could pass with a sample table, since the manifest does not state each table's axis ends. | Not built yet (the propagated sample in CI and the release manifest). | none | none |

`.ci/run` prints the time of `make test`. The run of 650aaef was on a clean clone under `taskset -c
0,1` with an empty HOME, and that of c02e410 on a clean clone too. The run of f3c7335 was on a clean
clone under `taskset -c 0,1` with an empty HOME, its phases read from the times its log lines
appeared. The times that row F7 cites are
these.

| commit | what changed | `make test` | ss_125C_1v60 build | tt_025C_1v80 validation build | other phases |
|---|---|---|---|---|---|
| 650aaef | | 29 min 14 s | 728 s wall, 1330 s of ngspice CPU, 22 of its 68 decks the noise tables | 501 s | |
| b243e94 | the same decks and transients | 32 min 55 s | 1494 s of ngspice CPU | | |
| b235b0e | propagated-noise tables built only on request, none in CI | 33 min 43 s | 746 s wall, 1396 s of ngspice CPU, the same 68 decks and 14895 transients | 532 s | |
| bb5bad7 | noise immunity on the unity-gain criterion, one pipe session per table | 66 min 53 s, past the plan's 45 and the specification's 60 minutes | 2344 s wall, 4372 s of ngspice CPU, 54 decks and sessions, 56121 transients (52225 of them the eight noise tables) | 539 s | |
| 5916a80 | a22oi_2 in the sample, NLDM in pipe pools | 68 min 28 s | | | |
| c4d36a7 | each deck and session loading the kit's one model section, a block's commands joined into a few input lines, the NLDM stop after the input's threshold | 41 min 2 s | 1366 s wall, 2434 s of ngspice CPU (NLDM of three cells 1069 s over 15755 runs, the eight noise tables 1355 s over 52225 transients) | 323 s (600 s of CPU) | pytest 1.8 min, own checks 8.2 min, manifest and sign-off 2.7 min |
| c02e410 | one print a block, samples by index | 32 min 54 s | 1064 s wall, 1928 s of ngspice CPU (NLDM 888 s, noise 1032 s) | 229 s (431 s of CPU) | pytest 1.5 min, own checks 7.3 min, manifest and sign-off 2.5 min |
| f3c7335 | comments, docstrings and documents only (the code's syntax tree equal to e4764a0's with docstrings removed); the noise tables converge since 8b61831 | 41 min 23 s | 1300 s wall, 2347 s of ngspice CPU, 62 decks and sessions, 95645 transients | 231 s (432 s of CPU) | pytest 3.5 min, own checks 9.5 min, manifest and sign-off 2.7 min |
