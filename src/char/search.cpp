#include "search.h"

#include <algorithm>
#include <cmath>

namespace fpchar {

namespace {

// a failed capture reads +1 and a flipped or kept value about +-0.5, where a growing delay stays smaller
bool step(double f_low, double f_high) { return std::max(std::fabs(f_low), std::fabs(f_high)) >= 0.4; }

}  // namespace

SearchResult bracketed_secant(const std::function<double(double)>& f, double low, double high,
                              const SearchLimits& limits) {
  SearchResult result;
  auto trial = [&](double x) {
    double value = f(x);
    result.trials.push_back({x, value});
    return value;
  };
  auto spent = [&] { return static_cast<int>(result.trials.size()) >= limits.trials; };

  low = std::max(low, limits.least);
  high = std::min(high, limits.greatest);
  if (!(low < high) || limits.trials < 2) {
    result.reason = "empty start bracket";
    return result;
  }
  // the middle first, then the end on the side that the middle points to
  double middle = 0.5 * (low + high);
  double f_middle = trial(middle);
  double f_low, f_high;
  if (f_middle > 0) {
    low = middle;
    f_low = f_middle;
    f_high = trial(high);
  } else {
    high = middle;
    f_high = f_middle;
    f_low = trial(low);
  }

  // widen until the failing side lies below the passing side
  while (!(f_low > 0 && f_high <= 0)) {
    bool passes = f_low <= 0 && f_high <= 0;
    if (passes && low <= limits.least) {
      result.reason = "passes at the least value searched";
      return result;
    }
    if (!passes && high >= limits.greatest) {
      result.reason = "fails at the greatest value searched";
      return result;
    }
    if (spent()) {
      result.reason = "bracket not closed in " + std::to_string(limits.trials) + " trials";
      return result;
    }
    double width = high - low;
    if (passes) {
      high = low;
      f_high = f_low;
      low = std::max(limits.least, low - 2 * width);
      f_low = trial(low);
    } else {
      low = high;
      f_low = f_high;
      high = std::min(limits.greatest, high + 2 * width);
      f_high = trial(high);
    }
  }

  // narrow
  enum class Side { none, low, high } last = Side::none;
  double weight_low = f_low, weight_high = f_high;
  double width_before = 2 * (high - low);
  while (!spent() && high - low > limits.tolerance) {
    double x = high - weight_high * (high - low) / (weight_high - weight_low);
    // a bisection wherever the last two steps together did not halve the bracket, or where an end
    // sits far from zero, as a stored value that flips does, so that a secant step means little
    bool step_like = step(f_low, f_high);
    if (!(x > low && x < high) || high - low > 0.5 * width_before || step_like) x = 0.5 * (low + high);
    width_before = high - low;
    double value = trial(x);
    if (!step_like && std::fabs(value) <= limits.close_enough) {
      result.closed = true;
      result.root = x;
      result.passing = value <= 0 ? x : high;
      result.failing = value <= 0 ? low : x;
      return result;
    }
    if (value > 0) {
      low = x;
      f_low = weight_low = value;
      if (last == Side::low) weight_high *= 0.5;
      last = Side::low;
    } else {
      high = x;
      f_high = weight_high = value;
      if (last == Side::high) weight_low *= 0.5;
      last = Side::high;
    }
  }
  result.closed = true;
  result.passing = high;
  result.failing = low;
  result.step = step(f_low, f_high);
  if (result.step) {
    // a step left wider than the tolerance gives its passing end, which errs on the safe side
    result.root = high - low <= limits.tolerance ? 0.5 * (low + high) : high;
  } else {
    result.root = std::clamp(high - f_high * (high - low) / (f_high - f_low), low, high);
  }
  return result;
}

}  // namespace fpchar
