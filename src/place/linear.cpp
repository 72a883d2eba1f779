#include "place/linear.hpp"

#include <algorithm>
#include <cstdlib>
#include <map>
#include <sstream>
#include <stdexcept>

namespace wc::place {

int LinearModel::add(const std::string& name, Value low, Value high) {
  if (low > high) throw std::invalid_argument("empty range for " + name);
  for (const std::string& existing : names_)
    if (existing == name) throw std::invalid_argument("variable " + name + " declared twice");
  names_.push_back(name);
  low_.push_back(low);
  high_.push_back(high);
  return static_cast<int>(names_.size()) - 1;
}

int LinearModel::find(const std::string& name) const {
  for (std::size_t i = 0; i < names_.size(); ++i)
    if (names_[i] == name) return static_cast<int>(i);
  return -1;
}

void LinearModel::constrain(const std::string& name, std::vector<Term> terms, char sense, Value bound) {
  // Merge repeated variables so both writers see one coefficient each.
  std::map<int, Value> merged;
  for (const Term& term : terms) merged[term.variable] += term.coefficient;
  std::vector<Term> clean;
  for (const auto& [variable, coefficient] : merged)
    if (coefficient != 0) clean.push_back({coefficient, variable});
  if (clean.empty()) {
    const bool holds = sense == '<' ? 0 <= bound : sense == '>' ? 0 >= bound : bound == 0;
    if (!holds) throw std::logic_error("constraint " + name + " can never hold");
    return;
  }
  constraints_.push_back({name, std::move(clean), sense, bound});
}

std::size_t LinearModel::drop(const std::string& prefix) {
  const std::size_t before = constraints_.size();
  std::vector<Constraint> kept;
  for (Constraint& constraint : constraints_)
    if (constraint.name.compare(0, prefix.size(), prefix) != 0) kept.push_back(std::move(constraint));
  constraints_ = std::move(kept);
  return before - constraints_.size();
}

namespace {

std::string smt_number(Value value) {
  return value < 0 ? "(- " + std::to_string(-value) + ")" : std::to_string(value);
}

std::string smt_sum(const LinearModel& model, const std::vector<Term>& terms) {
  std::ostringstream out;
  if (terms.size() > 1) out << "(+";
  for (const Term& term : terms) {
    if (terms.size() > 1) out << ' ';
    if (term.coefficient == 1)
      out << model.name(term.variable);
    else
      out << "(* " << smt_number(term.coefficient) << ' ' << model.name(term.variable) << ')';
  }
  if (terms.size() > 1) out << ')';
  return out.str();
}

}  // namespace

namespace {

std::vector<Term> nonzero(const std::vector<Term>& terms) {
  std::vector<Term> kept;
  for (const Term& term : terms)
    if (term.coefficient != 0) kept.push_back(term);
  return kept;
}

}  // namespace

std::string LinearModel::smt2() const {
  std::ostringstream out;
  for (const std::string& line : comments_) out << "; " << line << '\n';
  out << "(set-logic QF_LIA)\n(set-option :opt.priority lex)\n";
  for (std::size_t i = 0; i < names_.size(); ++i) {
    out << "(declare-const " << names_[i] << " Int)\n";
    out << "(assert (and (>= " << names_[i] << ' ' << smt_number(low_[i]) << ") (<= " << names_[i] << ' '
        << smt_number(high_[i]) << ")))\n";
  }
  for (const Constraint& c : constraints_) {
    const char* op = c.sense == '<' ? "<=" : c.sense == '>' ? ">=" : "=";
    out << "(assert (! (" << op << ' ' << smt_sum(*this, c.terms) << ' ' << smt_number(c.bound) << ") :named "
        << c.name << "))\n";
  }
  for (const std::vector<Term>& level : levels_) {
    const std::vector<Term> terms = nonzero(level);
    if (!terms.empty()) out << "(minimize " << smt_sum(*this, terms) << ")\n";
  }
  out << "(check-sat)\n(get-objectives)\n(get-value (";
  for (std::size_t i = 0; i < names_.size(); ++i) out << (i ? " " : "") << names_[i];
  out << "))\n";
  return out.str();
}

namespace {

void lp_terms(std::ostringstream& out, const LinearModel& model, const std::vector<Term>& terms) {
  int on_line = 0;
  for (std::size_t i = 0; i < terms.size(); ++i) {
    const Term& term = terms[i];
    if (i > 0 || term.coefficient < 0) out << (term.coefficient < 0 ? " - " : " + ");
    const Value magnitude = term.coefficient < 0 ? -term.coefficient : term.coefficient;
    if (magnitude != 1) out << magnitude << ' ';
    out << model.name(term.variable);
    // LP readers limit line length
    if (++on_line == 8 && i + 1 < terms.size()) {
      out << "\n   ";
      on_line = 0;
    }
  }
}

}  // namespace

// OR-Tools reads the lp_solve form of LP: statements end in ';', no comments.
// The first level is the objective. Each later level is a row named level_K
// whose bound can never bind; the runner minimises these rows in turn.
std::string LinearModel::lp() const {
  std::ostringstream out;
  std::vector<std::vector<Term>> levels;
  for (const std::vector<Term>& level : levels_)
    if (!nonzero(level).empty()) levels.push_back(nonzero(level));
  out << "min: ";
  if (levels.empty())
    out << "0 " << names_.front();
  else
    lp_terms(out, *this, levels.front());
  out << ";\n";
  for (const Constraint& c : constraints_) {
    out << c.name << ": ";
    lp_terms(out, *this, c.terms);
    out << (c.sense == '<' ? " <= " : c.sense == '>' ? " >= " : " = ") << c.bound << ";\n";
  }
  for (std::size_t k = 1; k < levels.size(); ++k) {
    Value reach = 1;
    for (const Term& term : levels[k]) {
      const Value magnitude = std::max(std::llabs(low_[term.variable]), std::llabs(high_[term.variable]));
      reach += std::llabs(term.coefficient) * magnitude;
    }
    out << "level_" << k + 1 << ": ";
    lp_terms(out, *this, levels[k]);
    out << " >= " << -reach << ";\n";
  }
  for (std::size_t i = 0; i < names_.size(); ++i) out << low_[i] << " <= " << names_[i] << " <= " << high_[i] << ";\n";
  out << "int ";
  for (std::size_t i = 0; i < names_.size(); ++i) out << (i ? ", " : "") << names_[i];
  out << ";\n";
  return out.str();
}

}  // namespace wc::place
