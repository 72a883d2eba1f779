#include "char/grid.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "cdl/cdl.hpp"

namespace wc::characterisation {

namespace {

int index_of(const std::string& word, const std::string& file, int line) {
  if (word.empty() || word.size() > 2 || word.find_first_not_of("0123456789") != std::string::npos)
    throw cdl::Error(file, line, "'" + word + "' is not an index");
  return std::stoi(word);
}

}  // namespace

double read_number(const std::string& word, const std::string& file, int line) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(word, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != word.size() || !std::isfinite(value))
    throw cdl::Error(file, line, "'" + word + "' is not a number");
  return value;
}

Grid parse_grid(const std::string& text, const std::string& file) {
  std::map<std::string, std::pair<std::vector<std::string>, int>> keys;
  std::istringstream in(text);
  std::string line;
  for (int number = 1; std::getline(in, line); ++number) {
    const std::size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words(line);
    std::string key;
    if (!(words >> key)) continue;
    std::vector<std::string> values;
    for (std::string word; words >> word;) values.push_back(word);
    if (!keys.emplace(key, std::make_pair(values, number)).second) throw cdl::Error(file, number, key + " given twice");
  }
  auto take = [&](const std::string& key) -> std::pair<std::vector<std::string>, int> {
    const auto found = keys.find(key);
    if (found == keys.end()) throw cdl::Error(file, 0, "no " + key);
    auto entry = found->second;
    keys.erase(found);
    if (entry.first.empty()) throw cdl::Error(file, entry.second, key + " takes a value");
    return entry;
  };
  auto increasing = [&](const std::string& key) {
    const auto [words, number] = take(key);
    std::vector<double> values;
    for (const std::string& word : words) {
      const double value = read_number(word, file, number);
      if (!(value > 0)) throw cdl::Error(file, number, key + " holds " + word + ", which is not positive");
      if (!values.empty() && !(value > values.back())) throw cdl::Error(file, number, key + " is not increasing");
      values.push_back(value);
    }
    return values;
  };
  auto single = [&](const std::string& key, std::size_t size) {
    const auto [words, number] = take(key);
    if (words.size() != 1) throw cdl::Error(file, number, key + " takes one index");
    const int index = index_of(words[0], file, number);
    if (index >= static_cast<int>(size)) throw cdl::Error(file, number, key + " " + words[0] + " lies outside the grid");
    return index;
  };

  Grid grid;
  grid.slews = increasing("slews_ns");
  grid.loads = increasing("loads_pf");
  grid.fit_slew = single("fit_slew", grid.slews.size());
  grid.heldout_load = single("heldout_load", grid.loads.size());
  grid.specify_slew = single("specify_slew", grid.slews.size());
  grid.specify_load = single("specify_load", grid.loads.size());
  const auto [fit_words, fit_line] = take("fit_loads");
  for (const std::string& word : fit_words) {
    const int index = index_of(word, file, fit_line);
    if (index >= static_cast<int>(grid.loads.size())) throw cdl::Error(file, fit_line, "fit load " + word + " lies outside the grid");
    if (index == grid.heldout_load) throw cdl::Error(file, fit_line, "the held-out load " + word + " is also a fit load");
    if (!grid.fit_loads.empty() && index <= grid.fit_loads.back()) throw cdl::Error(file, fit_line, "fit_loads is not increasing");
    grid.fit_loads.push_back(index);
  }
  if (grid.fit_loads.size() < 2) throw cdl::Error(file, fit_line, "the fit takes at least two loads");
  if (!keys.empty()) throw cdl::Error(file, keys.begin()->second.second, "unknown key " + keys.begin()->first);
  return grid;
}

Grid read_grid(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw cdl::Error(path, 0, "cannot open the grid");
  std::ostringstream text;
  text << file.rdbuf();
  return parse_grid(text.str(), path);
}

}  // namespace wc::characterisation
