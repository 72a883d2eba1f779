// Reader of the Liberty files that the characteriser writes (lib/wc_CORNER.lib):
// a tokenizer and parser into a tree of groups and attributes, and a typed view of
// what the fit and the specify writer use. Every refusal names the file and line
// (line 0 for the file as a whole).
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace wc::liberty {

// A simple attribute `name : value;` holds one value; a complex attribute
// `name (value, ...);` holds its values in order. Strings lose their quotes.
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  std::vector<int> lines;  // each value's line
  bool complex = false;
  int line = 0;
};

// A group `type (name, ...) { ... }` with its attributes and groups in the file's order.
struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  // The first attribute of that name, or null
  const Attribute* attribute(const std::string& name) const;
};

// The file's one top-level group. Comments (/* */ and //) and backslash line
// continuations are read as white space. Refuses unbalanced braces, a string not
// closed on its line, an attribute not ended by ';' and anything but one group at
// the top level.
Group parse_tree(const std::string& text, const std::string& file);

// A lu_table_template or power_lut_template. variable_2 is empty for a table of one variable.
struct Template {
  std::string name;
  std::string variable_1, variable_2;
  std::vector<double> index_1, index_2;
  int line = 0;
};

// A table: its indices are the template's unless it gives its own index_1 or index_2.
// values holds one row an index_1 entry and one column an index_2 entry (a table of
// one variable: one row of index_1 entries; scalar: one value).
struct Table {
  std::string template_name;
  std::string variable_1, variable_2;
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;
  std::string file;
  int line = 0;

  // The indices of the input slew and of the output load, whichever variable each is;
  // refused for a table over other variables
  const std::vector<double>& slews() const;
  const std::vector<double>& loads() const;
  // The value at these slew and load indices; refused outside the table
  double at(std::size_t slew, std::size_t load) const;
};

struct Timing {
  std::string related_pin;
  std::string type;   // timing_type, empty for the default combinational
  std::string sense;  // timing_sense
  std::string when;   // empty for none
  std::string sdf_cond;
  std::optional<Table> cell_rise, cell_fall, rise_transition, fall_transition;
  int line = 0;
};

struct InternalPower {
  std::string related_pin;
  std::string when;
  std::optional<Table> rise_power, fall_power;
  int line = 0;
};

struct Pin {
  std::string name;
  std::string direction;
  std::optional<double> capacitance;  // in the library's capacitive load unit
  std::string function;
  std::vector<Timing> timings;
  std::vector<InternalPower> powers;
  int line = 0;
};

struct Leakage {
  std::string when;  // empty for none
  double value = 0;  // in the library's leakage power unit
  int line = 0;
};

struct Cell {
  std::string name;
  std::string file;
  double area = 0;
  std::optional<double> leakage_power;  // cell_leakage_power
  std::vector<std::string> pg_pins;
  std::vector<Leakage> leakages;
  std::vector<Pin> pins;
  int line = 0;

  // The pin of that name; refused with the cell's line when it is not there
  const Pin& pin(const std::string& name) const;
};

struct Library {
  std::string file;
  std::string name;
  double time_unit_ns = 1;          // time_unit in ns
  double capacitance_unit_pf = 1;   // capacitive_load_unit in pF
  std::optional<double> nom_voltage, nom_temperature;
  std::map<std::string, double> thresholds;  // by attribute name, as input_threshold_pct_rise
  std::map<std::string, Template> templates;        // lu_table_template
  std::map<std::string, Template> power_templates;  // power_lut_template
  std::vector<Cell> cells;
  int line = 0;

  // The cell of that name; refused with the library's line when it is not there
  const Cell& cell(const std::string& name) const;
};

// The typed view of a Liberty text. Besides the tree's refusals it refuses a number
// that does not parse, a table whose row count or row length differs from its
// indices, a table of a template that is not defined, and a cell or pin given twice.
Library parse(const std::string& text, const std::string& file);
Library read(const std::string& path);

// What the reader found: a line for the library and one a cell with its area, pins,
// timing groups and leakage states
std::string summary(const Library& library);

}  // namespace wc::liberty
