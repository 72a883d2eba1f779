#include "place/solution.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "geom/cell_template.hpp"
#include "place/model.hpp"

namespace wc::place {

Solution read_solution(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open the solution");
  std::ostringstream text;
  text << file.rdbuf();
  return parse_solution(text.str(), path);
}

Solution parse_solution(const std::string& text, const std::string& file) {
  Solution solution;
  std::istringstream in(text);
  std::string line;
  bool have_objective = false;
  for (int number = 1; std::getline(in, line); ++number) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string key, name, extra;
    words >> key;
    const auto fail = [&](const std::string& what) {
      throw std::runtime_error(file + ":" + std::to_string(number) + ": " + what);
    };
    if (key == "status") {
      if (!(words >> solution.status) || (words >> extra)) fail("garbled status line");
    } else if (key == "objective") {
      long long value = 0;
      while (words >> value) solution.objective.push_back(value);
      if (solution.objective.empty() || !words.eof()) fail("garbled objective line");
      have_objective = true;
    } else if (key == "var") {
      long long value = 0;
      if (!(words >> name >> value) || (words >> extra)) fail("garbled var line");
      if (!solution.values.emplace(name, value).second) fail("variable " + name + " given twice");
    } else {
      fail("unknown line '" + line + "'");
    }
  }
  if (solution.status != "optimal") throw std::runtime_error(file + ": status is not optimal");
  if (!have_objective) throw std::runtime_error(file + ": no objective line");
  if (solution.values.empty()) throw std::runtime_error(file + ": no variables");
  return solution;
}

Placement decode(const cdl::Cell& cell, const Solution& solution) {
  Placement placement;
  const auto value = [&](const std::string& name) {
    auto it = solution.values.find(name);
    if (it == solution.values.end()) throw std::runtime_error("solution lacks variable " + name);
    return it->second;
  };
  // Every device and pad of a legal answer stands inside its width
  const long long width = value(kWidthVariable);
  if (width < 3 || width > kMostSites) throw std::runtime_error("width " + std::to_string(width) + " is out of range");
  placement.width = static_cast<int>(width);
  const Shape shape = shape_of(cell, placement.width);
  for (const cdl::Device& device : cell.devices) {
    DevicePlace place;
    int count = 0;
    for (int t : tiers_of(device))
      for (int j = 1; j <= shape.columns; ++j)
        for (int f = 0; f < 2; ++f)
          if (value(device_variable(device.name, t, j, f)) == 1) {
            place = {t, j, f};
            ++count;
          }
    if (count != 1) throw std::runtime_error("device " + device.name + " is placed " + std::to_string(count) + " times");
    placement.devices[device.name] = place;
  }
  for (const std::string& gate : shape.gate_nets) {
    int count = 0;
    for (int p = 2; p <= shape.positions - 2; ++p)
      if (value(pad_variable(gate, p)) == 1) {
        placement.pads[gate] = p;
        ++count;
      }
    if (count != 1) throw std::runtime_error("gate net " + gate + " has " + std::to_string(count) + " contacts");
  }
  for (const std::string& net : shape.signal_nets) {
    int count = 0;
    if (value(track_variable(net, 0)) == 1) {
      placement.tracks[net] = 0;
      ++count;
    }
    for (const auto& st : geom::cell_template::kSignalTracks)
      if (value(track_variable(net, st.track)) == 1) {
        placement.tracks[net] = st.track;
        ++count;
      }
    if (count != 1) throw std::runtime_error("net " + net + " is on " + std::to_string(count) + " tracks");
  }
  // Doglegs of gate nets with contact columns. Solutions written before the
  // model had doglegs carry no such variables, and a missing one reads as 0.
  for (const std::string& net : shape.gate_nets) {
    if (std::find(shape.diffusion_nets.begin(), shape.diffusion_nets.end(), net) == shape.diffusion_nets.end()) continue;
    int count = 0;
    for (int boundary = 1; boundary <= shape.columns + 1; ++boundary) {
      const auto it = solution.values.find(dogleg_variable(net, boundary));
      if (it == solution.values.end() || it->second == 0) continue;
      if (it->second != 1) throw std::runtime_error(dogleg_variable(net, boundary) + " is not 0 or 1");
      placement.doglegs[net] = boundary;
      ++count;
    }
    if (count > 1) throw std::runtime_error("net " + net + " has " + std::to_string(count) + " doglegs");
  }
  return placement;
}

}  // namespace wc::place
