// Layout writer tests: the solution reader, and the met1 tracks and vias of placer cases
#include <algorithm>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "check.hpp"
#include "geom/cell_template.hpp"
#include "geom/geom.hpp"
#include "place/layout.hpp"
#include "place/solution.hpp"

using namespace wc;
namespace tpl = geom::cell_template;
using geom::Rect;

namespace {

const std::string kHeader = "status optimal\nobjective 3\n";

void solution_lines_are_read_whole() {
  const place::Solution solution = place::parse_solution(kHeader + "var width 3\nvar x_MN0_t0_c1_f0 1\n", "case.sol");
  CHECK(solution.status == "optimal");
  CHECK(solution.objective == std::vector<long long>{3});
  CHECK(solution.values.size() == 2 && solution.values.at("width") == 3);

  // A var line with a word too many, a value that is not a number, or no value
  EXPECT_THROWS(place::parse_solution(kHeader + "var width 3 extra\n", "case.sol"), "case.sol:3: garbled var line");
  EXPECT_THROWS(place::parse_solution(kHeader + "var width x\n", "case.sol"), "case.sol:3: garbled var line");
  EXPECT_THROWS(place::parse_solution(kHeader + "var width\n", "case.sol"), "case.sol:3: garbled var line");
  EXPECT_THROWS(place::parse_solution(kHeader + "var width 3\nvar width 4\n", "case.sol"),
                "case.sol:4: variable width given twice");
  EXPECT_THROWS(place::parse_solution("status optimal extra\nobjective 3\nvar width 3\n", "case.sol"),
                "case.sol:1: garbled status line");
  EXPECT_THROWS(place::parse_solution("status optimal\nobjective 3 x\nvar width 3\n", "case.sol"),
                "case.sol:2: garbled objective line");
  EXPECT_THROWS(place::parse_solution(kHeader + "width 3\n", "case.sol"), "case.sol:3: unknown line 'width 3'");
  EXPECT_THROWS(place::parse_solution("status feasible\nobjective 3\nvar width 3\n", "case.sol"),
                "case.sol: status is not optimal");
  EXPECT_THROWS(place::parse_solution("status optimal\nvar width 3\n", "case.sol"), "case.sol: no objective line");
  EXPECT_THROWS(place::parse_solution(kHeader, "case.sol"), "case.sol: no variables");
  EXPECT_THROWS(place::read_solution("tests/cases/check/no_such.sol"),
                "tests/cases/check/no_such.sol: cannot open the solution");
}

// Signal shapes of one layer: the rails and their vias at the cell's edges are left out
std::set<Rect> signal_shapes(const geom::MagCell& mag, const std::string& layer) {
  std::set<Rect> shapes;
  for (const Rect& box : mag.layers().at(layer))
    if (box.y0 > tpl::kGroundViaY + tpl::kContactHalf && box.y1 < tpl::kPowerViaY - tpl::kContactHalf)
      shapes.insert(box);
  return shapes;
}

geom::MagCell layout_of(const std::string& cdl_path, const std::string& solution) {
  const cdl::Cell cell = cdl::read(cdl_path);
  return place::draw(cell, place::decode(cell, place::read_solution(solution)));
}

// Every signal via stands on li1 and under met1, as its landings need
void vias_land(const geom::MagCell& mag, const std::string& name) {
  for (const Rect& via : signal_shapes(mag, geom::layer::viali)) {
    bool on_li = false, under_metal = false;
    for (const Rect& li : mag.layers().at(geom::layer::locali)) on_li = on_li || geom::contains(li, via);
    for (const Rect& metal : mag.layers().at(geom::layer::metal1)) under_metal = under_metal || geom::contains(metal, via);
    if (!on_li || !under_metal)
      FAIL(name + ": via at x " + std::to_string(via.x0) + " y " + std::to_string(via.y0) + " lacks a landing");
  }
}

// The bare TG at 5 sites: A has contact columns on site edges 1 (tier 1) and 3
// (tier 2), at x 92 and 276, and runs on track 4 at y 306. Its met1 reaches
// 29 units past both vias. P, PB and Y have no track.
void bare_tg_track() {
  const geom::MagCell mag = layout_of("tests/cases/place/case_tg.cdl", "tests/cases/check/case_tg.sol");
  CHECK((signal_shapes(mag, geom::layer::metal1) == std::set<Rect>{{63, 283, 305, 329}}));
  CHECK((signal_shapes(mag, geom::layer::viali) == std::set<Rect>{{75, 289, 109, 323}, {259, 289, 293, 323}}));
  vias_land(mag, "case_tg");
}

// The TG with its inverter at 7 sites. PB runs on the channel track 6 at y 442
// from its pad at half site 2 (x 92) to its column on edge 5 (x 460). Y runs
// on track 8 at y 578 between its columns on edges 1 and 3 (x 92 and 276).
void tg_inverter_tracks() {
  const geom::MagCell mag =
      layout_of("tests/cases/place/case_tg_inverter.cdl", "tests/cases/check/case_tg_inverter.sol");
  CHECK((signal_shapes(mag, geom::layer::metal1) == std::set<Rect>{{63, 419, 489, 465}, {63, 555, 305, 601}}));
  CHECK((signal_shapes(mag, geom::layer::viali) ==
         std::set<Rect>{{75, 425, 109, 459}, {443, 425, 477, 459}, {75, 561, 109, 595}, {259, 561, 293, 595}}));
  vias_land(mag, "case_tg_inverter");
}

// The TG with its inverter at 6 sites, with a dogleg. PB's pad at half site 2
// (x 92) takes the channel track at y 442 to PB's column on edge 4 (x 368),
// which runs down to PB's track 2 at y 170, and that track joins edges 3 and
// 4. Y runs on track 8 at y 578 between edges 1 and 3.
void tg_inverter_dogleg() {
  const geom::MagCell mag =
      layout_of("tests/cases/place/case_tg_inverter.cdl", "tests/cases/check/case_tg_inverter_dogleg.sol");
  CHECK((signal_shapes(mag, geom::layer::metal1) ==
         std::set<Rect>{{63, 419, 397, 465}, {247, 147, 397, 193}, {63, 555, 305, 601}}));
  CHECK((signal_shapes(mag, geom::layer::viali) == std::set<Rect>{{75, 425, 109, 459},
                                                                   {351, 425, 385, 459},
                                                                   {259, 153, 293, 187},
                                                                   {351, 153, 385, 187},
                                                                   {75, 561, 109, 595},
                                                                   {259, 561, 293, 595}}));
  vias_land(mag, "case_tg_inverter dogleg");
}

// Each column's gate poly reaches poly.8's end cap past its outermost
// devices: below the lowest nfet and above the highest pfet
void gate_poly_end_caps(const std::string& cdl_path, const std::string& solution) {
  const geom::MagCell mag = layout_of(cdl_path, solution);
  const auto in_column = [](const Rect& box) { return (box.x0 + tpl::kGateHalf - tpl::kHalfSite) % tpl::kSite == 0; };
  std::map<geom::Coord, std::pair<geom::Coord, geom::Coord>> poly, nfets, pfets;  // by x, lowest and highest y
  const auto extend = [](auto& spans, const Rect& box) {
    auto [it, fresh] = spans.insert({box.x0, {box.y0, box.y1}});
    if (!fresh) it->second = {std::min(it->second.first, box.y0), std::max(it->second.second, box.y1)};
  };
  for (const Rect& box : mag.layers().at(geom::layer::poly))
    if (box.x1 - box.x0 == 2 * tpl::kGateHalf && in_column(box)) extend(poly, box);
  for (const Rect& box : mag.layers().at(geom::layer::nmos)) extend(nfets, box);
  for (const Rect& box : mag.layers().at(geom::layer::pmos)) extend(pfets, box);
  CHECK(!nfets.empty() && !pfets.empty());
  for (const auto& [x, span] : nfets) {
    CHECK(poly.count(x) == 1);
    if (poly.count(x)) CHECK(poly.at(x).first == span.first - tpl::kEndCap);
  }
  for (const auto& [x, span] : pfets) {
    CHECK(poly.count(x) == 1);
    if (poly.count(x)) CHECK(poly.at(x).second == span.second + tpl::kEndCap);
  }
}

// The decoder reads a dogleg by its joint and refuses a second one or a value
// other than 0 and 1; a solution from before doglegs has none
void doglegs_are_decoded() {
  const cdl::Cell cell = cdl::read("tests/cases/place/case_tg_inverter.cdl");
  const place::Solution solution = place::read_solution("tests/cases/check/case_tg_inverter_dogleg.sol");
  CHECK((place::decode(cell, solution).doglegs == std::map<std::string, int>{{"PB", 4}}));
  place::Solution twice = solution;
  twice.values["dogleg_PB_b3"] = 1;
  EXPECT_THROWS(place::decode(cell, twice), "net PB has 2 doglegs");
  place::Solution two = solution;
  two.values["dogleg_PB_b4"] = 2;
  EXPECT_THROWS(place::decode(cell, two), "dogleg_PB_b4 is not 0 or 1");
  const place::Solution before = place::read_solution("tests/cases/check/case_tg_inverter.sol");
  CHECK(place::decode(cell, before).doglegs.empty());
}

}  // namespace

int main() {
  solution_lines_are_read_whole();
  bare_tg_track();
  tg_inverter_tracks();
  tg_inverter_dogleg();
  gate_poly_end_caps("tests/cases/place/case_tg.cdl", "tests/cases/check/case_tg.sol");
  gate_poly_end_caps("cells/wc_xnor2_tg.cdl", "tests/cases/check/wc_xnor2_tg.sol");
  doglegs_are_decoded();
  return unit::finish();
}
