#include "bench/corners.hpp"

#include <fstream>
#include <map>
#include <optional>
#include <sstream>

#include "cdl/cdl.hpp"
#include "le/number.hpp"

namespace wc::bench {

namespace {

constexpr const char* kProcesses[] = {"tt", "ss", "ff", "sf", "fs"};
constexpr const char* kCornerKeys[] = {"name", "process", "vdd", "temp"};
constexpr double kMostVdd = 1.98;  // the 1.8 V devices' supply plus 10 %
constexpr double kLeastTemperature = -40;
constexpr double kMostTemperature = 125;

// One "key = value" of a table
struct Value {
  std::string text;     // a string's contents, or the bare word
  std::string written;  // as in the file, for messages
  bool quoted = false;
  int line = 0;
};

// One table of the file; the top level is the table without a name
struct Table {
  std::string name;
  bool array = false;
  int line = 0;
  std::map<std::string, Value> values;
};

std::string trimmed(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

bool bare_key(const std::string& text) {
  return !text.empty() &&
         text.find_first_not_of("ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz0123456789_-") ==
             std::string::npos;
}

// Whatever follows a header or a value must be blank or a comment
void only_comment(const std::string& rest, const std::string& after, const std::string& file, int line) {
  const std::string tail = trimmed(rest);
  if (!tail.empty() && tail[0] != '#') throw cdl::Error(file, line, "text after the " + after + ": '" + tail + "'");
}

// A header line, [name] or [[name]]
Table header(const std::string& line, const std::string& file, int number) {
  Table table;
  table.array = line.compare(0, 2, "[[") == 0;
  const std::string open = table.array ? "[[" : "[";
  const std::string close = table.array ? "]]" : "]";
  const auto end = line.find(close, open.size());
  if (end == std::string::npos) throw cdl::Error(file, number, "garbled table header '" + line + "'");
  table.name = trimmed(line.substr(open.size(), end - open.size()));
  if (!bare_key(table.name)) throw cdl::Error(file, number, "garbled table header '" + line + "'");
  only_comment(line.substr(end + close.size()), "table header", file, number);
  table.line = number;
  return table;
}

// The value after a key's equals sign: a quoted string or a bare word
Value value_of(const std::string& key, const std::string& rest, const std::string& file, int number) {
  Value value;
  value.line = number;
  std::size_t end = 0;
  if (rest.empty()) throw cdl::Error(file, number, key + " has no value");
  if (rest[0] == '"') {
    value.quoted = true;
    for (end = 1; end < rest.size() && rest[end] != '"'; ++end) {
      if (rest[end] != '\\') {
        value.text += rest[end];
        continue;
      }
      if (++end == rest.size() || (rest[end] != '"' && rest[end] != '\\'))
        throw cdl::Error(file, number, "garbled escape in the string of " + key);
      value.text += rest[end];
    }
    if (end == rest.size()) throw cdl::Error(file, number, "the string of " + key + " is not closed");
    ++end;
  } else if (rest[0] == '\'') {
    value.quoted = true;
    end = rest.find('\'', 1);
    if (end == std::string::npos) throw cdl::Error(file, number, "the string of " + key + " is not closed");
    value.text = rest.substr(1, end - 1);
    ++end;
  } else if (rest[0] == '[' || rest[0] == '{') {
    throw cdl::Error(file, number, key + " holds an array or inline table, which this reader does not read");
  } else {
    end = rest.find_first_of(" \t#");
    if (end == std::string::npos) end = rest.size();
    value.text = rest.substr(0, end);
  }
  value.written = rest.substr(0, end);
  only_comment(rest.substr(end), "value of " + key, file, number);
  return value;
}

// Every table of the file, the top level first
std::vector<Table> tables_of(const std::string& text, const std::string& file) {
  std::vector<Table> tables(1);
  std::map<std::string, int> plain_tables;
  std::istringstream in(text);
  std::string raw;
  for (int number = 1; std::getline(in, raw); ++number) {
    const std::string line = trimmed(raw);
    if (line.empty() || line[0] == '#') continue;
    if (line[0] == '[') {
      tables.push_back(header(line, file, number));
      const Table& table = tables.back();
      if (table.array) continue;
      const auto [first, fresh] = plain_tables.emplace(table.name, number);
      if (!fresh)
        throw cdl::Error(file, number,
                         "table [" + table.name + "] given twice; first on line " + std::to_string(first->second));
      continue;
    }
    const auto equals = line.find('=');
    const std::string key = trimmed(line.substr(0, equals));
    if (equals == std::string::npos || !bare_key(key)) throw cdl::Error(file, number, "garbled line '" + line + "'");
    const Value value = value_of(key, trimmed(line.substr(equals + 1)), file, number);
    const auto [first, fresh] = tables.back().values.emplace(key, value);
    if (!fresh)
      throw cdl::Error(file, number, key + " given twice; first on line " + std::to_string(first->second.line));
  }
  return tables;
}

// A bare word outside the corners: a number or a boolean
void plain_value(const std::string& key, const Value& value, const std::string& file) {
  if (value.quoted || value.text == "true" || value.text == "false" || le::finite_number(value.text)) return;
  throw cdl::Error(file, value.line, key + " '" + value.written + "' is not a string, number or boolean");
}

const Value& required(const Table& table, const std::string& key, const std::string& corner, const std::string& file) {
  const auto found = table.values.find(key);
  if (found == table.values.end()) throw cdl::Error(file, table.line, corner + " has no " + key);
  return found->second;
}

double number_of(const std::string& key, const Value& value, const std::string& file) {
  const std::optional<double> number = value.quoted ? std::nullopt : le::finite_number(value.text);
  if (!number) throw cdl::Error(file, value.line, key + " '" + value.written + "' is not a number");
  return *number;
}

Corner corner_of(const Table& table, const std::string& file) {
  for (const auto& [key, value] : table.values) {
    bool known = false;
    for (const char* name : kCornerKeys) known = known || key == name;
    if (!known)
      throw cdl::Error(file, value.line,
                       "a corner holds name, process, vdd and temp, and this reader does not read " + key);
  }
  Corner corner;
  corner.line = table.line;
  const Value& name = required(table, "name", "a corner", file);
  if (!name.quoted || name.text.empty()) throw cdl::Error(file, name.line, "name " + name.written + " is not a name");
  corner.name = name.text;
  const std::string label = "corner '" + corner.name + "'";

  const Value& process = required(table, "process", label, file);
  bool known = false;
  for (const char* section : kProcesses) known = known || (process.quoted && process.text == section);
  if (!known) throw cdl::Error(file, process.line, "process " + process.written + " is not one of tt, ss, ff, sf, fs");
  corner.process = process.text;

  const Value& vdd = required(table, "vdd", label, file);
  corner.vdd = number_of("vdd", vdd, file);
  if (!(corner.vdd > 0) || corner.vdd > kMostVdd)
    throw cdl::Error(file, vdd.line, "vdd = " + vdd.written + " V is outside 0 to " + le::number(kMostVdd) + " V");

  const Value& temperature = required(table, "temp", label, file);
  corner.temperature = number_of("temp", temperature, file);
  if (corner.temperature < kLeastTemperature || corner.temperature > kMostTemperature)
    throw cdl::Error(file, temperature.line,
                     "temp = " + temperature.written + " C is outside " + le::number(kLeastTemperature) + " to " +
                         le::number(kMostTemperature) + " C");
  return corner;
}

}  // namespace

std::vector<Corner> parse_corners(const std::string& text, const std::string& file) {
  std::vector<Corner> corners;
  for (const Table& table : tables_of(text, file)) {
    if (!(table.array && table.name == "corner")) {
      for (const auto& [key, value] : table.values) plain_value(key, value, file);
      continue;
    }
    const Corner corner = corner_of(table, file);
    for (const Corner& earlier : corners)
      if (earlier.name == corner.name)
        throw cdl::Error(file, corner.line,
                         "corner '" + corner.name + "' given twice; first on line " + std::to_string(earlier.line));
    corners.push_back(corner);
  }
  return corners;
}

Corner read_corner(const std::string& path, const std::string& name) {
  std::ifstream file(path);
  if (!file) throw cdl::Error(path, 0, "cannot open the limits file");
  std::ostringstream text;
  text << file.rdbuf();
  const std::vector<Corner> corners = parse_corners(text.str(), path);
  std::string names;
  for (const Corner& corner : corners) {
    if (corner.name == name) return corner;
    names += (names.empty() ? "" : ", ") + corner.name;
  }
  const std::string known = names.empty() ? "the file has no [[corner]] table" : "its corners are " + names;
  throw cdl::Error(path, 0, "no corner '" + name + "'; " + known);
}

}  // namespace wc::bench
