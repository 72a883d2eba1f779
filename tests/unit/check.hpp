// Assertions for the unit tests
#pragma once

#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <string>

namespace unit {

struct Tally {
  int passed = 0;
  int failed = 0;
  int misses = 0;
};

inline Tally& tally() {
  static Tally counts;
  return counts;
}

inline void record(bool holds, const char* file, int line, const std::string& text) {
  if (holds) {
    ++tally().passed;
    return;
  }
  ++tally().failed;
  std::printf("%s:%d: failed: %s\n", file, line, text.c_str());
}

// Runs body; true when it throws an exception whose what() holds substring.
// The message of any other outcome goes to outcome.
template <typename Body>
bool throws(Body body, const std::string& substring, std::string& outcome) {
  try {
    body();
  } catch (const std::exception& error) {
    outcome = error.what();
    return outcome.find(substring) != std::string::npos;
  } catch (...) {
    outcome = "an exception that is not a std::exception";
    return false;
  }
  outcome = "no exception";
  return false;
}

// A product fault that a test shows: printed, counted, never failing the run.
// A miss that holds again is printed too, so it can move back among the tests.
inline void known_miss(bool holds, const std::string& what) {
  if (holds) {
    std::printf("known miss now holds, move it to the tests: %s\n", what.c_str());
    return;
  }
  ++tally().misses;
  std::printf("miss: %s\n", what.c_str());
}

inline int finish() {
  std::printf("%d passed, %d failed\n", tally().passed, tally().failed);
  if (tally().misses > 0) std::printf("%d known misses\n", tally().misses);
  return tally().failed == 0 ? 0 : 1;
}

}  // namespace unit

#define CHECK(condition) ::unit::record(static_cast<bool>(condition), __FILE__, __LINE__, #condition)

#define FAIL(message) ::unit::record(false, __FILE__, __LINE__, (message))

#define EXPECT_THROWS(expression, substring)                                                              \
  do {                                                                                                    \
    std::string outcome_;                                                                                 \
    const bool holds_ = ::unit::throws([&] { (void)(expression); }, (substring), outcome_);              \
    ::unit::record(holds_, __FILE__, __LINE__,                                                            \
                   std::string(#expression " throws '") + (substring) + "', got: " + outcome_);           \
  } while (0)

namespace unit {

// A test input file as text; a file that cannot be read fails the test
inline std::string read_text(const std::string& path) {
  std::ifstream file(path);
  std::ostringstream text;
  text << file.rdbuf();
  record(static_cast<bool>(file), __FILE__, __LINE__, "read " + path);
  return text.str();
}

}  // namespace unit
