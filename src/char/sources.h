#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fpchar {

struct SourceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// an ngspice expression with +, -, *, /, unary signs, parentheses, min, max and abs, and numbers
// with scale suffixes; names are looked up without regard to case
double evaluate(const std::string& expression, const std::map<std::string, double>& values);

// the deck's .param values, with 'altered' replacing the deck's own value of a parameter, as
// alterparam does before a reset
std::map<std::string, double> deck_params(const std::string& deck, const std::map<std::string, double>& altered);

struct Source {
  std::string name;
  std::vector<double> times;
  std::vector<double> values;
};

// every pwl source of the deck, its points evaluated
std::vector<Source> pwl_sources(const std::string& deck, const std::map<std::string, double>& altered);

// refuses a source whose time points do not strictly increase, which ngspice runs with a warning on
// another waveform than the one written
void require_increasing(const std::vector<Source>& sources, const std::string& where);

}  // namespace fpchar
