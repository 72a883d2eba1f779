#include "place/model.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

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

std::string num(int value) { return std::to_string(value); }

}  // namespace

std::vector<int> tiers_of(const cdl::Device& device) {
  return device.kind == cdl::Kind::nfet ? std::vector<int>{0, 1} : std::vector<int>{2, 3};
}

std::string left_net(const cdl::Device& device, int flip) { return flip ? device.drain : device.source; }
std::string right_net(const cdl::Device& device, int flip) { return flip ? device.source : device.drain; }

std::string device_variable(const std::string& device, int tier, int column, int flip) {
  return "x_" + device + "_t" + num(tier) + "_c" + num(column) + "_f" + num(flip);
}
std::string pad_variable(const std::string& net, int position) { return "pad_" + net + "_p" + num(position); }
std::string track_variable(const std::string& net, int track) { return "track_" + net + "_k" + num(track); }

Shape shape_of(const cdl::Cell& cell) {
  Shape shape;
  int nfets = 0, pfets = 0;
  for (const cdl::Device& device : cell.devices) (device.kind == cdl::Kind::nfet ? nfets : pfets)++;
  for (const cdl::Device& device : cell.devices)
    if (!contains(shape.gate_nets, device.gate)) shape.gate_nets.push_back(device.gate);
  // One tier of each kind with a break after every device, and room for each
  // further gate net's poly contact
  const int extra_gates = std::max(0, static_cast<int>(shape.gate_nets.size()) - 1);
  shape.columns = std::max(1, tpl::kBreakColumns * std::max(nfets, pfets) - 2 + 2 * extra_gates);
  shape.max_sites = shape.columns + 2;
  shape.positions = 2 * shape.max_sites;
  for (const cdl::Device& device : cell.devices) {
    for (const std::string& net : {device.source, device.drain})
      if (!contains(shape.diffusion_nets, net)) shape.diffusion_nets.push_back(net);
  }
  for (const std::string& net : shape.diffusion_nets)
    if (!cdl::is_supply(net)) shape.signal_nets.push_back(net);
  for (const std::string& net : shape.gate_nets) {
    if (cdl::is_supply(net)) throw cdl::Error(cell.file, 0, "a gate tied to " + net + " is not drawn by this template");
    if (!contains(shape.signal_nets, net)) shape.signal_nets.push_back(net);
  }
  return shape;
}

LinearModel build(const cdl::Cell& cell) {
  if (cell.devices.empty()) throw cdl::Error(cell.file, 0, "no devices to place");
  const Shape shape = shape_of(cell);
  const int J = shape.columns;
  const int P = shape.positions;
  const Value M = 4 * P + 16;
  LinearModel model;
  model.comment("placer model of " + cell.name + ", written by weft model from " + cell.file);

  for (const cdl::Device& device : cell.devices) {
    if (device.length != 2 * tpl::kGateHalf)
      throw cdl::Error(cell.file, device.line, "L of " + device.name + " other than 0.15 um is not drawn yet");
    const int tier = tiers_of(device).front();
    if (device.width > tpl::tier_limit(tier) || device.width > tpl::tier_limit(tier + 1))
      throw cdl::Error(cell.file, device.line, "W of " + device.name + " exceeds the tier height; split it into fingers");
    for (const std::string& net : {device.source, device.drain}) {
      const bool wrong = device.kind == cdl::Kind::nfet ? net == "VPWR" : net == "VGND";
      if (wrong) throw cdl::Error(cell.file, device.line, device.name + " reaches " + net + " across the well; not drawn by this template");
    }
  }

  // Device positions
  std::map<std::string, std::map<std::tuple<int, int, int>, int>> x;
  for (const cdl::Device& device : cell.devices) {
    std::vector<Term> one;
    for (int t : tiers_of(device))
      for (int j = 1; j <= J; ++j)
        for (int f = 0; f < 2; ++f) {
          const int v = model.binary(device_variable(device.name, t, j, f));
          x[device.name][{t, j, f}] = v;
          one.push_back({1, v});
        }
    model.constrain(join({"one", device.name}), one, '=', 1);
  }
  const int width = model.add(kWidthVariable, 3, shape.max_sites);

  const auto at = [&](const cdl::Device& device, int t, int j) {
    std::vector<Term> terms;
    for (int f = 0; f < 2; ++f)
      if (auto it = x[device.name].find({t, j, f}); it != x[device.name].end()) terms.push_back({1, it->second});
    return terms;
  };

  // Slot occupancy and islands
  std::map<std::pair<int, int>, int> occupied;
  for (int t = 0; t < 4; ++t)
    for (int j = 1; j <= J; ++j) {
      const int v = model.binary("occ_t" + num(t) + "_c" + num(j));
      occupied[{t, j}] = v;
      std::vector<Term> terms{{-1, v}};
      for (const cdl::Device& device : cell.devices)
        for (const Term& term : at(device, t, j)) terms.push_back(term);
      model.constrain("slot_t" + num(t) + "_c" + num(j), terms, '=', 0);
    }
  std::vector<Term> islands;
  for (int t = 0; t < 4; ++t)
    for (int j = 1; j <= J; ++j) {
      islands.push_back({1, occupied[{t, j}]});
      if (j + 1 > J) continue;
      const int joined = model.binary("adj_t" + num(t) + "_c" + num(j));
      islands.push_back({-1, joined});
      model.constrain("island_a_t" + num(t) + "_c" + num(j), {{1, joined}, {-1, occupied[{t, j}]}}, '<', 0);
      model.constrain("island_b_t" + num(t) + "_c" + num(j), {{1, joined}, {-1, occupied[{t, j + 1}]}}, '<', 0);
    }

  // Shared diffusion joins one net
  for (int t = 0; t < 4; ++t)
    for (int j = 1; j < J; ++j)
      for (const cdl::Device& left : cell.devices)
        for (const cdl::Device& right : cell.devices) {
          if (left.name == right.name) continue;
          for (int fl = 0; fl < 2; ++fl)
            for (int fr = 0; fr < 2; ++fr) {
              auto a = x[left.name].find({t, j, fl});
              auto b = x[right.name].find({t, j + 1, fr});
              if (a == x[left.name].end() || b == x[right.name].end()) continue;
              // Shared diffusion needs one net and one width: a step in the
              // diffusion would sit beside the narrower gate's end cap (poly.4)
              if (right_net(left, fl) == left_net(right, fr) && left.width == right.width) continue;
              model.constrain(join({"share", left.name, right.name, "t" + num(t), "c" + num(j), "f" + num(fl) + num(fr)}),
                              {{1, a->second}, {1, b->second}}, '<', 1);
            }
        }

  // Islands keep difftap.3: no single empty slot between two devices
  for (int t = 0; t < 4; ++t)
    for (int j = 1; j + 2 <= J; ++j)
      model.constrain("break_t" + num(t) + "_c" + num(j),
                      {{1, occupied[{t, j}]}, {-1, occupied[{t, j + 1}]}, {1, occupied[{t, j + 2}]}}, '<', 1);

  // Width in sites: the last column plus the contact and side margin
  for (const cdl::Device& device : cell.devices) {
    std::vector<Term> terms{{1, width}};
    for (const auto& [key, v] : x[device.name]) terms.push_back({-(std::get<1>(key) + 2), v});
    model.constrain(join({"edge", device.name}), terms, '>', 0);
  }

  // Outer tiers reach the channel through a device of the same gate net
  for (const cdl::Device& device : cell.devices)
    for (int j = 1; j <= J; ++j) {
      const int outer = device.kind == cdl::Kind::nfet ? 0 : 3;
      const int inner = device.kind == cdl::Kind::nfet ? 1 : 2;
      std::vector<Term> terms = at(device, outer, j);
      for (const cdl::Device& other : cell.devices)
        if (other.name != device.name && other.kind == device.kind && other.gate == device.gate)
          for (const Term& term : at(other, inner, j)) terms.push_back({-1, term.variable});
      model.constrain(join({"align", device.name, "c" + num(j)}), terms, '<', 0);
    }

  // Nets present at each contact column and tier
  const int B = J + 1;
  std::map<std::tuple<std::string, int, int>, int> present;
  for (const std::string& net : shape.diffusion_nets)
    for (int t = 0; t < 4; ++t)
      for (int b = 1; b <= B; ++b) {
        std::vector<Term> sources;
        for (const cdl::Device& device : cell.devices)
          for (int f = 0; f < 2; ++f) {
            if (b - 1 >= 1 && right_net(device, f) == net)
              if (auto it = x[device.name].find({t, b - 1, f}); it != x[device.name].end()) sources.push_back({1, it->second});
            if (b <= J && left_net(device, f) == net)
              if (auto it = x[device.name].find({t, b, f}); it != x[device.name].end()) sources.push_back({1, it->second});
          }
        if (sources.empty()) continue;
        const int v = model.binary("z_" + net + "_t" + num(t) + "_b" + num(b));
        present[{net, t, b}] = v;
        std::vector<Term> upper{{1, v}};
        for (const Term& s : sources) {
          model.constrain("term_" + net + "_t" + num(t) + "_b" + num(b) + "_" + model.name(s.variable), {{1, v}, {-1, s.variable}}, '>', 0);
          upper.push_back({-1, s.variable});
        }
        model.constrain("termup_" + net + "_t" + num(t) + "_b" + num(b), upper, '<', 0);
      }
  const auto z = [&](const std::string& net, int t, int b) -> int {
    auto it = present.find({net, t, b});
    return it == present.end() ? -1 : it->second;
  };

  // A contact column holds one net between its ends
  for (int b = 1; b <= B; ++b)
    for (const std::string& n : shape.diffusion_nets)
      for (const std::string& m : shape.diffusion_nets) {
        if (n == m) continue;
        for (int ta = 0; ta < 4; ++ta)
          for (int tm = ta + 1; tm < 4; ++tm)
            for (int tc = tm + 1; tc < 4; ++tc) {
              const int a = z(n, ta, b), mid = z(m, tm, b), c = z(n, tc, b);
              if (a < 0 || mid < 0 || c < 0) continue;
              model.constrain(join({"strap", n, m, "b" + num(b), "t" + num(ta) + num(tm) + num(tc)}),
                              {{1, a}, {1, mid}, {1, c}}, '<', 2);
            }
        // Supply columns run to their rail past nothing else
        if (n == "VGND" && z(n, 1, b) >= 0 && z(m, 0, b) >= 0)
          model.constrain(join({"rail", n, m, "b" + num(b)}), {{1, z(n, 1, b)}, {1, z(m, 0, b)}}, '<', 1);
        if (n == "VPWR" && z(n, 2, b) >= 0 && z(m, 3, b) >= 0)
          model.constrain(join({"rail", n, m, "b" + num(b)}), {{1, z(n, 2, b)}, {1, z(m, 3, b)}}, '<', 1);
      }

  // Contact columns that cross the channel
  std::map<std::pair<std::string, int>, int> cross;
  for (const std::string& net : shape.signal_nets)
    for (int b = 1; b <= B; ++b) {
      std::vector<Term> low, high;
      for (int t = 0; t < 4; ++t)
        if (int v = z(net, t, b); v >= 0) (t <= 1 ? low : high).push_back({-1, v});
      if (low.empty() || high.empty()) continue;
      const int v = model.binary("cross_" + net + "_b" + num(b));
      cross[{net, b}] = v;
      low.push_back({1, v});
      high.push_back({1, v});
      model.constrain("crossa_" + net + "_b" + num(b), low, '<', 0);
      model.constrain("crossb_" + net + "_b" + num(b), high, '<', 0);
      for (const Term& l : low)
        for (const Term& h : high)
          if (l.variable != v && h.variable != v)
            model.constrain("crossc_" + net + "_b" + num(b) + "_" + model.name(l.variable) + "_" + model.name(h.variable),
                            {{1, v}, {-1, l.variable}, {-1, h.variable}}, '>', -1);
    }

  // Poly contact of each gate net in the channel row
  std::map<std::pair<std::string, int>, int> pad;
  std::map<std::string, std::pair<int, int>> interval;
  std::vector<Term> bar_length;
  for (const std::string& gate : shape.gate_nets) {
    std::vector<Term> one, where;
    for (int p = 2; p <= P - 2; ++p) {
      const int v = model.binary(pad_variable(gate, p));
      pad[{gate, p}] = v;
      one.push_back({1, v});
      where.push_back({p, v});
    }
    model.constrain("padone_" + gate, one, '=', 1);
    std::vector<Term> inside = where;
    inside.push_back({-2, width});
    model.constrain("padedge_" + gate, inside, '<', -2);
    const int low = model.add("L_" + gate, 0, P);
    const int high = model.add("R_" + gate, 0, P);
    interval[gate] = {low, high};
    bar_length.push_back({1, high});
    bar_length.push_back({-1, low});
    std::vector<Term> after = where, before = where;
    after.push_back({-1, low});
    before.push_back({-1, high});
    model.constrain("padin_a_" + gate, after, '>', 0);
    model.constrain("padin_b_" + gate, before, '<', 0);
    for (const cdl::Device& device : cell.devices) {
      if (device.gate != gate) continue;
      const int inner = device.kind == cdl::Kind::nfet ? 1 : 2;
      for (int j = 1; j <= J; ++j) {
        std::vector<Term> here = at(device, inner, j);
        const int column = 2 * j + 1;
        // low <= column + M (1 - here), high >= column here
        std::vector<Term> a{{1, low}}, c{{1, high}};
        for (const Term& h : here) {
          a.push_back({M, h.variable});
          c.push_back({-column, h.variable});
        }
        model.constrain(join({"span_l", gate, device.name, "c" + num(j)}), a, '<', column + M);
        model.constrain(join({"span_r", gate, device.name, "c" + num(j)}), c, '>', 0);
      }
    }
  }
  // Gate nets keep their channel poly apart (poly.2): bars in order, heads and
  // gate lines of two nets apart by their half-site distances
  const auto inner_lines = [&](const std::string& gate, int j) {
    std::vector<Term> terms;
    for (const cdl::Device& device : cell.devices)
      if (device.gate == gate)
        for (const Term& term : at(device, device.kind == cdl::Kind::nfet ? 1 : 2, j)) terms.push_back(term);
    return terms;
  };
  for (std::size_t i = 0; i < shape.gate_nets.size(); ++i)
    for (std::size_t k = i + 1; k < shape.gate_nets.size(); ++k) {
      const std::string& g = shape.gate_nets[i];
      const std::string& h = shape.gate_nets[k];
      const int order = model.binary("o_" + g + "_" + h);
      // R_g < L_h unless order is 0, R_h < L_g unless order is 1
      model.constrain("apart_a_" + g + "_" + h, {{1, interval[g].second}, {-1, interval[h].first}, {M, order}}, '<', M - 1);
      model.constrain("apart_b_" + g + "_" + h, {{1, interval[h].second}, {-1, interval[g].first}, {-M, order}}, '<', -1);
      for (int p = 2; p <= P - 2; ++p) {
        for (int q = 2; q <= P - 2; ++q)
          if (std::abs(p - q) < tpl::kPadSeparation)
            model.constrain(join({"heads", g, h, "p" + num(p), "q" + num(q)}), {{1, pad[{g, p}]}, {1, pad[{h, q}]}}, '<', 1);
        for (int j = 1; j <= J; ++j) {
          if (std::abs(p - (2 * j + 1)) >= tpl::kPadToGate) continue;
          for (const auto& [own, other] : {std::make_pair(g, h), std::make_pair(h, g)})
            for (const Term& line : inner_lines(other, j))
              model.constrain(join({"headline", own, model.name(line.variable), "p" + num(p)}), {{1, pad[{own, p}]}, {1, line.variable}}, '<', 1);
        }
      }
      for (int j = 1; j <= J; ++j)
        for (const Term& a : inner_lines(g, j))
          for (const Term& b : inner_lines(h, j))
            model.constrain(join({"lines", model.name(a.variable), model.name(b.variable)}), {{1, a.variable}, {1, b.variable}}, '<', 1);
    }
  // Tracks: each signal net with pieces in more than one position gets one
  std::vector<Term> wire_length;
  std::map<std::string, std::pair<int, int>> reach;
  std::map<std::string, std::map<int, int>> track;
  for (const std::string& net : shape.signal_nets) {
    const int low = model.add("lo_" + net, 0, P);
    const int high = model.add("hi_" + net, 0, P);
    reach[net] = {low, high};
    wire_length.push_back({1, high});
    wire_length.push_back({-1, low});
    model.constrain("order_" + net, {{1, low}, {-1, high}}, '<', 0);
    std::vector<Term> one;
    const int none = model.binary(track_variable(net, 0));
    track[net][0] = none;
    one.push_back({1, none});
    for (const tpl::SignalTrack& st : tpl::kSignalTracks) {
      const int v = model.binary(track_variable(net, st.track));
      track[net][st.track] = v;
      one.push_back({1, v});
    }
    model.constrain("trackone_" + net, one, '=', 1);
    model.constrain("tracknone_" + net, {{1, high}, {-1, low}, {M, none}}, '<', M);

    for (int p = 0; p <= P; ++p) {
      std::vector<int> here;  // pieces of the net at this position
      if (p % 2 == 0)
        for (int t = 0; t < 4; ++t)
          if (int v = z(net, t, p / 2); v >= 0) here.push_back(v);
      const auto pad_it = pad.find({net, p});
      if (here.empty() && pad_it == pad.end()) continue;
      const int used = model.binary("u_" + net + "_p" + num(p));
      std::vector<Term> upper{{1, used}};
      for (int v : here) {
        model.constrain("use_" + net + "_p" + num(p) + "_" + model.name(v), {{1, used}, {-1, v}}, '>', 0);
        upper.push_back({-1, v});
      }
      if (pad_it != pad.end()) {
        model.constrain("usepad_" + net + "_p" + num(p), {{1, used}, {-1, pad_it->second}}, '>', 0);
        upper.push_back({-1, pad_it->second});
      }
      model.constrain("useup_" + net + "_p" + num(p), upper, '<', 0);
      model.constrain("reach_l_" + net + "_p" + num(p), {{1, low}, {M, used}}, '<', p + M);
      model.constrain("reach_r_" + net + "_p" + num(p), {{1, high}, {-p, used}}, '>', 0);

      // The piece at this position must reach the net's track with li1
      for (const tpl::SignalTrack& st : tpl::kSignalTracks) {
        std::vector<Term> below, above;
        if (p % 2 == 0)
          for (int t = 0; t < 4; ++t)
            if (int v = z(net, t, p / 2); v >= 0) {
              if (t <= st.tier_low) below.push_back({1, v});
              if (t >= st.tier_high) above.push_back({1, v});
            }
        if (st.track == tpl::kChannelTrack) {
          // A column of tier 1 or 2 reaches into the channel, as does a pad
          below.clear();
          if (p % 2 == 0) {
            for (int t : {1, 2})
              if (int v = z(net, t, p / 2); v >= 0) below.push_back({1, v});
            if (auto crossing = cross.find({net, p / 2}); crossing != cross.end()) below.push_back({1, crossing->second});
          }
          if (pad_it != pad.end()) below.push_back({1, pad_it->second});
          above = below;
        }
        const int on = track[net][st.track];
        // on + used - 1 <= sum(below) and <= sum(above)
        for (auto* side : {&below, &above}) {
          std::vector<Term> terms{{1, on}, {1, used}};
          for (const Term& term : *side) terms.push_back({-1, term.variable});
          model.constrain("reach_" + std::string(side == &below ? "b_" : "a_") + net + "_p" + num(p) + "_k" +
                              num(st.track),
                          terms, '<', 1);
        }
      }
    }
  }
  // Contact columns that reach into the channel: those that cross it, and those
  // of tiers 1 and 2 whose net takes the channel track
  std::map<std::pair<std::string, int>, int> channel;
  for (const std::string& net : shape.signal_nets)
    for (int b = 1; b <= B; ++b) {
      std::vector<int> sources;
      for (int t : {1, 2})
        if (int v = z(net, t, b); v >= 0) sources.push_back(v);
      const auto crossing = cross.find({net, b});
      if (sources.empty() && crossing == cross.end()) continue;
      const int v = model.binary("chan_" + net + "_b" + num(b));
      channel[{net, b}] = v;
      if (crossing != cross.end())
        model.constrain("chan_x_" + net + "_b" + num(b), {{1, v}, {-1, crossing->second}}, '>', 0);
      for (int source : sources)
        model.constrain("chan_t_" + net + "_b" + num(b) + "_" + model.name(source),
                        {{1, v}, {-1, source}, {-1, track[net][tpl::kChannelTrack]}}, '>', -1);
    }
  // Pads keep li.3 from other nets' columns in the channel
  for (const auto& [key, p_var] : pad) {
    const auto& [gate, p] = key;
    for (const auto& [ckey, c_var] : channel) {
      const auto& [net, b] = ckey;
      const int distance = std::abs(p - 2 * b);
      if (distance == 0 && net != gate)
        model.constrain(join({"padshort", gate, net, "p" + num(p), "b" + num(b)}), {{1, p_var}, {1, c_var}}, '<', 1);
      if (distance > 0 && distance < tpl::kPadToColumn)
        model.constrain(join({"padspace", gate, net, "p" + num(p), "b" + num(b)}), {{1, p_var}, {1, c_var}}, '<', 1);
    }
  }

  // Two nets on one track keep m1.2 apart
  for (std::size_t i = 0; i < shape.signal_nets.size(); ++i)
    for (std::size_t k = i + 1; k < shape.signal_nets.size(); ++k) {
      const std::string& n = shape.signal_nets[i];
      const std::string& m = shape.signal_nets[k];
      const int order = model.binary("q_" + n + "_" + m);
      const int gap = tpl::kTrackSeparation;
      for (const tpl::SignalTrack& st : tpl::kSignalTracks) {
        const int a = track[n][st.track], b = track[m][st.track];
        const std::string suffix = n + "_" + m + "_k" + num(st.track);
        // hi_n + gap <= lo_m + M (1 - order) + M (2 - a - b)
        model.constrain("ontrack_a_" + suffix,
                        {{1, reach[n].second}, {-1, reach[m].first}, {M, order}, {M, a}, {M, b}}, '<', 3 * M - gap);
        // hi_m + gap <= lo_n + M order + M (2 - a - b)
        model.constrain("ontrack_b_" + suffix,
                        {{1, reach[m].second}, {-1, reach[n].first}, {-M, order}, {M, a}, {M, b}}, '<', 2 * M - gap);
      }
    }

  // Objective: width, then islands, then wire, then a tie-break in CDL order
  std::vector<std::vector<Term>> digits;
  for (const cdl::Device& device : cell.devices) {
    std::vector<Term> code;
    for (const auto& [key, v] : x[device.name]) {
      const auto& [t, j, f] = key;
      code.push_back({((t % 2) * J + (j - 1)) * 2 + f, v});
    }
    digits.push_back(code);
  }
  for (const std::string& gate : shape.gate_nets) {
    std::vector<Term> code;
    for (int p = 2; p <= P - 2; ++p) code.push_back({p - 2, pad[{gate, p}]});
    digits.push_back(code);
  }
  for (const std::string& net : shape.signal_nets) {
    std::vector<Term> code;
    int index = 0;
    for (const auto& [k, v] : track[net]) code.push_back({index++, v});
    digits.push_back(code);
  }
  std::vector<Term> wire = wire_length;
  wire.insert(wire.end(), bar_length.begin(), bar_length.end());
  std::vector<std::vector<Term>> levels{{{1, width}}, islands, wire};
  levels.insert(levels.end(), digits.begin(), digits.end());
  model.minimize(levels);
  return model;
}

}  // namespace wc::place
