// An integer linear model written both as SMT-LIB2 for z3 and as LP for OR-Tools.
#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace wc::place {

using Value = std::int64_t;

struct Term {
  Value coefficient;
  int variable;
};

struct Constraint {
  std::string name;
  std::vector<Term> terms;
  char sense;  // '<', '>' or '='
  Value bound;
};

class LinearModel {
 public:
  int add(const std::string& name, Value low, Value high);
  int binary(const std::string& name) { return add(name, 0, 1); }
  int find(const std::string& name) const;
  void constrain(const std::string& name, std::vector<Term> terms, char sense, Value bound);
  // Objectives in priority order, minimised one after the other: z3 takes them
  // as lexicographic objectives, the LP as its objective and rows level_2 onward.
  void minimize(std::vector<std::vector<Term>> levels) { levels_ = std::move(levels); }
  void comment(const std::string& line) { comments_.push_back(line); }

  std::size_t size() const { return names_.size(); }
  const std::string& name(int variable) const { return names_[variable]; }
  std::pair<Value, Value> bounds(int variable) const { return {low_[variable], high_[variable]}; }
  const std::vector<Constraint>& constraints() const { return constraints_; }
  const std::vector<std::vector<Term>>& levels() const { return levels_; }
  // Removes the named constraints; returns how many went.
  std::size_t drop(const std::string& prefix);

  std::string smt2() const;
  std::string lp() const;

 private:
  std::vector<std::string> names_;
  std::vector<Value> low_, high_;
  std::vector<Constraint> constraints_;
  std::vector<std::vector<Term>> levels_;
  std::vector<std::string> comments_;
};

}  // namespace wc::place
