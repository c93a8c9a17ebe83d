// The test code's own SPICE reference for a positive-edge flip-flop (the
// Liberty ff group): CLK->Q, setup_rising, hold_rising, min_pulse_width,
// the clock and data pins' internal power, Q's internal power and leakage per
// when state. Like support/reference_spice.h it shares nothing with the
// product but the netlist and the kit: its own decks (the kit's full
// `.lib ... <process>` section, no `.ic` on the cell, no node name of the
// netlist but in leakage, which reads the internal nodes off the netlist's
// device lines itself), its own bisection, its own reading of the degrade
// criterion. It runs its decks with reference::run_deck (the reference's
// launch, output reading and cache), its searches' probes in SessionProbes
// (not cached), and reads the thresholds from the kit header Liberty through
// src/kit (the specification: "What each DFF entry means").
//
// Every deck holds one circuit a point (own supplies, sources, cell and
// load) in one transient, so several points share one ngspice process. The
// constraint searches' probes run one transient each, one after another, in
// one ngspice process a group of searches (SessionProbes, `ngspice -p`): the
// kit's full `.lib` section takes seconds to load, a probe's transient a
// fraction of one.
// Signals are PWL ramps; a library slew s is a full-swing ramp of
// s * slew_derate / (upper - lower) (the header's slew thresholds).
//
// The flop is put in its old state by a preceding clock pulse, never by `.ic`
// or a node name (an extracted netlist's internal names differ).
//
// The degrade criterion (specification): pct = the twin's
// violation_delay_degrade_pct. A probe passes when its output has its new
// value on the far side of the output threshold at the deadline
//     t(CLK crossing its input threshold) + (1 + pct/100) * reference CLK->Q
// and is beyond 90 % (new value 1) or below 10 % (new value 0) of the supply
// at the end of the run. Reading the level at the deadline, rather than the
// first crossing, means a glitch that crosses and comes back before the
// deadline fails, as it should: its last crossing is late. The reference
// CLK->Q is the flop's CLK->Q at the probe's clock slew and load with D far
// from the edge (clk_to_q, D slew given by the caller). A probe whose flop is
// not in its old state before the probed edge is an error, not a failing
// probe.
//
// Every failure throws std::runtime_error naming the deck, the point and
// what: a bracket not found within its count of steps, a bisection that did
// not close within its count, a precondition not met, a measure missing.
// Nothing is defaulted.
#pragma once

#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "support/reference_spice.h"

namespace tockchar::testing_support::reference {

// The header Liberty's thresholds, fractions of the supply.
struct SeqThresholds {
  double input_rise = 0, input_fall = 0, output_rise = 0, output_fall = 0;
  double slew_lower_rise = 0, slew_upper_rise = 0, slew_lower_fall = 0, slew_upper_fall = 0;
  double slew_derate = 0;
};
// Read through src/kit's header reader; memoised by path. Throws when the
// file is missing or an attribute is absent.
SeqThresholds read_seq_thresholds(const std::string& header_liberty);

// One flop at one corner: the netlist (absolute), its subcircuit and the pins
// of its ff group and output. Every other .subckt pin must be a supply pin.
struct Flop {
  Corner corner;
  std::string netlist, cell;
  std::string clock = "CLK", data = "D", output = "Q";
  SeqThresholds th;
};

// Full-swing ramp of a library slew (ns), rising or falling edge: slew *
// derate / (upper - lower), in seconds.
double ramp_seconds(const SeqThresholds& th, double slew_ns, bool rising);

// ---- CLK->Q ----

struct ClkPoint {
  double clk_slew;  // ns
  double load;      // pF on the output
};
struct ClkToQ {
  double cell_rise = 0, cell_fall = 0;              // ns, CLK threshold to Q threshold
  double rise_transition = 0, fall_transition = 0;  // ns, Q between the slew thresholds / derate
};
// One deck, one circuit a point: D=0, a clock pulse (Q=0), D rises, a
// clock pulse (Q rises: cell_rise), D falls, a clock pulse (Q falls:
// cell_fall). D's edges at `d_slew`, each more than 1 ns plus two ramps
// before the next clock edge. Throws when Q is not within 1 % of its rail
// before each measured edge and at the end.
std::vector<ClkToQ> clk_to_q(const Flop& flop, const std::vector<ClkPoint>& points, double d_slew);

// ---- the bisection ----

// Searches for the least x at which a probe passes, probes passing above
// it. Plain bisection on x. Invariant: probe(fail) failed and probe(pass)
// passed, fail < pass. The bracket: probe `start`; while the last probe
// passes step down, while it fails step up, the step doubling from
// `coarse_step` each time, at most `max_bracket_steps` probes; with a floor,
// a probe passing at `start` (which must equal the floor) ends the search
// there. Then bisect until pass - fail <= tolerance, at most
// `max_bisections` probes.
struct SearchSpec {
  std::string what;            // names the point in every message
  double start = 0;            // ns
  double coarse_step = 0.05;   // ns
  bool floor = false;          // start is the least admissible x
  double tolerance = 1e-4;     // ns (0.1 ps)
  int max_bracket_steps = 12;
  int max_bisections = 40;
};
struct SearchResult {
  double value = 0;  // the least passing x found (= pass at the end), ns
  double fail = 0;   // the greatest failing x, ns (= value when the floor passed)
  int probes = 0;
  bool at_floor = false;
};
// Runs the searches side by side: each round asks every unfinished search
// for its next x and calls `probe` once with all of them (one transient a round);
// `probe` returns one pass/fail a request, in order. Throws, naming the
// search, when a bracket is not found or the bisection does not close within
// its count.
using ProbeBatch = std::function<std::vector<bool>(const std::vector<std::pair<size_t, double>>& requests)>;
std::vector<SearchResult> bisect_all(const std::vector<SearchSpec>& specs, const ProbeBatch& probe);

// ---- the constraints ----

enum class ConstraintKind { setup_rise, setup_fall, hold_rise, hold_fall, pulse_high, pulse_low };
const char* kind_name(ConstraintKind k);

struct ConstraintPoint {
  ConstraintKind kind;
  double clk_slew = 0;  // ns
  double d_slew = 0;    // ns (unused by the pulse widths)
  // pulse widths only: the value the capturing edge takes (the search is run
  // for each and the greater kept by min_pulse_width).
  bool new_value = true;
};
struct ConstraintResult {
  ConstraintPoint point;
  double value = 0;         // ns
  double reference_delay = 0;  // ns, the CLK->Q the criterion scales
  SearchResult search;
};
struct ConstraintSetup {
  double load = 0;            // pF, the smallest index_2 of the delay grid
  double delay_d_slew = 0;    // ns, D slew of the reference CLK->Q (smallest delay index_1)
  double degrade_pct = 10;    // the twin's violation_delay_degrade_pct
  double max_step_ps = 2;
  size_t groups = 2;          // searches run in this many threads (CI has 2 cores)
};
// The reference CLK->Q at each distinct clock slew (one clk_to_q deck), then
// one bisection a point, all side by side (bisect_all): one ngspice process
// (SessionProbes) a group of searches, one transient a round.
std::vector<ConstraintResult> constraints(const Flop& flop, const ConstraintSetup& setup,
                                          const std::vector<ConstraintPoint>& points);

// One probe deck, built and read apart so a test can check the reading: the
// probes' circuits in one transient, and each probe's pass/fail.
struct Probe {
  ConstraintPoint point;
  double x = 0;           // ns: setup s, hold h or pulse width w
  double ref_delay = 0;   // ns
};
struct ProbeDeck {
  std::string name, text;
  std::vector<std::string> measures;
  std::vector<Probe> probes;
  double vdd = 0;
  double out_rise_v = 0, out_fall_v = 0;    // the header's output thresholds, V
  std::vector<double> deadline_after_edge;  // s, per probe (diagnostics)
};
ProbeDeck probe_deck(const Flop& flop, const ConstraintSetup& setup, const std::vector<Probe>& probes);
// Pass/fail per probe; throws when a probe's flop was not in its old state
// before the probed edge.
std::vector<bool> probe_outcomes(const ProbeDeck& deck, const std::map<std::string, double>& measures);

// One ngspice process (`ngspice -p`, commands on its stdin) that runs probes
// one after another on one circuit (the kit's full `.lib` section loaded
// once): the first probe loads its deck's circuit; each probe then `reset`s
// it (a fresh initial state), sets the clock and data sources by `alter @v[pwl] = [ ... ]` (times to 17 digits),
// runs its own transient to its end, reads Q by `meas` (as probe_outcomes)
// and frees the plot. One circuit a transient, not several: circuits in one
// transient share its time steps, so each takes the small steps of every
// other's edges (12 searches in two such decks a round took 173 s). The
// probes must share the load (setup.load). Throws as probe_outcomes, and
// when ngspice cannot start or dies, or a transient stops with "Timestep too
// small" after two retries (maximum step times 0.97, then 0.97^2).
class NgspiceSession;
class SessionProbes {
 public:
  SessionProbes(const Flop& flop, const ConstraintSetup& setup) : flop_(flop), setup_(setup) {}
  std::vector<bool> round(const std::vector<Probe>& probes);  // one transient a probe, in order
  bool one(const Probe& probe);
  int transients() const;
  // Wall time: starting ngspice and loading the circuit; the probes since.
  double load_seconds() const { return load_seconds_; }
  double probe_seconds() const { return probe_seconds_; }

 private:
  Flop flop_;
  ConstraintSetup setup_;
  std::shared_ptr<NgspiceSession> session_;
  int probes_ = 0, transients_ = 0;
  double load_seconds_ = 0, probe_seconds_ = 0;
};

// ---- power and leakage (specification: "What each DFF entry means") ----

struct ClockPinEnergy {
  double clk_slew = 0;             // ns
  double rise = 0, fall = 0;       // pJ, mean over D=Q=0 and D=Q=1
  double rise_q0 = 0, rise_q1 = 0, fall_q0 = 0, fall_q1 = 0;  // the parts
};
struct DataPinEnergy {
  double d_slew = 0;          // ns
  double rise = 0, fall = 0;  // pJ, CLK low, Q=0
};
struct QPower {
  ClkPoint point;
  double rise_power = 0, fall_power = 0;  // pJ
  double energy_rise = 0, energy_fall = 0, half_cv2 = 0, clock_rise = 0;  // the terms
};
struct EnergySetup {
  double load = 0;   // pF on Q for the pin energies (the smallest delay index_2)
  double d_slew = 0; // ns, D's slew while Q's energies are measured (D settles long before)
  double clk_slew_for_d = 0;  // ns, the clock's slew in the D-pin circuits (CLK only sets Q there)
};
std::vector<ClockPinEnergy> clock_pin_energy(const Flop& flop, const EnergySetup& setup, const std::vector<double>& clk_slews);
std::vector<DataPinEnergy> data_pin_energy(const Flop& flop, const EnergySetup& setup, const std::vector<double>& d_slews);
// Q's internal power: E over the CLK rising edge that raises (lowers) Q,
// minus 1/2 C_L V^2, minus the clock pin's rise energy at that slew.
std::vector<QPower> q_power(const Flop& flop, const EnergySetup& setup, const std::vector<ClkPoint>& points);

struct FlopLeakage {
  std::string when;  // "CLK&D&!Q", the kit's spelling: clock, data, output
  bool clk = false, d = false, q = false;
  double power = 0;  // nW
};
// Two decks. First a transient, one circuit a state: D at the state's Q, a
// clock rise (captures it), the clock falls when the state's CLK is 0, D
// goes to the state's D; 10 ns after the last edge every internal node of
// the cell (internal_nodes) and Q are read. A transient's average current
// does not settle (the latches' internal nodes charge through subthreshold
// currents for microseconds, and the integration's noise is of the order of
// the leakage), so the value comes from the second deck: one DC operating
// point, the sources held at each state's levels, Q open, `.nodeset` of
// every internal node and Q at the transient's voltages; the total power
// into the cell, V_VPWR I_VPWR + V_VPB I_VPB + each input's V I, gmin 1e-15.
// Throws when Q is not within 10 % of the supply of the state's value after
// the transient or at the operating point, when a node the transient held
// within 10 % of a rail is on the other side of half the supply at the
// operating point (another state), or when KCL (VPWR, VPB and the inputs in,
// VGND and VNB out) fails by more than 1e-3 of the currents plus 1e-16 A.
std::vector<FlopLeakage> flop_leakage(const Flop& flop);

// The nodes of `.subckt <cell>` in `netlist` that are not its pins (nor 0),
// lowercased, sorted: read off the device lines (X: the tokens between the
// name and the subcircuit, the last token without '='; M: four; C, R, L, D:
// two), '+' lines joined. Throws when the file or the subcircuit is missing,
// on a device kind it does not read and on a control line inside the block.
std::vector<std::string> internal_nodes(const std::string& netlist, const std::string& cell);

// ---- the kit's own flop, for developing and checking the reference ----

// The subcircuit `cell` cut from $PDK_ROOT/<kit>/libs.ref/sky130_fd_sc_hd/
// spice/sky130_fd_sc_hd.spice into <TOCKCHAR_BINARY_DIR>/reference-netlists/
// <cell>.spice (rewritten only when its text differs, so the reference's
// cache, which keys on the path, keeps its entries). Throws when the kit's
// file or the subcircuit is missing.
std::string kit_subckt_netlist(const std::string& kit, const std::string& cell);

}  // namespace tockchar::testing_support::reference
