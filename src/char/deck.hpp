// ngspice decks of the characteriser. One deck handles one cell, one job and one corner:
// an arc over the whole slew and load grid, each input's capacitance, or the leakage of
// every input state. It loads the kit's models once and steps through its points with
// alterparam and reset, on one thread, and echoes one line a point for measure.hpp.
#pragma once

#include <string>

#include "bench/corners.hpp"
#include "char/cell.hpp"
#include "char/grid.hpp"

namespace wc::characterisation {

// A job is "arcN" for the description's arc N (from 0), "capacitance" or "leakage"
struct Job {
  enum class Kind { arc, capacitance, leakage } kind = Kind::arc;
  int arc = 0;
  std::string name() const;
};
Job parse_job(const std::string& text);

// The kit's combined device models at the corner's process, as signoff simulates them;
// pdk_root is the folder that holds sky130A
std::string model_header(const bench::Corner& corner, const std::string& pdk_root);

// Leakage is taken at this gmin (S), far below ngspice's default of 1e-12, whose
// conductance across each junction would add picowatts that no device leaks.
constexpr double kLeakageGmin = 1e-15;

// Settling allowance after an input edge: a fixed part and a resistance times the load
constexpr double kSettleFixed = 0.5e-9;    // s
constexpr double kSettleResistance = 40e3;  // Ohm

std::string deck(const Description& description, const Grid& grid, const bench::Corner& corner, const Job& job,
                 const std::string& netlist, const std::string& pdk_root);

}  // namespace wc::characterisation
