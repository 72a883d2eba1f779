#include "place/model.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>
#include <tuple>

#include "geom/cell_template.hpp"

namespace wc::place {

namespace tpl = geom::cell_template;

namespace {

bool contains(const std::vector<std::string>& list, const std::string& item) {
  return std::find(list.begin(), list.end(), item) != list.end();
}

std::string join(std::initializer_list<std::string> parts) {
  std::string out;
  for (const std::string& part : parts) out += (out.empty() ? "" : "_") + part;
  return out;
}

std::string number(int value) { return std::to_string(value); }

}  // namespace

std::vector<int> tiers_of(const cdl::Device& device) {
  return device.kind == cdl::Kind::nfet ? std::vector<int>{0, 1} : std::vector<int>{2, 3};
}

std::string left_net(const cdl::Device& device, int flip) { return flip ? device.drain : device.source; }
std::string right_net(const cdl::Device& device, int flip) { return flip ? device.source : device.drain; }

std::string net_symbol(const std::string& net) {
  std::string symbol;
  for (const char c : net) symbol += c == '#' ? std::string(kHashSymbol) : std::string(1, c);
  return symbol;
}

std::string device_variable(const std::string& device, int tier, int column, int flip) {
  return "x_" + device + "_t" + number(tier) + "_c" + number(column) + "_f" + number(flip);
}
std::string pad_variable(const std::string& net, int position) {
  return "pad_" + net_symbol(net) + "_p" + number(position);
}
std::string track_variable(const std::string& net, int track) {
  return "track_" + net_symbol(net) + "_k" + number(track);
}

std::string dogleg_variable(const std::string& net, int boundary) {
  return "dogleg_" + net_symbol(net) + "_b" + number(boundary);
}

std::string column_variable(const std::string& net, int boundary, int segment) {
  return "li_" + net_symbol(net) + "_b" + number(boundary) + "_s" + number(segment);
}

Shape shape_of(const cdl::Cell& cell, int sites) {
  Shape shape;
  shape.sites = sites;
  shape.columns = sites - 2;
  shape.positions = 2 * sites;
  for (const cdl::Device& device : cell.devices)
    if (!contains(shape.gate_nets, device.gate)) shape.gate_nets.push_back(device.gate);
  for (const cdl::Device& device : cell.devices) {
    for (const std::string& net : {device.source, device.drain})
      if (!contains(shape.diffusion_nets, net)) shape.diffusion_nets.push_back(net);
  }
  for (const std::string& net : shape.diffusion_nets)
    if (!cdl::is_supply(net)) shape.signal_nets.push_back(net);
  for (const std::string& net : shape.gate_nets) {
    if (cdl::is_supply(net)) throw cdl::Error(cell.file, 0, "a gate tied to " + net + " is not drawn by this template");
    if (!contains(shape.signal_nets, net)) shape.signal_nets.push_back(net);
    if (cell.is_port(net) && cell.direction(net) == cdl::Direction::input) shape.input_gates.push_back(net);
  }
  return shape;
}

int lower_bound(const cdl::Cell& cell) {
  // A column holds two devices of a kind at most, and both take one gate net
  std::map<std::pair<cdl::Kind, std::string>, int> devices;
  std::set<std::string> gates;
  for (const cdl::Device& device : cell.devices) {
    ++devices[{device.kind, device.gate}];
    gates.insert(device.gate);
  }
  int nfet_columns = 0, pfet_columns = 0;
  for (const auto& [key, count] : devices) (key.first == cdl::Kind::nfet ? nfet_columns : pfet_columns) += (count + 1) / 2;
  // The last column's contact and the side margin take two sites
  const int by_columns = std::max(nfet_columns, pfet_columns) + 2;
  // Pads stand at half sites 2 .. 2 width - 2, kPadSeparation apart
  const int pads = static_cast<int>(gates.size());
  const int by_pads = (tpl::kPadSeparation * (pads - 1) + 4 + 1) / 2;
  return std::max({3, by_columns, by_pads});
}

namespace {

// Builds the model one constraint family at a time. The families run in a
// fixed order, because the order of variables and rows fixes the written model.
class Builder {
 public:
  Builder(const cdl::Cell& cell, int sites);
  LinearModel build();

 private:
  // Families, in the order they are written
  void refuse_undrawable_devices() const;
  void place_devices();
  void occupy_slots();
  void share_diffusion();
  void keep_breaks();
  void bound_width();
  void align_outer_tiers();
  void mark_terminals();
  void cover_columns();
  void place_pads();
  void separate_gates();
  void offer_doglegs();
  void route_tracks();
  void place_doglegs();
  void space_pads();
  void space_tracks();
  void space_doglegs();
  void keep_pin_access();
  void set_objective();

  // Two wires apart by a gap on one track whenever the terms of each, which sum to 1 at most, sum to 1
  void keep_apart(const std::string& family, const std::string& suffix, int order, std::pair<int, int> first,
                  std::pair<int, int> second, const std::vector<Term>& first_on, const std::vector<Term>& second_on,
                  Value gap);
  // An input pad clear of a wire on the channel track whenever the terms of on sum to 1
  void clear_pad(const std::string& gate, const std::string& family, const std::string& side_name,
                 const std::string& pair, std::pair<int, int> wire, const std::vector<Term>& on);

  // Placement variables of a device in one slot, both flips
  std::vector<Term> at(const cdl::Device& device, int tier, int column);
  // Inner-tier gate lines of one gate net in one column
  std::vector<Term> inner_lines(const std::string& gate, int column);
  // Whether a net's terminal is at a contact column of a tier, or -1
  int present(const std::string& net, int tier, int boundary) const;
  // A net's dogleg as the sum of its joints, each with the given sign; empty without one
  std::vector<Term> dogleg(const std::string& net, int sign) const;
  const std::string& symbol(const std::string& net) const { return symbols_.at(net); }

  const cdl::Cell& cell_;
  const Shape shape_;
  const int columns_;     // device columns 1 .. columns_
  const int boundaries_;  // contact columns 1 .. boundaries_
  const int positions_;   // half-site positions 0 .. positions_
  const Value big_;       // exceeds any difference of positions
  LinearModel model_;

  std::map<std::string, std::string> symbols_;
  std::map<std::string, std::map<std::tuple<int, int, int>, int>> placements_;  // device to (tier, column, flip)
  int width_ = -1;
  std::map<std::pair<int, int>, int> occupied_;  // (tier, column)
  std::vector<Term> islands_;
  std::map<std::tuple<std::string, int, int>, int> present_;  // (net, tier, boundary)
  std::map<std::pair<std::string, int>, std::vector<int>> covers_;  // (net, boundary) to its segments
  std::vector<Term> cover_length_;
  std::map<std::pair<std::string, int>, int> pads_;          // (gate, position)
  std::map<std::string, std::pair<int, int>> bars_;          // gate to its channel bar's ends
  std::vector<Term> bar_length_;
  std::map<std::string, std::pair<int, int>> spans_;  // net to its met1 span's ends
  std::map<std::string, std::map<int, int>> tracks_;  // net to track to variable
  std::vector<Term> wire_length_;
  std::map<std::string, std::map<int, int>> joints_;         // net to boundary to its dogleg's joint
  std::map<std::string, std::pair<int, int>> dogleg_spans_;  // net to its dogleg's ends
};

Builder::Builder(const cdl::Cell& cell, int sites)
    : cell_(cell),
      shape_(shape_of(cell, sites)),
      columns_(shape_.columns),
      boundaries_(shape_.columns + 1),
      positions_(shape_.positions),
      big_(4 * shape_.positions + 16) {
  // Net names go into variable names, so two nets must not share a symbol
  std::map<std::string, std::string> owners;
  for (const cdl::Device& device : cell.devices)
    for (const std::string& net : {device.drain, device.gate, device.source}) {
      const std::string encoded = net_symbol(net);
      const auto [owner, fresh] = owners.emplace(encoded, net);
      if (!fresh && owner->second != net)
        throw cdl::Error(cell.file, device.line, "nets " + owner->second + " and " + net + " share the model name " + encoded);
      symbols_[net] = encoded;
    }
}

std::vector<Term> Builder::at(const cdl::Device& device, int tier, int column) {
  std::vector<Term> terms;
  const auto& placed = placements_[device.name];
  for (int flip = 0; flip < 2; ++flip)
    if (auto it = placed.find({tier, column, flip}); it != placed.end()) terms.push_back({1, it->second});
  return terms;
}

std::vector<Term> Builder::inner_lines(const std::string& gate, int column) {
  std::vector<Term> terms;
  for (const cdl::Device& device : cell_.devices)
    if (device.gate == gate)
      for (const Term& term : at(device, device.kind == cdl::Kind::nfet ? 1 : 2, column)) terms.push_back(term);
  return terms;
}

std::vector<Term> Builder::dogleg(const std::string& net, int sign) const {
  std::vector<Term> terms;
  if (auto it = joints_.find(net); it != joints_.end())
    for (const auto& [boundary, variable] : it->second) terms.push_back({sign, variable});
  return terms;
}

int Builder::present(const std::string& net, int tier, int boundary) const {
  auto it = present_.find({net, tier, boundary});
  return it == present_.end() ? -1 : it->second;
}

void Builder::refuse_undrawable_devices() const {
  for (const cdl::Device& device : cell_.devices) {
    if (device.length != 2 * tpl::kGateHalf)
      throw cdl::Error(cell_.file, device.line, "L of " + device.name + " other than 0.15 um is not drawn yet");
    const int tier = tiers_of(device).front();
    if (device.width > tpl::tier_limit(tier) || device.width > tpl::tier_limit(tier + 1))
      throw cdl::Error(cell_.file, device.line, "W of " + device.name + " exceeds the tier height; split it into fingers");
    for (const std::string& net : {device.source, device.drain}) {
      const bool wrong = device.kind == cdl::Kind::nfet ? net == "VPWR" : net == "VGND";
      if (wrong)
        throw cdl::Error(cell_.file, device.line, device.name + " reaches " + net + " across the well; not drawn by this template");
    }
  }
}

// Each device takes one tier, column and flip
void Builder::place_devices() {
  for (const cdl::Device& device : cell_.devices) {
    std::vector<Term> one;
    for (int tier : tiers_of(device))
      for (int column = 1; column <= columns_; ++column)
        for (int flip = 0; flip < 2; ++flip) {
          const int variable = model_.binary(device_variable(device.name, tier, column, flip));
          placements_[device.name][{tier, column, flip}] = variable;
          one.push_back({1, variable});
        }
    model_.constrain(join({"one", device.name}), one, '=', 1);
  }
  width_ = model_.add(kWidthVariable, lower_bound(cell_), shape_.sites);
}

// One device a slot, and the islands it forms
void Builder::occupy_slots() {
  for (int tier = 0; tier < 4; ++tier)
    for (int column = 1; column <= columns_; ++column) {
      const int variable = model_.binary("occ_t" + number(tier) + "_c" + number(column));
      occupied_[{tier, column}] = variable;
      std::vector<Term> terms{{-1, variable}};
      for (const cdl::Device& device : cell_.devices)
        for (const Term& term : at(device, tier, column)) terms.push_back(term);
      model_.constrain("slot_t" + number(tier) + "_c" + number(column), terms, '=', 0);
    }
  // Islands: occupied slots less joined neighbours
  for (int tier = 0; tier < 4; ++tier)
    for (int column = 1; column <= columns_; ++column) {
      islands_.push_back({1, occupied_[{tier, column}]});
      if (column + 1 > columns_) continue;
      const std::string suffix = "_t" + number(tier) + "_c" + number(column);
      const int joined = model_.binary("adj" + suffix);
      islands_.push_back({-1, joined});
      model_.constrain("island_a" + suffix, {{1, joined}, {-1, occupied_[{tier, column}]}}, '<', 0);
      model_.constrain("island_b" + suffix, {{1, joined}, {-1, occupied_[{tier, column + 1}]}}, '<', 0);
    }
}

// Shared diffusion joins one net of one width
void Builder::share_diffusion() {
  for (int tier = 0; tier < 4; ++tier)
    for (int column = 1; column < columns_; ++column)
      for (const cdl::Device& left : cell_.devices)
        for (const cdl::Device& right : cell_.devices) {
          if (left.name == right.name) continue;
          for (int left_flip = 0; left_flip < 2; ++left_flip)
            for (int right_flip = 0; right_flip < 2; ++right_flip) {
              auto a = placements_[left.name].find({tier, column, left_flip});
              auto b = placements_[right.name].find({tier, column + 1, right_flip});
              if (a == placements_[left.name].end() || b == placements_[right.name].end()) continue;
              // A step in the diffusion would sit beside the narrower gate's end cap (poly.4)
              if (right_net(left, left_flip) == left_net(right, right_flip) && left.width == right.width) continue;
              model_.constrain(join({"share", left.name, right.name, "t" + number(tier), "c" + number(column),
                                     "f" + number(left_flip) + number(right_flip)}),
                               {{1, a->second}, {1, b->second}}, '<', 1);
            }
        }
}

// Islands keep difftap.3: no single empty slot between two devices
void Builder::keep_breaks() {
  for (int tier = 0; tier < 4; ++tier)
    for (int column = 1; column + 2 <= columns_; ++column)
      model_.constrain("break_t" + number(tier) + "_c" + number(column),
                       {{1, occupied_[{tier, column}]}, {-1, occupied_[{tier, column + 1}]},
                        {1, occupied_[{tier, column + 2}]}},
                       '<', 1);
}

// Width in sites: the last column plus the contact and side margin
void Builder::bound_width() {
  for (const cdl::Device& device : cell_.devices) {
    std::vector<Term> terms{{1, width_}};
    for (const auto& [slot, variable] : placements_[device.name]) terms.push_back({-(std::get<1>(slot) + 2), variable});
    model_.constrain(join({"edge", device.name}), terms, '>', 0);
  }
}

// Outer tiers reach the channel through a device of the same gate net
void Builder::align_outer_tiers() {
  for (const cdl::Device& device : cell_.devices)
    for (int column = 1; column <= columns_; ++column) {
      const int outer = device.kind == cdl::Kind::nfet ? 0 : 3;
      const int inner = device.kind == cdl::Kind::nfet ? 1 : 2;
      std::vector<Term> terms = at(device, outer, column);
      for (const cdl::Device& other : cell_.devices)
        if (other.name != device.name && other.kind == device.kind && other.gate == device.gate)
          for (const Term& term : at(other, inner, column)) terms.push_back({-1, term.variable});
      model_.constrain(join({"align", device.name, "c" + number(column)}), terms, '<', 0);
    }
}

// Nets present at each contact column and tier
void Builder::mark_terminals() {
  for (const std::string& net : shape_.diffusion_nets)
    for (int tier = 0; tier < 4; ++tier)
      for (int boundary = 1; boundary <= boundaries_; ++boundary) {
        std::vector<Term> sources;
        for (const cdl::Device& device : cell_.devices)
          for (int flip = 0; flip < 2; ++flip) {
            const auto& placed = placements_[device.name];
            if (boundary - 1 >= 1 && right_net(device, flip) == net)
              if (auto it = placed.find({tier, boundary - 1, flip}); it != placed.end()) sources.push_back({1, it->second});
            if (boundary <= columns_ && left_net(device, flip) == net)
              if (auto it = placed.find({tier, boundary, flip}); it != placed.end()) sources.push_back({1, it->second});
          }
        if (sources.empty()) continue;
        const std::string suffix = symbol(net) + "_t" + number(tier) + "_b" + number(boundary);
        const int variable = model_.binary("z_" + suffix);
        present_[{net, tier, boundary}] = variable;
        std::vector<Term> upper{{1, variable}};
        for (const Term& source : sources) {
          model_.constrain("term_" + suffix + "_" + model_.name(source.variable), {{1, variable}, {-1, source.variable}},
                           '>', 0);
          upper.push_back({-1, source.variable});
        }
        model_.constrain("termup_" + suffix, upper, '<', 0);
      }
}

// li1 of a contact column covers one run of segments from its terminals,
// and a segment of one site edge holds one net. A column may pass through the
// channel and a tier where no other net stands; supply columns run to their rail.
void Builder::cover_columns() {
  for (int boundary = 1; boundary <= boundaries_; ++boundary) {
    std::vector<std::vector<Term>> owners(tpl::kSegments);
    for (const std::string& net : shape_.diffusion_nets) {
      std::vector<std::pair<int, int>> terminals;  // tier and variable
      for (int tier = 0; tier < 4; ++tier)
        if (int variable = present(net, tier, boundary); variable >= 0) terminals.push_back({tier, variable});
      if (terminals.empty()) continue;
      const std::string suffix = symbol(net) + "_b" + number(boundary);
      std::vector<int>& cover = covers_[{net, boundary}];
      for (int segment = 0; segment < tpl::kSegments; ++segment) {
        cover.push_back(model_.binary(column_variable(net, boundary, segment)));
        owners[segment].push_back({1, cover.back()});
        cover_length_.push_back({1, cover.back()});
        // Only where the net has a terminal at this edge
        std::vector<Term> terms{{1, cover.back()}};
        for (const auto& terminal : terminals) terms.push_back({-1, terminal.second});
        model_.constrain("lionly_" + suffix + "_s" + number(segment), terms, '<', 0);
      }
      for (const auto& [tier, variable] : terminals) {
        const int own = cover[tpl::segment_of_tier(tier)];
        model_.constrain("literm_" + suffix + "_t" + number(tier), {{1, variable}, {-1, own}}, '<', 0);
        if (net == "VGND" || net == "VPWR") {
          const int rail = cover[net == "VGND" ? 0 : tpl::kSegments - 1];
          model_.constrain("lirail_" + suffix + "_t" + number(tier), {{1, variable}, {-1, rail}}, '<', 0);
        }
      }
      for (int low = 0; low < tpl::kSegments; ++low)
        for (int middle = low + 1; middle < tpl::kSegments; ++middle)
          for (int high = middle + 1; high < tpl::kSegments; ++high)
            model_.constrain("lirun_" + suffix + "_s" + number(low) + number(middle) + number(high),
                             {{1, cover[low]}, {-1, cover[middle]}, {1, cover[high]}}, '<', 1);
    }
    for (int segment = 0; segment < tpl::kSegments; ++segment)
      if (owners[segment].size() > 1)
        model_.constrain("lione_b" + number(boundary) + "_s" + number(segment), owners[segment], '<', 1);
  }
}

// Poly contact of each gate net in the channel row, and the bar that joins it
// to the net's inner-tier gates
void Builder::place_pads() {
  for (const std::string& gate : shape_.gate_nets) {
    std::vector<Term> one, where;
    for (int position = 2; position <= positions_ - 2; ++position) {
      const int variable = model_.binary(pad_variable(gate, position));
      pads_[{gate, position}] = variable;
      one.push_back({1, variable});
      where.push_back({position, variable});
    }
    model_.constrain("padone_" + symbol(gate), one, '=', 1);
    std::vector<Term> inside = where;
    inside.push_back({-2, width_});
    model_.constrain("padedge_" + symbol(gate), inside, '<', -2);
    const int left = model_.add("L_" + symbol(gate), 0, positions_);
    const int right = model_.add("R_" + symbol(gate), 0, positions_);
    bars_[gate] = {left, right};
    bar_length_.push_back({1, right});
    bar_length_.push_back({-1, left});
    std::vector<Term> after = where, before = where;
    after.push_back({-1, left});
    before.push_back({-1, right});
    model_.constrain("padin_a_" + symbol(gate), after, '>', 0);
    model_.constrain("padin_b_" + symbol(gate), before, '<', 0);
    for (const cdl::Device& device : cell_.devices) {
      if (device.gate != gate) continue;
      const int inner = device.kind == cdl::Kind::nfet ? 1 : 2;
      for (int column = 1; column <= columns_; ++column) {
        const std::vector<Term> here = at(device, inner, column);
        const int position = 2 * column + 1;
        // left <= position + big (1 - here), right >= position here
        std::vector<Term> to_left{{1, left}}, to_right{{1, right}};
        for (const Term& term : here) {
          to_left.push_back({big_, term.variable});
          to_right.push_back({-position, term.variable});
        }
        model_.constrain(join({"span_l", symbol(gate), device.name, "c" + number(column)}), to_left, '<', position + big_);
        model_.constrain(join({"span_r", symbol(gate), device.name, "c" + number(column)}), to_right, '>', 0);
      }
    }
  }
}

// Gate nets keep their channel poly apart (poly.2): bars in order, heads and
// gate lines of two nets apart by their half-site distances
void Builder::separate_gates() {
  for (std::size_t i = 0; i < shape_.gate_nets.size(); ++i)
    for (std::size_t k = i + 1; k < shape_.gate_nets.size(); ++k) {
      const std::string& first = shape_.gate_nets[i];
      const std::string& second = shape_.gate_nets[k];
      const std::string pair = symbol(first) + "_" + symbol(second);
      const int order = model_.binary("o_" + pair);
      // R_first < L_second unless order is 0, R_second < L_first unless order is 1
      model_.constrain("apart_a_" + pair, {{1, bars_[first].second}, {-1, bars_[second].first}, {big_, order}}, '<',
                       big_ - 1);
      model_.constrain("apart_b_" + pair, {{1, bars_[second].second}, {-1, bars_[first].first}, {-big_, order}}, '<',
                       -1);
      for (int position = 2; position <= positions_ - 2; ++position) {
        for (int other = 2; other <= positions_ - 2; ++other)
          if (std::abs(position - other) < tpl::kPadSeparation)
            model_.constrain(join({"heads", symbol(first), symbol(second), "p" + number(position), "q" + number(other)}),
                             {{1, pads_[{first, position}]}, {1, pads_[{second, other}]}}, '<', 1);
        for (int column = 1; column <= columns_; ++column) {
          if (std::abs(position - (2 * column + 1)) >= tpl::kPadToGate) continue;
          for (const auto& [own, foreign] : {std::make_pair(first, second), std::make_pair(second, first)})
            for (const Term& line : inner_lines(foreign, column))
              model_.constrain(join({"headline", symbol(own), model_.name(line.variable), "p" + number(position)}),
                               {{1, pads_[{own, position}]}, {1, line.variable}}, '<', 1);
        }
      }
      for (int column = 1; column <= columns_; ++column)
        for (const Term& a : inner_lines(first, column))
          for (const Term& b : inner_lines(second, column))
            model_.constrain(join({"lines", model_.name(a.variable), model_.name(b.variable)}),
                             {{1, a.variable}, {1, b.variable}}, '<', 1);
    }
}

// Doglegs: a gate net with its own contact columns may leave its pad on the
// channel track and join its own track at one of those columns, whose li1
// then covers the channel segment as well
void Builder::offer_doglegs() {
  for (const std::string& net : shape_.signal_nets) {
    if (!contains(shape_.gate_nets, net) || !contains(shape_.diffusion_nets, net)) continue;
    for (int boundary = 1; boundary <= boundaries_; ++boundary)
      if (covers_.count({net, boundary}))
        joints_[net][boundary] = model_.binary(dogleg_variable(net, boundary));
    if (!joints_.count(net)) continue;
    dogleg_spans_[net] = {model_.add("dlo_" + symbol(net), 0, positions_), model_.add("dhi_" + symbol(net), 0, positions_)};
  }
}

// Tracks: each signal net with pieces in more than one position gets one,
// and every piece reaches it with li1
void Builder::route_tracks() {
  for (const std::string& net : shape_.signal_nets) {
    const std::string& name = symbol(net);
    const int low = model_.add("lo_" + name, 0, positions_);
    const int high = model_.add("hi_" + name, 0, positions_);
    spans_[net] = {low, high};
    wire_length_.push_back({1, high});
    wire_length_.push_back({-1, low});
    model_.constrain("order_" + name, {{1, low}, {-1, high}}, '<', 0);
    std::vector<Term> one;
    const int none = model_.binary(track_variable(net, 0));
    tracks_[net][0] = none;
    one.push_back({1, none});
    for (const tpl::SignalTrack& signal : tpl::kSignalTracks) {
      const int variable = model_.binary(track_variable(net, signal.track));
      tracks_[net][signal.track] = variable;
      one.push_back({1, variable});
    }
    model_.constrain("trackone_" + name, one, '=', 1);
    model_.constrain("tracknone_" + name, {{1, high}, {-1, low}, {big_, none}}, '<', big_);
    // A wire spans two positions at least, or its area falls below m1.6
    model_.constrain("trackspan_" + name, {{1, high}, {-1, low}, {1, none}}, '>', 1);

    for (int position = 0; position <= positions_; ++position) {
      const bool on_boundary = position % 2 == 0;
      std::vector<int> here;  // pieces of the net at this position
      if (on_boundary)
        for (int tier = 0; tier < 4; ++tier)
          if (int variable = present(net, tier, position / 2); variable >= 0) here.push_back(variable);
      const auto pad = pads_.find({net, position});
      if (here.empty() && pad == pads_.end()) continue;
      const std::string at_position = name + "_p" + number(position);
      const int used = model_.binary("u_" + at_position);
      std::vector<Term> upper{{1, used}};
      for (int piece : here) {
        model_.constrain("use_" + at_position + "_" + model_.name(piece), {{1, used}, {-1, piece}}, '>', 0);
        upper.push_back({-1, piece});
      }
      if (pad != pads_.end()) {
        // A pad on a dogleg stays off the net's own track
        std::vector<Term> terms{{1, used}, {-1, pad->second}};
        for (const Term& joint : dogleg(net, 1)) terms.push_back(joint);
        model_.constrain("usepad_" + at_position, terms, '>', 0);
        upper.push_back({-1, pad->second});
      }
      model_.constrain("useup_" + at_position, upper, '<', 0);
      model_.constrain("reach_l_" + at_position, {{1, low}, {big_, used}}, '<', position + big_);
      model_.constrain("reach_r_" + at_position, {{1, high}, {-position, used}}, '>', 0);

      // Every terminal's column covers the segments of the net's track
      std::vector<int> terminals;
      if (on_boundary)
        for (int tier = 0; tier < 4; ++tier)
          if (int variable = present(net, tier, position / 2); variable >= 0) terminals.push_back(variable);
      for (const tpl::SignalTrack& signal : tpl::kSignalTracks) {
        const int on = tracks_[net][signal.track];
        const std::string at_track = at_position + "_k" + number(signal.track);
        for (int terminal : terminals) {
          const std::vector<int>& cover = covers_.at({net, position / 2});
          for (int segment = signal.segment_low; segment <= signal.segment_high; ++segment)
            model_.constrain("reach_" + at_track + "_" + model_.name(terminal) + "_s" + number(segment),
                             {{1, on}, {1, terminal}, {-1, cover[segment]}}, '<', 1);
        }
        // A pad reaches the channel track alone, and any other through a column of its net
        if (pad != pads_.end() && signal.track != tpl::kChannelTrack) {
          std::vector<Term> terms{{1, on}, {1, pad->second}};
          for (int terminal : terminals) terms.push_back({-1, terminal});
          for (const Term& joint : dogleg(net, -1)) terms.push_back(joint);
          model_.constrain("reachpad_" + at_track, terms, '<', 1);
        }
      }
      // A pad on a column of its net joins it through the channel segment
      if (pad != pads_.end())
        for (int terminal : terminals)
          model_.constrain("padjoin_" + at_position + "_" + model_.name(terminal),
                           {{1, pad->second}, {1, terminal}, {-1, covers_.at({net, position / 2})[tpl::kChannelSegment]}},
                           '<', 1);
    }
  }
}

// A dogleg runs on the channel track from its net's pad to one joint column,
// which reaches the net's own track, neither the channel track nor none
void Builder::place_doglegs() {
  for (const auto& [net, joints] : joints_) {
    const std::string& name = symbol(net);
    const auto [low, high] = dogleg_spans_.at(net);
    std::vector<Term> one = dogleg(net, 1);
    model_.constrain("dogone_" + name, one, '<', 1);
    std::vector<Term> track = one;
    track.push_back({1, tracks_[net][0]});
    track.push_back({1, tracks_[net][tpl::kChannelTrack]});
    model_.constrain("dogtrack_" + name, track, '<', 1);
    // The pad lies inside the dogleg's span
    std::vector<Term> after{{1, low}}, before{{1, high}};
    for (int position = 2; position <= positions_ - 2; ++position) {
      after.push_back({-position, pads_[{net, position}]});
      before.push_back({-position, pads_[{net, position}]});
    }
    model_.constrain("dogpad_l_" + name, after, '<', 0);
    model_.constrain("dogpad_r_" + name, before, '>', 0);
    for (const auto& [boundary, joint] : joints) {
      const std::string at = name + "_b" + number(boundary);
      model_.constrain("dogcolumn_" + at, {{1, joint}, {-1, covers_.at({net, boundary})[tpl::kChannelSegment]}}, '<', 0);
      model_.constrain("dogjoint_l_" + at, {{1, low}, {big_, joint}}, '<', 2 * boundary + big_);
      model_.constrain("dogjoint_r_" + at, {{1, high}, {-2 * boundary, joint}}, '>', 0);
    }
    // A dogleg spans two positions at least (m1.6), so its pad is off the joint
    std::vector<Term> length{{1, high}, {-1, low}};
    for (const Term& joint : dogleg(net, -1)) length.push_back(joint);
    model_.constrain("doglength_" + name, length, '>', 0);
    wire_length_.push_back({1, high});
    wire_length_.push_back({-1, low});
  }
}

// Pads keep li.3 from other nets' columns in the channel
void Builder::space_pads() {
  for (const auto& [pad_key, pad] : pads_) {
    const auto& [gate, position] = pad_key;
    for (const auto& [column_key, cover] : covers_) {
      const auto& [net, boundary] = column_key;
      const int column = cover[tpl::kChannelSegment];
      const int distance = std::abs(position - 2 * boundary);
      const std::string suffix = join({symbol(gate), symbol(net), "p" + number(position), "b" + number(boundary)});
      if (distance == 0 && net != gate) model_.constrain("padshort_" + suffix, {{1, pad}, {1, column}}, '<', 1);
      if (distance > 0 && distance < tpl::kPadToColumn)
        model_.constrain("padspace_" + suffix, {{1, pad}, {1, column}}, '<', 1);
    }
  }
}

// Two nets on one track keep m1.2 apart
void Builder::space_tracks() {
  for (std::size_t i = 0; i < shape_.signal_nets.size(); ++i)
    for (std::size_t k = i + 1; k < shape_.signal_nets.size(); ++k) {
      const std::string& first = shape_.signal_nets[i];
      const std::string& second = shape_.signal_nets[k];
      const int order = model_.binary("q_" + symbol(first) + "_" + symbol(second));
      for (const tpl::SignalTrack& signal : tpl::kSignalTracks)
        keep_apart("ontrack_", symbol(first) + "_" + symbol(second) + "_k" + number(signal.track), order,
                   spans_[first], spans_[second], {{1, tracks_[first][signal.track]}},
                   {{1, tracks_[second][signal.track]}}, tpl::kTrackSeparation);
    }
}

// With order 1, hi_first + gap <= lo_second; with order 0, hi_second + gap <=
// lo_first; both are free by big while either wire is absent
void Builder::keep_apart(const std::string& family, const std::string& suffix, int order, std::pair<int, int> first,
                         std::pair<int, int> second, const std::vector<Term>& first_on,
                         const std::vector<Term>& second_on, Value gap) {
  std::vector<Term> before{{1, first.second}, {-1, second.first}, {big_, order}};
  std::vector<Term> after{{1, second.second}, {-1, first.first}, {-big_, order}};
  for (const std::vector<Term>* on : {&first_on, &second_on})
    for (const Term& term : *on) {
      before.push_back({big_, term.variable});
      after.push_back({big_, term.variable});
    }
  // hi_first + gap <= lo_second + big (1 - order) + big (2 - on)
  model_.constrain(family + "a_" + suffix, before, '<', 3 * big_ - gap);
  // hi_second + gap <= lo_first + big order + big (2 - on)
  model_.constrain(family + "b_" + suffix, after, '<', 2 * big_ - gap);
}

// A dogleg keeps m1.2 from every other net's met1 on the channel track,
// whether that is the other net's track or its dogleg
void Builder::space_doglegs() {
  for (const auto& [net, joints] : joints_) {
    for (const std::string& other : shape_.signal_nets) {
      if (other == net) continue;
      // The other net on the channel track: its track, and its dogleg once for each pair
      std::vector<std::tuple<std::string, std::pair<int, int>, std::vector<Term>>> wires;
      wires.push_back({"track", spans_[other], {{1, tracks_[other][tpl::kChannelTrack]}}});
      if (joints_.count(other) && net < other) wires.push_back({"dogleg", dogleg_spans_.at(other), dogleg(other, 1)});
      for (const auto& [kind, span, on] : wires) {
        const std::string pair = symbol(net) + "_" + kind + "_" + symbol(other);
        keep_apart("dogspace_", pair, model_.binary("e_" + pair), dogleg_spans_.at(net), span, dogleg(net, 1), on,
                   tpl::kTrackSeparation);
      }
    }
  }
}

// An input pad keeps its access: no other net's met1 on the channel track
// within kPinAccess half sites, so a via can land on the pad from above
void Builder::keep_pin_access() {
  for (const std::string& gate : shape_.input_gates)
    for (const std::string& net : shape_.signal_nets)
      if (net != gate)
        clear_pad(gate, "access_", "w_", symbol(gate) + "_" + symbol(net), spans_[net],
                  {{1, tracks_[net][tpl::kChannelTrack]}});
  // The same against every other net's dogleg
  for (const std::string& gate : shape_.input_gates)
    for (const auto& [net, joints] : joints_)
      if (net != gate)
        clear_pad(gate, "dogaccess_", "v_", symbol(gate) + "_" + symbol(net), dogleg_spans_.at(net), dogleg(net, 1));
}

// With side 0 the wire ends kPinAccess before the pad, with side 1 it starts
// kPinAccess after it; both sides are free by big when the wire is absent
void Builder::clear_pad(const std::string& gate, const std::string& family, const std::string& side_name,
                        const std::string& pair, std::pair<int, int> wire, const std::vector<Term>& on) {
  std::vector<Term> pad;
  for (int position = 2; position <= positions_ - 2; ++position) pad.push_back({position, pads_[{gate, position}]});
  const int side = model_.binary(side_name + pair);
  const int access = tpl::kPinAccess;
  // hi + access <= pad + big (1 - on) + big side
  std::vector<Term> left{{1, wire.second}, {-big_, side}};
  for (const Term& term : on) left.push_back({big_, term.variable});
  for (const Term& term : pad) left.push_back({-term.coefficient, term.variable});
  model_.constrain(family + "a_" + pair, left, '<', big_ - access);
  // pad + access <= lo + big (1 - on) + big (1 - side)
  std::vector<Term> right = pad;
  right.push_back({-1, wire.first});
  right.push_back({big_, side});
  for (const Term& term : on) right.push_back({big_, term.variable});
  model_.constrain(family + "b_" + pair, right, '<', 2 * big_ - access);
}

// Objective: width, then islands, then wire, then a tie-break in CDL order
void Builder::set_objective() {
  std::vector<std::vector<Term>> digits;
  for (const cdl::Device& device : cell_.devices) {
    std::vector<Term> code;
    for (const auto& [slot, variable] : placements_[device.name]) {
      const auto& [tier, column, flip] = slot;
      code.push_back({((tier % 2) * columns_ + (column - 1)) * 2 + flip, variable});
    }
    digits.push_back(code);
  }
  for (const std::string& gate : shape_.gate_nets) {
    std::vector<Term> code;
    for (int position = 2; position <= positions_ - 2; ++position) code.push_back({position - 2, pads_[{gate, position}]});
    digits.push_back(code);
  }
  for (const std::string& net : shape_.signal_nets) {
    std::vector<Term> code;
    int index = 0;
    for (const auto& [track, variable] : tracks_[net]) code.push_back({index++, variable});
    digits.push_back(code);
  }
  for (const auto& [net, joints] : joints_) {
    std::vector<Term> code;
    for (const auto& [boundary, variable] : joints) code.push_back({boundary, variable});
    digits.push_back(code);
  }
  std::vector<Term> wire = wire_length_;
  wire.insert(wire.end(), bar_length_.begin(), bar_length_.end());
  wire.insert(wire.end(), cover_length_.begin(), cover_length_.end());
  std::vector<std::vector<Term>> levels{{{1, width_}}, islands_, wire};
  levels.insert(levels.end(), digits.begin(), digits.end());
  model_.minimize(levels);
}

LinearModel Builder::build() {
  model_.comment("placer model of " + cell_.name + ", written by weft model from " + cell_.file);
  model_.comment("search bound " + number(shape_.sites) + " sites");
  refuse_undrawable_devices();
  place_devices();
  occupy_slots();
  share_diffusion();
  keep_breaks();
  bound_width();
  align_outer_tiers();
  mark_terminals();
  cover_columns();
  place_pads();
  separate_gates();
  offer_doglegs();
  route_tracks();
  place_doglegs();
  space_pads();
  space_tracks();
  space_doglegs();
  keep_pin_access();
  set_objective();
  return model_;
}

}  // namespace

LinearModel build(const cdl::Cell& cell, int sites) {
  if (cell.devices.empty()) throw cdl::Error(cell.file, 0, "no devices to place");
  const int lowest = lower_bound(cell);
  if (sites < lowest)
    throw cdl::Error(cell.file, 0,
                     "a search bound of " + number(sites) + " sites is below the lower bound of " + number(lowest));
  return Builder(cell, sites).build();
}

}  // namespace wc::place
