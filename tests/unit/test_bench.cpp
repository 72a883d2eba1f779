// Chain bench tests: the corner reader and its limits, the deck generator's
// limits and netlist, the log reader's refusals and the pick of the best k
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <string>
#include <vector>

#include "bench/chain.hpp"
#include "bench/corners.hpp"
#include "cdl/cdl.hpp"
#include "check.hpp"
#include "le/chain.hpp"

using namespace wc;

namespace {

const std::string kLog = "tests/cases/bench/chain_k1.out";
const std::string kLimits = "signoff/carry.limits.toml";

using unit::read_text;

int count(const std::string& text, const std::string& part) {
  int found = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
  return found;
}

// The log with one text replaced, which must be there
std::string edited(const std::string& from, const std::string& to) {
  std::string text = read_text(kLog);
  const std::size_t at = text.find(from);
  if (at == std::string::npos) {
    FAIL("the log holds no '" + from + "'");
    return text;
  }
  return text.replace(at, from.size(), to);
}

// The corner of that name; a reader that throws fails the test and the run goes on
bench::Corner corner_of(const std::string& path, const std::string& name) {
  try {
    return bench::read_corner(path, name);
  } catch (const std::exception& error) {
    FAIL(std::string("read corner ") + name + ": " + error.what());
    return {};
  }
}

std::string deck(int interval) {
  const le::CarryInputs inputs = le::read_inputs("le/carry.params");
  return bench::chain_deck(inputs, cdl::read(inputs.inverter_file), interval, corner_of(kLimits, "tt"), "test");
}

// The test's own folder for the limits files it writes, removed at its end
std::filesystem::path test_folder() {
  return std::filesystem::temp_directory_path() / ("weft-test-bench-" + std::to_string(getpid()));
}

// A limits file of this text in the test's folder, and its path
std::string limits_file(const std::string& text) {
  static int written = 0;
  std::filesystem::create_directories(test_folder());
  const std::filesystem::path path = test_folder() / ("limits" + std::to_string(++written) + ".toml");
  std::ofstream(path) << text;
  return path.string();
}

// A file of one [[corner]] table, its header on line 2 after a top-level key
std::string one_corner(const std::string& process, const std::string& vdd, const std::string& temperature) {
  return limits_file("kind = \"cells\"\n[[corner]]\nname = \"c\"\nprocess = \"" + process + "\"\nvdd = " + vdd +
                     "\ntemp = " + temperature + "\n");
}

// The start of a message that names this file and line
std::string at(const std::string& path, int line) {
  return std::filesystem::path(path).filename().string() + ":" + std::to_string(line) + ": ";
}

void corners_of_the_specification() {
  const bench::Corner tt = corner_of(kLimits, "tt");
  CHECK(tt.name == "tt" && tt.process == "tt" && tt.vdd == 1.8 && tt.temperature == 25);
  const bench::Corner ss = corner_of(kLimits, "ss");
  CHECK(ss.name == "ss" && ss.process == "ss" && ss.vdd == 1.6 && ss.temperature == 100);
  EXPECT_THROWS(bench::read_corner(kLimits, "ff"), "carry.limits.toml:0: no corner 'ff'; its corners are tt, ss");
  EXPECT_THROWS(bench::read_corner("tests/cases/bench/no_such.toml", "tt"),
                "no_such.toml:0: cannot open the limits file");
}

void corner_limits() {
  // Just inside each limit
  const bench::Corner hot = corner_of(one_corner("ff", "1.98", "125"), "c");
  CHECK(hot.process == "ff" && hot.vdd == 1.98 && hot.temperature == 125);
  CHECK(corner_of(one_corner("ss", "0.001", "-40"), "c").temperature == -40);
  // Just past each limit, named at the key's line
  const std::vector<std::vector<std::string>> past = {
      {"tt", "0", "25", "5", "vdd = 0 V is outside 0 to 1.98 V"},
      {"tt", "1.99", "25", "5", "vdd = 1.99 V is outside 0 to 1.98 V"},
      {"tt", "1.8", "-41", "6", "temp = -41 C is outside -40 to 125 C"},
      {"tt", "1.8", "126", "6", "temp = 126 C is outside -40 to 125 C"},
      {"tf", "1.8", "25", "4", "process \"tf\" is not one of tt, ss, ff, sf, fs"},
  };
  for (const auto& row : past) {
    const std::string path = one_corner(row[0], row[1], row[2]);
    EXPECT_THROWS(bench::read_corner(path, "c"), at(path, std::stoi(row[3])) + row[4]);
  }
}

// One limits file and the message it must give after its name
struct Garbled {
  std::string text, message;
};

void corner_refusals() {
  const std::string corner = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n";
  const std::vector<Garbled> cases = {
      // A garbled supply and temperature
      {corner + "vdd = 1.8V\ntemp = 25\n", ":4: vdd '1.8V' is not a number"},
      {corner + "vdd = 1.8\ntemp = 25C\n", ":5: temp '25C' is not a number"},
      {corner + "vdd = 1.8\ntemp = \"25\"\n", ":5: temp '\"25\"' is not a number"},
      {corner + "vdd = 1.8\ntemp = 25 C\n", ":5: text after the value of temp: 'C'"},
      {corner + "vdd = 1.8\ntemp =\n", ":5: temp has no value"},
      // A table without a key, and keys this reader does not take
      {corner + "temp = 25\n", ":1: corner 'tt' has no vdd"},
      {"[[corner]]\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n", ":1: a corner has no name"},
      {corner + "vdd = 1.8\ntemp = 25\nres = \"high\"\n", ":6: a corner holds name, process, vdd and temp"},
      {corner + "vdd = 1.8\ntemp = 25\nparams = {vddio = 3.0}\n", ":6: params holds an array or inline table"},
      // A name or process that is not a quoted word
      {"[[corner]]\nname = tt\n", ":2: name tt is not a name"},
      {"[[corner]]\nname = \"\"\n", ":2: name \"\" is not a name"},
      {"[[corner]]\nname = \"tt\"\nprocess = tt\nvdd = 1.8\ntemp = 25\n", ":3: process tt is not one of tt, ss"},
      // Given twice
      {corner + "vdd = 1.8\nvdd = 1.6\ntemp = 25\n", ":5: vdd given twice; first on line 4"},
      {corner + "vdd = 1.8\ntemp = 25\n" + corner + "vdd = 1.6\ntemp = 100\n",
       ":6: corner 'tt' given twice; first on line 1"},
      {"[library]\n[library]\n", ":2: table [library] given twice; first on line 1"},
      // Lines that are not TOML this reader knows, in a corner and outside one
      {corner + "vdd 1.8\n", ":4: garbled line 'vdd 1.8'"},
      {"[[corner\n", ":1: garbled table header '[[corner'"},
      {"[[corner]] x\n", ":1: text after the table header: 'x'"},
      {"kind = \"cells\n", ":1: the string of kind is not closed"},
      {"kind = \"cel\\ls\"\n", ":1: garbled escape in the string of kind"},
      {"[[spec]]\nmax = 1O\n", ":2: max '1O' is not a string, number or boolean"},
  };
  for (const Garbled& garbled : cases) {
    const std::string path = limits_file(garbled.text);
    EXPECT_THROWS(bench::read_corner(path, "tt"), std::filesystem::path(path).filename().string() + garbled.message);
  }
  // Comments, a string that holds a hash, a boolean and a literal string are read
  const std::string path = limits_file(
      "# limits\nkind = \"cells # of SKY130\"  # kind\n[[spec]]\nstretch = true\n[[corner]]  # typical\n"
      "name = 'tt'\nprocess = \"tt\"\nvdd = 1.8  # V\ntemp = 25\n");
  const bench::Corner tt = corner_of(path, "tt");
  CHECK(tt.line == 5 && tt.vdd == 1.8 && tt.temperature == 25);
  EXPECT_THROWS(bench::read_corner(limits_file("kind = \"cells\"\n"), "tt"),
                ":0: no corner 'tt'; the file has no [[corner]] table");
}

void deck_limits() {
  EXPECT_THROWS(deck(0), "k = 0 is outside 1 to 8 for 8 bits");
  EXPECT_THROWS(deck(9), "k = 9 is outside 1 to 8 for 8 bits");
  // An inverter cell with two inputs
  const le::CarryInputs inputs = le::read_inputs("le/carry.params");
  EXPECT_THROWS(bench::chain_deck(inputs, cdl::read("tests/cases/place/case_nand2.cdl"), 1,
                                  corner_of(kLimits, "tt"), "test"),
                "case_nand2.cdl:0: case_nand2 is not an inverter: it needs one input and one output");
}

void deck_of_each_end() {
  // k = 1: an inverter after every bit, the last included, and two driver stages
  const std::string one = deck(1);
  CHECK(count(one, "\nXrestore") == 8);
  CHECK(count(one, "\nXdriver") == 2);
  CHECK(one.find("Xrestore7 o7 c8 0 0 vpwr vpwr inverter size=1\n") != std::string::npos);
  CHECK(one.find("Xdriver1 c8 d1 0 0 vpwr vpwr inverter size=1\n") != std::string::npos);
  CHECK(one.find(".lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n") != std::string::npos);
  CHECK(one.find(".temp 25\n") != std::string::npos);
  CHECK(one.find("Cload co 0 20f\n") != std::string::npos);
  CHECK(one.find("echo \"k1_mean_ps = $&k1_mean_ps\"") != std::string::npos);
  CHECK(one.find("meas tran rise trig v(ci) val=0.9 rise=1 targ v(co) val=0.9 rise=1") != std::string::npos);
  // Each bit: one carry select of two gates, and the sum cell's gate and inverter
  CHECK(count(one, "\nXselc") == 8 && count(one, "\nXsela") == 8);
  CHECK(count(one, "\nXsump") == 8 && count(one, "\nXsumi") == 8);
  CHECK(one.find("Xselc0 ci o0 vpwr 0 vpwr tg\n") != std::string::npos);
  CHECK(one.find("Xrestore0 o0 c1 0 0 vpwr vpwr inverter size=1\n") != std::string::npos);
  // The pass widths and the inverter's own widths
  CHECK(one.find("Xn a n b 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.182 as=0.182 pd=1.86 ps=1.86\n") !=
        std::string::npos);
  CHECK(count(one, "sky130_fd_pr__pfet_01v8 w={1*size} l=0.15") == 2);

  // k = 8: no inverter inside the chain, so two driver stages keep CO true
  const std::string eight = deck(8);
  CHECK(count(eight, "\nXrestore") == 0);
  CHECK(count(eight, "\nXdriver") == 2);
  CHECK(eight.find("Xdriver1 o7 d1 0 0 vpwr vpwr inverter size=1\n") != std::string::npos);
  const le::CarryInputs inputs = le::read_inputs("le/carry.params");
  const le::CarryPath path = le::carry_path(inputs, cdl::read(inputs.inverter_file), 8);
  CHECK(path.driver.stages == 2);
  std::ostringstream size;
  size << "Xdriver2 d1 co 0 0 vpwr vpwr inverter size=" << std::setprecision(6)
       << path.driver_inputs[1] / path.inverter.input << "\n";
  CHECK(eight.find(size.str()) != std::string::npos);
  CHECK(path.driver_inputs[1] / path.inverter.input > 2);
}

void reader_of_a_whole_log() {
  const bench::ChainDelay delay = bench::read_chain_log_file(kLog);
  CHECK(delay.interval == 1);
  CHECK(delay.rise == 668.687 && delay.fall == 661.229 && delay.mean == 664.958);
}

// One edit of the whole log and the message it must give
struct Refusal {
  std::string from, to, message;
};

void reader_refusals() {
  const std::vector<Refusal> refusals = {
      {"k1_fall_ps = 661.229\n", "", "log:0: no k1_fall_ps"},
      {"k1_rise_ps = 668.687", "k1_rise_ps = 66x.687", "log:65: k1_rise_ps '66x.687' is not a number"},
      {"k1_rise_ps = 668.687", "k1_rise_ps = ", "k1_rise_ps '' is not a number"},
      {"k1_fall_ps = 661.229", "k1_fall_ps = -661.229", "k1_fall_ps is not positive"},
      {"k1_fall_ps = 661.229", "k1_fall_ps = 0", "k1_fall_ps is not positive"},
      {"k1_mean_ps = 664.958", "k1_mean_ps = 664.958\nk1_mean_ps = 664.958", "log:68: k1_mean_ps given twice"},
      {"k1_fall_ps = 661.229", "k2_fall_ps = 661.229", "figures of k = 1 and k = 2"},
      // The mean may differ from that of rise and fall by a part in 10^4, the rounding of the log
      {"k1_mean_ps = 664.958", "k1_mean_ps = 665.03", "k1_mean_ps = 665.03 is not the mean of rise and fall, 664.958"},
      {"k1_mean_ps = 664.958", "k1_mean_ps = 664.886", "k1_mean_ps = 664.886 is not the mean of rise and fall"},
      // A failed measurement, as ngspice reports one, and the deck's own settling error
      {"co_low              =  2.864583e-07\n",
       "Error: measure  co_low  find(AT) : out of interval\n meas tran co_low find v(co) at=10.5n failed!\n",
       "log:64: ngspice reports 'Error: measure  co_low  find(AT) : out of interval'"},
      {"k1_rise_ps", "Error: CO does not settle within 5 ns\nk1_rise_ps",
       "ngspice reports 'Error: CO does not settle within 5 ns'"},
  };
  for (const Refusal& refusal : refusals)
    EXPECT_THROWS(bench::read_chain_log(edited(refusal.from, refusal.to), "log"), refusal.message);
  CHECK(bench::read_chain_log(edited("k1_mean_ps = 664.958", "k1_mean_ps = 665.02"), "log").mean == 665.02);
  CHECK(bench::read_chain_log(edited("k1_mean_ps = 664.958", "k1_mean_ps = 664.896"), "log").mean == 664.896);
  EXPECT_THROWS(bench::read_chain_log("", "log"), "log:0: no delay figures");
  EXPECT_THROWS(bench::read_chain_log_file("tests/cases/bench/no_such.out"), "no_such.out:0: cannot open the log");
}

void best_of_each_order() {
  const bench::ChainDelay one{1, 600, 620, 610}, two{2, 700, 720, 710}, three{3, 700, 720, 710};
  // Unequal means in both orders
  CHECK(bench::best_interval({one, two}) == 1);
  CHECK(bench::best_interval({two, one}) == 1);
  const bench::ChainDelay slow_one{1, 800, 820, 810};
  CHECK(bench::best_interval({slow_one, two}) == 2);
  CHECK(bench::best_interval({two, slow_one}) == 2);
  // A tie goes to the larger k in both orders
  CHECK(bench::best_interval({two, three}) == 3);
  CHECK(bench::best_interval({three, two}) == 3);
  EXPECT_THROWS(bench::best_interval({}), "no k to choose from");
  EXPECT_THROWS(bench::best_interval({one, two, one}), "k = 1 given twice");
}

void summary_lines() {
  const std::string text = bench::summary({{2, 700, 720, 710}, {1, 600.004, 620, 610.002}}, "title");
  CHECK(text ==
        "# title\n"
        "k1_rise_ps = 600.00\nk1_fall_ps = 620.00\nk1_mean_ps = 610.00\n"
        "k2_rise_ps = 700.00\nk2_fall_ps = 720.00\nk2_mean_ps = 710.00\n"
        "best_k = 1\n");
}

}  // namespace

int main() {
  corners_of_the_specification();
  corner_limits();
  corner_refusals();
  deck_limits();
  deck_of_each_end();
  reader_of_a_whole_log();
  reader_refusals();
  best_of_each_order();
  summary_lines();
  std::filesystem::remove_all(test_folder());
  return unit::finish();
}
