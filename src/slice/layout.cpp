#include "slice/layout.hpp"

#include <algorithm>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "geom/cell_template.hpp"

namespace wc::slice {

namespace tpl = geom::cell_template;
namespace layer = geom::layer;
using cdl::Error;

namespace {

// Via stacks, as Magic's sky130A wiring rules size them: mcon 0.17 um, via1
// 0.26 um and via2 0.28 um drawn, each metal past the via in one direction.
constexpr Coord kMconHalf = 17;
constexpr Coord kVia1Half = 26;
constexpr Coord kVia2Half = 28;
constexpr Rect kMconPad{-32, -26, 32, 26};    // met1 under a via1, and over an mcon (m1.4, m1.5, via.5a)
constexpr Rect kVia1Landing{-32, -23, 32, 23};  // met1 track that takes a via1 without a pad
constexpr Rect kVia1Metal2{-26, -32, 26, 32};  // met2 past via1 along the wire (met2.5)
constexpr Rect kVia2Metal2{-28, -37, 28, 37};  // met2 past via2 along the wire (via2.5)
constexpr Coord kMetal3Half = 33;              // met3 row and via2 landing (met3.1, met3.4)
constexpr Coord kMetal2Half = 14;              // met2 wire (met2.1)
constexpr Coord kMetal3Area = 9600;            // met3.6, 0.24 um2 in square units

// Spacing of different nets on each metal we draw (m1.2, met2.2, met3.2)
const std::map<std::string, Coord>& spacings() {
  static const std::map<std::string, Coord> rules{{layer::metal1, 28}, {layer::metal2, 28}, {layer::metal3, 60}};
  return rules;
}

Rect at(const Rect& r, Coord x, Coord y) { return {r.x0 + x, r.y0 + y, r.x1 + x, r.y1 + y}; }
Rect square(Coord x, Coord y, Coord half) { return {x - half, y - half, x + half, y + half}; }

struct Drawing {
  SliceLayout& out;
  void paint(const std::string& net, const std::string& name, const Rect& box, bool carry_edge = false) {
    out.mag.paint(name, box);
    if (name == layer::via1) {
      out.shapes.push_back({net, layer::metal1, box, false});
      out.shapes.push_back({net, layer::metal2, box, false});
    } else if (name == layer::via2) {
      out.shapes.push_back({net, layer::metal2, box, false});
      out.shapes.push_back({net, layer::metal3, box, false});
    } else if (name != layer::viali) {
      out.shapes.push_back({net, name, box, carry_edge});
    }
  }
};

std::string direction_name(cdl::Direction d) {
  return d == cdl::Direction::input ? "input" : d == cdl::Direction::output ? "output" : "inout";
}

}  // namespace

void check_edges(const std::vector<Shape>& shapes, Coord width, const std::string& file, const std::string& slice) {
  const Coord height = tpl::kHeight;
  for (const Shape& s : shapes) {
    if (s.carry_edge) continue;
    const Coord margin = s.layer == layer::metal3 ? kEdgeMarginMetal3 : s.layer == layer::metal2 ? kEdgeMarginMetal2 : 0;
    if (s.box.y0 < margin || s.box.y1 > height - margin || s.box.x0 < 0 || s.box.x1 > width)
      throw Error(file, 0, "net " + s.net + " reaches within " + std::to_string(margin) + " units of an edge of " +
                               slice + " on " + s.layer + " at x " + std::to_string(s.box.x0) + " to " +
                               std::to_string(s.box.x1));
  }
}

SliceLayout draw_slice(const Description& d, const std::map<std::string, Leaf>& leaves, const std::string& tap) {
  check(d, leaves, tap);
  SliceLayout out{geom::MagCell(d.name), 0, {}, {}, {}};
  Drawing draw{out};
  const Coord height = tpl::kHeight;

  // Leaf cells abutted left to right
  std::map<std::string, Coord> offset;
  for (const Instance& i : d.cells) {
    const Leaf& leaf = leaves.at(i.cell);
    offset[i.name] = out.width;
    geom::Use use;
    use.cell = i.cell;
    use.instance = i.name;
    use.c = out.width;
    use.box = {0, 0, leaf.width, height};
    out.mag.use(use);
    for (const auto& [kind, boxes] : leaf.diffusions)
      for (const Rect& box : boxes) out.diffusions.push_back({kind, at(box, out.width, 0), 0, d.name + "/" + i.name});
    out.width += leaf.width;
  }
  const Coord width = out.width;
  auto column_x = [&](int column, int line) {
    const Coord x = column * tpl::kHalfSite;
    if (x <= 0 || x >= width)
      throw Error(d.file, line, "column " + std::to_string(column) + " is outside the slice, which is " +
                                    std::to_string(width / tpl::kHalfSite) + " half sites wide");
    return x;
  };
  const Coord carry_x = column_x(d.carry_column, 0);

  // Each leaf pin's slice net, and the leaves' own met1 for the spacing check
  std::map<std::pair<std::string, std::string>, std::string> net_of;
  for (const Net& n : d.nets)
    for (const Access& a : n.accesses) net_of[{a.instance, a.pin}] = n.name;
  std::vector<Shape> leaf_metal;
  for (const Instance& i : d.cells) {
    const Leaf& leaf = leaves.at(i.cell);
    for (const auto& [pin, shapes] : leaf.pins)
      for (const auto& [name, box] : shapes) {
        if (name != "met1") continue;
        const auto net = net_of.find({i.name, pin});
        const std::string owner = cdl::is_supply(pin) ? pin : net != net_of.end() ? net->second : i.name + "/" + pin;
        leaf_metal.push_back({owner, layer::metal1, at(box, offset[i.name], 0)});
      }
    for (const auto& [name, box] : leaf.obstructions)
      if (name == "met1") leaf_metal.push_back({i.name + "/", layer::metal1, at(box, offset[i.name], 0)});
  }

  // Nets
  for (const Net& n : d.nets) {
    const bool carry = n.name == kCarryIn || n.name == kCarryOut;
    const Coord row_y = n.row >= 0 ? tpl::track_y(n.row) : -1;
    std::map<Coord, std::vector<Coord>> columns;  // x: the heights that its met2 joins
    for (const Access& a : n.accesses) {
      const Coord x = column_x(a.column, a.line), y = tpl::track_y(a.track);
      const Leaf& leaf = leaves.at([&] {
        for (const Instance& i : d.cells)
          if (i.name == a.instance) return i.cell;
        throw Error(d.file, a.line, "no instance " + a.instance);
      }());
      bool on_metal1 = false, on_locali = false;
      for (const auto& [name, box] : leaf.pins.count(a.pin) ? leaf.pins.at(a.pin)
                                                            : std::vector<std::pair<std::string, Rect>>{}) {
        const Rect placed = at(box, offset[a.instance], 0);
        on_metal1 = on_metal1 || (name == "met1" && geom::contains(placed, at(kVia1Landing, x, y)));
        on_locali = on_locali || (name == "li1" && geom::contains(placed, square(x, y, kMconHalf)));
      }
      if (!on_metal1 && !on_locali)
        throw Error(d.file, a.line, a.instance + "." + a.pin + " has no li1 or met1 for a via at column " +
                                        std::to_string(a.column) + ", track " + std::to_string(a.track));
      // A via1 on a track still takes the pad, whose met1 runs past it over its whole height
      if (!on_metal1) draw.paint(n.name, layer::viali, square(x, y, kMconHalf));
      draw.paint(n.name, layer::metal1, at(kMconPad, x, y));
      draw.paint(n.name, layer::via1, square(x, y, kVia1Half));
      draw.paint(n.name, layer::metal2, at(kVia1Metal2, x, y));
      columns[x].push_back(y);
    }
    if (carry) columns[carry_x];
    if (n.port_column >= 0) columns[column_x(n.port_column, n.line)];
    if (n.row < 0 && columns.size() > 1)
      throw Error(d.file, n.line, "net " + n.name + " spans " + std::to_string(columns.size()) +
                                      " columns and needs a row");
    // Row: a via2 on every column, met3 across them
    if (n.row >= 0) {
      for (auto& [x, heights] : columns) {
        draw.paint(n.name, layer::via2, square(x, row_y, kVia2Half));
        draw.paint(n.name, layer::metal2, at(kVia2Metal2, x, row_y));
        draw.paint(n.name, layer::metal3, square(x, row_y, kMetal3Half));
        heights.push_back(row_y);
      }
      // A short row grows about its middle to met3's least area
      Coord left = columns.begin()->first - kMetal3Half, right = columns.rbegin()->first + kMetal3Half;
      const Coord least = (kMetal3Area + 2 * kMetal3Half - 1) / (2 * kMetal3Half);
      if (right - left < least) {
        const Coord grow = least - (right - left);
        left -= grow / 2;
        right += grow - grow / 2;
      }
      draw.paint(n.name, layer::metal3, {left, row_y - kMetal3Half, right, row_y + kMetal3Half});
    }
    // Carry segment from its edge
    const Coord edge = (n.name == kCarryIn) == d.carry_in_top ? height : 0;
    if (carry) {
      std::vector<Coord>& heights = columns[carry_x];
      if (heights.empty()) throw Error(d.file, n.line, "the carry net " + n.name + " touches nothing at the carry column");
      const Coord far = edge == 0 ? *std::max_element(heights.begin(), heights.end())
                                  : *std::min_element(heights.begin(), heights.end());
      draw.paint(n.name, layer::metal2, {carry_x - kMetal2Half, std::min(edge, far), carry_x + kMetal2Half,
                                         std::max(edge, far)}, true);
      out.pins[n.name] = {carry_x - kMetal2Half, edge == 0 ? 0 : height - 2 * kMetal2Half, carry_x + kMetal2Half,
                          edge == 0 ? 2 * kMetal2Half : height};
    }
    // Vertical met2 on each column
    for (const auto& [x, heights] : columns) {
      if (heights.size() < 2) continue;
      const auto [low, high] = std::minmax_element(heights.begin(), heights.end());
      if (*high > *low) draw.paint(n.name, layer::metal2, {x - kMetal2Half, *low, x + kMetal2Half, *high});
    }
    if (n.port_column >= 0) {
      const Coord x = column_x(n.port_column, n.line);
      const std::vector<Coord>& heights = columns.at(x);
      out.pins[n.name] = n.row >= 0 ? at(kVia2Metal2, x, row_y) : at(kVia1Metal2, x, heights.front());
    }
  }

  check_edges(out.shapes, width, d.file, d.name);
  // Spacing against ours and the leaves' met1. Pieces of one net on one layer
  // that no chain of touching shapes joins keep the spacing too, as Magic's
  // rules hold them.
  std::vector<Shape> all = out.shapes;
  all.insert(all.end(), leaf_metal.begin(), leaf_metal.end());
  std::vector<std::size_t> piece(all.size());
  for (std::size_t i = 0; i < all.size(); ++i) piece[i] = i;
  std::function<std::size_t(std::size_t)> root = [&](std::size_t i) {
    return piece[i] == i ? i : piece[i] = root(piece[i]);
  };
  for (std::size_t i = 0; i < all.size(); ++i)
    for (std::size_t j = i + 1; j < all.size(); ++j)
      if (all[i].layer == all[j].layer && all[i].net == all[j].net && geom::overlaps_or_touches(all[i].box, all[j].box))
        piece[root(i)] = root(j);
  for (std::size_t i = 0; i < out.shapes.size(); ++i) {
    const Shape& a = all[i];
    const Coord rule = spacings().at(a.layer);
    for (std::size_t j = i + 1; j < all.size(); ++j) {
      const Shape& b = all[j];
      if (b.layer != a.layer || root(i) == root(j)) continue;
      if (geom::spacing(a.box, b.box) < rule)
        throw Error(d.file, 0, "nets " + a.net + " and " + b.net + " come closer than " + std::to_string(rule) +
                                   " units on " + a.layer + " near x " + std::to_string(a.box.x0) + ", y " +
                                   std::to_string(a.box.y0));
    }
  }

  // Rails across the slice, ports and properties
  const std::vector<std::string> ports = d.ports();
  auto port_number = [&](const std::string& name) {
    return static_cast<int>(std::find(ports.begin(), ports.end(), name) - ports.begin()) + 1;
  };
  Rect ground = tpl::kGroundRail, power = tpl::kPowerRail;
  ground.x1 = power.x1 = width;
  out.mag.paint(layer::metal1, ground);
  out.mag.paint(layer::metal1, power);
  for (const auto& [name, pin] : out.pins) {
    std::string direction = "input";
    for (const Net& n : d.nets)
      if (n.name == name)
        for (const Access& a : n.accesses)
          for (const Instance& i : d.cells)
            if (i.name == a.instance && leaves.at(i.cell).cdl.direction(a.pin) == cdl::Direction::output)
              direction = "output";
    out.mag.label({layer::metal2, pin, name, port_number(name), "signal", direction, false});
  }
  out.mag.label({layer::metal1, ground, "VGND", port_number("VGND"), "ground", direction_name(cdl::Direction::bidirectional), true});
  out.mag.label({layer::metal1, power, "VPWR", port_number("VPWR"), "power", direction_name(cdl::Direction::bidirectional), true});
  out.mag.property("FIXED_BBOX", "0 0 " + std::to_string(width) + " " + std::to_string(height));
  out.mag.property("LEFclass", "BLOCK");

  check_tap_reach(out.diffusions, d.file);
  return out;
}

BlockPlan plan_block(const std::vector<BitRole>& roles, const std::vector<Description>& descriptions,
                     const std::map<std::string, Leaf>& leaves) {
  BlockPlan plan;
  const Description* driver = nullptr;
  for (const Description& d : descriptions)
    if (d.kind == Kind::driver) {
      if (driver) throw Error(d.file, 0, "a second driver slice; " + driver->file + " is one");
      driver = &d;
    }
  auto sense = [](bool complement) { return std::string(complement ? "complement" : "true"); };
  for (std::size_t bit = 0; bit < roles.size(); ++bit) {
    const bool top = bit % 2 == 1;
    const Description* found = nullptr;
    for (const Description& d : descriptions)
      if (d.kind == Kind::bit && d.complement == roles[bit].complement && d.restoring == roles[bit].restoring &&
          d.carry_in_top == top) {
        if (found) throw Error(d.file, 0, "bit " + std::to_string(bit) + " fits both " + found->name + " and " + d.name);
        found = &d;
      }
    if (!found)
      throw std::runtime_error("no slice description for bit " + std::to_string(bit) + ": " +
                               sense(roles[bit].complement) + " carry, restoring " +
                               (roles[bit].restoring ? "yes" : "no") + ", carry-in at its " + (top ? "top" : "bottom"));
    plan.stack.push_back(found);
  }
  if (driver) {
    if (roles.size() % 2 != 0)
      throw Error(driver->file, 0, "the driver stands R0 on an MX slice, so the bits must be even, not " +
                                       std::to_string(roles.size()));
    if (driver->carry_in_top) throw Error(driver->file, 0, "the driver slice stands R0 and takes CI at its bottom");
    plan.stack.push_back(driver);
    plan.driver = true;
  }
  // One carry column
  for (const Description* d : plan.stack)
    if (d->carry_column != plan.stack.front()->carry_column)
      throw Error(d->file, 0, "carry column " + std::to_string(d->carry_column) + " of " + d->name + " differs from " +
                                  std::to_string(plan.stack.front()->carry_column) + " of " +
                                  plan.stack.front()->name);
  // Every inversion from CI to CO, the driver's included
  bool complement = false;
  std::string path;
  for (std::size_t i = 0; i < plan.stack.size(); ++i) {
    const Description& d = *plan.stack[i];
    if (d.kind == Kind::bit && d.complement != complement)
      throw Error(d.file, 0, "bit " + std::to_string(i) + " takes a " + sense(complement) + " carry, but " + d.name +
                                 " expects a " + sense(d.complement) + " one");
    if (d.kind == Kind::driver && complement)
      throw Error(d.file, 0, "the driver takes a complement carry");
    const int inversions = carry_inversions(d, leaves);
    plan.inversions += inversions;
    complement = complement != (inversions % 2 == 1);
    path += (path.empty() ? "" : ", ") + d.name + " " + std::to_string(inversions);
  }
  if (complement)
    throw std::runtime_error("CO leaves complemented after " + std::to_string(plan.inversions) +
                             " inversions from CI (" + path + ")");
  return plan;
}

std::vector<std::string> block_ports(int bits) {
  std::vector<std::string> ports;
  for (const char* bus : {"A", "B"})
    for (int bit = 0; bit < bits; ++bit) ports.push_back(std::string(bus) + "[" + std::to_string(bit) + "]");
  ports.push_back(kCarryIn);
  ports.push_back(kCarryOut);
  for (int bit = 0; bit < bits; ++bit) ports.push_back("S[" + std::to_string(bit) + "]");
  ports.push_back("VGND");
  ports.push_back("VPWR");
  return ports;
}

geom::MagCell draw_block(const std::string& name, const std::vector<BitRole>& roles,
                         const std::vector<Description>& descriptions, const std::map<std::string, Leaf>& leaves,
                         const std::string& tap) {
  const BlockPlan plan = plan_block(roles, descriptions, leaves);
  const int bits = static_cast<int>(roles.size());
  const std::vector<std::string> ports = block_ports(bits);
  auto port_number = [&](const std::string& port) {
    return static_cast<int>(std::find(ports.begin(), ports.end(), port) - ports.begin()) + 1;
  };
  std::map<std::string, SliceLayout> layouts;
  for (const Description* d : plan.stack)
    if (!layouts.count(d->name)) layouts.emplace(d->name, draw_slice(*d, leaves, tap));

  geom::MagCell mag(name);
  const Coord height = tpl::kHeight;
  Coord width = 0;
  std::vector<Diffusion> diffusions;
  for (std::size_t i = 0; i < plan.stack.size(); ++i) {
    const Description& d = *plan.stack[i];
    const SliceLayout& slice = layouts.at(d.name);
    const bool mirrored = d.kind == Kind::bit && i % 2 == 1;
    geom::Use use;
    use.cell = d.name;
    use.instance = d.kind == Kind::driver ? "driver" : "bit" + std::to_string(i);
    use.box = {0, 0, slice.width, height};
    use.e = mirrored ? -1 : 1;
    use.f = mirrored ? static_cast<Coord>(i + 1) * height : static_cast<Coord>(i) * height;
    mag.use(use);
    width = std::max(width, slice.width);
    // The n-well of a slice lies along its power rail
    const Coord power_y = use.place(tpl::kPowerRail).y0 + tpl::kPowerRail.height() / 2;
    for (const Diffusion& diffusion : slice.diffusions)
      diffusions.push_back({diffusion.kind, use.place(diffusion.box), static_cast<int>(power_y),
                            use.instance + "/" + diffusion.where});
    // Ports and rails, drawn again in the top cell for their labels
    for (const auto& [net, pin] : slice.pins) {
      std::string port;
      if (d.kind == Kind::bit && net != kCarryIn && net != kCarryOut)
        port = net + "[" + std::to_string(i) + "]";
      else if (net == kCarryIn && i == 0)
        port = kCarryIn;
      else if (net == kCarryOut && i + 1 == plan.stack.size())
        port = kCarryOut;
      if (port.empty()) continue;
      const Rect placed = use.place(pin);
      mag.paint(layer::metal2, placed);
      const bool output = port == kCarryOut || port[0] == 'S';
      mag.label({layer::metal2, placed, port, port_number(port), "signal", output ? "output" : "input", false});
    }
    Rect ground = tpl::kGroundRail, power = tpl::kPowerRail;
    ground.x1 = power.x1 = slice.width;
    mag.paint(layer::metal1, use.place(ground));
    mag.paint(layer::metal1, use.place(power));
    mag.label({layer::metal1, use.place(ground), "VGND", port_number("VGND"), "ground", "inout", false});
    mag.label({layer::metal1, use.place(power), "VPWR", port_number("VPWR"), "power", "inout", false});
  }
  check_tap_reach(diffusions, name);
  mag.property("FIXED_BBOX", "0 0 " + std::to_string(width) + " " +
                                 std::to_string(static_cast<Coord>(plan.stack.size()) * height));
  mag.property("LEFclass", "BLOCK");
  return mag;
}

}  // namespace wc::slice
