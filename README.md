# tockchar

A C++17 standard-cell characteriser. From a SPICE netlist built of sky130_fd_pr devices, a cell list and a corner file,
it runs ngspice in batch mode and writes one Liberty file a cell and corner (NLDM delay and slew, pin capacitance,
internal power, leakage) with a report beside it, then `make` merges the cells of a corner into one library. Units, thresholds, slew
derate, table templates and the delay grid are read from one kit Liberty, sky130_fd_sc_hd__tt_025C_1v80, never typed
in; the operating conditions come from the corner; every number in a table comes from tockchar's own ngspice runs.

This release carries the combinational set, each cell with the device sizes of its sky130_fd_sc_hd twin: inverters at
drive 1, 2 and 4 (`inv_1`, `inv_2`, `inv_4`), `nand2`, `nor2` and `mux2`, and a master-slave flip-flop, `dff` (the
devices of sky130_fd_sc_hd__dfxtp_1, characterised from Magic's extraction of its layout: clock to output, setup_rising
and hold_rising by search, min_pulse_width, ff group), through every corner of the release: tt, ss and ff at 1.8 V and
−40, 25 and 125 °C, and at −55 °C, from netlist through the twin check (Magic and netgen), ngspice, Liberty, OpenSTA
and Yosys (a 4-bit counter mapped onto the flop and timed). mux2's model misses the kit median on pin capacitance (its
plain netlist carries no wiring capacitance), so it is left out of the written library and stands on the unmet list
with its measured error; so do dff's power and leakage classes. Everything not yet built, and every model that misses a gate, stands
on the unmet list, [UNMET.md](UNMET.md).

## The two commands

```
make          # set up, build, characterise every cell of the cell list at every corner of the corner file (the
              # release run), merge one library a corner: out/tockchar_sky130A_<corner>.lib
make test     # set up, build, characterise CI's fixed sample (ci/sample.txt), merge, run the GoogleTest suite
              # through ctest on what was built, print the unmet list (.ci/run calls this)
```

And two that are not tests: `make bench` (the release run timed, below) and `make score` (random off-grid points
against SPICE: a score, not a gate).

Both need `PDK_ROOT` set to the folder holding `sky130A`, and the machine's EDA tools on `PATH`: ngspice 45, OpenSTA
(`sta`), Yosys, Magic and netgen. `make` installs the Debian packages it builds with when they are missing (cmake, g++,
make, patch, libeigen3-dev, libgtest-dev; as root, with `apt-get`). Every package the project uses came from Debian's
registry; none was refused, so no substitute was needed. `JOBS=N` sets the number of ngspice workers (default: the core
count). The CMake flags are a plain `-O2`, never a host-tuned `-march` (gcc 12 miscompiles under it on some hosts).
`.ci/run` prints the unmet list however it ends, also when apt-get fails or `PDK_ROOT` is unset.

## Inputs

All are plain text; `#` starts a comment; columns are separated by white space.

**Cell list** (`cells/cells.txt`): one cell a line.

```
# name   netlist      twin                     class  output
inv_1    inv_1.spice  sky130_fd_sc_hd__inv_1   plain  Y=(!A)
nand2    nand2.spice  sky130_fd_sc_hd__nand2_1 plain  Y=(!A)|(!B)
mux2     mux2.spice   sky130_fd_sc_hd__mux2_1  plain  X=(A0&!S)|(A1&S)
dff      dff.spice    sky130_fd_sc_hd__dfxtp_1 plain  Q=IQ  IQ=ff(CLK,D)
```

`name` is the subcircuit and the Liberty cell name; `netlist` is relative to the cell list; `twin` is the
sky130_fd_sc_hd cell with the same devices (the reference for the twin and kit-median gates; its LEF gives the area,
its pins in the header Liberty give max_transition and max_capacitance); `class` is `plain` (the netlist file as
written) or `extracted` (netlist `-`: tockchar runs Magic on the kit's layout of the twin with the kit's magicrc,
`extract all`, `ext2spice cthresh 0`, `ext2spice subcircuit top on`, in a fresh folder under the run folder
(`--runs`), keeping each device's ad/as/pd/ps and every wiring capacitance, renames the subcircuit to the cell's name
with the twin's port order, and characterises that; `src/kit/extract`, `tcl/magic_extract_rc.tcl`); each
`OUT=function` names an output and its function in Liberty's syntax, written without spaces (the columns are
separated by white space). A sequential cell adds one token `STATE=ff(CLOCK,NEXT)` after its outputs: Liberty's
`ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }` (the complement is the state's name with `_N`), and an
output's function may name the state (`Q=IQ`). The inputs are the pins the functions name, less the state's names,
and the ff's clocked_on and next_state. The function is checked against the simulated truth table, and each arc's
`timing_sense` is derived from that table.

`cells/cells_extracted.txt` is the extracted class of every twin: the cells of `cells/cells.txt` under the same names
and functions, and `dff` (sky130_fd_sc_hd__dfxtp_1), each `extracted`, run at tt_025C_1v80 as its own cell list and
merged library, its kit medians reported beside the plain class's. Magic's extraction of sky130_fd_sc_hd__inv_1 holds
its 2 FETs and 15 capacitors, 1.56 fF in all; of sky130_fd_sc_hd__dfxtp_1, 24 FETs and 90 capacitors (10 of them
written as 0), 11.54 fF in all (`ExtractTwinNetlist.*`).

**Corner file** (`corners/corners.txt`): one corner a line, the release's 12.

```
# name          kit      process  voltage  temperature  header
ss_n40C_1v80    sky130A  ss       1.80     -40          sky130_fd_sc_hd__tt_025C_1v80
```

`name` is in the kit's style (`ss_n40C_1v80`, `ff_125C_1v80`, `tt_n55C_1v80`) and names the Liberty's
operating_conditions; `process` is tt, ss or ff, the section of the kit's combined models; `header` is the kit Liberty
(`$PDK_ROOT/<kit>/libs.ref/sky130_fd_sc_hd/lib/<header>.lib`) whose units, thresholds, slew derate, templates and
twin grids every corner writes. nom_voltage, nom_temperature, the operating_conditions group and the voltage_map values
(VPWR and VPB at the corner's voltage, VGND and VNB at 0) come from the corner.

**Sample** (`ci/sample.txt`): the `cell corner` pairs that `make test` characterises and every gate judges. It holds
every cell and every corner at least once (`MainLibrary.TheSampleHoldsEveryCellAndEveryCorner`); in this release each
cell at tt_025C_1v80 (where the kit ships a table, so the kit median is judged), each written combinational cell at one
other corner, and inv_1, the cheapest, at every corner no other written cell takes: 18 pairs, every corner with a
written library to merge. mux2 (left out of the library) and dff stand at tt_025C_1v80 alone: dff's constraint
searches took 373 s on 4 workers there (this release's `make test` sample), and a second corner of dff does not fit
CI's 60 minutes on 2 cores (UNMET.md). `ci/sample_extracted.txt` holds the extracted class's pairs, inv_1 and dff at
tt_025C_1v80 (run with `cells/cells_extracted.txt`; dff's decks are the main sample's, so they come from the cache).

**Netlists** (`cells/*.spice`): a SPICE `.subckt` with pins VPWR, VGND, VPB, VNB and the logic pins (the twin's names:
A, B, Y; A0, A1, S, X; CLK, D, Q), devices sky130_fd_pr__*; widths and lengths in µm (the kit models set
`.option scale=1.0u`). Each topology is read from the kit's spice netlist of the twin (every device l=0.15, no
ad/as/pd/ps, no m or nf; each finger a separate instance), and the twin gate (Magic's extraction of the kit's layout,
then netgen) confirms each one: "Circuits match uniquely." for all seven. nand2's series nfets are A's next to Y and B's
next to VGND; nor2's series pfets A's next to VPWR; mux2 is an S inverter, a gated pull-up and pull-down a data input
onto the internal !X node, and an output inverter. dff (`cells/dff.spice`, 24 FETs) is sky130_fd_sc_hd__dfxtp_1's
master-slave latch pair: a clock buffer (clkn, clkp), a D inverter, the master's pass gate (open while CLK is low), its
inverter and clocked keeper, the slave's pass gate (open while CLK is high), its inverter and clocked keeper, and the
output inverter; its four pass-gate and keeper nfets are sky130_fd_pr__special_nfet_01v8, whose models the reduced set
takes from the section's `corners/<process>.spice` (below, "Models"). The twin gate runs for `plain` cells only: an
`extracted` cell's netlist is the layout's own.

Bad input stops the run before anything is written, with `file:line: what`: a class other than `plain` or `extracted`
(also a line without the class column), a netlist `-` with class plain or a file with class extracted, a plain netlist
that is not there, a malformed ff token (not `STATE=ff(CLOCK,NEXT)`, two of them, an output after it), an ff token
whose pins are not inputs of the subcircuit (an output, a power pin, the state itself, one pin for both, a pin the
subcircuit lacks), an extraction that fails (Magic missing, no layout, no `.subckt` or no device in its output), an unknown cell (no such subcircuit), a pin
missing from the subcircuit or listed twice on its `.subckt` line (case ignored, as in SPICE), an unknown process
corner, a non-numeric temperature or voltage, a corner line without its header Liberty, an unknown kit (tests use the
made-up name `nokit`), a missing model file, a number with trailing text or a unit without its number in the kit
header (`voltage_map`, `capacitive_load_unit`, `*_unit`) or in the LEF's `SIZE w BY h ;` line, a sample pair that
names an unknown cell or corner, and `--jobs` that is not a whole number of workers, 1 or more. A netlist that the
twin gate finds unlike its twin's layout stops the run too.

## What the main job does

The orchestration (`src/cli/characterise.cpp`; inputs in `cli/prepare`, reports in `cli/report`) reads and checks
every input, starts the twin gate for each cell beside the runs (its verdict is taken before anything is judged or
written), then runs three stages, each one pool call across every (cell, corner) pair so that no worker waits at a
unit's end, and judges the pairs side by side; each arc kind is a unit of `src/arcs/`:

1. **Leakage and the truth table** (`arcs/leakage`, `templates/leakage.sp`): one DC deck an input state.
2. **Pin capacitance, pin energies and the probe** (`arcs/pin_capacitance`, `templates/pin_capacitance.sp`;
   `arcs/internal_power`, `templates/input_power.sp`; `arcs/combinational_delay`): the charge into each input over
   each edge at the grid's middle input slew and lightest load; for each input that some side state holds, one deck a
   holding state sweeping the slews (below, "Internal power"); and for each arc a probe of the four corners of the
   delay grid (fastest and slowest input slew × lightest and heaviest load) with generous windows (10 ns plus twice the
   slower ramp after each edge, max step a tenth of the ramp within 0.5–5 ps), which also reads the supplies' charge at
   fixed offsets to time the energy's settling.
3. **The delay sweep** (`templates/combinational_delay.sp` with one `combinational_delay_point.sp` block a load): one
   deck a (cell, arc, input slew) sweeps the 25 loads of the dense grid in a `.control` block (`alter` the load and
   the input source, `tran`, the same measures, named with the point's tag; at every other dense point of each axis
   also each supply's charge, `templates/energy_point.sp`). It is one job, one cache entry, one run folder a worker;
   retries stay limited by count.

**Settle windows and max step** (`deck::sized_timing`). The probe's four corners give, by bilinear interpolation in
(slew, load), each point's expected output crossing (from the start of the input ramp) and full-swing output edge.
After each input edge the window runs to the later of the ramp's end and the expected crossing, plus 6 expected output
edges; at a point that measures the energy, plus the energy's extra settling time (below, "Internal power"). The max step is the least of a tenth of the faster input ramp, a fortieth of the faster expected output edge
and 20 ps (never below 0.05 ps; the 20 ps since this release: at the fractions alone mux2's delay at the slowest slew
and heaviest load at tt_125C_1v80 was 0.89 ps, 1.03 times 0.1 ps or 0.1 %, off a 0.1 ps step's). Each point also measures the output at the end of each window; a point whose output has
not reached its rail (within 1 % of the supply) fails its deck, naming the point, so an estimate that falls short never
passes a truncated edge. `NumericalConvergence.ProductValuesMatchAFixedPointOneTenthPicosecondStep` runs the same decks
with a 0.1 ps max step on a fixed sample (every cell, the cells taking in turn the coldest and the hottest tt corner of
the corner file, the grid's four corners and two points in the last slew and first load interval) and requires each
delay and slew within 0.1 ps or 0.1 %, and each energy within a tenth of the power bound, 0.5 % or 0.1 fJ.

**Models.** From the corner's `.lib <process>` section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
tockchar keeps the `.param` lines, the parameter files (`continuous/parameters_*.spice`) and the FET model files
(`models_global.spice`, `models_fet.spice`). `models_fet.spice` (2 MB, one `.subckt` block a device family) took 0.12 s
of a deck's 0.15 s model load (`/usr/bin/time ngspice -b` on a deck of `.include` lines alone, on this release's
machine), so tockchar cuts it to the blocks of the devices the cell list's netlists instantiate (and of any device
those blocks call), keeping every line outside the blocks, into a file named by the SHA-256 of its text beside the
cache (`src/kit/trimmed_models`); the load then took 0.06 s. `ReducedModels.GiveTheSameDelaysAsTheFullLibSection` runs
the product's set, cut as the run cuts it, and shows the same delays and slews as the full `.lib … tt`, `… ss` and
`… ff` at a fast and a slow point each, to 1e-6. Beside each deck goes a
`.spiceinit` with the kit's ngspice settings (`set ngbehavior=hsa`, `set ng_nomodcheck`). Each deck sets `.temp` and
`.option num_threads=1` (ngspice 45 otherwise runs two threads, and ignores OMP_NUM_THREADS).

**−55 °C.** The lowest nom_temperature among the kit's shipped sky130_fd_sc_hd Liberty files is read from their headers
(−40 °C in this kit). A corner below it says, in its report and in its Liberty's header comment, that it extrapolates
the models.

**Job pool and cache** (`src/run`): N workers, one run folder a worker, one ngspice process a job, the costly jobs
first (a deck's cost is the time steps its transients take at their max steps), so that no worker is left with a long
job at the end of a stage. The cache key is the SHA-256 of the ngspice's version text (`ngspice -v`), the normalised
deck, the `.spiceinit`, and everything each `.include` and `.lib` line of the deck reaches, followed into nested
`.include` and `.lib` lines (a `.lib FILE SECTION` line follows that section only); an edit to a nested model file, or
another ngspice, misses the cache (`CacheKey.ANestedModelFileEditMissesTheCache`, `CacheKey.AnotherNgspiceMissesTheCache`).
A line as each (cell, corner) finishes gives its runs, cache hits and wall time (from its first run's start to its last
run's end, in seconds into the run); the last line gives the jobs, cache hits, wall time, ngspice's own analysis time
summed over the runs made, and the time the workers spent on those runs.

**Measurement** (`src/measure`): a run is rejected, with its deck named, when ngspice exits non-zero, does not
converge, a measure fails (`failed`, `out of interval`) or a value is missing. A sweep's log is read one transient at a
time, so the error names the point (slew and load). No default is ever substituted.

**Fit** (`src/fit`): OpenSTA interpolates a table bilinearly between its nodes, so each table's 49 nodes are fitted to
the 625 sweep points (each grid interval split in four), minimising the worst residual in units of the table type's
unseen-point bound (below): Lawson's iteratively reweighted least squares (Eigen), at most 200 iterations, starting
from the least-squares fit weighted by 1/bound and keeping the best iterate. Each report gives each table's worst
residual as a fraction of its bound; a table over 1 there is left out, with its cell, and listed.

**Judgement and writing** (`src/check`, `src/liberty`): where the kit ships a sky130_fd_sc_hd Liberty at the corner's
exact process, voltage and temperature (in this release's set, tt_025C_1v80 alone), each class is compared with the
twin (the kit-median gate). A class that misses is left out at every corner of that cell, since the netlist and the
method are the same at each and the corners without a kit table cannot show it meets the limit: leakage and the power
classes (rise_power, fall_power, input-pin power) by themselves; any timing or capacitance class takes the cell with
it. A left-out cell's library is written to `out/lib/left_out/` for inspection, never merged. Each miss is written to
`out/lib/misses.txt`, which must agree with the `miss` rows of UNMET.md. (Before this release a timing or capacitance
miss took the cell out at the judged corner alone; now that a cell can miss, mux2, it is left out everywhere.) Every other
corner's report says that the kit has no table there, so no kit median is judged. Before writing, tockchar also checks
what OpenSTA does not: every cell has pg_pin VPWR, VGND, VPB and VNB, each voltage_name has a voltage_map, every number
parses, and no capacitance, transition, leakage, area or limit is negative. (cell_rise and cell_fall may be negative: a
slow ramp into a light load can switch the output before the input crosses 50 %; the kit's own tables hold such
values. So may internal power: the kit's fall_power and input rise_power hold negative values.) Each file must stay
under 50 KB. `make` merges a corner's files into one library: the headers must agree, and the merged library takes the
union of the files' table templates (a cell with input-pin power brings `power_inputs_1`), a template of one name the
same in every file.

Outputs: `out/lib/<cell>__<corner>.lib`, `out/lib/report__<cell>__<corner>.txt` (the corner, the extrapolation
statement, every arc's side state and each input's holding states, the kit median with a histogram a class and each
leakage state's values, or the statement that there is none, each table's fit, what was left out),
`out/lib/misses.txt`, and the merged `out/tockchar_sky130A_<corner>.lib`. `reports/` holds the committed copies of the
sample's reports and `samples/` those of its libraries at tt_025C_1v80; tests fail when they differ from what the run
writes.

## Arcs and side states

Each input-to-output arc is read off the simulated truth table (`arcs::arcs_of`), as the kit writes its timing groups:
one group for each sense with which the output follows the input under some state of the other inputs (its side
state). An input that does both, as mux2's S does, gets two groups, one `positive_unate` and one `negative_unate`,
never a `non_unate` one; each group is measured under one side state, never the worse of two. The side state of a
group is the last, in the order of the input states (the other inputs' levels as a binary number, the first input the
most significant bit), under which the output follows the input with the group's sense:

| cell | group | side state |
|---|---|---|
| nand2 | A → Y negative_unate; B → Y negative_unate | B=1; A=1 (the only state that toggles Y) |
| nor2 | A → Y negative_unate; B → Y negative_unate | B=0; A=0 (the only state) |
| mux2 | A0 → X positive_unate | A1=1, S=0 |
| mux2 | A1 → X positive_unate | A0=1, S=1 |
| mux2 | S → X positive_unate | A0=0, A1=1 (the only state) |
| mux2 | S → X negative_unate | A0=1, A1=0 (the only state) |

For A0 → X and A1 → X either state of the other data input toggles X; the kit's tables match the other data input
high. Measured with plain ngspice decks of `cells/mux2.spice` at tt, 25 °C, at slews 0.01, 0.122 and 1.5 ns and
loads 0.0005, 0.0093 and 0.173 pF against the kit's mux2_1 tables: cell_fall's mean error was −24.8 % with A1=0 and
−18.6 % with A1=1 for A0 → X (−26.4 % and −20.3 % for A1 → X); with Magic-extracted parasitics of the kit's layout,
fall_transition at 0.0093 pF was within 0.6–2.4 % with the other data input high and 8.5–14 % off with it low. The
other three table types moved by a few per cent either way. Each report lists every group's side state.

## Internal power

**Convention** (`src/arcs/internal_power`). E is what VPWR and VPB deliver over an input edge's window, ∫V·I, from
the start of the input ramp until the cell has settled, in the library's energy unit, capacitive_load_unit ×
voltage_unit² (1 pF × 1 V² = 1 pJ in the kit's header; a heavy-load rise_power of the kit is ½·C·V² in that unit).

- An output pin's `internal_power` group for a related pin holds rise_power (the output's rising edge) and fall_power
  (its falling edge) on the header's `power_outputs_1` template, on the twin's power grid (its delay grid; the kit
  writes the same numbers to other digits, 0.1666359 against 0.166636, which the run checks agree within 1e-5):
  arc energy = E − ½·C_L·V² − E_pin, where C_L is the external load and E_pin is E for a toggle of the same pin, with
  the same edge and slew, that leaves the output unchanged, averaged over the side states that hold the output (0 for
  an inverter, where none does). A related pin with two timing groups (mux2's S) has one `internal_power` group, as
  the kit's mux2_1 has: the mean of its two arcs.
- An input pin's `internal_power` (rise_power and fall_power on `power_inputs_1`, no `when`, no `related_pin`, as the
  twins have) is the raw E of its toggle under the first side state that holds the output (the other inputs lowest:
  for mux2's A0, A1=0 and S=1; for S, A0=A1=0). A pin that no state holds (an inverter's) has none, as the twins.

**Runs.** The arcs' energies come from the delay sweep's own decks: each point also integrates each supply's current
over each input edge's window (`INTEG i(VPWR)`, `INTEG i(VPB)`). E_pin comes from one deck a (pin, holding state),
`templates/input_power.sp`, which sweeps the dense slews with the output loaded by the grid's lightest load and checks
that the output never reaches its threshold (coupling from the input may push it past its rail for a moment). The
input-pin tables take the values at the twin's axis nodes; their linear interpolation at the sweep's slews between the
nodes is reported and judged against the power bound like a fit.

**Windows that hold the whole edge.** Internal nodes charged through a device in subthreshold settle long after the
output: mux2's A0 → X with A1=1 drew 1.55 fC from VPWR in the first 0.1 ns after its falling input, 4.87 fC by
0.3 ns, 5.38 fC by 1 ns and 5.39 fC by 2 ns (a plain ngspice deck at tt, 25 °C, 10 ps slew, 0.5 fF). So the probe
also reads each supply's charge at fixed offsets from each ramp's start (0.02 to 10 ns, `deck::energy_probe_offsets`);
the energy's settling time is the first offset after which it moves by no more than 5 % of its power bound, and each
sweep window is lengthened by the greatest extra, over the probe's four corners, of that time over the window the
output's edge sizes. Each point then checks that the last sixth of each window holds no more than 10 % of the power
bound of the window's energy; one that does fails its deck, naming the point.

**A transient that stops early.** ngspice sometimes stops a transient with "Timestep too small"; each later `INTEG`
then integrates only up to the stop and prints a finite value with no failure message, and a `.control` deck whose
last transient completes exits 0. The log reader rejects any transient whose part of the log shows the stop, the
cache never keeps such a log, and a job that stopped is built again with every max step scaled by 0.97, then 0.97²
(off whatever time grid the first step fell on), at most twice (`src/run/step_retry`); one that still stops is
rejected. `tests/cases/decks/` holds a deck that stops at every step and one that stops at a 1 ps max step and
completes at 0.97 ps (`StepRetry.*`, `StoppedTransient.*`).

**The power bound, stated before any power was measured:** 5 % of the reference or 1 fJ (0.001 pJ), whichever is
larger, for rise_power, fall_power and input-pin power alike (`check::power_bound`). fall_power crosses zero at light
loads, where the 1 fJ term judges it. The minimax fit of the power tables, the input-pin interpolation check and the
unseen-point power gate use it; nothing is widened afterwards.

## Leakage

Each `leakage_power` (one a `when` state) is the total power delivered into the cell, V_VPWR·I_VPWR + V_VPB·I_VPB +
Σ V_in·I_in over the inputs held high, which by KCL equals V·(−I_VGND − I_VNB); `templates/leakage.sp` measures each
source's current at gmin 1e-18 (ngspice's default 1e-12 puts 1.8 pA across every reverse-biased junction at 1.8 V, 16
times the nfet's channel leakage). The sky130 cards have `igcmod=0 igbmod=0`, so the input currents are zero.
cell_leakage_power is the mean over the states, as in every cell of the kit's tt_025C_1v80 Liberty.

**Leakage's one wider bound: 50 %, twice the specification's 25 %, for the leakage class alone**
(`check::kLeakageLimitFactor`), for a measured reason: the kit's own leakage does not scale with the devices' width,
while the models' does. At tt_025C_1v80 (run: `make test`; the leakage sections of
`reports/report__inv_{1,2,4}__tt_025C_1v80.txt`, ours against the kit's in nW):

| state | inv_1 | inv_2 | inv_4 |
|---|---|---|---|
| A (output low) | 0.00272 against 0.01046 | 0.00545 against 0.00794 | 0.01090 against 0.00741 |
| !A (output high) | 0.000222 against 0.000196 | 0.000443 against 0.000554 | 0.000887 against 0.001516 |

Ours go 1 : 2 : 4 with the fingers; the kit's output-low values fall with width (1 : 0.76 : 0.71) and its output-high
values rise faster than width (1 : 2.8 : 7.7). No model proportional to width meets the kit's output-low values of the
three inverters within 70 % (the best single factor leaves −70 % and +70 %). With the wider bound inv_2, inv_4, nand2 and
nor2 meet it; inv_1 (72.3 %) and mux2 (66.7 %) miss it and stand on the unmet list. Each report's kit-median section
gives the class's limit and every state's values.

## Flip-flops

A cell whose cell-list line has an ff token (`dff`: `Q=IQ IQ=ff(CLK,D)`, the devices of sky130_fd_sc_hd__dfxtp_1) is
characterised by its own stages (`src/cli/flop_stages`, `src/arcs/sequential`, deck builder `src/deck/flop_decks`);
the combinational stages never see it, and the kit median, the leaving out and the writing are the same for both.
Every deck drives the clock and the data with piece-wise linear sources set by `alter` in a `.control` block
(`templates/flop_point.sp`), with every time written to 17 significant digits; each first puts the flop in its old
state with a fast clock pulse (the delay grid's fastest slew), never with `.ic` or a node name, so an extracted
netlist (other node names) runs in the same decks.

**What is written** (the twin's structure): `ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }`; pin Q with
`function : "IQ"` and one timing group, `timing_type : rising_edge`, `related_pin : "CLK"`, `timing_sense : non_unate`,
with cell_rise, cell_fall, rise_transition and fall_transition on the twin's 7 × 7 delay grid; CLK with
`clock : "true"` and a `min_pulse_width` group (rise_constraint: the high pulse, fall_constraint: the low pulse) on
`constraint_3_0_1`; D with `clock : "false"` and a `setup_rising` and a `hold_rising` group, each with rise_constraint
(D rising) and fall_constraint (D falling) on `vio_3_3_1` (index_1 the CLK slew, index_2 the D slew), each table with
its own index_1 and index_2; every constraint group carries the twin's `violation_delay_degrade_pct`; internal power
on CLK, D and Q; leakage for each of the eight `when` states of CLK, D and Q.

**Clock to output** (`templates/flop_clock_to_q.sp`). A probe at the delay grid's four corners, with generous windows,
gives the expected response (and, from the supplies' charge at fixed offsets, the energy's settling time), as for a
combinational arc. Then one deck a clock slew sweeps the loads of a 13 × 13 dense grid (each grid interval in two):
each point's transient captures D=1 (the output rises: cell_rise, rise_transition and the energy of that clock edge)
and then D=0 (the output falls), D settled two expected clock-to-output delays before each clock ramp starts. The
tables are fitted as the combinational ones are (minimax, the same bounds).

**Internal power.** CLK (power_inputs_1): the energy VPWR and VPB deliver over a clock edge that leaves Q unchanged,
nothing subtracted, the mean over D=Q=0 and D=Q=1 (`templates/flop_pin_energy.sp`). D: the energy of its edges with
CLK low (the master open) and Q=0. Q (power_outputs_1, related_pin CLK): the energy of the clock edge that raises
(lowers) Q − ½·C_L·V² − the CLK pin's rising-edge energy at that slew (both Q edges follow a rising clock edge). E_VPB
is included, as it is for the combinational cells: the kit's dfxtp_1 tables are compared with the sum.

**Leakage.** The latches are bistable, so the operating point of a state is not found from the sources alone, and a
transient's average current never settles to the leakage (internal nodes charge through subthreshold currents for
microseconds, and the integration noise is of the order of the leakage): at tt_025C_1v80 the average into VPWR of
`!CLK&!D&!Q` was 0.86 pA 1–2 µs after the last edge and 0.34 pA 8–10 µs after it. So each state takes two runs: a
transient puts the flop in the state and reads every internal node (`templates/flop_leakage.sp`; the nodes are read
off the netlist, `deck::internal_nodes`), then the operating point with those values as `.nodeset` gives each source's
current (`templates/flop_leakage_op.sp`), at gmin 1e-18. The reader checks that Q sits at the state's rail.

**Constraints** (`arcs/constraint_search`, `templates/flop_constraint.sp`, `templates/flop_pulse_width.sp`).
- The criterion is read, not typed: the twin's `violation_delay_degrade_pct` (10 in the kit; every constraint group
  of the twin must carry the same). A probe passes when Q reaches its new value, its CLK→Q (CLK 50 % to Q 50 %) is at
  most (1 + pct/100) × the reference CLK→Q (measured with D far from the edge, at that clock slew,
  `templates/flop_reference.sp`), and Q is still beyond 90 % (10 %) of the rail at the end of the run, which lasts one
  criterion delay and six output edges past the later of the last edge and the criterion time, so an output that
  flips back fails. Q's arrival is read as the time an arrival marker `qx` (Q plus a step toward the new value just
  before the end) crosses 50 %: the output's own crossing when it arrived, the step's when it never did, so the
  measure never fails and a probe whose Q never arrives is a failing probe, not a failed run. The reader checks that
  the clock's and the data's 50 % crossings are where the deck placed them, within 0.01 ps.
- The load for every constraint is the delay grid's smallest index_2, 0.0005 pF: the kit does not state the load its
  constraints were made with.
- setup_rising: offset = t(CLK 50 %) − t(D 50 %), Q must take D's new value; hold_rising: offset = t(D 50 %) −
  t(CLK 50 %), D at the old value (set well before) at the clock and changing `offset` after it, Q must take the old
  value; min_pulse_width: the width between the pulse's 50 % crossings, the greater of the searches whose edge
  captures a 1 and a 0, each starting at the clock's full-swing ramp (a narrower pulse never reaches the rail: at
  slow slews the value is that ramp, as the kit's is).
- **The search** (`ConstraintSearch`): the invariant, stated in the code, is that the probe at `lo` fails and the
  probe at `hi` passes. From a first guess it steps outward (each step twice the last, from 50 ps at a table's
  corners, 10 ps on its edges guessed from the corners, 3 ps inside guessed from the edges) until one probe fails and
  one passes, both run, at most 12 steps; then it narrows by the secant of the probes' margins (criterion − delay),
  with Illinois' halving of an end kept twice and a bisection whenever two probes did not halve the bracket, until
  hi − lo ≤ 0.1 ps, at most 40 probes. Its value is hi. A bracket not found, or a search not narrowed, within its
  count is an error naming the arc and the point, never a default. The searches of every point of a cell run side by
  side, one probe each a round, one job a probe (a cache entry each).
- **Axes** start from the header's style, the delay grid's slew axis (7 nodes) on both, and are refined where the
  table curves: each interval's midpoint, at the other axis's first and last node, is checked by two probes at its
  interval's straight line plus and minus half the unseen-point bound (1.5 ps); it misses when the probe above fails
  or the one below passes, and then becomes a node (searched with the rest of its row); each split interval's halves
  are checked again; at most 5 nodes are added to an axis of a table. Each report lists every node added, with how far
  its value lies off its interval's line, and every node's probe count. OpenSTA reads a table with its own axes under
  the header's template and interpolates it bilinearly (`StaConstraintInterpolation.*`).
- Probes go 8 to a deck (one model load, one cache entry; a fixed count, so a deck's text never depends on the number
  of workers). Their max step is a tenth of the faster ramp under test, at most 5 ps: on plain dff at tt_025C_1v80 a
  5 ps step gave the values of a 2 ps step within 0.3 ps (mean 0.04 ps) at 394 nodes, and on extracted dff 1 ps and
  5 ps gave the same values within 0.1 ps at 24 searches (runs of `src/arcs/sequential` through a development driver
  while this release was built). The data's first edge in a hold probe has the point's data slew: its charge on the
  keepers' stack nodes stays for nanoseconds, and a fast first edge moved hold_rising fall_constraint at CLK 0.01 ns,
  D 1.5 ns by 1.65 ps.

## Netlist classes and wider bounds

Each cell of a cell list is in one netlist class (the `class` column). **plain**: the netlist file as written, the
twin's devices without ad/as/pd/ps or wiring; its kit-median limit is the specification's 25 %. **extracted**: Magic's
extraction of the twin's layout in the kit (`src/kit/extract`, `tcl/magic_extract_rc.tcl`: `extract all`,
`ext2spice cthresh 0`, `ext2spice subcircuit top on`, in a fresh folder under the run folder), each device with its
ad/as/pd/ps and every wiring capacitance, renamed to the cell's name; its limit is 10 %. The characterised netlist of
every built cell is written to `out/lib/netlists/<cell>.spice`, which the tests' reference simulates.

The release takes each cell from the class that meets its bound: the six combinational cells from plain, dff from
extracted (`cells/cells.txt`). The other class of each twin stands on the unmet list by name with its medians
(`classmiss` rows). `make` also runs the extracted class of every twin (`cells/cells_extracted.txt`) at tt_025C_1v80
into `out/extracted/lib`, merged into `out/tockchar_sky130A_extracted_tt_025C_1v80.lib`; `make test` runs its CI sample
(`ci/sample_extracted.txt`: inv_1 and dff); `make classes` runs both classes of every twin (`cells/cells_plain.txt`,
`cells/cells_extracted.txt`) at tt_025C_1v80 and prints their kit medians side by side (`tools/classes.sh`,
`out/classes/medians.txt`; the committed reports of that run are in `reports/classes/`).

**Wider bounds.** A class of arcs may take one wider bound, twice its limit, for a measured reason written down with
the run that measured it (`check::wider_bounds()`; each report's kit-median section prints the bounds that apply and
their reasons):

- **leakage, both classes** (50 % plain, 20 % extracted): the kit's leakage does not scale with the devices' width,
  while the models' does (below, "Leakage").
- **rise_transition, extracted** (20 %): the models' pull-up (pfet_01v8_hvt) is weaker than the one the kit's tables
  were made with, and their pull-down is not. Extracted inv_1 against sky130_fd_sc_hd__inv_1 (run: `make test`, its
  report in the extracted class): rise_transition 28.0 % and cell_rise 26.3 % slow (ours ÷ kit 1.280 and 1.263 at the
  median), fall_transition 3.9 % and cell_fall 3.5 % (0.988, 0.965). Extracted dff: rise_transition ÷ kit 1.146 at the
  median (1.089 to 1.155 over the 49 nodes), fall_transition 0.982; with every pfet 15 % wider (the extracted netlist
  with each pfet's w × 1.15, through `src/arcs/sequential` with a development driver while this release was built),
  rise_transition's median error is 0.2 % and cell_rise's 2.6 %. Extracted inv_1's rise arcs miss even the wider bound
  (28.0 % and 26.3 % against 20 %), so inv_1 stays plain.
- **setup_rising, extracted** (20 %): the same pull-up, and the constraints' load, which the kit does not state.
  Extracted dff's setup_rising median at the kit's 18 nodes is 17.6 % (the same driver); with every pfet 15 % wider
  12.2 % (its fall_constraint 3.1 %); with that and a 3.43 fF load instead of the grid's lightest 0.5 fF, 10.2 %
  (fall_constraint 3.5 %). rise_constraint stays 9 to 33 ps above the kit's (pessimistic) with both, for a cause not
  found; hold_rising meets 10 % without a wider bound.

Every other class keeps its limit.

## Gates

Each gate runs on every (cell, corner) of the sample, taken from the sample file, the cell list and the corner file,
never from a cell named in a test. Each fails CI on a miss; each has cases just inside and just past its limit on each
side, a case where one class fails while the rest pass, a case where one corner fails while the rest pass (for
each side and each term of the verdict), and a case whose input is removed or garbled. A check that cannot decide
never passes, and a gate whose tool (yosys, magic, netgen, sta, ngspice) is not on PATH throws.

| gate | what | limit | tests |
|---|---|---|---|
| twin | Magic extracts the kit's layout of the twin (`ext2spice lvs`, `ext2spice subcircuit top on`, in a run folder outside the repo); netgen compares it with tockchar's netlist using the kit's `sky130A_setup.tcl`; run by `tockchar run` for every cell, beside the ngspice runs, before anything is judged or written | "Circuits match uniquely." and no "Property errors were found." (netgen exits 0 either way; its report is read) | `twin_gate_test.cpp` |
| a. OpenSTA | `sta` reads each per-cell library and each corner's merged library (`tcl/sta_read_liberty.tcl`); and times a path through every cell of each merged library (`tcl/sta_path.tcl`): a netlist, written from the library's cells and functions, chains one instance of each cell, each side input a port held by `set_case_analysis` at a value under which the chained input toggles the output; `report_checks` for a rising and a falling input | no `Warning NNNN:` or Error line, exit 0 (139 is a crash); the path passes every instance in order, each output edge the function's, each stage's delay finite, the arrival above 0 | `sta_gate_test.cpp`, `main_library_gates_test.cpp` |
| b. Yosys | a module of each cell's own function mapped by `abc -liberty` with the classic mapper script `+strash;dch,-f;map,-M,1;topo;`, then `stat -liberty`; and on each merged library a 4-bit comparator with a mux stage (`tests/cases/yosys/compare_max4.v`) mapped by ABC, plus one instance, by name, of every library cell ABC did not choose (the drives 2 and 4 of a function it maps with drive 1, as a designer sizes a driver), then `stat -liberty` | no ERROR; the area is the twin's LEF size; every cell of the library used, none other, each cell's area its count × its twin's LEF area and the total their sum | `yosys_gate_test.cpp`, `main_library_gates_test.cpp` |
| c. unseen points | for every arc: 8 fixed off-grid points (including the last interval of each axis and of both) and 24 in the box of slow input slew and light load (the last index_1 interval × the first three index_2 intervals), never at the fit's sub-points; at each, the independent SPICE reference at the corner's process section, temperature and voltage, at the group's side state, against OpenSTA's `report_dcalc` on the written library; for each output pin's internal_power group, the reference's arc power (its own energy integration) at the same points against the written table's bilinear value; for each input pin's power, off-grid slews against the table's linear value | each table type's worst error at most 5 % or 2 ps, whichever is larger; cell_fall 10 % or 4 ps (below); power 5 % or 1 fJ | `unseen_gate_test.cpp` |
| d. kit median | per class (cell_rise, cell_fall, rise_transition, fall_transition, pin capacitance, rise_power, fall_power, input-pin power, leakage, setup_rising, hold_rising, min_pulse_width), the median relative error against the twin, where the kit ships a Liberty at the corner's exact process, voltage and temperature; a constraint table of ours (its own axes) is interpolated at each of the twin's nodes as OpenSTA interpolates it (bilinear inside, linear beyond the last node) | at most 25 % for the plain class, 10 % for the extracted; the wider bounds of "Netlist classes and wider bounds" (twice the limit: leakage; rise_transition and setup_rising of the extracted class) | `kit_median_gate_test.cpp`, reports in `reports/` |
| f. counter | on every corner's merged library that holds a flop cell (an `ff` group): Yosys maps a 4-bit synchronous counter with reset and enable (`tests/cases/yosys/counter4.v`) with `synth`, `dfflibmap -liberty`, `abc -liberty` (the classic script), `stat -liberty`, and writes the mapped netlist; OpenSTA reads the library and that netlist with an SDC the gate writes (`tcl/sta_counter.tcl`: a 5 ns clock on `clk` with a 0.1 ns transition, 0.5 ns input delay and 0.15 ns input transition on the other inputs, 1 ns output delay, 0.005 pF load) and runs `report_checks -path_delay max` and `min` | the flop holds all 4 state bits, no Yosys cell (`$_DFF_*`, `$_*_`) is left, the area is Σ count × twin LEF area; no Warning or Error line, a setup path and a hold path each end at the flop's `next_state` pin and are met, and OpenSTA prints back the SDC's period (`report_clock_properties`, `get_property`, the setup path's capture edge), clock slew, each input's delay and slew and the output delay; a library without a flop, or a corner where the sample puts a flop but its merged library lacks it, fails | `yosys_gate_test.cpp`, `sta_gate_test.cpp`, `main_library_gates_test.cpp` |
| g. flop unseen points | for every built pair whose cell has an ff group, the tests' own sequential reference (`tests/unit/support/reference_sequential.*`: its own decks on the kit's full `.lib`, its own plain bisection, its own pass reading): clock-to-output at off-grid (clock slew, load) points including the last interval of each axis against the written tables; setup_rising, hold_rising (rise and fall) at off-grid (clock slew, D slew) points that were never a node or a midpoint probe, including the last interval of each axis, against the tables interpolated as OpenSTA does; min_pulse_width at an off-grid clock slew; leakage in each state, CLK and D input power and Q's power at an off-grid point (a class the run left out is printed with the reference's value, not judged) | clock-to-output as c.; constraints 3 ps; leakage 5 %; power 5 % or 1 fJ | `unseen_sequential_gate_test.cpp` |
| e. faults | thirteen patches under `tests/faults` (nine judged on the combinational cells; four on the flip-flop: setup_rising and hold_rising swapped and rise_constraint and fall_constraint swapped in the writer, the clock-to-output delay measured from the clock's falling edge, the degrade percent read as a fraction, judged by the kit median and the sequential reference's clock-to-output and constraint comparisons, `tests/unit/support/sequential_gate.*`), each applied to a copy of the tree, which is built and run at the corners where it must be caught (lines of this tree's corner file, chosen by process and temperature); its output is judged by this tree's gates, with references from this tree. A patch that changes only `.cpp` files of `src/` and files the run reads is built by compiling the copy's changed files with this tree's compile commands (`compile_commands.json`) and relinking this tree's build with them; any other patch builds the whole copy | each caught by a value outside its tolerance | `tests/unit/faults/faults_test.cpp` |

The header of every written library is compared with the specification's values
(`MainLibrary.EveryHeaderIsTheHeaderLibertysTheCornersAndTheTwins`): units, thresholds, slew derate and templates with
the header Liberty's; nom_voltage, nom_temperature, operating conditions and voltage_map with the corner file's;
max_transition and max_capacitance with the twin's.

**The independent reference** (`tests/unit/support/reference_spice.*`) shares nothing with the product but the netlist
and the kit: its own readers of the corner file, cell list and `.subckt` line, its own decks (the kit's full
`.lib … <process>` section; all points of an arc as separate circuits in one transient, no `.control` or `alter`; the
specification's 50 % and 20–80 % thresholds typed in), its own ngspice launch, its own reading of ngspice's output, and
its own cache, keyed with `sha256sum` over the ngspice's version text and everything the deck reaches through nested
`.include` and `.lib` lines. Its transient holds each input level 8 ns plus twice the longest ramp, at a 1 ps max step:
at tt_125C_1v80, ss_n55C_1v80 and ff_n55C_1v80 every delay and slew of the gate's 32 points was within 0.03 ps of the
same deck held 12 ns plus twice the ramp at a 0.5 ps max step (a comparison run once while the previous release was
built; the settling measures fail any point that has not settled). For power it integrates each supply's current with
a charge meter in the circuit itself (a 0 V sense source in series with the supply and a unity-gain current-controlled
current source into a 1 pF capacitor, read with `FIND … AT=` at each window's ends), never ngspice's `INTEG`, which the
product uses; it holds each level 8 ns plus twice the ramp plus 100 ns a pF of load, checks that the last quarter of
each window holds at most 1e-3 of its energy or 1e-4 pJ, and applies the convention above with its own reader of the
functions and its own holding states. Its leakage is one DC point a state at gmin 1e-15, with a KCL check.

**cell_fall's wider bound.** The specification's bound is 5 % or 2 ps. For the cell_fall class the gate takes one wider
bound, twice that (10 % or 4 ps), for a measured reason: no table on the kit's 7 × 7 grid meets 5 % or 2 ps there.
cell_fall crosses zero at slow input slews and light loads, and bilinear interpolation cannot follow its curvature.
The minimax fit gives the least worst residual a table on that grid can have at the 625 points it is fitted to, and
for cell_fall that least worst residual is 1.29 to 1.67 times 5 % or 2 ps at 9 of the 12 corners, and 0.96 to 0.98 at
the three 125 °C corners (run: `make test` of the previous release, inv_1 at the 12 corners; in this release's sample
every cell's cell_fall fit stands within 0.87 of the wider bound, and in its release run (`make bench`) within 0.996,
inv_2 at ff_n55C_1v80; each report's fit section gives it as a fraction of the wider bound, 0.64
to 0.83 at those 9 corners: 0.73 at tt_025C_1v80, 0.83 at ff_n55C_1v80; at each corner the worst point lies at
an input slew of 0.65 to 1.5 ns and a load of 0.5 to 9.5 fF, the box of slow input slew and light load). It is one figure for the class, never a per-point waiver; cell_rise and both
transitions keep 5 % or 2 ps.

Two facts of the tools shape gate b: ABC's `read_lib` refuses a library with fewer than three cell classes ("Library
with only 1 cell classes cannot be used."), and Yosys 0.69's default abc mapper crashes on a library without a buffer.
So the per-cell gate hands ABC a copy of the library with three extra cells, `tockchar_scaffold_buf`,
`tockchar_scaffold_inv` and `tockchar_scaffold_nand2` (area 10⁶, delays of 1000 time units and up; the inverter since
this release: a one-nand2 library with the buffer and NAND2 alone gave "ABC: Error: Mapping has failed."), and fails
the run if the mapped design uses any (`select -assert-none t:tockchar_scaffold_*`); Yosys itself reads, and `stat -liberty` measures, the original
file. A merged library of this release's cells has four function classes (inverter, nand2, nor2, and mux2 where it is
written) and no buffer: with the classic script ABC maps the comparator onto it without the scaffold (a library built
for the trial from the kit's six twin cells, renamed, in a temporary folder: inv_1 11, nand2 30, nor2 7), while the
default mapper still crashes (a segmentation fault in `&nf`). So the design gate adds the scaffold only to a library
of fewer than three function classes, keeps the classic script, and keeps the check that no scaffold cell is used.
ABC also divides by zero on a table with only two load points; tockchar's tables take the twin's 7 × 7 grid.

## Speed: `make bench`

This release's bench (the release run with dff at the 12 corners, its constraint searches printed apart) was not run
to its end: it stands on UNMET.md, and the figures below are the previous release's. In this release's sample runs
dff's constraint searches took 3165 probes (523 searches, 6.05 probes each) and 373 s on 4 workers at tt_025C_1v80,
2972 probes and 327 s at ff_025C_1v80.

A benchmark, not a test (`tools/bench.sh`). It runs the release run twice and prints, for each, the jobs, cache hits,
wall time, ngspice's own analysis time (its `Total analysis time` lines) summed over the runs made, the analysis limit
(that sum ÷ workers) and wall ÷ limit: cold (an empty cache) and warm (every deck from the cache). With `ONE_POINT=1`
it also runs the same job with one ngspice process a load point (`--points-per-deck 1`), side by side; that run takes
about three times the cold one, so it is no longer part of the default. Target: wall ÷ limit ≤ 1.2.

Figures (run: `make bench JOBS=6` on this release's machine, 2026-12-17, on 6 of its 8 cores while CI's run held the
other 2; the release run is the six cells at the 12 corners: 72 pairs, 60 libraries written, mux2's 12 left out):

| run | jobs | from the cache | wall | ngspice analysis | limit (analysis ÷ 6) | wall ÷ limit |
|---|---|---|---|---|---|---|
| cold, one deck a (cell, arc, input slew) | 4068 | 0 | 1670.7 s | 9244.2 s | 1540.7 s | 1.08 |
| warm | 4068 | 4068 | 16.2 s | — | — | — |

The release run's misses are those of CI's sample (`misses.txt`: inv_1's leakage; mux2's pin capacitance, input-pin
power and leakage, at tt_025C_1v80, which leave them out at every corner); no table's fit missed its bound at any of
the 72 pairs (the worst: cell_fall 0.996 of its wider bound, inv_2 at ff_n55C_1v80; fall_power 0.67 of the power
bound, inv_4 at ff_125C_1v80).

The previous release's figures (inv_1 at the 12 corners, 8 workers): cold 360 jobs, 56.4 s wall, 378.3 s of
analysis, wall ÷ limit 1.19; warm 1.8 s; one ngspice process a load point 149.6 s, 3.41 (the sweep decks ran the same
job 2.65 times faster). The analysis time of the same runs varied by up to a third between runs on this shared
machine, so the figure is a measurement, not a bound.

## Figures of this release

All from this release's runs on CI's sample (`ci/sample.txt`, 18 pairs: every cell at tt_025C_1v80, each written
combinational cell at one other corner, inv_1 at eight corners), made with `make test`'s commands on this release's
machine. The combinational cells' tables and medians are the previous release's to the digit (this release's run
gave the same medians and misses; their decks now also include the special_nfet_01v8 model files, which they do not
use), so their unseen-point, power, fit and convergence figures below are the previous release's runs.

- **Kit median** at tt_025C_1v80, the one corner of the release where the kit ships a table (run: `make test`;
  `reports/report__<cell>__tt_025C_1v80.txt`, each with a text histogram a class). Limit 25 %; leakage 50 %.

  | cell | cell_rise | cell_fall | rise_transition | fall_transition | pin capacitance | rise_power | fall_power | input-pin power | leakage |
  |---|---|---|---|---|---|---|---|---|---|
  | inv_1 | 19.5 % | 9.8 % | 15.4 % | 7.0 % | 10.6 % | 8.9 % | 3.6 % | — | **72.3 %** (miss) |
  | inv_2 | 12.1 % | 3.4 % | 9.0 % | 3.4 % | 7.7 % | 7.7 % | 1.1 % | — | 30.6 % |
  | inv_4 | 3.3 % | 9.7 % | 5.7 % | 10.5 % | 8.7 % | 11.3 % | 0.5 % | — | 41.5 % |
  | nand2 | 10.9 % | 5.0 % | 11.6 % | 4.9 % | 12.2 % | 7.0 % | 8.6 % | 21.3 % | 29.9 % |
  | nor2 | 12.2 % | 7.1 % | 12.6 % | 6.0 % | 13.6 % | 8.8 % | 24.4 % | 24.8 % | 35.9 % |
  | mux2 | 15.5 % | 21.7 % | 18.6 % | 19.3 % | **37.1 %** (miss) | 13.2 % | 20.1 % | **42.9 %** (miss) | **66.7 %** (miss) |

  dff (extracted class, limit 10 %; its wider bounds 20 %), against sky130_fd_sc_hd__dfxtp_1 (run: `make test`;
  `reports/report__dff__tt_025C_1v80.txt`): cell_rise 3.1 %, cell_fall 4.2 %, rise_transition 14.6 % (wider bound),
  fall_transition 4.4 %, pin capacitance 9.2 %, rise_power 4.4 %, **fall_power 12.6 % (miss)**, **input-pin power
  91.9 % (miss)**, **leakage 80.4 % (miss)**, setup_rising 17.5 % (wider bound), hold_rising 8.9 %, min_pulse_width
  0.0 % (at slews of 0.5 ns and up the value is the full-swing ramp, the kit's too). The plain class of dff and the
  extracted class of the combinational cells, measured by `make classes`, stand on UNMET.md as `classmiss` rows.

  An inverter has no input-pin power ("—"): no side state holds its output. The misses stand on UNMET.md: inv_1's
  leakage is left out of its library at every corner; mux2 is left out at every corner (pin capacitance takes the
  cell). nor2's fall_power and input-pin power stand close to the limit.
- **The conventions and their measured errors.** Internal power (E − ½·C_L·V² − E_pin; input-pin power the raw E of
  a toggle that holds the output): kit medians of 0.5 % to 13.2 % for rise_power and fall_power over the six cells
  (24.4 % for nor2's fall_power), 21.3 % and 24.8 % for nand2's and nor2's input-pin power and 42.9 % for mux2's. Leakage
  (total power delivered, gmin 1e-18, mean over the states): 29.9 % to 41.5 % for inv_2, inv_4, nand2 and nor2; 72.3 %
  (inv_1) and 66.7 % (mux2) miss the 50 %.
- **Unseen points, delay and slew** (run: `UnseenPointGate.EveryArcOfEveryBuiltPairMeetsItsBound` in `make test`; 32
  points an arc and corner, every written pair). For each cell and table type: the worst error (the error at the worst
  error-to-bound ratio), that ratio and where, and the largest error anywhere. Bounds: 5 % or 2 ps; cell_fall 10 % or
  4 ps.

  | cell | cell_rise | cell_fall | rise_transition | fall_transition |
  |---|---|---|---|---|
  | inv_1 (8 corners) | 8.42 ps (39 %, ss_025C), largest 8.42 ps | 3.36 ps (84 %, tt_n55C), 8.97 ps | 4.95 ps (47 %, tt_025C), 13.09 ps | 1.32 ps (48 %, ff_n55C), 7.29 ps |
  | inv_2 | 5.08 ps (34 %), 5.52 ps | 4.24 ps (73 %), 10.99 ps | 4.23 ps (47 %), 16.07 ps | 1.39 ps (53 %), 9.80 ps |
  | inv_4 | 3.89 ps (30 %), 4.40 ps | 3.37 ps (84 %), 12.48 ps | 3.20 ps (42 %), 19.64 ps | 1.97 ps (33 %), 5.05 ps |
  | nand2 | 6.00 ps (35 %), 7.80 ps | 2.70 ps (52 %), 5.91 ps | 4.58 ps (43 %), 9.80 ps | 3.18 ps (34 %), 9.81 ps |
  | nor2 | 1.02 ps (38 %), 5.34 ps | 2.43 ps (59 %, ff_125C), 6.46 ps | 3.93 ps (32 %), 8.47 ps | 0.90 ps (35 %), 3.48 ps |

  (the corner is tt_025C_1v80 where none is named; mux2 is left out, so no written mux2 table is judged.)
- **Unseen points, internal power** (run: `UnseenPowerGate.EveryInternalPowerTableOfEveryBuiltPairMeetsTheBound`;
  the same 32 points an arc; input-pin power at 8 off-grid slews a pin). Bound 5 % or 1 fJ. Worst error (of bound):

  | cell | rise_power | fall_power | input rise_power | input fall_power |
  |---|---|---|---|---|
  | inv_1 (8 corners) | 0.092 fJ (9.2 %) | 0.123 fJ (12.3 %) | — | — |
  | inv_2 | 0.111 fJ (8.8 %) | 0.112 fJ (11.2 %) | — | — |
  | inv_4 | 0.187 fJ (9.8 %) | 0.256 fJ (25.6 %) | — | — |
  | nand2 | 0.044 fJ (4.4 %) | 0.127 fJ (12.7 %) | 0.085 fJ (8.5 %) | 0.070 fJ (7.0 %) |
  | nor2 | 0.171 fJ (17.1 %) | 0.104 fJ (10.4 %) | 0.045 fJ (4.5 %) | 0.098 fJ (9.8 %) |

- **Independent entries** (run: `IndependentEntries.*`): internal power on each edge within 0.1 fJ of the reference at
  the heaviest load judged (inv_1 at tt_025C_1v80, ½·C·V² = 275.3 fJ: rise_power 280.44 against 280.46 fJ, fall_power
  −276.74 against −276.75 fJ), every point within 16 % of its tolerance (10 % or 1 fJ); input-pin power within 10 % of
  its tolerance (nand2 A rise −3.228 against −3.150 fJ); leakage in each state within 1.5 % above 0.1 pW and
  cell_leakage_power within 0.5 %; mux2's two S groups (judged on the left-out library): at each group's own side state
  the worst table is 4 to 47 % of its delay bound, at the other group's side state 647 to 4928 %, so swapped side
  states are caught.
- **Fit**: every power table's minimax fit is within 0.29 of the power bound at its own points; cell_fall's within
  0.87 of its wider bound, cell_rise 0.52, the transitions 0.66 (the reports' fit sections).
- **Numerical convergence** (run: `NumericalConvergence.ProductValuesMatchAFixedPointOneTenthPicosecondStep`; the six
  cells taking in turn tt_n55C_1v80 and tt_125C_1v80, 6 points an arc): the worst difference from the 0.1 ps step, as
  a fraction of its tolerance: 0.231 (cell_rise), 0.460 (cell_fall), 0.920 (rise_transition), 0.861
  (fall_transition), 0.263 and 0.114 (the energies of the input's rise and fall).
- **Faults** (run: `Faults.*` in `make test`; the gate and corner that caught each):
  - rise and fall swapped in the writer — the kit-median gate at tt_025C_1v80 (cell_rise median 42.8 %, cell_fall
    90.1 %) and the unseen-point gate there (cell_fall off by 242 ps against 4 ps);
  - capacitance written in fF under a pF header — the kit-median gate at tt_025C_1v80 (pin capacitance median
    89257 %);
  - timing sense inverted — the unseen-point gate at tt_025C_1v80;
  - temperature ignored (no `.temp`) — the unseen-point gate at tt_n40C_1v80 (cell_rise off by 86.3 ps against
    15.3 ps) and at tt_125C_1v80 (73.1 ps against 7.3 ps); every table type misses at both;
  - process section ignored — the unseen-point gate at ss_025C_1v80 (cell_rise off by 70.1 ps against 14.6 ps) and
    at ff_025C_1v80 (50.4 ps against 8.6 ps);
  - nfet channel length doubled in the netlist — the twin gate (netgen property error on l);
  - ½·C·V² not subtracted from the output-pin energy — the kit-median gate at tt_025C_1v80 (rise_power median 59.9 %,
    fall_power 90.7 %) and, at tt_125C_1v80 where nothing is left out, the unseen-point power gate (rise_power off by
    275.3 fJ against 14.1 fJ, fall_power 275.3 fJ against 13.8 fJ);
  - mux2's S groups' side states swapped — the unseen-point comparison of each group with the reference at its
    declared side state, at tt_025C_1v80 on the left-out library (negative_unate cell_fall off by 308.7 ps against
    22.0 ps; positive_unate cell_rise off by 230.0 ps against 9.0 ps). The kit median does not catch it: cell_rise
    moves from 15.5 % to 18.8 %, cell_fall from 21.7 % to 22.4 %;
  - nand2's series nfets swapped (B next to Y) — the twin gate: netgen finds "Netlists match uniquely." but "Top
    level cell failed pin matching." (A and B swapped), so the match is not unique.
  - dff's clock-to-output delay measured from the clock's falling edge before the edge under test (this release's
    run of `Faults.ClockToQFromTheFallingEdgeIsCaught`) — the kit-median gate at tt_025C_1v80 (cell_rise median
    323.6 %, cell_fall 238.5 %) and the sequential reference (cell_rise at 0.03208 ns, 0.007331 pF 1.087 ns against
    0.334 ns, a bound of 16.7 ps);
  - setup_rising and hold_rising swapped in the writer — the kit-median gate at tt_025C_1v80 (setup_rising median
    176.5 %, hold_rising 238.3 %) and the sequential reference's constraint comparisons;
  - rise_constraint and fall_constraint swapped in the writer — the kit-median gate and the sequential reference
    (`Faults.RiseAndFallConstraintSwappedInTheWriterAreCaught`);
  - the degrade percent read as a fraction — its test is not run by CI (UNMET.md); on a development run of the patched
    copy at tt_025C_1v80 the sequential reference found setup_rising 14 to 58 ps low and hold_rising fall_constraint
    56 and 103 ps low against 3 ps.
- **Unseen points, flip-flop** (run: `UnseenSequentialGate.EveryBuiltFlipFlopMeetsItsBoundsAgainstTheIndependentReference`,
  dff at tt_025C_1v80): clock-to-output at 4 off-grid points, the worst 3.36 ps (cell_rise at 0.9055 ns, 0.0919 pF,
  against a bound of 56.4 ps); setup_rising and hold_rising at 3 off-grid points a table, the worst 1.74 ps
  (hold_rising fall_constraint at CLK 0.01392 ns, D 1.436 ns) against 3 ps; min_pulse_width the worst 2.74 ps (the
  low pulse at CLK 0.01392 ns) against 3 ps; the reference's searches took 11 to 17 probes each.
- **CI.** This release's `.ci/run` on a clean clone ran after this README was written: its time is in the issue's
  closing note. Before it, on this release's machine, the previous release's commit (ab62126) took 34 min 44 s
  (`.ci/run`, clean clone, empty HOME, `taskset -c 4,5`: the sample's run 685.5 s, ctest 1234.9 s, 533 tests); this
  release's sample with dff at tt_025C_1v80 and ff_025C_1v80 took 805.5 s with 4 workers (`taskset -c 0-3`), 699.9 s
  of it dff's constraint searches (373 s and 327 s), which is why CI's sample keeps dff at tt_025C_1v80 alone; ctest
  on the sample as committed took 1155.5 s with 4 workers.

## Layout

```
src/kit/       cell list, corner file, netlists, model files, the kit Liberty header and catalogue, strict numbers,
               Magic's extraction of a twin's layout (the extracted class)
src/deck/      fills templates/ into decks; settle windows and max step; the flip-flop's decks (flop_decks)
src/run/       job pool, run folders, cache (nested includes), ngspice batch invocation, process runner, step retries
src/measure/   .measure output -> named values, one transient at a time; analysis time; arc names
src/arcs/      one unit an arc kind: truth table, leakage, pin capacitance, combinational delay (probe, sweep, fit),
               internal power (pin energies, power tables); the flip-flop's arcs (sequential) and the constraint
               search (constraint_search)
src/fit/       bilinear interpolation, Eigen least-squares and minimax (Lawson) table fits
src/liberty/   Liberty groups, reader, writer, library builder and its checks, function syntax
src/check/     gates: twin (Magic, netgen), OpenSTA (read, path, counter), Yosys (per cell, design, counter), kit
               median (with the wider bounds), unseen points
src/cli/       the main job's orchestration, the flip-flops' stages (flop_stages), merge, main
templates/     *.sp deck templates, one per arc kind (and the sweeps' point blocks)
tcl/           Magic and OpenSTA scripts
tools/         bench.sh (make bench), classes.sh (make classes)
ci/            sample.txt, CI's fixed sample; sample_extracted.txt, the extracted class's
cells/         the netlists and the cell lists: cells.txt (the release), cells_plain.txt, cells_extracted.txt
reports/       the sample's reports; classes/, the reports of make classes and their medians side by side
tests/unit/    GoogleTest, one folder a stage; tests/cases/ inputs the project writes; tests/faults/ the fault patches
```
