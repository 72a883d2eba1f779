// Placer model tests
#include <map>
#include <string>

#include "cdl/cdl.hpp"
#include "check.hpp"
#include "place/model.hpp"

using namespace wc;

namespace {

std::size_t count_named(const place::LinearModel& model, const std::string& prefix) {
  std::size_t count = 0;
  for (const place::Constraint& constraint : model.constraints())
    if (constraint.name.rfind(prefix, 0) == 0) ++count;
  return count;
}

// Rows of a family that an assignment breaks; variables it does not name are
// 0. A family with no rows fails the test, so a renamed family is no pass.
std::size_t broken(const place::LinearModel& model, const std::string& prefix,
                   const std::map<std::string, place::Value>& values) {
  for (const auto& [name, value] : values)
    if (model.find(name) < 0) FAIL("no variable " + name + " in the model");
  std::size_t rows = 0, count = 0;
  for (const place::Constraint& constraint : model.constraints()) {
    if (constraint.name.rfind(prefix, 0) != 0) continue;
    ++rows;
    place::Value sum = 0;
    for (const place::Term& term : constraint.terms)
      if (auto it = values.find(model.name(term.variable)); it != values.end()) sum += term.coefficient * it->second;
    const bool holds = constraint.sense == '<'   ? sum <= constraint.bound
                       : constraint.sense == '>' ? sum >= constraint.bound
                                                 : sum == constraint.bound;
    if (!holds) ++count;
  }
  if (rows == 0) FAIL("no rows named " + prefix);
  return count;
}

bool ends_with(const std::string& text, const std::string& tail) {
  return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

void inverter_model() {
  const place::LinearModel model = place::build(cdl::read("cells/wc_inv_2.cdl"), 6);
  for (const char* name : {"x_MN0_t0_c1_f0", "x_MN1_t1_c1_f0", "x_MP0_t2_c1_f0", "x_MP1_t3_c1_f1", "width", "pad_A_p2",
                           "track_Y_k0", "track_A_k0", "track_Y_k14"})
    CHECK(model.find(name) >= 0);
  // An nfet has no variable in a pfet tier, and no net a track past the 16
  CHECK(model.find("x_MN0_t2_c1_f0") < 0);
  CHECK(model.find("track_Y_k16") < 0);
  // No net of the inverter is both a gate net and a diffusion net, so none takes a dogleg
  CHECK(count_named(model, "dog") == 0);
  for (const char* family : {"one_", "padspace_", "break_", "share_", "ontrack_", "trackone_", "trackspan_", "lione_", "lirun_", "reach_"})
    CHECK(count_named(model, family) > 0);

  const std::string smt2 = model.smt2();
  CHECK(smt2.find("(set-option :opt.priority lex)") != std::string::npos);
  CHECK(smt2.find("(check-sat)") != std::string::npos);
  CHECK(smt2.find(":named padspace_") != std::string::npos);

  const std::string lp = model.lp();
  CHECK(lp.rfind("min: ", 0) == 0);
  const std::size_t last_line = lp.rfind('\n', lp.size() - 2);
  CHECK(lp.compare(last_line + 1, 4, "int ") == 0);
  CHECK(ends_with(lp, ";\n"));
}

// Doglegs are offered to a gate net with contact columns, PB of the TG with its
// inverter, at each column edge 1 to 5 of a 6-site bound, and to no other net
void doglegs_of_gate_nets_with_columns() {
  const place::LinearModel model = place::build(cdl::read("tests/cases/place/case_tg_inverter.cdl"), 6);
  for (int boundary = 1; boundary <= 5; ++boundary) CHECK(model.find("dogleg_PB_b" + std::to_string(boundary)) >= 0);
  CHECK(model.find("dogleg_PB_b6") < 0);
  for (const char* net : {"P", "A", "Y"}) CHECK(model.find(std::string("dogleg_") + net + "_b2") < 0);
  for (const char* family : {"dogone_PB", "dogtrack_PB", "dogpad_l_PB", "dogcolumn_PB_b1", "dogjoint_l_PB_b5",
                             "doglength_PB", "dogspace_a_PB_track_Y", "dogaccess_a_P_PB"})
    CHECK(count_named(model, family) > 0);
  // PB is no input pin, so its pad keeps no access from other wires
  CHECK(count_named(model, "dogaccess_a_PB_") == 0);
}

// A dogleg spans two positions at least (m1.6). With its joint taken, ends one
// position apart pass and equal ends are refused; a dogleg not taken is free.
void dogleg_least_length() {
  const place::LinearModel model = place::build(cdl::read("tests/cases/place/case_tg_inverter.cdl"), 6);
  CHECK(broken(model, "doglength_PB", {{"dogleg_PB_b4", 1}, {"dlo_PB", 7}, {"dhi_PB", 8}}) == 0);
  CHECK(broken(model, "doglength_PB", {{"dogleg_PB_b4", 1}, {"dlo_PB", 8}, {"dhi_PB", 8}}) == 1);
  CHECK(broken(model, "doglength_PB", {{"dlo_PB", 8}, {"dhi_PB", 8}}) == 0);
}

void drop_removes_a_family() {
  place::LinearModel model = place::build(cdl::read("cells/wc_inv_2.cdl"), 6);
  const std::size_t before = model.constraints().size();
  const std::size_t named = count_named(model, "padspace_");
  const std::size_t dropped = model.drop("padspace_");
  CHECK(dropped > 0);
  CHECK(dropped == named);
  CHECK(model.constraints().size() == before - dropped);
  CHECK(count_named(model, "padspace_") == 0);
  CHECK(model.lp().find("padspace_") == std::string::npos);
  CHECK(model.drop("nosuchfamily_") == 0);
}

void build_refuses_cells_it_cannot_draw() {
  EXPECT_THROWS(place::build(cdl::read("cells/wc_tap.cdl"), 6), "cells/wc_tap.cdl:0: no devices to place");

  // Tiers 0 and 1 hold 0.65 um; one grid step more does not fit
  for (const char* width : {"0.655", "0.70"}) {
    const std::string text = ".subckt wide A Y VGND VNB VPB VPWR\n"
                             "*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B\n"
                             "MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                             "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=" + std::string(width) + " l=0.15\n"
                             ".ends\n";
    EXPECT_THROWS(place::build(cdl::parse(text, "wide.cdl"), 6), "wide.cdl:4: W of MN0 exceeds the tier height");
  }
}

// A buffer whose inner net is named as Magic's extraction names nets
const std::string kExtractedNames = ".subckt buffer A X VGND VNB VPB VPWR\n"
                                    "*.PININFO A:I X:O VGND:B VNB:B VPB:B VPWR:B\n"
                                    "MN0 a_38_n19# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                    "MP0 a_38_n19# A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                                    "MN1 X a_38_n19# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                    "MP1 X a_38_n19# VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                                    ".ends\n";

void extracted_names_become_symbols() {
  CHECK(place::net_symbol("a_38_n19#") == "a_38_n19_hash");
  CHECK(place::net_symbol("VGND") == "VGND");
  const place::LinearModel model = place::build(cdl::parse(kExtractedNames, "buffer.cdl"), 6);
  CHECK(model.find(place::pad_variable("a_38_n19#", 4)) >= 0);
  CHECK(model.find("pad_a_38_n19_hash_p4") >= 0);
  CHECK(model.find("track_a_38_n19_hash_k6") >= 0);
  // Neither writer may see a '#'
  CHECK(model.lp().find('#') == std::string::npos);
  CHECK(model.smt2().find('#') == std::string::npos);
}

void colliding_symbols_are_refused() {
  std::string text = kExtractedNames;
  const std::string inner = "MN1 X a_38_n19# VGND";
  text.replace(text.find(inner), inner.size(), "MN1 X a_38_n19_hash VGND");
  text.replace(text.find(".ends"), 5, "MN2 a_38_n19_hash A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends");
  EXPECT_THROWS(place::build(cdl::parse(text, "buffer.cdl"), 6), "share the model name a_38_n19_hash");
}

// A bare transmission gate: two gate nets, so the pads set the lower bound
const std::string kGate = ".subckt gate A P PB Y VGND VNB VPB VPWR\n"
                          "*.PININFO A:I P:I PB:I Y:O VGND:B VNB:B VPB:B VPWR:B\n"
                          "MN0 Y P A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                          "MP0 Y PB A VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                          ".ends\n";

void lower_bound_from_columns_and_pads() {
  // One column: the inverter's fingers share gate A
  CHECK(place::lower_bound(cdl::read("cells/wc_inv_2.cdl")) == 3);
  // Two pads 3 half sites apart between half sites 2 and 2 width - 2
  CHECK(place::lower_bound(cdl::parse(kGate, "gate.cdl")) == 4);
  // Three nfets of three gate nets take three columns
  CHECK(place::lower_bound(cdl::read("tests/cases/place/case_nand3.cdl")) == 5);
  // Two nfets of two gate nets take two columns, not one
  std::string split = kGate;
  split.replace(split.find(".ends"), 5, "MN1 Y PB A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends");
  CHECK(place::lower_bound(cdl::parse(split, "gate.cdl")) == 4);
  std::string four = kGate;
  four.replace(four.find(".ends"), 5,
               "MN1 Y PB A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
               "MN2 Y PB A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
               "MN3 Y PB A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends");
  CHECK(place::lower_bound(cdl::parse(four, "gate.cdl")) == 5);
}

void search_bound_below_the_lower_bound_is_refused() {
  const cdl::Cell gate = cdl::parse(kGate, "gate.cdl");
  EXPECT_THROWS(place::build(gate, 3), "gate.cdl:0: a search bound of 3 sites is below the lower bound of 4");
  const place::LinearModel model = place::build(gate, 4);
  const auto [low, high] = model.bounds(model.find(place::kWidthVariable));
  CHECK(low == 4 && high == 4);
  CHECK(model.smt2().find("; search bound 4 sites\n") != std::string::npos);
  // Columns 1 .. bound - 2 and pads at half sites 2 .. 2 bound - 2
  CHECK(model.find("x_MN0_t1_c2_f0") >= 0);
  CHECK(model.find("x_MN0_t1_c3_f0") < 0);
  CHECK(model.find("pad_P_p6") >= 0);
  CHECK(model.find("pad_P_p7") < 0);
}

void pin_access_only_for_input_gates() {
  const place::LinearModel inputs = place::build(cdl::parse(kGate, "gate.cdl"), 5);
  // P and PB each against the other signal nets A, Y and the other pad's net
  CHECK(count_named(inputs, "access_a_P_") == 3);
  CHECK(count_named(inputs, "access_b_PB_") == 3);
  CHECK(inputs.find("w_P_A") >= 0);
  // An inner gate net has no pin to keep clear
  std::string inner = kGate;
  inner.replace(inner.find("P:I PB:I"), 8, "P:I PB:O");
  const place::LinearModel one = place::build(cdl::parse(inner, "gate.cdl"), 5);
  CHECK(count_named(one, "access_a_PB_") == 0);
  CHECK(count_named(one, "access_a_P_") == 3);
  // A gate port without a direction is refused, not left without access
  cdl::Cell unknown = cdl::parse(kGate, "gate.cdl");
  unknown.directions.erase("P");
  EXPECT_THROWS(place::build(unknown, 5), "gate.cdl:0: port P of gate has no direction");
}

void columns_cover_segments() {
  const place::LinearModel model = place::build(cdl::parse(kGate, "gate.cdl"), 5);
  // Five segments for each diffusion net at each site edge 1 .. bound - 1
  for (int segment = 0; segment < 5; ++segment) CHECK(model.find(place::column_variable("A", 1, segment)) >= 0);
  CHECK(model.find(place::column_variable("A", 4, 4)) >= 0);
  CHECK(model.find(place::column_variable("A", 5, 0)) < 0);
  CHECK(model.find(place::column_variable("P", 1, 0)) < 0);
  for (const char* family : {"lionly_", "literm_", "lirun_", "lione_", "reachpad_"}) CHECK(count_named(model, family) > 0);
  // A pad joins a column only where its net also has diffusion
  CHECK(count_named(model, "padjoin_") == 0);
  CHECK(count_named(place::build(cdl::parse(kExtractedNames, "buffer.cdl"), 6), "padjoin_") > 0);
}

// Two wires on one track keep m1.2, two positions, apart in either order. A
// and Y of the bare TG take wires of unequal length on track 4, each order at
// the gap and one position short of it; with Y off the track nothing binds.
void wires_on_a_track_apart_in_both_orders() {
  const place::LinearModel model = place::build(cdl::parse(kGate, "gate.cdl"), 5);
  const auto wires = [](place::Value order, place::Value low_a, place::Value high_a, place::Value low_y,
                        place::Value high_y) {
    return std::map<std::string, place::Value>{{"track_A_k4", 1}, {"track_Y_k4", 1}, {"q_A_Y", order},
                                               {"lo_A", low_a},    {"hi_A", high_a},   {"lo_Y", low_y},
                                               {"hi_Y", high_y}};
  };
  const auto broken_pair = [&](const std::map<std::string, place::Value>& values) {
    return broken(model, "ontrack_a_A_Y_k4", values) + broken(model, "ontrack_b_A_Y_k4", values);
  };
  // A on 1 to 4, then Y from 6
  CHECK(broken_pair(wires(1, 1, 4, 6, 7)) == 0);
  CHECK(broken_pair(wires(1, 1, 4, 5, 7)) == 1);
  // Y on 1 to 2, then A from 4
  CHECK(broken_pair(wires(0, 4, 8, 1, 2)) == 0);
  CHECK(broken_pair(wires(0, 3, 8, 1, 2)) == 1);
  std::map<std::string, place::Value> apart = wires(0, 3, 8, 1, 2);
  apart["track_Y_k4"] = 0;
  CHECK(broken_pair(apart) == 0);
}

// Poly heads of two gate nets keep poly.2, three half sites, apart from the
// first pad position on, in either order, and a head keeps poly.2 from
// another net's gate line. PB's gate line in column 1 stands at half site 3.
void heads_apart_from_the_first_pad_position() {
  const place::LinearModel model = place::build(cdl::parse(kGate, "gate.cdl"), 5);
  CHECK(broken(model, "heads_P_PB_", {{"pad_P_p2", 1}, {"pad_PB_p4", 1}}) == 1);
  CHECK(broken(model, "heads_P_PB_", {{"pad_P_p2", 1}, {"pad_PB_p5", 1}}) == 0);
  CHECK(broken(model, "heads_P_PB_", {{"pad_PB_p2", 1}, {"pad_P_p4", 1}}) == 1);
  CHECK(broken(model, "heads_P_PB_", {{"pad_PB_p2", 1}, {"pad_P_p5", 1}}) == 0);
  CHECK(broken(model, "headline_P_", {{"pad_P_p2", 1}, {"x_MP0_t2_c1_f0", 1}}) == 1);
  CHECK(broken(model, "headline_P_", {{"pad_P_p5", 1}, {"x_MP0_t2_c1_f0", 1}}) == 0);
}

// An outer-tier device needs an inner-tier device of its gate net in its
// column. The row's form is product output, so each coefficient is pinned.
void alignment_row_as_written() {
  const std::string text = ".subckt fingers A Y VGND VNB VPB VPWR\n"
                           "*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B\n"
                           "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                           "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                           "MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                           ".ends\n";
  const place::LinearModel model = place::build(cdl::parse(text, "fingers.cdl"), 3);
  CHECK(model.lp().find("\nalign_MN0_c1: x_MN0_t0_c1_f0 + x_MN0_t0_c1_f1 - x_MN1_t1_c1_f0 - x_MN1_t1_c1_f1 <= 0;\n") !=
        std::string::npos);
  CHECK(model.smt2().find("(assert (! (<= (+ x_MN0_t0_c1_f0 x_MN0_t0_c1_f1 (* (- 1) x_MN1_t1_c1_f0) "
                          "(* (- 1) x_MN1_t1_c1_f1)) 0) :named align_MN0_c1))") != std::string::npos);
  // A lone pfet has no partner, so its outer tier is closed
  CHECK(model.lp().find("\nalign_MP0_c1: x_MP0_t3_c1_f0 + x_MP0_t3_c1_f1 <= 0;\n") != std::string::npos);
}

// Gate lines of two nets may not share a column. case_mux2i has four gate
// nets, S on four devices and SB, A0 and A1 on two each, and every device has
// two flips in its inner tier, so a column holds 8 x 4 rows for S against each
// other net and 4 x 4 for each of the three other pairs: 3 x 32 + 3 x 16 = 144.
// At 11 sites the columns run from 1 to 9.
void gate_lines_apart_in_every_column() {
  const place::LinearModel model = place::build(cdl::read("tests/cases/place/case_mux2i.cdl"), 11);
  std::size_t first = 0, last = 0, past = 0;
  for (const place::Constraint& constraint : model.constraints()) {
    if (constraint.name.rfind("lines_", 0) != 0) continue;
    if (constraint.name.find("_c1_f") != std::string::npos) ++first;
    if (constraint.name.find("_c9_f") != std::string::npos) ++last;
    if (constraint.name.find("_c10_f") != std::string::npos) ++past;
  }
  CHECK(count_named(model, "lines_") == 9 * 144);
  CHECK(first == 144);
  CHECK(last == 144);
  CHECK(past == 0);
  // S on MN0 in the nfet tier against A0 on MP1 in the pfet tier, both in column 1
  CHECK(count_named(model, "lines_x_MN0_t1_c1_f0_x_MP1_t2_c1_f0") == 1);
}

}  // namespace

int main() {
  inverter_model();
  doglegs_of_gate_nets_with_columns();
  dogleg_least_length();
  drop_removes_a_family();
  build_refuses_cells_it_cannot_draw();
  extracted_names_become_symbols();
  colliding_symbols_are_refused();
  lower_bound_from_columns_and_pads();
  search_bound_below_the_lower_bound_is_refused();
  pin_access_only_for_input_gates();
  columns_cover_segments();
  wires_on_a_track_apart_in_both_orders();
  heads_apart_from_the_first_pad_position();
  alignment_row_as_written();
  gate_lines_apart_in_every_column();
  return unit::finish();
}
