// Slice and block generator tests: the description reader, each generator
// check at its limit, and the slice netlist against a written-out one
#include <map>
#include <string>
#include <vector>

#include "check.hpp"
#include "geom/cell_template.hpp"
#include "slice/layout.hpp"
#include "slice/netlist.hpp"
#include "slice/slice.hpp"

using namespace wc;
namespace tpl = geom::cell_template;
using geom::Rect;

namespace {

// The committed views of the leaf cells, which exist before any build
const slice::Views kViews{"cells", "mag", "lef"};

const std::vector<std::string> kSlices{"slices/wc_slice_true.slice", "slices/wc_slice_complement.slice",
                                       "slices/wc_slice_driver.slice"};

std::map<std::string, slice::Leaf> leaves_of(const std::vector<slice::Description>& descriptions) {
  std::map<std::string, slice::Leaf> leaves;
  for (const slice::Description& d : descriptions) leaves.merge(slice::read_leaves(d, kViews));
  return leaves;
}

std::vector<slice::Description> committed() {
  std::vector<slice::Description> descriptions;
  for (const std::string& path : kSlices) descriptions.push_back(slice::read(path));
  return descriptions;
}

// k = 1: every bit restores, true and complement in turn
std::vector<slice::BitRole> alternating(int bits) {
  std::vector<slice::BitRole> roles;
  for (int bit = 0; bit < bits; ++bit) roles.push_back({bit % 2 == 1, true});
  return roles;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) return "the test's text has no " + from;
  return text.replace(at, from.size(), to);
}

void descriptions_are_read_whole() {
  const slice::Description d = slice::read("slices/wc_slice_true.slice");
  CHECK(d.name == "wc_slice_true" && d.kind == slice::Kind::bit && !d.complement && d.restoring);
  CHECK(!d.carry_in_top && d.carry_column == 4 && d.cells.size() == 6 && d.nets.size() == 8);
  CHECK((d.ports() == std::vector<std::string>{"A", "B", "CI", "CO", "S", "VGND", "VPWR"}));
  const std::string text = unit::read_text("slices/wc_slice_true.slice");

  // Missing and garbled descriptions
  EXPECT_THROWS(slice::read("slices/no_such.slice"), "slices/no_such.slice:0: cannot read the file");
  EXPECT_THROWS(slice::parse(replaced(text, "carry_column 4\n", ""), "t.slice"), "t.slice:0: missing key carry_column");
  EXPECT_THROWS(slice::parse(replaced(text, "sense true", "sense truth"), "t.slice"),
                "t.slice:9: sense is complement or true, not 'truth'");
  EXPECT_THROWS(slice::parse(replaced(text, "cmux.CI@4/2", "cmux.CI@4"), "t.slice"),
                "t.slice:21: garbled access 'cmux.CI@4'");
  EXPECT_THROWS(slice::parse(replaced(text, "cmux.CI@4/2", "cmux.CI@4/16"), "t.slice"),
                "t.slice:21: track 16 is outside 0 to 15");
  EXPECT_THROWS(slice::parse(replaced(text, "net CI row 1", "net CI row 15"), "t.slice"),
                "t.slice:21: row 15 is outside 1 to 14");
  EXPECT_THROWS(slice::parse(replaced(text, "port 31", "port 30"), "t.slice"), "port column 30 of A is a site edge");
  EXPECT_THROWS(slice::parse(replaced(text, "net CO row 13 restore.Y@16/13\n", ""), "t.slice"),
                "t.slice:0: the slice has no net CO");
  EXPECT_THROWS(slice::parse(replaced(text, "kind bit", "kind bit\nkind bit"), "t.slice"), "key kind given twice");
  EXPECT_THROWS(slice::parse(text + "width 33\n", "t.slice"), "unknown key 'width'");
  EXPECT_THROWS(slice::parse(replaced(text, "cell xor wc_xor2_tg", "cell xnor wc_xor2_tg"), "t.slice"),
                "instance xnor given twice");
}

// Each leaf pin on exactly one net, and an access only where its pin has li1 or met1
void pins_and_accesses() {
  const std::string text = unit::read_text("slices/wc_slice_true.slice");
  const slice::Description good = slice::parse(text, "t.slice");
  const auto leaves = leaves_of({good});
  slice::check(good, leaves, "wc_tap");
  CHECK(true);
  const slice::Description lost = slice::parse(replaced(text, " xor.B@56/6", ""), "t.slice");
  EXPECT_THROWS(slice::check(lost, leaves, "wc_tap"), "xor.B is on no net");
  const slice::Description twice = slice::parse(replaced(text, "net B port 35 row 11 xnor.B@36/6",
                                                         "net B port 35 row 11 xnor.B@36/6 xor.B@56/6"), "t.slice");
  EXPECT_THROWS(slice::check(twice, leaves, "wc_tap"), "xor.B is on nets P and B");
  const slice::Description off = slice::parse(replaced(text, "xnor.B@36/6", "xnor.B@36/5"), "t.slice");
  EXPECT_THROWS(slice::draw_slice(off, leaves, "wc_tap"), "xnor.B has no li1 or met1 for a via at column 36, track 5");
  const slice::Description wide = slice::parse(replaced(text, "xor.Y@53/8", "xor.Y@67/8"), "t.slice");
  EXPECT_THROWS(slice::draw_slice(wide, leaves, "wc_tap"), "column 67 is outside the slice, which is 66 half sites");
}

// A slice without a tap, just past; the slice as committed, just inside
void a_slice_holds_a_tap() {
  const std::string text = unit::read_text("slices/wc_slice_driver.slice");
  const slice::Description tapped = slice::parse(text, "t.slice");
  const auto leaves = leaves_of({tapped});
  slice::check(tapped, leaves, "wc_tap");
  CHECK(true);
  const slice::Description bare = slice::parse(replaced(text, "cell tap wc_tap\n", ""), "t.slice");
  EXPECT_THROWS(slice::check(bare, leaves, "wc_tap"), "t.slice:0: wc_slice_driver holds no wc_tap");
}

// The farthest diffusion from a tap of its well, and the 15 um limit
void diffusions_reach_a_tap() {
  using slice::Diffusion;
  const Diffusion ntap{"ntap", {0, 700, 92, 900}, 1, "tap"};
  const Diffusion ptap{"ptap", {0, 100, 92, 300}, 1, "tap"};
  // p-diffusions 2000 and 2500 units past the n-tap, in both orders
  const Diffusion near{"p", {2092, 700, 2192, 900}, 1, "near"};
  const Diffusion far{"p", {2592, 700, 2692, 900}, 1, "far"};
  for (const auto& order : {std::vector<Diffusion>{ntap, ptap, near, far}, std::vector<Diffusion>{far, near, ptap, ntap}}) {
    const slice::TapReach reach = slice::farthest_from_tap(order);
    CHECK(reach.distance == 2500 && reach.where == "far");
  }
  // n-diffusions reach the p-tap, also in both orders
  const Diffusion low{"n", {1092, 100, 1192, 300}, 1, "low"};
  const Diffusion high{"n", {2892, 100, 2992, 300}, 1, "high"};
  for (const auto& order : {std::vector<Diffusion>{ntap, ptap, low, high}, std::vector<Diffusion>{high, low, ntap, ptap}}) {
    const slice::TapReach reach = slice::farthest_from_tap(order);
    CHECK(reach.distance == 2800 && reach.where == "high");
  }
  // At the limit and one unit past it
  const Diffusion limit{"p", {3092, 700, 3192, 900}, 1, "limit"};
  const Diffusion past{"p", {3093, 700, 3193, 900}, 1, "past"};
  slice::check_tap_reach({ntap, ptap, limit}, "t");
  CHECK(slice::farthest_from_tap({ntap, ptap, limit}).distance == slice::kTapReach);
  EXPECT_THROWS(slice::check_tap_reach({ntap, ptap, past}, "t"),
                "t: a diffusion of past is 3001 units from a tap of its well, past the template's 3000");
  // An n-tap counts only in its own n-well
  const Diffusion other_well{"p", {200, 700, 300, 900}, 2, "other"};
  EXPECT_THROWS(slice::farthest_from_tap({ntap, ptap, other_well}), "p-diffusion of other has no ntap in its n-well");
  EXPECT_THROWS(slice::farthest_from_tap({ntap, ptap}), "no diffusion to measure from a tap");
}

// Non-carry metal keeps 0.14 um (met2) and 0.15 um (met3) from the top and bottom edges
void ports_keep_off_the_edges() {
  using slice::Shape;
  const geom::Coord top = tpl::kHeight;
  const std::vector<Shape> inside{{"A", "metal2", {100, 28, 128, 300}},
                                  {"S", "metal2", {200, 700, 228, top - 28}},
                                  {"B", "metal3", {0, 30, 300, 96}},
                                  {"CI", "metal2", {400, 0, 428, 200}, true}};
  slice::check_edges(inside, 1000, "t.slice", "t");
  CHECK(true);
  EXPECT_THROWS(slice::check_edges({{"A", "metal2", {100, 27, 128, 300}}}, 1000, "t.slice", "t"),
                "net A reaches within 28 units of an edge of t on metal2");
  EXPECT_THROWS(slice::check_edges({{"S", "metal2", {200, 700, 228, top - 27}}}, 1000, "t.slice", "t"),
                "net S reaches within 28 units");
  EXPECT_THROWS(slice::check_edges({{"B", "metal3", {0, 29, 300, 95}}}, 1000, "t.slice", "t"),
                "net B reaches within 30 units");
  EXPECT_THROWS(slice::check_edges({{"CI", "metal2", {400, 0, 428, 200}}}, 1000, "t.slice", "t"),
                "net CI reaches within 28 units");
  EXPECT_THROWS(slice::check_edges({{"A", "metal2", {990, 300, 1018, 400}}}, 1000, "t.slice", "t"),
                "net A reaches within");
}

// The carry's inversions from CI to CO, and a CO that leaves complemented
void inversions_are_counted() {
  const std::vector<slice::Description> slices = committed();
  const auto leaves = leaves_of(slices);
  CHECK(slice::carry_inversions(slices[0], leaves) == 1);
  CHECK(slice::carry_inversions(slices[1], leaves) == 1);
  CHECK(slice::carry_inversions(slices[2], leaves) == 2);

  // Eight restoring bits and the driver: ten inversions, CO leaves true
  const slice::BlockPlan plan = slice::plan_block(alternating(8), slices, leaves);
  CHECK(plan.stack.size() == 9 && plan.driver && plan.inversions == 10);

  // One inversion short: a driver of one stage
  const std::string driver_text = unit::read_text("slices/wc_slice_driver.slice");
  const std::string one_stage = replaced(replaced(replaced(driver_text, "cell second wc_inv_2\n", ""),
                                                  "net middle row 6 first.Y@6/6 second.A@10/6\n", ""),
                                         "net CO row 13 second.Y@12/13", "net CO row 13 first.Y@6/13");
  std::vector<slice::Description> inverting = slices;
  inverting[2] = slice::parse(one_stage, "driver.slice");
  EXPECT_THROWS(slice::check(inverting[2], leaves, "wc_tap"), "driver.slice:0: the driver inverts the carry (1 inversions)");
  EXPECT_THROWS(slice::plan_block(alternating(8), inverting, leaves), "CO leaves complemented after 9 inversions from CI");

  // Bit 7 without its restoring inverter hands the driver a complement carry
  std::vector<slice::BitRole> unrestored = alternating(8);
  unrestored[7].restoring = false;
  std::vector<slice::Description> with_pass = slices;
  const std::string complement_text = unit::read_text("slices/wc_slice_complement.slice");
  const std::string pass = replaced(replaced(replaced(complement_text, "restoring yes", "restoring no"),
                                             "net CO row 1 restore.Y@16/1\n", ""),
                                    "net carry row 3 cmux.Y@6/4 restore.A@14/6", "net CO row 3 cmux.Y@6/4");
  const std::string pass_cells = replaced(pass, "cell restore wc_inv_2\n", "");
  with_pass.push_back(slice::parse(replaced(pass_cells, "slice wc_slice_complement", "slice wc_slice_pass"), "pass.slice"));
  EXPECT_THROWS(slice::plan_block(unrestored, with_pass, leaves), "the driver takes a complement carry");
  // A stated restoring that the wiring does not have
  const slice::Description stated = slice::parse(replaced(pass_cells, "restoring no", "restoring yes"), "stated.slice");
  EXPECT_THROWS(slice::check(stated, leaves, "wc_tap"), "the carry meets 0 inversions, but the slice says restoring yes");

  // A bit whose carry sense differs from what the bit below gives
  std::vector<slice::BitRole> twisted = alternating(8);
  twisted[1].complement = false;
  std::vector<slice::Description> odd_true = slices;
  odd_true.push_back(slice::parse(replaced(replaced(complement_text, "sense complement", "sense true"),
                                           "slice wc_slice_complement", "slice wc_slice_odd_true"),
                                  "odd.slice"));
  EXPECT_THROWS(slice::plan_block(twisted, odd_true, leaves), "bit 1 takes a complement carry, but wc_slice_odd_true");
  EXPECT_THROWS(slice::plan_block(alternating(7), slices, leaves), "the bits must be even, not 7");
}

// One carry column through every slice
void one_carry_column() {
  std::vector<slice::Description> slices = committed();
  const auto leaves = leaves_of(slices);
  slices[2].carry_column = 6;
  EXPECT_THROWS(slice::plan_block(alternating(8), slices, leaves),
                "carry column 6 of wc_slice_driver differs from 4 of wc_slice_true");
  slices[2].carry_column = 4;
  CHECK(slice::plan_block(alternating(2), slices, leaves).stack.size() == 3);
}

// The carry path file's slice lines
void carry_path_lines() {
  const std::vector<slice::BitRole> roles = slice::read_carry_path("le/carry_path.txt");
  CHECK(roles.size() == 8);
  CHECK(slice::read_carry_path("le/carry_path.txt", 2).size() == 2);
  EXPECT_THROWS(slice::read_carry_path("le/carry_path.txt", 9), "9 bits asked of a path of 8");
  EXPECT_THROWS(slice::read_carry_path("tests/cases/slice/no_such_path.txt"), "cannot read the file");
  EXPECT_THROWS(slice::read_carry_path("tests/cases/slice/garbled_path.txt"), "garbled_path.txt:3: garbled slice line");
  EXPECT_THROWS(slice::read_carry_path("tests/cases/slice/short_path.txt"), "1 slice lines for 2 bits");
}

// The slice netlist against one written out from slices/wc_slice_true.slice
void slice_netlist_against_its_description() {
  const slice::Description d = slice::read("slices/wc_slice_true.slice");
  const std::string netlist = slice::slice_netlist(d, leaves_of({d}), "weft slice");
  const std::string expected = unit::read_text("tests/cases/slice/wc_slice_true.cdl");
  // Both without their comment lines
  auto body = [](const std::string& text) {
    std::string kept;
    std::size_t start = 0;
    while (start < text.size()) {
      const std::size_t end = text.find('\n', start);
      const std::string line = text.substr(start, end - start);
      if (!(line.size() > 1 && line[0] == '*' && line[1] == ' ')) kept += line + '\n';
      if (end == std::string::npos) break;
      start = end + 1;
    }
    return kept;
  };
  CHECK(body(netlist) == body(expected));
}

}  // namespace

int main() {
  descriptions_are_read_whole();
  pins_and_accesses();
  a_slice_holds_a_tap();
  diffusions_reach_a_tap();
  ports_keep_off_the_edges();
  inversions_are_counted();
  one_carry_column();
  carry_path_lines();
  slice_netlist_against_its_description();
  return unit::finish();
}
