#include "le/gate.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "geom/geom.hpp"
#include "le/number.hpp"

namespace wc::le {

namespace {

double microns(geom::Coord units) { return static_cast<double>(units) / geom::kUnitsPerMicron; }

// A gate net of a link with the kind of the device it turns on.
struct Gate {
  std::string net;
  cdl::Kind kind;
};

// Devices that conduct together between two nets: one device kind with one
// gate net (fingers add), or an nfet and a pfet between two signal nets, a
// transmission gate, whose resistances combine in parallel.
struct Link {
  std::string a, b;
  double nfet_width = 0, pfet_width = 0;  // um
  std::vector<Gate> gates;
  bool pass_pair() const { return nfet_width > 0 && pfet_width > 0; }
  double resistance(const Devices& devices) const {
    double conductance = 0;
    if (nfet_width > 0) conductance += nfet_width / devices.nfet_resistance;
    if (pfet_width > 0) conductance += pfet_width / devices.pfet_resistance;
    return 1 / conductance;
  }
  const std::string& other(const std::string& net) const { return net == a ? b : a; }
};

struct Path {
  std::vector<const Link*> links;  // from the output outward
  std::vector<std::string> nets;   // the output first, the terminal last
};

class Network {
 public:
  Network(const cdl::Cell& cell, const Devices& devices) : cell_(cell), devices_(devices) {
    using Key = std::tuple<std::string, std::string, cdl::Kind, std::string>;
    std::map<Key, Link> groups;
    for (const cdl::Device& device : cell.devices) {
      if (device.drain == device.source)
        throw cdl::Error(cell.file, device.line, "device " + device.name + " has drain and source on one net");
      const std::string a = std::min(device.drain, device.source), b = std::max(device.drain, device.source);
      Link& link = groups[Key{a, b, device.kind, device.gate}];
      link.a = a;
      link.b = b;
      (device.kind == cdl::Kind::nfet ? link.nfet_width : link.pfet_width) += microns(device.width);
      if (link.gates.empty()) link.gates.push_back({device.gate, device.kind});
    }
    // One nfet and one pfet between two signal nets form a transmission gate
    std::map<std::pair<std::string, std::string>, std::vector<Link*>> pairs;
    for (auto& [key, link] : groups) pairs[{link.a, link.b}].push_back(&link);
    for (auto& [nets, group] : pairs) {
      const bool signal = !cdl::is_supply(nets.first) && !cdl::is_supply(nets.second);
      const bool one_each = group.size() == 2 && (group[0]->nfet_width > 0) != (group[1]->nfet_width > 0);
      if (signal && one_each) {
        Link merged = *group[0];
        merged.nfet_width += group[1]->nfet_width;
        merged.pfet_width += group[1]->pfet_width;
        merged.gates.push_back(group[1]->gates.front());
        links_.push_back(merged);
      } else {
        for (Link* link : group) links_.push_back(*link);
      }
    }
  }

  bool terminal(const std::string& net) const {
    return cdl::is_supply(net) || (cell_.is_port(net) && cell_.direction(net) == cdl::Direction::input);
  }

  // A terminal that the edge may end on: the rail it pulls to, or an input pin
  bool ends(const std::string& net, Edge edge) const {
    if (net == "VGND") return edge == fall;
    if (net == "VPWR") return edge == rise;
    return !cdl::is_supply(net);
  }

  // Every simple path from the net to a terminal that the edge may end on
  std::vector<Path> paths(const std::string& from, Edge edge) const {
    std::vector<Path> found;
    Path path;
    path.nets.push_back(from);
    walk(path, edge, found);
    return found;
  }

  // Capacitance of a net inside the cell: diffusion terminals and gates, fF
  double capacitance(const std::string& net) const {
    double total = gate_capacitance(net);
    for (const cdl::Device& device : cell_.devices) {
      const int terminals = (device.drain == net) + (device.source == net);
      total += terminals * microns(device.width) *
               (device.kind == cdl::Kind::nfet ? devices_.nfet_drain : devices_.pfet_drain);
    }
    return total;
  }

  bool diffusion(const std::string& net) const {
    return std::any_of(cell_.devices.begin(), cell_.devices.end(),
                       [&](const cdl::Device& device) { return device.drain == net || device.source == net; });
  }

  double gate_capacitance(const std::string& net) const {
    double total = 0;
    for (const cdl::Device& device : cell_.devices)
      if (device.gate == net)
        total += microns(device.width) * (device.kind == cdl::Kind::nfet ? devices_.nfet_gate : devices_.pfet_gate);
    return total;
  }

  const Devices& devices() const { return devices_; }
  const cdl::Cell& cell() const { return cell_; }

 private:
  void walk(Path& path, Edge edge, std::vector<Path>& found) const {
    const std::string here = path.nets.back();
    for (const Link& link : links_) {
      if (link.a != here && link.b != here) continue;
      const std::string& next = link.other(here);
      if (std::find(path.nets.begin(), path.nets.end(), next) != path.nets.end()) continue;
      // The bulk ports carry no channel current
      if (next == "VNB" || next == "VPB") continue;
      path.links.push_back(&link);
      path.nets.push_back(next);
      if (terminal(next)) {
        if (ends(next, edge)) {
          if (found.size() >= static_cast<std::size_t>(kMostPaths))
            throw cdl::Error(cell_.file, 0, "more than " + std::to_string(kMostPaths) + " paths from " +
                                                path.nets.front() + " in " + cell_.name);
          found.push_back(path);
        }
      } else {
        walk(path, edge, found);
      }
      path.links.pop_back();
      path.nets.pop_back();
    }
  }

  const cdl::Cell& cell_;
  const Devices& devices_;
  std::vector<Link> links_;
};

// Delay of one input to a net, as fixed + resistance * (load on the net), in kOhm and kOhm fF.
struct Arrival {
  bool found = false;
  double resistance = 0;
  double fixed = 0;
};

class Analysis {
 public:
  Analysis(const Network& network, const Inverter& driver, const std::string& input)
      : network_(network), driver_(driver), input_(input), driven_(network.diffusion(input)) {}

  double input_capacitance() const { return driven_ ? driver_.input : network_.gate_capacitance(input_); }
  bool driven() const { return driven_; }

  // The worst way the input reaches the net on this edge of the net, judged
  // with extra load beyond the net's own capacitance
  Arrival arrival(const std::string& net, Edge edge, double extra, std::set<std::string> visiting) const {
    visiting.insert(net);
    const double load = network_.capacitance(net) + extra;
    Arrival worst;
    const auto consider = [&](double resistance, double fixed) {
      if (!worst.found || fixed + resistance * load > worst.fixed + worst.resistance * load)
        worst = {true, resistance, fixed};
    };
    for (const Path& path : network_.paths(net, edge)) {
      const std::string& terminal = path.nets.back();
      const bool data = !cdl::is_supply(terminal);
      const std::size_t count = path.links.size();
      // Resistance from the terminal up to each link, the driver included
      std::vector<double> upstream(count + 1, data ? driver_.resistance[edge] : 0);
      for (std::size_t i = count; i-- > 0;) upstream[i] = upstream[i + 1] + path.links[i]->resistance(network_.devices());
      const double resistance = upstream[0];
      // Elmore terms of the nodes at a pass gate, summed from the output outward;
      // the input charges only the nodes between the output and where it acts
      std::vector<double> charged(count, 0);
      for (std::size_t i = 1; i < count; ++i) {
        const bool pass_node = path.links[i]->pass_pair() || path.links[i - 1]->pass_pair();
        charged[i] = charged[i - 1] + (pass_node ? upstream[i] * network_.capacitance(path.nets[i]) : 0);
      }
      // The input as the data that the path passes, with its driver
      if (terminal == input_) {
        const double pin = driver_.resistance[edge] * (driver_.output + network_.capacitance(terminal));
        consider(resistance, charged[count - 1] + pin);
      }
      for (std::size_t i = 0; i < count; ++i)
        for (const Gate& gate : path.links[i]->gates) {
          const Edge turn_on = gate.kind == cdl::Kind::nfet ? rise : fall;
          if (gate.net == input_) {
            // The input as a gate on the path, with the driver charging it first where the pin is driven
            const double pin =
                driven_ ? driver_.resistance[turn_on] * (driver_.output + network_.capacitance(input_)) : 0;
            consider(resistance, charged[i] + pin);
          } else if (!network_.cell().is_port(gate.net) && !visiting.count(gate.net)) {
            // The input through a stage inside the cell that drives this gate
            const Arrival inner = arrival(gate.net, turn_on, 0, visiting);
            if (inner.found)
              consider(resistance, charged[i] + inner.fixed + inner.resistance * network_.capacitance(gate.net));
          }
        }
    }
    return worst;
  }

 private:
  const Network& network_;
  const Inverter& driver_;
  std::string input_;
  bool driven_;
};

}  // namespace

Devices Devices::lecture() { return {1, 2, 1, 1, 1, 1}; }

void Devices::validate() const {
  const std::vector<std::pair<const char*, double>> figures = {
      {"nfet resistance", nfet_resistance}, {"pfet resistance", pfet_resistance}, {"nfet gate capacitance", nfet_gate},
      {"pfet gate capacitance", pfet_gate}, {"nfet drain capacitance", nfet_drain}, {"pfet drain capacitance", pfet_drain}};
  for (const auto& [name, value] : figures)
    if (!std::isfinite(value) || value <= 0)
      throw std::invalid_argument(std::string("device figures: the ") + name + " " + number(value) + " is not positive");
}

double Devices::tau() const { return std::log(2.0) * time_constant(); }

const char* edge_name(Edge edge) { return edge == rise ? "rise" : "fall"; }

Inverter inverter(const cdl::Cell& cell, const Devices& devices) {
  devices.validate();
  std::vector<std::string> inputs, outputs;
  for (const std::string& port : cell.ports) {
    if (cdl::is_supply(port)) continue;
    (cell.direction(port) == cdl::Direction::input ? inputs : outputs).push_back(port);
  }
  if (inputs.size() != 1 || outputs.size() != 1)
    throw cdl::Error(cell.file, 0, cell.name + " is not an inverter: it needs one input and one output");
  const Network network(cell, devices);
  Inverter result;
  for (Edge edge : {rise, fall}) {
    const std::vector<Path> paths = network.paths(outputs[0], edge);
    const std::string rail = edge == rise ? "VPWR" : "VGND";
    double worst = 0;
    for (const Path& path : paths) {
      if (path.nets.back() != rail) continue;
      double resistance = 0;
      for (const Link* link : path.links) {
        for (const Gate& gate : link->gates)
          if (gate.net != inputs[0])
            throw cdl::Error(cell.file, 0, cell.name + " is not an inverter: a device on its output has gate " + gate.net);
        resistance += link->resistance(devices);
      }
      worst = std::max(worst, resistance);
    }
    if (worst == 0)
      throw cdl::Error(cell.file, 0, cell.name + " is not an inverter: no path pulls " + outputs[0] + " to " + rail);
    result.resistance[edge] = worst;
  }
  result.input = network.gate_capacitance(inputs[0]);
  result.output = network.capacitance(outputs[0]);
  return result;
}

std::vector<Effort> efforts(const cdl::Cell& cell, const Devices& devices, const cdl::Cell& driver) {
  devices.validate();
  const Inverter drive = inverter(driver, devices);
  const Network network(cell, devices);
  const double unit = devices.time_constant();
  std::vector<Effort> result;
  for (const std::string& input : cell.ports) {
    if (cdl::is_supply(input) || cell.direction(input) != cdl::Direction::input) continue;
    const Analysis analysis(network, drive, input);
    const double input_capacitance = analysis.input_capacitance();
    bool reaches = false;
    for (const std::string& output : cell.ports) {
      if (cdl::is_supply(output) || cell.direction(output) != cdl::Direction::output) continue;
      // Worst ways judged at a fanout of four
      std::array<Arrival, 2> arrivals;
      for (Edge edge : {rise, fall}) arrivals[edge] = analysis.arrival(output, edge, 4 * input_capacitance, {});
      if (!arrivals[rise].found && !arrivals[fall].found) continue;
      for (Edge edge : {rise, fall})
        if (!arrivals[edge].found)
          throw cdl::Error(cell.file, 0, "input " + input + " reaches " + output + " on no " + edge_name(edge) +
                                             " of the output");
      reaches = true;
      Effort effort;
      effort.input = input;
      effort.output = output;
      effort.driven = analysis.driven();
      const double load = network.capacitance(output);
      for (Edge edge : {rise, fall}) {
        effort.logical_effort[edge] = arrivals[edge].resistance * input_capacitance / unit;
        effort.parasitic_delay[edge] = (arrivals[edge].fixed + arrivals[edge].resistance * load) / unit;
      }
      result.push_back(effort);
    }
    if (!reaches) throw cdl::Error(cell.file, 0, "input " + input + " of " + cell.name + " reaches no output");
  }
  return result;
}

}  // namespace wc::le
