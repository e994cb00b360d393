# stray-pulse

stray-pulse is a noise re-characterisation kit for sky130_fd_sc_hd. It re-characterises cells at a
requested corner and writes a Liberty file for that corner. The file
holds NLDM timing, pin capacitances, design rules (max_transition, max_capacitance), DC noise levels
and noise tables. The method is Shepard and Narayanan's noise-stability analysis ("Noise in Deep
Submicron Digital Design", 1996).

The tool drives ngspice 45. Capacitance and transfer curves run as batch decks. NLDM runs go through
sessions in pipe mode, a pool per cell with the models loaded once per worker. Each noise table has
one session, whose searches pick each run from the last. Every deck and session loads the kit's one
model section it needs (docs/method.md, Decks and runs).

The noise tables are `noise_immunity_high/low`, at the first unity-gain point of the pulse transfer
characteristic. The propagated-noise tables, continued at unity gain above the failing height, are
built on request, and CI builds none. The pilot table a21oi_1 A1 VL meets its bound after 6 centre
passes (docs/method.md, Propagated noise: the pilots).

The method as built is in docs/method.md. What is not built yet is listed, row by row, in
signoff/pending.

## 1. Two commands

The two commands are these.

    make lib     # the main job: builds ss_125C_1v60 for the cells built so far, into a venv it creates
    make test    # what CI runs: pytest, a cold build of both CI corners, own checks, the
                 # manifest's CI subset, signoff (with the planted faults), pending

`make lib` writes `build/lib/ss_125C_1v60/stray_pulse__ss_125C_1v60.lib`.

## 2. Building other corners and cells

- Other corners: `make lib CORNER=ff_n40C_1v65`, or `.venv/bin/stray-pulse build CORNER`.
- A corner the kit ships is built only as a validation run, `stray-pulse build --validate
  tt_025C_1v80`, into `build/validate/CORNER/`.
- `stray-pulse corners [NAMES]` lists the kit's shipped corners and says whether each named one is
  missing.
- `--no-noise` builds NLDM, capacitances and margins only (the CI's validation build).
- `--cells` takes the short names (`inv_8 a21oi_1`) or the full ones (`sky130_fd_sc_hd__inv_8`).
  Where the corner's library already holds cells that `--cells` leaves out, the build refuses and
  names them, unless `--replace` asks for a library of the named cells alone in its place.
- The cells built so far are inv_8, a21oi_1 and a22oi_2.
- Noise tables are built for the fixed noise sample (inv_8, a21oi_1) unless `--noise-cells CELL ...`
  names others. a22oi_2's are built and checked in a named run outside CI, every table converged
  (reports/ss_125C_1v60.md; docs/method.md, Convergence of the centre checks).

## 3. Propagated noise and the pilots

- `--propagation [[CELL:]PIN:VL|VH ...]` also builds propagated-noise tables, all inputs with no
  argument. The first is the pilot.
- `stray-pulse report --pilot CORNER` writes the pilot's report.
- `make pilot` and `make pilot-sample` run the pilots of a21oi_1 A1 VL and of inv_8 A VL and VH. Each
  replaces the corner's build with `--replace`.

## 4. Checks and the benchmark

- `stray-pulse check CORNER` runs the own checks on a written Liberty. On a corner not built yet it
  names the build command and exits 2. The propagated-noise check runs where the build wrote such
  tables, and says when it does not.
- `stray-pulse manifest [--full]` compares the written Liberty files with the manifest of expected
  tables (tests/cases/manifest.toml).
- `make bench` runs the cost benchmark, one fixed NLDM table and the CI corner, cold, in
  build/bench/. It reports transients, model loads and their CPU share, ngspice CPU, wall, cores and
  the cost per written state-entry.
- `stray-pulse bench --report BEFORE AFTER` writes reports/bench.md from two of its runs.

## 5. What it needs

- ngspice 45, OpenSTA (`sta`), Yosys, python3 and make on PATH, and `PDK_ROOT` pointing at the
  folder that holds `sky130A`.
- `signoff`, the installed sign-off command. `make test` runs `signoff run signoff/stray-pulse.toml`
  whole on what it has just built and fails when that fails. Only a last line of **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means every failing item stands on signoff/pending, and nothing with open
  rows is released.

## 6. Layout

The folders of the project are these.

    src/stray_pulse/        the tool (kit, corner, deck, topology, nldm, capacitance, margins,
                            immunity, liberty, verify, manifest, ...)
    src/stray_pulse/decks/  ngspice deck templates with @NAME@ placeholders
    signoff/                sign-off configuration, the locked limits copy, the pending list
    tests/                  pytest; tests/cases/ (own inputs), tests/fixtures/ (from elsewhere),
                            tests/faults/ (planted faults, applied by signoff to a copy)
    reports/                short reports of named runs, the kit-histogram, immunity-curve and
                            propagation-curve scripts
    libs/                   small Liberty samples, each naming the command that generated it
    docs/method.md          the method against the paper, and the design-review table
    docs/design-review.md   the cases of the plan's second review and what the project does
                            about each
