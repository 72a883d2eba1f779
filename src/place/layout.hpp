// Draws a placed cell as a Magic layout on the cell template.
#pragma once

#include "cdl/cdl.hpp"
#include "geom/geom.hpp"
#include "place/solution.hpp"

namespace wc::place {

geom::MagCell draw(const cdl::Cell& cell, const Placement& placement);

// The template's supply rails, well and labels, shared by every cell.
void draw_frame(geom::MagCell& mag, const cdl::Cell& cell, int sites);

}  // namespace wc::place
