#include "place/layout.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>

#include "geom/cell_template.hpp"
#include "place/model.hpp"

namespace wc::place {

namespace tpl = geom::cell_template;
using geom::Coord;
using geom::Rect;
namespace layer = geom::layer;

namespace {

struct Drawn {
  const cdl::Device* device;
  DevicePlace place;
  Coord y0, y1;  // diffusion band
};

Coord device_bottom(const cdl::Device& device, int tier) {
  const tpl::Tier& band = tpl::kTiers[tier];
  return band.align_top ? band.top - device.width : band.bottom;
}

int port_number(const cdl::Cell& cell, const std::string& net) {
  for (std::size_t i = 0; i < cell.ports.size(); ++i)
    if (cell.ports[i] == net) return static_cast<int>(i) + 1;
  return 0;
}

}  // namespace

void draw_frame(geom::MagCell& mag, const cdl::Cell& cell, int sites) {
  const Coord width = tpl::kSite * sites;
  Rect ground = tpl::kGroundRail, power = tpl::kPowerRail;
  ground.x1 = power.x1 = width;
  mag.paint(layer::metal1, ground);
  mag.paint(layer::metal1, power);
  // li1 rails with an mcon at every site centre, so abutted cells share one via grid
  for (const Coord y : {tpl::kGroundViaY, tpl::kPowerViaY}) {
    mag.paint(layer::locali, {0, y - tpl::kContactHalf, width, y + tpl::kContactHalf});
    for (int site = 0; site < sites; ++site) {
      const Coord x = tpl::kHalfSite + tpl::kSite * site;
      mag.paint(layer::viali, {x - tpl::kContactHalf, y - tpl::kContactHalf, x + tpl::kContactHalf, y + tpl::kContactHalf});
    }
  }
  const Rect well{-tpl::kWellSide, tpl::kWellBottom, width + tpl::kWellSide, tpl::kWellTop};
  mag.paint(layer::nwell, well);
  mag.paint(layer::pwell, {0, -17, width, tpl::kTiers[1].top + 25});

  const auto supply_label = [&](const char* layer_name, const Rect& box, const char* net, const char* use) {
    const int port = port_number(cell, net);
    if (port == 0) throw std::runtime_error(cell.name + " has no port " + net);
    mag.label({layer_name, box, net, port, use, port_class(cell, net), std::string(layer_name) == layer::metal1});
  };
  supply_label(layer::metal1, ground, "VGND", "ground");
  supply_label(layer::metal1, power, "VPWR", "power");
  supply_label(layer::pwell, Rect{29, -17, 63, 17}, "VNB", "ground");
  supply_label(layer::nwell, Rect{29, tpl::kHeight - 17, 63, tpl::kHeight + 17}, "VPB", "power");

  mag.property("FIXED_BBOX", "0 0 " + std::to_string(width) + " " + std::to_string(tpl::kHeight));
  mag.property("LEFclass", "CORE");
  mag.property("LEFsite", "wc_bit");
  mag.property("LEFsymmetry", "X Y");
  // Implants span the width, nsdm from the ground edge and psdm to the power
  // edge, so abutted cells and the rows that share a rail keep nsdm.1 and psdm.1
  mag.mask_hint(geom::mask::nsdm, {0, 0, width, tpl::kTiers[1].top + tpl::kImplantEnclosure});
  mag.mask_hint(geom::mask::psdm, {0, tpl::kTiers[2].bottom - tpl::kImplantEnclosure, width, tpl::kHeight});
}

geom::MagCell draw(const cdl::Cell& cell, const Placement& placement) {
  geom::MagCell mag(cell.name);
  const int sites = placement.width;
  draw_frame(mag, cell, sites);

  std::vector<Drawn> drawn;
  for (const cdl::Device& device : cell.devices) {
    const DevicePlace& place = placement.devices.at(device.name);
    const Coord y0 = device_bottom(device, place.tier);
    drawn.push_back({&device, place, y0, y0 + device.width});
  }

  // Diffusion and gates
  for (const Drawn& d : drawn) {
    const bool pfet = d.device->kind == cdl::Kind::pfet;
    const Coord gate = tpl::gate_x(d.place.column);
    const Coord left = tpl::boundary_x(d.place.column) - tpl::kDiffusionEnd;
    const Coord right = tpl::boundary_x(d.place.column + 1) + tpl::kDiffusionEnd;
    const char* diffusion = pfet ? layer::pdiff : layer::ndiff;
    mag.paint(diffusion, {left, d.y0, gate - tpl::kGateHalf, d.y1});
    mag.paint(diffusion, {gate + tpl::kGateHalf, d.y0, right, d.y1});
    mag.paint(pfet ? layer::pmos : layer::nmos, {gate - tpl::kGateHalf, d.y0, gate + tpl::kGateHalf, d.y1});
  }

  // Contacts and li1 of each contact column
  struct Column {
    std::set<int> tiers;
    std::map<int, std::pair<Coord, Coord>> band;  // tier to diffusion span at the column
  };
  std::map<std::pair<std::string, int>, Column> columns;  // (net, boundary)
  for (const Drawn& d : drawn)
    for (int side = 0; side < 2; ++side) {
      const int boundary = d.place.column + side;
      const std::string net = side ? right_net(*d.device, d.place.flip) : left_net(*d.device, d.place.flip);
      Column& column = columns[{net, boundary}];
      column.tiers.insert(d.place.tier);
      auto [it, fresh] = column.band.emplace(d.place.tier, std::make_pair(d.y0, d.y1));
      if (!fresh) it->second = {std::min(it->second.first, d.y0), std::max(it->second.second, d.y1)};
    }
  for (const auto& [key, column] : columns) {
    const auto& [net, boundary] = key;
    const Coord x = tpl::boundary_x(boundary);
    for (const auto& [tier, span] : column.band) {
      const char* contact = tpl::kTiers[tier].pfet ? layer::pdiffc : layer::ndiffc;
      const Coord room = span.second - span.first - 2 * tpl::kContactInset;
      const int count = static_cast<int>((room - 2 * tpl::kContactHalf) / tpl::kContactPitch) + 1;
      const Coord used = (count - 1) * tpl::kContactPitch + 2 * tpl::kContactHalf;
      const Coord start = span.first + tpl::kContactInset + (room - used) / 2;
      for (int i = 0; i < count; ++i) {
        const Coord y = start + i * tpl::kContactPitch;
        mag.paint(contact, {x - tpl::kContactHalf, y, x + tpl::kContactHalf, y + 2 * tpl::kContactHalf});
      }
    }
    // Segments: the column's tiers, its net's track and a pad of its net on it
    std::set<int> segments;
    for (int tier : column.tiers) segments.insert(tpl::segment_of_tier(tier));
    if (auto track = placement.tracks.find(net); track != placement.tracks.end() && track->second != 0)
      for (const tpl::SignalTrack& signal : tpl::kSignalTracks)
        if (signal.track == track->second)
          for (int segment = signal.segment_low; segment <= signal.segment_high; ++segment) segments.insert(segment);
    if (auto pad = placement.pads.find(net); pad != placement.pads.end() && pad->second == 2 * boundary)
      segments.insert(tpl::kChannelSegment);
    if (auto joint = placement.doglegs.find(net); joint != placement.doglegs.end() && joint->second == boundary)
      segments.insert(tpl::kChannelSegment);
    Coord y0 = tpl::kColumnSegments[*segments.begin()].bottom;
    Coord y1 = tpl::kColumnSegments[*segments.rbegin()].top;
    if (net == "VGND") y0 = tpl::kGroundViaY;
    if (net == "VPWR") y1 = tpl::kPowerViaY;
    mag.paint(layer::locali, {x - tpl::kContactHalf, y0, x + tpl::kContactHalf, y1});
  }

  // Gate poly: each column runs from its outer end cap into the channel bar
  std::map<int, std::vector<const Drawn*>> by_column;
  for (const Drawn& d : drawn) by_column[d.place.column].push_back(&d);
  for (const auto& [column, list] : by_column) {
    const Coord x = tpl::gate_x(column);
    std::vector<std::pair<Coord, Coord>> gates;
    Coord low = tpl::kChannelY, high = tpl::kChannelY;
    for (const Drawn* d : list) {
      gates.push_back({d->y0, d->y1});
      low = std::min(low, d->y0 - tpl::kEndCap);
      high = std::max(high, d->y1 + tpl::kEndCap);
    }
    std::sort(gates.begin(), gates.end());
    Coord y = low;
    for (const auto& [g0, g1] : gates) {
      if (g0 > y) mag.paint(layer::poly, {x - tpl::kGateHalf, y, x + tpl::kGateHalf, g0});
      y = std::max(y, g1);
    }
    if (high > y) mag.paint(layer::poly, {x - tpl::kGateHalf, y, x + tpl::kGateHalf, high});
  }

  // Channel bar, poly contact and pad of each gate net
  for (const auto& [gate, position] : placement.pads) {
    const Coord px = tpl::kHalfSite * position;
    Coord low = px + tpl::kPolyHead.x0, high = px + tpl::kPolyHead.x1;
    for (const Drawn& d : drawn)
      if (d.device->gate == gate && (d.place.tier == 1 || d.place.tier == 2)) {
        low = std::min(low, tpl::gate_x(d.place.column) - tpl::kGateHalf);
        high = std::max(high, tpl::gate_x(d.place.column) + tpl::kGateHalf);
      }
    mag.paint(layer::poly, {low, tpl::kPolyHead.y0, high, tpl::kPolyHead.y1});
    mag.paint(layer::polycont, {px + tpl::kPolyContact.x0, tpl::kPolyContact.y0, px + tpl::kPolyContact.x1, tpl::kPolyContact.y1});
    mag.paint(layer::locali, {px + tpl::kContactPad.x0, tpl::kContactPad.y0, px + tpl::kContactPad.x1, tpl::kContactPad.y1});
  }

  // met1 tracks with their vias, and each dogleg from its pad to its joint on the channel track
  const auto wire = [&](int track, const std::set<int>& positions) {
    const Coord y = tpl::track_y(track);
    const Coord x0 = tpl::kHalfSite * *positions.begin() - tpl::kTrackEnd;
    const Coord x1 = tpl::kHalfSite * *positions.rbegin() + tpl::kTrackEnd;
    mag.paint(layer::metal1, {x0, y - tpl::kTrackHalf, x1, y + tpl::kTrackHalf});
    for (int p : positions)
      mag.paint(layer::viali, {tpl::kHalfSite * p - tpl::kContactHalf, y - tpl::kContactHalf,
                               tpl::kHalfSite * p + tpl::kContactHalf, y + tpl::kContactHalf});
  };
  for (const auto& [net, track] : placement.tracks) {
    if (track == 0) continue;
    std::set<int> positions;
    for (const auto& [key, column] : columns)
      if (key.first == net) positions.insert(2 * key.second);
    const auto joint = placement.doglegs.find(net);
    if (auto pad = placement.pads.find(net); pad != placement.pads.end()) {
      if (joint == placement.doglegs.end()) positions.insert(pad->second);
      else wire(tpl::kChannelTrack, {pad->second, 2 * joint->second});
    }
    wire(track, positions);
  }

  // Signal pins on li1: the pad of a gate net, else its first contact column
  for (const std::string& port : cell.ports) {
    if (cdl::is_supply(port)) continue;
    Rect box;
    if (auto pad = placement.pads.find(port); pad != placement.pads.end()) {
      const Coord px = tpl::kHalfSite * pad->second;
      box = {px + tpl::kPolyContact.x0, tpl::kPolyContact.y0, px + tpl::kPolyContact.x1, tpl::kPolyContact.y1};
    } else {
      bool found = false;
      for (const auto& [key, column] : columns)
        if (key.first == port && !found) {
          const Coord x = tpl::boundary_x(key.second);
          const tpl::Tier& tier = tpl::kTiers[*column.tiers.begin()];
          const Coord y = (tier.li_bottom + tier.li_top) / 2;
          box = {x - tpl::kContactHalf, y - tpl::kContactHalf, x + tpl::kContactHalf, y + tpl::kContactHalf};
          found = true;
        }
      if (!found) throw std::runtime_error("port " + port + " of " + cell.name + " has no li1 to carry its pin");
    }
    mag.label({layer::locali, box, port, port_number(cell, port), "signal", port_class(cell, port), false});
  }
  return mag;
}

}  // namespace wc::place
