// Draws a placed cell as a Magic layout on the cell template.
#pragma once

#include <stdexcept>

#include "cdl/cdl.hpp"
#include "geom/geom.hpp"
#include "place/solution.hpp"

namespace wc::place {

geom::MagCell draw(const cdl::Cell& cell, const Placement& placement);

// The template's supply rails, well and labels, shared by every cell.
void draw_frame(geom::MagCell& mag, const cdl::Cell& cell, int sites);

// Magic's port class of a port, from its direction in the CDL
inline std::string port_class(const cdl::Cell& cell, const std::string& port) {
  switch (cell.direction(port)) {
    case cdl::Direction::input:
      return "input";
    case cdl::Direction::output:
      return "output";
    case cdl::Direction::bidirectional:
      return "bidirectional";
  }
  throw std::logic_error("direction of " + port + " out of range");
}

}  // namespace wc::place
