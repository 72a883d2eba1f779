#include "char/measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "cdl/cdl.hpp"

namespace wc::characterisation {

namespace {

using cdl::Error;

// Lines of a log with their numbers, refusing any ngspice error or failed measure
std::vector<std::pair<std::vector<std::string>, int>> result_lines(const std::string& log, const std::string& file,
                                                                   const std::string& kind) {
  static const std::regex failure(R"((\berror\b)|(\bfailed\b)|(\bno such\b)|(\babort)|(\btimestep too small\b))",
                                  std::regex::icase);
  std::vector<std::pair<std::vector<std::string>, int>> lines;
  std::istringstream in(log);
  std::string line;
  for (int number = 1; std::getline(in, line); ++number) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (std::regex_search(line, failure)) throw Error(file, number, "ngspice reports '" + line + "'");
    if (line.compare(0, 3, "wc ") != 0) continue;
    std::istringstream words(line);
    std::vector<std::string> w;
    for (std::string word; words >> word;) w.push_back(word);
    if (w.size() < 2 || w[1] != kind) throw Error(file, number, "a result line of another kind than " + kind);
    lines.push_back({w, number});
  }
  if (lines.empty()) throw Error(file, 0, "no " + kind + " results");
  return lines;
}

int whole(const std::string& word, int below, const std::string& what, const std::string& file, int line) {
  if (word.empty() || word.size() > 4 || word.find_first_not_of("0123456789") != std::string::npos ||
      std::stoi(word) >= below)
    throw Error(file, line, what + " '" + word + "' is out of range");
  return std::stoi(word);
}

bool edge_of(const std::string& word, const std::string& file, int line) {
  if (word == "rise") return true;
  if (word == "fall") return false;
  throw Error(file, line, "edge '" + word + "' is neither rise nor fall");
}

Table empty_table(const Grid& grid) {
  return Table(grid.slews.size(), std::vector<double>(grid.loads.size(), std::nan("")));
}

}  // namespace

std::string read_text(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error(path, 0, "cannot open the file");
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

ArcResult read_arc_log(const std::string& log, const std::string& file, const Description& description, int index,
                       const Grid& grid, const bench::Corner& corner) {
  const Arc& arc = description.arcs.at(index);
  const int sides = static_cast<int>(side_states(description, arc).size());
  ArcResult result;
  result.arc = index;
  Sweep blank{empty_table(grid), empty_table(grid), empty_table(grid)};
  result.rise.assign(sides, blank);
  result.fall.assign(sides, blank);
  const int supplies = static_cast<int>(std::count_if(description.ports.begin(), description.ports.end(), [](const std::string& port) {
    return is_power_port(port) && power_port_high(port);
  }));
  const std::size_t fields = 11 + 2 * supplies;

  for (const auto& [w, number] : result_lines(log, file, "arc")) {
    if (w.size() != fields)
      throw Error(file, number, "an arc line holds " + std::to_string(w.size()) + " fields, not " + std::to_string(fields));
    const int side = whole(w[2], sides, "side state", file, number);
    const bool rising = edge_of(w[3], file, number);
    const int s = whole(w[4], static_cast<int>(grid.slews.size()), "slew index", file, number);
    const int l = whole(w[5], static_cast<int>(grid.loads.size()), "load index", file, number);
    const double stop = read_number(w[6], file, number);
    const double delay = read_number(w[7], file, number);
    const double lower = read_number(w[8], file, number), upper = read_number(w[9], file, number);
    const double final_level = read_number(w[10], file, number);
    Sweep& sweep = (rising ? result.rise : result.fall)[side];
    if (!std::isnan(sweep.delay[s][l])) throw Error(file, number, "a point given twice");
    const bool output_rises = rising == (arc.sense == Sense::positive);
    const double rail = output_rises ? corner.vdd : 0;
    if (std::fabs(final_level - rail) > kSettledShare * corner.vdd)
      throw Error(file, number, "the output ends at " + w[10] + " V, not settled at " + (output_rises ? "the supply" : "ground"));
    // Charge that the supplies gave, less what they leak over the run
    double charge = 0;
    for (int k = 0; k < supplies; ++k)
      charge -= read_number(w[11 + 2 * k], file, number) - read_number(w[12 + 2 * k], file, number) * stop;
    double energy = corner.vdd * charge;
    if (output_rises) {
      // The load's C V^2, in the share of its charge that the supplies gave
      const double load_charge = grid.loads[l] * 1e-12 * corner.vdd;
      energy -= std::clamp(charge / load_charge, 0.0, 1.0) * load_charge * corner.vdd;
    }
    sweep.delay[s][l] = delay;
    sweep.transition[s][l] = std::fabs(upper - lower);
    sweep.energy[s][l] = energy;
  }
  for (const std::vector<Sweep>* edge : {&result.rise, &result.fall})
    for (const Sweep& sweep : *edge)
      for (const auto& row : sweep.delay)
        for (double value : row)
          if (std::isnan(value)) throw Error(file, 0, "a grid point is missing");
  return result;
}

std::vector<PinCapacitance> read_capacitance_log(const std::string& log, const std::string& file,
                                                 const Description& description, const bench::Corner& corner) {
  // Expected points: each input that switches on its own and its complement, each side state, both edges
  std::map<std::string, int> expected;
  for (const std::string& pin : description.inputs) {
    if (description.is_complement(pin)) continue;
    Arc probe;
    probe.related = pin;
    probe.output = description.output;
    const int count = 2 * static_cast<int>(side_states(description, probe).size());
    expected[pin] = count;
    const std::string partner = description.partner_of(pin);
    if (!partner.empty()) expected[partner] = count;
  }
  std::map<std::string, std::map<std::string, double>> seen;  // pin: point: capacitance
  for (const auto& [w, number] : result_lines(log, file, "capacitance")) {
    if (w.size() != 8) throw Error(file, number, "a capacitance line holds " + std::to_string(w.size()) + " fields, not 8");
    if (!expected.count(w[2])) throw Error(file, number, w[2] + " is not an input that was ramped");
    edge_of(w[4], file, number);
    whole(w[3], expected[w[2]] / 2, "side state", file, number);
    const double stop = read_number(w[5], file, number);
    const double charge = read_number(w[6], file, number) - read_number(w[7], file, number) * stop;
    if (!seen[w[2]].emplace(w[3] + " " + w[4], std::fabs(charge) / corner.vdd).second)
      throw Error(file, number, "a point given twice");
  }
  std::vector<PinCapacitance> capacitances;
  for (const std::string& pin : description.inputs) {
    const auto& points = seen[pin];
    if (static_cast<int>(points.size()) != expected.at(pin))
      throw Error(file, 0, pin + " has " + std::to_string(points.size()) + " of its " + std::to_string(expected.at(pin)) + " points");
    double most = 0;
    for (const auto& [point, value] : points) most = std::max(most, value);
    capacitances.push_back({pin, most});
  }
  return capacitances;
}

std::vector<Leakage> read_leakage_log(const std::string& log, const std::string& file, const Description& description,
                                      const bench::Corner& corner) {
  const std::vector<State> states = leakage_states(description);
  std::vector<Leakage> leakages(states.size());
  std::vector<bool> given(states.size(), false);
  for (const auto& [w, number] : result_lines(log, file, "leakage")) {
    if (w.size() != 7) throw Error(file, number, "a leakage line holds " + std::to_string(w.size()) + " fields, not 7");
    const int i = whole(w[2], static_cast<int>(states.size()), "state", file, number);
    if (given[i]) throw Error(file, number, "a state given twice");
    given[i] = true;
    const std::string when = when_text(description, states[i]);
    if (w[3] != when) throw Error(file, number, "state " + w[2] + " is " + w[3] + ", not " + when);
    Leakage& leakage = leakages[i];
    leakage.when = when;
    leakage.all = read_number(w[4], file, number);
    leakage.supplies = read_number(w[5], file, number);
    leakage.output = read_number(w[6], file, number);
    const double rail = description.function.value(states[i]) ? corner.vdd : 0;
    if (std::fabs(leakage.output - rail) > kSettledShare * corner.vdd)
      throw Error(file, number, "the output stands at " + w[6] + " V in state " + when + ", away from its rail");
  }
  for (std::size_t i = 0; i < states.size(); ++i)
    if (!given[i]) throw Error(file, 0, "state " + when_text(description, states[i]) + " is missing");
  return leakages;
}

}  // namespace wc::characterisation
