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

using unit::read_text;

std::string legal() { return read_text(kSolution); }

// A solution with some variables set; a name it lacks is appended.
std::string with_values(const std::string& solution, const std::map<std::string, int>& values) {
  std::map<std::string, int> left = values;
  std::istringstream in(solution);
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

std::string legal_with(const std::map<std::string, int>& values) { return with_values(legal(), values); }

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

void device_wider_than_its_tier() {
  // MN0 at W 0.655 um
  // One unit over the 0.65 um of tiers 0 and 1, where the legal MN0 stands.
  std::string netlist = read_text("cells/wc_inv_2.cdl");
  netlist.replace(netlist.find("w=0.65", netlist.find("MN0 ")), 6, "w=0.655");
  const cdl::Cell cell = cdl::parse(netlist, "inverter.cdl");
  CHECK(mentions(check::check_text(cell, legal(), geom::Rules::kit()).faults, "device MN0 is wider than its tier"));
}

void shared_diffusion_joins_one_net() {
  // MN0 puts Y on edge 2 of tier 0; MN1 at column 2 flip 0 puts VGND there
  const auto found = faults(legal_with({{"x_MN1_t1_c1_f0", 0}, {"x_MN1_t0_c2_f0", 1}}));
  CHECK(mentions(found, "shared diffusion joins two nets: Y and VGND"));
}

void two_nets_on_one_track() {
  // Track 6 with the pad at half site 2: the wires end 34 units apart, m1.2 holds
  // Each wire holds one via, so m1.6 is set aside here and tested in wire_area.
  const geom::Rules one_via = geom::Rules::kit().with("m1.6", 0);
  const std::string apart =
      legal_with({{"track_A_k0", 0}, {"track_A_k6", 1}, {"track_Y_k0", 0}, {"track_Y_k6", 1}});
  CHECK(faults(apart, one_via).empty());
  CHECK(faults(apart, one_via.with("m1.2", 34)).empty());
  CHECK(mentions(faults(apart, one_via.with("m1.2", 35)), "m1.2: track 6 of A and track 6 of Y"));

  // Track 6 with the pad at half site 3: the spans overlap and the wires short
  const auto overlapping = faults(legal_with(
      {{"pad_A_p2", 0}, {"pad_A_p3", 1}, {"track_A_k0", 0}, {"track_A_k6", 1}, {"track_Y_k0", 0}, {"track_Y_k6", 1}}));
  CHECK(mentions(overlapping, "short: track 6 of A touches track 6 of Y"));
}

void wire_area() {
  // Y on track 6 with its one via: 58 by 46 units
  const std::string single = legal_with({{"track_Y_k0", 0}, {"track_Y_k6", 1}});
  const geom::Coord area = 2 * tpl::kTrackEnd * 2 * tpl::kTrackHalf;
  CHECK(area == 2668);
  CHECK(faults(single, geom::Rules::kit().with("m1.6", area)).empty());
  CHECK(mentions(faults(single, geom::Rules::kit().with("m1.6", area + 1)),
                 "m1.6: track 6 of Y covers 2668 square units, rule 2669"));
  CHECK(mentions(faults(single), "m1.6: track 6 of Y"));
}

void gate_net_needs_one_poly_contact() {
  // No pad for A
  CHECK(mentions(faults(legal_with({{"pad_A_p2", 0}})), "gate net A has 0 poly contacts"));
  // Two pads of A
  CHECK(mentions(faults(legal_with({{"pad_A_p6", 1}})), "gate net A has 2 poly contacts"));
}

void poly_contact_on_a_net_without_gates() {
  // Pad of Y at 6
  CHECK(mentions(faults(legal_with({{"pad_Y_p6", 1}})), "a poly contact for Y, which drives no gate"));
}

void net_on_two_tracks() {
  // Second track for Y
  // Track 0 is the solver's choice of no track, so this is one choice too many.
  CHECK(mentions(faults(legal_with({{"track_Y_k6", 1}})), "net Y holds 2 tracks"));
}

void track_with_nothing_on_it() {
  // Track 4 for net B
  // Every net of the CDL has a contact column or a pad, so only a net it lacks has nothing under its track.
  CHECK(mentions(faults(legal_with({{"track_B_k4", 1}})), "net B has a track and nothing on it"));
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

void poly_spacing_at_the_smallest_gap() {
  const cdl::Cell cell = cdl::read("tests/cases/check/inv_pfet_diode.cdl");
  const std::string solution = "tests/cases/check/inv_pfet_diode_pad_near_gate.sol";
  // A's head to MP2's gate
  const geom::Coord gap = tpl::gate_x(4) - tpl::kGateHalf - (7 * tpl::kHalfSite + tpl::kPolyHead.x1);
  CHECK(gap == 44);
  const auto& kit = geom::Rules::kit();
  CHECK(check::check_file(cell, solution, kit.with("poly.2", gap)).faults.empty());
  const auto found = check::check_file(cell, solution, kit.with("poly.2", gap + 1)).faults;
  CHECK(mentions(found, "poly.2: gate poly of Y in column 4 and channel poly of A are 44 units apart"));
}

void two_gate_nets_in_one_column() {
  // NAND2 in one column
  const cdl::Cell cell = cdl::read("tests/cases/place/case_nand2.cdl");
  const auto found = check::check_file(cell, "tests/cases/check/case_nand2_one_column.sol", geom::Rules::kit()).faults;
  CHECK(mentions(found, "gate column 1 carries two gate nets"));
  // Such a column draws no poly, so its gates reach none, and A and B, gates only there, reach no shape.
  CHECK(mentions(found, "gate of MN0 reaches no poly"));
  CHECK(mentions(found, "port B reaches no shape"));
  // B's gate line would cross MN0's diffusion in tier 1, but no poly is drawn to cross it.
  unit::known_miss(mentions(found, "crosses the diffusion of MN0"),
                   "poly crossing another gate's diffusion is never recorded as a short");
}

// A device narrower than its tier's full width, checked against the
// full-width NAND3's placement: the narrow gate's end cap stands on field
// beside the wider diffusion of both neighbours, on the nfet and pfet side
void narrow_device_beside_wider_ones() {
  const std::string solution = "tests/cases/check/case_nand3.sol";
  const auto& kit = geom::Rules::kit();
  const auto full = check::check_file(cdl::read("tests/cases/place/case_nand3.cdl"), solution, kit).faults;
  CHECK(full.empty());
  print(full);
  const auto nfet = check::check_file(cdl::read("tests/cases/place/case_nand3_narrow.cdl"), solution, kit).faults;
  CHECK(nfet.size() == 2);
  CHECK(mentions(nfet, "poly.4: poly at (1.535, 1.3)-(1.685, 1.43) um is too near the diffusion of MN0"));
  CHECK(mentions(nfet, "poly.4: poly at (1.535, 1.3)-(1.685, 1.43) um is too near the diffusion of MN2"));
  const auto pfet = check::check_file(cdl::read("tests/cases/place/case_nand3_narrow_pfet.cdl"), solution, kit).faults;
  CHECK(pfet.size() == 2);
  CHECK(mentions(pfet, "poly.4: poly at (1.535, 3.205)-(1.685, 3.335) um is too near the diffusion of MP0"));
  CHECK(mentions(pfet, "poly.4: poly at (1.535, 3.205)-(1.685, 3.335) um is too near the diffusion of MP2"));
}

void shape_near_the_left_side() {
  // Pad of A at 1
  // Its poly head starts 13 units from the side, under half of poly.2, while its li1 pad clears li.3.
  const auto found = faults(legal_with({{"pad_A_p2", 0}, {"pad_A_p1", 1}}));
  CHECK(mentions(found, "poly.2: channel poly of A is too near the left side"));
}

void pad_on_the_output_column() {
  // Pad of A at 4
  CHECK(mentions(faults(legal_with({{"pad_A_p2", 0}, {"pad_A_p4", 1}})), "short between A and Y"));
}

void open_output_net() {
  // Pull-ups flipped
  // Y then stands on edge 2 below the channel and edge 1 above it, with no track to join them.
  const auto found = faults(
      legal_with({{"x_MP0_t2_c1_f0", 0}, {"x_MP0_t2_c1_f1", 1}, {"x_MP1_t3_c1_f0", 0}, {"x_MP1_t3_c1_f1", 1}}));
  CHECK(mentions(found, "net Y is open: 2 pieces"));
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
  CHECK(mentions(faults(legal_with({{"li_Y_b2_s2", 2}})), "li_Y_b2_s2 is not 0 or 1"));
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

void solution_without_width_fails() {
  // Width 0
  CHECK(mentions(faults(legal_with({{"width", 0}})), "no claimed width"));
  // No width line
  std::string no_width = legal();
  no_width.erase(no_width.find("var width 3\n"), 12);
  CHECK(mentions(faults(no_width), "no claimed width"));
}

// The legal solution with its width line written as text, past what an int holds
std::string legal_with_width(const std::string& value) {
  std::string solution = legal();
  const std::string line = "var width 3\n";
  return solution.replace(solution.find(line), line.size(), "var width " + value + "\n");
}

void numbers_out_of_range_fail() {
  // Width 2^32 + 3
  // Read as an int it would wrap to 3 and match the placement.
  CHECK(mentions(faults(legal_with_width("4294967299")), "the value of width is out of range"));
  // Width just past the bound
  CHECK(mentions(faults(legal_with_width("1048577")), "the value of width is out of range"));
  // Width at the bound
  const auto at_bound = faults(legal_with_width("1048576"));
  CHECK(!mentions(at_bound, "out of range"));
  CHECK(mentions(at_bound, "claimed width 1048576 sites, the placement needs 3"));
  // Column past the bound
  CHECK(mentions(faults(legal_with({{"x_MN0_t0_c1_f0", 0}, {"x_MN0_t0_c1048577_f0", 1}})),
                 "x_MN0_t0_c1048577_f0 holds a number out of range"));
  // Past a long long
  CHECK(mentions(faults(legal() + "var pad_A_p99999999999999999999 1\n"), "holds a number out of range"));
  CHECK(mentions(faults(legal() + "var occ_t0_c1 99999999999999999999\n"), "the value of occ_t0_c1 is out of range"));
}

void solution_without_objective_fails() {
  std::string no_objective = legal();
  const std::size_t line = no_objective.find("\nobjective ");
  CHECK(line != std::string::npos);
  if (line != std::string::npos) no_objective.erase(line + 1, no_objective.find('\n', line + 1) - line);
  CHECK(mentions(faults(no_objective), "no objective line"));
}

void supply_and_odd_tracks_fail() {
  // VGND on track 2
  CHECK(mentions(faults(legal_with({{"track_VGND_k2", 1}})), "net VGND is on track 2, which is not a signal track"));
  // Y on track 7
  const auto odd = faults(legal_with({{"track_Y_k0", 0}, {"track_Y_k7", 1}}));
  CHECK(mentions(odd, "net Y is on track 7, which is not a signal track"));
  // Y on track 16, past the 16 tracks 0 to 15 of the cell, is refused and not cut back
  const auto past = faults(legal_with({{"track_Y_k0", 0}, {"track_Y_k16", 1}}));
  CHECK(mentions(past, "net Y is on track 16, which is not a signal track"));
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
  // Pad beside that column, which is claimed in tier 3 alone
  // Y's track 6 takes a via on every Y column, so the rule draws MP2's column down through
  // tier 2 to the channel. The via lands and Y is one piece, and only the claim is refused.
  const auto apart = check::check_file(cell, "tests/cases/check/inv_pfet_diode_pad_beside.sol", rules).faults;
  CHECK(mentions(apart,
                 "li1 of Y at column edge 4: the solution claims segments {4}, the rule draws segments {2, 3, 4}"));
  CHECK(apart.size() == 1);
}

void device_names_with_underscores() {
  // MN0 renamed M_N0 in the CDL and the solution
  std::string netlist = read_text("cells/wc_inv_2.cdl");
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
                              "*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B\n"
                              "MN0 n1# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                              "MN1 Y A n1# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                              "MP0 n1_hash A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                              "MP1 Y A n1_hash VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                              ".ends\n";
  const cdl::Cell cell = cdl::parse(netlist, "pair.cdl");
  CHECK(mentions(check::check_text(cell, legal(), geom::Rules::kit()).faults,
                 "nets n1# and n1_hash share the variable name n1_hash"));
}

// Supply ports as *.PININFO gives them
void add_supplies(std::map<std::string, cdl::Direction>& directions) {
  for (const std::string& supply : cdl::supply_ports()) directions[supply] = cdl::Direction::bidirectional;
}

// Cells of the model's answers
const cdl::Cell& bare_tg() {
  static const cdl::Cell cell = cdl::read("tests/cases/place/case_tg.cdl");
  return cell;
}

const cdl::Cell& tg_inverter() {
  static const cdl::Cell cell = cdl::read("tests/cases/place/case_tg_inverter.cdl");
  return cell;
}

std::vector<std::string> bare_tg_faults(const std::map<std::string, int>& values,
                                        const geom::Rules& rules = geom::Rules::kit()) {
  const std::string solution = with_values(read_text("tests/cases/check/case_tg.sol"), values);
  return check::check_text(bare_tg(), solution, rules).faults;
}

std::vector<std::string> tg_inverter_faults(const std::map<std::string, int>& values) {
  const std::string solution = with_values(read_text("tests/cases/check/case_tg_inverter.sol"), values);
  return check::check_text(tg_inverter(), solution, geom::Rules::kit()).faults;
}

void model_answers_with_pass_through_pass() {
  // TG with its inverter at 7 sites
  // Y's column on edge 3 stands in tier 1 and runs through the channel and tier 2 to its via on track 8.
  const auto inverter = tg_inverter_faults({});
  CHECK(inverter.empty());
  print(inverter);
  // Bare TG at 5 sites
  // A's column on edge 3 stands in tier 2 and runs through the channel and tier 1 to its via on track 4.
  const auto bare = bare_tg_faults({});
  CHECK(bare.empty());
  print(bare);
}

void pass_through_meets_the_facing_column() {
  // MN0 of the TG with its inverter flipped, A on track 10, the claims as the rule draws them
  // Y then stands on edge 2 in tier 1 and passes into tier 2 to its track 8, where A stands on edge 2.
  const auto found = tg_inverter_faults({{"x_MN0_t1_c2_f0", 0},
                                         {"x_MN0_t1_c2_f1", 1},
                                         {"track_A_k0", 0},
                                         {"track_A_k10", 1},
                                         {"li_A_b2_s1", 0},
                                         {"li_A_b2_s2", 0},
                                         {"li_A_b2_s4", 1},
                                         {"li_A_b3_s1", 1},
                                         {"li_A_b3_s2", 1},
                                         {"li_A_b3_s3", 1},
                                         {"li_A_b3_s4", 1},
                                         {"li_Y_b2_s1", 1},
                                         {"li_Y_b2_s2", 1},
                                         {"li_Y_b2_s3", 1},
                                         {"li_Y_b3_s1", 0},
                                         {"li_Y_b3_s2", 0},
                                         {"li_Y_b3_s3", 0}});
  CHECK(mentions(found, "short: li1 of A at column edge 2 touches li1 of Y at column edge 2"));
  CHECK(!mentions(found, "the solution claims"));
}

void claims_differ_from_the_rule() {
  // A's column on edge 1 claimed through the channel into tier 2
  // A is on track 4 and has no pad there, so the rule draws tier 1 alone.
  CHECK(mentions(bare_tg_faults({{"li_A_b1_s2", 1}, {"li_A_b1_s3", 1}}),
                 "li1 of A at column edge 1: the solution claims segments {1, 2, 3}, the rule draws segments {1}"));
  // A's column on edge 3 claimed in tier 2 alone
  // Its via on track 4 needs the pass-through, and the claim leaves it out.
  CHECK(mentions(bare_tg_faults({{"li_A_b3_s1", 0}, {"li_A_b3_s2", 0}}),
                 "li1 of A at column edge 3: the solution claims segments {3}, the rule draws segments {1, 2, 3}"));
  // No li_ lines at all
  std::string bare = read_text("tests/cases/check/case_tg.sol"), unclaimed;
  std::istringstream in(bare);
  for (std::string line; std::getline(in, line);)
    if (line.rfind("var li_", 0) != 0) unclaimed += line + "\n";
  const auto found = check::check_text(bare_tg(), unclaimed, geom::Rules::kit()).faults;
  CHECK(mentions(found,
                 "li1 of Y at column edge 2: the solution claims no segment, the rule draws segments {1, 2, 3}"));
  CHECK(found.size() == 3);
}

void claims_without_a_column_fail() {
  // Y on edge 4
  CHECK(mentions(bare_tg_faults({{"li_Y_b4_s1", 1}}),
                 "li1 claimed for Y at column edge 4 in segments {1}, where Y has no contact column"));
  // A net the cell lacks
  CHECK(mentions(bare_tg_faults({{"li_B_b1_s0", 1}}),
                 "li1 claimed for B at column edge 1 in segments {0}, where B has no contact column"));
  // A 0 where the model has a variable but the net no column is no claim
  CHECK(bare_tg_faults({{"li_Y_b4_s1", 0}}).empty());
}

void garbled_claims_fail() {
  CHECK(mentions(bare_tg_faults({{"li_A_b1_s1", 2}}), "li_A_b1_s1 is not 0 or 1"));
  CHECK(mentions(bare_tg_faults({{"li_A_b1_s1", -1}}), "li_A_b1_s1 is not 0 or 1"));
  // Segment 5, one past the last
  CHECK(mentions(bare_tg_faults({{"li_A_b1_s5", 1}}), "li_A_b1_s5 names no segment of a contact column"));
  CHECK(mentions(bare_tg_faults({{"li_A_b1_s5", 0}}), "li_A_b1_s5 names no segment of a contact column"));
  // Edge past the bound
  CHECK(mentions(bare_tg_faults({{"li_A_b1048577_s1", 1}}), "li_A_b1048577_s1 names no segment of a contact column"));
}

// inv_pfet_diode with A an input and Y an output. Y's track 6 runs from half site 4 to 8.
cdl::Cell diode_with_directions(const std::map<std::string, cdl::Direction>& directions) {
  cdl::Cell cell = cdl::read("tests/cases/check/inv_pfet_diode.cdl");
  cell.directions = directions;
  return cell;
}

std::map<std::string, cdl::Direction> diode_directions() {
  std::map<std::string, cdl::Direction> directions{{"A", cdl::Direction::input}, {"Y", cdl::Direction::output}};
  add_supplies(directions);
  return directions;
}

std::vector<std::string> diode_faults(const std::map<std::string, int>& values,
                                      const geom::Rules& rules = geom::Rules::kit()) {
  static const cdl::Cell cell = diode_with_directions(diode_directions());
  const std::string solution = with_values(read_text("tests/cases/check/inv_pfet_diode_pad_on_column.sol"), values);
  return check::check_text(cell, solution, rules).faults;
}

void pin_access_of_an_input_pad() {
  // Pad of A at half site 2, two from Y's track: the landing is 34 units from it
  const auto at_distance = diode_faults({});
  CHECK(at_distance.empty());
  print(at_distance);
  CHECK(diode_faults({}, geom::Rules::kit().with("m1.2", 34)).empty());
  CHECK(mentions(diode_faults({}, geom::Rules::kit().with("m1.2", 35)),
                 "pin access: a via landing on the pad of A at half site 2 and track 6 of Y are 34 units apart, "
                 "rule m1.2 35"));
  // Pad of A at half site 3, one inside
  // li.3 refuses the pad next to Y's column on edge 2 as well.
  CHECK(mentions(diode_faults({{"pad_A_p2", 0}, {"pad_A_p3", 1}}),
                 "pin access: a via landing on the pad of A at half site 3 touches track 6 of Y"));

  // The geometric form against the model's at every pad position of the cell:
  // Y's met1 from lo = 4 to hi = 8 keeps access when hi <= p - 2 or lo >= p + 2.
  // Pads at 9 and 10 stand right of the end of Y's met1, the other order.
  for (int p = 2; p <= 10; ++p) {
    const auto found = diode_faults({{"pad_A_p2", p == 2 ? 1 : 0}, {"pad_A_p" + std::to_string(p), 1}});
    const bool access = 8 <= p - 2 || 4 >= p + 2;
    if (mentions(found, "pin access:") == access) FAIL("pin access at half site " + std::to_string(p));
  }

  // An output's pad is not held to pin access
  cdl::Cell both_outputs = diode_with_directions(diode_directions());
  both_outputs.directions["A"] = cdl::Direction::output;
  const std::string near = with_values(read_text("tests/cases/check/inv_pfet_diode_pad_on_column.sol"),
                                       {{"pad_A_p2", 0}, {"pad_A_p3", 1}});
  CHECK(!mentions(check::check_text(both_outputs, near, geom::Rules::kit()).faults, "pin access:"));
}

void pin_access_needs_every_direction() {
  // A missing from the directions
  cdl::Cell cell = diode_with_directions(diode_directions());
  cell.directions.erase("A");
  const std::string solution = "tests/cases/check/inv_pfet_diode_pad_on_column.sol";
  const auto found = check::check_file(cell, solution, geom::Rules::kit()).faults;
  CHECK(mentions(found, "pin access: port A has no direction"));
}

void track_over_an_input_pad() {
  // The TG with its inverter, P's pad moved back under PB's track 6
  // The model placed it there before it held the pin-access rule.
  const auto found = tg_inverter_faults({{"pad_P_p12", 0}, {"pad_P_p8", 1}});
  CHECK(mentions(found, "pin access: a via landing on the pad of P at half site 8 touches track 6 of PB"));
  CHECK(found.size() == 1);
  print(found);
}

// Only a wire on another track tests the landing's height: one on the channel
// track touches it at any height. The bare TG's input pad P at half site 2
// stands over A's track 4 (y 283 to 329), and the landing on the channel
// track spans y 419 to 465, 90 units above it.
void pin_access_landing_above_a_track() {
  CHECK(!mentions(bare_tg_faults({}, geom::Rules::kit().with("m1.2", 90)), "pin access:"));
  const auto past = bare_tg_faults({}, geom::Rules::kit().with("m1.2", 91));
  CHECK(mentions(past, "pin access: a via landing on the pad of P at half site 2 and track 4 of A are 90 units apart, "
                       "rule m1.2 91"));
  CHECK(!mentions(past, "pad of PB"));
}

// The TG with its inverter at 6 sites, placed with doglegs. PB's pad at half
// site 2 takes the channel track to PB's column on edge 4, which runs down to
// PB's own track 2. P's input pad stands at half site 10.
std::vector<std::string> dogleg_faults(const std::map<std::string, int>& values,
                                       const geom::Rules& rules = geom::Rules::kit()) {
  const std::string solution = with_values(read_text("tests/cases/check/case_tg_inverter_dogleg.sol"), values);
  return check::check_text(tg_inverter(), solution, rules).faults;
}

void dogleg_of_a_pad() {
  const auto legal = dogleg_faults({});
  CHECK(legal.empty());
  print(legal);
  CHECK(mentions(dogleg_faults({{"dogleg_PB_b3", 1}}), "net PB holds 2 doglegs"));
  CHECK(mentions(dogleg_faults({{"dogleg_PB_b4", 0}, {"dogleg_PB_b1", 1}}),
                 "dogleg of PB joins at column edge 1, where PB has no contact column"));
  for (const char* track : {"track_PB_k6", "track_PB_k0"})
    CHECK(mentions(dogleg_faults({{"track_PB_k2", 0}, {track, 1}}),
                   "dogleg of PB: PB needs a track of its own other than the channel track"));
  CHECK(mentions(dogleg_faults({{"dogleg_Y_b1", 1}}), "dogleg of Y: Y has no poly contact"));
  CHECK(mentions(dogleg_faults({{"dogleg_PB_b4", 2}}), "dogleg_PB_b4 is not 0 or 1"));
  // Without its dogleg the pad's via stands on track 2, where the pad has no li1
  CHECK(mentions(dogleg_faults({{"dogleg_PB_b4", 0}}), "via of PB at (0.375, 0.765)-(0.545, 0.935) um lands on no li1"));
  // Y moved onto the channel track meets the dogleg
  CHECK(mentions(dogleg_faults({{"track_Y_k8", 0}, {"track_Y_k6", 1}}), "short: dogleg of PB touches track 6 of Y"));
}

// The dogleg ends at x 397 and a landing on P's pad at half site 10 starts at
// x 431, 34 units on; m1.2 asks 28
void dogleg_keeps_pin_access() {
  CHECK(!mentions(dogleg_faults({}, geom::Rules::kit().with("m1.2", 34)), "pin access:"));
  CHECK(mentions(dogleg_faults({}, geom::Rules::kit().with("m1.2", 35)),
                 "pin access: a via landing on the pad of P at half site 10 and dogleg of PB are 34 units apart, "
                 "rule m1.2 35"));
}

// wc_xnor2_tg at 10 sites uses tier 0 under tier 1 in column 4 (MN1 under MN2)
std::vector<std::string> xnor_faults(const std::map<std::string, int>& values) {
  static const cdl::Cell cell = cdl::read("cells/wc_xnor2_tg.cdl");
  const std::string solution = with_values(read_text("tests/cases/check/wc_xnor2_tg.sol"), values);
  return check::check_text(cell, solution, geom::Rules::kit()).faults;
}

void two_tier_cell_faults() {
  const auto legal = xnor_faults({});
  CHECK(legal.empty());
  print(legal);
  // MN1 in tier 0 of column 4 and again in tier 1 of column 5
  CHECK(mentions(xnor_faults({{"x_MN1_t1_c5_f0", 1}}), "device MN1 stands 2 times"));
  // MN1 in tier 1 of column 4, where MN2 stands
  CHECK(mentions(xnor_faults({{"x_MN1_t0_c4_f0", 0}, {"x_MN1_t1_c4_f0", 1}}),
                 "two devices in one slot: MN1 and MN2 in tier 1 column 4"));
}

}  // namespace

int main() {
  legal_solution_passes();
  device_faults();
  device_wider_than_its_tier();
  shared_diffusion_joins_one_net();
  two_nets_on_one_track();
  wire_area();
  gate_net_needs_one_poly_contact();
  poly_contact_on_a_net_without_gates();
  net_on_two_tracks();
  track_with_nothing_on_it();
  rules_at_the_smallest_gap();
  poly_spacing_at_the_smallest_gap();
  two_gate_nets_in_one_column();
  narrow_device_beside_wider_ones();
  shape_near_the_left_side();
  pad_on_the_output_column();
  open_output_net();
  pad_next_to_the_output_column();
  claimed_width_must_match();
  unreadable_solutions_fail();
  repeated_and_misplaced_vias();
  solution_without_width_fails();
  solution_without_objective_fails();
  supply_and_odd_tracks_fail();
  via_off_the_pad_fails();
  pad_on_a_gate_net_column();
  device_names_with_underscores();
  numbers_out_of_range_fail();
  nets_sharing_a_symbol_fail();
  model_answers_with_pass_through_pass();
  pass_through_meets_the_facing_column();
  claims_differ_from_the_rule();
  claims_without_a_column_fail();
  garbled_claims_fail();
  pin_access_of_an_input_pad();
  pin_access_needs_every_direction();
  track_over_an_input_pad();
  pin_access_landing_above_a_track();
  dogleg_of_a_pad();
  dogleg_keeps_pin_access();
  two_tier_cell_faults();
  return unit::finish();
}
