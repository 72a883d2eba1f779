// A solver's answer as wc_solve writes it, and the placement it encodes.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"

namespace wc::place {

struct Solution {
  std::string status;
  std::vector<long long> objective;  // z3's levels in priority order, or one value
  std::map<std::string, long long> values;
};

// Reads a solution file; a garbled or incomplete file throws.
Solution read_solution(const std::string& path);
Solution parse_solution(const std::string& text, const std::string& file);

struct DevicePlace {
  int tier = -1, column = -1, flip = -1;
};

struct Placement {
  int width = 0;  // sites
  std::map<std::string, DevicePlace> devices;
  std::map<std::string, int> pads;    // gate net to half-site position
  std::map<std::string, int> tracks;  // signal net to track, 0 for none
  std::map<std::string, int> doglegs;  // gate net to the contact column where its dogleg joins
};

// Decodes the model's variables; throws if a device or net is not placed once.
Placement decode(const cdl::Cell& cell, const Solution& solution);

}  // namespace wc::place
