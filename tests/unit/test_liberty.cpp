// Liberty reader tests: the sample library, each refusal with its file and line; the fit
// against a hand calculation, its picks of the worst and the slowest in both orders and
// its refusals; the specify writer's conditional paths and expressions
#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <utility>
#include <vector>

#include "char/fit.hpp"
#include "char/grid.hpp"
#include "char/liberty.hpp"
#include "char/specify.hpp"
#include "check.hpp"
#include "le/number.hpp"

using namespace wc;

namespace {

const std::string kSample = "tests/cases/char/sample.lib";
const std::string kGrid = "tests/cases/char/grid.txt";
constexpr double kTau = 10;  // ps, as the sample's delays were made

using unit::read_text;

bool near(double value, double expected, double tolerance) { return std::fabs(value - expected) <= tolerance; }

// The sample with one text replaced, which must be there
std::string edited(const std::string& from, const std::string& to) {
  std::string text = read_text(kSample);
  const std::size_t at = text.find(from);
  if (at == std::string::npos) {
    FAIL("the sample holds no '" + from + "'");
    return text;
  }
  return text.replace(at, from.size(), to);
}

// The line of the sample on which text first stands
int line_of(const std::string& text) {
  const std::string sample = read_text(kSample);
  const std::size_t at = sample.find(text);
  if (at == std::string::npos) FAIL("the sample holds no '" + text + "'");
  int line = 1;
  for (std::size_t i = 0; i < at && i < sample.size(); ++i) line += sample[i] == '\n';
  return line;
}

std::string at(int line) { return kSample + ":" + std::to_string(line) + ": "; }

liberty::Library sample() {
  try {
    return liberty::read(kSample);
  } catch (const std::exception& error) {
    FAIL(std::string("read the sample: ") + error.what());
    return {};
  }
}

characterisation::Grid grid() { return characterisation::read_grid(kGrid); }

liberty::Cell& cell_of(liberty::Library& library, const std::string& name) {
  for (liberty::Cell& cell : library.cells)
    if (cell.name == name) return cell;
  FAIL("no cell " + name);
  static liberty::Cell none;
  return none;
}

liberty::Pin& pin_of(liberty::Cell& cell, const std::string& name) {
  for (liberty::Pin& pin : cell.pins)
    if (pin.name == name) return pin;
  FAIL("no pin " + name);
  static liberty::Pin none;
  return none;
}

const liberty::InputFit& input_of(const liberty::CellFit& fit, const std::string& input) {
  for (const liberty::InputFit& line : fit.inputs)
    if (line.input == input) return line;
  FAIL("no fit of input " + input);
  static liberty::InputFit none;
  return none;
}

// ---- reader

void reads_the_sample() {
  const liberty::Library library = sample();
  CHECK(library.name == "wc_sample_tt");
  CHECK(library.time_unit_ns == 1 && library.capacitance_unit_pf == 1);
  CHECK(library.nom_voltage && *library.nom_voltage == 1.8);
  CHECK(library.thresholds.at("input_threshold_pct_rise") == 50);
  CHECK(library.thresholds.at("slew_upper_threshold_pct_fall") == 80);
  CHECK(library.thresholds.size() == 8);
  const liberty::Template& grid = library.templates.at("wc_grid");
  CHECK(grid.variable_1 == "input_net_transition" && grid.variable_2 == "total_output_net_capacitance");
  CHECK(grid.index_1 == (std::vector<double>{0.01, 0.1}));
  CHECK(grid.index_2 == (std::vector<double>{0.002, 0.004, 0.006, 0.008}));
  CHECK(library.power_templates.count("wc_energy") == 1);
  CHECK(library.cells.size() == 4);

  const liberty::Cell& inverter = library.cell("wc_inv_2");
  CHECK(inverter.area == 2.5024);
  CHECK(inverter.leakage_power && *inverter.leakage_power == 0.25);
  CHECK(inverter.pg_pins == (std::vector<std::string>{"VGND", "VPWR"}));
  CHECK(inverter.leakages.size() == 2 && inverter.leakages[0].when == "!A" && inverter.leakages[0].value == 0.3);
  CHECK(inverter.pin("A").direction == "input" && inverter.pin("A").capacitance == 0.002);
  const liberty::Pin& output = inverter.pin("Y");
  CHECK(output.direction == "output" && output.function == "!A");
  CHECK(output.timings.size() == 1 && output.powers.size() == 1);
  const liberty::Timing& timing = output.timings.front();
  CHECK(timing.related_pin == "A" && timing.sense == "negative_unate" && timing.when.empty());
  CHECK(timing.cell_rise && timing.cell_fall && timing.rise_transition && timing.fall_transition);
  // Rows by slew, the second row on a continued line; columns by load
  CHECK(timing.cell_rise->at(1, 2) == 0.077);
  CHECK(timing.cell_rise->at(0, 3) == 0.072);
  CHECK(timing.cell_rise->line == line_of("cell_rise (wc_grid)"));
  EXPECT_THROWS(timing.cell_rise->at(2, 0), "lie outside table wc_grid");
  CHECK(output.powers.front().rise_power && output.powers.front().rise_power->at(1, 0) == 0.002);

  // One input, two timing groups, one a side state
  const liberty::Pin& xnor = library.cell("wc_xnor2_tg").pin("Y");
  CHECK(xnor.timings.size() == 4);
  CHECK(xnor.timings[0].related_pin == "A" && xnor.timings[0].when == "B" &&
        xnor.timings[0].sense == "positive_unate");
  CHECK(xnor.timings[1].related_pin == "A" && xnor.timings[1].when == "!B" &&
        xnor.timings[1].sense == "negative_unate");
  CHECK(library.cell("wc_tap").pins.empty() && library.cell("wc_tap").area == 0.8344);
}

void reads_comments_units_and_own_indices() {
  // A line comment, a unit in ps and fF, and a table with its own load index
  std::string text = edited("time_unit : \"1ns\";", "time_unit : \"1ps\"; // picoseconds");
  text.replace(text.find("capacitive_load_unit (1, pf);"), 29, "capacitive_load_unit (1, ff);");
  const std::string rise = "        cell_rise (wc_grid) {\n";
  text.replace(text.find(rise), rise.size(), rise + "          index_2 (\"1, 2, 3, 4\"); /* own loads */\n");
  const liberty::Library library = liberty::parse(text, kSample);
  CHECK(library.time_unit_ns == 1e-3 && library.capacitance_unit_pf == 1e-3);
  const liberty::Timing& timing = library.cell("wc_inv_2").pin("Y").timings.front();
  CHECK(timing.cell_rise->loads() == (std::vector<double>{1, 2, 3, 4}));
  CHECK(timing.cell_fall->loads() == (std::vector<double>{0.002, 0.004, 0.006, 0.008}));
  CHECK(timing.cell_rise->slews() == (std::vector<double>{0.01, 0.1}));
}

void tree_of_groups_and_attributes() {
  const liberty::Group top = liberty::parse_tree(
      "library (x) { a : 1 ; b (2, \"3, 4\") ; g (n) { c : \"d\" ; } }\n", "t.lib");
  CHECK(top.type == "library" && top.names == std::vector<std::string>{"x"});
  CHECK(top.attributes.size() == 2 && top.groups.size() == 1);
  CHECK(!top.attributes[0].complex && top.attributes[0].values == std::vector<std::string>{"1"});
  CHECK(top.attributes[1].complex && top.attributes[1].values == (std::vector<std::string>{"2", "3, 4"}));
  CHECK(top.groups[0].attribute("c") && top.groups[0].attribute("c")->values.front() == "d");
  CHECK(top.attribute("z") == nullptr);
}

void refuses_broken_files() {
  const std::string& file = kSample;
  // Unbalanced braces: one missing at the end, one too many
  const std::string text = read_text(file);
  const std::size_t last = text.rfind('}');
  EXPECT_THROWS(liberty::parse(text.substr(0, last), file), at(line_of("library (")) + "group library is not closed");
  EXPECT_THROWS(liberty::parse(text + "}\n", file), "a '}' closes no group");
  const int pin_y = line_of("function : \"!A\"");
  // A brace too many inside the file is found where the braces run out, at the last one
  const std::string closed_early = edited("      function : \"!A\";\n", "      function : \"!A\";\n  }\n");
  const int last_line = static_cast<int>(std::count(closed_early.begin(), closed_early.end(), '\n'));
  EXPECT_THROWS(liberty::parse(closed_early, file), at(last_line) + "a '}' closes no group");
  // An unterminated string
  EXPECT_THROWS(liberty::parse(edited("function : \"!A\";", "function : \"!A;"), file),
                at(pin_y) + "a string is not closed on its line");
  EXPECT_THROWS(liberty::parse(edited("/* Sample", "/ * Sample"), file), at(1) + "expected ':' or '(' after /");
  EXPECT_THROWS(liberty::parse(text + "/* open", file), "a comment is not closed");
  // A table whose rows or a row differ from its indices
  const std::string rows = "values (\"0.0240, 0.0400, 0.0616, 0.0720\", \\\n                  ";
  const int values = line_of(rows);
  EXPECT_THROWS(liberty::parse(edited(rows, "values ("), file),
                at(values) + "values of cell_rise hold 1 rows where its indices ask 2");
  EXPECT_THROWS(liberty::parse(edited("\"0.0300, 0.0500, 0.0770, 0.0900\"", "\"0.0300, 0.0500, 0.0770\""), file),
                at(values + 1) + "row 2 of the values of cell_rise holds 3 values where its indices ask 4");
  const std::string loads = "index_2 (\"0.002, 0.004, 0.006, 0.008\");";
  EXPECT_THROWS(liberty::parse(edited(loads, "index_2 (\"0.002, 0.004\");"), file),
                at(values) + "row 1 of the values of cell_rise holds 4 values where its indices ask 2");
  // A number that does not parse, in a table, an attribute and an index; nan is no number either
  EXPECT_THROWS(liberty::parse(edited("0.0770", "0.07x0"), file),
                at(values + 1) + "an entry of values of cell_rise '0.07x0'");
  EXPECT_THROWS(liberty::parse(edited("0.0770", "nan"), file),
                at(values + 1) + "an entry of values of cell_rise 'nan'");
  EXPECT_THROWS(liberty::parse(edited("0.0770,", "0.0770,,"), file), at(values + 1) + "an empty entry");
  EXPECT_THROWS(liberty::parse(edited("capacitance : 0.002;", "capacitance : two;"), file),
                at(line_of("capacitance : 0.002;")) + "capacitance 'two' is not a number");
  EXPECT_THROWS(liberty::parse(edited("area : 2.5024;", "area : 2.5.0;"), file),
                at(line_of("area : 2.5024;")) + "area '2.5.0' is not a number");
  // An attribute without its ';', a table of no template, a cell given twice
  EXPECT_THROWS(liberty::parse(edited("area : 2.5024;", "area : 2.5024"), file),
                at(line_of("area : 2.5024;")) + "attribute area is not ended by ';'");
  EXPECT_THROWS(liberty::parse(edited("cell_rise (wc_grid)", "cell_rise (wc_other)"), file),
                at(line_of("cell_rise (wc_grid)")) +
                    "table cell_rise takes template wc_other, which the library does not define");
  EXPECT_THROWS(liberty::parse(edited("cell (wc_xnor2_tg)", "cell (wc_inv_2)"), file),
                at(line_of("cell (wc_xnor2_tg)")) + "cell wc_inv_2 given twice");
  EXPECT_THROWS(liberty::parse("", file), file + ":0: a Liberty file holds one top-level group, and this one holds 0");
  // A missing file, and a cell or pin asked for that is not there
  EXPECT_THROWS(liberty::read("tests/cases/char/no_such.lib"),
                "tests/cases/char/no_such.lib:0: cannot open the Liberty file");
  const liberty::Library library = sample();
  EXPECT_THROWS(library.cell("wc_nand2"), at(line_of("library (")) + "library wc_sample_tt has no cell wc_nand2");
  EXPECT_THROWS(library.cell("wc_inv_2").pin("B"), at(line_of("cell (wc_inv_2)")) + "cell wc_inv_2 has no pin B");
}

// ---- fit

// wc_inv_2 of the sample by hand: rise 30, 50, 90 ps at h = 1, 2, 4 lie on g 2, p 1 and predict
// 70 ps at h = 3 against the table's 77 ps; the fall lies on g 1, p 2 and meets its 50 ps
void fit_by_hand() {
  const liberty::CellFit fit = liberty::fit_cell(sample(), "wc_inv_2", grid(), kTau);
  CHECK(fit.inputs.size() == 1 && fit.without_timing.empty());
  const liberty::InputFit& a = input_of(fit, "A");
  CHECK(a.output == "Y" && a.groups == 1);
  CHECK(near(a.rise.logical_effort, 2, 1e-9) && near(a.rise.parasitic_delay, 1, 1e-9));
  CHECK(near(a.fall.logical_effort, 1, 1e-9) && near(a.fall.parasitic_delay, 2, 1e-9));
  CHECK(near(a.mean_logical_effort(), 1.5, 1e-9) && near(a.mean_parasitic_delay(), 1.5, 1e-9));
  CHECK(near(a.rise.predicted_ps, 70, 1e-9) && near(a.rise.table_ps, 77, 1e-9));
  CHECK(near(a.rise.heldout_error_pct, 7.0 / 77 * 100, 1e-9) && near(a.fall.heldout_error_pct, 0, 1e-9));
  CHECK(near(fit.heldout_error_pct(), 7.0 / 77 * 100, 1e-9));

  // A of wc_xnor2_tg takes the slower of its two side states at each load: rise 32, 50, 95 ps
  // (h = 1, 2, 4) give g 9.9 / (42 / 9) and p 5.9 - 7 g / 3, against 77 ps at h = 3;
  // fall 30, 42, 60 ps give g 4.6 / (42 / 9) and p 4.4 - 7 g / 3, against 52 ps
  const liberty::CellFit xnor = liberty::fit_cell(sample(), "wc_xnor2_tg", grid(), kTau);
  const liberty::InputFit& xa = input_of(xnor, "A");
  CHECK(xa.groups == 2);
  const double g_rise = 9.9 / (42.0 / 9), p_rise = 5.9 - 7 * g_rise / 3;
  const double g_fall = 4.6 / (42.0 / 9), p_fall = 4.4 - 7 * g_fall / 3;
  CHECK(near(xa.rise.logical_effort, g_rise, 1e-9) && near(xa.rise.parasitic_delay, p_rise, 1e-9));
  CHECK(near(xa.fall.logical_effort, g_fall, 1e-9) && near(xa.fall.parasitic_delay, p_fall, 1e-9));
  CHECK(near(xa.rise.heldout_error_pct, std::fabs(10 * (3 * g_rise + p_rise) - 77) / 77 * 100, 1e-9));
  CHECK(near(xa.fall.heldout_error_pct, std::fabs(10 * (3 * g_fall + p_fall) - 52) / 52 * 100, 1e-9));
  // B's capacitance is twice A's, so the same loads give half the h
  const liberty::InputFit& xb = input_of(xnor, "B");
  CHECK(near(xb.rise.logical_effort, 2, 1e-9) && near(xb.rise.parasitic_delay, 1, 1e-9));

  // PB of wc_cmux_tg has no timing group: it has no line and is named
  const liberty::CellFit mux = liberty::fit_cell(sample(), "wc_cmux_tg", grid(), kTau);
  CHECK(mux.inputs.size() == 3 && mux.without_timing == std::vector<std::string>{"PB"});
}

// The worst edge, the slowest side state and the worst input, each in both orders
void fit_picks_in_both_orders() {
  // Rise and fall swapped: the edges' errors swap and the worst stays
  liberty::Library swapped = sample();
  liberty::Timing& timing = pin_of(cell_of(swapped, "wc_inv_2"), "Y").timings.front();
  std::swap(timing.cell_rise, timing.cell_fall);
  const liberty::CellFit straight = liberty::fit_cell(sample(), "wc_inv_2", grid(), kTau);
  const liberty::CellFit turned = liberty::fit_cell(swapped, "wc_inv_2", grid(), kTau);
  CHECK(turned.inputs[0].fall.heldout_error_pct == straight.inputs[0].rise.heldout_error_pct);
  CHECK(turned.inputs[0].rise.heldout_error_pct == straight.inputs[0].fall.heldout_error_pct);
  CHECK(turned.heldout_error_pct() == straight.heldout_error_pct() && straight.heldout_error_pct() > 9);

  // The two side states of A in the other order give the same slowest delays
  liberty::Library reordered = sample();
  std::vector<liberty::Timing>& timings = pin_of(cell_of(reordered, "wc_xnor2_tg"), "Y").timings;
  std::swap(timings[0], timings[1]);
  const liberty::InputFit first = input_of(liberty::fit_cell(sample(), "wc_xnor2_tg", grid(), kTau), "A");
  const liberty::InputFit second = input_of(liberty::fit_cell(reordered, "wc_xnor2_tg", grid(), kTau), "A");
  CHECK(first.rise.logical_effort == second.rise.logical_effort);
  CHECK(first.fall.parasitic_delay == second.fall.parasitic_delay);
  CHECK(first.heldout_error_pct() == second.heldout_error_pct());

  // The two inputs in the other order give the same worst, which is A's (B's tables lie on lines)
  liberty::Library inputs = sample();
  std::vector<liberty::Pin>& pins = cell_of(inputs, "wc_xnor2_tg").pins;
  std::swap(pins[0], pins[1]);
  const liberty::CellFit forward = liberty::fit_cell(sample(), "wc_xnor2_tg", grid(), kTau);
  const liberty::CellFit backward = liberty::fit_cell(inputs, "wc_xnor2_tg", grid(), kTau);
  CHECK(backward.inputs[0].input == "B" && forward.inputs[0].input == "A");
  CHECK(forward.heldout_error_pct() == backward.heldout_error_pct());
  CHECK(forward.heldout_error_pct() == input_of(forward, "A").heldout_error_pct());
  CHECK(input_of(forward, "B").heldout_error_pct() < input_of(forward, "A").heldout_error_pct());
}

void fit_refusals() {
  const liberty::Library library = sample();
  characterisation::Grid one = grid();
  one.fit_loads = {0};
  EXPECT_THROWS(liberty::fit_cell(library, "wc_inv_2", one, kTau),
                "the fit takes at least two loads, and the grid's fit_loads gives 1");
  characterisation::Grid none = grid();
  none.fit_loads = {};
  EXPECT_THROWS(liberty::fit_cell(library, "wc_inv_2", none, kTau), "at least two loads");
  characterisation::Grid held = grid();
  held.fit_loads = {0, 1, 2};
  EXPECT_THROWS(liberty::fit_cell(library, "wc_inv_2", held, kTau), "held-out load 2 is also a fit load");
  characterisation::Grid twice = grid();
  twice.fit_loads = {0, 1, 1};
  EXPECT_THROWS(liberty::fit_cell(library, "wc_inv_2", twice, kTau), "gives load 1 twice");
  // Just past each end of the grid
  characterisation::Grid past = grid();
  past.fit_slew = 2;
  EXPECT_THROWS(liberty::fit_cell(library, "wc_inv_2", past, kTau), "fit_slew 2 lies outside its 2 points");
  past = grid();
  past.fit_loads = {0, 4};
  EXPECT_THROWS(liberty::fit_cell(library, "wc_inv_2", past, kTau), "fit load 4 lies outside its 4 points");
  past = grid();
  past.heldout_load = -1;
  EXPECT_THROWS(liberty::fit_cell(library, "wc_inv_2", past, kTau), "heldout_load -1 lies outside");
  // A table that is not on the grid
  characterisation::Grid other = grid();
  other.loads[3] = 0.009;
  EXPECT_THROWS(liberty::fit_cell(library, "wc_inv_2", other, kTau),
                at(line_of("cell_rise (wc_grid)")) + "cell_rise of the timing group from A has the loads");
  // A NaN and a negative delay, each at a point that the fit takes
  for (const double bad : {std::numeric_limits<double>::quiet_NaN(), -0.01, 0.0}) {
    liberty::Library broken = sample();
    pin_of(cell_of(broken, "wc_inv_2"), "Y").timings.front().cell_fall->values[1][3] = bad;
    EXPECT_THROWS(liberty::fit_cell(broken, "wc_inv_2", grid(), kTau), "which is not a delay above zero");
  }
  liberty::Library broken = sample();
  pin_of(cell_of(broken, "wc_inv_2"), "Y").timings.front().cell_rise->values[1][2] = -1;  // the held-out load
  EXPECT_THROWS(liberty::fit_cell(broken, "wc_inv_2", grid(), kTau),
                "cell_rise of the timing group from A holds -1000 ps");
  // An input without capacitance, a cell without timing, a bad tau
  liberty::Library bare = sample();
  pin_of(cell_of(bare, "wc_inv_2"), "A").capacitance.reset();
  EXPECT_THROWS(liberty::fit_cell(bare, "wc_inv_2", grid(), kTau), "pin A of wc_inv_2 has no capacitance above zero");
  EXPECT_THROWS(liberty::fit_cell(library, "wc_tap", grid(), kTau), "cell wc_tap has no timing group to fit");
  EXPECT_THROWS(liberty::fit_cell(library, "wc_nand2", grid(), kTau), "has no cell wc_nand2");
  EXPECT_THROWS(liberty::tau_of("8ps"), "tau '8ps' ps is not a number above zero");
  EXPECT_THROWS(liberty::tau_of("0"), "is not a number above zero");
  CHECK(liberty::tau_of("8.03813") == 8.03813);
}

void fit_text() {
  const liberty::Library library = sample();
  const liberty::CellFit fit = liberty::fit_cell(library, "wc_cmux_tg", grid(), kTau);
  const std::string text = liberty::describe(fit, library, grid(), kTau, "weft fit LIB GRID 10 wc_cmux_tg OUT");
  CHECK(text.find("# wc_cmux_tg: g and p of each input") == 0);
  CHECK(text.find("tau 10 ps") != std::string::npos);
  CHECK(text.find("# generated by `weft fit LIB GRID 10 wc_cmux_tg OUT` (src/char) from " + kSample +
                  ", library wc_sample_tt\n") != std::string::npos);
  CHECK(text.find("# P has 2 timing groups to Y") != std::string::npos);
  CHECK(text.find("# PB has no timing group of its own\n") != std::string::npos);
  CHECK(text.find("\nP Y g_rise ") != std::string::npos);
  CHECK(text.find(" err_rise_pct ") != std::string::npos && text.find(" heldout_err_pct ") != std::string::npos);
  const std::string last = text.substr(text.rfind('\n', text.size() - 2) + 1);
  CHECK(last == "heldout_err_pct " + le::number(fit.heldout_error_pct()) + "\n");
}

// ---- specify

void expressions() {
  const std::vector<std::string> pins = {"A", "B", "C", "D", "CI", "PB"};
  const auto verilog = [&](const std::string& when) { return liberty::verilog_expression(when, pins, "f", 3); };
  CHECK(verilog("B") == "B");
  CHECK(verilog("!B") == "!B");
  CHECK(verilog("B'") == "!B");
  CHECK(verilog("!CI&A") == "!CI & A");
  CHECK(verilog("A|B") == "A | B");
  CHECK(verilog("A^B") == "A ^ B");
  CHECK(verilog("!(A^B)") == "!(A ^ B)");
  // Liberty's precedence: ! then ^ then & then |, which Verilog's differs from, so parentheses
  CHECK(verilog("!A&B|C^D") == "(!A & B) | (C ^ D)");
  CHECK(verilog("A&B^C") == "A & (B ^ C)");
  CHECK(verilog("A*B+C") == "(A & B) | C");
  CHECK(verilog("A B | !C") == "(A & B) | !C");
  CHECK(verilog("A&B&!PB") == "A & B & !PB");
  CHECK(verilog("(A|B)'&1") == "!(A | B) & 1'b1");
  EXPECT_THROWS(verilog("A &"), "f:3: the expression \"A &\" does not read: an operand is missing");
  EXPECT_THROWS(verilog("(A | B"), "a '(' is not closed");
  EXPECT_THROWS(verilog("A | E"), "E is not an input of the cell");
  EXPECT_THROWS(verilog("$ B"), "'$' stands where an operand is to be");
  EXPECT_THROWS(verilog("A $ B"), "'$ B' follows a whole expression");
  EXPECT_THROWS(verilog("A)"), "')' follows a whole expression");
  EXPECT_THROWS(verilog(" "), "it is empty");
}

void specify_paths() {
  const liberty::Library library = sample();
  // Two groups of one input with a when each give two conditional paths, at slew 0.01 ns and load 0.008 pF
  const std::string xnor = liberty::specify_block(library, library.cell("wc_xnor2_tg"), grid());
  CHECK(xnor.find("    if (B) (A => Y) = (0.072, 0.048);\n    if (!B) (A => Y) = (0.076, 0.046);\n") !=
        std::string::npos);
  CHECK(xnor.find("    if (A) (B => Y) = (0.040, 0.044);\n    if (!A) (B => Y) = (0.040, 0.044);\n") !=
        std::string::npos);
  CHECK(xnor.find("  specify\n") == 0 && xnor.find("  endspecify\n") == xnor.size() - 13);
  const std::string inverter = liberty::specify_block(library, library.cell("wc_inv_2"), grid());
  CHECK(inverter.find("    (A => Y) = (0.072, 0.048);\n") != std::string::npos);
  // P of wc_cmux_tg has two paths and PB none
  const std::string mux = liberty::specify_block(library, library.cell("wc_cmux_tg"), grid());
  CHECK(mux.find("if (CI & !A) (P => Y) = (0.072, 0.048);") != std::string::npos);
  CHECK(mux.find("if (!CI & A) (P => Y) = (0.048, 0.072);") != std::string::npos);
  CHECK(mux.find("if (P & !PB) (CI => Y)") != std::string::npos);
  CHECK(mux.find("(PB =>") == std::string::npos);
  EXPECT_THROWS(liberty::specify_block(library, library.cell("wc_tap"), grid()),
                "cell wc_tap has no timing group for a path");
  characterisation::Grid past = grid();
  past.specify_load = 4;
  EXPECT_THROWS(liberty::specify_block(library, library.cell("wc_inv_2"), past), "specify_load 4 lies outside it");
  liberty::Library broken = sample();
  pin_of(cell_of(broken, "wc_inv_2"), "Y").timings.front().cell_fall.reset();
  EXPECT_THROWS(liberty::specify_block(broken, broken.cell("wc_inv_2"), grid()), "lacks cell_rise or cell_fall");
}

const std::string kModel =
    "// wc_xnor2_tg: a model; `weft specify` adds the specify block\n"
    "`timescale 1ns / 1ps\n"
    "module wc_xnor2_tg (A, B, Y, VGND, VNB, VPB, VPWR);\n"
    "  input A, B;\n"
    "  output Y;\n"
    "  inout VGND, VNB, VPB, VPWR;\n"
    "  assign Y = ~(A ^ B);\n"
    "endmodule\n";

void specified_models() {
  const liberty::Library library = sample();
  const std::string out = liberty::specified_model(library, grid(), kModel, "m.v", "weft specify L G m.v OUT");
  CHECK(out.find("// Generated by `weft specify` (src/char) from the Liberty file " + kSample +
                 " and the model m.v; make it again by `weft specify L G m.v OUT`\n" + kModel.substr(0, 20)) == 0);
  const std::size_t block = out.find("  specify\n");
  CHECK(block != std::string::npos && block == out.find("  assign Y = ~(A ^ B);\n") + 23);
  CHECK(out.find("  endspecify\nendmodule\n") == out.size() - 23);
  const auto model_with = [](const std::string& from, const std::string& to) {
    std::string text = kModel;
    return text.replace(text.find(from), from.size(), to);
  };
  const std::string specified = model_with("endmodule", "specify\nendspecify\nendmodule");
  EXPECT_THROWS(liberty::specified_model(library, grid(), specified, "m.v", ""),
                "m.v:0: the model holds a specify block already");
  EXPECT_THROWS(liberty::specified_model(library, grid(), model_with("wc_xnor2_tg (", "wc_nor2 ("), "m.v", ""),
                "has no cell wc_nor2");
  EXPECT_THROWS(liberty::specified_model(library, grid(), model_with("1ps", "1ns"), "m.v", ""),
                "not under `timescale 1ns / 1ps");
  EXPECT_THROWS(liberty::specified_model(library, grid(), model_with("A, B, Y,", "A, Y,"), "m.v", ""),
                "m.v:3: module wc_xnor2_tg has no port B");
  EXPECT_THROWS(liberty::specified_model(library, grid(), kModel + kModel, "m.v", ""), "one module and one endmodule");
  EXPECT_THROWS(liberty::specified_model(library, grid(), model_with("\nendmodule", " endmodule"), "m.v", ""),
                "m.v:7: endmodule is to stand at the start of its own line");
  EXPECT_THROWS(liberty::specified_model_file(library, grid(), "tests/cases/char/no_such.v", ""),
                "tests/cases/char/no_such.v:0: cannot open the model");
}

}  // namespace

int main() {
  const std::vector<std::pair<const char*, void (*)()>> tests = {
      {"reads_the_sample", reads_the_sample},
      {"reads_comments_units_and_own_indices", reads_comments_units_and_own_indices},
      {"tree_of_groups_and_attributes", tree_of_groups_and_attributes},
      {"refuses_broken_files", refuses_broken_files},
      {"fit_by_hand", fit_by_hand},
      {"fit_picks_in_both_orders", fit_picks_in_both_orders},
      {"fit_refusals", fit_refusals},
      {"fit_text", fit_text},
      {"expressions", expressions},
      {"specify_paths", specify_paths},
      {"specified_models", specified_models},
  };
  for (const auto& [name, test] : tests) {
    try {
      test();
    } catch (const std::exception& error) {
      FAIL(std::string(name) + " threw: " + error.what());
    }
  }
  return unit::finish();
}
