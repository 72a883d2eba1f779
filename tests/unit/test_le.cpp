// Logical-effort module tests: the lecture's figures, the limits, the
// least-delay picks and the input files
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include "cdl/cdl.hpp"
#include "check.hpp"
#include "le/chain.hpp"
#include "le/effort.hpp"
#include "le/gate.hpp"

using namespace wc;

namespace {

bool near(double value, double expected, double tolerance) { return std::fabs(value - expected) <= tolerance; }

const std::string kCases = "tests/cases/le/";

le::Effort effort_of(const std::vector<le::Effort>& efforts, const std::string& input) {
  for (const le::Effort& effort : efforts)
    if (effort.input == input) return effort;
  FAIL("no effort for input " + input);
  return {};
}

// g and p of an input, equal on both edges
void expect_effort(const std::vector<le::Effort>& efforts, const std::string& input, double g, double p) {
  const le::Effort effort = effort_of(efforts, input);
  for (le::Edge edge : {le::rise, le::fall}) {
    CHECK(near(effort.logical_effort[edge], g, 1e-9));
    CHECK(near(effort.parasitic_delay[edge], p, 1e-9));
  }
}

std::vector<le::Effort> lecture_efforts(const std::string& name) {
  return le::efforts(cdl::read(kCases + name + ".cdl"), le::Devices::lecture(), cdl::read(kCases + "inverter.cdl"));
}

// "The tapered buffer": H = 64 over three inverters
void three_stage_buffer() {
  const le::PathSizing sizing = le::size_path(std::vector<le::Stage>(3, le::Stage{1, 1, 1}), 1, 64);
  CHECK(near(sizing.stage_effort, 4, 1e-12));
  CHECK(near(sizing.delay, 15, 1e-12));
  CHECK(near(sizing.input_capacitances[1], 4, 1e-12));
  CHECK(near(sizing.input_capacitances[2], 16, 1e-12));
  CHECK(near(sizing.first_stage_effort, sizing.stage_effort, 1e-12));
}

// "Clock tree task from latest exam": three two-input NANDs, each branching to four, 32C at each leaf
void clock_tree() {
  const le::Stage nand{4.0 / 3, 2, 4};
  const le::PathSizing sizing = le::size_path({nand, nand, le::Stage{4.0 / 3, 2, 1}}, 1, 32);
  CHECK(near(sizing.path_effort, std::pow(32.0 / 3, 3), 1e-9));
  CHECK(near(sizing.stage_effort, 32.0 / 3, 1e-12));
  CHECK(near(sizing.delay, 38, 1e-12));
  CHECK(near(sizing.input_capacitances[1], 2, 1e-12));
  CHECK(near(sizing.input_capacitances[2], 4, 1e-12));
}

// "Improve delay by adding one inverter stage": the inverter goes first; the lecture rounds its figures
void clock_tree_with_inverter() {
  const le::Stage nand{4.0 / 3, 2, 4};
  const le::PathSizing sizing = le::size_path({le::Stage{1, 1, 1}, nand, nand, le::Stage{4.0 / 3, 2, 1}}, 1, 32);
  CHECK(near(sizing.path_effort, std::pow(32.0 / 3, 3), 1e-9));
  CHECK(near(sizing.parasitic_delay, 7, 1e-12));
  CHECK(near(sizing.stage_effort, 5.9, 0.05));
  CHECK(near(sizing.delay, 30.6, 0.05));
  CHECK(near(sizing.input_capacitances[1], 5.9, 0.05));
  CHECK(near(sizing.input_capacitances[2], 6.5, 0.05));
  CHECK(near(sizing.input_capacitances[3], 7.2, 0.05));
}

// "Solution 1 complex gate 1" and "Solution 2 complex gate 1"
void complex_gate_1() {
  const auto first = lecture_efforts("complex_gate_1_solution_1");
  expect_effort(first, "c1", 8.0 / 3, 4);
  expect_effort(first, "c2", 5.0 / 3, 4);
  expect_effort(first, "p1", 8.0 / 3, 4);
  expect_effort(first, "p2", 7.0 / 3, 4);
  const auto second = lecture_efforts("complex_gate_1_solution_2");
  expect_effort(second, "c1", 10.0 / 3, 5);
  expect_effort(second, "c2", 6.0 / 3, 5);
  expect_effort(second, "p1", 10.0 / 3, 5);
  expect_effort(second, "p2", 5.0 / 3, 5);
}

// "Model for a non-inverting gate": p = 9 and g = 1/2 for every input
void non_inverting_gate() {
  const auto efforts = lecture_efforts("and4");
  CHECK(efforts.size() == 4);
  for (const char* input : {"a", "b", "c", "d"}) expect_effort(efforts, input, 0.5, 9);
  expect_effort(lecture_efforts("inverter"), "A", 1, 1);
}

// The composite stage "driver inverter driving through the TG", worked by hand:
// driver R 2 on both edges, TG R 1, C(A) = C(Y) = driver output = 1.5, reference R C = 3
void pass_gate_composite() {
  const auto efforts = lecture_efforts("pass_gate");
  const le::Effort data = effort_of(efforts, "A");
  CHECK(data.driven);
  expect_effort(efforts, "A", 3 * 1.5 / 3, (2 * (1.5 + 1.5) + 3 * 1.5) / 3);
  // The selects charge only the output, through the TG and the data's driver
  expect_effort(efforts, "P", 3 * 0.5 / 3, 3 * 1.5 / 3);
  expect_effort(efforts, "PB", 3 * 1.0 / 3, 3 * 1.5 / 3);
  CHECK(!effort_of(efforts, "P").driven);
}

// Unequal pull-up and pull-down: wc_inv_2 with the lecture's devices, worked by hand.
// Pull-down 2 x 0.65 um gives R 1/1.3, pull-up 2 x 1.0 um gives R 2/2.0; C_in = C_out = 3.3.
void unequal_edges() {
  const auto efforts = le::efforts(cdl::read("cells/wc_inv_2.cdl"), le::Devices::lecture(),
                                   cdl::read(kCases + "inverter.cdl"));
  const le::Effort effort = effort_of(efforts, "A");
  CHECK(near(effort.logical_effort[le::rise], 1.0 * 3.3 / 3, 1e-9));
  CHECK(near(effort.logical_effort[le::fall], 3.3 / 1.3 / 3, 1e-9));
  CHECK(near(effort.parasitic_delay[le::rise], 1.0 * 3.3 / 3, 1e-9));
  CHECK(near(effort.mean_logical_effort(), (1.1 + 3.3 / 3.9) / 2, 1e-9));
}

// The worst of two pull-down paths of A, 1 + 1/1.0 or 1 + 1/0.5, in both device orders:
// g = 3 x C_in 2.0 / 3 = 2 where the better path would give 4/3; p = 3 x C_out / 3
void worst_path_in_both_orders() {
  for (const char* name : {"worst_path_b_first", "worst_path_c_first"}) {
    const le::Effort effort = effort_of(lecture_efforts(name), "A");
    CHECK(near(effort.logical_effort[le::fall], 2, 1e-9));
    // Output: nfet 1.0, pfets 1.0 and 2.0
    CHECK(near(effort.parasitic_delay[le::fall], 3 * 4.0 / 3, 1e-9));
    // The pull-up of A alone: R 2 / 1.0
    CHECK(near(effort.logical_effort[le::rise], 2 * 2.0 / 3, 1e-9));
  }
}

void tapered_buffer() {
  // ln h = (p_inv + h) / h: e for p_inv = 0, and 3.59 for p_inv = 1
  CHECK(near(le::optimum_taper(0), std::exp(1.0), 1e-9));
  const double h = le::optimum_taper(1);
  CHECK(near(std::log(h), (1 + h) / h, 1e-9));
  CHECK(near(h, 3.591, 0.001));
  CHECK(le::optimum_taper(le::kMostParasitic) > h);
  EXPECT_THROWS(le::optimum_taper(-0.001), "p_inv = -0.001 is outside 0 to 10");
  EXPECT_THROWS(le::optimum_taper(10.001), "is outside 0 to 10");

  // H = 64: three stages, D = 15
  const le::Taper three = le::taper(64, 1, 1, le::Parity::any);
  CHECK(three.stages == 3);
  CHECK(near(three.delay, 15, 1e-9));
  CHECK(near(three.stage_effort, 4, 1e-9));
  // Parity: odd keeps three, even takes four (15.3) over two (18)
  CHECK(le::taper(64, 1, 1, le::Parity::odd).stages == 3);
  CHECK(le::taper(64, 1, 1, le::Parity::even).stages == 4);
  // p = 4 ties two stages (2 x (4 + 8)) with three (3 x (4 + 4)); the tie goes to fewer stages
  const le::Taper tie = le::taper(64, 1, 4, le::Parity::any);
  CHECK(tie.stages == 2);
  CHECK(tie.candidates[1].value == 2 && tie.candidates[2].value == 3);
  CHECK(near(tie.candidates[1].delay, tie.candidates[2].delay, 1e-9));
}

void limits() {
  // N = 1
  const le::PathSizing one = le::size_path({le::Stage{2, 3, 1.5}}, 1, 4);
  CHECK(one.input_capacitances.size() == 1);
  CHECK(near(one.stage_effort, 2 * 4 * 1.5, 1e-12));
  CHECK(near(one.delay, 12 + 3, 1e-12));
  // H = 1, and just below
  const le::PathSizing unit = le::size_path({le::Stage{1, 1, 1}}, 2, 2);
  CHECK(near(unit.delay, 2, 1e-12));
  CHECK(le::taper(1, 1, 1, le::Parity::any).stages == 1);
  EXPECT_THROWS(le::size_path({le::Stage{1, 1, 1}}, 1, 0.999), "H = 0.999 is below 1");
  EXPECT_THROWS(le::taper(0.999, 1, 1, le::Parity::any), "H = 0.999 is outside 1 to");
  CHECK(le::taper(le::kMostElectricalEffort, 1, 1, le::Parity::any).stages > 1);
  EXPECT_THROWS(le::taper(le::kMostElectricalEffort * 1.000001, 1, 1, le::Parity::any), "is outside 1 to");
  // Stages out of range
  EXPECT_THROWS(le::size_path({}, 1, 4), "at least one stage");
  EXPECT_THROWS(le::size_path({le::Stage{0, 1, 1}}, 1, 4), "stage 1 has logical effort 0");
  EXPECT_THROWS(le::size_path({le::Stage{1, 1, 1}, le::Stage{1, -0.001, 1}}, 1, 4), "stage 2 has parasitic delay");
  EXPECT_THROWS(le::size_path({le::Stage{1, 1, 0.999}}, 1, 4), "branching effort 0.999, below 1");
  EXPECT_THROWS(le::size_path({le::Stage{1, 1, 1}}, 0, 4), "input capacitance 0 is not positive");
  EXPECT_THROWS(le::size_path({le::Stage{1, 1, 1}}, -1, 4), "input capacitance -1 is not positive");
  EXPECT_THROWS(le::taper(4, 0, 1, le::Parity::any), "g = 0 is not positive");
  // Zero and negative widths
  le::Devices zero = le::Devices::lecture();
  zero.pfet_gate = 0;
  EXPECT_THROWS(zero.validate(), "pfet gate capacitance 0 is not positive");
  le::Devices negative = le::Devices::lecture();
  negative.nfet_resistance = -1;
  EXPECT_THROWS(negative.validate(), "nfet resistance -1 is not positive");
  const std::string zero_width = ".subckt z A Y VGND VNB VPB VPWR\n*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B\n"
                                 "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0 l=0.15\n"
                                 "MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends\n";
  EXPECT_THROWS(cdl::parse(zero_width, "zero.cdl"), "zero.cdl:3: W of MN0 is below 0.42 um");
  EXPECT_THROWS(le::read_inputs(kCases + "zero_width.params"), "zero_width.params:5: pass_nfet_width = 0 must be above 0");
  EXPECT_THROWS(le::read_inputs(kCases + "negative_width.params"),
                "negative_width.params:6: pass_pfet_width = -1.0 must be above 0");
  // Bits from 1 to 64, sum-cell inputs up to 8
  EXPECT_THROWS(le::read_inputs(kCases + "bits_65.params"), "bits_65.params:4: bits = 65 is outside 1 to 64");
  EXPECT_THROWS(le::read_inputs(kCases + "bits_0.params"), "bits = 0 is outside 1 to 64");
  CHECK(le::read_inputs(kCases + "bits_64.params").bits == 64);
  EXPECT_THROWS(le::read_inputs(kCases + "sum_inputs_9.params"), "sum_pass_inputs = 9 is outside 0 to 8");
}

// A pull-down of four series stages of parallel nfets on their own gates,
// with a pfet from the output to VPWR on each gate for the rising edge
std::string parallel_stack(int widest) {
  std::string ports, pininfo, devices;
  const char* nets[] = {"Y", "N1", "N2", "N3", "VGND"};
  for (int stage = 0; stage < 4; ++stage) {
    const int count = stage == 0 ? widest : 10;
    for (int i = 0; i < count; ++i) {
      const std::string gate = "g" + std::to_string(stage) + "_" + std::to_string(i);
      ports += gate + " ";
      pininfo += gate + ":I ";
      const std::string name = std::to_string(stage) + "_" + std::to_string(i);
      devices += "MN" + name + " " + nets[stage] + " " + gate + " " + nets[stage + 1] +
                 " VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n";
      devices += "MP" + name + " Y " + gate + " VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n";
    }
  }
  return ".subckt stack " + ports + "Y VGND VNB VPB VPWR\n*.PININFO " + pininfo + "Y:O VGND:B VNB:B VPB:B VPWR:B\n" +
         devices + ".ends\n";
}

// Paths a net and edge: 10 x 10 x 10 x 10 is the most, 11 x 10 x 10 x 10 is refused
void path_limit() {
  const cdl::Cell driver = cdl::read(kCases + "inverter.cdl");
  const auto at_limit = le::efforts(cdl::parse(parallel_stack(10), "stack.cdl"), le::Devices::lecture(), driver);
  CHECK(at_limit.size() == 40);
  EXPECT_THROWS(le::efforts(cdl::parse(parallel_stack(11), "stack.cdl"), le::Devices::lecture(), driver),
                "more than 10000 paths from Y");
}

// The least-delay pick: unequal delays in both orders, and a tie to the first listed
void least_delay_picks() {
  CHECK(le::least_delay({{3, 10.0}, {4, 9.0}}) == 1);
  CHECK(le::least_delay({{4, 9.0}, {3, 10.0}}) == 0);
  CHECK(le::least_delay({{4, 9.0}, {3, 9.0}}) == 0);
  CHECK(le::least_delay({{3, 9.0}, {4, 9.0}}) == 0);
  // Within the tie fraction counts as a tie, just past it does not
  CHECK(le::least_delay({{8, 1.0}, {7, 1.0 - 0.5 * le::kTie}}) == 0);
  CHECK(le::least_delay({{8, 1.0}, {7, 1.0 - 2 * le::kTie}}) == 1);
  EXPECT_THROWS(le::least_delay({}), "no candidates");
  EXPECT_THROWS(le::least_delay({{1, 1.0}, {2, std::nan("")}}), "candidate 2 has delay nan");
}

void elmore_ladder() {
  // R 1 sees C 3 + 4, R 2 sees C 4
  CHECK(near(le::elmore({1, 2}, {3, 4}), 15, 1e-12));
  CHECK(near(le::elmore({2, 1}, {3, 4}), 2 * 7 + 4, 1e-12));
  EXPECT_THROWS(le::elmore({1}, {1, 2}), "one capacitance for each resistance");
  EXPECT_THROWS(le::elmore({0, 1}, {1, 2}), "node 0 has R 0");
  EXPECT_THROWS(le::elmore({1, 2}, {3, -0.25}), "node 1 has R 2 and C -0.25");
  // Nodes below 1 fF, and an empty node, are legal: R 2 sees 0.5 + 0.25, R 3 sees 0.25
  double small = -1, empty = -1;
  std::string outcome;
  CHECK(!unit::throws([&] { small = le::elmore({2, 3}, {0.5, 0.25}); empty = le::elmore({2, 3}, {0, 0.25}); }, "",
                      outcome));
  CHECK(near(small, 2.25, 1e-12));
  CHECK(near(empty, 1.25, 1e-12));
}

// An inverter below 1 kOhm on both edges: nfet 1 kOhm um over 2 um, pfet 2 over 4
void wide_inverter() {
  const le::Inverter wide = le::inverter(cdl::read(kCases + "inverter_wide.cdl"), le::Devices::lecture());
  CHECK(near(wide.resistance[le::rise], 0.5, 1e-12));
  CHECK(near(wide.resistance[le::fall], 0.5, 1e-12));
  CHECK(near(wide.input, 6, 1e-12));
}

// Restoring inverters after every k-th bit, and after the last bit where that count is odd
void slice_roles() {
  CHECK(le::restoring_count(8, 1) == 8);
  CHECK(le::restoring_count(8, 2) == 4);
  CHECK(le::restoring_count(8, 3) == 2);
  CHECK(le::restoring_count(8, 4) == 2);
  CHECK(le::restoring_count(8, 7) == 2);
  CHECK(le::restoring_count(8, 8) == 0);
  // One bit has no inverter; two bits at k = 1 take one after each
  CHECK(le::restoring_count(1, 1) == 0);
  CHECK(le::restoring_count(2, 1) == 2);
  EXPECT_THROWS(le::restoring_count(8, 0), "at least 1");
  EXPECT_THROWS(le::restoring_count(0, 1), "at least 1");

  // k = 3: inverters after bits 2 and 5, bits 3 to 5 complement, and bit 7 needs none
  const std::vector<le::Slice> roles = le::slices(8, 3);
  CHECK(roles.size() == 8);
  for (int bit = 0; bit < 8; ++bit) {
    CHECK(roles[bit].restoring == (bit == 2 || bit == 5));
    CHECK(roles[bit].complement == (bit >= 3 && bit <= 5));
  }
  // k = 1: every slice restores, and the senses alternate from true at bit 0
  const std::vector<le::Slice> every = le::slices(8, 1);
  for (int bit = 0; bit < 8; ++bit) CHECK(every[bit].restoring && every[bit].complement == (bit % 2 == 1));
  // k = 4: the inverter after bit 3 and one more after bit 7
  const std::vector<le::Slice> four = le::slices(8, 4);
  for (int bit = 0; bit < 8; ++bit) {
    CHECK(four[bit].restoring == (bit == 3 || bit == 7));
    CHECK(four[bit].complement == (bit >= 4));
  }
  // k = 7: bits 6 and 7 both restore, and bit 7 alone is complement
  const std::vector<le::Slice> seven = le::slices(8, 7);
  for (int bit = 0; bit < 8; ++bit) {
    CHECK(seven[bit].restoring == (bit >= 6));
    CHECK(seven[bit].complement == (bit == 7));
  }
  const std::vector<le::Slice> none = le::slices(8, 8);
  for (const le::Slice& slice : none) CHECK(!slice.restoring && !slice.complement);

  // Every width and k: the slices hold the count, it is even, and the last bit
  // restores only to make it so
  for (int bits = 1; bits <= le::kMostBits; ++bits)
    for (int interval = 1; interval <= bits; ++interval) {
      const std::vector<le::Slice> path = le::slices(bits, interval);
      int count = 0;
      for (const le::Slice& slice : path) count += slice.restoring;
      const int inside = (bits - 1) / interval;
      CHECK(count == le::restoring_count(bits, interval) && count % 2 == 0);
      CHECK(path.back().restoring == (inside % 2 == 1));
      CHECK(path.back().complement == (inside % 2 == 1));
    }
}

// The committed inputs: every k tried, most first; a non-inverting driver, so the
// slices alone leave CO true; the driver starts at the inverter
void carry_path_of_the_block() {
  const le::CarryInputs inputs = le::read_inputs("le/carry.params");
  const le::CarryPath path = le::size_carry_path(inputs, cdl::read(inputs.inverter_file));
  CHECK(path.candidates.size() == 8);
  for (std::size_t i = 0; i < path.candidates.size(); ++i) CHECK(path.candidates[i].interval == 8 - static_cast<int>(i));
  double least = path.candidates[0].total;
  for (const le::Grouping& grouping : path.candidates) {
    least = std::min(least, grouping.total);
    CHECK(grouping.driver_stages >= 2 && grouping.driver_stages % 2 == 0);
    CHECK(le::restoring_count(8, grouping.interval) % 2 == 0);
  }
  for (const le::Grouping& grouping : path.candidates)
    if (grouping.interval == path.interval) CHECK(grouping.total == least);
  // Each total is its chain and its driver, both positive
  for (const le::Grouping& grouping : path.candidates) {
    CHECK(grouping.chain > 0 && grouping.driver > 0);
    CHECK(near(grouping.total, grouping.chain + grouping.driver, 1e-9));
  }
  CHECK(path.driver.stages >= 2 && path.driver.stages % 2 == 0);
  CHECK(le::restoring_count(8, path.interval) % 2 == 0);
  CHECK(near(path.driver_inputs.front(), path.inverter.input, 1e-12));
  // The chain of k = 1 is eight groups of one gate and bit 7's inverter driving
  // the driver's first stage; k = 3 ends at the driver, as bit 7 does not restore
  const auto candidate = [&](int interval) {
    for (const le::Grouping& grouping : path.candidates)
      if (grouping.interval == interval) return grouping;
    FAIL("no candidate k = " + std::to_string(interval));
    return le::Grouping{};
  };
  const double one = le::group_time_constant(1, inputs, path.inverter);
  const double last = le::inverter_time_constant(path.inverter.input, path.inverter);
  CHECK(near(candidate(1).chain, std::log(2.0) * (8 * one + last), 1e-9));
  const double three = le::group_time_constant(3, inputs, path.inverter);
  const double two = le::group_time_constant(2, inputs, path.inverter);
  CHECK(near(candidate(3).chain, std::log(2.0) * (2 * three + two), 1e-9));
  // Every k has the same driver, as its input and load do not change
  for (const le::Grouping& grouping : path.candidates) {
    CHECK(grouping.driver_stages == path.driver.stages);
    CHECK(near(grouping.driver, path.candidates.front().driver, 1e-9));
  }
  // A load below the inverter's own input needs no driver and is refused
  le::CarryInputs light = inputs;
  light.carry_out_load = path.inverter.input * 0.99;
  EXPECT_THROWS(le::size_carry_path(light, cdl::read(inputs.inverter_file)), "no driver is needed");
  // The path of each k alone matches its candidate, and k stays within 1 to bits
  for (const le::Grouping& grouping : path.candidates) {
    const le::CarryPath alone = le::carry_path(inputs, cdl::read(inputs.inverter_file), grouping.interval);
    CHECK(alone.interval == grouping.interval && alone.driver.stages == grouping.driver_stages);
    CHECK(alone.driver_inputs.size() == static_cast<std::size_t>(grouping.driver_stages));
  }
  EXPECT_THROWS(le::carry_path(inputs, cdl::read(inputs.inverter_file), 0), "k = 0 is outside 1 to 8 for 8 bits");
  EXPECT_THROWS(le::carry_path(inputs, cdl::read(inputs.inverter_file), 9), "k = 9 is outside 1 to 8 for 8 bits");
}

// One group of the chain with the lecture's devices, worked by hand. Inverter
// R mean (2 + 2) / 2, in 1.5, out 1.5; TG side 0.5 + 1.0 = 1.5, R 1; the sum
// cell holds one TG side and one inverter input, 3.0.
void chain_group_by_hand() {
  le::CarryInputs inputs;
  inputs.devices = le::Devices::lecture();
  inputs.pass_nfet_width = 0.5;
  inputs.pass_pfet_width = 1.0;
  inputs.sum_pass_inputs = 1;
  inputs.sum_inverter_inputs = 1;
  const le::Inverter inverter = le::inverter(cdl::read(kCases + "inverter.cdl"), inputs.devices);
  CHECK(near(inverter.resistance[le::rise], 2, 1e-12));
  CHECK(near(inverter.input, 1.5, 1e-12));
  // Nodes: 1.5 + 1.5 + 3.0 = 6, then 4.5 + 3.0 = 7.5, then 3.0 + 1.5 = 4.5
  const double two = 2 * (6 + 7.5 + 4.5) + 1 * (7.5 + 4.5) + 1 * 4.5;
  CHECK(near(le::group_time_constant(2, inputs, inverter), two, 1e-9));
  const double one = 2 * (6 + 4.5) + 1 * 4.5;
  CHECK(near(le::group_time_constant(1, inputs, inverter), one, 1e-9));
  EXPECT_THROWS(le::group_time_constant(0, inputs, inverter), "at least one carry-select gate");
  // The last bit's inverter into the driver's first stage: R 2 sees 1.5 + 1.5
  CHECK(near(le::inverter_time_constant(inverter.input, inverter), 6, 1e-12));
  CHECK(near(le::inverter_time_constant(0, inverter), 3, 1e-12));
  EXPECT_THROWS(le::inverter_time_constant(-0.001, inverter), "inverter load -0.001 fF must be finite and at least 0");
  EXPECT_THROWS(le::inverter_time_constant(std::nan(""), inverter), "inverter load nan fF");
}

void input_files() {
  EXPECT_THROWS(le::read_inputs(kCases + "no_such.params"), "no_such.params:0: cannot open the file");
  EXPECT_THROWS(le::read_inputs(kCases + "garbled.params"), "garbled.params:4: 'eight' is not a whole number");
  EXPECT_THROWS(le::read_inputs(kCases + "unknown_key.params"), "unknown_key.params:4: unknown key 'bit_count'");
  EXPECT_THROWS(le::read_inputs(kCases + "twice.params"), "twice.params:5: bits given twice");
  EXPECT_THROWS(le::read_inputs(kCases + "missing_key.params"), "missing_key.params:0: missing key carry_out_load");
  EXPECT_THROWS(le::read_inputs(kCases + "wrong_unit.params"), "wrong_unit.params:9: carry_out_load must be in fF, not pF");
  EXPECT_THROWS(le::read_inputs(kCases + "empty.params"), "empty.params:0: the file holds no values");
  EXPECT_THROWS(le::read_devices(kCases + "no_such.txt"), "no_such.txt:0: cannot open the file");
  EXPECT_THROWS(le::read_devices(kCases + "devices_missing.txt"), "devices_missing.txt:0: missing figure cd_p");
  EXPECT_THROWS(le::read_devices(kCases + "devices_garbled.txt"), "devices_garbled.txt:4: expected 'name = value unit'");
  EXPECT_THROWS(le::read_devices(kCases + "devices_unit.txt"), "devices_unit.txt:3: r_p must be in kOhm*um, not Ohm*um");
  EXPECT_THROWS(le::read_devices(kCases + "devices_derived.txt"), "devices_derived.txt:0: width_ratio = 3 differs from 2");
  EXPECT_THROWS(le::read_devices(kCases + "devices_twice.txt"), "devices_twice.txt:3: r_n given twice");
  const le::Devices devices = le::read_devices(kCases + "devices_lecture.txt");
  CHECK(near(devices.width_ratio(), 2, 1e-12));
  CHECK(near(devices.parasitic_inverter(), 1, 1e-12));
  // A cell whose input reaches no output, and a driver that is no inverter
  const std::string dangling = ".subckt d A B Y VGND VNB VPB VPWR\n*.PININFO A:I B:I Y:O VGND:B VNB:B VPB:B VPWR:B\n"
                               "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
                               "MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                               "MN1 Y B Y VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n";
  EXPECT_THROWS(le::efforts(cdl::parse(dangling, "d.cdl"), le::Devices::lecture(), cdl::read(kCases + "inverter.cdl")),
                "d.cdl:5: device MN1 has drain and source on one net");
  EXPECT_THROWS(le::inverter(cdl::read(kCases + "pass_gate.cdl"), le::Devices::lecture()), "is not an inverter");
  // An input that only pulls down; a fault of the whole cell names line 0
  const std::string pull_down = ".subckt half A B Y VGND VNB VPB VPWR\n*.PININFO A:I B:I Y:O VGND:B VNB:B VPB:B VPWR:B\n"
                                "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
                                "MP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends\n";
  EXPECT_THROWS(le::efforts(cdl::parse(pull_down, "half.cdl"), le::Devices::lecture(), cdl::read(kCases + "inverter.cdl")),
                "half.cdl:0: input A reaches Y on no rise of the output");
}

// Figures "name = value unit" of a hand-calculation file
std::map<std::string, double> hand_figures(const std::string& path) {
  std::ifstream file(path);
  CHECK(static_cast<bool>(file));
  std::map<std::string, double> figures;
  for (std::string line; std::getline(file, line);) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string name, equals, unit;
    double value = 0;
    CHECK(static_cast<bool>(words >> name >> equals >> value >> unit) && equals == "=");
    figures[name] = value;
  }
  return figures;
}

// wc_inv_2 against its hand calculation in datasheets/wc_inv_2.hand, to 0.1 %
void inverter_by_hand() {
  const le::CarryInputs inputs = le::read_inputs("le/carry.params");
  auto hand = hand_figures("datasheets/wc_inv_2.hand");
  CHECK(hand.size() == 8);
  const le::Effort effort =
      effort_of(le::efforts(cdl::read("cells/wc_inv_2.cdl"), inputs.devices, cdl::read(inputs.inverter_file)), "A");
  const auto agrees = [](double value, double expected) { return std::fabs(value / expected - 1) < 1e-3; };
  CHECK(agrees(effort.logical_effort[le::rise], hand["g_rise"]));
  CHECK(agrees(effort.logical_effort[le::fall], hand["g_fall"]));
  CHECK(agrees(effort.parasitic_delay[le::rise], hand["p_rise"]));
  CHECK(agrees(effort.parasitic_delay[le::fall], hand["p_fall"]));
  CHECK(agrees(effort.mean_logical_effort(), hand["g"]));
  CHECK(agrees(effort.mean_parasitic_delay(), hand["p"]));
  CHECK(agrees(le::inverter(cdl::read("cells/wc_inv_2.cdl"), inputs.devices).input, hand["input_capacitance"]));
  CHECK(agrees(inputs.devices.tau(), hand["tau"]));
}

// wc_cmux_tg's select P and data input CI against the hand calculation in
// datasheets/wc_cmux_tg.hand, to 0.1 %
void cmux_by_hand() {
  const le::CarryInputs inputs = le::read_inputs("le/carry.params");
  auto hand = hand_figures("datasheets/wc_cmux_tg.hand");
  CHECK(hand.size() == 8);
  const auto efforts = le::efforts(cdl::read("cells/wc_cmux_tg.cdl"), inputs.devices, cdl::read(inputs.inverter_file));
  const auto agrees = [](double value, double expected) { return std::fabs(value / expected - 1) < 1e-3; };
  for (const char* input : {"P", "CI"}) {
    const le::Effort effort = effort_of(efforts, input);
    const std::string name = input;
    CHECK(effort.driven == (name == "CI"));
    CHECK(agrees(effort.logical_effort[le::rise], hand[name + "_g_rise"]));
    CHECK(agrees(effort.logical_effort[le::fall], hand[name + "_g_fall"]));
    CHECK(agrees(effort.parasitic_delay[le::rise], hand[name + "_p_rise"]));
    CHECK(agrees(effort.parasitic_delay[le::fall], hand[name + "_p_fall"]));
  }
}

// One group of two carry-select gates with the committed inputs, and the last
// bit's inverter, against the hand calculation in doc/logical_effort.rst ("The
// carry chain"): 114.57 ps and 16.89 ps before ln 2, to 0.1 %
void chain_group_against_doc() {
  const le::CarryInputs inputs = le::read_inputs("le/carry.params");
  const le::Inverter inverter = le::inverter(cdl::read(inputs.inverter_file), inputs.devices);
  CHECK(std::fabs(le::group_time_constant(2, inputs, inverter) / 114.57 - 1) < 1e-3);
  CHECK(std::fabs(le::group_time_constant(1, inputs, inverter) / 55.21 - 1) < 1e-3);
  CHECK(std::fabs(le::inverter_time_constant(inverter.input, inverter) / 16.89 - 1) < 1e-3);
}

}  // namespace

int main() {
  three_stage_buffer();
  clock_tree();
  clock_tree_with_inverter();
  complex_gate_1();
  non_inverting_gate();
  pass_gate_composite();
  unequal_edges();
  worst_path_in_both_orders();
  tapered_buffer();
  limits();
  path_limit();
  least_delay_picks();
  elmore_ladder();
  wide_inverter();
  slice_roles();
  carry_path_of_the_block();
  chain_group_by_hand();
  input_files();
  inverter_by_hand();
  cmux_by_hand();
  chain_group_against_doc();
  return unit::finish();
}
