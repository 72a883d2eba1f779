#include "le/effort.hpp"

#include <cmath>
#include <stdexcept>

#include "le/number.hpp"

namespace wc::le {

namespace {

bool finite_positive(double value) { return std::isfinite(value) && value > 0; }

}  // namespace

PathSizing size_path(const std::vector<Stage>& stages, double input_capacitance, double load_capacitance) {
  if (stages.empty()) throw std::invalid_argument("path sizing: a path needs at least one stage");
  if (!finite_positive(input_capacitance))
    throw std::invalid_argument("path sizing: the input capacitance " + number(input_capacitance) + " is not positive");
  if (!finite_positive(load_capacitance))
    throw std::invalid_argument("path sizing: the load capacitance " + number(load_capacitance) + " is not positive");
  PathSizing sizing;
  sizing.path_logical_effort = 1;
  sizing.path_branching_effort = 1;
  for (std::size_t i = 0; i < stages.size(); ++i) {
    const Stage& stage = stages[i];
    const std::string which = "path sizing: stage " + std::to_string(i + 1) + " ";
    if (!finite_positive(stage.logical_effort))
      throw std::invalid_argument(which + "has logical effort " + number(stage.logical_effort) + ", not above 0");
    if (!std::isfinite(stage.parasitic_delay) || stage.parasitic_delay < 0)
      throw std::invalid_argument(which + "has parasitic delay " + number(stage.parasitic_delay) + ", below 0");
    if (!std::isfinite(stage.branching_effort) || stage.branching_effort < 1)
      throw std::invalid_argument(which + "has branching effort " + number(stage.branching_effort) + ", below 1");
    sizing.path_logical_effort *= stage.logical_effort;
    sizing.path_branching_effort *= stage.branching_effort;
    sizing.parasitic_delay += stage.parasitic_delay;
  }
  sizing.path_electrical_effort = load_capacitance / input_capacitance;
  if (sizing.path_electrical_effort < 1)
    throw std::invalid_argument("path sizing: H = " + number(sizing.path_electrical_effort) +
                                " is below 1; the load is smaller than the path's input");

  // Path effort and the optimum stage effort
  const double count = static_cast<double>(stages.size());
  sizing.path_effort = sizing.path_logical_effort * sizing.path_electrical_effort * sizing.path_branching_effort;
  sizing.stage_effort = std::pow(sizing.path_effort, 1 / count);
  sizing.delay = count * sizing.stage_effort + sizing.parasitic_delay;

  // Sizes backward from the load
  sizing.input_capacitances.assign(stages.size(), 0);
  sizing.input_capacitances[0] = input_capacitance;
  double driven = load_capacitance;
  for (std::size_t i = stages.size(); i-- > 1;) {
    driven = stages[i].logical_effort * stages[i].branching_effort * driven / sizing.stage_effort;
    sizing.input_capacitances[i] = driven;
  }

  // The first stage's effort must come out at f_opt
  sizing.first_stage_effort = stages[0].logical_effort * stages[0].branching_effort * driven / input_capacitance;
  if (std::fabs(sizing.first_stage_effort - sizing.stage_effort) > 1e-9 * sizing.stage_effort)
    throw std::logic_error("path sizing: the first stage's effort " + number(sizing.first_stage_effort) +
                           " differs from f_opt " + number(sizing.stage_effort));
  return sizing;
}

std::size_t least_delay(const std::vector<Candidate>& candidates) {
  if (candidates.empty()) throw std::invalid_argument("least delay: no candidates");
  std::size_t best = 0;
  for (std::size_t i = 0; i < candidates.size(); ++i) {
    if (!std::isfinite(candidates[i].delay) || candidates[i].delay < 0)
      throw std::invalid_argument("least delay: candidate " + std::to_string(candidates[i].value) + " has delay " +
                                  number(candidates[i].delay));
    if (candidates[i].delay < candidates[best].delay * (1 - kTie)) best = i;
  }
  return best;
}

double optimum_taper(double parasitic_inverter) {
  if (!std::isfinite(parasitic_inverter) || parasitic_inverter < 0 || parasitic_inverter > kMostParasitic)
    throw std::invalid_argument("tapered buffer: p_inv = " + number(parasitic_inverter) + " is outside 0 to " +
                                number(kMostParasitic));
  // h ln h - h - p_inv rises for h above 1, from -1 - p_inv at h = 1
  const auto residual = [&](double h) { return h * std::log(h) - h - parasitic_inverter; };
  double low = 1;
  double high = std::exp(1.0) * (1 + parasitic_inverter) + 1;
  for (int step = 0; step < 200; ++step) {
    const double middle = (low + high) / 2;
    (residual(middle) < 0 ? low : high) = middle;
  }
  return (low + high) / 2;
}

std::string parity_name(Parity parity) {
  switch (parity) {
    case Parity::any:
      return "any";
    case Parity::even:
      return "even";
    case Parity::odd:
      return "odd";
  }
  return "unknown";
}

Taper taper(double electrical_effort, double logical_effort, double parasitic_delay, Parity parity) {
  if (!std::isfinite(electrical_effort) || electrical_effort < 1 || electrical_effort > kMostElectricalEffort)
    throw std::invalid_argument("tapered buffer: H = " + number(electrical_effort) + " is outside 1 to " +
                                number(kMostElectricalEffort));
  if (!finite_positive(logical_effort))
    throw std::invalid_argument("tapered buffer: g = " + number(logical_effort) + " is not positive");
  if (!std::isfinite(parasitic_delay) || parasitic_delay < 0)
    throw std::invalid_argument("tapered buffer: p = " + number(parasitic_delay) + " is below 0");
  Taper result;
  for (int stages = 1; stages <= kMostStages; ++stages) {
    if ((parity == Parity::even && stages % 2 != 0) || (parity == Parity::odd && stages % 2 == 0)) continue;
    const double effort = logical_effort * std::pow(electrical_effort, 1.0 / stages);
    result.candidates.push_back({stages, stages * (effort + parasitic_delay)});
  }
  const Candidate& best = result.candidates[least_delay(result.candidates)];
  result.stages = best.value;
  result.delay = best.delay;
  result.stage_effort = logical_effort * std::pow(electrical_effort, 1.0 / best.value);
  return result;
}

}  // namespace wc::le
