// The test code's own SPICE reference: an independent path from the project's
// inputs to delays and slews, sharing nothing with the product but the
// netlist and the kit. It has its own readers of the corner file, the cell
// list and the netlist's .subckt line, its own decks (the kit's full .lib
// section, never tockchar's templates or reduced model set), its own ngspice
// launch, its own reading of ngspice's output and its own cache. It includes
// nothing from src/run, src/measure, src/deck, src/kit or src/fit.
//
// The thresholds are the specification's values, typed here on purpose (the
// reference does not read the kit header tockchar reads): delay at 50 % of the
// supply on both sides, output slew between 20 % and 80 %, slew_derate 1, so an
// input slew s is a full ramp of s / 0.6.
//
// Every failure throws std::runtime_error naming the file or the deck: a
// missing ngspice or sha256sum, a missing file, a garbled input line, a failed
// measure, non-convergence, an unsettled output, a non-zero exit. Nothing is
// ever defaulted.
//
// Power (simulate_arc_energy, simulate_pin_energy, arc_power, input_pin_power,
// simulate_leakage) follows the specification's conventions, typed here again:
//  - Arc energy (Liberty internal_power rise_power / fall_power on the output
//    pin, related_pin the switching input, indexed by input slew and output
//    load), for the output's edge:
//        (E_VPWR + E_VPB) - 1/2 C_L V^2 - E_pin
//    E_VPWR and E_VPB the energy V * integral(I) delivered by each supply over
//    a window holding the whole edge (from the start of the input ramp until
//    everything has settled), C_L the external load, V the supply, and E_pin
//    the E_VPWR + E_VPB of a toggle of the same input pin, with the same input
//    edge and slew, that leaves the output unchanged, averaged over the side
//    states (assignments of the other inputs) that hold the output; E_pin = 0
//    when no side state holds it (inverters). rise_power is the output's rising
//    edge, fall_power its falling edge; so at a heavy load rise_power is about
//    +1/2 C_L V^2 and fall_power about -1/2 C_L V^2.
//  - Input-pin power (internal_power on an input pin, rise_power / fall_power
//    indexed by input slew only, no related_pin): the raw E_VPWR + E_VPB of a
//    toggle of that pin (rise_power on its rising edge, fall_power on its
//    falling edge) that switches no output, in the first such side state with
//    the other inputs as low as possible (in sorted pin order, the first pin
//    the most significant, 0 before 1): for mux2 pin A0, A1=0 S=1; for S,
//    A0=A1=0. The output is unloaded in these toggles (and in E_pin above):
//    the figure is indexed by slew alone.
//  - Leakage, per input state: the total power delivered into the cell,
//    V_VPWR I_VPWR + V_VPB I_VPB + sum over the inputs of V_in I_in (input
//    sources at their levels), which by KCL is V (-I_VGND - I_VNB) with
//    ngspice's sign (checked). DC operating point at gmin = 1e-15 S (the
//    default 1e-12 S would add 1.8 pA across every junction, as much as the
//    cell's own leakage). cell_leakage_power is the mean over the states.
//  - Units: energy in pJ (pF x V^2), leakage in nW, slews in ns (20-80 %,
//    slew_derate 1, so a full ramp is slew / 0.6), loads in pF.
//
// The energy integral is the reference's own, not ngspice's `.measure INTEG`
// (which the product uses): each supply pin is fed through a 0 V sense
// source, and a current-controlled current source (an F element, gain 1)
// pours that same current into a 1 pF meter capacitor held at 0 V by `.ic`
// at the operating point, so the meter's voltage in V is the charge the
// supply has delivered since t = 0 in pC, and the energy over a window is
// V x (difference of two `FIND v(meter) AT=` values), in pJ, exact for a
// constant supply. Why in the circuit rather than a printed waveform
// integrated here: the meter is integrated by ngspice's own integration
// method at every accepted time point (for a capacitor driven by a current
// source that is exactly the trapezoid rule on the currents ngspice solved),
// whereas a printed waveform is interpolated onto a fixed grid and would be
// megabytes a deck in the cache; the meter needs only two numbers a window.
// Settledness (each window, each supply): the energy over the window's last
// quarter is at most 1e-3 of the window's whole E_VPWR + E_VPB, or at most
// 1e-4 pJ; a window that fails both throws. The floor sits above the static
// leakage over a quarter window (about 1e-8 pJ at 25 C, 1e-6 pJ at 125 C)
// and above a subthreshold tail that never quite ends: a NAND's A rising
// with B=0 keeps charging the node between its nfets through A's nfet,
// about 1e-5 pJ a quarter window at 0.5 ns slew; it is far below an edge
// that switches a load.
#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace tockchar::testing_support::reference {

// ---- the project's inputs (formats: README "Inputs") ----

struct Corner {
  std::string name;     // e.g. tt_025C_1v80
  std::string kit;      // e.g. sky130A, a folder under $PDK_ROOT
  std::string process;  // tt, ss or ff: the section of the kit's combined models
  double voltage = 0;   // V
  double temperature = 0;  // degrees C
};

// A sequential cell's state, the cell list's token STATE=ff(CLOCK,NEXT):
// Liberty's ff ("STATE","STATE_N") { clocked_on : CLOCK; next_state : NEXT; }.
struct FlipFlop {
  std::string state, state_n;  // IQ, IQ_N (the state's name with _N)
  std::string clocked_on;      // CLK
  std::string next_state;      // D
};

struct Cell {
  std::string name;     // the subcircuit name
  // The netlist the reference simulates: class plain, the listed file,
  // resolved against the cell list's folder; class extracted (netlist '-'),
  // the one the product characterised, <out_dir>/netlists/<name>.spice.
  std::string netlist;
  std::string twin;     // the kit cell with the same devices
  std::vector<std::pair<std::string, std::string>> outputs;  // (pin, Liberty function), in list order
  std::string netlist_class = "plain";  // the class column: plain or extracted
  // The ff token: a flop. The combinational reference paths and gates leave
  // such a cell out, by this field (support/reference_sequential.h and the
  // sequential gates judge it).
  std::optional<FlipFlop> ff;
  // The ff token as written (empty or one entry); kept for the tests that
  // read it so, `ff` is the parsed form.
  std::vector<std::string> flip_flops;
};

// `name kit process voltage temperature [header]`: five or six columns, the
// sixth (the header Liberty's name) ignored. '#' starts a comment. Throws
// "file:line: what" on a garbled line, an unknown process or a non-numeric
// number, and when the file is missing or holds no corner.
std::vector<Corner> read_corner_file(const std::string& path);
const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name);  // throws when absent

// `name netlist twin class OUT=function... [STATE=ff(CLOCK,NEXT)]` (the
// product's format, README "Inputs"). Throws "file:line: what" as above, and
// on: a class other than plain or extracted; class plain with netlist '-' or
// class extracted with any other netlist; no OUT=function; an ff token that
// does not parse, is not last, or names one pin twice, the state itself or an
// output as its clock or data pin. `out_dir` is the run's output folder
// (out/lib): an extracted cell's netlist is <out_dir>/netlists/<name>.spice.
std::vector<Cell> read_cell_list(const std::string& path, const std::string& out_dir);
// The same with out_dir = gate_support.h's out_lib_dir() ($TOCKCHAR_OUT_DIR,
// else out/lib).
std::vector<Cell> read_cell_list(const std::string& path);
const Cell& find_cell(const std::vector<Cell>& cells, const std::string& name);  // throws when absent

// The pins of `.subckt <cell> ...` in `netlist`, in order, with '+'
// continuation lines joined; names compared without regard to case, pins
// returned as written. Throws when the file or the subcircuit is missing.
std::vector<std::string> subckt_pins(const std::string& netlist, const std::string& cell);

// ---- the kit ----

// $PDK_ROOT/<kit>/libs.tech/combined/sky130.lib.spice; throws when PDK_ROOT is
// unset or the file is missing.
std::string full_model_library(const Corner& corner);
// The .spiceinit written beside every deck: the kit's ngspice settings.
const std::string& spiceinit_text();

// ---- one cell arc at one corner ----

struct Arc {
  std::string input;   // the switching input pin
  std::string output;  // the measured output pin
  std::map<std::string, bool> side_inputs;  // every other input pin: true held at the supply, false at 0
};

struct Point {
  double slew;  // input slew, ns (20-80 %)
  double load;  // output load, pF
};

struct ArcPoint {
  double delay_in_rise, slew_in_rise;  // ns, for the input's rising edge
  double delay_in_fall, slew_in_fall;  // ns, for the input's falling edge
  bool output_falls_on_input_rise;
};

// One deck and one transient for all points, one circuit each (own input
// source, cell instance, side-input sources and load); the kit's full
// `.lib ... <process>` section, `.temp` and supply from the corner. Throws when
// a pin of the .subckt line is neither a supply pin (VPWR, VPB, VGND, VNB),
// the arc's input or output, a side input, nor another output of the cell;
// when a side input is missing; when the output has not settled within 1 % of
// a rail before each input edge, or does not switch.
std::vector<ArcPoint> simulate_arc(const Corner& corner, const Cell& cell, const Arc& arc, const std::vector<Point>& points);

// ---- power ----

// One input assignment: pin -> level (true at the supply, false at 0).
using SideState = std::map<std::string, bool>;

// A deck the reference runs, with the measures it reads: built and read
// apart so a test can feed it a changed output or changed values.
struct EnergyDeck {
  std::string name;   // names the deck in messages
  std::string text;   // the complete deck, as run_deck takes it
  std::vector<std::string> measures;
  double vdd = 0;                  // V
  std::vector<double> slews, loads;  // ns, pF: one circuit each, in order
  std::string output;              // the arc's output (arc decks), empty for pin decks
  std::vector<std::string> outputs;  // every output pin present in each circuit (pin decks check them all)
  bool pin_deck = false;           // true: the outputs must hold; false: the arc's output must switch
};

struct ArcEnergy {
  // E_VPWR + E_VPB over each window, pJ; the parts beside.
  double energy_in_rise = 0, energy_in_fall = 0;
  double vpwr_in_rise = 0, vpb_in_rise = 0, vpwr_in_fall = 0, vpb_in_fall = 0;
  bool output_falls_on_input_rise = false;
};

// One deck, one transient (1 ps maximum step), one circuit a point (own
// supply and sense sources, meters, input, side inputs, cell and load), each
// with its own input schedule: the input rises at t_rise = 1 ns and falls at
// t_fall, each level held 8 ns + 2 ramps (simulate_arc's hold) + 100 ns per
// pF of load after its ramp; the rising edge's window is [t_rise, t_fall],
// the falling edge's [t_fall, t_stop].
// Throws as simulate_arc does (pin roles, an output not settled within 1 % of
// a rail before each edge, an output that does not switch), and when a window
// has not settled (above).
std::vector<ArcEnergy> simulate_arc_energy(const Corner& corner, const Cell& cell, const Arc& arc,
                                           const std::vector<Point>& points);
EnergyDeck arc_energy_deck(const Corner& corner, const Cell& cell, const Arc& arc, const std::vector<Point>& points);
std::vector<ArcEnergy> arc_energies(const EnergyDeck& deck, const std::map<std::string, double>& measures);

struct PinEnergy {
  double slew = 0;                         // ns
  double energy_rise = 0, energy_fall = 0;  // pJ, E_VPWR + E_VPB on the input's rising and falling edge
  double excursion = 0;  // the outputs' largest move off their rail in the run, a fraction of V
};

// The input toggles in `side_state` (every other input pin, as Arc's
// side_inputs); every output of the cell carries `load` pF (0 by default:
// open, as the conventions use it). Throws when a window has not settled, or
// an output is not within 1 % of a rail before the first edge, or switches:
// crosses 50 % of V anywhere in the run, or is not back within 1 % of its
// rail before the falling edge and at the end. Not 10 % of V: an unloaded
// output moves further than that by feedthrough alone (nand2's Y, A toggling
// with B=0 at 0.01 ns slew: 11 % down on A's fall, 13 % above the supply on
// its rise); `excursion` reports the move.
std::vector<PinEnergy> simulate_pin_energy(const Corner& corner, const Cell& cell, const std::string& input,
                                           const SideState& side_state, const std::vector<double>& slews,
                                           double load = 0);
EnergyDeck pin_energy_deck(const Corner& corner, const Cell& cell, const std::string& input, const SideState& side_state,
                           const std::vector<double>& slews, double load = 0);
std::vector<PinEnergy> pin_energies(const EnergyDeck& deck, const std::map<std::string, double>& measures);

// The reference's own evaluator of the Liberty function syntax the cell list
// uses: pin names, !, &, |, parentheses (precedence ! over & over |). Throws
// on any other character, an unbalanced or empty expression, or a pin absent
// from `values`.
bool evaluate_function(const std::string& function, const SideState& values);

// The cell's input pins: the .subckt pins that are neither supply pins
// (VPWR, VPB, VGND, VNB) nor outputs of the cell list, sorted (std::string
// order).
std::vector<std::string> input_pins(const Cell& cell);
// Every assignment of the input pins other than `input`, lowest first: the
// first pin in sorted order the most significant bit, 0 before 1.
std::vector<SideState> side_states(const Cell& cell, const std::string& input);
// The side states in which toggling `input` leaves `output`'s function
// unchanged, in side_states order.
std::vector<SideState> holding_side_states(const Cell& cell, const std::string& output, const std::string& input);
// The first side state in which toggling `input` switches no output of the
// cell; none for an inverter.
std::optional<SideState> input_pin_side_state(const Cell& cell, const std::string& input);

struct ArcPower {
  // Indexed by the output's edge, pJ (the convention above).
  double rise_power = 0, fall_power = 0;
  // The terms: E_VPWR + E_VPB of the output's rising / falling edge, and the
  // mean E_pin of the same input edge over the holding side states (0 when
  // none); 1/2 C_L V^2 is the third.
  double energy_out_rise = 0, energy_out_fall = 0;
  double pin_out_rise = 0, pin_out_fall = 0;
  double half_cv2 = 0;
  bool output_falls_on_input_rise = false;
};

// simulate_arc_energy at the points, and simulate_pin_energy (unloaded) at
// their slews in every side state holding arc.output (from the cell list's
// function, by evaluate_function), combined by the convention.
std::vector<ArcPower> arc_power(const Corner& corner, const Cell& cell, const Arc& arc, const std::vector<Point>& points);

// Input-pin power: simulate_pin_energy in input_pin_side_state (rise_power =
// energy_rise, fall_power = energy_fall). Throws when no side state holds
// every output (an inverter has no input-pin power).
std::vector<PinEnergy> input_pin_power(const Corner& corner, const Cell& cell, const std::string& input,
                                       const std::vector<double>& slews);

struct LeakageState {
  std::string when;  // e.g. "A&!B", pins sorted
  double power = 0;  // nW
  // The parts, A (ngspice's values through 0 V sense sources, positive into
  // the cell for VPWR, VPB and the inputs, out of it for VGND and VNB).
  double i_vpwr = 0, i_vpb = 0, i_vgnd = 0, i_vnb = 0;
};

struct Leakage {
  std::vector<LeakageState> states;  // every input state, lowest first (as side_states)
  double mean = 0;                   // nW, cell_leakage_power
};

// One deck: one circuit a state (own supplies, sense sources, input sources,
// cell, outputs open), one DC operating point (a one-step .dc of a dummy
// source, so the measures read it), gmin 1e-15. Throws when an output is not
// within 10 % of V of its function's level, or KCL does not hold within
// 1e-3 of the currents plus 1e-16 A.
Leakage simulate_leakage(const Corner& corner, const Cell& cell);

// ---- decks, ngspice and its output ----

// Wraps `body` with `.option num_threads=1`, `.temp <corner>`, the full
// `.lib <library> <process>` and `.include <netlist>`, runs it and returns the
// named measures. `name` names the deck in messages.
std::map<std::string, double> run_measure_deck(const Corner& corner, const std::string& netlist, const std::string& body,
                                               const std::vector<std::string>& measures,
                                               const std::string& name = "measure deck");

// Runs `deck` (complete text; every .include/.lib path in it absolute; must
// set `.option num_threads=1` and `.temp`) with `ngspice -b deck.sp` in a fresh
// run folder under the system temporary folder, beside spiceinit_text(), or
// takes a cached successful output; returns the named measures. `name` names
// the deck in every message.
std::map<std::string, double> run_deck(const std::string& name, const std::string& deck,
                                       const std::vector<std::string>& measures);

// Reads ngspice's output: every measure present exactly once with a finite
// value; throws (naming `deck_name`) on a non-zero status, a failed measure
// ("failed", "out of interval", "Error: measure"), a non-convergence message,
// an "Error" line, or a measure line whose value does not parse.
std::map<std::string, double> read_measures(const std::string& output, int status, const std::string& deck_name,
                                            const std::vector<std::string>& measures);

// ---- the cache ----

// <TOCKCHAR_BINARY_DIR>/reference-cache
std::string cache_dir();
// The cache entry of a key: cache_dir()/<key>.reference.log, ngspice's whole
// output of a successful run (never of a failed one).
std::string cache_path(const std::string& key);

struct ReachedFile {
  std::string path;     // absolute, lexically normal
  std::string section;  // the .lib section followed, empty for a whole file (.include)
};

// Every file `deck` reaches through .include and .lib lines, recursively, each
// (file, section) once, in the order first reached. Throws when a reached file
// or section is missing, or a path in the deck itself is relative.
std::vector<ReachedFile> reached_files(const std::string& deck);

// SHA-256 (sha256sum) of the length-framed deck text, .spiceinit text, and the
// path, section and content digest of every reached file.
// `simulator` is the ngspice's version text (simulator_version): another
// build of ngspice misses the cache.
std::string cache_key(const std::string& deck, const std::string& spiceinit, const std::string& simulator = "");
// `ngspice -v`'s lines that name ngspice (a name without '/' is looked up on
// PATH); memoised a process. Throws when it cannot be run or names no version.
std::string simulator_version(const std::string& ngspice);

// The SHA-256 of one file's contents, by sha256sum; memoised within the
// process on (path, size, modification time).
std::string file_digest(const std::string& path);

}  // namespace tockchar::testing_support::reference
