#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "corner.h"

namespace fpchar {

struct DescriptionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// index points in seconds and farads
struct Grid {
  std::vector<double> clock_slews;
  std::vector<double> loads;
  std::vector<double> constraint_clock_slews;
  std::vector<double> constraint_data_slews;
  std::vector<double> power_data_slews;
  std::vector<double> width_clock_slews;
  std::vector<double> period_clock_slews;
  double constraint_load = 0;
};

struct Cell {
  std::string name;
  std::string netlist;
  // subckt port order; the decks drive D, CLK and Q and the supplies, and tie the rest
  std::vector<std::string> ports;
  std::string data, clock, output;
  std::vector<std::string> tie_high, tie_low;
  std::vector<std::string> edges;
  // stored state at the level of Q and its inverse, set by .ic at the start of a run
  std::string state_node, state_inverse;
  bool pulsed = false;
  // precharged nodes of a pulsed cell, which must be back near VDD before a hold trial judges Q
  std::vector<std::string> restore;
  Grid grid;

  double clock_axis_end() const { return grid.clock_slews.back(); }
  bool stores_on(const std::string& edge) const;
};

struct Description {
  std::string path;
  std::vector<Corner> corners;
  std::map<std::string, Cell> cells;

  const Corner& corner(const std::string& name) const;
  const Cell& cell(const std::string& name) const;
};

Description parse_description(const std::string& path, const std::string& text);
Description read_description(const std::string& path);

}  // namespace fpchar
