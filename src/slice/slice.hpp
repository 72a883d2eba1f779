// Bit slices and the block: slice descriptions, the leaf cells' views that a
// slice is drawn from, and the checks that the generators make.
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cdl/cdl.hpp"
#include "geom/geom.hpp"

namespace wc::slice {

using geom::Coord;
using geom::Rect;

// One via stack onto a leaf pin: a column in half sites of the slice and a track.
struct Access {
  std::string instance, pin;
  int column = 0, track = 0;
  int line = 0;
};

// A net of the slice. A port net keeps a met2 pin at its port column; the
// carry nets CI and CO take the carry column instead. A row is the met3 track
// that joins the net's accesses; a net of one access needs none.
struct Net {
  std::string name;
  int port_column = -1;
  int row = -1;
  std::vector<Access> accesses;
  int line = 0;
};

struct Instance {
  std::string name, cell;
  int line = 0;
};

enum class Kind { bit, driver };

struct Description {
  std::string file, name;
  Kind kind = Kind::bit;
  bool complement = false;    // sense of CI
  bool restoring = false;     // an inverter flips the carry inside the slice
  bool carry_in_top = false;  // an odd slice, placed MX, takes CI at its own top edge
  int carry_column = -1;
  std::vector<Instance> cells;
  std::vector<Net> nets;
  bool is_port(const std::string& net) const;
  // Signal ports in the order of the .mag port numbers and the CDL, then VGND and VPWR
  std::vector<std::string> ports() const;
};

inline const char* kCarryIn = "CI";
inline const char* kCarryOut = "CO";

Description read(const std::string& path);
Description parse(const std::string& text, const std::string& file);

// What a slice needs of a leaf cell: its CDL, the pins and obstructions of its
// LEF, and the diffusions of its layout, in the cell's own database units.
struct Leaf {
  cdl::Cell cdl;
  Coord width = 0;
  std::map<std::string, std::vector<std::pair<std::string, Rect>>> pins;  // pin: (LEF layer, rectangle)
  std::vector<std::pair<std::string, Rect>> obstructions;
  std::map<std::string, std::vector<Rect>> diffusions;  // n, p, ntap, ptap
};

// Folders of the leaf views: CDL, Magic layouts and LEF abstracts
struct Views {
  std::string cdl, mag, lef;
};

Leaf read_leaf(const std::string& cell, const Views& views);
std::map<std::string, Leaf> read_leaves(const Description& description, const Views& views);

// Diffusions placed in a slice or a block, with the n-well that holds each.
struct Diffusion {
  std::string kind;  // n, p, ntap, ptap
  Rect box;
  int well = 0;
  std::string where;  // instance path, for messages
};

// The farthest diffusion from a tap of its well (p-diffusion to an n-tap in
// its n-well, n-diffusion to any p-tap), in database units, with the
// diffusion's place. Throws when a diffusion has no tap to reach.
struct TapReach {
  Coord distance = 0;
  std::string where;
};
TapReach farthest_from_tap(const std::vector<Diffusion>& diffusions);

// The template's limit: no diffusion more than 15 um from a tap
constexpr Coord kTapReach = 3000;

// Refuses a layout whose farthest diffusion lies past kTapReach; where names it.
void check_tap_reach(const std::vector<Diffusion>& diffusions, const std::string& where);

// Inversions on the carry from CI to CO through the slice's wiring. Throws
// when CO is not reached, when two paths differ, or when the carry passes a
// cell whose sense the generator does not know.
int carry_inversions(const Description& description, const std::map<std::string, Leaf>& leaves);

// Each bit's role from the carry path file's slice lines, the first BITS of them
// (all when BITS is 0)
struct BitRole {
  bool complement = false;
  bool restoring = false;
};
std::vector<BitRole> read_carry_path(const std::string& path, int bits = 0);

// Checks of one slice against its leaves, apart from drawing: instances and
// pins, each leaf signal pin on exactly one net, a tap present, and the
// inversions matching the stated restoring. Throws on the first fault.
void check(const Description& description, const std::map<std::string, Leaf>& leaves, const std::string& tap);

}  // namespace wc::slice
