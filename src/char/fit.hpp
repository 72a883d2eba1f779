// The fit of d = tau (g h + p) to a cell's Liberty delay tables: for each input, along
// the grid's fit loads at its fit slew, with h = load / the input's capacitance, the
// rise and the fall fitted apart by least squares and held against the load left out.
#pragma once

#include <string>
#include <vector>

#include "char/grid.hpp"
#include "char/liberty.hpp"

namespace wc::liberty {

using characterisation::Grid;

struct EdgeFit {
  double logical_effort = 0;   // g
  double parasitic_delay = 0;  // p
  double predicted_ps = 0;     // at the held-out load
  double table_ps = 0;         // the table's delay there
  double heldout_error_pct = 0;  // |predicted - table| / table x 100
};

struct InputFit {
  std::string input, output;
  std::size_t groups = 0;  // timing groups from the input; with more than one, the slowest at each load
  EdgeFit rise, fall;      // by the output's edge
  double mean_logical_effort() const;
  double mean_parasitic_delay() const;
  double heldout_error_pct() const;  // the worse edge
};

struct CellFit {
  std::string cell;
  std::vector<InputFit> inputs;
  std::vector<std::string> without_timing;  // inputs with no timing group, as wc_cmux_tg's PB
  double heldout_error_pct() const;         // the worst input
};

// Refuses a table whose slews and loads, in ns and pF, are not the grid's (within a
// fraction 1e-6); what names the table in the message
void check_table_indices(const Table& table, const Library& library, const Grid& grid, const std::string& what);

// tau in ps from its text; refuses one that is not a number above zero
double tau_of(const std::string& text);

// Fits every input of the cell that has a timing group. Refuses fewer than two fit
// loads, a load given twice, a held-out load among the fit loads, an index outside
// the grid, a table whose slews and loads are not the grid's, an input without a
// capacitance above zero, and a delay that is not a number above zero.
CellFit fit_cell(const Library& library, const std::string& cell, const Grid& grid, double tau_ps);

// The fit as text: header comments, one line an input in the style of datasheets/*.effort,
// and a last line `heldout_err_pct X`. command is the command line that makes it.
std::string describe(const CellFit& fit, const Library& library, const Grid& grid, double tau_ps,
                     const std::string& command);

}  // namespace wc::liberty
