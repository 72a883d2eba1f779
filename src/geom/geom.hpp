// Geometry core: database-unit rectangles, the kit's Magic layers, the rule table
// and a byte-stable .mag writer.
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace wc::geom {

// Magic database unit under "magscale 1 2" is 5 nm.
using Coord = std::int64_t;
constexpr Coord kUnitsPerMicron = 200;

// Converts a value in um to database units, refusing values off the 5 nm grid.
Coord microns(double value);

// Kit Magic layer names used by the generator.
namespace layer {
inline constexpr const char* ndiff = "ndiff";
inline constexpr const char* pdiff = "pdiff";
inline constexpr const char* nmos = "nmos";
inline constexpr const char* pmos = "pmos";
inline constexpr const char* pmoshvt = "pmoshvt";
inline constexpr const char* ndiffc = "ndiffc";
inline constexpr const char* pdiffc = "pdiffc";
inline constexpr const char* psubdiff = "psubdiff";
inline constexpr const char* nsubdiff = "nsubdiff";
inline constexpr const char* psubdiffcont = "psubdiffcont";
inline constexpr const char* nsubdiffcont = "nsubdiffcont";
inline constexpr const char* poly = "poly";
inline constexpr const char* polycont = "polycont";
inline constexpr const char* locali = "locali";
inline constexpr const char* viali = "viali";
inline constexpr const char* metal1 = "metal1";
inline constexpr const char* via1 = "via1";
inline constexpr const char* metal2 = "metal2";
inline constexpr const char* via2 = "via2";
inline constexpr const char* metal3 = "metal3";
inline constexpr const char* nwell = "nwell";
inline constexpr const char* pwell = "pwell";
}  // namespace layer

// Implant masks that a .mag carries as MASKHINTS_ properties. Magic derives
// nsdm and psdm from the diffusions and adds these rectangles to them in the GDS.
namespace mask {
inline constexpr const char* nsdm = "NSDM";
inline constexpr const char* psdm = "PSDM";
}  // namespace mask

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool valid() const { return x1 > x0 && y1 > y0; }
  bool operator<(const Rect& other) const;
  bool operator==(const Rect& other) const;
};

// Edge-to-edge distance, 0 when the rectangles touch or overlap.
Coord spacing(const Rect& a, const Rect& b);
bool overlaps_or_touches(const Rect& a, const Rect& b);
// Overlap of positive area; rectangles that only touch do not overlap.
bool overlaps(const Rect& a, const Rect& b);
// True when inner lies wholly within outer, edges included.
bool contains(const Rect& outer, const Rect& inner);

// One value of the kit's design rules, in database units, with its rule name.
struct Rule {
  std::string name;
  Coord value;
  std::string about;
};

// The kit's rules that the template and the placer use. Names follow the
// SKY130 periphery rules as Magic's sky130A tech file or, for the
// implants, the kit's KLayout deck quotes them.
class Rules {
 public:
  static const Rules& kit();
  Coord operator[](const std::string& name) const;
  const std::vector<Rule>& all() const { return rules_; }
  // Copy with one value changed, for tests of a check against its limit.
  Rules with(const std::string& name, Coord value) const;

 private:
  std::vector<Rule> rules_;
};

struct Label {
  std::string layer;
  Rect box;
  std::string text;
  int port = 0;            // 0: not a port
  std::string use;         // signal, power, ground
  std::string direction;   // input, output, inout
  bool abutment = false;
};

// A placed subcell: Magic's transform (x' = a x + b y + c, y' = d x + e y + f)
// and the subcell's box in its own coordinates.
struct Use {
  std::string cell, instance;
  Coord a = 1, b = 0, c = 0, d = 0, e = 1, f = 0;
  Rect box;
  Rect place(const Rect& r) const;  // a rectangle of the subcell in this cell
};

// A Magic cell: painted rectangles by layer, subcells, labels and properties.
class MagCell {
 public:
  explicit MagCell(std::string name) : name_(std::move(name)) {}
  void paint(const std::string& layer, const Rect& box);
  void label(const Label& label) { labels_.push_back(label); }
  void use(const Use& use);
  // Refuses a MASKHINTS_ key, whose rectangles come from mask_hint.
  void property(const std::string& key, const std::string& value);
  void mask_hint(const std::string& mask, const Rect& box);
  const std::string& name() const { return name_; }
  const std::map<std::string, std::vector<Rect>>& layers() const { return layers_; }
  const std::vector<Label>& labels() const { return labels_; }
  const std::vector<Use>& uses() const { return uses_; }
  const std::map<std::string, std::vector<Rect>>& mask_hints() const { return mask_hints_; }
  // Writes .mag text; the timestamp is fixed so a rebuild is byte-equal.
  std::string text() const;

 private:
  std::string name_;
  std::map<std::string, std::vector<Rect>> layers_;
  std::vector<Label> labels_;
  std::vector<Use> uses_;
  std::map<std::string, std::string> properties_;
  std::map<std::string, std::vector<Rect>> mask_hints_;
};

void write_file(const std::string& path, const std::string& text);

}  // namespace wc::geom
