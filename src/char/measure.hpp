// Reader of the characteriser's ngspice logs. Each deck of deck.hpp echoes one line a
// point, starting "wc arc", "wc capacitance" or "wc leakage". A log is refused whole
// for an ngspice error or failed measure, a line that does not parse, a point given
// twice or missing, or an output that did not settle at its rail.
#pragma once

#include <string>
#include <vector>

#include "bench/corners.hpp"
#include "char/cell.hpp"
#include "char/grid.hpp"

namespace wc::characterisation {

// Values by slew (rows) and load (columns)
using Table = std::vector<std::vector<double>>;

// One side state and input edge of an arc over the grid
struct Sweep {
  Table delay;       // s, 50 % in to 50 % out
  Table transition;  // s, 20 % to 80 % of the output
  Table energy;      // J from the supplies, less leakage and the load's charge where they gave it
};

struct ArcResult {
  int arc = 0;
  std::vector<Sweep> rise;  // input rising, one a side state
  std::vector<Sweep> fall;
};

// A settled output lies within this share of the supply from its rail
constexpr double kSettledShare = 0.1;

ArcResult read_arc_log(const std::string& log, const std::string& file, const Description& description, int arc,
                       const Grid& grid, const bench::Corner& corner);

// The largest charge over swing of each input over its side states and both edges, in F
struct PinCapacitance {
  std::string pin;
  double capacitance = 0;
};
std::vector<PinCapacitance> read_capacitance_log(const std::string& log, const std::string& file,
                                                 const Description& description, const bench::Corner& corner);

// Leakage of one input state, counted over every source
struct Leakage {
  std::string when;
  double all = 0;       // W, every source: supplies and inputs
  double supplies = 0;  // W, VPWR, VPB, VGND and VNB alone
  double output = 0;    // V, the output's level in that state
};
std::vector<Leakage> read_leakage_log(const std::string& log, const std::string& file, const Description& description,
                                      const bench::Corner& corner);

std::string read_text(const std::string& path);

}  // namespace wc::characterisation
