#include "slice/slice.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

#include "geom/cell_template.hpp"

namespace wc::slice {

namespace tpl = geom::cell_template;
using cdl::Error;

bool Description::is_port(const std::string& net) const {
  for (const Net& n : nets)
    if (n.name == net) return n.port_column >= 0 || n.name == kCarryIn || n.name == kCarryOut;
  return false;
}

std::vector<std::string> Description::ports() const {
  std::vector<std::string> names;
  for (const Net& n : nets)
    if (is_port(n.name)) names.push_back(n.name);
  std::sort(names.begin(), names.end());
  names.push_back("VGND");
  names.push_back("VPWR");
  return names;
}

namespace {

std::string read_text(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw Error(path, 0, "cannot read the file");
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line.substr(0, line.find('#')));
  std::vector<std::string> result;
  for (std::string word; in >> word;) result.push_back(word);
  return result;
}

// A whole number from min to max, or a fault of the line
int whole(const std::string& text, int min, int max, const std::string& file, int line, const std::string& what) {
  if (text.empty() || text.size() > 4 || text.find_first_not_of("0123456789") != std::string::npos)
    throw Error(file, line, what + " '" + text + "' is not a whole number");
  const int value = std::stoi(text);
  if (value < min || value > max)
    throw Error(file, line, what + " " + text + " is outside " + std::to_string(min) + " to " + std::to_string(max));
  return value;
}

bool choice(const std::string& text, const std::string& yes, const std::string& no, const std::string& file,
            int line, const std::string& key) {
  if (text == yes) return true;
  if (text == no) return false;
  throw Error(file, line, key + " is " + yes + " or " + no + ", not '" + text + "'");
}

// INST.PIN@COLUMN/TRACK
Access access(const std::string& text, const std::string& file, int line) {
  const std::size_t dot = text.find('.'), at = text.find('@'), slash = text.find('/');
  if (dot == std::string::npos || at == std::string::npos || slash == std::string::npos || !(dot < at && at < slash) ||
      dot == 0 || at == dot + 1)
    throw Error(file, line, "garbled access '" + text + "', not INSTANCE.PIN@COLUMN/TRACK");
  Access a;
  a.instance = text.substr(0, dot);
  a.pin = text.substr(dot + 1, at - dot - 1);
  a.column = whole(text.substr(at + 1, slash - at - 1), 0, 9999, file, line, "column");
  a.track = whole(text.substr(slash + 1), 0, tpl::kTracks - 1, file, line, "track");
  a.line = line;
  return a;
}

}  // namespace

Description parse(const std::string& text, const std::string& file) {
  Description d;
  d.file = file;
  std::set<std::string> seen;
  std::istringstream in(text);
  int number = 0;
  for (std::string line; std::getline(in, line);) {
    ++number;
    const std::vector<std::string> w = words(line);
    if (w.empty()) continue;
    const std::string& key = w[0];
    const bool once = key != "cell" && key != "net";
    if (once && !seen.insert(key).second) throw Error(file, number, "key " + key + " given twice");
    auto one = [&]() -> const std::string& {
      if (w.size() != 2) throw Error(file, number, key + " takes one value");
      return w[1];
    };
    if (key == "slice") {
      d.name = one();
    } else if (key == "kind") {
      d.kind = choice(one(), "driver", "bit", file, number, key) ? Kind::driver : Kind::bit;
    } else if (key == "sense") {
      d.complement = choice(one(), "complement", "true", file, number, key);
    } else if (key == "restoring") {
      d.restoring = choice(one(), "yes", "no", file, number, key);
    } else if (key == "carry_in") {
      d.carry_in_top = choice(one(), "top", "bottom", file, number, key);
    } else if (key == "carry_column") {
      d.carry_column = whole(one(), 0, 9999, file, number, "carry column");
    } else if (key == "cell") {
      if (w.size() != 3) throw Error(file, number, "cell takes an instance name and a cell name");
      for (const Instance& i : d.cells)
        if (i.name == w[1]) throw Error(file, number, "instance " + w[1] + " given twice");
      d.cells.push_back({w[1], w[2], number});
    } else if (key == "net") {
      if (w.size() < 3) throw Error(file, number, "net takes a name and its accesses");
      Net net;
      net.name = w[1];
      net.line = number;
      for (const Net& n : d.nets)
        if (n.name == net.name) throw Error(file, number, "net " + net.name + " given twice");
      for (std::size_t i = 2; i < w.size(); ++i) {
        if (w[i] == "port" || w[i] == "row") {
          if (i + 1 >= w.size()) throw Error(file, number, w[i] + " takes a value");
          int& value = w[i] == "port" ? net.port_column : net.row;
          if (value >= 0) throw Error(file, number, w[i] + " given twice");
          value = w[i] == "port" ? whole(w[i + 1], 0, 9999, file, number, "port column")
                                 : whole(w[i + 1], 1, tpl::kTracks - 2, file, number, "row");
          ++i;
        } else {
          net.accesses.push_back(access(w[i], file, number));
        }
      }
      if (net.accesses.empty()) throw Error(file, number, "net " + net.name + " has no access");
      d.nets.push_back(net);
    } else {
      throw Error(file, number, "unknown key '" + key + "'");
    }
  }
  for (const char* key : {"slice", "kind", "sense", "restoring", "carry_in", "carry_column"})
    if (!seen.count(key)) throw Error(file, 0, std::string("missing key ") + key);
  if (d.cells.empty()) throw Error(file, 0, "the slice holds no cells");
  for (const char* carry : {kCarryIn, kCarryOut}) {
    bool found = false;
    for (const Net& n : d.nets) found = found || n.name == carry;
    if (!found) throw Error(file, 0, std::string("the slice has no net ") + carry);
  }
  for (const Net& n : d.nets) {
    const bool carry = n.name == kCarryIn || n.name == kCarryOut;
    if (carry && n.port_column >= 0)
      throw Error(file, n.line, "the carry net " + n.name + " takes the carry column, not a port column");
    if (n.port_column >= 0 && n.port_column % 2 == 0)
      throw Error(file, n.line, "port column " + std::to_string(n.port_column) +
                                    " of " + n.name + " is a site edge; a met2 pin stands on a site centre");
    if (cdl::is_supply(n.name)) throw Error(file, n.line, "net " + n.name + " is a supply; the rails join it");
  }
  return d;
}

Description read(const std::string& path) { return parse(read_text(path), path); }

namespace {

// LEF figures in um to database units, refusing values off the grid
Coord lef_units(const std::string& text, const std::string& file, int line) {
  try {
    std::size_t used = 0;
    const double value = std::stod(text, &used);
    if (used != text.size()) throw std::invalid_argument(text);
    return geom::microns(value);
  } catch (const std::exception&) {
    throw Error(file, line, "garbled LEF figure '" + text + "'");
  }
}

void read_lef(const std::string& path, const std::string& cell, Leaf& leaf) {
  std::istringstream in(read_text(path));
  std::string pin, layer;
  bool in_macro = false, in_obstruction = false, sized = false;
  int number = 0;
  for (std::string line; std::getline(in, line);) {
    ++number;
    const std::vector<std::string> w = words(line);
    if (w.empty()) continue;
    if (w[0] == "MACRO") {
      if (w.size() != 2 || w[1] != cell) throw Error(path, number, "the LEF describes " + line + ", not " + cell);
      in_macro = true;
    } else if (!in_macro) {
      continue;
    } else if (w[0] == "SIZE") {
      if (w.size() != 5 || w[2] != "BY") throw Error(path, number, "garbled SIZE line");
      leaf.width = lef_units(w[1], path, number);
      if (lef_units(w[3], path, number) != tpl::kHeight)
        throw Error(path, number, cell + " is not " + std::to_string(tpl::kHeight) + " units tall");
      sized = true;
    } else if (w[0] == "PIN" && w.size() == 2) {
      pin = w[1];
    } else if (w[0] == "OBS") {
      in_obstruction = true;
    } else if (w[0] == "LAYER" && w.size() >= 2) {
      layer = w[1];
    } else if (w[0] == "RECT") {
      if (w.size() != 6 || w[5] != ";") throw Error(path, number, "garbled RECT line");
      const Rect box{lef_units(w[1], path, number), lef_units(w[2], path, number), lef_units(w[3], path, number),
                     lef_units(w[4], path, number)};
      if (!box.valid()) throw Error(path, number, "empty RECT");
      if (in_obstruction)
        leaf.obstructions.push_back({layer, box});
      else if (!pin.empty())
        leaf.pins[pin].push_back({layer, box});
      else
        throw Error(path, number, "RECT outside a pin or obstruction");
    } else if (w[0] == "END" && w.size() == 2 && w[1] == pin) {
      pin.clear();
    } else if (w[0] == "END" && w.size() == 1 && in_obstruction) {
      in_obstruction = false;
    } else if (w[0] == "END" && w.size() == 2 && w[1] == cell) {
      in_macro = false;
      if (!sized) throw Error(path, number, cell + " has no SIZE");
      return;
    }
  }
  throw Error(path, 0, "no whole MACRO " + cell);
}

// Diffusions of a Magic layout, by kind
void read_diffusions(const std::string& path, Leaf& leaf) {
  static const std::map<std::string, std::string> kinds{
      {"ndiff", "n"},       {"ndiffc", "n"},          {"nmos", "n"},    {"pdiff", "p"},
      {"pdiffc", "p"},      {"pmos", "p"},            {"pmoshvt", "p"}, {"nsubdiff", "ntap"},
      {"nsubdiffcont", "ntap"}, {"psubdiff", "ptap"}, {"psubdiffcont", "ptap"}};
  std::istringstream in(read_text(path));
  std::string kind;
  bool whole = false;
  int number = 0;
  for (std::string line; std::getline(in, line);) {
    ++number;
    if (line.rfind("<< ", 0) == 0) {
      const std::string section = line.substr(3, line.size() > 6 ? line.size() - 6 : 0);
      const auto found = kinds.find(section);
      kind = found == kinds.end() ? "" : found->second;
      whole = whole || section == "end";
    } else if (line.rfind("rect ", 0) == 0 && !kind.empty()) {
      std::istringstream values(line.substr(5));
      Rect box;
      std::string rest;
      if (!(values >> box.x0 >> box.y0 >> box.x1 >> box.y1) || (values >> rest) || !box.valid())
        throw Error(path, number, "garbled rect line");
      leaf.diffusions[kind].push_back(box);
    }
  }
  if (!whole) throw Error(path, 0, "the layout has no << end >> line");
}

}  // namespace

Leaf read_leaf(const std::string& cell, const Views& views) {
  Leaf leaf;
  leaf.cdl = cdl::read(views.cdl + "/" + cell + ".cdl");
  if (leaf.cdl.name != cell) throw Error(leaf.cdl.file, 0, "the CDL holds " + leaf.cdl.name + ", not " + cell);
  read_lef(views.lef + "/" + cell + ".lef", cell, leaf);
  read_diffusions(views.mag + "/" + cell + ".mag", leaf);
  return leaf;
}

std::map<std::string, Leaf> read_leaves(const Description& description, const Views& views) {
  std::map<std::string, Leaf> leaves;
  for (const Instance& i : description.cells)
    if (!leaves.count(i.cell)) leaves.emplace(i.cell, read_leaf(i.cell, views));
  return leaves;
}

namespace {

// Distance between two rectangles, Euclidean past their corners
double distance(const Rect& a, const Rect& b) {
  const double dx = static_cast<double>(std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1}));
  const double dy = static_cast<double>(std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1}));
  return std::sqrt(dx * dx + dy * dy);
}

}  // namespace

TapReach farthest_from_tap(const std::vector<Diffusion>& diffusions) {
  TapReach worst;
  bool any = false;
  for (const Diffusion& d : diffusions) {
    if (d.kind != "n" && d.kind != "p") continue;
    const std::string tap = d.kind == "p" ? "ntap" : "ptap";
    double nearest = -1;
    for (const Diffusion& t : diffusions) {
      if (t.kind != tap || (d.kind == "p" && t.well != d.well)) continue;
      const double gap = distance(d.box, t.box);
      if (nearest < 0 || gap < nearest) nearest = gap;
    }
    if (nearest < 0)
      throw std::runtime_error("the " + d.kind + "-diffusion of " + d.where + " has no " + tap +
                               (d.kind == "p" ? " in its n-well" : ""));
    const Coord reach = static_cast<Coord>(std::ceil(nearest));
    if (!any || reach > worst.distance) worst = {reach, d.where};
    any = true;
  }
  if (!any) throw std::runtime_error("no diffusion to measure from a tap");
  return worst;
}

void check_tap_reach(const std::vector<Diffusion>& diffusions, const std::string& where) {
  const TapReach reach = farthest_from_tap(diffusions);
  if (reach.distance > kTapReach)
    throw std::runtime_error(where + ": a diffusion of " + reach.where + " is " + std::to_string(reach.distance) +
                             " units from a tap of its well, past the template's " + std::to_string(kTapReach));
}

namespace {

// Carry-path cells by their sense from an input to the output
struct Hop {
  std::string input, output;
  bool inverts;
};
const std::map<std::string, std::vector<Hop>>& carry_cells() {
  static const std::map<std::string, std::vector<Hop>> cells{
      {"wc_inv_2", {{"A", "Y", true}}},
      {"wc_cmux_tg", {{"CI", "Y", false}, {"A", "Y", false}}},
  };
  return cells;
}

const Net* net_named(const Description& d, const std::string& name) {
  for (const Net& n : d.nets)
    if (n.name == name) return &n;
  return nullptr;
}

}  // namespace

int carry_inversions(const Description& d, const std::map<std::string, Leaf>& leaves) {
  std::map<std::string, std::string> cell_of;
  for (const Instance& i : d.cells) cell_of[i.name] = i.cell;
  // Net of each instance pin
  std::map<std::pair<std::string, std::string>, std::string> net_of;
  for (const Net& n : d.nets)
    for (const Access& a : n.accesses) net_of[{a.instance, a.pin}] = n.name;

  std::set<int> parities;
  std::set<std::string> visiting;
  std::function<void(const std::string&, int)> walk = [&](const std::string& net, int inversions) {
    if (net == kCarryOut) {
      parities.insert(inversions);
      return;
    }
    if (!visiting.insert(net).second) throw Error(d.file, 0, "the carry runs in a loop through net " + net);
    const Net* n = net_named(d, net);
    for (const Access& a : n->accesses) {
      const std::string& cell = cell_of.at(a.instance);
      if (leaves.at(cell).cdl.direction(a.pin) != cdl::Direction::input) continue;
      const auto known = carry_cells().find(cell);
      if (known == carry_cells().end()) {
        // The sum cells read the carry and end there
        bool reaches = false;
        for (const auto& [pin, _] : leaves.at(cell).pins)
          if (leaves.at(cell).cdl.is_port(pin) && leaves.at(cell).cdl.direction(pin) == cdl::Direction::output) {
            const auto out = net_of.find({a.instance, pin});
            reaches = reaches || (out != net_of.end() && out->second == kCarryOut);
          }
        if (reaches)
          throw Error(d.file, a.line, "the carry passes " + cell + ", whose sense the generator does not know");
        continue;
      }
      for (const Hop& hop : known->second) {
        if (hop.input != a.pin) continue;
        const auto out = net_of.find({a.instance, hop.output});
        if (out == net_of.end()) throw Error(d.file, a.line, a.instance + "." + hop.output + " is on no net");
        walk(out->second, inversions + (hop.inverts ? 1 : 0));
      }
    }
    visiting.erase(net);
  };
  walk(kCarryIn, 0);
  if (parities.empty()) throw Error(d.file, 0, "CO is not reached from CI");
  if (parities.size() > 1) throw Error(d.file, 0, "two carry paths from CI to CO differ in their inversions");
  return *parities.begin();
}

std::vector<BitRole> read_carry_path(const std::string& path, int bits_wanted) {
  std::ifstream file(path);
  if (!file) throw Error(path, 0, "cannot read the file");
  std::vector<BitRole> roles;
  int bits = -1, number = 0;
  for (std::string line; std::getline(file, line);) {
    ++number;
    std::istringstream in(line);
    std::string key;
    in >> key;
    if (key == "bits") {
      std::string rest;
      if (!(in >> bits) || (in >> rest) || bits < 1) throw Error(path, number, "garbled bits line");
    } else if (key == "slice") {
      int bit = -1;
      std::string sense_key, sense, restoring_key, restoring, rest;
      if (!(in >> bit >> sense_key >> sense >> restoring_key >> restoring) || (in >> rest) || sense_key != "sense" ||
          restoring_key != "restoring" || (sense != "true" && sense != "complement") ||
          (restoring != "yes" && restoring != "no"))
        throw Error(path, number, "garbled slice line");
      if (bit != static_cast<int>(roles.size())) throw Error(path, number, "slice " + std::to_string(bit) + " out of order");
      roles.push_back({sense == "complement", restoring == "yes"});
    }
  }
  if (bits < 0) throw Error(path, 0, "no bits line");
  if (static_cast<int>(roles.size()) != bits)
    throw Error(path, 0, std::to_string(roles.size()) + " slice lines for " + std::to_string(bits) + " bits");
  if (bits_wanted < 0 || bits_wanted > bits)
    throw Error(path, 0, std::to_string(bits_wanted) + " bits asked of a path of " + std::to_string(bits));
  if (bits_wanted > 0) roles.resize(bits_wanted);
  return roles;
}

void check(const Description& d, const std::map<std::string, Leaf>& leaves, const std::string& tap) {
  std::map<std::string, const Instance*> instances;
  bool tapped = false;
  for (const Instance& i : d.cells) {
    instances[i.name] = &i;
    tapped = tapped || i.cell == tap;
  }
  if (!tapped) throw Error(d.file, 0, d.name + " holds no " + tap);
  // Each access names a pin, and each signal pin is on exactly one net
  std::map<std::pair<std::string, std::string>, std::string> net_of;
  for (const Net& n : d.nets)
    for (const Access& a : n.accesses) {
      const auto i = instances.find(a.instance);
      if (i == instances.end()) throw Error(d.file, a.line, "no instance " + a.instance);
      const Leaf& leaf = leaves.at(i->second->cell);
      if (!leaf.cdl.is_port(a.pin) || cdl::is_supply(a.pin))
        throw Error(d.file, a.line, i->second->cell + " has no signal pin " + a.pin);
      const auto [place, fresh] = net_of.insert({{a.instance, a.pin}, n.name});
      if (!fresh && place->second != n.name)
        throw Error(d.file, a.line, a.instance + "." + a.pin + " is on nets " + place->second + " and " + n.name);
    }
  for (const Instance& i : d.cells)
    for (const std::string& pin : leaves.at(i.cell).cdl.ports)
      if (!cdl::is_supply(pin) && !net_of.count({i.name, pin}))
        throw Error(d.file, i.line, i.name + "." + pin + " is on no net");
  const int inversions = carry_inversions(d, leaves);
  if (d.kind == Kind::bit && inversions != (d.restoring ? 1 : 0))
    throw Error(d.file, 0, "the carry meets " + std::to_string(inversions) + " inversions, but the slice says " +
                               (d.restoring ? "restoring yes" : "restoring no"));
  if (d.kind == Kind::driver && inversions % 2 != 0)
    throw Error(d.file, 0, "the driver inverts the carry (" + std::to_string(inversions) + " inversions)");
}

}  // namespace wc::slice
