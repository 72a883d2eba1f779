// The tap cell: ties the n-well to VPWR and the substrate to VGND.
#pragma once

#include "cdl/cdl.hpp"
#include "geom/geom.hpp"

namespace wc::place {

geom::MagCell draw_tap(const cdl::Cell& cell);

}  // namespace wc::place
