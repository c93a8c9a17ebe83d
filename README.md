# tockchar

A C++17 standard-cell characteriser. From a SPICE netlist built of sky130_fd_pr devices, a cell list and a corner file,
it runs ngspice in batch mode and writes one Liberty file a cell and corner (NLDM delay and slew, pin capacitance,
leakage), then `make` merges the cells of a corner into one library. Units, thresholds, slew derate, operating
conditions, table templates and the delay grid are read from the kit's sky130_fd_sc_hd Liberty for the corner, never
typed in; every number in a table comes from tockchar's own ngspice runs.

This release is the spine: the drive-1 inverter `inv_1` (the device sizes of sky130_fd_sc_hd__inv_1) at tt, 25 °C,
1.8 V, from netlist through the twin check (Magic and netgen), ngspice, Liberty, OpenSTA and Yosys. Everything not yet
built, and every model that misses a gate, stands on the unmet list, [UNMET.md](UNMET.md).

## The two commands

```
make          # set up, build, and run the main job on the default inputs: out/tockchar_sky130A_tt_025C_1v80.lib
make test     # the same, then the GoogleTest suite through ctest, then the unmet list (.ci/run calls this)
```

`make score` draws 90 random off-grid points (seed 42) through the unseen-point reference: a score, not a gate.

Both need `PDK_ROOT` set to the folder holding `sky130A`, and the machine's EDA tools on `PATH`: ngspice 45, OpenSTA
(`sta`), Yosys, Magic and netgen. `make` installs the Debian packages it builds with when they are missing (cmake, g++,
make, patch, libeigen3-dev, libgtest-dev; as root, with `apt-get`). Every package the project uses came from Debian's
registry; none was refused, so no substitute was needed. `JOBS=N` sets the number of ngspice workers (default: the core
count). The CMake flags are a plain `-O2`, never a host-tuned `-march` (gcc 12 miscompiles under it on some hosts).

## Inputs

All three are plain text; `#` starts a comment; columns are separated by white space.

**Cell list** (`cells/cells.txt`): one cell a line.

```
# name   netlist      twin                     output
inv_1    inv_1.spice  sky130_fd_sc_hd__inv_1   Y=(!A)
```

`name` is the subcircuit and the Liberty cell name; `netlist` is relative to the cell list; `twin` is the
sky130_fd_sc_hd cell with the same devices (the reference for the twin and kit-median gates; its LEF gives the area);
each `OUT=function` names an output and its function in Liberty's syntax. The inputs are the pins the functions name.
The function is checked against the simulated truth table, and each arc's `timing_sense` is derived from that table.

**Corner file** (`corners/corners.txt`): one corner a line.

```
# name          kit      process  voltage  temperature
tt_025C_1v80    sky130A  tt       1.80     25
```

`process` is tt, ss or ff. The voltage must equal the kit header's VPWR voltage_map and the temperature its
nom_temperature. The kit Liberty is `$PDK_ROOT/<kit>/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<name>.lib`.

**Netlist** (`cells/inv_1.spice`): a SPICE `.subckt` with pins VPWR, VGND, VPB, VNB and the logic pins, devices
sky130_fd_pr__*; widths and lengths in µm (the kit models set `.option scale=1.0u`).

Bad input stops the run before anything is written, with `file:line: what`: an unknown cell (no such subcircuit), a pin
missing from the subcircuit, an unknown process corner, a non-numeric temperature, an unknown kit (tests use the made-up
name `nokit`), a missing model file.

## What the main job does

1. **Models.** From the corner's `.lib <process>` section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
   it keeps the `.param` lines, the parameter files (`continuous/parameters_*.spice`: FET, and the nominal resistor and
   capacitor parameters that `models_global.spice` refers to) and the FET model files (`models_global.spice`,
   `models_fet.spice`). A one-point delay deck ran in 0.2 to 0.4 s with this set and in 5.2 s
   with the full section (`time ngspice -b`, on the machine of the spine issue), and a test
   (`ReducedModels.GiveTheSameDelaysAsTheFullLibSection`) shows the same delays and slews as the full `.lib … tt`.
   Beside each deck goes a `.spiceinit` with the kit's ngspice settings (the `set` lines of
   `libs.tech/ngspice/spinit`: `set ngbehavior=hsa`, `set ng_nomodcheck`).
2. **Decks** (`templates/`): one template per arc kind — `combinational_delay.sp` (delay and output slew for both input
   edges), `pin_capacitance.sp` (charge into the input over each edge, at the grid's middle input slew and lightest load), `leakage.sp` (one input state; also gives the
   truth table). Each sets `.temp` and `.option num_threads=1` (ngspice 45 otherwise runs two threads, and ignores
   OMP_NUM_THREADS).
3. **Job pool** (`src/run`): N workers, one run folder a worker, one ngspice process a job, a retry limit by count. The
   cache key is the SHA-256 of the normalised deck, the `.spiceinit` and the contents of every included model file; a
   changed model file misses the cache.
4. **Measurement** (`src/measure`): a run is rejected, with its deck named, when ngspice exits non-zero, does not
   converge, a `.measure` fails (`failed`, `out of interval`) or a value is missing. ngspice exits 0 when a measure
   fails, so its output is read. No default is ever substituted.
5. **Fit** (`src/fit`): OpenSTA interpolates a table bilinearly between its nodes. Exact SPICE values at the nodes of the
   hd 7×7 grid leave about one random off-grid point in five outside the unseen-point bound, all on cell_fall at slow
   input slews and light loads (measured before the spine issue was filed). So each table is a fit: the 49 node values
   are fitted by Eigen's least squares to 625 runs (each grid interval split in four: three sub-points inside it), the
   error weighted relative to max(|value|, 40 ps). `out/lib/fit_report.txt` gives each table's worst residual.
6. **Judgement and writing** (`src/check`, `src/liberty`): before writing, each arc class is compared with the twin
   (the kit-median gate below). A class that misses is left out of the written library — leakage by itself; any
   timing or capacitance class takes the cell with it — and is written to `out/lib/misses.txt`, which must agree with
   the `miss` rows of UNMET.md. Before writing, tockchar also checks what OpenSTA does not: every cell has pg_pin VPWR,
   VGND, VPB and VNB, each voltage_name has a voltage_map, and no capacitance, transition, leakage, area or limit is
   negative. (cell_rise and cell_fall may be negative: a slow ramp into a light load can switch the output before the
   input crosses 50 %; the kit's own tables hold such values.) Each file must stay under 50 KB.

Outputs: `out/lib/<cell>__<corner>.lib`, `out/lib/kit_median__<cell>__<corner>.txt`, `out/lib/fit_report.txt`,
`out/lib/misses.txt`, and the merged `out/tockchar_sky130A_<corner>.lib`. `samples/` and `reports/` hold the committed
copies of the inverter's library and reports; tests fail when they differ from what the main job writes.

## Gates

Each gate fails CI on a miss; each has cases just inside and just past its limit on each side, a case where one class
fails while the rest pass, and a case whose input is removed or garbled (a check that cannot decide never passes).

| gate | what | limit | tests |
|---|---|---|---|
| twin | Magic extracts the kit's layout of the twin (`ext2spice lvs`, `ext2spice subcircuit top on`, in a run folder outside the repo); netgen compares it with tockchar's netlist using the kit's `sky130A_setup.tcl` | "Circuits match uniquely." and no "Property errors were found." (netgen exits 0 either way; its report is read) | `tests/unit/check/twin_gate_test.cpp` |
| a. OpenSTA | `sta` reads the library (`tcl/sta_read_liberty.tcl`) | no `Warning NNNN:` or Error line, exit 0 (139 is a crash) | `sta_gate_test.cpp`, `main_library_gates_test.cpp` |
| b. Yosys | `abc -liberty` with the classic mapper script `+strash;dch,-f;map,-M,1;topo;`, then `stat -liberty` | no ERROR; the area is found (3 × 3.7536 µm² for `tests/cases/yosys/inv_chain.v`) | `yosys_gate_test.cpp`, `main_library_gates_test.cpp` |
| c. unseen points | 8 fixed off-grid (slew, load) points, never at the fit's sub-points, including the last interval of each axis and of both; at each a SPICE deck that the test writes itself (the kit's full `.lib … tt`, its own PULSE source and measures) against OpenSTA's `report_dcalc` on the written library | each table type's worst error at most 5 % or 2 ps, whichever is larger | `unseen_gate_test.cpp` |
| d. kit median | per class (cell_rise, cell_fall, rise_transition, fall_transition, pin capacitance, leakage), the median relative error against the twin in the kit's tt_025C_1v80 Liberty | at most 25 % | `kit_median_gate_test.cpp`, report in `reports/` |
| e. faults | four patches under `tests/faults`, each applied to a copy of the tree, which is built and run; its output is judged by this tree's gates, with references from this tree | each caught by a value outside its tolerance | `tests/unit/faults/faults_test.cpp` |

Two facts of the tools shape gate b: ABC's `read_lib` refuses a library with fewer than three cell classes ("Library
with only 1 cell classes cannot be used."), and Yosys 0.69's default abc mapper crashes on a library without a buffer.
So the Yosys gate hands ABC a copy of the library with two extra cells, `tockchar_scaffold_buf` and
`tockchar_scaffold_nand2` (area 10⁶, delays of 1000 time units and up), and fails the run if the mapped design uses
either (`select -assert-none t:tockchar_scaffold_*`); Yosys itself reads, and `stat -liberty` measures, the original
file. ABC also divides by zero on a table with only two load points; tockchar's tables take the twin's 7 × 7 grid.

## Figures of this release

All from `make test` on this repository at tt_025C_1v80 (main job: 628 ngspice runs).

- Kit median (run: the main job; `reports/kit_median__inv_1__tt_025C_1v80.txt`): cell_rise 19.5 %, cell_fall 9.8 %,
  rise_transition 14.1 %, fall_transition 7.3 %, pin capacitance 10.6 %, leakage 72.3 % (misses: left out, on the
  unmet list).
- Unseen points (run: `UnseenPointGate.MainLibraryMeetsTheBoundOnEveryTableType`): worst errors cell_rise 1.6 ps
  (bound 8.5 ps), cell_fall 1.3 ps (bound 2 ps), rise_transition 0.9 ps (bound 5.1 ps), fall_transition 1.6 ps
  (bound 3.3 ps).
- Unseen-point score, not a gate (run: `make score`, 90 random points, seed 42): 0 of 360 point-and-table values
  outside the bound; greatest errors 13.5 ps (cell_rise), 16.5 ps (cell_fall), 14.0 ps (rise_transition) and 13.4 ps
  (fall_transition), each on a large value, within its 5 %.
- Main job wall time on 2 cores (runs: `.ci/run` on a clean clone, pinned to 2 cores): 39.9 s and 48.2 s in two runs
  with an empty cache, 0.4 s with a warm one.
- Faults (run: `Faults.*`): rise and fall swapped — caught by the kit-median gate (cell_rise median 42.8 %) and the
  unseen-point gate (cell_fall off by 242 ps); capacitance in fF under a pF header — kit-median gate (pin capacitance
  median 89257 %); timing sense inverted — unseen-point gate (cell_fall off by 242 ps against a 2 ps bound); nfet
  channel length doubled in the netlist — twin gate (netgen property error).

## Layout

```
src/kit/       cell list, corner file, netlists, model files, the kit Liberty header
src/deck/      fills templates/ into decks
src/run/       job pool, run folders, cache, ngspice batch invocation, process runner
src/measure/   .measure output -> named values; arc names
src/fit/       bilinear interpolation, Eigen least-squares table fit
src/liberty/   Liberty groups, reader, writer, library builder and its checks, function syntax
src/check/     gates: twin (Magic, netgen), OpenSTA, Yosys, kit median, unseen points
src/cli/       the main job, merge, main
templates/     *.sp deck templates, one per arc kind
tcl/           Magic and OpenSTA scripts
tests/unit/    GoogleTest, one folder a stage; tests/cases/ inputs the project writes; tests/faults/ the fault patches
```
