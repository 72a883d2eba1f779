// Numbers in the module's messages
#pragma once

#include <sstream>
#include <string>

namespace wc::le {

inline std::string number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

}  // namespace wc::le
