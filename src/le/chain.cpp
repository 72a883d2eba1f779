#include "le/chain.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "le/number.hpp"

namespace wc::le {

namespace {

std::string fixed(double value, int digits) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(digits) << value;
  return text.str();
}

// A line of a plain text input, split into words, with its number.
struct Line {
  int number = 0;
  std::vector<std::string> words;
};

std::vector<Line> read_lines(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw cdl::Error(path, 0, "cannot open the file");
  std::vector<Line> lines;
  std::string raw;
  for (int number = 1; std::getline(file, raw); ++number) {
    const auto hash = raw.find('#');
    if (hash != std::string::npos) raw.erase(hash);
    std::istringstream in(raw);
    Line line{number, {}};
    for (std::string word; in >> word;) line.words.push_back(word);
    if (!line.words.empty()) lines.push_back(line);
  }
  if (lines.empty()) throw cdl::Error(path, 0, "the file holds no values");
  return lines;
}

double real(const std::string& text, const std::string& path, int line) {
  const std::optional<double> value = finite_number(text);
  if (!value) throw cdl::Error(path, line, "'" + text + "' is not a number");
  return *value;
}

int whole(const std::string& text, const std::string& path, int line) {
  if (text.empty() || text.size() > 6 || text.find_first_not_of("0123456789") != std::string::npos)
    throw cdl::Error(path, line, "'" + text + "' is not a whole number");
  return std::stoi(text);
}

std::string folder_of(const std::string& path) {
  const auto slash = path.rfind('/');
  return slash == std::string::npos ? std::string() : path.substr(0, slash + 1);
}

std::string resolve(const std::string& folder, const std::string& path) {
  return !path.empty() && path[0] == '/' ? path : folder + path;
}

}  // namespace

Devices read_devices(const std::string& path) {
  // Unit of each figure; the base six are required
  static const std::map<std::string, std::string> units = {
      {"r_n", "kOhm*um"}, {"r_p", "kOhm*um"}, {"cg_n", "fF/um"},   {"cg_p", "fF/um"},
      {"cd_n", "fF/um"},  {"cd_p", "fF/um"},  {"ion_n", "uA/um"},  {"ion_p", "uA/um"},
      {"ihalf_n", "uA/um"}, {"ihalf_p", "uA/um"}, {"width_ratio", "1"}, {"p_inv", "1"},
      {"tau", "ps"},      {"fo4_rise", "ps"}, {"fo4_fall", "ps"},  {"fo4_mean", "ps"},
      {"fo4_hand", "ps"}, {"fo4_ratio", "1"}, {"fo4_step", "ps"}, {"fo4_step_ratio", "1"}};
  std::map<std::string, double> values;
  for (const Line& line : read_lines(path)) {
    const auto& words = line.words;
    if (words.size() != 4 || words[1] != "=")
      throw cdl::Error(path, line.number, "expected 'name = value unit'");
    const auto unit = units.find(words[0]);
    if (unit == units.end()) throw cdl::Error(path, line.number, "unknown figure '" + words[0] + "'");
    if (words[3] != unit->second)
      throw cdl::Error(path, line.number, words[0] + " must be in " + unit->second + ", not " + words[3]);
    if (!values.emplace(words[0], real(words[2], path, line.number)).second)
      throw cdl::Error(path, line.number, words[0] + " given twice");
  }
  const auto need = [&](const std::string& name) {
    const auto found = values.find(name);
    if (found == values.end()) throw cdl::Error(path, 0, "missing figure " + name);
    return found->second;
  };
  Devices devices{need("r_n"), need("r_p"), need("cg_n"), need("cg_p"), need("cd_n"), need("cd_p")};
  try {
    devices.validate();
  } catch (const std::exception& error) {
    throw cdl::Error(path, 0, error.what());
  }
  // Figures derived from the base six must agree with them
  const std::vector<std::pair<std::string, double>> derived = {
      {"width_ratio", devices.width_ratio()}, {"p_inv", devices.parasitic_inverter()}, {"tau", devices.tau()}};
  for (const auto& [name, value] : derived) {
    const auto given = values.find(name);
    if (given != values.end() && std::fabs(given->second - value) > 0.005 * std::fabs(value))
      throw cdl::Error(path, 0, name + " = " + number(given->second) + " differs from " + number(value) +
                                    " derived from the base figures");
  }
  return devices;
}

CarryInputs read_inputs(const std::string& path) {
  CarryInputs inputs;
  inputs.file = path;
  const std::string folder = folder_of(path);
  std::set<std::string> seen;
  for (const Line& line : read_lines(path)) {
    const auto& words = line.words;
    const std::string& key = words[0];
    if (!seen.insert(key).second) throw cdl::Error(path, line.number, key + " given twice");
    const auto expect = [&](std::size_t count, const std::string& form) {
      if (words.size() != count) throw cdl::Error(path, line.number, "expected '" + key + " " + form + "'");
    };
    const auto measure = [&](const std::string& unit, double lowest) {
      expect(3, "VALUE " + unit);
      if (words[2] != unit) throw cdl::Error(path, line.number, key + " must be in " + unit + ", not " + words[2]);
      const double value = real(words[1], path, line.number);
      if (!(value > lowest)) throw cdl::Error(path, line.number, key + " = " + words[1] + " must be above " + number(lowest));
      return value;
    };
    const auto count = [&](int lowest, int highest) {
      expect(2, "COUNT");
      const int value = whole(words[1], path, line.number);
      if (value < lowest || value > highest)
        throw cdl::Error(path, line.number,
                         key + " = " + words[1] + " is outside " + std::to_string(lowest) + " to " + std::to_string(highest));
      return value;
    };
    if (key == "devices") {
      expect(2, "PATH");
      inputs.devices_file = resolve(folder, words[1]);
    } else if (key == "inverter") {
      expect(2, "PATH");
      inputs.inverter_file = resolve(folder, words[1]);
    } else if (key == "bits") {
      inputs.bits = count(1, kMostBits);
    } else if (key == "pass_nfet_width") {
      inputs.pass_nfet_width = measure("um", 0);
    } else if (key == "pass_pfet_width") {
      inputs.pass_pfet_width = measure("um", 0);
    } else if (key == "sum_pass_inputs") {
      inputs.sum_pass_inputs = count(0, 8);
    } else if (key == "sum_inverter_inputs") {
      inputs.sum_inverter_inputs = count(0, 8);
    } else if (key == "carry_out_load") {
      inputs.carry_out_load = measure("fF", 0);
    } else {
      throw cdl::Error(path, line.number, "unknown key '" + key + "'");
    }
  }
  for (const char* key : {"devices", "inverter", "bits", "pass_nfet_width", "pass_pfet_width", "sum_pass_inputs",
                          "sum_inverter_inputs", "carry_out_load"})
    if (!seen.count(key)) throw cdl::Error(path, 0, std::string("missing key ") + key);
  inputs.devices = read_devices(inputs.devices_file);
  return inputs;
}

double elmore(const std::vector<double>& resistances, const std::vector<double>& capacitances) {
  if (resistances.empty() || resistances.size() != capacitances.size())
    throw std::invalid_argument("Elmore ladder: needs one capacitance for each resistance");
  double delay = 0, beyond = 0;
  for (std::size_t i = resistances.size(); i-- > 0;) {
    if (!(resistances[i] > 0) || !(capacitances[i] >= 0) || !std::isfinite(resistances[i] + capacitances[i]))
      throw std::invalid_argument("Elmore ladder: node " + std::to_string(i) + " has R " + number(resistances[i]) +
                                  " and C " + number(capacitances[i]));
    beyond += capacitances[i];
    delay += resistances[i] * beyond;
  }
  return delay;
}

double group_time_constant(int gates, const CarryInputs& inputs, const Inverter& inverter) {
  if (gates < 1) throw std::invalid_argument("carry chain: a group needs at least one carry-select gate");
  const Devices& d = inputs.devices;
  // One side of one transmission gate, and the sum cell on a carry node
  const double side = d.nfet_drain * inputs.pass_nfet_width + d.pfet_drain * inputs.pass_pfet_width;
  const double sum = inputs.sum_pass_inputs * side + inputs.sum_inverter_inputs * inverter.input;
  const double pass = 1 / (inputs.pass_nfet_width / d.nfet_resistance + inputs.pass_pfet_width / d.pfet_resistance);
  // The inverter's mean resistance over both edges drives the group
  std::vector<double> resistances{(inverter.resistance[rise] + inverter.resistance[fall]) / 2};
  std::vector<double> capacitances{inverter.output + side + sum};
  for (int j = 1; j <= gates; ++j) {
    resistances.push_back(pass);
    // A carry-select output holds both of its gates' output sides
    capacitances.push_back(j < gates ? 3 * side + sum : 2 * side + inverter.input);
  }
  return elmore(resistances, capacitances);
}

double inverter_time_constant(double load, const Inverter& inverter) {
  if (!std::isfinite(load) || load < 0)
    throw std::invalid_argument("carry chain: inverter load " + number(load) + " fF must be finite and at least 0");
  return elmore({(inverter.resistance[rise] + inverter.resistance[fall]) / 2}, {inverter.output + load});
}

int restoring_count(int bits, int interval) {
  if (bits < 1 || interval < 1) throw std::invalid_argument("carry chain: bits and k must be at least 1");
  const int inside = (bits - 1) / interval;
  return inside + inside % 2;
}

std::vector<Slice> slices(int bits, int interval) {
  // The last bit restores where the count holds one beyond every k-th bit
  const bool last_restores = restoring_count(bits, interval) > (bits - 1) / interval;
  std::vector<Slice> result;
  int before = 0;
  for (int bit = 0; bit < bits; ++bit) {
    const bool restoring = bit + 1 < bits ? (bit + 1) % interval == 0 : last_restores;
    result.push_back({restoring, before % 2 == 1});
    if (restoring) ++before;
  }
  return result;
}

namespace {

// The inverter cell's figures, its one arc, and the driver's g and p
struct InverterModel {
  Inverter inverter;
  Effort effort;
};

InverterModel inverter_model(const CarryInputs& inputs, const cdl::Cell& inverter_cell) {
  inputs.devices.validate();
  InverterModel model;
  model.inverter = inverter(inverter_cell, inputs.devices);
  const std::vector<Effort> inverter_efforts = efforts(inverter_cell, inputs.devices, inverter_cell);
  if (inverter_efforts.size() != 1) throw cdl::Error(inverter_cell.file, 0, "the inverter needs one arc");
  model.effort = inverter_efforts.front();
  if (inputs.carry_out_load / model.inverter.input < 1)
    throw cdl::Error(inputs.file, 0, "the carry-out load is below the input of " + inverter_cell.name +
                                         ", so no driver is needed; state a larger load");
  return model;
}

// The non-inverting driver, two stages at the least
Taper driver_for(const CarryInputs& inputs, const InverterModel& model) {
  const Taper driver = taper(inputs.carry_out_load / model.inverter.input, model.effort.mean_logical_effort(),
                             model.effort.mean_parasitic_delay(), Parity::even);
  if (driver.stages < 2 || driver.stages % 2 != 0)
    throw std::logic_error("carry chain: the carry-out driver has " + std::to_string(driver.stages) +
                           " stages, not an even count of at least 2");
  return driver;
}

// Slices, driver and driver sizes of one k
void fill_path(const CarryInputs& inputs, const InverterModel& model, int interval, CarryPath& path) {
  if (interval < 1 || interval > inputs.bits)
    throw std::invalid_argument("carry chain: k = " + std::to_string(interval) + " is outside 1 to " +
                                std::to_string(inputs.bits) + " for " + std::to_string(inputs.bits) + " bits");
  path.interval = interval;
  path.inverter = model.inverter;
  path.inverter_effort = model.effort;
  path.slices = slices(inputs.bits, interval);
  const int restoring = restoring_count(inputs.bits, interval);
  path.driver = driver_for(inputs, model);
  if ((restoring + path.driver.stages) % 2 != 0)
    throw std::logic_error("carry chain: CO leaves complemented after " + std::to_string(restoring) +
                           " restoring inverters and " + std::to_string(path.driver.stages) + " driver stages");
  const Stage stage{model.effort.mean_logical_effort(), model.effort.mean_parasitic_delay(), 1};
  const PathSizing sizing =
      size_path(std::vector<Stage>(path.driver.stages, stage), model.inverter.input, inputs.carry_out_load);
  path.driver_inputs = sizing.input_capacitances;
}

}  // namespace

CarryPath carry_path(const CarryInputs& inputs, const cdl::Cell& inverter_cell, int interval) {
  CarryPath path;
  fill_path(inputs, inverter_model(inputs, inverter_cell), interval, path);
  return path;
}

CarryPath size_carry_path(const CarryInputs& inputs, const cdl::Cell& inverter_cell) {
  const InverterModel model = inverter_model(inputs, inverter_cell);
  const double tau = inputs.devices.tau();

  // Every k, the most first, so a tie keeps fewer inverters
  CarryPath path;
  std::vector<Candidate> candidates;
  for (int interval = inputs.bits; interval >= 1; --interval) {
    Grouping grouping;
    grouping.interval = interval;
    double time_constant = 0;
    for (int start = 0; start < inputs.bits; start += interval)
      time_constant += group_time_constant(std::min(interval, inputs.bits - start), inputs, model.inverter);
    // Where the last bit restores, its inverter drives the driver's first stage, a wc_inv_2
    if (slices(inputs.bits, interval).back().restoring)
      time_constant += inverter_time_constant(model.inverter.input, model.inverter);
    grouping.chain = std::log(2.0) * time_constant;
    const Taper driver = driver_for(inputs, model);
    grouping.driver_stages = driver.stages;
    grouping.driver = driver.delay * tau;
    grouping.total = grouping.chain + grouping.driver;
    path.candidates.push_back(grouping);
    candidates.push_back({interval, grouping.total});
  }
  fill_path(inputs, model, candidates[least_delay(candidates)].value, path);
  return path;
}

std::string describe(const CarryInputs& inputs, const CarryPath& path, const std::string& command) {
  const Devices& d = inputs.devices;
  std::ostringstream out;
  out << "# Carry path sizing, generated by `" << command << "` (src/le) and copied here by `make views`.\n"
      << "# Do not edit: change " << inputs.file << " and run it again.\n"
      << "# Delays are model figures, 50 % in ps: Elmore time constants times ln 2 for the chain, the\n"
      << "# lecture's d = g h + p times tau for the driver. The chain bench's simulated delays stand beside\n"
      << "# them in the table of \"Sizing the carry path\", section \"The chain bench\".\n"
      << "width_ratio " << fixed(d.width_ratio(), 3) << '\n'
      << "p_inv " << fixed(d.parasitic_inverter(), 3) << '\n'
      << "tau_ps " << fixed(d.tau(), 3) << '\n'
      << "inverter " << path.inverter_effort.input << " " << path.inverter_effort.output << " g_rise "
      << fixed(path.inverter_effort.logical_effort[rise], 3) << " g_fall "
      << fixed(path.inverter_effort.logical_effort[fall], 3) << " p_rise "
      << fixed(path.inverter_effort.parasitic_delay[rise], 3) << " p_fall "
      << fixed(path.inverter_effort.parasitic_delay[fall], 3) << '\n'
      << "inverter_input_fF " << fixed(path.inverter.input, 3) << '\n'
      << "carry_out_load_fF " << fixed(inputs.carry_out_load, 3) << '\n'
      << "bits " << inputs.bits << '\n'
      << "restoring_interval " << path.interval << '\n';
  for (int bit = 0; bit < inputs.bits; ++bit)
    out << "slice " << bit << " sense " << (path.slices[bit].complement ? "complement" : "true") << " restoring "
        << (path.slices[bit].restoring ? "yes" : "no") << '\n';
  out << "driver_stages " << path.driver.stages << '\n'
      << "driver_stage_effort " << fixed(path.driver.stage_effort, 3) << '\n';
  for (std::size_t i = 0; i < path.driver_inputs.size(); ++i)
    out << "driver_stage " << i + 1 << " input_fF " << fixed(path.driver_inputs[i], 3) << " inverter_multiple "
        << fixed(path.driver_inputs[i] / path.inverter.input, 3) << '\n';
  out << "# Each k: chain, driver stages, driver and total delay in ps\n";
  for (const Grouping& grouping : path.candidates)
    out << "candidate " << grouping.interval << " chain_ps " << fixed(grouping.chain, 2) << " driver_stages "
        << grouping.driver_stages << " driver_ps " << fixed(grouping.driver, 2) << " total_ps "
        << fixed(grouping.total, 2) << '\n';
  return out.str();
}

}  // namespace wc::le
