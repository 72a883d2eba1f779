// The specification's corners, read from the [[corner]] tables of its limits file
// (signoff/carry.limits.toml), so that the benches follow the locked corners.
#pragma once

#include <string>
#include <vector>

namespace wc::bench {

// A corner of the specification: its name, the kit's process section, supply and temperature.
struct Corner {
  std::string name;
  std::string process;
  double vdd = 0;          // V
  double temperature = 0;  // C
  int line = 0;            // of its [[corner]] header
};

// Every [[corner]] table of a limits file's text, in the file's order. Each table holds
// name, process, vdd and temp and no other key. Every line of the file must read as
// TOML that this reader knows: a comment, a table header, or a key with a string,
// number or boolean. Anything else fails with the file and line.
std::vector<Corner> parse_corners(const std::string& text, const std::string& file);

// The corner of that name in the limits file at path.
Corner read_corner(const std::string& path, const std::string& name);

}  // namespace wc::bench
