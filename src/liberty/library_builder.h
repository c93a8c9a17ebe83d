// From characterised numbers to a Liberty library: header attributes taken
// from the kit's hd library, cells from tockchar's own runs.
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "fit/bilinear.h"
#include "liberty/group.h"

namespace tockchar::liberty {

struct TimingArcData {
  std::string related_pin;
  std::string timing_sense;   // derived from the simulated truth table
  std::string timing_type = "combinational";
  std::string template_name;  // the kit's lu_table_template, e.g. del_1_7_7
  fit::Table2 cell_rise, cell_fall, rise_transition, fall_transition;
};

// Input-pin internal power: energy of a toggle of the pin that leaves the
// outputs unchanged, by input slew (library energy units:
// capacitive_load_unit x voltage_unit^2).
struct InputPowerData {
  std::string template_name;  // the kit's power_lut_template, e.g. power_inputs_1
  std::vector<double> index_1;
  std::vector<double> rise_power, fall_power;  // one a slew of index_1
};

// A flip-flop's state: Liberty's ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }.
struct FlipFlopData {
  std::string state, state_n, clocked_on, next_state;
};

// One constraint timing group on a data pin (setup_rising or hold_rising).
// Each table carries its OWN index_1 (related pin's, CLK's, slew) and index_2
// (constrained pin's, D's, slew), written in the table; they need not be the
// template's.
struct ConstraintData {
  std::string related_pin;    // CLK
  std::string timing_type;    // "setup_rising" or "hold_rising"
  std::string template_name;  // the twin's, e.g. vio_3_3_1 (variable_1 related_pin_transition,
                              // variable_2 constrained_pin_transition)
  double violation_delay_degrade_pct = 0;  // the criterion used, read from the twin
  fit::Table2 rise_constraint, fall_constraint;
};

// min_pulse_width on the clock pin: rise_constraint the high pulse,
// fall_constraint the low pulse, by the clock's slew (its own index_1).
struct PulseWidthData {
  std::string related_pin;         // CLK
  std::string related_output_pin;  // Q
  std::string template_name;       // constraint_3_0_1 (variable_1 related_pin_transition)
  double violation_delay_degrade_pct = 0;
  std::vector<double> index_1;
  std::vector<double> rise_constraint, fall_constraint;  // high pulse, low pulse
};

struct InputPinData {
  std::string name;
  double rise_capacitance = 0, fall_capacitance = 0;  // library units
  double max_transition = 0;
  std::optional<InputPowerData> power;  // written when set (no when, no related_pin, as the twins have)
  bool clock = false;  // writes clock : "true" (and "false" on the other pins of a sequential cell)
  std::vector<ConstraintData> constraints;
  std::optional<PulseWidthData> min_pulse_width;
};

// Output-pin internal power for one related pin: rise_power for the output's
// rising edge, fall_power for its falling edge, by input slew and output load.
struct InternalPowerData {
  std::string related_pin;
  std::string template_name;  // the kit's power_lut_template, e.g. power_outputs_1
  fit::Table2 rise_power, fall_power;
};

struct OutputPinData {
  std::string name;
  std::string function;
  double max_capacitance = 0;
  std::optional<double> max_transition;  // written when set
  std::vector<TimingArcData> arcs;
  std::vector<InternalPowerData> power;
};

struct LeakageData {
  std::string when;
  double value = 0;  // library leakage_power_unit
};

struct CellData {
  std::string name;
  double area = 0;  // um^2, from the twin's LEF
  std::vector<InputPinData> inputs;
  std::vector<OutputPinData> outputs;
  std::vector<LeakageData> leakage;
  std::optional<FlipFlopData> ff;  // a sequential cell's state
};

// Header attributes copied, by their Liberty names, from the kit library.
const std::vector<std::string>& header_attribute_names();

// The corner a library is written for: it names the operating_conditions
// group and sets nom_voltage, nom_temperature, the group's voltage and
// temperature, and the voltage_map of the power pins (the kit header's pins
// at a non-zero voltage; ground pins stay at 0).
struct OperatingPoint {
  std::string name;  // tt_025C_1v80
  double voltage = 0, temperature = 0;
};

// `kit_library` is the parsed hd library; its cells are not copied. Without
// `corner` the kit header's own operating conditions are kept.
Group build_library(const Group& kit_library, const std::string& name, const std::vector<CellData>& cells,
                    const std::optional<OperatingPoint>& corner = std::nullopt);

// The checks OpenSTA does not make: every cell has pg_pin VPWR VGND VPB VNB,
// each pg_pin's voltage_name has a voltage_map, related power/ground pins
// exist, and no capacitance, transition, leakage, area or limit is negative
// (cell_rise/cell_fall may be: a slow ramp into a light load can switch the
// output before the input crosses its threshold; the kit's own tables hold
// such values; so may setup and hold constraints, a min_pulse_width may not),
// an ff group has its two names, clocked_on and next_state, and a constraint
// table's values fit its own index_1 (and index_2). Throws LibertyError naming
// the cell and attribute.
void validate_library(const Group& lib, const std::string& where);

}  // namespace tockchar::liberty
