#include "char/liberty.hpp"

#include <cctype>
#include <fstream>
#include <sstream>

#include "cdl/cdl.hpp"
#include "le/number.hpp"

namespace wc::liberty {

namespace {

using cdl::Error;

// Groups nest no deeper than this, which bounds the parser's recursion
constexpr int kDeepest = 64;

enum class Kind { word, string, punctuation, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

bool punctuation(char c) { return c == '{' || c == '}' || c == '(' || c == ')' || c == ':' || c == ';' || c == ','; }

// A backslash followed by blanks and a line end: the length up to and with the line end, else 0
std::size_t continuation(const std::string& text, std::size_t at) {
  if (text[at] != '\\') return 0;
  std::size_t next = at + 1;
  while (next < text.size() && (text[next] == ' ' || text[next] == '\t' || text[next] == '\r')) ++next;
  return next < text.size() && text[next] == '\n' ? next + 1 - at : 0;
}

std::vector<Token> tokens_of(const std::string& text, const std::string& file) {
  std::vector<Token> tokens;
  int line = 1;
  std::size_t at = 0;
  while (at < text.size()) {
    const char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (const std::size_t joined = continuation(text, at)) {
      at += joined;
      ++line;
    } else if (text.compare(at, 2, "/*") == 0) {
      const std::size_t end = text.find("*/", at + 2);
      if (end == std::string::npos) throw Error(file, line, "a comment is not closed");
      for (std::size_t i = at; i < end; ++i) line += text[i] == '\n';
      at = end + 2;
    } else if (text.compare(at, 2, "//") == 0) {
      at = text.find('\n', at);
      if (at == std::string::npos) at = text.size();
    } else if (c == '"') {
      Token token{Kind::string, "", line};
      for (++at;; ++at) {
        if (at == text.size() || text[at] == '\n') throw Error(file, token.line, "a string is not closed on its line");
        if (text[at] == '"') break;
        if (const std::size_t joined = continuation(text, at)) {
          at += joined - 1;
          ++line;
          continue;
        }
        token.text += text[at];
      }
      ++at;
      tokens.push_back(token);
    } else if (punctuation(c)) {
      tokens.push_back({Kind::punctuation, std::string(1, c), line});
      ++at;
    } else {
      Token token{Kind::word, "", line};
      while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at])) && !punctuation(text[at]) &&
             text[at] != '"' && text[at] != '\\' && text.compare(at, 2, "/*") != 0 && text.compare(at, 2, "//") != 0)
        token.text += text[at++];
      if (token.text.empty()) throw Error(file, line, "a stray backslash");
      tokens.push_back(token);
    }
  }
  tokens.push_back({Kind::end, "", line});
  return tokens;
}

std::string shown(const Token& token) {
  if (token.kind == Kind::end) return "the end of the file";
  if (token.kind == Kind::string) return "\"" + token.text + "\"";
  return "'" + token.text + "'";
}

class Parser {
 public:
  Parser(std::vector<Token> tokens, const std::string& file) : tokens_(std::move(tokens)), file_(file) {}

  Group top() {
    Group outside;
    body(outside, 0);
    if (!outside.attributes.empty())
      throw Error(file_, outside.attributes.front().line,
                  "attribute " + outside.attributes.front().name + " stands outside every group");
    if (outside.groups.size() != 1)
      throw Error(file_, outside.groups.empty() ? 0 : outside.groups[1].line,
                  "a Liberty file holds one top-level group, and this one holds " +
                      std::to_string(outside.groups.size()));
    return outside.groups.front();
  }

 private:
  const Token& next() { return tokens_[at_ < tokens_.size() - 1 ? at_++ : at_]; }
  const Token& peek() const { return tokens_[at_]; }

  bool is(const Token& token, char c) const { return token.kind == Kind::punctuation && token.text[0] == c; }

  // Statements up to the group's closing brace, or to the end of the file at depth 0
  void body(Group& group, int depth) {
    for (;;) {
      const Token& token = next();
      if (token.kind == Kind::end) {
        if (depth > 0) throw Error(file_, group.line, "group " + group.type + " is not closed by '}'");
        return;
      }
      if (is(token, '}')) {
        if (depth == 0) throw Error(file_, token.line, "a '}' closes no group");
        return;
      }
      if (token.kind != Kind::word)
        throw Error(file_, token.line, "expected an attribute or a group, found " + shown(token));
      statement(group, token, depth);
    }
  }

  void statement(Group& group, const Token& name, int depth) {
    const Token& after = next();
    if (is(after, ':')) {
      Attribute attribute{name.text, {}, {}, false, name.line};
      std::string value;
      for (;;) {
        const Token& part = next();
        if (is(part, ';')) break;
        if (part.kind != Kind::word && part.kind != Kind::string)
          throw Error(file_, name.line, "attribute " + name.text + " is not ended by ';' (found " + shown(part) + ")");
        value += (value.empty() ? "" : " ") + part.text;
        if (attribute.lines.empty()) attribute.lines.push_back(part.line);
      }
      if (attribute.lines.empty()) throw Error(file_, name.line, "attribute " + name.text + " has no value");
      attribute.values.push_back(value);
      group.attributes.push_back(attribute);
      return;
    }
    if (!is(after, '('))
      throw Error(file_, name.line, "expected ':' or '(' after " + name.text + ", found " + shown(after));
    std::vector<std::string> values;
    std::vector<int> lines;
    for (;;) {
      const Token& part = next();
      if (is(part, ')')) break;
      if (is(part, ',')) continue;
      if (part.kind != Kind::word && part.kind != Kind::string)
        throw Error(file_, name.line, "the list of " + name.text + " is not closed by ')' (found " + shown(part) + ")");
      values.push_back(part.text);
      lines.push_back(part.line);
    }
    const Token& end = next();
    if (is(end, '{')) {
      if (depth + 1 > kDeepest) throw Error(file_, name.line, "groups nest deeper than " + std::to_string(kDeepest));
      Group inner;
      inner.type = name.text;
      inner.names = values;
      inner.line = name.line;
      body(inner, depth + 1);
      group.groups.push_back(std::move(inner));
      return;
    }
    if (!is(end, ';'))
      throw Error(file_, name.line, "attribute " + name.text + " is not ended by ';' (found " + shown(end) + ")");
    group.attributes.push_back(Attribute{name.text, values, lines, true, name.line});
  }

  std::vector<Token> tokens_;
  std::size_t at_ = 0;
  std::string file_;
};

// ---- typed view

// The text as a number, or a refusal naming what it is
double number_at(const std::string& text, const std::string& what, const std::string& file, int line) {
  const std::optional<double> value = le::finite_number(text);
  if (!value) throw Error(file, line, what + " '" + text + "' is not a number");
  return *value;
}

// A list of numbers separated by commas or blanks, as index_1 ("0.1, 0.2")
std::vector<double> numbers_in(const std::string& text, const std::string& what, const std::string& file, int line) {
  std::vector<double> numbers;
  std::string entry;
  bool comma = false;
  const auto flush = [&](bool at_comma) {
    if (entry.empty() && (at_comma || comma)) throw Error(file, line, "an empty entry in " + what);
    if (!entry.empty()) numbers.push_back(number_at(entry, "an entry of " + what, file, line));
    entry.clear();
    comma = at_comma;
  };
  for (const char c : text) {
    if (c == ',') {
      flush(true);
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      if (!entry.empty()) flush(false);
    } else {
      entry += c;
    }
  }
  flush(false);
  if (numbers.empty()) throw Error(file, line, what + " holds no number");
  return numbers;
}

// A simple attribute's one value
const std::string& simple(const Attribute& attribute, const std::string& file) {
  if (attribute.complex || attribute.values.size() != 1)
    throw Error(file, attribute.line, attribute.name + " is to be a simple attribute 'name : value;'");
  return attribute.values.front();
}

double simple_number(const Attribute& attribute, const std::string& file) {
  return number_at(simple(attribute, file), attribute.name, file, attribute.lines.front());
}

// A complex attribute of one string of numbers, as index_1 ("0.1, 0.2")
std::vector<double> index_of(const Attribute& attribute, const std::string& file) {
  if (!attribute.complex || attribute.values.size() != 1)
    throw Error(file, attribute.line, attribute.name + " is to be one string of numbers, as " + attribute.name +
                                          " (\"1, 2\");");
  return numbers_in(attribute.values.front(), attribute.name, file, attribute.lines.front());
}

// A unit as "1ns" or (1, pf) in a base unit, from the factors of its suffixes
double unit_of(const std::string& number, const std::string& suffix,
               const std::vector<std::pair<std::string, double>>& factors, const Attribute& attribute,
               const std::string& file) {
  std::string lower;
  for (const char c : suffix) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  for (const auto& [name, factor] : factors)
    if (lower == name) return number_at(number, attribute.name, file, attribute.line) * factor;
  throw Error(file, attribute.line, attribute.name + " has the unit '" + suffix + "', which this reader does not know");
}

double time_unit_ns(const Attribute& attribute, const std::string& file) {
  const std::string& text = simple(attribute, file);
  const std::size_t letters = text.find_first_not_of("0123456789.");
  if (letters == 0 || letters == std::string::npos)
    throw Error(file, attribute.line, "time_unit '" + text + "' is not a number and a unit");
  return unit_of(text.substr(0, letters), text.substr(letters), {{"ns", 1}, {"ps", 1e-3}, {"us", 1e3}}, attribute,
                 file);
}

double capacitance_unit_pf(const Attribute& attribute, const std::string& file) {
  if (!attribute.complex || attribute.values.size() != 2)
    throw Error(file, attribute.line, "capacitive_load_unit is to be (number, unit), as (1, pf)");
  return unit_of(attribute.values[0], attribute.values[1], {{"pf", 1}, {"ff", 1e-3}, {"nf", 1e3}}, attribute, file);
}

Template template_of(const Group& group, const std::string& file) {
  if (group.names.size() != 1) throw Error(file, group.line, group.type + " is to have one name");
  Template result;
  result.name = group.names.front();
  result.line = group.line;
  for (const Attribute& attribute : group.attributes) {
    if (attribute.name == "variable_1") result.variable_1 = simple(attribute, file);
    if (attribute.name == "variable_2") result.variable_2 = simple(attribute, file);
    if (attribute.name == "index_1") result.index_1 = index_of(attribute, file);
    if (attribute.name == "index_2") result.index_2 = index_of(attribute, file);
  }
  if (result.variable_1.empty()) throw Error(file, group.line, "template " + result.name + " has no variable_1");
  if (result.index_1.empty()) throw Error(file, group.line, "template " + result.name + " has no index_1");
  if (!result.variable_2.empty() && result.index_2.empty())
    throw Error(file, group.line, "template " + result.name + " has variable_2 and no index_2");
  return result;
}

Table table_of(const Group& group, const std::map<std::string, Template>& templates, const std::string& file) {
  Table table;
  table.file = file;
  table.line = group.line;
  if (group.names.size() != 1) throw Error(file, group.line, "table " + group.type + " names no template");
  table.template_name = group.names.front();
  const Attribute* values = group.attribute("values");
  if (!values) throw Error(file, group.line, "table " + group.type + " has no values");
  if (table.template_name != "scalar") {
    const auto found = templates.find(table.template_name);
    if (found == templates.end())
      throw Error(file, group.line, "table " + group.type + " takes template " + table.template_name +
                                        ", which the library does not define");
    table.variable_1 = found->second.variable_1;
    table.variable_2 = found->second.variable_2;
    table.index_1 = found->second.index_1;
    table.index_2 = found->second.index_2;
    if (const Attribute* own = group.attribute("index_1")) table.index_1 = index_of(*own, file);
    if (const Attribute* own = group.attribute("index_2")) table.index_2 = index_of(*own, file);
  }
  if (!values->complex || values->values.empty())
    throw Error(file, values->line, "values of " + group.type + " are to be strings, as values (\"1, 2\", \"3, 4\");");
  for (std::size_t row = 0; row < values->values.size(); ++row)
    table.values.push_back(numbers_in(values->values[row], "values of " + group.type, file, values->lines[row]));

  // Rows by index_1 and columns by index_2; one row of index_1 for one variable; one value for scalar
  const bool scalar = table.template_name == "scalar";
  const bool one_variable = !scalar && table.variable_2.empty();
  const std::size_t rows = scalar || one_variable ? 1 : table.index_1.size();
  const std::size_t columns = scalar ? 1 : one_variable ? table.index_1.size() : table.index_2.size();
  if (table.values.size() != rows)
    throw Error(file, values->line, "values of " + group.type + " hold " + std::to_string(table.values.size()) +
                                        " rows where its indices ask " + std::to_string(rows));
  for (std::size_t row = 0; row < rows; ++row)
    if (table.values[row].size() != columns)
      throw Error(file, values->lines[row], "row " + std::to_string(row + 1) + " of the values of " + group.type +
                                                " holds " + std::to_string(table.values[row].size()) +
                                                " values where its indices ask " + std::to_string(columns));
  return table;
}

// A timing or internal_power group's one related pin
std::string related_pin_of(const Group& group, const std::string& file) {
  const Attribute* related = group.attribute("related_pin");
  if (!related) throw Error(file, group.line, group.type + " has no related_pin");
  const std::string& pin = simple(*related, file);
  if (pin.find_first_of(" \t") != std::string::npos)
    throw Error(file, related->line,
                "related_pin \"" + pin + "\" names more than one pin, which this reader does not read");
  return pin;
}

Timing timing_of(const Group& group, const Library& library) {
  const std::string& file = library.file;
  Timing timing;
  timing.line = group.line;
  timing.related_pin = related_pin_of(group, file);
  for (const Attribute& attribute : group.attributes) {
    if (attribute.name == "timing_type") timing.type = simple(attribute, file);
    if (attribute.name == "timing_sense") timing.sense = simple(attribute, file);
    if (attribute.name == "when") timing.when = simple(attribute, file);
    if (attribute.name == "sdf_cond") timing.sdf_cond = simple(attribute, file);
  }
  for (const Group& inner : group.groups) {
    std::optional<Table>* slot = inner.type == "cell_rise"         ? &timing.cell_rise
                                 : inner.type == "cell_fall"       ? &timing.cell_fall
                                 : inner.type == "rise_transition" ? &timing.rise_transition
                                 : inner.type == "fall_transition" ? &timing.fall_transition
                                                                   : nullptr;
    if (!slot) continue;
    if (*slot) throw Error(file, inner.line, inner.type + " given twice in one timing group");
    *slot = table_of(inner, library.templates, file);
  }
  return timing;
}

InternalPower power_of(const Group& group, const Library& library) {
  const std::string& file = library.file;
  InternalPower power;
  power.line = group.line;
  power.related_pin = related_pin_of(group, file);
  if (const Attribute* when = group.attribute("when")) power.when = simple(*when, file);
  for (const Group& inner : group.groups) {
    std::optional<Table>* slot = inner.type == "rise_power" ? &power.rise_power
                                 : inner.type == "fall_power" ? &power.fall_power
                                                              : nullptr;
    if (!slot) continue;
    if (*slot) throw Error(file, inner.line, inner.type + " given twice in one internal_power group");
    *slot = table_of(inner, library.power_templates, file);
  }
  return power;
}

Pin pin_of(const Group& group, const std::string& name, const Library& library) {
  const std::string& file = library.file;
  Pin pin;
  pin.name = name;
  pin.line = group.line;
  for (const Attribute& attribute : group.attributes) {
    if (attribute.name == "direction") pin.direction = simple(attribute, file);
    if (attribute.name == "capacitance") pin.capacitance = simple_number(attribute, file);
    if (attribute.name == "function") pin.function = simple(attribute, file);
  }
  if (pin.direction.empty()) throw Error(file, group.line, "pin " + name + " has no direction");
  for (const Group& inner : group.groups) {
    if (inner.type == "timing") pin.timings.push_back(timing_of(inner, library));
    if (inner.type == "internal_power") pin.powers.push_back(power_of(inner, library));
  }
  return pin;
}

Cell cell_of(const Group& group, const Library& library) {
  const std::string& file = library.file;
  if (group.names.size() != 1) throw Error(file, group.line, "a cell is to have one name");
  Cell cell;
  cell.name = group.names.front();
  cell.file = file;
  cell.line = group.line;
  const Attribute* area = group.attribute("area");
  if (!area) throw Error(file, group.line, "cell " + cell.name + " has no area");
  cell.area = simple_number(*area, file);
  if (const Attribute* leakage = group.attribute("cell_leakage_power"))
    cell.leakage_power = simple_number(*leakage, file);
  for (const Group& inner : group.groups) {
    if (inner.type == "pg_pin") {
      for (const std::string& name : inner.names) cell.pg_pins.push_back(name);
    } else if (inner.type == "leakage_power") {
      Leakage leakage;
      leakage.line = inner.line;
      if (const Attribute* when = inner.attribute("when")) leakage.when = simple(*when, file);
      const Attribute* value = inner.attribute("value");
      if (!value) throw Error(file, inner.line, "leakage_power has no value");
      leakage.value = simple_number(*value, file);
      cell.leakages.push_back(leakage);
    } else if (inner.type == "pin") {
      if (inner.names.empty()) throw Error(file, inner.line, "a pin group names no pin");
      for (const std::string& name : inner.names) {
        for (const Pin& earlier : cell.pins)
          if (earlier.name == name)
            throw Error(file, inner.line, "pin " + name + " of " + cell.name + " given twice; first on line " +
                                              std::to_string(earlier.line));
        cell.pins.push_back(pin_of(inner, name, library));
      }
    }
  }
  return cell;
}

}  // namespace

const Attribute* Group::attribute(const std::string& name) const {
  for (const Attribute& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

Group parse_tree(const std::string& text, const std::string& file) {
  return Parser(tokens_of(text, file), file).top();
}

const std::vector<double>& Table::slews() const {
  if (variable_1 == "input_net_transition") return index_1;
  if (variable_2 == "input_net_transition") return index_2;
  throw Error(file, line, "table " + template_name + " has no variable input_net_transition");
}

const std::vector<double>& Table::loads() const {
  if (variable_1 == "total_output_net_capacitance") return index_1;
  if (variable_2 == "total_output_net_capacitance") return index_2;
  throw Error(file, line, "table " + template_name + " has no variable total_output_net_capacitance");
}

double Table::at(std::size_t slew, std::size_t load) const {
  if (slew >= slews().size() || load >= loads().size())
    throw Error(file, line, "slew index " + std::to_string(slew) + " and load index " + std::to_string(load) +
                                " lie outside table " + template_name);
  const bool slew_first = variable_1 == "input_net_transition";
  return slew_first ? values.at(slew).at(load) : values.at(load).at(slew);
}

const Pin& Cell::pin(const std::string& name) const {
  for (const Pin& pin : pins)
    if (pin.name == name) return pin;
  throw cdl::Error(file, line, "cell " + this->name + " has no pin " + name);
}

const Cell& Library::cell(const std::string& name) const {
  std::string names;
  for (const Cell& cell : cells) {
    if (cell.name == name) return cell;
    names += (names.empty() ? "" : ", ") + cell.name;
  }
  throw cdl::Error(file, line, "library " + this->name + " has no cell " + name + "; its cells are " +
                                   (names.empty() ? "none" : names));
}

Library parse(const std::string& text, const std::string& file) {
  const Group top = parse_tree(text, file);
  if (top.type != "library" || top.names.size() != 1)
    throw Error(file, top.line, "the top-level group is to be library (NAME), not " + top.type);
  Library library;
  library.file = file;
  library.name = top.names.front();
  library.line = top.line;
  for (const Attribute& attribute : top.attributes) {
    const std::string& name = attribute.name;
    if (name == "time_unit") library.time_unit_ns = time_unit_ns(attribute, file);
    if (name == "capacitive_load_unit") library.capacitance_unit_pf = capacitance_unit_pf(attribute, file);
    if (name == "nom_voltage") library.nom_voltage = simple_number(attribute, file);
    if (name == "nom_temperature") library.nom_temperature = simple_number(attribute, file);
    if (name.find("threshold_pct") != std::string::npos) library.thresholds[name] = simple_number(attribute, file);
  }
  for (const Group& group : top.groups) {
    if (group.type != "lu_table_template" && group.type != "power_lut_template") continue;
    const Template entry = template_of(group, file);
    auto& templates = group.type == "lu_table_template" ? library.templates : library.power_templates;
    const auto [first, fresh] = templates.emplace(entry.name, entry);
    if (!fresh)
      throw Error(file, group.line, "template " + entry.name + " given twice; first on line " +
                                        std::to_string(first->second.line));
  }
  for (const Group& group : top.groups) {
    if (group.type != "cell") continue;
    Cell cell = cell_of(group, library);
    for (const Cell& earlier : library.cells)
      if (earlier.name == cell.name)
        throw Error(file, group.line,
                    "cell " + cell.name + " given twice; first on line " + std::to_string(earlier.line));
    library.cells.push_back(std::move(cell));
  }
  return library;
}

Library read(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error(path, 0, "cannot open the Liberty file");
  std::ostringstream text;
  text << file.rdbuf();
  return parse(text.str(), path);
}

std::string summary(const Library& library) {
  std::ostringstream text;
  text << "library " << library.name << " of " << library.file << ": " << library.cells.size()
       << " cells, time unit " << le::number(library.time_unit_ns) << " ns, capacitance unit "
       << le::number(library.capacitance_unit_pf) << " pF\n";
  for (const Cell& cell : library.cells) {
    std::size_t timings = 0;
    std::string pins;
    for (const Pin& pin : cell.pins) {
      timings += pin.timings.size();
      pins += " " + pin.name + "(" + pin.direction + ")";
    }
    text << cell.name << " area " << le::number(cell.area) << " pins" << (pins.empty() ? " none" : pins)
         << " timing_groups " << timings << " leakage_states " << cell.leakages.size() << '\n';
  }
  return text.str();
}

}  // namespace wc::liberty
