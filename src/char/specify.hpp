// The specify block of a cell's Verilog from its Liberty: one path a timing group,
// conditional where the group has a `when`, with the cell_rise and cell_fall tables'
// values at the grid's specify_slew and specify_load, in ns.
#pragma once

#include <string>
#include <vector>

#include "char/grid.hpp"
#include "char/liberty.hpp"

namespace wc::liberty {

using characterisation::Grid;

// Delays are written in ns to this many decimals: 1 ps, the models' `timescale precision
constexpr int kSpecifyDecimals = 3;

// The Verilog expression of a Liberty boolean expression: ! and ' (not), ^, & * or a
// blank (and), | + (or), parentheses, 0 and 1, by Liberty's precedence, written with
// ! & ^ | and parentheses wherever two operators meet. Each name must be one of pins.
// Refusals name the file and line.
std::string verilog_expression(const std::string& liberty, const std::vector<std::string>& pins,
                               const std::string& file, int line);

// The specify ... endspecify block of the cell, indented two blanks
std::string specify_block(const Library& library, const Cell& cell, const Grid& grid);

// The model's text with the cell's specify block before its endmodule, under a first
// line that names command. The model holds one module, named as a cell of the library,
// under `timescale 1ns / 1ps, and no specify block; every pin of a path is its port.
std::string specified_model(const Library& library, const Grid& grid, const std::string& model,
                            const std::string& model_file, const std::string& command);

// The same from the model file at model_path
std::string specified_model_file(const Library& library, const Grid& grid, const std::string& model_path,
                                 const std::string& command);

}  // namespace wc::liberty
