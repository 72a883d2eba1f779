// Path sizing by logical effort, after the lecture "Path delay optimization".
// Delays are normalised to the delay unit tau of the lecture, capacitances are
// in any one unit that the caller keeps.
#pragma once

#include <string>
#include <vector>

namespace wc::le {

// One stage of a path: its logical effort g, parasitic delay p and the
// branching effort b at its output, (C on path + C off path) / C on path.
struct Stage {
  double logical_effort = 1;
  double parasitic_delay = 1;
  double branching_effort = 1;
};

// The lecture's path sizing ("Approach for delay optimization").
struct PathSizing {
  double path_logical_effort = 0;     // G
  double path_electrical_effort = 0;  // H
  double path_branching_effort = 0;   // B
  double path_effort = 0;             // F = G H B
  double stage_effort = 0;            // f_opt = F^(1/N)
  double parasitic_delay = 0;         // P
  double delay = 0;                   // D = N f_opt + P
  std::vector<double> input_capacitances;  // each stage's C_in, the first as given
  double first_stage_effort = 0;           // g1 b1 C_in2 / C_in1, from the sizes found backward
};

// Sizes a path backward from its load. Refuses an empty path, a g or a load
// that is not positive, a p below zero, a b below 1 and H below 1.
PathSizing size_path(const std::vector<Stage>& stages, double input_capacitance, double load_capacitance);

// Delays that differ by less than this fraction count as a tie.
constexpr double kTie = 1e-9;

// One candidate of a least-delay choice: its value and its delay.
struct Candidate {
  int value = 0;
  double delay = 0;
};

// Index of the candidate with the least delay. A tie goes to the candidate
// listed first, so the caller lists its candidates in order of preference.
std::size_t least_delay(const std::vector<Candidate>& candidates);

// Optimum stage effort of a tapered inverter chain, the root above 1 of
// ln h = (p_inv + h) / h ("The tapered buffer"). p_inv from 0 to kMostParasitic.
constexpr double kMostParasitic = 10;
double optimum_taper(double parasitic_inverter);

enum class Parity { any, even, odd };

// Inverter chains of 1 to kMostStages stages, for H from 1 to kMostElectricalEffort.
constexpr int kMostStages = 16;
constexpr double kMostElectricalEffort = 1e6;

// Least-delay inverter chain for a path electrical effort H, each stage of
// logical effort g and parasitic delay p. The stage count has the parity asked
// for, and a tie goes to fewer stages, which take less area.
struct Taper {
  int stages = 0;
  double stage_effort = 0;          // f = g H^(1/N)
  double delay = 0;                 // N (f + p)
  std::vector<Candidate> candidates;  // every stage count tried, fewest first
};
Taper taper(double electrical_effort, double logical_effort, double parasitic_delay, Parity parity);

std::string parity_name(Parity parity);

}  // namespace wc::le
