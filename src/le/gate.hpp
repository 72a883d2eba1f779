// Logical effort g and parasitic delay p of a cell's inputs from its CDL
// widths, by the rules of the lecture "Path delay optimization" ("Logic gate
// propagation delay model", "Deciding on resistances/scaling", "Parasitic
// capacitances", "Model for a non-inverting gate").
#pragma once

#include <array>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"

namespace wc::le {

// Figures of a 1 um wide device: effective switching resistance in kOhm um,
// gate and drain capacitance in fF/um. A device W um wide has R / W and C W.
struct Devices {
  double nfet_resistance = 0;
  double pfet_resistance = 0;
  double nfet_gate = 0;
  double pfet_gate = 0;
  double nfet_drain = 0;
  double pfet_drain = 0;

  // The lecture's device: pfet twice the nfet's resistance, every capacitance 1, so p_inv = 1
  static Devices lecture();
  // Refuses a figure that is not positive
  void validate() const;
  // pfet width over nfet width for equal resistance
  double width_ratio() const { return pfet_resistance / nfet_resistance; }
  // Input capacitance of the reference inverter, nfet 1 um and pfet width_ratio um
  double reference_input() const { return nfet_gate + width_ratio() * pfet_gate; }
  double parasitic_inverter() const { return (nfet_drain + width_ratio() * pfet_drain) / reference_input(); }
  // R C of the reference inverter driving a copy of itself, kOhm fF = ps
  double time_constant() const { return nfet_resistance * reference_input(); }
  // The lecture's delay unit: the 50 % delay of that step, ln 2 R C
  double tau() const;
};

enum Edge { rise = 0, fall = 1 };
const char* edge_name(Edge edge);

// g and p from one input to one output for each output edge, and their mean.
struct Effort {
  std::string input;
  std::string output;
  bool driven = false;  // a diffusion input, quoted with the driver inverter at the pin
  std::array<double, 2> logical_effort{};
  std::array<double, 2> parasitic_delay{};
  double mean_logical_effort() const { return (logical_effort[rise] + logical_effort[fall]) / 2; }
  double mean_parasitic_delay() const { return (parasitic_delay[rise] + parasitic_delay[fall]) / 2; }
};

// Each path from an output to a supply or an input pin is counted once, up to
// this many paths a net and edge.
constexpr int kMostPaths = 10000;

// g and p of every input to every output of the cell. A diffusion input (the
// data input of a pass device) is quoted for the composite stage "driver
// inverter driving through the pass device", with the driver cell at the pin.
std::vector<Effort> efforts(const cdl::Cell& cell, const Devices& devices, const cdl::Cell& driver);

// Pull-up and pull-down resistance (kOhm), input and output capacitance (fF)
// of a static inverter cell, as the carry chain's model takes them.
struct Inverter {
  std::array<double, 2> resistance{};  // by output edge
  double input = 0;
  double output = 0;
};
Inverter inverter(const cdl::Cell& cell, const Devices& devices);

}  // namespace wc::le
