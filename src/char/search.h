#pragma once

#include <functional>
#include <string>
#include <vector>

namespace fpchar {

struct Trial {
  double x = 0;
  double f = 0;
};

struct SearchResult {
  bool closed = false;
  double root = 0;
  // nearest trials on either side of the root
  double passing = 0;
  double failing = 0;
  // the last bracket has an end far from zero, as where a stored value flips
  bool step = false;
  std::vector<Trial> trials;
  std::string reason;
};

struct SearchLimits {
  int trials = 6;
  double tolerance = 4e-12;
  // a trial this close to zero ends the search
  double close_enough = 0.005;
  double least = -1e9;
  double greatest = 1e9;
};

// f(x) <= 0 passes and passing grows with x; the start bracket [low, high] is halved on the
// side its middle points to, widened outwards while trials last, then narrowed by secant steps
// with the Illinois weight
SearchResult bracketed_secant(const std::function<double(double)>& f, double low, double high,
                              const SearchLimits& limits);

}  // namespace fpchar
