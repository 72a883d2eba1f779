// Tap cell tests: the implants that meet the row cells' along each rail
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "check.hpp"
#include "geom/cell_template.hpp"
#include "geom/geom.hpp"
#include "place/layout.hpp"
#include "place/tap.hpp"

using namespace wc;
namespace tpl = geom::cell_template;
using geom::Rect;

namespace {

const std::vector<Rect> kNone;

const std::vector<Rect>& hints(const geom::MagCell& mag, const std::string& mask) {
  const auto found = mag.mask_hints().find(mask);
  return found == mag.mask_hints().end() ? kNone : found->second;
}

// The one implant rectangle that holds a tie's diffusion, or an empty one
Rect implant_of(const geom::MagCell& mag, const std::string& mask, const std::string& diffusion) {
  const std::vector<Rect>& ties = mag.layers().at(diffusion);
  Rect holding;
  int count = 0;
  for (const Rect& implant : hints(mag, mask))
    if (geom::contains(implant, ties.front())) {
      holding = implant;
      ++count;
    }
  return count == 1 ? holding : Rect{};
}

// The one rectangle that starts at y0 and ends at y1 across the whole width
bool strip_spans(const std::vector<Rect>& implants, geom::Coord width, geom::Coord y0, geom::Coord y1) {
  int count = 0;
  for (const Rect& implant : implants)
    if (implant == Rect{0, y0, width, y1}) ++count;
  return count == 1;
}

void edge_strips_meet_the_ties() {
  const geom::MagCell tap = place::draw_tap(cdl::read("cells/wc_tap.cdl"));
  const geom::Rules& kit = geom::Rules::kit();
  const geom::Coord width = tpl::kSite;

  // Each tie's own implant
  const Rect p_tie = implant_of(tap, geom::mask::psdm, geom::layer::psubdiff);
  const Rect n_tie = implant_of(tap, geom::mask::nsdm, geom::layer::nsubdiff);
  CHECK(p_tie.valid() && p_tie.x0 == 0 && p_tie.x1 == width);
  CHECK(n_tie.valid() && n_tie.x0 == 0 && n_tie.x1 == width);

  // nsdm from the ground edge to the p-tie's psdm, psdm from the n-tie's nsdm to the power edge
  CHECK(hints(tap, geom::mask::nsdm).size() == 2);
  CHECK(hints(tap, geom::mask::psdm).size() == 2);
  CHECK(strip_spans(hints(tap, geom::mask::nsdm), width, 0, p_tie.y0));
  CHECK(strip_spans(hints(tap, geom::mask::psdm), width, n_tie.y1, tpl::kHeight));

  // Both strips at least the implant's width each way
  CHECK(p_tie.y0 >= kit["nsdm.2"] && width >= kit["nsdm.2"]);
  CHECK(tpl::kHeight - n_tie.y1 >= kit["psdm.2"] && width >= kit["psdm.2"]);

  // No nsdm and psdm overlap anywhere in the tap
  for (const Rect& n : hints(tap, geom::mask::nsdm))
    for (const Rect& p : hints(tap, geom::mask::psdm))
      CHECK(!geom::overlaps(n, p));
}

void row_cells_run_to_the_rails() {
  const cdl::Cell inverter = cdl::read("cells/wc_inv_2.cdl");
  const place::Placement placement = place::decode(inverter, place::read_solution("tests/cases/check/wc_inv_2.sol"));
  const geom::MagCell mag = place::draw(inverter, placement);
  const geom::Coord width = tpl::kSite * placement.width;
  const std::vector<Rect>& nsdm = hints(mag, geom::mask::nsdm);
  const std::vector<Rect>& psdm = hints(mag, geom::mask::psdm);
  CHECK(nsdm.size() == 1 && psdm.size() == 1);
  CHECK(!nsdm.empty() && nsdm.front().x0 == 0 && nsdm.front().y0 == 0 && nsdm.front().x1 == width);
  CHECK(!psdm.empty() && psdm.front().x0 == 0 && psdm.front().x1 == width && psdm.front().y1 == tpl::kHeight);
}

void missing_or_garbled_tap_is_refused() {
  EXPECT_THROWS(place::draw_tap(cdl::read("tests/cases/cdl/no_such_tap.cdl")), "no_such_tap.cdl");
  const std::string with_device =
      "* tap\n.subckt wc_tap VGND VNB VPB VPWR\n*.PININFO VGND:B VNB:B VPB:B VPWR:B\n"
      "MN0 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n";
  EXPECT_THROWS(place::draw_tap(cdl::parse(with_device, "tap.cdl")), "tap.cdl: the tap holds no devices");
  EXPECT_THROWS(place::draw_tap(cdl::parse("* tap\n.subckt wc_tap VGND\n*.PININFO VGND:B\n.ends\n", "tap.cdl")),
                "tap.cdl:2: missing port VPWR");
  EXPECT_THROWS(cdl::parse("* tap\n.subckt wc_tap VGND VPWR\n*.PININFO VGND:B VPWR:B\n", "tap.cdl"),
                "tap.cdl:3: missing .ends");
}

}  // namespace

int main() {
  edge_strips_meet_the_ties();
  row_cells_run_to_the_rails();
  missing_or_garbled_tap_is_refused();
  return unit::finish();
}
