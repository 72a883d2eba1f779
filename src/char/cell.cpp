#include "char/cell.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cdl/cdl.hpp"

namespace wc::characterisation {

struct Expression::Node {
  enum class Kind { pin, constant, negate, conjoin, disjoin, exclusive } kind = Kind::pin;
  std::string pin;
  bool constant = false;
  std::shared_ptr<const Node> left, right;
};

namespace {

using Node = Expression::Node;
using NodePointer = std::shared_ptr<const Node>;

// Recursive descent: or over xor over and over unary
class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePointer whole() {
    NodePointer node = disjunction();
    skip();
    if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return node;
  }

 private:
  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }
  bool take(char c) {
    skip();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }
  [[noreturn]] void fail(const std::string& what) const {
    throw std::invalid_argument("expression '" + text_ + "': " + what);
  }
  static NodePointer join(Node::Kind kind, NodePointer left, NodePointer right) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }
  NodePointer disjunction() {
    NodePointer node = exclusion();
    while (take('|') || take('+')) node = join(Node::Kind::disjoin, node, exclusion());
    return node;
  }
  NodePointer exclusion() {
    NodePointer node = conjunction();
    while (take('^')) node = join(Node::Kind::exclusive, node, conjunction());
    return node;
  }
  NodePointer conjunction() {
    NodePointer node = unary();
    while (take('&') || take('*')) node = join(Node::Kind::conjoin, node, unary());
    return node;
  }
  NodePointer unary() {
    if (take('!')) return postfix(join(Node::Kind::negate, unary(), nullptr));
    if (take('(')) {
      NodePointer inner = disjunction();
      if (!take(')')) fail("a bracket is not closed");
      return postfix(inner);
    }
    skip();
    const std::size_t start = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
    if (at_ == start) fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "a term is missing");
    const std::string word = text_.substr(start, at_ - start);
    auto node = std::make_shared<Node>();
    if (word == "0" || word == "1") {
      node->kind = Node::Kind::constant;
      node->constant = word == "1";
    } else if (std::isdigit(static_cast<unsigned char>(word[0]))) {
      fail("'" + word + "' is no pin name");
    } else {
      node->pin = word;
    }
    return postfix(node);
  }
  NodePointer postfix(NodePointer node) {
    while (take('\'')) node = join(Node::Kind::negate, node, nullptr);
    return node;
  }

  const std::string& text_;
  std::size_t at_ = 0;
};

bool evaluate(const Node& node, const State& state) {
  switch (node.kind) {
    case Node::Kind::pin: {
      const auto found = state.find(node.pin);
      if (found == state.end()) throw std::invalid_argument("no level for pin " + node.pin);
      return found->second;
    }
    case Node::Kind::constant:
      return node.constant;
    case Node::Kind::negate:
      return !evaluate(*node.left, state);
    case Node::Kind::conjoin:
      return evaluate(*node.left, state) && evaluate(*node.right, state);
    case Node::Kind::disjoin:
      return evaluate(*node.left, state) || evaluate(*node.right, state);
    case Node::Kind::exclusive:
      return evaluate(*node.left, state) != evaluate(*node.right, state);
  }
  return false;
}

void collect(const Node& node, std::vector<std::string>& pins) {
  if (node.kind == Node::Kind::pin) {
    if (std::find(pins.begin(), pins.end(), node.pin) == pins.end()) pins.push_back(node.pin);
    return;
  }
  if (node.left) collect(*node.left, pins);
  if (node.right) collect(*node.right, pins);
}

std::vector<std::string> words_of(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

// Rest of the line after its first n words
std::string rest_of(const std::string& line, int n) {
  std::size_t at = 0;
  for (int i = 0; i < n; ++i) {
    at = line.find_first_not_of(" \t", at);
    at = line.find_first_of(" \t", at);
    if (at == std::string::npos) return "";
  }
  const std::size_t start = line.find_first_not_of(" \t", at);
  if (start == std::string::npos) return "";
  const std::size_t end = line.find_last_not_of(" \t\r");
  return line.substr(start, end - start + 1);
}

// Pins that switch on their own: inputs that are not the complement of a pair
std::vector<std::string> free_inputs(const Description& description) {
  std::vector<std::string> pins;
  for (const std::string& pin : description.inputs)
    if (!description.is_complement(pin)) pins.push_back(pin);
  return pins;
}

// Every assignment of the free pins, first pin the highest bit, with each complement set
std::vector<State> assignments(const Description& description, const std::vector<std::string>& pins) {
  std::vector<State> states;
  const unsigned count = 1u << pins.size();
  for (unsigned code = 0; code < count; ++code) {
    State state;
    for (std::size_t i = 0; i < pins.size(); ++i) state[pins[i]] = (code >> (pins.size() - 1 - i)) & 1u;
    for (const Pair& pair : description.pairs)
      if (state.count(pair.pin)) state[pair.complement] = !state[pair.pin];
    states.push_back(state);
  }
  return states;
}

}  // namespace

Expression Expression::parse(const std::string& text) {
  Expression expression;
  expression.text_ = text;
  expression.root_ = Parser(expression.text_).whole();
  return expression;
}

bool Expression::value(const State& state) const {
  if (!root_) throw std::invalid_argument("empty expression");
  return evaluate(*root_, state);
}

std::vector<std::string> Expression::pins() const {
  std::vector<std::string> pins;
  if (root_) collect(*root_, pins);
  return pins;
}

std::string Description::partner_of(const std::string& pin) const {
  for (const Pair& pair : pairs)
    if (pair.pin == pin) return pair.complement;
  return "";
}

bool Description::is_complement(const std::string& pin) const {
  return std::any_of(pairs.begin(), pairs.end(), [&](const Pair& pair) { return pair.complement == pin; });
}

bool is_power_port(const std::string& port) { return cdl::is_supply(port); }

bool power_port_high(const std::string& port) { return port == "VPWR" || port == "VPB"; }

Description parse_description(const std::string& text, const std::string& file, const std::vector<std::string>& ports) {
  using cdl::Error;
  Description description;
  description.file = file;
  description.ports = ports;
  std::set<std::string> port_set(ports.begin(), ports.end());
  if (port_set.size() != ports.size()) throw Error(file, 0, "the netlist names a port twice");
  auto is_input = [&](const std::string& pin) {
    return port_set.count(pin) && !is_power_port(pin) && pin != description.output;
  };
  auto expression = [&](const std::string& words, int number) {
    try {
      Expression parsed = Expression::parse(words);
      for (const std::string& pin : parsed.pins())
        if (!is_input(pin)) throw Error(file, number, "'" + pin + "' in '" + words + "' is not an input of the cell");
      return parsed;
    } catch (const std::invalid_argument& error) {
      throw Error(file, number, error.what());
    }
  };

  std::istringstream in(text);
  std::string line;
  std::vector<std::pair<std::vector<std::string>, int>> later;
  for (int number = 1; std::getline(in, line); ++number) {
    const std::size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    const std::vector<std::string> w = words_of(line);
    if (w.empty()) continue;
    if (w[0] == "cell") {
      if (w.size() != 2) throw Error(file, number, "cell takes one name");
      if (!description.cell.empty()) throw Error(file, number, "a second cell line");
      description.cell = w[1];
    } else if (w[0] == "output") {
      if (w.size() < 3) throw Error(file, number, "output takes a pin and its function");
      if (!description.output.empty()) throw Error(file, number, "a second output; the characteriser takes one");
      if (!port_set.count(w[1]) || is_power_port(w[1])) throw Error(file, number, "output " + w[1] + " is no signal port");
      description.output = w[1];
      later.push_back({{"function", rest_of(line, 2)}, number});
    } else if (w[0] == "legal" || w[0] == "arc" || w[0] == "state") {
      // after the output is known, so inputs can be told apart
      std::vector<std::string> entry = w;
      if (w[0] == "arc" && w.size() > 4) {
        entry.resize(4);
        entry.push_back(rest_of(line, 4));
      }
      later.push_back({entry, number});
    } else {
      throw Error(file, number, "unknown keyword '" + w[0] + "'");
    }
  }
  if (description.cell.empty()) throw Error(file, 0, "no cell line");
  if (description.output.empty()) throw Error(file, 0, "no output line");
  for (const std::string& port : ports)
    if (is_input(port)) description.inputs.push_back(port);

  for (const auto& [w, number] : later) {
    if (w[0] == "function") {
      description.function = expression(w[1], number);
    } else if (w[0] == "legal") {
      if (w.size() != 3) throw Error(file, number, "legal takes a pin and its complement");
      if (!is_input(w[1]) || !is_input(w[2]) || w[1] == w[2])
        throw Error(file, number, "legal takes two different inputs of the cell");
      for (const Pair& pair : description.pairs)
        if (pair.pin == w[1] || pair.pin == w[2] || pair.complement == w[1] || pair.complement == w[2])
          throw Error(file, number, "an input stands in two pairs");
      description.pairs.push_back({w[1], w[2]});
    } else if (w[0] == "arc") {
      if (w.size() < 4) throw Error(file, number, "arc takes an input, an output, a sense and a condition");
      Arc arc;
      arc.line = number;
      arc.related = w[1];
      arc.output = w[2];
      if (!is_input(arc.related)) throw Error(file, number, arc.related + " is not an input of the cell");
      if (arc.output != description.output) throw Error(file, number, arc.output + " is not the output");
      if (w[3] == "positive") arc.sense = Sense::positive;
      else if (w[3] == "negative") arc.sense = Sense::negative;
      else throw Error(file, number, "sense '" + w[3] + "' is neither positive nor negative");
      if (w.size() > 4) arc.when = expression(w[4], number);
      description.arcs.push_back(arc);
    } else if (w[0] == "state") {
      State state;
      for (std::size_t i = 1; i < w.size(); ++i) {
        const std::size_t equals = w[i].find('=');
        const std::string pin = w[i].substr(0, equals);
        const std::string level = equals == std::string::npos ? "" : w[i].substr(equals + 1);
        if (!is_input(pin) || (level != "0" && level != "1") || state.count(pin))
          throw Error(file, number, "'" + w[i] + "' is not PIN=0 or PIN=1 of an input given once");
        state[pin] = level == "1";
      }
      if (state.size() != description.inputs.size()) throw Error(file, number, "a state gives every input a level");
      description.stated_states.push_back(state);
    }
  }
  if (description.function.empty()) throw Error(file, 0, "no function");
  if (description.arcs.empty()) throw Error(file, 0, "no arc");

  // Each arc must switch the output as its sense says in every side state
  for (const Arc& arc : description.arcs) {
    if (description.is_complement(arc.related))
      throw Error(file, arc.line, arc.related + " switches with its pair's first pin and takes no arc of its own");
    const std::vector<State> sides = side_states(description, arc);
    if (sides.empty()) throw Error(file, arc.line, "no legal state meets the arc's condition");
    for (State state : sides) {
      const bool low = description.function.value(state);
      state[arc.related] = true;
      const std::string partner = description.partner_of(arc.related);
      if (!partner.empty()) state[partner] = false;
      const bool high = description.function.value(state);
      if (low == high || high != (arc.sense == Sense::positive))
        throw Error(file, arc.line, "the function does not switch " + std::string(arc.sense == Sense::positive ? "with" : "against") +
                                        " " + arc.related + " in the state " + when_text(description, state));
    }
  }
  for (const State& state : description.stated_states)
    for (const Pair& pair : description.pairs)
      if (state.at(pair.pin) == state.at(pair.complement))
        throw Error(file, 0, "a stated state gives " + pair.pin + " and " + pair.complement + " one level");
  return description;
}

Description read_description(const std::string& path, const std::vector<std::string>& ports) {
  std::ifstream file(path);
  if (!file) throw cdl::Error(path, 0, "cannot open the description");
  std::ostringstream text;
  text << file.rdbuf();
  return parse_description(text.str(), path, ports);
}

std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell) {
  std::ifstream file(path);
  if (!file) throw cdl::Error(path, 0, "cannot open the netlist");
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    std::vector<std::string> w = words_of(line);
    if (w.size() >= 2) {
      std::string keyword = w[0];
      std::transform(keyword.begin(), keyword.end(), keyword.begin(), [](unsigned char c) { return std::tolower(c); });
      if (keyword == ".subckt" && w[1] == cell) {
        // a continuation line would hold more ports
        std::string next;
        if (std::getline(file, next) && !next.empty() && next[0] == '+')
          throw cdl::Error(path, number + 1, "the .subckt line of " + cell + " continues, which this reader does not take");
        return std::vector<std::string>(w.begin() + 2, w.end());
      }
    }
  }
  throw cdl::Error(path, 0, "no .subckt " + cell);
}

std::vector<State> leakage_states(const Description& description) {
  if (!description.stated_states.empty()) return description.stated_states;
  const std::vector<std::string> pins = free_inputs(description);
  if (static_cast<int>(pins.size()) > kMostStateInputs)
    throw cdl::Error(description.file, 0,
                     description.cell + " has " + std::to_string(pins.size()) +
                         " inputs that switch on their own, above the " + std::to_string(kMostStateInputs) +
                         " for which every state's leakage is simulated; list its states with state lines");
  return assignments(description, pins);
}

std::vector<State> side_states(const Description& description, const Arc& arc) {
  std::vector<std::string> pins;
  for (const std::string& pin : free_inputs(description))
    if (pin != arc.related) pins.push_back(pin);
  if (static_cast<int>(pins.size()) > kMostStateInputs)
    throw cdl::Error(description.file, arc.line, "more side inputs than " + std::to_string(kMostStateInputs));
  std::vector<State> sides;
  for (State state : assignments(description, pins)) {
    state[arc.related] = false;
    const std::string partner = description.partner_of(arc.related);
    if (!partner.empty()) state[partner] = true;
    bool allowed = true;
    if (!arc.when.empty()) {
      // The condition may name the related pin's complement; it holds on either side of the edge
      State after = state;
      after[arc.related] = true;
      if (!partner.empty()) after[partner] = false;
      const std::vector<std::string> named = arc.when.pins();
      const bool names_related = std::find(named.begin(), named.end(), arc.related) != named.end() ||
                                 (!partner.empty() && std::find(named.begin(), named.end(), partner) != named.end());
      allowed = names_related ? (arc.when.value(state) || arc.when.value(after)) : arc.when.value(state);
    }
    if (allowed) sides.push_back(state);
  }
  return sides;
}

std::string when_text(const Description& description, const State& state) {
  std::string text;
  for (const std::string& pin : description.inputs) {
    const auto found = state.find(pin);
    if (found == state.end()) continue;
    if (!text.empty()) text += "&";
    text += (found->second ? "" : "!") + pin;
  }
  return text;
}

}  // namespace wc::characterisation
