#include "char/deck.hpp"

#include <algorithm>
#include <cctype>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace wc::characterisation {

namespace {

// Node and source names in lower case, as ngspice prints them
std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string number(double value) {
  std::ostringstream out;
  out << std::setprecision(9) << value;
  return out.str();
}

// Time ahead of every input edge, so the first point of the transient is settled
constexpr double kEdgeStart = 10e-12;  // s

double ramp_of(double slew_ns) { return slew_ns * 1e-9 / kSlewShare; }

double stop_of(double slew_ns, double load_pf) {
  return kEdgeStart + ramp_of(slew_ns) + kSettleFixed + kSettleResistance * load_pf * 1e-12;
}

// Largest internal step: a twentieth of the ramp, and never above 5 ps
double step_of(double slew_ns) { return std::min(ramp_of(slew_ns) / 20, 5e-12); }

// Instance and supplies; each input's source is written by the caller
void write_cell(std::ostringstream& out, const Description& description, const std::string& netlist,
                const bench::Corner& corner) {
  out << ".temp " << number(corner.temperature) << "\n"
      << ".param vdd=" << number(corner.vdd) << "\n"
      << ".include \"" << netlist << "\"\n"
      << "xdut";
  for (const std::string& port : description.ports) out << " " << lower(port);
  out << " " << description.cell << "\n";
  for (const std::string& port : description.ports)
    if (is_power_port(port))
      out << "v" << lower(port) << " " << lower(port) << " 0 " << (power_port_high(port) ? "{vdd}" : "0") << "\n";
}

// Both supplies that feed the cell, as ngspice source names
std::vector<std::string> high_supplies(const Description& description) {
  std::vector<std::string> names;
  for (const std::string& port : description.ports)
    if (is_power_port(port) && power_port_high(port)) names.push_back("v" + lower(port));
  return names;
}

std::string side_parameter(const std::string& pin) { return "side_" + lower(pin); }

// A ramp from rail to rail: rising when the parameter is 1, falling when it is 0
std::string ramp_source(const std::string& pin, const std::string& rising) {
  const std::string from = "{vdd*(1-" + rising + ")}", to = "{vdd*" + rising + "}";
  return "v" + lower(pin) + " " + lower(pin) + " 0 pwl(0 " + from + " {start} " + from + " {start+slew/" +
         number(kSlewShare) + "} " + to + ")\n";
}

// The points of a rail-to-rail ramp for alter, as an ngspice vector
std::string ramp_points(double slew_ns, bool rising, double vdd) {
  const double from = rising ? 0 : vdd, to = rising ? vdd : 0;
  return "[ 0 " + number(from) + " " + number(kEdgeStart) + " " + number(from) + " " +
         number(kEdgeStart + ramp_of(slew_ns)) + " " + number(to) + " ]";
}

void arc_deck(std::ostringstream& out, const Description& description, const Grid& grid, const bench::Corner& corner,
              int index) {
  if (index < 0 || index >= static_cast<int>(description.arcs.size()))
    throw std::invalid_argument("arc " + std::to_string(index) + " is not an arc of " + description.cell);
  const Arc& arc = description.arcs[index];
  const std::string partner = description.partner_of(arc.related);
  const std::vector<State> sides = side_states(description, arc);
  const std::string output = lower(arc.output);

  out << ".param slew=" << number(grid.slews[0] * 1e-9) << " load=" << number(grid.loads[0] * 1e-12)
      << " rising=1 start=" << number(kEdgeStart) << "\n";
  out << ramp_source(arc.related, "rising");
  if (!partner.empty()) out << ramp_source(partner, "(1-rising)");
  const State& first = sides.front();
  for (const auto& [pin, level] : first)
    if (pin != arc.related && pin != partner) {
      out << ".param " << side_parameter(pin) << "=" << (level ? 1 : 0) << "\n";
      out << "v" << lower(pin) << " " << lower(pin) << " 0 {vdd*" << side_parameter(pin) << "}\n";
    }
  out << "cload " << output << " 0 {load}\n";

  const std::vector<std::string> supplies = high_supplies(description);
  out << ".control\nset num_threads=1\nset numdgt=9\n";
  for (std::size_t side = 0; side < sides.size(); ++side) {
    // A side state is a change of parameters, so it takes a reset; grid points only alter
    for (const auto& [pin, level] : sides[side])
      if (pin != arc.related && pin != partner) out << "alterparam " << side_parameter(pin) << "=" << (level ? 1 : 0) << "\n";
    out << "reset\n";
    for (int rising = 1; rising >= 0; --rising) {
      const bool output_rises = (rising == 1) == (arc.sense == Sense::positive);
      const char* input_edge = rising ? "rise" : "fall";
      const char* output_edge = output_rises ? "rise" : "fall";
      for (std::size_t s = 0; s < grid.slews.size(); ++s)
        for (std::size_t l = 0; l < grid.loads.size(); ++l) {
          const double stop = stop_of(grid.slews[s], grid.loads[l]);
          out << "alter cload=" << number(grid.loads[l] * 1e-12) << "\n"
              << "alter @v" << lower(arc.related) << "[pwl]=" << ramp_points(grid.slews[s], rising == 1, corner.vdd) << "\n";
          if (!partner.empty())
            out << "alter @v" << lower(partner) << "[pwl]=" << ramp_points(grid.slews[s], rising == 0, corner.vdd) << "\n";
          out << "tran " << number(step_of(grid.slews[s]) / 10) << " " << number(stop) << " 0 "
              << number(step_of(grid.slews[s])) << "\n"
              << "meas tran delay trig v(" << lower(arc.related) << ") val=" << number(corner.vdd / 2) << " " << input_edge
              << "=1 targ v(" << output << ") val=" << number(corner.vdd / 2) << " " << output_edge << "=last\n"
              << "meas tran lower when v(" << output << ")=" << number(0.2 * corner.vdd) << " " << output_edge << "=last\n"
              << "meas tran upper when v(" << output << ")=" << number(0.8 * corner.vdd) << " " << output_edge << "=last\n";
          std::string fields;
          for (std::size_t k = 0; k < supplies.size(); ++k) {
            out << "meas tran charge" << k << " integ i(" << supplies[k] << ") from=0 to=" << number(stop) << "\n"
                << "meas tran current" << k << " find i(" << supplies[k] << ") at=0\n";
            fields += " $&charge" + std::to_string(k) + " $&current" + std::to_string(k);
          }
          // The last point of a transient lies outside find's interval, so read the output 1 ps before it
          out << "meas tran final find v(" << output << ") at=" << number(stop - 1e-12) << "\n"
              << "echo \"wc arc " << side << " " << input_edge << " " << s << " " << l << " " << number(stop)
              << " $&delay $&lower $&upper $&final" << fields << "\"\n"
              << "destroy all\n";
        }
    }
  }
  out << "quit\n.endc\n";
}

void capacitance_deck(std::ostringstream& out, const Description& description, const Grid& grid) {
  // Every input that switches on its own, with its complement riding along
  out << ".param slew=" << number(grid.slews[grid.fit_slew] * 1e-9) << " rising=1 start=" << number(kEdgeStart) << "\n";
  std::vector<std::string> movers;
  for (const std::string& pin : description.inputs)
    if (!description.is_complement(pin)) movers.push_back(pin);
  for (const std::string& pin : description.inputs) {
    out << ".param mode_" << lower(pin) << "=0 level_" << lower(pin) << "=0\n";
  }
  // Each input is either held at a level or ramps, by its mode: 1 ramps up, -1 ramps down
  for (const std::string& pin : description.inputs) {
    const std::string p = lower(pin);
    const std::string from = "{vdd*(mode_" + p + "==0 ? level_" + p + " : (mode_" + p + "<0 ? 1 : 0))}";
    const std::string to = "{vdd*(mode_" + p + "==0 ? level_" + p + " : (mode_" + p + ">0 ? 1 : 0))}";
    out << "v" << p << " " << p << " 0 pwl(0 " << from << " {start} " << from << " {start+slew/" << number(kSlewShare)
        << "} " << to << ")\n";
  }
  const double load = grid.loads.front();
  out << "cload " << lower(description.output) << " 0 " << number(load * 1e-12) << "\n";
  const double stop = stop_of(grid.slews[grid.fit_slew], load);

  out << ".control\nset num_threads=1\nset numdgt=9\n";
  for (const std::string& pin : movers) {
    Arc probe;
    probe.related = pin;
    probe.output = description.output;
    const std::string partner = description.partner_of(pin);
    const std::vector<State> sides = side_states(description, probe);
    for (std::size_t side = 0; side < sides.size(); ++side) {
      for (int rising = 1; rising >= 0; --rising) {
        for (const std::string& input : description.inputs) {
          const std::string p = lower(input);
          int mode = 0;
          if (input == pin) mode = rising ? 1 : -1;
          if (input == partner) mode = rising ? -1 : 1;
          out << "alterparam mode_" << p << "=" << mode << "\n";
          if (mode == 0) out << "alterparam level_" << p << "=" << (sides[side].at(input) ? 1 : 0) << "\n";
        }
        out << "reset\n"
            << "tran " << number(step_of(grid.slews[grid.fit_slew]) / 10) << " " << number(stop) << " 0 "
            << number(step_of(grid.slews[grid.fit_slew])) << "\n";
        for (const std::string& moved : {pin, partner}) {
          if (moved.empty()) continue;
          const std::string source = "v" + lower(moved);
          out << "meas tran charge integ i(" << source << ") from=0 to=" << number(stop) << "\n"
              << "meas tran current find i(" << source << ") at=0\n"
              << "echo \"wc capacitance " << moved << " " << side << " " << (rising ? "rise" : "fall") << " "
              << number(stop) << " $&charge $&current\"\n";
        }
      }
    }
  }
  out << "quit\n.endc\n";
}

void leakage_deck(std::ostringstream& out, const Description& description, const std::string& netlist,
                  const bench::Corner& corner) {
  const std::vector<State> states = leakage_states(description);
  out << ".temp " << number(corner.temperature) << "\n"
      << ".param vdd=" << number(corner.vdd) << "\n"
      << ".include \"" << netlist << "\"\n";
  // One copy of the cell for each state, each with its own sources
  for (std::size_t i = 0; i < states.size(); ++i) {
    out << ".subckt state" << i << "\nxdut";
    for (const std::string& port : description.ports) out << " " << lower(port);
    out << " " << description.cell << "\n";
    for (const std::string& port : description.ports) {
      double level = 0;
      if (is_power_port(port)) level = power_port_high(port) ? corner.vdd : 0;
      else if (port != description.output) level = states[i].at(port) ? corner.vdd : 0;
      else continue;
      out << "v" << lower(port) << " " << lower(port) << " 0 " << number(level) << "\n";
    }
    out << ".ends\nx" << i << " state" << i << "\n"
        << ".nodeset v(x" << i << "." << lower(description.output) << ")="
        << number(description.function.value(states[i]) ? corner.vdd : 0) << "\n";
  }
  out << ".control\nset num_threads=1\nset numdgt=9\noption gmin=" << number(kLeakageGmin) << "\nop\n";
  for (std::size_t i = 0; i < states.size(); ++i) {
    std::string all, supplies;
    for (const std::string& port : description.ports) {
      if (port == description.output) continue;
      double level = 0;
      if (is_power_port(port)) level = power_port_high(port) ? corner.vdd : 0;
      else level = states[i].at(port) ? corner.vdd : 0;
      if (level == 0) continue;
      const std::string term = " - " + number(level) + " * i(v.x" + std::to_string(i) + ".v" + lower(port) + ")";
      all += term;
      if (is_power_port(port)) supplies += term;
    }
    out << "let all" << i << " = 0" << all << "\n"
        << "let supplies" << i << " = 0" << supplies << "\n"
        << "let out" << i << " = v(x" << i << "." << lower(description.output) << ")\n"
        << "echo \"wc leakage " << i << " " << when_text(description, states[i]) << " $&all" << i << " $&supplies" << i
        << " $&out" << i << "\"\n";
  }
  out << "quit\n.endc\n";
}

}  // namespace

std::string Job::name() const {
  switch (kind) {
    case Kind::arc:
      return "arc" + std::to_string(arc);
    case Kind::capacitance:
      return "capacitance";
    case Kind::leakage:
      return "leakage";
  }
  return "";
}

Job parse_job(const std::string& text) {
  Job job;
  if (text == "capacitance") job.kind = Job::Kind::capacitance;
  else if (text == "leakage") job.kind = Job::Kind::leakage;
  else if (text.size() > 3 && text.size() <= 5 && text.compare(0, 3, "arc") == 0 &&
           text.find_first_not_of("0123456789", 3) == std::string::npos)
    job.arc = std::stoi(text.substr(3));
  else
    throw std::invalid_argument("job '" + text + "' is neither arcN, capacitance nor leakage");
  return job;
}

std::string model_header(const bench::Corner& corner, const std::string& pdk_root) {
  const std::string combined = pdk_root + "/sky130A/libs.tech/combined";
  std::ostringstream out;
  out << ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n"
         ".param mismatch_factor=1\n";
  for (const std::string& file : {"parameters_fet_" + corner.process, std::string("parameters_res_nom"),
                                  std::string("parameters_cap_nom"), std::string("models_global"), std::string("models_fet"),
                                  std::string("models_bjt"), std::string("models_diodes"), std::string("models_resistors"),
                                  std::string("models_capacitors")})
    out << ".include " << combined << "/continuous/" << file << ".spice\n";
  out << ".include " << combined << "/corners/" << corner.process << ".spice\n"
      << ".include " << combined << "/corners/" << corner.process << "/specialized_cells.spice\n"
      << ".include " << combined << "/rescap/res_typical__cap_typical.spice\n"
      << ".include " << combined << "/rescap/res_typical__cap_typical__lin.spice\n";
  return out.str();
}

std::string deck(const Description& description, const Grid& grid, const bench::Corner& corner, const Job& job,
                 const std::string& netlist, const std::string& pdk_root) {
  std::ostringstream out;
  out << "* " << description.cell << " " << job.name() << " at " << corner.name << ", " << number(corner.vdd) << " V, "
      << number(corner.temperature) << " C; written by weft char-deck (src/char)\n"
      << model_header(corner, pdk_root);
  if (job.kind == Job::Kind::leakage) {
    leakage_deck(out, description, netlist, corner);
  } else {
    write_cell(out, description, netlist, corner);
    if (job.kind == Job::Kind::arc) arc_deck(out, description, grid, corner, job.arc);
    else capacitance_deck(out, description, grid);
  }
  out << ".end\n";
  return out.str();
}

}  // namespace wc::characterisation
