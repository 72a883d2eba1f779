// The characterisation grid of char/grid.txt: input slews and output loads, the
// fit's slew and loads, the held-out load, and the point that Verilog takes.
#pragma once

#include <string>
#include <vector>

namespace wc::characterisation {

struct Grid {
  std::vector<double> slews;  // ns, 20-80 % of a straight ramp, increasing
  std::vector<double> loads;  // pF, increasing
  int fit_slew = 0;
  std::vector<int> fit_loads;
  int heldout_load = 0;
  int specify_slew = 0;
  int specify_load = 0;
};

// Every key stands once; indices count from 0 and lie in the grid; the fit takes at
// least two loads and not the held-out one. Faults throw cdl::Error with file and line.
Grid parse_grid(const std::string& text, const std::string& file);
Grid read_grid(const std::string& path);

// A finite number that fills the whole word; throws cdl::Error with file and line otherwise
double read_number(const std::string& word, const std::string& file, int line);

// Slew share of a straight ramp between the slew thresholds (20 % to 80 %)
constexpr double kSlewShare = 0.6;

}  // namespace wc::characterisation
