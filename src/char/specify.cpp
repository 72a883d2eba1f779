#include "char/specify.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <regex>
#include <sstream>

#include "cdl/cdl.hpp"
#include "char/fit.hpp"
#include "le/number.hpp"

namespace wc::liberty {

namespace {

using cdl::Error;

// Expressions nest no deeper than this
constexpr int kDeepest = 32;

// A node of a boolean expression: a name, 0 or 1, a not ('!') or an operator ('&', '|', '^') over its terms
struct Node {
  char kind = 'v';
  std::string name;
  std::vector<Node> terms;
};

bool name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool name_part(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

class Expression {
 public:
  Expression(const std::string& text, const std::vector<std::string>& pins, const std::string& file, int line)
      : text_(text), pins_(pins), file_(file), line_(line) {}

  Node parse() {
    if (blank()) refuse("it is empty");
    Node node = any(0);
    if (!blank()) refuse("'" + text_.substr(at_) + "' follows a whole expression");
    return node;
  }

 private:
  [[noreturn]] void refuse(const std::string& why) const {
    throw Error(file_, line_, "the expression \"" + text_ + "\" does not read: " + why);
  }

  // Skips blanks; true at the end
  bool blank() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    return at_ == text_.size();
  }

  bool take(const std::string& operators) {
    if (blank() || operators.find(text_[at_]) == std::string::npos) return false;
    ++at_;
    return true;
  }

  // Whether an operand starts here, which a blank between two operands makes an and
  bool operand_next() {
    if (blank()) return false;
    const char c = text_[at_];
    return name_start(c) || c == '0' || c == '1' || c == '(' || c == '!';
  }

  static Node joined(char kind, Node left, Node right) {
    Node node{kind, "", {}};
    for (Node* side : {&left, &right}) {
      if (side->kind == kind) {
        for (Node& term : side->terms) node.terms.push_back(std::move(term));
      } else {
        node.terms.push_back(std::move(*side));
      }
    }
    return node;
  }

  // Liberty's precedence, loosest first: | and +; & * and a blank; ^; ! and '
  Node any(int depth) {
    if (depth > kDeepest) refuse("it nests deeper than " + std::to_string(kDeepest));
    Node node = conjunction(depth);
    while (take("|+")) node = joined('|', std::move(node), conjunction(depth));
    return node;
  }

  Node conjunction(int depth) {
    Node node = exclusive(depth);
    for (;;) {
      if (take("&*")) {
        node = joined('&', std::move(node), exclusive(depth));
      } else if (operand_next()) {
        node = joined('&', std::move(node), exclusive(depth));
      } else {
        return node;
      }
    }
  }

  Node exclusive(int depth) {
    Node node = negation(depth);
    while (take("^")) node = joined('^', std::move(node), negation(depth));
    return node;
  }

  Node negation(int depth) {
    if (take("!")) return Node{'!', "", {negation(depth + 1)}};
    Node node = primary(depth);
    while (take("'")) node = Node{'!', "", {std::move(node)}};
    return node;
  }

  Node primary(int depth) {
    if (blank()) refuse("an operand is missing at its end");
    const char c = text_[at_];
    if (c == '(') {
      ++at_;
      Node node = any(depth + 1);
      if (!take(")")) refuse("a '(' is not closed");
      return node;
    }
    if (c == '0' || c == '1') {
      ++at_;
      if (at_ < text_.size() && name_part(text_[at_])) refuse("a name starts with a digit");
      return Node{c, "", {}};
    }
    if (!name_start(c)) refuse("'" + std::string(1, c) + "' stands where an operand is to be");
    std::string name;
    while (at_ < text_.size() && name_part(text_[at_])) name += text_[at_++];
    if (std::find(pins_.begin(), pins_.end(), name) == pins_.end()) refuse(name + " is not an input of the cell");
    return Node{'v', name, {}};
  }

  std::string text_;
  std::vector<std::string> pins_;
  std::string file_;
  int line_;
  std::size_t at_ = 0;
};

bool is_operator(const Node& node) { return node.kind == '&' || node.kind == '|' || node.kind == '^'; }

std::string written(const Node& node) {
  if (node.kind == 'v') return node.name;
  if (node.kind == '0' || node.kind == '1') return std::string("1'b") + node.kind;
  if (node.kind == '!') {
    const Node& term = node.terms.front();
    return is_operator(term) ? "!(" + written(term) + ")" : "!" + written(term);
  }
  std::string text;
  for (const Node& term : node.terms) {
    if (!text.empty()) text += std::string(" ") + node.kind + " ";
    text += is_operator(term) ? "(" + written(term) + ")" : written(term);
  }
  return text;
}

std::string delay_ns(const Table& table, const Library& library, const Grid& grid, const std::string& what) {
  check_table_indices(table, library, grid, what);
  const double value =
      table.at(static_cast<std::size_t>(grid.specify_slew), static_cast<std::size_t>(grid.specify_load)) *
      library.time_unit_ns;
  if (!std::isfinite(value) || value < 0)
    throw Error(table.file, table.line,
                what + " holds " + le::number(value) + " ns at the specify point, which is not a delay");
  std::ostringstream text;
  text << std::fixed << std::setprecision(kSpecifyDecimals) << value;
  return text.str();
}

// The text with its comments blanked, line ends kept, so that positions stay the same
std::string without_comments(const std::string& text) {
  std::string plain = text;
  for (std::size_t at = 0; at < plain.size(); ++at) {
    if (plain.compare(at, 2, "//") == 0) {
      for (; at < plain.size() && plain[at] != '\n'; ++at) plain[at] = ' ';
    } else if (plain.compare(at, 2, "/*") == 0) {
      const std::size_t end = plain.find("*/", at + 2);
      const std::size_t stop = end == std::string::npos ? plain.size() : end + 2;
      for (; at < stop; ++at)
        if (plain[at] != '\n') plain[at] = ' ';
      --at;
    } else if (plain[at] == '"') {
      for (++at; at < plain.size() && plain[at] != '"' && plain[at] != '\n'; ++at) {
      }
    }
  }
  return plain;
}

int line_at(const std::string& text, std::size_t at) {
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(at), '\n'));
}

}  // namespace

std::string verilog_expression(const std::string& liberty, const std::vector<std::string>& pins,
                               const std::string& file, int line) {
  return written(Expression(liberty, pins, file, line).parse());
}

std::string specify_block(const Library& library, const Cell& cell, const Grid& grid) {
  if (grid.specify_slew < 0 || static_cast<std::size_t>(grid.specify_slew) >= grid.slews.size() ||
      grid.specify_load < 0 || static_cast<std::size_t>(grid.specify_load) >= grid.loads.size())
    throw std::runtime_error("the grid's specify_slew " + std::to_string(grid.specify_slew) + " or specify_load " +
                             std::to_string(grid.specify_load) + " lies outside it");
  std::vector<std::string> inputs;
  for (const Pin& pin : cell.pins)
    if (pin.direction == "input") inputs.push_back(pin.name);
  std::ostringstream block;
  block << "  specify\n"
        << "    // cell_rise and cell_fall of " << library.file << " (library " << library.name << ")\n"
        << "    // at slew " << le::number(grid.slews[static_cast<std::size_t>(grid.specify_slew)]) << " ns and load "
        << le::number(grid.loads[static_cast<std::size_t>(grid.specify_load)])
        << " pF (the grid's specify_slew " << grid.specify_slew << " and specify_load " << grid.specify_load
        << "), in ns\n";
  int paths = 0;
  for (const Pin& output : cell.pins) {
    for (const Timing& timing : output.timings) {
      const std::string arc = timing.related_pin + " to " + output.name;
      if (!timing.type.empty() && timing.type != "combinational")
        throw Error(library.file, timing.line, "the timing group from " + arc + " is " + timing.type +
                                                   ", and the specify writer writes combinational paths only");
      if (std::find(inputs.begin(), inputs.end(), timing.related_pin) == inputs.end())
        throw Error(library.file, timing.line,
                    "the related pin " + timing.related_pin + " is not an input of " + cell.name);
      if (!timing.cell_rise || !timing.cell_fall)
        throw Error(library.file, timing.line, "the timing group from " + arc + " lacks cell_rise or cell_fall");
      const std::string rise = delay_ns(*timing.cell_rise, library, grid, "cell_rise from " + arc);
      const std::string fall = delay_ns(*timing.cell_fall, library, grid, "cell_fall from " + arc);
      block << "    ";
      if (!timing.when.empty())
        block << "if (" << verilog_expression(timing.when, inputs, library.file, timing.line) << ") ";
      block << "(" << timing.related_pin << " => " << output.name << ") = (" << rise << ", " << fall << ");\n";
      ++paths;
    }
  }
  if (paths == 0) throw Error(library.file, cell.line, "cell " + cell.name + " has no timing group for a path");
  block << "  endspecify\n";
  return block.str();
}

std::string specified_model(const Library& library, const Grid& grid, const std::string& model,
                            const std::string& model_file, const std::string& command) {
  const std::string plain = without_comments(model);
  const std::regex module_header(R"(\bmodule\s+([A-Za-z_]\w*)\s*\(([^)]*)\)\s*;)");
  const std::regex end_keyword(R"(\bendmodule\b)");
  const std::regex specify_keyword(R"(\bspecify\b)");
  const std::regex module_keyword(R"(\bmodule\b)");
  const std::regex timescale(R"(`timescale\s+1\s*ns\s*/\s*1\s*ps\b)");

  const auto count = [&](const std::regex& pattern) {
    return std::distance(std::sregex_iterator(plain.begin(), plain.end(), pattern), std::sregex_iterator());
  };
  if (count(module_keyword) != 1 || count(end_keyword) != 1)
    throw Error(model_file, 0, "the model is to hold one module and one endmodule");
  if (count(specify_keyword) != 0) throw Error(model_file, 0, "the model holds a specify block already");
  if (!std::regex_search(plain, timescale))
    throw Error(model_file, 0, "the model is not under `timescale 1ns / 1ps, in which the delays are written");
  std::smatch header;
  if (!std::regex_search(plain, header, module_header))
    throw Error(model_file, 0, "the model's module header does not read as module NAME (PORTS);");
  const std::string name = header[1];
  std::vector<std::string> ports;
  std::istringstream list(header[2].str());
  for (std::string entry; std::getline(list, entry, ',');) {
    std::istringstream words(entry);
    std::string last;
    for (std::string word; words >> word;) last = word;
    ports.push_back(last);
  }

  const Cell& cell = library.cell(name);
  for (const Pin& output : cell.pins)
    for (const Timing& timing : output.timings)
      for (const std::string& pin : {timing.related_pin, output.name})
        if (std::find(ports.begin(), ports.end(), pin) == ports.end())
          throw Error(model_file, line_at(model, static_cast<std::size_t>(header.position(0))),
                      "module " + name + " has no port " + pin + ", which a timing group of " + library.file +
                          " names");
  const std::string block = specify_block(library, cell, grid);

  std::smatch end;
  std::regex_search(plain, end, end_keyword);
  const std::size_t at = model.rfind('\n', static_cast<std::size_t>(end.position(0)));
  const std::size_t line_start = at == std::string::npos ? 0 : at + 1;
  if (plain.find_first_not_of(" \t", line_start) != static_cast<std::size_t>(end.position(0)))
    throw Error(model_file, line_at(model, line_start), "endmodule is to stand at the start of its own line");
  return "// Generated by `weft specify` (src/char) from the Liberty file " + library.file + " and the model " +
         model_file + "; make it again by `" + command + "`\n" + model.substr(0, line_start) + block +
         model.substr(line_start);
}

std::string specified_model_file(const Library& library, const Grid& grid, const std::string& model_path,
                                 const std::string& command) {
  std::ifstream file(model_path);
  if (!file) throw Error(model_path, 0, "cannot open the model");
  std::ostringstream text;
  text << file.rdbuf();
  return specified_model(library, grid, text.str(), model_path, command);
}

}  // namespace wc::liberty
