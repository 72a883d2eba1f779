#include "cdl/cdl.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace wc::cdl {

namespace {

const std::map<std::string, Kind>& kit_models() {
  static const std::map<std::string, Kind> models = {
      {"sky130_fd_pr__nfet_01v8", Kind::nfet},
      {"sky130_fd_pr__pfet_01v8", Kind::pfet},
      {"sky130_fd_pr__pfet_01v8_hvt", Kind::pfet},
  };
  return models;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

bool plain_name(const std::string& name) {
  static const std::regex pattern("[A-Za-z][A-Za-z0-9_]*");
  return std::regex_match(name, pattern);
}

// Internal nets may also hold '#', as Magic's extraction writes them
bool net_name(const std::string& name) {
  static const std::regex pattern("[A-Za-z][A-Za-z0-9_#]*");
  return std::regex_match(name, pattern);
}

std::vector<std::string> split(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> words;
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

// *.PININFO name:letter ..., with I input, O output and B bidirectional.
void read_pininfo(Cell& cell, const std::vector<std::string>& words, const std::string& file, int line,
                  int& pininfo_line) {
  if (pininfo_line != 0)
    throw Error(file, line, "a second *.PININFO line; the first is on line " + std::to_string(pininfo_line));
  pininfo_line = line;
  static const std::map<std::string, Direction> letters = {
      {"i", Direction::input}, {"o", Direction::output}, {"b", Direction::bidirectional}};
  for (std::size_t i = 1; i < words.size(); ++i) {
    const std::string& token = words[i];
    const auto colon = token.find(':');
    if (colon == std::string::npos || colon == 0)
      throw Error(file, line, "garbled *.PININFO entry '" + token + "' (name:I, name:O or name:B)");
    const std::string net = token.substr(0, colon);
    const auto letter = letters.find(lower(token.substr(colon + 1)));
    if (letter == letters.end())
      throw Error(file, line, "garbled direction in *.PININFO entry '" + token + "' (I, O or B)");
    const auto port = std::find_if(cell.ports.begin(), cell.ports.end(),
                                   [&](const std::string& name) { return lower(name) == lower(net); });
    if (port == cell.ports.end()) throw Error(file, line, "net " + net + " in *.PININFO is not a port");
    if (!cell.directions.emplace(*port, letter->second).second)
      throw Error(file, line, "port " + net + " given twice in *.PININFO");
  }
}

// A logical line after joining '+' continuations.
struct Statement {
  std::string text;
  int line;
};

}  // namespace

Error::Error(const std::string& file, int line, const std::string& what)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + what) {}

const std::vector<std::string>& supply_ports() {
  static const std::vector<std::string> ports = {"VGND", "VNB", "VPB", "VPWR"};
  return ports;
}

bool is_supply(const std::string& net) {
  const auto& ports = supply_ports();
  return std::find(ports.begin(), ports.end(), net) != ports.end();
}

bool Cell::is_port(const std::string& net) const {
  return std::find(ports.begin(), ports.end(), net) != ports.end();
}

Direction Cell::direction(const std::string& port) const {
  const auto found = directions.find(port);
  if (found == directions.end()) throw Error(file, 0, "port " + port + " of " + name + " has no direction");
  return found->second;
}

Cell read(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error(path, 0, "cannot open the CDL file");
  std::ostringstream text;
  text << file.rdbuf();
  return parse(text.str(), path);
}

Cell parse(const std::string& text, const std::string& file) {
  // Join continuation lines
  std::vector<Statement> statements;
  std::istringstream in(text);
  std::string raw;
  for (int number = 1; std::getline(in, raw); ++number) {
    // Any white space, as the word splitter reads it, leaves a line blank
    const auto first = raw.find_first_not_of(" \t\f\v\r");
    if (first == std::string::npos) continue;
    // Comments, but for the *.PININFO line
    if (raw[first] == '*' && lower(split(raw).front()) != "*.pininfo") continue;
    if (raw[first] == '+') {
      if (statements.empty()) throw Error(file, number, "continuation line with nothing to continue");
      statements.back().text += " " + raw.substr(first + 1);
      continue;
    }
    statements.push_back({raw.substr(first), number});
  }

  Cell cell;
  cell.file = file;
  bool open = false, closed = false;
  int subckt_line = 0, pininfo_line = 0;
  std::set<std::string> names;
  for (const Statement& statement : statements) {
    const std::vector<std::string> words = split(statement.text);
    const std::string head = lower(words.front());
    if (closed) throw Error(file, statement.line, "text after .ends");
    if (head == ".subckt") {
      if (open) throw Error(file, statement.line, "a second .subckt; one cell a file");
      if (words.size() < 2 || !plain_name(words[1])) throw Error(file, statement.line, "garbled .subckt line");
      cell.name = words[1];
      subckt_line = statement.line;
      for (std::size_t i = 2; i < words.size(); ++i) {
        if (!plain_name(words[i])) throw Error(file, statement.line, "garbled port name '" + words[i] + "'");
        for (const std::string& port : cell.ports)
          if (lower(port) == lower(words[i])) throw Error(file, statement.line, "port " + words[i] + " listed twice");
        cell.ports.push_back(words[i]);
      }
      open = true;
      continue;
    }
    if (head == ".ends") {
      if (!open) throw Error(file, statement.line, ".ends without .subckt");
      closed = true;
      continue;
    }
    if (!open) throw Error(file, statement.line, "statement outside .subckt: '" + words.front() + "'");
    if (head == "*.pininfo") {
      read_pininfo(cell, words, file, statement.line, pininfo_line);
      continue;
    }
    if (head[0] != 'm') throw Error(file, statement.line, "garbled line: only MOS devices (M...) are read");

    // Mname drain gate source bulk model w=.. l=..
    if (words.size() < 6) throw Error(file, statement.line, "garbled device line: too few fields");
    Device device;
    device.line = statement.line;
    device.name = words[0];
    if (!plain_name(device.name)) throw Error(file, statement.line, "garbled device name '" + device.name + "'");
    // SPICE names are blind to case
    if (!names.insert(lower(device.name)).second) throw Error(file, statement.line, "device " + device.name + " named twice");
    device.drain = words[1];
    device.gate = words[2];
    device.source = words[3];
    device.bulk = words[4];
    device.model = words[5];
    for (const std::string* net : {&device.drain, &device.gate, &device.source, &device.bulk})
      if (!net_name(*net)) throw Error(file, statement.line, "garbled net name '" + *net + "'");
    const auto model = kit_models().find(device.model);
    if (model == kit_models().end())
      throw Error(file, statement.line, "unknown model '" + device.model + "' (full kit names only)");
    device.kind = model->second;

    bool have_w = false, have_l = false;
    for (std::size_t i = 6; i < words.size(); ++i) {
      const auto equals = words[i].find('=');
      if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
        throw Error(file, statement.line, "garbled parameter '" + words[i] + "'");
      const std::string key = lower(words[i].substr(0, equals));
      const std::string value = words[i].substr(equals + 1);
      const bool size = key == "w" || key == "l";
      const bool count = key == "m" || key == "mult" || key == "nf";
      if (!size && !count) throw Error(file, statement.line, "unknown parameter '" + key + "'");
      double number = 0;
      std::size_t used = 0;
      try {
        number = std::stod(value, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != value.size()) throw Error(file, statement.line, "garbled value in '" + words[i] + "' (um, no suffix)");
      if (count) {
        if (number != 1) throw Error(file, statement.line, key + " other than 1 is not drawn; list each finger");
        continue;
      }
      geom::Coord units = 0;
      try {
        units = geom::microns(number);
      } catch (const std::exception& e) {
        throw Error(file, statement.line, e.what());
      }
      if (key == "w") {
        device.width = units;
        have_w = true;
      } else {
        device.length = units;
        have_l = true;
      }
    }
    if (!have_w || !have_l) throw Error(file, statement.line, "device " + device.name + " needs w= and l=");
    const auto& rules = geom::Rules::kit();
    if (device.width < rules["difftap.2"])
      throw Error(file, statement.line, "W of " + device.name + " is below 0.42 um (difftap.2, no areaid.sc)");
    if (device.length < rules["poly.1a"])
      throw Error(file, statement.line, "L of " + device.name + " is below 0.15 um (poly.1a)");
    const std::string expected_bulk = device.kind == Kind::nfet ? "VNB" : "VPB";
    if (device.bulk != expected_bulk)
      throw Error(file, statement.line, "bulk of " + device.name + " must be " + expected_bulk);
    cell.devices.push_back(device);
  }
  // Any statement before a .subckt is refused above, so only an empty file gets here
  if (!open) throw Error(file, 0, "no .subckt found");
  if (!closed) throw Error(file, statements.back().line, "missing .ends");

  // Ports: signals first, then the supplies in the kit's order. A cell with no
  // devices ties its wells inside and needs only the rails.
  const std::vector<std::string> supplies =
      cell.devices.empty() ? std::vector<std::string>{"VGND", "VPWR"} : supply_ports();
  const int line = statements.front().line;
  for (const std::string& supply : supplies)
    if (!cell.is_port(supply)) throw Error(file, line, "missing port " + supply);
  std::size_t signals = 0;
  while (signals < cell.ports.size() && !is_supply(cell.ports[signals])) ++signals;
  std::vector<std::string> tail(cell.ports.begin() + signals, cell.ports.end());
  if (tail != supplies) {
    std::string expected;
    for (const std::string& supply : supplies) expected += " " + supply;
    throw Error(file, line, "ports must end with" + expected + " in that order");
  }

  // Net names that differ only in case are one net to SPICE and two to us
  std::map<std::string, std::string> spelling;
  for (const std::string& port : cell.ports) spelling.emplace(lower(port), port);
  for (const Device& device : cell.devices)
    for (const std::string* net : {&device.drain, &device.gate, &device.source, &device.bulk}) {
      const auto [first, fresh] = spelling.emplace(lower(*net), *net);
      if (!fresh && first->second != *net)
        throw Error(file, device.line, "nets " + first->second + " and " + *net + " differ only in case");
    }

  // Every signal port reaches a device, every device net that reaches no other
  // device must be a port.
  std::map<std::string, std::set<std::string>> uses;  // net to the devices it reaches
  for (const Device& device : cell.devices)
    for (const std::string* net : {&device.drain, &device.gate, &device.source}) uses[*net].insert(device.name);
  for (std::size_t i = 0; i < signals; ++i)
    if (!uses.count(cell.ports[i])) throw Error(file, line, "port " + cell.ports[i] + " reaches no device");
  std::set<std::string> driven;
  for (const Device& device : cell.devices) {
    driven.insert(device.drain);
    driven.insert(device.source);
  }
  for (const Device& device : cell.devices)
    if (!driven.count(device.gate) && !cell.is_port(device.gate))
      throw Error(file, device.line, "gate net " + device.gate + " of " + device.name + " is driven by nothing (missing port?)");
  for (const Device& device : cell.devices)
    for (const std::string* net : {&device.drain, &device.gate, &device.source})
      if (uses[*net].size() < 2 && !cell.is_port(*net))
        throw Error(file, device.line, "net " + *net + " of " + device.name + " is not a port and goes nowhere else (missing port?)");

  // Every port has a direction
  if (pininfo_line == 0) throw Error(file, subckt_line, "no *.PININFO line in " + cell.name);
  for (const std::string& port : cell.ports)
    if (!cell.directions.count(port))
      throw Error(file, pininfo_line, "port " + port + " has no direction in *.PININFO");
  return cell;
}

}  // namespace wc::cdl
