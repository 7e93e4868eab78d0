#pragma once

#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace check {

inline int failures = 0;

inline void expect(bool condition, const char* text, int line) {
  if (!condition) {
    std::fprintf(stderr, "  line %d: %s\n", line, text);
    ++failures;
  }
}

template <typename Error, typename Body>
bool throws(Body body) {
  try {
    body();
  } catch (const Error&) {
    return true;
  } catch (...) {
    return false;
  }
  return false;
}

template <typename Body>
bool accepts(Body body) {
  try {
    body();
  } catch (...) {
    return false;
  }
  return true;
}

// runs the named cases, or all of them; the exit status counts failed cases
inline int run(const std::map<std::string, std::function<void()>>& cases, int argc, char** argv) {
  std::vector<std::string> names;
  for (int k = 1; k < argc; ++k) names.push_back(argv[k]);
  if (names.empty()) {
    for (const auto& entry : cases) names.push_back(entry.first);
  }
  int failed = 0;
  for (const auto& name : names) {
    auto found = cases.find(name);
    if (found == cases.end()) {
      std::fprintf(stderr, "no case named %s\n", name.c_str());
      return 2;
    }
    int before = failures;
    try {
      found->second();
    } catch (const std::exception& error) {
      std::fprintf(stderr, "  unexpected exception: %s\n", error.what());
      ++failures;
    }
    bool passed = failures == before;
    std::printf("%s %s\n", passed ? "ok    " : "FAILED", name.c_str());
    if (!passed) ++failed;
  }
  return failed ? 1 : 0;
}

}  // namespace check

// plain assert is compiled out in the Release build
#define CHECK(condition) check::expect((condition), #condition, __LINE__)
#define CHECK_ACCEPTS(body) check::expect(check::accepts([&] { body; }), "accepts: " #body, __LINE__)
#define CHECK_THROWS(Error, body) check::expect(check::throws<Error>([&] { body; }), "throws " #Error ": " #body, __LINE__)
