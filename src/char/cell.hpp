// What the characteriser simulates of one cell: its output function, the input pairs
// that switch together, and its timing arcs, read from char/NAME.char.
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace wc::characterisation {

// Input levels of one state, by pin name
using State = std::map<std::string, bool>;

// A Boolean expression over pin names in Liberty's notation: ! & | ^ and brackets
// (also ' after a term, * and + as Liberty allows, and the constants 0 and 1).
class Expression {
 public:
  Expression() = default;
  // Throws std::invalid_argument for a text that does not parse
  static Expression parse(const std::string& text);

  bool empty() const { return root_ == nullptr; }
  const std::string& text() const { return text_; }
  // Throws std::invalid_argument for a pin that the state does not give
  bool value(const State& state) const;
  // Every pin name, in the order of first use
  std::vector<std::string> pins() const;

  struct Node;

 private:
  std::string text_;
  std::shared_ptr<const Node> root_;
};

enum class Sense { positive, negative };

struct Arc {
  std::string related;  // input pin
  std::string output;
  Sense sense = Sense::positive;
  Expression when;  // empty for an arc that holds in every state
  int line = 0;
};

// Two inputs of which the second is always the complement of the first and switches with it
struct Pair {
  std::string pin;
  std::string complement;
};

struct Description {
  std::string cell;
  std::string file;
  std::vector<std::string> ports;   // the extracted netlist's port order
  std::vector<std::string> inputs;  // ports that are neither the output nor a supply
  std::string output;
  Expression function;
  std::vector<Pair> pairs;
  std::vector<Arc> arcs;
  std::vector<State> stated_states;  // leakage states given by `state` lines, if any

  // The complement of pin where it is the second of a pair, else empty
  std::string partner_of(const std::string& pin) const;
  bool is_complement(const std::string& pin) const;
};

// Every-state leakage is refused above this many inputs that switch on their own
// (16 states); a wider cell lists its states with `state` lines (design review W1).
constexpr int kMostStateInputs = 4;

// Reads a description; ports are the extracted netlist's ports in order. Every line is a
// comment or one of
//   cell NAME
//   output PIN FUNCTION
//   legal PIN COMPLEMENT
//   arc INPUT OUTPUT positive|negative [WHEN]
//   state PIN=0|1 ...
// Each fault throws cdl::Error with the file and line.
Description parse_description(const std::string& text, const std::string& file, const std::vector<std::string>& ports);
Description read_description(const std::string& path, const std::vector<std::string>& ports);

// The port order of the .subckt of that name in a SPICE netlist file
std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell);

// Every state of the inputs in which each pair holds complementary levels, in counting
// order with the first input as the highest bit; or the stated states. Refuses more than
// kMostStateInputs inputs that switch on their own where no states are stated.
std::vector<State> leakage_states(const Description& description);

// The side states of an arc: each state of the inputs other than the related pin and its
// complement that its `when` allows, in counting order, with the related pin low.
std::vector<State> side_states(const Description& description, const Arc& arc);

// A state as Liberty's `when`: A&!B&...
std::string when_text(const Description& description, const State& state);

// The supply level of a power port: 1 for VPWR and VPB, 0 for VGND and VNB
bool is_power_port(const std::string& port);
bool power_port_high(const std::string& port);

}  // namespace wc::characterisation
