// The placer model of one cell: tier, column and flip of each device, shared
// diffusion, li1 of each contact column, poly contacts in the channel and one
// met1 track a net, within a search bound on the width.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "place/linear.hpp"

namespace wc::place {

// Sizes and the nets of one cell as the model sees them.
struct Shape {
  int sites = 0;      // search bound on the width
  int columns = 0;    // device columns 1 .. columns
  int positions = 0;  // half-site positions 0 .. positions
  std::vector<std::string> diffusion_nets;  // drain and source nets
  std::vector<std::string> gate_nets;
  std::vector<std::string> signal_nets;     // nets that may need a track
  std::vector<std::string> input_gates;     // gate nets that are input pins
};

Shape shape_of(const cdl::Cell& cell, int sites);

// Narrowest width that the device columns and gate pads allow, in sites
int lower_bound(const cdl::Cell& cell);

// Widest search bound and claimed width that the generator takes, in sites
inline constexpr int kMostSites = 999;

// Tiers a device may take: 0 and 1 for nfets, 2 and 3 for pfets.
std::vector<int> tiers_of(const cdl::Device& device);

// Nets at the left and right contact columns of a device for a flip.
std::string left_net(const cdl::Device& device, int flip);
std::string right_net(const cdl::Device& device, int flip);

// Net names as they stand in variable names. Neither writer takes '#', which
// Magic's extraction puts in net names, so it becomes kHashSymbol.
inline constexpr const char* kHashSymbol = "_hash";
std::string net_symbol(const std::string& net);

// Variable names that the solution reader decodes and the checker reads.
std::string device_variable(const std::string& device, int tier, int column, int flip);
std::string pad_variable(const std::string& net, int position);
std::string track_variable(const std::string& net, int track);
std::string column_variable(const std::string& net, int boundary, int segment);
std::string dogleg_variable(const std::string& net, int boundary);
inline const char* kWidthVariable = "width";

// The model with its width held within a search bound of the given sites
LinearModel build(const cdl::Cell& cell, int sites);

}  // namespace wc::place
