#include "bench/chain.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "le/effort.hpp"
#include "le/gate.hpp"
#include "le/number.hpp"

namespace wc::bench {

namespace {

constexpr const char* kNfet = "sky130_fd_pr__nfet_01v8";
constexpr const char* kPfet = "sky130_fd_pr__pfet_01v8";
constexpr const char* kProcesses[] = {"tt", "ss", "ff", "sf", "fs"};
constexpr double kMostVdd = 1.98;  // the 1.8 V devices' supply plus 10 %
constexpr double kLeastTemperature = -40;
constexpr double kMostTemperature = 125;

// CI rises at kStart, falls a half period later, and each half ends with CO's level
constexpr double kStart = 0.5;        // ns
constexpr double kHalfPeriod = 5.0;   // ns
constexpr double kRamp = 0.05;        // ns, 0 to 100 % at the input driver's gate
constexpr double kTimeStep = 0.001;   // ns

std::string text(double value) {
  std::ostringstream out;
  out << std::setprecision(6) << value;
  return out.str();
}

double real(const std::string& word, const std::string& file, int line, const std::string& what) {
  const std::optional<double> value = le::finite_number(word);
  if (!value) throw cdl::Error(file, line, what + " '" + word + "' is not a number");
  return *value;
}

double microns(geom::Coord units) { return static_cast<double>(units) / geom::kUnitsPerMicron; }

// A kit device line: w in um, scaled by the subcircuit's size where given
std::string device(const std::string& name, const std::string& drain, const std::string& gate,
                   const std::string& source, const std::string& bulk, const std::string& model, double width,
                   double length, bool scaled) {
  const std::string w = scaled ? "{" + text(width) + "*size}" : text(width);
  const std::string area = scaled ? "{" + text(width * kDiffusionLength) + "*size}" : text(width * kDiffusionLength);
  const std::string perimeter =
      scaled ? "{2*(" + text(width) + "*size+" + text(kDiffusionLength) + ")}" : text(2 * (width + kDiffusionLength));
  return "X" + name + " " + drain + " " + gate + " " + source + " " + bulk + " " + model + " w=" + w +
         " l=" + text(length) + " nf=1 ad=" + area + " as=" + area + " pd=" + perimeter + " ps=" + perimeter + "\n";
}

// The bench's net of each inverter port: signals by direction, supplies by name
std::string bench_net(const cdl::Cell& cell, const std::string& port, const std::string& in, const std::string& out) {
  if (port == "VGND" || port == "VNB") return "0";
  if (port == "VPWR" || port == "VPB") return "vpwr";
  return cell.direction(port) == cdl::Direction::input ? in : out;
}

}  // namespace

Corner corner(const std::string& process, const std::string& vdd, const std::string& temperature) {
  Corner result;
  bool known = false;
  for (const char* name : kProcesses) known = known || process == name;
  if (!known) throw std::invalid_argument("corner: '" + process + "' is not one of tt, ss, ff, sf, fs");
  result.process = process;
  result.vdd = real(vdd, "corner", 0, "vdd");
  if (!(result.vdd > 0) || result.vdd > kMostVdd)
    throw std::invalid_argument("corner: vdd = " + vdd + " V is outside 0 to " + text(kMostVdd) + " V");
  result.temperature = real(temperature, "corner", 0, "temperature");
  if (result.temperature < kLeastTemperature || result.temperature > kMostTemperature)
    throw std::invalid_argument("corner: " + temperature + " C is outside " + text(kLeastTemperature) + " to " +
                                text(kMostTemperature) + " C");
  return result;
}

std::string chain_deck(const le::CarryInputs& inputs, const cdl::Cell& inverter_cell, int interval,
                       const Corner& corner, const std::string& command) {
  const le::CarryPath path = le::carry_path(inputs, inverter_cell, interval);
  std::string input, output;
  for (const std::string& port : inverter_cell.ports) {
    if (cdl::is_supply(port)) continue;
    const cdl::Direction direction = inverter_cell.direction(port);
    if (direction == cdl::Direction::input && input.empty())
      input = port;
    else if (direction == cdl::Direction::output && output.empty())
      output = port;
    else
      throw cdl::Error(inverter_cell.file, 0, "the inverter needs one input and one output, and " + port + " is more");
  }
  if (input.empty() || output.empty())
    throw cdl::Error(inverter_cell.file, 0, "the inverter needs one input and one output");
  const auto inverter = [&](const std::string& name, const std::string& in, const std::string& out, double size) {
    std::string line = "X" + name;
    for (const std::string& port : inverter_cell.ports) line += " " + bench_net(inverter_cell, port, in, out);
    return line + " inverter size=" + text(size) + "\n";
  };
  const std::string k = "k" + std::to_string(interval);
  const double half = corner.vdd / 2;

  std::ostringstream deck;
  deck << "* weft-carry chain bench: " << inputs.bits << "-bit TG carry chain, k = " << interval << ", "
       << corner.process << ", " << text(corner.temperature) << " C, VDD = " << text(corner.vdd) << " V\n"
       << "* Generated by `" << command << "` (src/bench). Do not edit: change " << inputs.file
       << " and run it again.\n"
       << "* P = 1 in every bit, so each carry select passes the carry and CI reaches CO through every bit.\n\n"
       << "* Kit models\n"
       << ".lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice " << corner.process << "\n"
       << ".temp " << text(corner.temperature) << "\n"
       << ".param vdd=" << text(corner.vdd) << "\n"
       << "Vsupply vpwr 0 {vdd}\n\n";

  // Restoring inverter from the cell's CDL
  deck << "* Restoring inverter: the devices of " << inverter_cell.name << " from " << inverter_cell.file
       << ", every width times size\n"
       << ".subckt inverter";
  for (const std::string& port : inverter_cell.ports) deck << " " << port;
  deck << " size=1\n";
  for (const cdl::Device& d : inverter_cell.devices)
    deck << device(d.name, d.drain, d.gate, d.source, d.bulk, d.model, microns(d.width), microns(d.length), true);
  deck << ".ends\n\n";

  // Transmission gate of the carry select and the sum cell
  deck << "* Transmission gate of the pass widths: nfet gate n, pfet gate p\n"
       << ".subckt tg a b n p vpwr\n"
       << device("n", "a", "n", "b", "0", kNfet, inputs.pass_nfet_width, 0.15, false)
       << device("p", "a", "p", "b", "vpwr", kPfet, inputs.pass_pfet_width, 0.15, false) << ".ends\n\n";

  // Input driver: CI rises, then falls
  const double fall_start = kStart + kHalfPeriod;
  deck << "* CI from a ramp through " << inverter_cell.name << "\n"
       << "Vramp ci_in 0 pwl(0 {vdd} " << text(kStart) << "n {vdd} " << text(kStart + kRamp) << "n 0 "
       << text(fall_start) << "n 0 " << text(fall_start + kRamp) << "n {vdd})\n"
       << inverter("input", "ci_in", "ci", 1) << "\n";

  // Bits
  std::string carry = "ci";
  for (int bit = 0; bit < inputs.bits; ++bit) {
    const std::string b = std::to_string(bit);
    const std::string out = "o" + b;
    deck << "* Bit " << b << ": sum cell load on its carry-in, carry select";
    if (path.slices[bit].restoring) deck << ", restoring inverter";
    deck << "\n";
    // The sum cell as an XOR with P = 1: the carry's own data gate is off, and S
    // follows the complement inverter through the gate that is on
    const std::string sum = "s" + b;
    for (int j = 0; j < inputs.sum_inverter_inputs; ++j)
      deck << inverter("sumi" + b + "_" + std::to_string(j), carry, "sb" + b + "_" + std::to_string(j), 1);
    for (int j = 0; j < inputs.sum_pass_inputs; ++j)
      deck << "Xsump" << b << "_" << j << " " << carry << " " << sum << " 0 vpwr vpwr tg\n";
    if (inputs.sum_pass_inputs > 0)
      deck << (inputs.sum_inverter_inputs > 0 ? "Xsumo" + b + " sb" + b + "_0 " + sum + " vpwr 0 vpwr tg\n"
                                              : "Vsum" + b + " " + sum + " 0 0\n");
    // Carry select: CI's gate on, A's gate off, A held at 0
    deck << "Xselc" << b << " " << carry << " " << out << " vpwr 0 vpwr tg\n"
         << "Xsela" << b << " 0 " << out << " 0 vpwr vpwr tg\n";
    if (path.slices[bit].restoring) {
      carry = "c" + std::to_string(bit + 1);
      deck << inverter("restore" + b, out, carry, 1);
    } else {
      carry = out;
    }
    deck << "\n";
  }

  // Carry-out driver and load
  deck << "* Carry-out driver of " << path.driver.stages << " stage" << (path.driver.stages == 1 ? "" : "s")
       << " and the carry-out load\n";
  for (std::size_t stage = 0; stage < path.driver_inputs.size(); ++stage) {
    const std::string next = stage + 1 == path.driver_inputs.size() ? "co" : "d" + std::to_string(stage + 1);
    deck << inverter("driver" + std::to_string(stage + 1), carry, next,
                     path.driver_inputs[stage] / path.inverter.input);
    carry = next;
  }
  deck << "Cload co 0 " << text(inputs.carry_out_load) << "f\n\n";

  // Delays and settling
  const double stop = fall_start + kHalfPeriod;
  deck << ".control\n"
       << "set num_threads=1\n"
       << "tran " << text(kTimeStep) << "n " << text(stop) << "n\n"
       << "meas tran rise trig v(ci) val=" << text(half) << " rise=1 targ v(co) val=" << text(half) << " rise=1\n"
       << "meas tran fall trig v(ci) val=" << text(half) << " fall=1 targ v(co) val=" << text(half) << " fall=1\n"
       << "meas tran co_high find v(co) at=" << text(fall_start) << "n\n"
       << "meas tran co_low find v(co) at=" << text(stop - kRamp) << "n\n"
       << "* CO must settle within each half period, or the next edge's delay is not its own\n"
       << "if co_high < " << text(0.9 * corner.vdd) << " | co_low > " << text(0.1 * corner.vdd) << "\n"
       << "  echo \"Error: CO does not settle within " << text(kHalfPeriod) << " ns\"\n"
       << "end\n"
       << "let " << k << "_rise_ps = rise * 1e12\n"
       << "let " << k << "_fall_ps = fall * 1e12\n"
       << "let " << k << "_mean_ps = (" << k << "_rise_ps + " << k << "_fall_ps) / 2\n"
       << "echo \"" << k << "_rise_ps = $&" << k << "_rise_ps\"\n"
       << "echo \"" << k << "_fall_ps = $&" << k << "_fall_ps\"\n"
       << "echo \"" << k << "_mean_ps = $&" << k << "_mean_ps\"\n"
       << ".endc\n"
       << ".end\n";
  return deck.str();
}

ChainDelay read_chain_log(const std::string& log, const std::string& file) {
  static const std::regex figure(R"(k([0-9]{1,2})_(rise|fall|mean)_ps = (.*))");
  static const std::regex failure(R"((^\s*error\b)|(\bfailed\b))", std::regex::icase);
  std::map<std::string, double> values;
  int interval = 0;
  std::istringstream in(log);
  std::string line;
  for (int number = 1; std::getline(in, line); ++number) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (std::regex_search(line, failure)) throw cdl::Error(file, number, "ngspice reports '" + line + "'");
    std::smatch match;
    if (!std::regex_match(line, match, figure)) continue;
    const int k = std::stoi(match[1].str());
    if (interval != 0 && k != interval)
      throw cdl::Error(file, number, "figures of k = " + std::to_string(interval) + " and k = " + std::to_string(k));
    interval = k;
    const std::string name = match[2].str();
    const double value = real(match[3].str(), file, number, "k" + match[1].str() + "_" + name + "_ps");
    if (!(value > 0)) throw cdl::Error(file, number, "k" + match[1].str() + "_" + name + "_ps is not positive");
    if (!values.emplace(name, value).second)
      throw cdl::Error(file, number, "k" + match[1].str() + "_" + name + "_ps given twice");
  }
  if (interval == 0) throw cdl::Error(file, 0, "no delay figures");
  for (const char* name : {"rise", "fall", "mean"})
    if (!values.count(name))
      throw cdl::Error(file, 0, "no k" + std::to_string(interval) + "_" + name + "_ps");
  ChainDelay delay{interval, values["rise"], values["fall"], values["mean"]};
  const double expected = (delay.rise + delay.fall) / 2;
  if (std::fabs(delay.mean - expected) > 1e-4 * expected)
    throw cdl::Error(file, 0, "k" + std::to_string(interval) + "_mean_ps = " + text(delay.mean) +
                                  " is not the mean of rise and fall, " + text(expected));
  return delay;
}

ChainDelay read_chain_log_file(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw cdl::Error(path, 0, "cannot open the log");
  std::ostringstream text;
  text << file.rdbuf();
  return read_chain_log(text.str(), path);
}

int best_interval(const std::vector<ChainDelay>& delays) {
  if (delays.empty()) throw std::invalid_argument("chain bench: no k to choose from");
  // Candidates from the largest k, so a tie keeps the first
  std::map<int, double, std::greater<int>> by_interval;
  for (const ChainDelay& delay : delays)
    if (!by_interval.emplace(delay.interval, delay.mean).second)
      throw std::invalid_argument("chain bench: k = " + std::to_string(delay.interval) + " given twice");
  std::vector<le::Candidate> candidates;
  for (const auto& [interval, mean] : by_interval) candidates.push_back({interval, mean});
  return candidates[le::least_delay(candidates)].value;
}

std::string summary(const std::vector<ChainDelay>& delays, const std::string& title) {
  const int best = best_interval(delays);
  std::map<int, ChainDelay> by_interval;
  for (const ChainDelay& delay : delays) by_interval[delay.interval] = delay;
  std::ostringstream out;
  out << "# " << title << "\n" << std::fixed << std::setprecision(2);
  for (const auto& [interval, delay] : by_interval) {
    const std::string k = "k" + std::to_string(interval);
    out << k << "_rise_ps = " << delay.rise << "\n"
        << k << "_fall_ps = " << delay.fall << "\n"
        << k << "_mean_ps = " << delay.mean << "\n";
  }
  out << "best_k = " << best << "\n";
  return out.str();
}

}  // namespace wc::bench
