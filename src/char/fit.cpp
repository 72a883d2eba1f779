#include "char/fit.hpp"

#include <algorithm>
#include <cmath>
#include <optional>
#include <sstream>

#include "cdl/cdl.hpp"
#include "le/number.hpp"

namespace wc::liberty {

namespace {

using cdl::Error;

// A table's index and the grid's agree within this fraction
constexpr double kSameIndex = 1e-6;

bool same(double table, double grid) { return std::fabs(table - grid) <= kSameIndex * std::fabs(grid); }

std::string list(const std::vector<double>& values) {
  std::string text;
  for (const double value : values) text += (text.empty() ? "" : " ") + le::number(value);
  return text;
}

// An index of the grid's list of that key, as char/grid.txt counts them from 0
std::size_t index_in(int index, std::size_t size, const std::string& key) {
  if (index < 0 || static_cast<std::size_t>(index) >= size)
    throw std::runtime_error("the grid's " + key + " " + std::to_string(index) + " lies outside its " +
                             std::to_string(size) + " points");
  return static_cast<std::size_t>(index);
}

// The grid's points that the fit takes, each inside the grid, the loads apart
void check_fit_points(const Grid& grid) {
  if (grid.fit_loads.size() < 2)
    throw std::runtime_error("the fit takes at least two loads, and the grid's fit_loads gives " +
                             std::to_string(grid.fit_loads.size()));
  index_in(grid.fit_slew, grid.slews.size(), "fit_slew");
  index_in(grid.heldout_load, grid.loads.size(), "heldout_load");
  for (std::size_t i = 0; i < grid.fit_loads.size(); ++i) {
    index_in(grid.fit_loads[i], grid.loads.size(), "fit load");
    for (std::size_t j = 0; j < i; ++j)
      if (grid.fit_loads[j] == grid.fit_loads[i])
        throw std::runtime_error("the grid's fit_loads gives load " + std::to_string(grid.fit_loads[i]) + " twice");
    if (grid.fit_loads[i] == grid.heldout_load)
      throw std::runtime_error("the grid's held-out load " + std::to_string(grid.heldout_load) +
                               " is also a fit load");
  }
}

// Least squares of y = g x + p
void fit_line(const std::vector<double>& x, const std::vector<double>& y, EdgeFit& edge) {
  const double n = static_cast<double>(x.size());
  double mean_x = 0, mean_y = 0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    mean_x += x[i] / n;
    mean_y += y[i] / n;
  }
  double sxy = 0, sxx = 0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    sxy += (x[i] - mean_x) * (y[i] - mean_y);
    sxx += (x[i] - mean_x) * (x[i] - mean_x);
  }
  edge.logical_effort = sxy / sxx;
  edge.parasitic_delay = mean_y - edge.logical_effort * mean_x;
}

// One edge of one input: the slowest group's delay at each load in ps, the fit and its held-out error
EdgeFit fit_edge(const std::vector<const Timing*>& timings, bool rise, const Library& library, const Grid& grid,
                 double capacitance_pf, double tau_ps) {
  const std::string table_name = rise ? "cell_rise" : "cell_fall";
  std::vector<std::size_t> loads(grid.fit_loads.begin(), grid.fit_loads.end());
  loads.push_back(static_cast<std::size_t>(grid.heldout_load));
  std::vector<double> slowest(loads.size(), 0);
  for (const Timing* timing : timings) {
    const std::optional<Table>& table = rise ? timing->cell_rise : timing->cell_fall;
    const std::string what = table_name + " of the timing group from " + timing->related_pin +
                             (timing->when.empty() ? "" : " when \"" + timing->when + "\"");
    if (!table)
      throw Error(library.file, timing->line, "the timing group from " + timing->related_pin + " has no " + table_name);
    check_table_indices(*table, library, grid, what);
    for (std::size_t i = 0; i < loads.size(); ++i) {
      const double delay_ps =
          table->at(static_cast<std::size_t>(grid.fit_slew), loads[i]) * library.time_unit_ns * 1000;
      if (!std::isfinite(delay_ps) || !(delay_ps > 0))
        throw Error(table->file, table->line, what + " holds " + le::number(delay_ps) + " ps at slew index " +
                                                  std::to_string(grid.fit_slew) + " and load index " +
                                                  std::to_string(loads[i]) + ", which is not a delay above zero");
      slowest[i] = std::max(slowest[i], delay_ps);
    }
  }
  std::vector<double> efforts, delays;
  for (std::size_t i = 0; i + 1 < loads.size(); ++i) {
    efforts.push_back(grid.loads[loads[i]] / capacitance_pf);
    delays.push_back(slowest[i] / tau_ps);
  }
  EdgeFit edge;
  fit_line(efforts, delays, edge);
  const double held_effort = grid.loads[loads.back()] / capacitance_pf;
  edge.predicted_ps = tau_ps * (edge.logical_effort * held_effort + edge.parasitic_delay);
  edge.table_ps = slowest.back();
  edge.heldout_error_pct = std::fabs(edge.predicted_ps - edge.table_ps) / edge.table_ps * 100;
  return edge;
}

}  // namespace

double InputFit::mean_logical_effort() const { return (rise.logical_effort + fall.logical_effort) / 2; }
double InputFit::mean_parasitic_delay() const { return (rise.parasitic_delay + fall.parasitic_delay) / 2; }
double InputFit::heldout_error_pct() const { return std::max(rise.heldout_error_pct, fall.heldout_error_pct); }

double CellFit::heldout_error_pct() const {
  double worst = 0;
  for (const InputFit& input : inputs) worst = std::max(worst, input.heldout_error_pct());
  return worst;
}

double tau_of(const std::string& text) {
  const std::optional<double> tau = le::finite_number(text);
  if (!tau || !(*tau > 0)) throw std::runtime_error("tau '" + text + "' ps is not a number above zero");
  return *tau;
}

CellFit fit_cell(const Library& library, const std::string& name, const Grid& grid, double tau_ps) {
  if (!std::isfinite(tau_ps) || !(tau_ps > 0))
    throw std::runtime_error("tau " + le::number(tau_ps) + " ps is not above zero");
  check_fit_points(grid);
  const Cell& cell = library.cell(name);
  CellFit fit;
  fit.cell = cell.name;
  for (const Pin& input : cell.pins) {
    if (input.direction != "input") continue;
    bool timed = false;
    for (const Pin& output : cell.pins) {
      std::vector<const Timing*> timings;
      for (const Timing& timing : output.timings)
        if (timing.related_pin == input.name) timings.push_back(&timing);
      if (timings.empty()) continue;
      timed = true;
      if (!input.capacitance || !(*input.capacitance > 0))
        throw Error(library.file, input.line,
                    "pin " + input.name + " of " + cell.name + " has no capacitance above zero");
      const double capacitance_pf = *input.capacitance * library.capacitance_unit_pf;
      InputFit line;
      line.input = input.name;
      line.output = output.name;
      line.groups = timings.size();
      line.rise = fit_edge(timings, true, library, grid, capacitance_pf, tau_ps);
      line.fall = fit_edge(timings, false, library, grid, capacitance_pf, tau_ps);
      fit.inputs.push_back(line);
    }
    if (!timed) fit.without_timing.push_back(input.name);
  }
  if (fit.inputs.empty()) throw Error(library.file, cell.line, "cell " + cell.name + " has no timing group to fit");
  return fit;
}

void check_table_indices(const Table& table, const Library& library, const Grid& grid, const std::string& what) {
  std::vector<double> slews = table.slews();
  std::vector<double> loads = table.loads();
  for (double& slew : slews) slew *= library.time_unit_ns;
  for (double& load : loads) load *= library.capacitance_unit_pf;
  const auto agree = [](const std::vector<double>& mine, const std::vector<double>& grids) {
    return mine.size() == grids.size() && std::equal(mine.begin(), mine.end(), grids.begin(), same);
  };
  if (!agree(slews, grid.slews))
    throw Error(table.file, table.line, what + " has the slews " + list(slews) + " ns where the grid has " +
                                            list(grid.slews));
  if (!agree(loads, grid.loads))
    throw Error(table.file, table.line, what + " has the loads " + list(loads) + " pF where the grid has " +
                                            list(grid.loads));
}

std::string describe(const CellFit& fit, const Library& library, const Grid& grid, double tau_ps,
                     const std::string& command) {
  std::vector<double> loads;
  for (const int load : grid.fit_loads) loads.push_back(grid.loads.at(static_cast<std::size_t>(load)));
  std::ostringstream text;
  const double slew = grid.slews.at(static_cast<std::size_t>(grid.fit_slew));
  text << "# " << fit.cell << ": g and p of each input by output edge, fitted by least squares to d = tau (g h + p),\n"
       << "# tau " << le::number(tau_ps) << " ps, h = load / the input's capacitance, over the loads " << list(loads)
       << " pF at slew " << le::number(slew) << " ns;\n"
       << "# g and p are the means of the edges; err_*_pct = |predicted - table| / table x 100 at the held-out load "
       << le::number(grid.loads.at(static_cast<std::size_t>(grid.heldout_load))) << " pF\n"
       << "# generated by `" << command << "` (src/char) from " << library.file << ", library " << library.name
       << '\n';
  for (const InputFit& input : fit.inputs)
    if (input.groups > 1)
      text << "# " << input.input << " has " << input.groups << " timing groups to " << input.output
           << ", one a side state each; the fit takes the slowest at each load\n";
  for (const std::string& input : fit.without_timing) text << "# " << input << " has no timing group of its own\n";
  for (const InputFit& input : fit.inputs)
    text << input.input << ' ' << input.output << " g_rise " << input.rise.logical_effort << " g_fall "
         << input.fall.logical_effort << " p_rise " << input.rise.parasitic_delay << " p_fall "
         << input.fall.parasitic_delay << " g " << input.mean_logical_effort() << " p " << input.mean_parasitic_delay()
         << " err_rise_pct " << input.rise.heldout_error_pct << " err_fall_pct " << input.fall.heldout_error_pct
         << " heldout_err_pct " << input.heldout_error_pct() << '\n';
  text << "heldout_err_pct " << fit.heldout_error_pct() << '\n';
  return text.str();
}

}  // namespace wc::liberty
