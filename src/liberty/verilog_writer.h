#pragma once

#include <string>
#include <vector>

#include "liberty_reader.h"

namespace verilog {

// the CLK to Q arc is read at this clock slew (ns) and load (pF)
constexpr double arc_slew = 0.05;
constexpr double arc_load = 0.01;

// a single-edge D flip-flop and its timing in ns
struct Timing {
  std::string cell;
  std::vector<std::string> outputs, inputs;
  std::string clock, data, output;
  double rise = 0, fall = 0;
  double setup_rise = 0, setup_fall = 0, hold_rise = 0, hold_fall = 0;
  double width_high = 0, width_low = 0;
  double min_period = 0;
};

Timing timing(const liberty::Group& library, const std::string& cell);

std::string model(const Timing& timing, const std::string& source);

std::string number(double value);

}  // namespace verilog
