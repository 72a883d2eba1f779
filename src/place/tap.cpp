#include "place/tap.hpp"

#include <stdexcept>

#include "geom/cell_template.hpp"
#include "place/layout.hpp"

namespace wc::place {

namespace tpl = geom::cell_template;
using geom::Coord;
using geom::Rect;
namespace layer = geom::layer;

namespace {

int port_of(const cdl::Cell& cell, const std::string& net) {
  for (std::size_t i = 0; i < cell.ports.size(); ++i)
    if (cell.ports[i] == net) return static_cast<int>(i) + 1;
  throw std::runtime_error(cell.file + ": the tap needs port " + net);
}

}  // namespace

geom::MagCell draw_tap(const cdl::Cell& cell) {
  if (!cell.devices.empty()) throw std::runtime_error(cell.file + ": the tap holds no devices");
  geom::MagCell mag(cell.name);
  const Coord width = tpl::kSite;
  const Coord x = width / 2;
  const Coord half = tpl::kContactHalf;

  // Rails and well
  Rect ground = tpl::kGroundRail, power = tpl::kPowerRail;
  ground.x1 = power.x1 = width;
  mag.paint(layer::metal1, ground);
  mag.paint(layer::metal1, power);
  mag.paint(layer::nwell, {-tpl::kWellSide, tpl::kWellBottom, width + tpl::kWellSide, tpl::kWellTop});

  // Ties: a tap strip of three contacts in each half, li1 to its rail
  struct Tie {
    const char* diffusion;
    const char* contact;
    Coord bottom;  // tap strip
  };
  // Three contacts at the contact pitch, 0.12 um past the ends (licon.7). The
  // p-tap's implant stops 0.38 um (psdm.1) below the leaf cells' psdm at 2.44 um.
  const Coord strip = 244;
  const Tie ground_tie{layer::psubdiff, layer::psubdiffcont, 140};
  const Tie power_tie{layer::nsubdiff, layer::nsubdiffcont, tpl::kHeight - 150 - strip};
  for (const Tie& tie : {ground_tie, power_tie}) {
    mag.paint(tie.diffusion, {x - half, tie.bottom, x + half, tie.bottom + strip});
    for (int i = 0; i < 3; ++i) {
      const Coord y = tie.bottom + 37 + i * tpl::kContactPitch;
      mag.paint(tie.contact, {x - half, y, x + half, y + 2 * half});
    }
  }
  mag.paint(layer::locali, {0, -half, width, half});
  mag.paint(layer::locali, {x - 29, half, x + 29, ground_tie.bottom + strip});
  mag.paint(layer::locali, {x - 29, power_tie.bottom, x + 29, tpl::kHeight - half});
  mag.paint(layer::locali, {0, tpl::kHeight - half, width, tpl::kHeight + half});
  mag.paint(layer::viali, {x - half, -half, x + half, half});
  mag.paint(layer::viali, {x - half, tpl::kHeight - half, x + half, tpl::kHeight + half});
  // Each tie's implant, which the p-well marker follows
  const Rect ground_tie_implant{0, ground_tie.bottom - tpl::kImplantEnclosure, width,
                                ground_tie.bottom + strip + tpl::kImplantEnclosure};
  const Rect power_tie_implant{0, power_tie.bottom - tpl::kImplantEnclosure, width,
                               power_tie.bottom + strip + tpl::kImplantEnclosure};
  mag.paint(layer::pwell, ground_tie_implant);

  mag.label({layer::metal1, ground, "VGND", port_of(cell, "VGND"), "ground", port_class(cell, "VGND"), true});
  mag.label({layer::metal1, power, "VPWR", port_of(cell, "VPWR"), "power", port_class(cell, "VPWR"), true});

  mag.property("FIXED_BBOX", "0 0 " + std::to_string(width) + " " + std::to_string(tpl::kHeight));
  mag.property("LEFclass", "CORE WELLTAP");
  mag.property("LEFsite", "wc_bit");
  mag.property("LEFsymmetry", "X Y");
  // Implants span the width. The row cells' implant runs from each edge to
  // the tie's (nsdm at the ground edge, psdm at the power edge), so two rows
  // that share a rail meet in one strip of one implant wherever a tap stands
  // in either row, and no two cells' implants touch at a corner only.
  mag.mask_hint(geom::mask::psdm, ground_tie_implant);
  mag.mask_hint(geom::mask::nsdm, {0, 0, width, ground_tie_implant.y0});
  mag.mask_hint(geom::mask::nsdm, power_tie_implant);
  mag.mask_hint(geom::mask::psdm, {0, power_tie_implant.y1, width, tpl::kHeight});
  return mag;
}

}  // namespace wc::place
