// The placement checker. It re-reads the CDL and the solver's answer and proves
// the placement from the cell template and the kit's rules alone; it shares no
// code with the placer model.
#pragma once

#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "geom/geom.hpp"

namespace wc::check {

struct Report {
  std::vector<std::string> faults;  // empty: proved
};

Report check_text(const cdl::Cell& cell, const std::string& solution, const geom::Rules& rules);
Report check_file(const cdl::Cell& cell, const std::string& path, const geom::Rules& rules);

}  // namespace wc::check
