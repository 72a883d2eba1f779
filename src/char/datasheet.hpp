// One-page datasheet of a characterised cell: function, pins, area, drawing, g and p by
// hand and by fit, the held-out error, leakage over every source and input capacitance
// beside the kit's counterpart, and the output swing.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/cell.hpp"
#include "char/fit.hpp"
#include "char/liberty.hpp"
#include "char/measure.hpp"

namespace wc::characterisation {

// One corner's figures of the cell and of its counterpart
struct CornerFigures {
  std::string corner;
  std::string library_file;
  liberty::Library library;
  liberty::CellFit fit;
  std::string leakage_log, counterpart_leakage_log, counterpart_capacitance_log;
  std::vector<Leakage> leakages, counterpart_leakages;
  std::vector<PinCapacitance> counterpart_capacitances;
};

struct HandEffort {
  double logical_effort = 0;
  double parasitic_delay = 0;
  bool driven = false;  // a data input that the module drives through wc_inv_2
};

struct DatasheetInputs {
  std::string cell, counterpart;
  std::string summary;  // the schematic's first comment
  Description description;
  double area = 0, counterpart_area = 0;  // um2
  double tau_ps = 0;
  double fit_slew_ns = 0;  // the input slew of the fit's tables
  std::string effort_file;
  std::map<std::string, HandEffort> hand;  // by input, the means of both edges
  std::vector<CornerFigures> corners;
  std::string command;
};

// g and p of each input from a datasheets/CELL.effort file
std::map<std::string, HandEffort> read_effort(const std::string& text, const std::string& file);

// The first comment of a CDL file, less the cell's name: "propagate cell, Y = !(A ^ B)."
std::string schematic_summary(const std::string& text, const std::string& cell, const std::string& file);

std::string datasheet(const DatasheetInputs& inputs);

}  // namespace wc::characterisation
