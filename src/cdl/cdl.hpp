// Reader for the hand-written CDL of one cell: ports, MOS devices, kit models.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace wc::cdl {

enum class Kind { nfet, pfet };

// Pin direction from the *.PININFO line, written I, O and B as in the kit.
// We mark the supplies B, as the LEF's INOUT, where the kit's CDL marks them I.
enum class Direction { input, output, bidirectional };

struct Device {
  std::string name;
  std::string drain, gate, source, bulk;
  std::string model;
  Kind kind = Kind::nfet;
  geom::Coord width = 0;   // database units
  geom::Coord length = 0;  // database units
  int line = 0;
};

struct Cell {
  std::string name;
  std::string file;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::map<std::string, Direction> directions;  // every port, from *.PININFO
  bool is_port(const std::string& net) const;
  // Throws for a port without one
  Direction direction(const std::string& port) const;
};

// Error that names the file and line of the fault. Line 0 stands for the
// file as a whole, for a fault of the cell rather than of one line.
class Error : public std::runtime_error {
 public:
  Error(const std::string& file, int line, const std::string& what);
};

// Supply ports every row cell ends with, in the kit's order.
const std::vector<std::string>& supply_ports();
bool is_supply(const std::string& net);

Cell read(const std::string& path);
Cell parse(const std::string& text, const std::string& file);

}  // namespace wc::cdl
