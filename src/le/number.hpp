// Numbers in the module's messages and inputs
#pragma once

#include <cmath>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>

namespace wc::le {

inline std::string number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

// The whole text as a finite number, or nothing
inline std::optional<double> finite_number(const std::string& text) {
  double value = 0;
  std::size_t used = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    return std::nullopt;
  }
  if (used != text.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

}  // namespace wc::le
