// The Liberty writer: one library a corner from the characteriser's measurements.
#pragma once

#include <string>
#include <vector>

#include "bench/corners.hpp"
#include "char/cell.hpp"
#include "char/grid.hpp"
#include "char/measure.hpp"

namespace wc::characterisation {

struct CellResult {
  Description description;
  double area = 0;  // um2, from the LEF's size
  std::vector<ArcResult> arcs;
  std::vector<PinCapacitance> capacitances;
  std::vector<Leakage> leakages;
};

// The table of an arc's output edge over its side states: the largest value at each point
Table slowest(const std::vector<Sweep>& sweeps, Table Sweep::*field);

// The Liberty text of a library named after the corner (wc_CORNER). Throws
// std::invalid_argument for a NaN or infinite figure, a negative delay, slew,
// capacitance or leakage, a grid index that does not increase, or a cell without results.
std::string liberty(const std::vector<CellResult>& cells, const Grid& grid, const bench::Corner& corner,
                    const std::string& generator);

// The area of a LEF macro, from its SIZE line, in um2; a file of many macros names the one
double lef_area(const std::string& path);
double lef_area(const std::string& path, const std::string& macro);

}  // namespace wc::characterisation
