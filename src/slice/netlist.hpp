// CDL of the slices and the block, written from the slice descriptions by code
// apart from the layout writer, so LVS holds one against the other.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "slice/slice.hpp"

namespace wc::slice {

// .subckt of one slice over its leaf cells
std::string slice_netlist(const Description& description, const std::map<std::string, Leaf>& leaves,
                          const std::string& command);

// .subckt of a block: one slice a bit, each chosen by its sense, restoring and
// carry-in edge (odd bits at the top), then the driver slice where one is given
std::string block_netlist(const std::string& name, const std::vector<BitRole>& roles,
                          const std::vector<Description>& descriptions, const std::string& command);

}  // namespace wc::slice
