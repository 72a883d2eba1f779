// The chain bench: ngspice decks of the carry chain of wc_carry8 for one k,
// on schematic netlists written from the carry path's parameters, and the
// reader of their logs.
#pragma once

#include <string>
#include <vector>

#include "bench/corners.hpp"
#include "cdl/cdl.hpp"
#include "le/chain.hpp"

namespace wc::bench {

// Diffusion length of a device on each side of its gate, as the template draws it, in um.
constexpr double kDiffusionLength = 0.28;

// The deck of one k at one corner. It prints kK_rise_ps, kK_fall_ps and kK_mean_ps,
// the 50 % delays from CI to CO for CI rising and falling, and their mean.
std::string chain_deck(const le::CarryInputs& inputs, const cdl::Cell& inverter_cell, int interval,
                       const Corner& corner, const std::string& command);

// The figures of one deck's log.
struct ChainDelay {
  int interval = 0;
  double rise = 0;  // ps
  double fall = 0;
  double mean = 0;
};

// Reads the log of one deck. Each of the three figures must stand once, for one k, as a
// positive number, and the mean must be that of rise and fall. An ngspice error line or
// a failed measurement refuses the log.
ChainDelay read_chain_log(const std::string& text, const std::string& file);
ChainDelay read_chain_log_file(const std::string& path);

// The k of least mean delay, a tie going to the larger k, which needs fewer inverters.
int best_interval(const std::vector<ChainDelay>& delays);

// Every k's figures and the best k as "name = number" lines.
std::string summary(const std::vector<ChainDelay>& delays, const std::string& title);

}  // namespace wc::bench
