#include "check/check.hpp"

#include <algorithm>
#include <charconv>
#include <fstream>
#include <map>
#include <numeric>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include "geom/cell_template.hpp"

namespace wc::check {

namespace tpl = geom::cell_template;
using geom::Coord;
using geom::Rect;

namespace {

struct Placed {
  const cdl::Device* device = nullptr;
  int tier = -1, column = -1, flip = -1;
  Rect diffusion;
};

struct Shape {
  Rect box;
  std::string net;
  std::string what;
};

// Union-find over shapes
struct Groups {
  std::vector<int> parent;
  explicit Groups(std::size_t n) : parent(n) { std::iota(parent.begin(), parent.end(), 0); }
  int find(int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); }
  void join(int a, int b) { parent[find(a)] = find(b); }
};

std::string where(const Rect& r) {
  std::ostringstream out;
  out << "(" << r.x0 / 200.0 << ", " << r.y0 / 200.0 << ")-(" << r.x1 / 200.0 << ", " << r.y1 / 200.0 << ") um";
  return out.str();
}

// Spacing of one layer: other nets apart by the rule, nothing closer than it.
void spacing(const std::vector<Shape>& shapes, Coord rule, const std::string& name, std::vector<std::string>& faults) {
  for (std::size_t i = 0; i < shapes.size(); ++i)
    for (std::size_t k = i + 1; k < shapes.size(); ++k) {
      const Shape& a = shapes[i];
      const Shape& b = shapes[k];
      if (geom::overlaps_or_touches(a.box, b.box)) {
        if (a.net != b.net) faults.push_back("short: " + a.what + " touches " + b.what);
        continue;
      }
      const Coord gap = geom::spacing(a.box, b.box);
      if (gap < rule)
        faults.push_back(name + ": " + a.what + " and " + b.what + " are " + std::to_string(gap) + " units apart at " +
                         where(b.box) + ", rule " + std::to_string(rule));
    }
}

// No cell is a million sites wide, so a larger number in a solution is a fault.
// The bound also keeps every position and width in int arithmetic.
constexpr long long kLargestNumber = 1 << 20;

// A number of the solution within the bound either way, else nothing
std::optional<int> bounded(const std::string& text) {
  long long value = 0;
  const char* end = text.data() + text.size();
  const auto [stop, error] = std::from_chars(text.data(), end, value);
  if (error != std::errc() || stop != end || value > kLargestNumber || value < -kLargestNumber) return std::nullopt;
  return static_cast<int>(value);
}

// Segments of a column as the messages give them
std::string listed(const std::set<int>& segments) {
  if (segments.empty()) return "no segment";
  std::string text = "segments {";
  for (int segment : segments) text += (text.back() == '{' ? "" : ", ") + std::to_string(segment);
  return text + "}";
}

// Names of the CDL's nets as they stand in the model's variable names, where
// '#' is written as "_hash". Two nets that meet in one name are a fault.
std::map<std::string, std::string> nets_by_symbol(const cdl::Cell& cell, std::vector<std::string>& faults) {
  std::map<std::string, std::string> nets;
  for (const cdl::Device& device : cell.devices)
    for (const std::string& net : {device.drain, device.gate, device.source}) {
      std::string symbol;
      for (const char c : net) symbol += c == '#' ? std::string("_hash") : std::string(1, c);
      const auto [owner, fresh] = nets.emplace(symbol, net);
      if (!fresh && owner->second != net)
        faults.push_back("nets " + owner->second + " and " + net + " share the variable name " + symbol);
    }
  return nets;
}

}  // namespace

Report check_file(const cdl::Cell& cell, const std::string& path, const geom::Rules& rules) {
  std::ifstream file(path);
  if (!file) return {{"cannot read the solution " + path}};
  std::ostringstream text;
  text << file.rdbuf();
  return check_text(cell, text.str(), rules);
}

Report check_text(const cdl::Cell& cell, const std::string& solution, const geom::Rules& rules) {
  Report report;
  auto& faults = report.faults;

  // Read the answer
  static const std::regex device_name("x_([A-Za-z][A-Za-z0-9_]*)_t([0-9]+)_c([0-9]+)_f([01])");
  static const std::regex pad_name("pad_([A-Za-z][A-Za-z0-9_]*)_p([0-9]+)");
  static const std::regex track_name("track_([A-Za-z][A-Za-z0-9_]*)_k([0-9]+)");
  static const std::regex column_name("li_([A-Za-z][A-Za-z0-9_]*)_b([0-9]+)_s([0-9]+)");
  static const std::regex dogleg_name("dogleg_([A-Za-z][A-Za-z0-9_]*)_b([0-9]+)");
  static const std::regex var_line("var ([A-Za-z_][A-Za-z0-9_]*) (-?[0-9]+)");
  std::map<std::string, std::vector<Placed>> placed;
  std::map<std::string, std::vector<int>> pads, tracks, joints;
  std::map<std::pair<std::string, int>, std::set<int>> claimed;  // (net, boundary) to the segments set to 1
  int width = -1;
  bool optimal = false, objective = false, any = false;
  std::set<std::string> seen;
  const std::map<std::string, std::string> symbols = nets_by_symbol(cell, faults);
  if (!faults.empty()) return report;
  const auto net_of = [&](const std::string& symbol) {
    const auto it = symbols.find(symbol);
    return it == symbols.end() ? symbol : it->second;
  };
  std::istringstream in(solution);
  std::string line;
  for (int number = 1; std::getline(in, line); ++number) {
    if (line.empty() || line[0] == '#') continue;
    std::smatch match;
    if (line == "status optimal") {
      optimal = true;
    } else if (std::regex_match(line, std::regex("objective( -?[0-9]+)+"))) {
      objective = true;
    } else if (std::regex_match(line, match, var_line)) {
      any = true;
      const std::string name = match[1];
      const std::string at = "line " + std::to_string(number) + ": ";
      if (!seen.insert(name).second) faults.push_back(at + name + " given twice");
      const std::optional<int> value = bounded(match[2]);
      if (!value) {
        faults.push_back(at + "the value of " + name + " is out of range");
        continue;
      }
      std::smatch part;
      if (name == "width") {
        width = *value;
      } else if (*value != 0 && *value != 1 &&
                 (std::regex_match(name, device_name) || std::regex_match(name, pad_name) ||
                  std::regex_match(name, track_name) || std::regex_match(name, column_name) ||
                  std::regex_match(name, dogleg_name))) {
        faults.push_back(at + name + " is not 0 or 1");
      } else if (std::regex_match(name, part, column_name)) {
        const auto boundary = bounded(part[2]), segment = bounded(part[3]);
        if (!boundary || !segment || *segment >= tpl::kSegments)
          faults.push_back(at + name + " names no segment of a contact column");
        else if (*value == 1)
          claimed[{net_of(part[1]), *boundary}].insert(*segment);
      } else if (*value == 1 && std::regex_match(name, part, device_name)) {
        const auto tier = bounded(part[2]), column = bounded(part[3]);
        if (!tier || !column) {
          faults.push_back(at + name + " holds a number out of range");
          continue;
        }
        Placed placement;
        placement.tier = *tier;
        placement.column = *column;
        placement.flip = part[4] == "1" ? 1 : 0;
        placed[part[1]].push_back(placement);
      } else if (*value == 1 && std::regex_match(name, part, pad_name)) {
        if (const auto position = bounded(part[2])) pads[net_of(part[1])].push_back(*position);
        else faults.push_back(at + name + " holds a number out of range");
      } else if (*value == 1 && std::regex_match(name, part, track_name)) {
        if (const auto track = bounded(part[2])) tracks[net_of(part[1])].push_back(*track);
        else faults.push_back(at + name + " holds a number out of range");
      } else if (*value == 1 && std::regex_match(name, part, dogleg_name)) {
        if (const auto boundary = bounded(part[2])) joints[net_of(part[1])].push_back(*boundary);
        else faults.push_back(at + name + " holds a number out of range");
      }
    } else {
      faults.push_back("line " + std::to_string(number) + " is garbled: '" + line.substr(0, 60) + "'");
    }
  }
  if (!optimal) faults.push_back("no 'status optimal' line");
  if (!objective) faults.push_back("no objective line");
  if (!any) faults.push_back("no variables");
  if (width < 1) faults.push_back("no claimed width");
  if (!faults.empty()) return report;

  // Each device stands once, in a tier of its kind
  std::vector<Placed> devices;
  for (const auto& [name, list] : placed) {
    const bool known = std::any_of(cell.devices.begin(), cell.devices.end(), [&](const cdl::Device& d) { return d.name == name; });
    if (!known) faults.push_back("device " + name + " is not in the CDL");
  }
  for (const cdl::Device& device : cell.devices) {
    const auto it = placed.find(device.name);
    const std::size_t count = it == placed.end() ? 0 : it->second.size();
    if (count != 1) {
      faults.push_back("device " + device.name + " stands " + std::to_string(count) + " times");
      continue;
    }
    Placed p = it->second.front();
    p.device = &device;
    const bool pfet = device.kind == cdl::Kind::pfet;
    if (p.tier < 0 || p.tier > 3 || tpl::kTiers[p.tier].pfet != pfet) {
      faults.push_back("device " + device.name + " is in tier " + std::to_string(p.tier) + ", not one of its kind");
      continue;
    }
    if (device.width > tpl::kTiers[p.tier].top - tpl::kTiers[p.tier].bottom) {
      faults.push_back("device " + device.name + " is wider than its tier");
      continue;
    }
    const tpl::Tier& band = tpl::kTiers[p.tier];
    const Coord y0 = band.align_top ? band.top - device.width : band.bottom;
    p.diffusion = {tpl::boundary_x(p.column) - tpl::kDiffusionEnd, y0, tpl::boundary_x(p.column + 1) + tpl::kDiffusionEnd,
                   y0 + device.width};
    devices.push_back(p);
  }
  if (!faults.empty()) return report;

  // One device a slot
  std::map<std::pair<int, int>, std::string> slots;
  for (const Placed& p : devices) {
    auto [it, fresh] = slots.emplace(std::make_pair(p.tier, p.column), p.device->name);
    if (!fresh)
      faults.push_back("two devices in one slot: " + it->second + " and " + p.device->name + " in tier " +
                       std::to_string(p.tier) + " column " + std::to_string(p.column));
  }

  // Terminals: each contact column of a tier carries one net
  std::map<std::pair<int, int>, std::string> terminal;  // (tier, boundary) to net
  for (const Placed& p : devices)
    for (int side = 0; side < 2; ++side) {
      const bool drain_left = p.flip == 1;
      const std::string& net = side == 0 ? (drain_left ? p.device->drain : p.device->source)
                                         : (drain_left ? p.device->source : p.device->drain);
      auto [it, fresh] = terminal.emplace(std::make_pair(p.tier, p.column + side), net);
      if (!fresh && it->second != net)
        faults.push_back("shared diffusion joins two nets: " + it->second + " and " + net + " at tier " +
                         std::to_string(p.tier) + " column edge " + std::to_string(p.column + side));
    }

  // Diffusion islands and their spacing
  std::vector<Rect> islands;
  for (int t = 0; t < 4; ++t) {
    std::vector<Rect> row;
    for (const Placed& p : devices)
      if (p.tier == t) row.push_back(p.diffusion);
    std::sort(row.begin(), row.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });
    for (const Rect& r : row)
      if (!islands.empty() && islands.back().y0 <= r.y1 && r.y0 <= islands.back().y1 &&
          geom::overlaps(islands.back(), r) && tpl::kTiers[t].bottom <= islands.back().y0 && islands.back().y1 <= tpl::kTiers[t].top)
        islands.back() = {islands.back().x0, std::min(islands.back().y0, r.y0), std::max(islands.back().x1, r.x1),
                          std::max(islands.back().y1, r.y1)};
      else
        islands.push_back(r);
  }
  std::vector<Shape> diffusion;
  for (const Rect& r : islands) diffusion.push_back({r, "", "diffusion " + where(r)});
  for (std::size_t i = 0; i < islands.size(); ++i)
    for (std::size_t k = i + 1; k < islands.size(); ++k)
      if (!geom::overlaps(islands[i], islands[k]) && geom::spacing(islands[i], islands[k]) < rules["difftap.3"])
        faults.push_back("difftap.3: " + diffusion[i].what + " and " + diffusion[k].what + " are " +
                         std::to_string(geom::spacing(islands[i], islands[k])) + " units apart");

  // Gate nets: one pad each, in the channel row
  std::set<std::string> gate_nets, diffusion_nets;
  for (const Placed& p : devices) {
    gate_nets.insert(p.device->gate);
    diffusion_nets.insert(p.device->drain);
    diffusion_nets.insert(p.device->source);
  }
  std::map<std::string, int> pad_of;
  for (const std::string& gate : gate_nets) {
    const std::size_t count = pads.count(gate) ? pads[gate].size() : 0;
    if (count != 1)
      faults.push_back("gate net " + gate + " has " + std::to_string(count) + " poly contacts");
    else
      pad_of[gate] = pads[gate].front();
  }
  for (const auto& [net, list] : pads)
    if (!gate_nets.count(net)) faults.push_back("a poly contact for " + net + ", which drives no gate");
  std::map<std::string, int> track_of;
  for (const auto& [net, list] : tracks) {
    if (list.size() != 1) faults.push_back("net " + net + " holds " + std::to_string(list.size()) + " tracks");
    else if (list.front() != 0) track_of[net] = list.front();
  }
  if (!faults.empty()) return report;

  // Terminals by net and column edge, and the doglegs that join some of them
  std::map<std::pair<std::string, int>, std::set<int>> column_tiers;  // (net, boundary) to tiers
  for (const auto& [key, net] : terminal) column_tiers[{net, key.second}].insert(key.first);
  // A dogleg leaves its net's pad on the channel track and joins the net's own
  // track, which is another, at a contact column of the net
  std::map<std::string, int> joint_of;
  for (const auto& [net, list] : joints) {
    const std::string what = "dogleg of " + net;
    if (list.size() != 1) faults.push_back("net " + net + " holds " + std::to_string(list.size()) + " doglegs");
    else if (!pad_of.count(net)) faults.push_back(what + ": " + net + " has no poly contact");
    else if (!column_tiers.count({net, list.front()}))
      faults.push_back(what + " joins at column edge " + std::to_string(list.front()) + ", where " + net +
                       " has no contact column");
    else if (!track_of.count(net) || track_of[net] == tpl::kChannelTrack)
      faults.push_back(what + ": " + net + " needs a track of its own other than the channel track");
    else
      joint_of[net] = list.front();
  }
  if (!faults.empty()) return report;

  // li1: contact columns by segment, pads
  // A column covers its tiers' segments, its net's track's segments (every column
  // of a net with a track takes a via on it) and the channel under its net's own
  // pad, filled to one run. A supply column runs on to its rail through the outer
  // segment, which the model counts as covered.
  std::vector<Shape> li;
  for (const auto& [key, tiers] : column_tiers) {
    const auto& [net, boundary] = key;
    std::set<int> segments;
    for (int tier : tiers) segments.insert(tpl::segment_of_tier(tier));
    if (net == "VGND") segments.insert(0);
    if (net == "VPWR") segments.insert(tpl::kSegments - 1);
    if (track_of.count(net))
      for (const tpl::SignalTrack& signal : tpl::kSignalTracks)
        if (signal.track == track_of[net])
          for (int segment = signal.segment_low; segment <= signal.segment_high; ++segment) segments.insert(segment);
    if (pad_of.count(net) && pad_of[net] == 2 * boundary) segments.insert(tpl::kChannelSegment);
    if (joint_of.count(net) && joint_of[net] == boundary) segments.insert(tpl::kChannelSegment);
    const int lowest = *segments.begin(), highest = *segments.rbegin();
    for (int segment = lowest; segment <= highest; ++segment) segments.insert(segment);

    const Coord x = tpl::boundary_x(boundary);
    Coord y0 = tpl::kColumnSegments[lowest].bottom, y1 = tpl::kColumnSegments[highest].top;
    if (net == "VGND") y0 = tpl::kGroundViaY;
    if (net == "VPWR") y1 = tpl::kPowerViaY;
    const std::string what = "li1 of " + net + " at column edge " + std::to_string(boundary);
    li.push_back({{x - tpl::kContactHalf, y0, x + tpl::kContactHalf, y1}, net, what});

    // The model's claim for this column
    const auto claim = claimed.find(key);
    const std::set<int> claims = claim == claimed.end() ? std::set<int>() : claim->second;
    if (claims != segments)
      faults.push_back(what + ": the solution claims " + listed(claims) + ", the rule draws " + listed(segments));
  }
  for (const auto& [key, segments] : claimed)
    if (!column_tiers.count(key))
      faults.push_back("li1 claimed for " + key.first + " at column edge " + std::to_string(key.second) + " in " +
                       listed(segments) + ", where " + key.first + " has no contact column");
  for (const auto& [net, p] : pad_of) {
    const Coord x = tpl::kHalfSite * p;
    li.push_back({{x + tpl::kContactPad.x0, tpl::kContactPad.y0, x + tpl::kContactPad.x1, tpl::kContactPad.y1}, net,
                  "pad of " + net + " at half site " + std::to_string(p)});
  }
  const Coord rail_width = tpl::kSite * width;
  li.push_back({{0, tpl::kGroundViaY - tpl::kContactHalf, rail_width, tpl::kGroundViaY + tpl::kContactHalf}, "VGND",
                "li1 ground rail"});
  li.push_back({{0, tpl::kPowerViaY - tpl::kContactHalf, rail_width, tpl::kPowerViaY + tpl::kContactHalf}, "VPWR",
                "li1 power rail"});
  spacing(li, rules["li.3"], "li.3", faults);

  // Poly: gate columns and channel bars
  std::vector<Shape> poly;
  std::map<int, std::vector<const Placed*>> by_column;
  for (const Placed& p : devices) by_column[p.column].push_back(&p);
  for (const auto& [column, list] : by_column) {
    const Coord x = tpl::gate_x(column);
    for (bool pfet : {false, true}) {
      std::vector<const Placed*> half;
      for (const Placed* p : list)
        if ((p->device->kind == cdl::Kind::pfet) == pfet) half.push_back(p);
      if (half.empty()) continue;
      std::set<std::string> nets;
      Coord y0 = tpl::kChannelY, y1 = tpl::kChannelY;
      for (const Placed* p : half) {
        nets.insert(p->device->gate);
        y0 = std::min(y0, p->diffusion.y0 - tpl::kEndCap);
        y1 = std::max(y1, p->diffusion.y1 + tpl::kEndCap);
      }
      if (nets.size() != 1) {
        faults.push_back("gate column " + std::to_string(column) + " carries two gate nets");
        continue;
      }
      poly.push_back({{x - tpl::kGateHalf, y0, x + tpl::kGateHalf, y1}, *nets.begin(),
                      "gate poly of " + *nets.begin() + " in column " + std::to_string(column)});
    }
  }
  for (const auto& [net, p] : pad_of) {
    const Coord x = tpl::kHalfSite * p;
    Coord x0 = x + tpl::kPolyHead.x0, x1 = x + tpl::kPolyHead.x1;
    for (const Placed& d : devices)
      if (d.device->gate == net && (d.tier == 1 || d.tier == 2)) {
        x0 = std::min(x0, tpl::gate_x(d.column) - tpl::kGateHalf);
        x1 = std::max(x1, tpl::gate_x(d.column) + tpl::kGateHalf);
      }
    poly.push_back({{x0, tpl::kPolyHead.y0, x1, tpl::kPolyHead.y1}, net, "channel poly of " + net});
  }
  spacing(poly, rules["poly.2"], "poly.2", faults);
  // Poly off its own gates keeps poly.4 from every diffusion. Diffusion flush
  // with the end of a gate, in that gate's tier, is the gate's own island.
  struct Field {
    Rect box;
    std::set<int> tiers;  // tiers of the gates this poly crosses
  };
  std::vector<Field> field;
  for (const Shape& s : poly) {
    std::vector<std::pair<Coord, Coord>> gates;
    std::set<int> tiers;
    if (s.what.rfind("gate poly", 0) == 0)
      for (const Placed& d : devices)
        if (d.device->gate == s.net && tpl::gate_x(d.column) - tpl::kGateHalf == s.box.x0 && geom::overlaps(s.box, d.diffusion)) {
          gates.push_back({d.diffusion.y0, d.diffusion.y1});
          tiers.insert(d.tier);
        }
    std::sort(gates.begin(), gates.end());
    Coord y = s.box.y0;
    for (const auto& [g0, g1] : gates) {
      if (g0 > y) field.push_back({{s.box.x0, y, s.box.x1, g0}, tiers});
      y = std::max(y, g1);
    }
    if (s.box.y1 > y) field.push_back({{s.box.x0, y, s.box.x1, s.box.y1}, tiers});
  }
  for (const Field& piece : field)
    for (const Placed& d : devices) {
      const Rect& r = piece.box;
      const bool flush = (d.diffusion.y1 == r.y0 || d.diffusion.y0 == r.y1) && piece.tiers.count(d.tier);
      if (geom::overlaps(r, d.diffusion))
        faults.push_back("short: poly at " + where(r) + " crosses the diffusion of " + d.device->name);
      else if (!flush && geom::spacing(r, d.diffusion) < rules["poly.4"])
        faults.push_back("poly.4: poly at " + where(r) + " is too near the diffusion of " + d.device->name);
    }
  for (const auto& [net, p] : pad_of) {
    const Rect contact{tpl::kHalfSite * p + tpl::kPolyContact.x0, tpl::kPolyContact.y0,
                       tpl::kHalfSite * p + tpl::kPolyContact.x1, tpl::kPolyContact.y1};
    for (const Rect& island : islands)
      if (geom::spacing(contact, island) < rules["licon.14"]) faults.push_back("licon.14: poly contact of " + net + " near diffusion");
  }

  // met1: rails and tracks, with vias onto li1
  const Coord cell_width = tpl::kSite * width;
  std::vector<Shape> metal{{{0, tpl::kGroundRail.y0, cell_width, tpl::kGroundRail.y1}, "VGND", "ground rail"},
                           {{0, tpl::kPowerRail.y0, cell_width, tpl::kPowerRail.y1}, "VPWR", "power rail"}};
  std::vector<Shape> vias;
  const auto wire = [&](const std::string& net, int track, const std::set<int>& positions, const std::string& what) {
    const Coord y = tpl::track_y(track);
    metal.push_back({{tpl::kHalfSite * *positions.begin() - tpl::kTrackEnd, y - tpl::kTrackHalf,
                      tpl::kHalfSite * *positions.rbegin() + tpl::kTrackEnd, y + tpl::kTrackHalf},
                     net, what});
    for (int p : positions)
      vias.push_back({{tpl::kHalfSite * p - tpl::kContactHalf, y - tpl::kContactHalf, tpl::kHalfSite * p + tpl::kContactHalf,
                       y + tpl::kContactHalf},
                      net, "via of " + net});
  };
  for (const auto& [net, joint] : joint_of)
    wire(net, tpl::kChannelTrack, {pad_of[net], 2 * joint}, "dogleg of " + net);
  for (const auto& [net, track] : track_of) {
    const bool known = std::any_of(tpl::kSignalTracks.begin(), tpl::kSignalTracks.end(),
                                   [&](const tpl::SignalTrack& st) { return st.track == track; });
    if (!known || cdl::is_supply(net)) {
      faults.push_back("net " + net + " is on track " + std::to_string(track) + ", which is not a signal track");
      continue;
    }
    std::set<int> positions;
    for (const auto& [key, tiers] : column_tiers)
      if (key.first == net) positions.insert(2 * key.second);
    if (pad_of.count(net) && !joint_of.count(net)) positions.insert(pad_of[net]);
    if (positions.empty()) {
      faults.push_back("net " + net + " has a track and nothing on it");
      continue;
    }
    wire(net, track, positions, "track " + std::to_string(track) + " of " + net);
  }
  for (int site = 0; site < width; ++site) {
    const Coord x = tpl::kHalfSite + tpl::kSite * site;
    vias.push_back({{x - tpl::kContactHalf, tpl::kGroundViaY - tpl::kContactHalf, x + tpl::kContactHalf,
                     tpl::kGroundViaY + tpl::kContactHalf}, "VGND", "ground via"});
    vias.push_back({{x - tpl::kContactHalf, tpl::kPowerViaY - tpl::kContactHalf, x + tpl::kContactHalf,
                     tpl::kPowerViaY + tpl::kContactHalf}, "VPWR", "power via"});
  }
  spacing(metal, rules["m1.2"], "m1.2", faults);
  for (const Shape& wire : metal) {
    const long long area = static_cast<long long>(wire.box.width()) * wire.box.height();
    if (area < rules["m1.6"])
      faults.push_back("m1.6: " + wire.what + " covers " + std::to_string(area) + " square units, rule " +
                       std::to_string(rules["m1.6"]));
  }

  // Pin access: a via landing on each input pad keeps m1.2 from other nets' met1.
  // On the half-site grid this refuses a wire end one half site from the pad and
  // passes one at two, as the model's form does; test_check runs every pad
  // position of one cell against both. Directions come from the CDL's *.PININFO
  // line, and a port pad without one is a fault.
  for (const auto& [net, p] : pad_of) {
    if (!cell.is_port(net)) continue;
    const auto direction = cell.directions.find(net);
    if (direction == cell.directions.end()) {
      faults.push_back("pin access: port " + net + " has no direction");
      continue;
    }
    if (direction->second != cdl::Direction::input) continue;
    const Coord x = tpl::kHalfSite * p;
    const Rect landing{x - tpl::kTrackEnd, tpl::kChannelY - tpl::kTrackHalf, x + tpl::kTrackEnd,
                       tpl::kChannelY + tpl::kTrackHalf};
    const std::string pad = "a via landing on the pad of " + net + " at half site " + std::to_string(p);
    for (const Shape& wire : metal) {
      if (wire.net == net) continue;
      if (geom::overlaps_or_touches(landing, wire.box))
        faults.push_back("pin access: " + pad + " touches " + wire.what);
      else if (geom::spacing(landing, wire.box) < rules["m1.2"])
        faults.push_back("pin access: " + pad + " and " + wire.what + " are " +
                         std::to_string(geom::spacing(landing, wire.box)) + " units apart, rule m1.2 " +
                         std::to_string(rules["m1.2"]));
    }
  }

  // Width: every shape inside the cell by half its spacing rule, and no wider than needed
  const auto inside = [&](const std::vector<Shape>& shapes, Coord rule, const char* name, int& needed) {
    const Coord margin = (rule + 1) / 2;
    for (const Shape& s : shapes) {
      if (s.what.find("rail") != std::string::npos) continue;
      if (s.box.x0 < margin) faults.push_back(std::string(name) + ": " + s.what + " is too near the left side");
      needed = std::max<int>(needed, static_cast<int>((s.box.x1 + margin + tpl::kSite - 1) / tpl::kSite));
    }
  };
  int needed = 1;
  inside(diffusion, rules["difftap.3"], "difftap.3", needed);
  inside(li, rules["li.3"], "li.3", needed);
  inside(poly, rules["poly.2"], "poly.2", needed);
  inside(metal, rules["m1.2"], "m1.2", needed);
  if (needed != width)
    faults.push_back("claimed width " + std::to_string(width) + " sites, the placement needs " + std::to_string(needed));

  // Connectivity: shapes that touch join; vias join li1 and met1
  std::vector<Shape> all;
  std::vector<char> kind;  // l li1, p poly, m met1
  for (const Shape& s : li) all.push_back(s), kind.push_back('l');
  for (const Shape& s : poly) all.push_back(s), kind.push_back('p');
  for (const Shape& s : metal) all.push_back(s), kind.push_back('m');
  Groups groups(all.size());
  for (std::size_t i = 0; i < all.size(); ++i)
    for (std::size_t k = i + 1; k < all.size(); ++k)
      if (kind[i] == kind[k] && geom::overlaps_or_touches(all[i].box, all[k].box)) groups.join(i, k);
  for (const Shape& via : vias) {
    int lower = -1, upper = -1;
    for (std::size_t i = 0; i < all.size(); ++i) {
      if (kind[i] == 'p' || !geom::overlaps(all[i].box, via.box)) continue;
      // A via joins whatever it lands on, so one on another net's shape is a short
      if (all[i].net != via.net) {
        faults.push_back("short: " + via.what + " at " + where(via.box) + " lands on " + all[i].what);
        continue;
      }
      if (kind[i] == 'l' && geom::contains(all[i].box, via.box)) lower = static_cast<int>(i);
      if (kind[i] == 'm' && geom::contains(all[i].box, via.box)) upper = static_cast<int>(i);
    }
    if (lower < 0 || upper < 0)
      faults.push_back(via.what + " at " + where(via.box) + " lands on no " + (lower < 0 ? "li1" : "met1"));
    else
      groups.join(lower, upper);
  }
  // Pads reach their poly through the poly contact
  for (const auto& [net, p] : pad_of) {
    const Rect contact{tpl::kHalfSite * p + tpl::kPolyContact.x0, tpl::kPolyContact.y0,
                       tpl::kHalfSite * p + tpl::kPolyContact.x1, tpl::kPolyContact.y1};
    int lower = -1, upper = -1;
    for (std::size_t i = 0; i < all.size(); ++i) {
      if (kind[i] == 'p' && geom::contains(all[i].box, contact)) lower = static_cast<int>(i);
      if (kind[i] == 'l' && geom::contains(all[i].box, contact)) upper = static_cast<int>(i);
    }
    if (lower < 0 || upper < 0) faults.push_back("poly contact of " + net + " misses its poly or pad");
    else groups.join(lower, upper);
  }
  // Every terminal and gate of a net in one group, and no group with two nets
  std::map<std::string, std::set<int>> groups_of;
  const auto attach = [&](const std::string& net, const Rect& at, char want, const std::string& what) {
    for (std::size_t i = 0; i < all.size(); ++i)
      if (kind[i] == want && geom::overlaps_or_touches(all[i].box, at)) {
        groups_of[net].insert(groups.find(static_cast<int>(i)));
        return;
      }
    faults.push_back(what + " reaches no " + (want == 'l' ? "li1" : "poly"));
  };
  for (const Placed& p : devices) {
    for (int side = 0; side < 2; ++side) {
      const Coord x = tpl::boundary_x(p.column + side);
      const std::string& net = terminal[{p.tier, p.column + side}];
      attach(net, {x - tpl::kContactHalf, p.diffusion.y0, x + tpl::kContactHalf, p.diffusion.y1}, 'l',
             "terminal of " + p.device->name);
    }
    const Coord gx = tpl::gate_x(p.column);
    attach(p.device->gate, {gx - tpl::kGateHalf, p.diffusion.y0, gx + tpl::kGateHalf, p.diffusion.y1}, 'p',
           "gate of " + p.device->name);
  }
  groups_of["VGND"].insert(groups.find(static_cast<int>(li.size() + poly.size())));
  groups_of["VPWR"].insert(groups.find(static_cast<int>(li.size() + poly.size() + 1)));
  std::map<int, std::string> owner;
  for (const auto& [net, set] : groups_of) {
    if (set.size() != 1) faults.push_back("net " + net + " is open: " + std::to_string(set.size()) + " pieces");
    for (int g : set) {
      auto [it, fresh] = owner.emplace(g, net);
      if (!fresh && it->second != net) faults.push_back("short between " + it->second + " and " + net);
    }
  }
  for (const std::string& port : cell.ports)
    if (!cdl::is_supply(port) && !groups_of.count(port)) faults.push_back("port " + port + " reaches no shape");
  return report;
}

}  // namespace wc::check
