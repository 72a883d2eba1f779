// Characteriser tests: the cell descriptions and their states, the grid, the deck
// writer's jobs, the log reader's refusals and the Liberty writer's refusals
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "bench/corners.hpp"
#include "char/cell.hpp"
#include "char/datasheet.hpp"
#include "char/deck.hpp"
#include "char/grid.hpp"
#include "char/measure.hpp"
#include "char/writer.hpp"
#include "check.hpp"

using namespace wc;
using namespace wc::characterisation;

namespace {

const std::vector<std::string> kInverterPorts = {"A", "Y", "VGND", "VNB", "VPB", "VPWR"};
const std::string kInverter = "cell t_inv\noutput Y !A\narc A Y negative\n";
const std::vector<std::string> kSelectPorts = {"A", "CI", "P", "PB", "Y", "VGND", "VNB", "VPB", "VPWR"};
const std::string kSelect =
    "cell t_cmux\noutput Y (P&CI)|(!P&A)\nlegal P PB\narc CI Y positive P&!PB\narc A Y positive !P&PB\n"
    "arc P Y positive CI&!A\narc P Y negative !CI&A\n";

// Two slews and two loads
const std::string kGrid =
    "slews_ns 0.01 0.1\nloads_pf 0.001 0.01\nfit_slew 0\nfit_loads 0 1\nheldout_load 0\nspecify_slew 0\nspecify_load 1\n";
const std::string kGridText =
    "slews_ns 0.01 0.1 0.2\nloads_pf 0.001 0.01 0.02\nfit_slew 0\nfit_loads 0 1\nheldout_load 2\nspecify_slew 0\nspecify_load 1\n";

bench::Corner corner() {
  bench::Corner c;
  c.name = "tt";
  c.process = "tt";
  c.vdd = 1.8;
  c.temperature = 25;
  return c;
}

Grid grid() { return parse_grid(kGridText, "grid.txt"); }

Description inverter() { return parse_description(kInverter, "t_inv.char", kInverterPorts); }

// A whole arc log of the inverter: every point, the output settled, the supplies
// giving the load's charge where the output rises
std::string inverter_log(const Grid& g) {
  std::ostringstream out;
  out << "Circuit: t_inv arc0\n";
  for (const char* edge : {"rise", "fall"})
    for (std::size_t s = 0; s < g.slews.size(); ++s)
      for (std::size_t l = 0; l < g.loads.size(); ++l) {
        const bool output_rises = std::string(edge) == "fall";
        const double charge = output_rises ? -g.loads[l] * 1e-12 * 1.8 : 0;
        out << "wc arc 0 " << edge << " " << s << " " << l << " 1e-09 " << (10 + s + l) * 1e-12 << " 1e-11 3e-11 "
            << (output_rises ? "1.8" : "0.001") << " 0 0 " << charge << " 0\n";
      }
  out << "ngspice-45 done\n";
  return out.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) {
    FAIL("no '" + from + "' to replace");
    return text;
  }
  return text.replace(at, from.size(), to);
}

void expressions() {
  const Expression function = Expression::parse("(P&CI)|(!P&A)");
  CHECK(function.value({{"P", true}, {"CI", true}, {"A", false}}));
  CHECK(!function.value({{"P", true}, {"CI", false}, {"A", true}}));
  CHECK(function.value({{"P", false}, {"CI", false}, {"A", true}}));
  CHECK((function.pins() == std::vector<std::string>{"P", "CI", "A"}));
  const Expression exclusive = Expression::parse("!(A^B)");
  CHECK(exclusive.value({{"A", true}, {"B", true}}));
  CHECK(!exclusive.value({{"A", true}, {"B", false}}));
  CHECK(Expression::parse("A'").value({{"A", false}}));
  CHECK(Expression::parse("A*B+C").value({{"A", false}, {"B", true}, {"C", true}}));
  EXPECT_THROWS(Expression::parse("(A&B"), "not closed");
  EXPECT_THROWS(Expression::parse("A&"), "term is missing");
  EXPECT_THROWS(Expression::parse("A B"), "unexpected");
  EXPECT_THROWS(Expression::parse("2A"), "no pin name");
  EXPECT_THROWS(Expression::parse("A").value({{"B", true}}), "no level for pin A");
}

void descriptions() {
  const Description select = parse_description(kSelect, "t_cmux.char", kSelectPorts);
  CHECK((select.inputs == std::vector<std::string>{"A", "CI", "P", "PB"}));
  CHECK(select.partner_of("P") == "PB");
  CHECK(select.is_complement("PB"));
  CHECK(select.arcs.size() == 4);
  // CI's side states: A either way with P high and PB low
  const std::vector<State> sides = side_states(select, select.arcs[0]);
  CHECK(sides.size() == 2);
  for (const State& side : sides) CHECK(side.at("P") && !side.at("PB") && !side.at("CI"));
  // P's arcs ride PB along, one side state each
  CHECK(side_states(select, select.arcs[2]).size() == 1);
  CHECK(side_states(select, select.arcs[2]).front().at("PB"));

  const std::string file = "t.char";
  EXPECT_THROWS(parse_description("cell t_inv\noutput Y !A\narc A Y positive\n", file, kInverterPorts),
                "does not switch with A");
  EXPECT_THROWS(parse_description("cell t_inv\noutput Y !A\n", file, kInverterPorts), "no arc");
  EXPECT_THROWS(parse_description("cell t_inv\narc A Y negative\n", file, kInverterPorts), "no output");
  EXPECT_THROWS(parse_description("cell t_inv\noutput Y !A\narc A Y negative\nsize 2\n", file, kInverterPorts),
                "unknown keyword 'size'");
  EXPECT_THROWS(parse_description("cell t_inv\noutput Y !A\narc A Y negative B\n", file, kInverterPorts),
                "'B' in 'B' is not an input");
  EXPECT_THROWS(parse_description("cell t_inv\noutput Y !(A\narc A Y negative\n", file, kInverterPorts), "not closed");
  EXPECT_THROWS(parse_description(kSelect + "arc PB Y negative CI&!A\n", file, kSelectPorts), "no arc of its own");
  EXPECT_THROWS(parse_description("cell t_inv\noutput Y !A\narc A Y negative\nstate A=2\n", file, kInverterPorts),
                "'A=2' is not PIN=0");
  EXPECT_THROWS(parse_description(kSelect + "state A=0 CI=0 P=1 PB=1\n", file, kSelectPorts), "one level");
  EXPECT_THROWS(subckt_ports("tests/cases/char/nowhere.spice", "t_inv"), "cannot open");
}

// Every-state leakage stops above kMostStateInputs inputs that switch on their own (design review W1)
void leakage_state_limit() {
  std::vector<std::string> ports;
  std::string function;
  auto wide = [&](int inputs) {
    ports.clear();
    function.clear();
    for (int i = 0; i < inputs; ++i) {
      ports.push_back("I" + std::to_string(i));
      function += (i ? "&" : "") + ports.back();
    }
    for (const char* port : {"Y", "VGND", "VNB", "VPB", "VPWR"}) ports.push_back(port);
    return parse_description("cell t_and\noutput Y " + function + "\narc I0 Y positive " + function.substr(3) + "\n",
                             "t_and.char", ports);
  };
  CHECK(leakage_states(wide(kMostStateInputs)).size() == 16);
  EXPECT_THROWS(leakage_states(wide(kMostStateInputs + 1)), "list its states with state lines");
  // A short stated list stands in for every state
  std::string states = "state I0=0 I1=0 I2=0 I3=0 I4=0\nstate I0=1 I1=0 I2=0 I3=0 I4=0\n";
  wide(kMostStateInputs + 1);
  const Description listed =
      parse_description("cell t_and\noutput Y " + function + "\narc I0 Y positive " + function.substr(3) + "\n" + states,
                        "t_and.char", ports);
  CHECK(leakage_states(listed).size() == 2);
  // A pair counts once: four inputs with one pair give eight legal states
  CHECK(leakage_states(parse_description(kSelect, "t_cmux.char", kSelectPorts)).size() == 8);
}

void grids() {
  const Grid g = grid();
  CHECK(g.slews.size() == 3 && g.loads.size() == 3);
  CHECK((g.fit_loads == std::vector<int>{0, 1}) && g.heldout_load == 2);
  const std::string file = "grid.txt";
  EXPECT_THROWS(parse_grid(replaced(kGridText, "fit_loads 0 1", "fit_loads 0"), file), "at least two loads");
  EXPECT_THROWS(parse_grid(replaced(kGridText, "fit_loads 0 1", "fit_loads 0 2"), file), "also a fit load");
  EXPECT_THROWS(parse_grid(replaced(kGridText, "fit_slew 0", "fit_slew 3"), file), "outside the grid");
  EXPECT_THROWS(parse_grid(replaced(kGridText, "0.01 0.1 0.2", "0.01 0.2 0.1"), file), "not increasing");
  EXPECT_THROWS(parse_grid(replaced(kGridText, "0.01 0.1 0.2", "0.01 x 0.2"), file), "'x' is not a number");
  EXPECT_THROWS(parse_grid(replaced(kGridText, "specify_load 1\n", ""), file), "no specify_load");
  EXPECT_THROWS(parse_grid(kGridText + "fit_slew 1\n", file), "given twice");
  EXPECT_THROWS(parse_grid(kGridText + "corner tt\n", file), "unknown key corner");
  EXPECT_THROWS(parse_grid(kGrid, file), "also a fit load");
}

void decks() {
  const Description select = parse_description(kSelect, "t_cmux.char", kSelectPorts);
  const std::string arc = deck(select, grid(), corner(), parse_job("arc0"), "/x/t_cmux.spice", "/kit");
  CHECK(arc.find("/kit/sky130A/libs.tech/combined/corners/tt.spice") != std::string::npos);
  CHECK(arc.find("set num_threads=1") != std::string::npos);
  // Two side states, two edges, nine points: one reset a side state
  std::size_t transients = 0, resets = 0;
  for (std::size_t at = arc.find("\ntran "); at != std::string::npos; at = arc.find("\ntran ", at + 1)) ++transients;
  for (std::size_t at = arc.find("\nreset\n"); at != std::string::npos; at = arc.find("\nreset\n", at + 1)) ++resets;
  CHECK(transients == 2 * 2 * 9);
  CHECK(resets == 2);
  // PB ramps against P in P's arcs
  const std::string select_arc = deck(select, grid(), corner(), parse_job("arc2"), "/x/t_cmux.spice", "/kit");
  CHECK(select_arc.find("alter @vpb[pwl]") != std::string::npos);
  CHECK(deck(select, grid(), corner(), parse_job("leakage"), "/x/t.spice", "/kit").find("option gmin=1e-15") !=
        std::string::npos);
  EXPECT_THROWS(deck(select, grid(), corner(), parse_job("arc4"), "/x/t.spice", "/kit"), "not an arc");
  EXPECT_THROWS(parse_job("arcs"), "neither arcN");
  EXPECT_THROWS(parse_job("power"), "neither arcN");
}

void arc_logs() {
  const Grid g = grid();
  const Description cell = inverter();
  const std::string log = inverter_log(g);
  const ArcResult result = read_arc_log(log, "run.out", cell, 0, g, corner());
  CHECK(result.rise.size() == 1 && result.fall.size() == 1);
  CHECK(std::fabs(result.fall[0].delay[2][1] - 13e-12) < 1e-18);
  CHECK(std::fabs(result.fall[0].transition[0][0] - 2e-11) < 1e-18);
  // Rising output: the supplies gave exactly the load's charge, so nothing is left
  CHECK(std::fabs(result.fall[0].energy[1][1]) < 1e-21);

  const std::string file = "run.out";
  EXPECT_THROWS(read_arc_log(replaced(log, "wc arc 0 rise 1 1 ", "wc arc 0 rise 1 7 "), file, cell, 0, g, corner()),
                "load index '7' is out of range");
  EXPECT_THROWS(read_arc_log(replaced(log, "wc arc 0 rise 1 1 1e-09 1.2e-11", "wc arc 0 rise 1 1 1e-09 1.2e-1x"), file,
                             cell, 0, g, corner()),
                "is not a number");
  // A failed measure leaves its field empty and says so
  EXPECT_THROWS(read_arc_log(replaced(log, "wc arc 0 rise 1 1 1e-09 1.2e-11", "wc arc 0 rise 1 1 1e-09"), file, cell, 0,
                             g, corner()),
                "fields");
  EXPECT_THROWS(read_arc_log(replaced(log, "Circuit: t_inv arc0\n",
                                      "Error: measure  delay  trig(TARG) : out of interval\n"),
                             file, cell, 0, g, corner()),
                "ngspice reports");
  EXPECT_THROWS(read_arc_log(replaced(log, "Circuit: t_inv arc0\n", " meas tran delay ... failed!\n"), file, cell, 0, g,
                             corner()),
                "ngspice reports");
  // A missing point, a point twice, an output off its rail, an empty log
  std::string missing = log;
  const std::size_t at = missing.find("wc arc 0 fall 2 2");
  missing.erase(at, missing.find('\n', at) + 1 - at);
  EXPECT_THROWS(read_arc_log(missing, file, cell, 0, g, corner()), "a grid point is missing");
  const std::size_t line = log.find("wc arc 0 fall 2 2");
  const std::string twice = log + log.substr(line, log.find('\n', line) + 1 - line);
  EXPECT_THROWS(read_arc_log(twice, file, cell, 0, g, corner()), "a point given twice");
  // Settled within 10 % of the supply: 0.18 V passes as low, 0.181 V does not
  EXPECT_THROWS(read_arc_log(replaced(log, "1e-11 3e-11 0.001", "1e-11 3e-11 0.181"), file, cell, 0, g, corner()),
                "not settled");
  read_arc_log(replaced(log, "1e-11 3e-11 0.001", "1e-11 3e-11 0.18"), file, cell, 0, g, corner());
  EXPECT_THROWS(read_arc_log("ngspice-45 done\n", file, cell, 0, g, corner()), "no arc results");
}

void other_logs() {
  const Description cell = inverter();
  const std::string leakage = "wc leakage 0 !A 2e-11 1e-11 1.8\nwc leakage 1 A 1e-09 9e-10 0.0001\n";
  const std::vector<Leakage> leakages = read_leakage_log(leakage, "run.out", cell, corner());
  CHECK(leakages.size() == 2 && leakages[1].when == "A" && std::fabs(leakages[1].all - 1e-9) < 1e-20);
  EXPECT_THROWS(read_leakage_log("wc leakage 0 !A 2e-11 1e-11 1.8\n", "run.out", cell, corner()), "state A is missing");
  EXPECT_THROWS(read_leakage_log(replaced(leakage, "wc leakage 1 A", "wc leakage 1 !A"), "run.out", cell, corner()),
                "not A");
  EXPECT_THROWS(read_leakage_log(replaced(leakage, "0.0001", "0.9"), "run.out", cell, corner()), "away from its rail");
  EXPECT_THROWS(read_leakage_log(replaced(leakage, "1e-09 9e-10", "1e-09 nan"), "run.out", cell, corner()),
                "is not a number");

  // Charge over swing, less the DC current over the run, and the larger edge
  const std::string capacitance =
      "wc capacitance A 0 rise 1e-09 -9.0e-15 -1e-06\nwc capacitance A 0 fall 1e-09 7.2e-15 0\n";
  const std::vector<PinCapacitance> pins = read_capacitance_log(capacitance, "run.out", cell, corner());
  CHECK(pins.size() == 1 && std::fabs(pins[0].capacitance - 8e-15 / 1.8) < 1e-21);
  const std::string swapped =
      "wc capacitance A 0 fall 1e-09 7.2e-15 0\nwc capacitance A 0 rise 1e-09 -9.0e-15 -1e-06\n";
  CHECK(std::fabs(read_capacitance_log(swapped, "run.out", cell, corner())[0].capacitance - 8e-15 / 1.8) < 1e-21);
  EXPECT_THROWS(read_capacitance_log("wc capacitance A 0 rise 1e-09 -9.0e-15 0\n", "run.out", cell, corner()),
                "1 of its 2 points");
  EXPECT_THROWS(read_capacitance_log(capacitance + "wc capacitance B 0 rise 1e-09 1e-15 0\n", "run.out", cell, corner()),
                "not an input that was ramped");
}

// The table of an output edge takes the slowest side state at each point, whichever comes first
void slowest_side() {
  Sweep first{{{1, 5}}, {{1, 1}}, {{0, 0}}};
  Sweep second{{{3, 2}}, {{1, 1}}, {{0, 0}}};
  const Table forward = slowest({first, second}, &Sweep::delay);
  const Table backward = slowest({second, first}, &Sweep::delay);
  CHECK((forward == Table{{3, 5}}));
  CHECK(forward == backward);
  Sweep holed{{{std::nan(""), 2}}, {{1, 1}}, {{0, 0}}};
  EXPECT_THROWS(slowest({first, holed}, &Sweep::delay), "NaN");
}

CellResult inverter_result(const Grid& g) {
  CellResult cell;
  cell.description = inverter();
  cell.area = 7.5072;
  cell.arcs.push_back(read_arc_log(inverter_log(g), "run.out", cell.description, 0, g, corner()));
  cell.capacitances.push_back({"A", 4.8e-15});
  cell.leakages = {{"!A", 2e-11, 1e-11, 1.8}, {"A", 1e-9, 9e-10, 0}};
  return cell;
}

void liberty_writer() {
  const Grid g = grid();
  const std::string text = characterisation::liberty({inverter_result(g)}, g, corner(), "a test");
  CHECK(text.find("library (wc_tt)") != std::string::npos);
  CHECK(text.find("operating_conditions (tt_025C_1v80)") != std::string::npos);
  CHECK(text.find("index_1 (\"0.01, 0.1, 0.2\")") != std::string::npos);
  CHECK(text.find("timing_sense : negative_unate") != std::string::npos);
  CHECK(text.find("capacitance : 0.0048;") != std::string::npos);
  CHECK(text.find("cell_leakage_power : 0.51;") != std::string::npos);
  // Input rising makes the inverter's output fall: cell_fall holds the rise sweep
  CHECK(text.find("cell_fall (wc_grid) {\n          values (\"0.01, 0.011, 0.012\"") != std::string::npos);

  CellResult nan = inverter_result(g);
  nan.arcs[0].rise[0].delay[1][2] = std::nan("");
  EXPECT_THROWS(characterisation::liberty({nan}, g, corner(), "a test"), "NaN");
  CellResult negative = inverter_result(g);
  negative.arcs[0].fall[0].delay[0][0] = -1e-12;
  EXPECT_THROWS(characterisation::liberty({negative}, g, corner(), "a test"), "cell_rise at slew 0 load 0 is negative");
  CellResult leaky = inverter_result(g);
  leaky.leakages[0].all = -1e-12;
  EXPECT_THROWS(characterisation::liberty({leaky}, g, corner(), "a test"), "leakage when !A is negative");
  Grid unordered = g;
  unordered.loads = {0.001, 0.02, 0.01};
  EXPECT_THROWS(characterisation::liberty({inverter_result(g)}, unordered, corner(), "a test"), "load index does not increase");
  Grid flat = g;
  flat.slews = {0.01, 0.01, 0.2};
  EXPECT_THROWS(characterisation::liberty({inverter_result(g)}, flat, corner(), "a test"), "slew index does not increase");
  CellResult armless = inverter_result(g);
  armless.arcs.clear();
  EXPECT_THROWS(characterisation::liberty({armless}, g, corner(), "a test"), "lacks the results of an arc");
}

void lef_areas() {
  CHECK(std::fabs(lef_area("lef/wc_inv_2.lef") - 1.38 * 5.44) < 1e-9);
  EXPECT_THROWS(lef_area("tests/cases/char/nowhere.lef"), "cannot open");
  EXPECT_THROWS(lef_area("tests/cases/char/size_garbled.lef"), "does not read as SIZE");
  // A file of many macros: the named one, and none for a name it lacks
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr) {
    FAIL("PDK_ROOT is not set, so the kit's LEF cannot be read");
    return;
  }
  const std::string kit = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
  CHECK(std::fabs(lef_area(kit, "sky130_fd_sc_hd__inv_2") - 1.38 * 2.72) < 1e-9);
  EXPECT_THROWS(lef_area(kit, "sky130_fd_sc_hd__nokit_1"), "no SIZE line of");
}

// The datasheet's hand figures and its first sentence
void datasheet_inputs() {
  const std::string effort =
      "# t_inv: g and p\nA Y gate g_rise 1.2 g_fall 0.7 p_rise 0.6 p_fall 0.4 g 0.95 p 0.5\n";
  const std::map<std::string, HandEffort> hand = read_effort(effort, "t_inv.effort");
  CHECK(hand.size() == 1 && std::fabs(hand.at("A").logical_effort - 0.95) < 1e-12 &&
        std::fabs(hand.at("A").parasitic_delay - 0.5) < 1e-12);
  CHECK(!hand.at("A").driven);
  CHECK(read_effort(replaced(effort, "A Y gate", "A Y driven"), "t_inv.effort").at("A").driven);
  EXPECT_THROWS(read_effort(replaced(effort, "g 0.95", "g x"), "t_inv.effort"), "'x' is not a number");
  EXPECT_THROWS(read_effort(replaced(effort, " p 0.5", ""), "t_inv.effort"), "without g and p");
  EXPECT_THROWS(read_effort("# nothing\n", "t_inv.effort"), "no input lines");
  EXPECT_THROWS(read_effort(effort + "A Y gate g 1 p 1\n", "t_inv.effort"), "given twice");
  const std::string schematic = "* t_inv: inverter, Y = !A. Sized as\n* the kit's.\n.subckt t_inv A Y\n";
  CHECK(schematic_summary(schematic, "t_inv", "t_inv.cdl") == "inverter, Y = !A.");
  CHECK(schematic_summary("* t_inv: a select whose\n* sentence runs on. More.\n", "t_inv", "t.cdl") ==
        "a select whose sentence runs on.");
  EXPECT_THROWS(schematic_summary(".subckt t_inv A Y\n", "t_inv", "t_inv.cdl"), "does not start");
}

}  // namespace

int main() {
  expressions();
  descriptions();
  leakage_state_limit();
  grids();
  decks();
  arc_logs();
  other_logs();
  slowest_side();
  liberty_writer();
  lef_areas();
  datasheet_inputs();
  return unit::finish();
}
