// Geometry core tests
#include <cmath>
#include <limits>
#include <regex>
#include <string>

#include "check.hpp"
#include "geom/cell_template.hpp"
#include "geom/geom.hpp"

using namespace wc::geom;

namespace {

bool mentions(const std::vector<std::string>& lines, const std::string& text) {
  for (const std::string& line : lines)
    if (line.find(text) != std::string::npos) return true;
  return false;
}

MagCell sample(bool reversed) {
  MagCell cell("sample");
  const Rect low{0, 0, 10, 20}, high{0, 40, 10, 60}, right{20, 0, 30, 20};
  if (reversed) {
    cell.paint(layer::metal1, right);
    cell.paint(layer::metal1, high);
    cell.paint(layer::metal1, low);
    cell.paint(layer::locali, low);
  } else {
    cell.paint(layer::locali, low);
    cell.paint(layer::metal1, low);
    cell.paint(layer::metal1, high);
    cell.paint(layer::metal1, right);
  }
  cell.property("FIXED_BBOX", "0 0 30 60");
  return cell;
}

void mag_text_is_byte_stable() {
  CHECK(sample(false).text() == sample(true).text());
  CHECK(sample(false).text() == sample(false).text());
  const std::string expected =
      "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n"
      "<< locali >>\nrect 0 0 10 20\n"
      "<< metal1 >>\nrect 0 0 10 20\nrect 20 0 30 20\nrect 0 40 10 60\n"
      "<< properties >>\nstring FIXED_BBOX 0 0 30 60\n<< end >>\n";
  CHECK(sample(true).text() == expected);
}

void mask_hints_are_one_property_a_mask() {
  MagCell cell("sample");
  cell.mask_hint(mask::nsdm, {0, 669, 92, 963});
  cell.mask_hint(mask::nsdm, {0, 0, 92, 115});
  cell.mask_hint(mask::psdm, {0, 115, 92, 409});
  cell.property("LEFsite", "wc_bit");
  const std::string expected =
      "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< properties >>\nstring LEFsite wc_bit\n"
      "string MASKHINTS_NSDM 0 0 92 115 0 669 92 963\nstring MASKHINTS_PSDM 0 115 92 409\n<< end >>\n";
  CHECK(cell.text() == expected);
  CHECK(cell.mask_hints().at(mask::nsdm).size() == 2);
  EXPECT_THROWS(cell.property("MASKHINTS_NSDM", "0 0 92 115"), "written from its mask hints");
  EXPECT_THROWS(cell.mask_hint("NWELL", {0, 0, 92, 115}), "no implant mask NWELL");
  EXPECT_THROWS(cell.mask_hint(mask::psdm, {0, 115, 92, 115}), "empty rectangle on mask PSDM");
}

void microns_keeps_the_grid() {
  CHECK(microns(0.17) == 34);
  CHECK(microns(0.005) == 1);
  CHECK(microns(-0.17) == -34);
  EXPECT_THROWS(microns(0.1234), "off the 5 nm grid");
  EXPECT_THROWS(microns(0.0025), "off the 5 nm grid");
}

void spacing_edge_to_edge() {
  const Rect a{0, 0, 10, 10};
  CHECK(spacing(a, {44, 0, 54, 10}) == 34);
  CHECK(spacing(a, {0, 44, 10, 54}) == 34);
  CHECK(spacing(a, {10, 0, 20, 10}) == 0);
  CHECK(spacing(a, {5, 5, 20, 20}) == 0);
  // Corner to corner 34 and 34 apart: sqrt(2312) = 48.08
  CHECK(spacing(a, {44, 44, 54, 54}) == 48);
  // Gaps of 10 and 40: sqrt(1700) = 41.23, in both argument orders
  const Rect far{20, 50, 30, 60};
  CHECK(spacing(a, far) == 41);
  CHECK(spacing(far, a) == 41);
  CHECK(overlaps_or_touches(a, {10, 10, 20, 20}));
  CHECK(!overlaps_or_touches(a, {11, 0, 20, 10}));
  // Touching is not overlapping; one unit more is
  CHECK(!overlaps(a, {10, 0, 20, 10}));
  CHECK(overlaps(a, {9, 0, 20, 10}));
  CHECK(overlaps({9, 0, 20, 10}, a));
  CHECK(contains(a, a));
  CHECK(contains(a, {2, 2, 8, 8}));
  CHECK(!contains(a, {2, 2, 11, 8}));
  CHECK(!contains({2, 2, 8, 8}, a));
}

void rules_name_their_kit_rule() {
  const std::regex kit_name("[a-z]+[0-9]*\\.[0-9]+[a-z]*");
  for (const Rule& rule : Rules::kit().all()) {
    CHECK(std::regex_match(rule.name, kit_name));
    CHECK(rule.value > 0);
    CHECK(!rule.about.empty());
  }
  CHECK(Rules::kit()["li.3"] == 34);
  CHECK(Rules::kit()["difftap.3"] == 54);
  EXPECT_THROWS(Rules::kit()["nosuchrule"], "nosuchrule");
  EXPECT_THROWS(Rules::kit().with("nosuchrule", 1), "nosuchrule");

  const Rules wider = Rules::kit().with("li.3", 35);
  CHECK(wider["li.3"] == 35);
  CHECK(Rules::kit()["li.3"] == 34);
  for (const Rule& rule : Rules::kit().all())
    if (rule.name != "li.3") CHECK(wider[rule.name] == rule.value);
}

void audit_holds_the_template_to_the_rules() {
  const Rules& kit = Rules::kit();
  CHECK(cell_template::audit(kit).empty());
  // Both rules hold with no margin in the template, so one unit more breaks them.
  for (const char* rule : {"li.3", "difftap.3"}) {
    const auto problems = cell_template::audit(kit.with(rule, kit[rule] + 1));
    CHECK(!problems.empty());
    CHECK(mentions(problems, std::string("(") + rule + ")"));
  }
}

void microns_refuses_non_numbers() {
  std::string outcome;
  CHECK(unit::throws([] { microns(std::nan("")); }, "out of range", outcome));
  CHECK(unit::throws([] { microns(std::numeric_limits<double>::infinity()); }, "out of range", outcome));
}

}  // namespace

int main() {
  mag_text_is_byte_stable();
  mask_hints_are_one_property_a_mask();
  microns_keeps_the_grid();
  spacing_edge_to_edge();
  rules_name_their_kit_rule();
  audit_holds_the_template_to_the_rules();
  microns_refuses_non_numbers();
  return unit::finish();
}
