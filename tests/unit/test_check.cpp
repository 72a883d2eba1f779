// Placement checker tests
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "check.hpp"
#include "geom/cell_template.hpp"
#include "check/check.hpp"

using namespace wc;
namespace tpl = geom::cell_template;

namespace {

// Legal placement: MN0 tier 0, MN1 tier 1, MP0 tier 2, MP1 tier 3, all in
// column 1 with flip 0 (source on column edge 1, drain Y on edge 2), the pad of
// A at half site 2, no met1 track, width 3.
const std::string kSolution = "tests/cases/check/wc_inv_2.sol";

const cdl::Cell& inverter() {
  static const cdl::Cell cell = cdl::read("cells/wc_inv_2.cdl");
  return cell;
}

std::string legal() {
  std::ifstream file(kSolution);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// The legal solution with some variables set; a name it lacks is appended.
std::string legal_with(const std::map<std::string, int>& values) {
  std::map<std::string, int> left = values;
  std::istringstream in(legal());
  std::ostringstream out;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string key, name;
    words >> key >> name;
    if (key == "var" && left.count(name)) {
      out << "var " << name << ' ' << left[name] << '\n';
      left.erase(name);
    } else {
      out << line << '\n';
    }
  }
  for (const auto& [name, value] : left) out << "var " << name << ' ' << value << '\n';
  return out.str();
}

std::vector<std::string> faults(const std::string& solution, const geom::Rules& rules = geom::Rules::kit()) {
  return check::check_text(inverter(), solution, rules).faults;
}

bool mentions(const std::vector<std::string>& lines, const std::string& text) {
  for (const std::string& line : lines)
    if (line.find(text) != std::string::npos) return true;
  return false;
}

void print(const std::vector<std::string>& lines) {
  for (const std::string& line : lines) std::printf("  fault: %s\n", line.c_str());
}

void legal_solution_passes() {
  const auto found = check::check_file(inverter(), kSolution, geom::Rules::kit()).faults;
  CHECK(found.empty());
  print(found);
  CHECK(faults(legal()).empty());
}

void device_faults() {
  CHECK(mentions(faults(legal_with({{"x_MN1_t1_c1_f0", 0}, {"x_MN1_t0_c1_f0", 1}})), "two devices in one slot"));
  CHECK(mentions(faults(legal_with({{"x_MN0_t1_c2_f0", 1}})), "device MN0 stands 2 times"));
  CHECK(mentions(faults(legal_with({{"x_MN0_t0_c1_f0", 0}})), "device MN0 stands 0 times"));
  // The model has no variable for an nfet in tier 2, but the checker reads one
  CHECK(mentions(faults(legal_with({{"x_MN0_t0_c1_f0", 0}, {"x_MN0_t2_c1_f0", 1}})), "not one of its kind"));
  CHECK(mentions(faults(legal_with({{"x_MNX_t0_c3_f0", 1}})), "device MNX is not in the CDL"));
}

void shared_diffusion_joins_one_net() {
  // MN0 puts Y on edge 2 of tier 0; MN1 at column 2 flip 0 puts VGND there
  const auto found = faults(legal_with({{"x_MN1_t1_c1_f0", 0}, {"x_MN1_t0_c2_f0", 1}}));
  CHECK(mentions(found, "shared diffusion joins two nets: Y and VGND"));
}

void two_nets_on_one_track() {
  // Track 6 with the pad at half site 2: the wires end 34 units apart, m1.2 holds
  const std::string apart =
      legal_with({{"track_A_k0", 0}, {"track_A_k6", 1}, {"track_Y_k0", 0}, {"track_Y_k6", 1}});
  CHECK(faults(apart).empty());
  CHECK(faults(apart, geom::Rules::kit().with("m1.2", 34)).empty());
  CHECK(mentions(faults(apart, geom::Rules::kit().with("m1.2", 35)), "m1.2: track 6 of A and track 6 of Y"));

  // Track 6 with the pad at half site 3: the spans overlap and the wires short
  const auto overlapping = faults(legal_with(
      {{"pad_A_p2", 0}, {"pad_A_p3", 1}, {"track_A_k0", 0}, {"track_A_k6", 1}, {"track_Y_k0", 0}, {"track_Y_k6", 1}}));
  CHECK(mentions(overlapping, "short: track 6 of A touches track 6 of Y"));
}

void rules_at_the_smallest_gap() {
  struct Case {
    const char* rule;
    geom::Coord gap;
  };
  const Case cases[] = {
      // Pad of A under the VPWR column of tier 2, both at x = 92
      {"li.3", tpl::kTiers[2].li_bottom - tpl::kContactPad.y1},
      // The nfets fill tiers 0 and 1 (W 0.65 um is the tier height)
      {"difftap.3", tpl::kTiers[1].bottom - tpl::kTiers[0].top},
      // Poly contact of A under the diffusion of MP0
      {"licon.14", tpl::kTiers[2].bottom - tpl::kPolyContact.y1},
      // Channel poly of A under the diffusion of MP0
      {"poly.4", tpl::kTiers[2].bottom - tpl::kPolyHead.y1},
  };
  CHECK(cases[0].gap == 34);
  CHECK(cases[1].gap == 54);
  CHECK(cases[3].gap == 44);
  for (const Case& limit : cases) {
    CHECK(faults(legal(), geom::Rules::kit().with(limit.rule, limit.gap)).empty());
    const auto found = faults(legal(), geom::Rules::kit().with(limit.rule, limit.gap + 1));
    CHECK(mentions(found, std::string(limit.rule) + ": "));
  }
}

void pad_next_to_the_output_column() {
  // Pad of A at x = 138 and the Y column at x = 184 leave 12 units of li1
  const auto found = faults(legal_with({{"pad_A_p2", 0}, {"pad_A_p3", 1}}));
  CHECK(mentions(found, "li.3: li1 of Y at column edge 2 and pad of A at half site 3 are 12 units apart"));
}

void claimed_width_must_match() {
  CHECK(mentions(faults(legal_with({{"width", 4}})), "claimed width 4 sites, the placement needs 3"));
  CHECK(mentions(faults(legal_with({{"width", 2}})), "claimed width 2 sites, the placement needs 3"));
}

void unreadable_solutions_fail() {
  const auto missing = check::check_file(inverter(), "tests/cases/check/no_such.sol", geom::Rules::kit()).faults;
  CHECK(mentions(missing, "cannot read the solution tests/cases/check/no_such.sol"));
  CHECK(mentions(faults(legal() + "var x_MN0_t0_c1_f0\n"), "is garbled"));
  CHECK(mentions(faults(legal() + "x_MN0_t0_c1_f0 = 1\n"), "is garbled"));

  std::string no_status = legal();
  no_status.erase(no_status.find("status optimal\n"), 15);
  CHECK(mentions(faults(no_status), "no 'status optimal' line"));
  std::string feasible = legal();
  feasible.replace(feasible.find("status optimal"), 14, "status feasible");
  CHECK(mentions(faults(feasible), "no 'status optimal' line"));

  CHECK(mentions(faults(legal_with({{"x_MN0_t0_c1_f0", 2}})), "x_MN0_t0_c1_f0 is not 0 or 1"));
  CHECK(mentions(faults(legal_with({{"pad_A_p2", 2}})), "pad_A_p2 is not 0 or 1"));
  CHECK(mentions(faults(legal_with({{"track_Y_k0", -1}})), "track_Y_k0 is not 0 or 1"));
  CHECK(!faults("").empty());
  CHECK(mentions(faults(""), "no variables"));
}

void repeated_and_misplaced_vias() {
  // A variable given twice is refused, as the layout reader refuses it
  const std::string twice = legal() + "var pad_A_p2 0\n";
  CHECK(mentions(faults(twice), "pad_A_p2 given twice"));

  // Track 2 lies in tier 0, where A has no li1: its via would land on the VGND column
  const auto track_two = faults(legal_with({{"track_A_k0", 0}, {"track_A_k2", 1}, {"track_Y_k0", 0}, {"track_Y_k2", 1}}));
  CHECK(mentions(track_two, "short: via of A"));
}

void solution_without_objective_fails() {
  std::string no_objective = legal();
  no_objective.erase(no_objective.find("objective 3\n"), 12);
  CHECK(mentions(faults(no_objective), "no objective line"));
}

void supply_and_odd_tracks_fail() {
  // VGND on track 2
  CHECK(mentions(faults(legal_with({{"track_VGND_k2", 1}})), "net VGND is on track 2, which is not a signal track"));
  // Y on track 7
  const auto odd = faults(legal_with({{"track_Y_k0", 0}, {"track_Y_k7", 1}}));
  CHECK(mentions(odd, "net Y is on track 7, which is not a signal track"));
}

void via_off_the_pad_fails() {
  // A's pad at 6, track 8
  // Track 8 runs through tier 2, and A has no li1 there, only its pad in the channel.
  const auto found = faults(legal_with({{"pad_A_p2", 0}, {"pad_A_p6", 1}, {"width", 4}, {"track_A_k0", 0}, {"track_A_k8", 1}}));
  CHECK(mentions(found, "via of A at (1.295, 2.805)-(1.465, 2.975) um lands on no li1"));
}

void pad_on_a_gate_net_column() {
  const cdl::Cell cell = cdl::read("tests/cases/check/inv_pfet_diode.cdl");
  const auto& rules = geom::Rules::kit();
  // Pad on MP2's Y column
  const auto joined = check::check_file(cell, "tests/cases/check/inv_pfet_diode_pad_on_column.sol", rules).faults;
  CHECK(joined.empty());
  print(joined);
  // Pad beside that column
  // Only the column under the pad runs into the channel, so MP2's Y column stays in tier 3.
  const auto apart = check::check_file(cell, "tests/cases/check/inv_pfet_diode_pad_beside.sol", rules).faults;
  CHECK(mentions(apart, "via of Y at (1.755, 2.125)-(1.925, 2.295) um lands on no li1"));
}

void device_names_with_underscores() {
  // MN0 renamed M_N0 in the CDL and the solution
  std::ifstream file("cells/wc_inv_2.cdl");
  std::ostringstream text;
  text << file.rdbuf();
  std::string netlist = text.str();
  netlist.replace(netlist.find("MN0 "), 4, "M_N0 ");
  const cdl::Cell cell = cdl::parse(netlist, "inverter.cdl");
  std::string solution = legal();
  for (std::size_t at = solution.find("x_MN0_"); at != std::string::npos; at = solution.find("x_MN0_", at))
    solution.replace(at, 6, "x_M_N0_");
  const auto found = check::check_text(cell, solution, geom::Rules::kit()).faults;
  CHECK(found.empty());
  print(found);
}

void nets_sharing_a_symbol_fail() {
  // Nets n1# and n1_hash
  const std::string netlist = ".subckt pair A Y VGND VNB VPB VPWR\n"
                              "MN0 n1# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                              "MN1 Y A n1# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                              "MP0 n1_hash A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                              "MP1 Y A n1_hash VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                              ".ends\n";
  const cdl::Cell cell = cdl::parse(netlist, "pair.cdl");
  CHECK(mentions(check::check_text(cell, legal(), geom::Rules::kit()).faults,
                 "nets n1# and n1_hash share the variable name n1_hash"));
}

}  // namespace

int main() {
  legal_solution_passes();
  device_faults();
  shared_diffusion_joins_one_net();
  two_nets_on_one_track();
  rules_at_the_smallest_gap();
  pad_next_to_the_output_column();
  claimed_width_must_match();
  unreadable_solutions_fail();
  repeated_and_misplaced_vias();
  solution_without_objective_fails();
  supply_and_odd_tracks_fail();
  via_off_the_pad_fails();
  pad_on_a_gate_net_column();
  device_names_with_underscores();
  nets_sharing_a_symbol_fail();
  return unit::finish();
}
