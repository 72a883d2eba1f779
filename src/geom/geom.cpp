#include "geom/geom.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace wc::geom {

Coord microns(double value) {
  if (!std::isfinite(value) || std::fabs(value) > 1e6) throw std::invalid_argument("length out of range");
  const double units = value * kUnitsPerMicron;
  const double rounded = std::round(units);
  if (std::fabs(units - rounded) > 1e-6) {
    std::ostringstream message;
    message << value << " um is off the 5 nm grid";
    throw std::invalid_argument(message.str());
  }
  return static_cast<Coord>(rounded);
}

bool Rect::operator<(const Rect& other) const {
  if (y0 != other.y0) return y0 < other.y0;
  if (x0 != other.x0) return x0 < other.x0;
  if (y1 != other.y1) return y1 < other.y1;
  return x1 < other.x1;
}

bool Rect::operator==(const Rect& other) const {
  return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
}

Coord spacing(const Rect& a, const Rect& b) {
  const Coord dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
  const Coord dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
  if (dx == 0) return dy;
  if (dy == 0) return dx;
  // Corner to corner: Euclidean, rounded down so a check errs toward failing.
  return static_cast<Coord>(std::floor(std::sqrt(static_cast<double>(dx * dx + dy * dy))));
}

bool overlaps_or_touches(const Rect& a, const Rect& b) {
  return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
}

bool overlaps(const Rect& a, const Rect& b) { return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1; }

bool contains(const Rect& outer, const Rect& inner) {
  return outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1;
}

const Rules& Rules::kit() {
  static const Rules table = [] {
    Rules r;
    r.rules_ = {
        {"difftap.1", microns(0.15), "diffusion width"},
        {"difftap.2", microns(0.42), "transistor width without areaid.sc"},
        {"difftap.3", microns(0.27), "diffusion to diffusion spacing"},
        {"difftap.8", microns(0.18), "n-well enclosure of p-diffusion"},
        {"difftap.9", microns(0.34), "n-diffusion to n-well spacing"},
        {"difftap.10", microns(0.18), "n-well enclosure of n-tap"},
        {"difftap.11", microns(0.13), "p-tap to n-well spacing"},
        {"poly.1a", microns(0.15), "poly width and gate length"},
        {"poly.2", microns(0.21), "poly to poly spacing"},
        {"poly.4", microns(0.075), "poly to diffusion spacing"},
        {"poly.7", microns(0.25), "diffusion extension past the gate"},
        {"poly.8", microns(0.13), "poly end cap past the diffusion"},
        {"licon.1", microns(0.17), "contact size"},
        {"licon.2", microns(0.17), "contact spacing"},
        {"licon.5a", microns(0.04), "diffusion enclosure of a contact"},
        {"licon.5c", microns(0.06), "diffusion enclosure of a contact in one direction"},
        {"licon.8", microns(0.05), "poly enclosure of a poly contact"},
        {"licon.8a", microns(0.08), "poly enclosure of a poly contact in one direction"},
        {"licon.11", microns(0.055), "diffusion contact to gate spacing"},
        {"licon.14", microns(0.19), "poly contact to diffusion spacing"},
        {"li.1", microns(0.17), "li1 width"},
        {"li.3", microns(0.17), "li1 spacing"},
        {"li.5", microns(0.08), "li1 enclosure of a contact in one direction"},
        {"li.6", 2244, "li1 area in square units (0.0561 um2)"},
        {"ct.1", microns(0.17), "mcon size"},
        {"ct.2", microns(0.19), "mcon spacing"},
        {"m1.1", microns(0.14), "met1 width"},
        {"m1.2", microns(0.14), "met1 spacing"},
        {"m1.4", microns(0.03), "met1 enclosure of mcon"},
        {"m1.5", microns(0.06), "met1 enclosure of mcon in one direction"},
        {"m1.6", 3320, "met1 area in square units (0.083 um2)"},
        {"nsdm.1", microns(0.38), "nsdm spacing"},
        {"nsdm.2", microns(0.38), "nsdm width"},
        {"psdm.1", microns(0.38), "psdm spacing"},
        {"psdm.2", microns(0.38), "psdm width"},
        {"nwell.1", microns(0.84), "n-well width"},
        {"nwell.2a", microns(1.27), "n-well spacing"},
    };
    return r;
  }();
  return table;
}

Coord Rules::operator[](const std::string& name) const {
  for (const Rule& rule : rules_)
    if (rule.name == name) return rule.value;
  throw std::out_of_range("no rule named " + name);
}

Rules Rules::with(const std::string& name, Coord value) const {
  Rules copy = *this;
  for (Rule& rule : copy.rules_)
    if (rule.name == name) {
      rule.value = value;
      return copy;
    }
  throw std::out_of_range("no rule named " + name);
}

void MagCell::paint(const std::string& layer, const Rect& box) {
  if (!box.valid()) throw std::invalid_argument("empty rectangle on " + layer + " in " + name_);
  layers_[layer].push_back(box);
}

Rect Use::place(const Rect& r) const {
  const Coord x0 = a * r.x0 + b * r.y0 + c, y0 = d * r.x0 + e * r.y0 + f;
  const Coord x1 = a * r.x1 + b * r.y1 + c, y1 = d * r.x1 + e * r.y1 + f;
  return {std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)};
}

void MagCell::use(const Use& use) {
  if (!use.box.valid()) throw std::invalid_argument("subcell " + use.instance + " of " + name_ + " has no box");
  for (const Use& other : uses_)
    if (other.instance == use.instance) throw std::invalid_argument("subcell " + use.instance + " placed twice");
  uses_.push_back(use);
}

namespace {

const std::string kMaskHints = "MASKHINTS_";

// Rectangles sorted, without repeats, so a rebuild writes the same text
std::vector<Rect> in_order(const std::vector<Rect>& boxes) {
  std::vector<Rect> sorted = boxes;
  std::sort(sorted.begin(), sorted.end());
  sorted.erase(std::unique(sorted.begin(), sorted.end()), sorted.end());
  return sorted;
}

}  // namespace

void MagCell::property(const std::string& key, const std::string& value) {
  if (key.compare(0, kMaskHints.size(), kMaskHints) == 0)
    throw std::invalid_argument("property " + key + " of " + name_ + " is written from its mask hints");
  properties_[key] = value;
}

void MagCell::mask_hint(const std::string& mask, const Rect& box) {
  if (mask != mask::nsdm && mask != mask::psdm) throw std::invalid_argument("no implant mask " + mask);
  if (!box.valid()) throw std::invalid_argument("empty rectangle on mask " + mask + " in " + name_);
  mask_hints_[mask].push_back(box);
}

std::string MagCell::text() const {
  std::ostringstream out;
  out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n";
  for (const auto& [layer, boxes] : layers_) {
    out << "<< " << layer << " >>\n";
    for (const Rect& r : in_order(boxes)) out << "rect " << r.x0 << ' ' << r.y0 << ' ' << r.x1 << ' ' << r.y1 << '\n';
  }
  for (const Use& u : uses_)
    out << "use " << u.cell << ' ' << u.instance << "\ntimestamp 1\ntransform " << u.a << ' ' << u.b << ' ' << u.c
        << ' ' << u.d << ' ' << u.e << ' ' << u.f << "\nbox " << u.box.x0 << ' ' << u.box.y0 << ' ' << u.box.x1 << ' '
        << u.box.y1 << '\n';
  if (!labels_.empty()) {
    out << "<< labels >>\n";
    for (const Label& l : labels_) {
      out << "flabel " << l.layer << " s " << l.box.x0 << ' ' << l.box.y0 << ' ' << l.box.x1 << ' ' << l.box.y1
          << " 0 FreeSans 200 0 0 0 " << l.text << '\n';
      if (l.port > 0) {
        out << "port " << l.port << " nsew " << l.use;
        if (!l.direction.empty()) out << ' ' << l.direction;
        if (l.abutment) out << " abutment";
        out << '\n';
      }
    }
  }
  // Mask hints: four values a rectangle, as Magic reads them
  std::map<std::string, std::string> properties = properties_;
  for (const auto& [mask, boxes] : mask_hints_) {
    std::string value;
    for (const Rect& r : in_order(boxes)) {
      if (!value.empty()) value += ' ';
      value += std::to_string(r.x0) + ' ' + std::to_string(r.y0) + ' ' + std::to_string(r.x1) + ' ' +
               std::to_string(r.y1);
    }
    properties[kMaskHints + mask] = value;
  }
  out << "<< properties >>\n";
  for (const auto& [key, value] : properties) out << "string " << key << ' ' << value << '\n';
  out << "<< end >>\n";
  return out.str();
}

void write_file(const std::string& path, const std::string& text) {
  std::ofstream file(path, std::ios::binary);
  if (!file) throw std::runtime_error("cannot write " + path);
  file << text;
  if (!file) throw std::runtime_error("failed writing " + path);
}

}  // namespace wc::geom
