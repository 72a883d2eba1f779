// Layout writers of a slice and of the block. A slice is its leaf cells
// abutted in the order of its description, with the nets drawn over them: a via
// stack on each pin, met2 up or down to the net's met3 row, and met2 pins.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "slice/slice.hpp"

namespace wc::slice {

// One drawn shape of a net, in the slice's own coordinates
struct Shape {
  std::string net, layer;
  Rect box;
  bool carry_edge = false;  // the carry column's segment that reaches an edge
};

struct SliceLayout {
  geom::MagCell mag;
  Coord width = 0;
  std::vector<Shape> shapes;
  std::map<std::string, Rect> pins;  // met2 pin of each signal port
  std::vector<Diffusion> diffusions;
};

// Margin of non-carry metal from the slice's top and bottom edges: the plan's
// 0.14 um for met2, and half of met3's spacing, so mirrored slices keep it.
constexpr Coord kEdgeMarginMetal2 = 28;
constexpr Coord kEdgeMarginMetal3 = 30;

// Only the carry column's segments reach the top and bottom edges; other met2
// and met3 keep their margins, and nothing passes the sides.
void check_edges(const std::vector<Shape>& shapes, Coord width, const std::string& file, const std::string& slice);

SliceLayout draw_slice(const Description& description, const std::map<std::string, Leaf>& leaves,
                       const std::string& tap);

// A block of bits slices stacked upward, odd ones MX, and the driver slice R0
// above them where one of the descriptions is a driver.
struct BlockPlan {
  std::vector<const Description*> stack;  // bit slices, then the driver
  bool driver = false;
  int inversions = 0;
};
BlockPlan plan_block(const std::vector<BitRole>& roles, const std::vector<Description>& descriptions,
                     const std::map<std::string, Leaf>& leaves);

// Block ports in the order of the .mag port numbers and the CDL
std::vector<std::string> block_ports(int bits);

geom::MagCell draw_block(const std::string& name, const std::vector<BitRole>& roles,
                         const std::vector<Description>& descriptions, const std::map<std::string, Leaf>& leaves,
                         const std::string& tap);

}  // namespace wc::slice
