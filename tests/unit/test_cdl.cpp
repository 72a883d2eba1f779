// CDL reader tests
#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "check.hpp"
#include "place/layout.hpp"
#include "place/tap.hpp"

using namespace wc;

namespace {

const std::string kInverter = "cells/wc_inv_2.cdl";
const std::string kCases = "tests/cases/cdl/";

using unit::read_text;

// The inverter's CDL with one line (counted from 1) replaced.
std::string inverter_with(int number, const std::string& replacement) {
  std::istringstream in(read_text(kInverter));
  std::ostringstream out;
  std::string line;
  for (int at = 1; std::getline(in, line); ++at) out << (at == number ? replacement : line) << '\n';
  return out.str();
}

// Inverter lines: 4 .subckt, 5 *.PININFO, 6 MN0, 7 MN1, 8 MP0, 9 MP1, 10 .ends
const std::string kNfet = "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8";

void expect_error(const std::string& text, int line, const std::string& message) {
  EXPECT_THROWS(cdl::parse(text, "case.cdl"), "case.cdl:" + std::to_string(line) + ": " + message);
}

void inverter_reads() {
  const cdl::Cell cell = cdl::read(kInverter);
  CHECK(cell.name == "wc_inv_2");
  CHECK(cell.file == kInverter);
  CHECK(cell.ports == (std::vector<std::string>{"A", "Y", "VGND", "VNB", "VPB", "VPWR"}));
  CHECK(cell.devices.size() == 4);
  const cdl::Device& mn0 = cell.devices.at(0);
  CHECK(mn0.name == "MN0");
  CHECK(mn0.width == 130);
  CHECK(mn0.length == 30);
  CHECK(mn0.kind == cdl::Kind::nfet);
  CHECK(mn0.bulk == "VNB");
  CHECK(mn0.drain == "Y" && mn0.gate == "A" && mn0.source == "VGND");
  CHECK(mn0.line == 6);
  CHECK(cell.devices.at(2).kind == cdl::Kind::pfet);
  CHECK(cell.devices.at(2).width == 200);
  const std::map<std::string, cdl::Direction> directions = {
      {"A", cdl::Direction::input},          {"Y", cdl::Direction::output},
      {"VGND", cdl::Direction::bidirectional}, {"VNB", cdl::Direction::bidirectional},
      {"VPB", cdl::Direction::bidirectional},  {"VPWR", cdl::Direction::bidirectional}};
  CHECK(cell.directions == directions);
}

void tap_needs_only_the_rails() {
  const cdl::Cell tap = cdl::read("cells/wc_tap.cdl");
  CHECK(tap.devices.empty());
  CHECK(tap.ports == (std::vector<std::string>{"VGND", "VPWR"}));
  CHECK(tap.direction("VGND") == cdl::Direction::bidirectional);
  CHECK(tap.direction("VPWR") == cdl::Direction::bidirectional);
}

void sizes_at_their_limits() {
  const cdl::Cell narrow = cdl::parse(inverter_with(6, kNfet + " w=0.42 l=0.15"), "case.cdl");
  CHECK(narrow.devices.at(0).width == 84);
  expect_error(inverter_with(6, kNfet + " w=0.415 l=0.15"), 6, "W of MN0 is below 0.42 um");
  expect_error(inverter_with(6, kNfet + " w=0.65 l=0.145"), 6, "L of MN0 is below 0.15 um");
}

void faults_name_file_and_line() {
  try {
    cdl::parse(inverter_with(6, "XU1 A B foo"), "case.cdl");
    FAIL("a garbled line is refused");
  } catch (const cdl::Error& error) {
    CHECK(std::string(error.what()).rfind("case.cdl:6: garbled line", 0) == 0);
  }
  expect_error(inverter_with(6, "MN0 Y A VGND VNB nokit_nfet w=0.65 l=0.15"), 6, "unknown model 'nokit_nfet'");
  // A kit model that the template does not draw
  expect_error(inverter_with(7, "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15"), 7, "unknown model");
  expect_error(inverter_with(4, ".subckt wc_inv_2 A Y VGND VPB VNB VPWR"), 4,
               "ports must end with VGND VNB VPB VPWR in that order");
  expect_error(inverter_with(10, ""), 9, "missing .ends");
  expect_error(inverter_with(1, "+ w=0.65"), 1, "continuation line with nothing to continue");
  expect_error(inverter_with(6, kNfet + " w=0.65u l=0.15"), 6, "garbled value in 'w=0.65u'");
  expect_error(inverter_with(8, "MP0 Y A VPWR VPB"), 8, "garbled device line: too few fields");
}

void missing_ports_fail() {
  const std::string no_input = kCases + "missing_port_a.cdl";
  EXPECT_THROWS(cdl::read(no_input), no_input + ":5: gate net A of MN0 is driven by nothing");
  const std::string no_well = kCases + "missing_port_vpb.cdl";
  EXPECT_THROWS(cdl::read(no_well), no_well + ":2: missing port VPB");
  const std::string garbled = kCases + "garbled_line.cdl";
  EXPECT_THROWS(cdl::read(garbled), garbled + ":7: garbled line");
}

void text_after_ends_fails() {
  // Second .ends
  expect_error(read_text(kInverter) + ".ends\n", 11, "text after .ends");
  // Device after .ends
  expect_error(read_text(kInverter) + "MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", 11, "text after .ends");
}

void unused_port_fails() {
  // Port B on no device
  expect_error(inverter_with(4, ".subckt wc_inv_2 A B Y VGND VNB VPB VPWR"), 4, "port B reaches no device");
}

void extracted_net_names_read() {
  // Inner net as Magic names it
  const std::string buffer = ".subckt buffer A X VGND VNB VPB VPWR\n"
                             "*.PININFO A:I X:O VGND:B VNB:B VPB:B VPWR:B\n"
                             "MN0 a_38_n19# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                             "MP0 a_38_n19# A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                             "MN1 X a_38_n19# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                             "MP1 X a_38_n19# VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                             ".ends\n";
  const cdl::Cell cell = cdl::parse(buffer, "case.cdl");
  CHECK(cell.devices.at(0).drain == "a_38_n19#");
  CHECK(cell.devices.at(2).gate == "a_38_n19#");
  // A net name still starts with a letter
  std::string leading = buffer;
  leading.replace(leading.find("MN0 a_38_n19#"), 13, "MN0 #a_38_n19");
  expect_error(leading, 3, "garbled net name '#a_38_n19'");
  // Ports stay plain, because they become LEF and Verilog names
  expect_error(inverter_with(4, ".subckt wc_inv_2 A# Y VGND VNB VPB VPWR"), 4, "garbled port name 'A#'");
}

void subckt_faults() {
  // Second .subckt
  expect_error(inverter_with(10, ".subckt second"), 10, "a second .subckt; one cell a file");
  // .subckt without a name
  expect_error(inverter_with(4, ".subckt"), 4, "garbled .subckt line");
  // Cell name with a dot
  expect_error(inverter_with(4, ".subckt wc.inv A Y VGND VNB VPB VPWR"), 4, "garbled .subckt line");
  // Port A twice
  expect_error(inverter_with(4, ".subckt wc_inv_2 A A Y VGND VNB VPB VPWR"), 4, "port A listed twice");
  // .ends before .subckt
  expect_error(inverter_with(4, ".ends"), 4, ".ends without .subckt");
  // Device before .subckt
  expect_error(inverter_with(3, kNfet + " w=0.65 l=0.15"), 3, "statement outside .subckt: 'MN0'");
  // Comments only
  expect_error("* wc_inv_2\n", 0, "no .subckt found");
}

void device_faults() {
  // Device name with a dot
  expect_error(inverter_with(6, "M.0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"), 6,
               "garbled device name 'M.0'");
  // MN0 twice
  expect_error(inverter_with(7, kNfet + " w=0.65 l=0.15"), 7, "device MN0 named twice");
  // nfet on VPB
  expect_error(inverter_with(6, "MN0 Y A VGND VPB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"), 6,
               "bulk of MN0 must be VNB");
  // pfet on VNB
  expect_error(inverter_with(8, "MP0 Y A VPWR VNB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15"), 8,
               "bulk of MP0 must be VPB");
  // mn0 after MN0
  // SPICE names are blind to case, so mn0 names MN0 a second time.
  expect_error(inverter_with(7, "mn0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"), 7, "device mn0 named twice");
}

void names_blind_to_case() {
  // Ports A and a
  expect_error(inverter_with(4, ".subckt wc_inv_2 A a Y VGND VNB VPB VPWR"), 4, "port a listed twice");
  // Nets Y and y
  expect_error(inverter_with(7, "MN1 y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"), 7,
               "nets Y and y differ only in case");
}

void parameter_faults() {
  // No equals sign
  expect_error(inverter_with(6, kNfet + " w0.65 l=0.15"), 6, "garbled parameter 'w0.65'");
  // No key
  expect_error(inverter_with(6, kNfet + " =0.65 l=0.15"), 6, "garbled parameter '=0.65'");
  // No value
  expect_error(inverter_with(6, kNfet + " w= l=0.15"), 6, "garbled parameter 'w='");
  // Area parameter
  expect_error(inverter_with(6, kNfet + " w=0.65 l=0.15 ad=0.1"), 6, "unknown parameter 'ad'");
  // Extracted area off the grid
  expect_error(inverter_with(6, kNfet + " w=0.65 l=0.15 ad=0.1755"), 6, "unknown parameter 'ad'");
  // No w=
  expect_error(inverter_with(6, kNfet + " l=0.15"), 6, "device MN0 needs w= and l=");
  // No l=
  expect_error(inverter_with(6, kNfet + " w=0.65"), 6, "device MN0 needs w= and l=");
}

void grid_at_its_limit() {
  // Width on the grid
  const cdl::Cell on_grid = cdl::parse(inverter_with(6, kNfet + " w=0.655 l=0.15"), "case.cdl");
  CHECK(on_grid.devices.at(0).width == 131);
  // Width 1 nm off
  expect_error(inverter_with(6, kNfet + " w=0.656 l=0.15"), 6, "0.656 um is off the 5 nm grid");
}

void multipliers_at_their_limit() {
  // One of each
  const cdl::Cell single = cdl::parse(inverter_with(6, kNfet + " w=0.65 l=0.15 m=1 mult=1 nf=1"), "case.cdl");
  CHECK(single.devices.size() == 4);
  // Two fingers each
  expect_error(inverter_with(6, kNfet + " w=0.65 l=0.15 m=2"), 6, "m other than 1 is not drawn");
  expect_error(inverter_with(6, kNfet + " w=0.65 l=0.15 mult=2"), 6, "mult other than 1 is not drawn");
  expect_error(inverter_with(6, kNfet + " w=0.65 l=0.15 nf=2"), 6, "nf other than 1 is not drawn");
}

void lonely_net_fails() {
  // Drain on net Z
  expect_error(inverter_with(6, "MN0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"), 6,
               "net Z of MN0 is not a port and goes nowhere else");
  // Z on drain and source
  expect_error(inverter_with(6, "MN0 Z A Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"), 6,
               "net Z of MN0 is not a port and goes nowhere else");
}

// The inverter with its *.PININFO line replaced
std::string inverter_pins(const std::string& entries) { return inverter_with(5, "*.PININFO " + entries); }

const std::string kSupplies = " VGND:B VNB:B VPB:B VPWR:B";

void pininfo_reads() {
  // Keyword, names and letters in lower case
  const cdl::Cell cell = cdl::parse(inverter_with(5, "*.pininfo a:i y:o vgnd:b vnb:b vpb:b vpwr:b"), "case.cdl");
  CHECK(cell.directions.size() == 6);
  CHECK(cell.direction("A") == cdl::Direction::input);
  CHECK(cell.direction("Y") == cdl::Direction::output);
  CHECK(cell.direction("VPWR") == cdl::Direction::bidirectional);
  // Any other comment stays a comment
  expect_error(inverter_with(5, "* PININFO A:I Y:O" + kSupplies), 4, "no *.PININFO line in wc_inv_2");
}

void pininfo_faults() {
  // No PININFO line
  expect_error(inverter_with(5, "* wc_inv_2"), 4, "no *.PININFO line in wc_inv_2");
  // No colon
  expect_error(inverter_pins("A Y:O" + kSupplies), 5, "garbled *.PININFO entry 'A'");
  // No name
  expect_error(inverter_pins(":I Y:O" + kSupplies), 5, "garbled *.PININFO entry ':I'");
  // Letter X, no letter, two letters
  expect_error(inverter_pins("A:X Y:O" + kSupplies), 5, "garbled direction in *.PININFO entry 'A:X'");
  expect_error(inverter_pins("A: Y:O" + kSupplies), 5, "garbled direction in *.PININFO entry 'A:'");
  expect_error(inverter_pins("A:IO Y:O" + kSupplies), 5, "garbled direction in *.PININFO entry 'A:IO'");
  // Net Z, no port
  expect_error(inverter_pins("A:I Y:O Z:I" + kSupplies), 5, "net Z in *.PININFO is not a port");
  // A twice, the second time as a
  expect_error(inverter_pins("A:I Y:O A:I" + kSupplies), 5, "port A given twice in *.PININFO");
  expect_error(inverter_pins("A:I Y:O a:O" + kSupplies), 5, "port a given twice in *.PININFO");
  // Y without a direction
  expect_error(inverter_pins("A:I" + kSupplies), 5, "port Y has no direction in *.PININFO");
  // Second PININFO line
  expect_error(inverter_pins("A:I Y:O" + kSupplies + "\n*.PININFO A:I"), 6,
               "a second *.PININFO line; the first is on line 5");
  // PININFO before .subckt and after .ends
  expect_error(inverter_with(3, "*.PININFO A:I"), 3, "statement outside .subckt: '*.PININFO'");
  expect_error(read_text(kInverter) + "*.PININFO A:I\n", 11, "text after .ends");
}

void writers_take_directions() {
  const cdl::Cell inverter = cdl::read(kInverter);
  const place::Placement placement =
      place::decode(inverter, place::read_solution("tests/cases/check/wc_inv_2.sol"));
  std::map<std::string, std::string> classes;
  const geom::MagCell mag = place::draw(inverter, placement);
  for (const geom::Label& label : mag.labels()) classes[label.text] = label.direction;
  CHECK(classes.at("A") == "input");
  CHECK(classes.at("Y") == "output");
  CHECK(classes.at("VNB") == "bidirectional");

  // Signal, supply and tap ports without a direction
  cdl::Cell no_output = inverter;
  no_output.directions.erase("Y");
  EXPECT_THROWS(place::draw(no_output, placement), "cells/wc_inv_2.cdl:0: port Y of wc_inv_2 has no direction");
  cdl::Cell no_well = inverter;
  no_well.directions.erase("VPB");
  EXPECT_THROWS(place::draw(no_well, placement), "cells/wc_inv_2.cdl:0: port VPB of wc_inv_2 has no direction");
  cdl::Cell tap = cdl::read("cells/wc_tap.cdl");
  tap.directions.erase("VPWR");
  EXPECT_THROWS(place::draw_tap(tap), "cells/wc_tap.cdl:0: port VPWR of wc_tap has no direction");
}

// Exit status of a child that parses text: 0 read, 1 refused, -1 when it did not exit normally.
int parse_in_child(const std::string& text) {
  std::fflush(stdout);
  const pid_t child = fork();
  if (child == 0) {
    try {
      cdl::parse(text, "case.cdl");
    } catch (const cdl::Error&) {
      _exit(1);
    }
    _exit(0);
  }
  int status = 0;
  waitpid(child, &status, 0);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void blank_lines_of_any_white_space() {
  // Form feed, vertical tab, carriage return
  for (const char* blank : {"\f", "\v", "\r", " \t\f"}) CHECK(parse_in_child(inverter_with(3, blank)) == 0);
}

void missing_file_fails() {
  const std::string path = kCases + "no_such_cell.cdl";
  EXPECT_THROWS(cdl::read(path), path);
}

// Exit status of a shell command, -1 when it did not exit normally.
int run(const std::string& command) {
  const int status = std::system(command.c_str());
  return status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

bool exists(const std::string& path) { return access(path.c_str(), F_OK) == 0; }

void layout_command_refuses_a_garbled_cdl() {
  const std::string wc = "build/bin/weft";
  if (access(wc.c_str(), X_OK) != 0) {
    FAIL("build/bin/weft is missing: run make build/bin/weft in the repository root first");
    return;
  }
  const std::string mag = "/tmp/wc_test_cdl_" + std::to_string(getpid()) + ".mag";
  std::remove(mag.c_str());
  const std::string solution = " tests/cases/check/wc_inv_2.sol " + mag + " 2>/dev/null";

  // The real inverter draws, so the refusal below comes from the CDL
  CHECK(run(wc + " layout " + kInverter + solution) == 0);
  CHECK(exists(mag));
  std::remove(mag.c_str());

  CHECK(run(wc + " layout " + kCases + "garbled_line.cdl" + solution) != 0);
  CHECK(!exists(mag));
  std::remove(mag.c_str());
}

}  // namespace

int main() {
  inverter_reads();
  tap_needs_only_the_rails();
  sizes_at_their_limits();
  faults_name_file_and_line();
  missing_ports_fail();
  text_after_ends_fails();
  unused_port_fails();
  names_blind_to_case();
  extracted_net_names_read();
  subckt_faults();
  device_faults();
  parameter_faults();
  grid_at_its_limit();
  multipliers_at_their_limit();
  lonely_net_fails();
  pininfo_reads();
  pininfo_faults();
  writers_take_directions();
  blank_lines_of_any_white_space();
  missing_file_fails();
  layout_command_refuses_a_garbled_cdl();
  return unit::finish();
}
