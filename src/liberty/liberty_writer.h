#pragma once

#include <map>
#include <string>
#include <vector>

#include "log_reader.h"

namespace fplib {

struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  // values[i][j] at index_1[i], index_2[j]
  std::vector<std::vector<double>> values;
};

struct CellView {
  std::string name;
  double area = 0;

  Table cell_rise, cell_fall, rise_transition, fall_transition;
  Table q_rise_energy, q_fall_energy;
  Table clock_rise_low, clock_fall_low, clock_rise_high, clock_fall_high;
  Table data_rise_energy, data_fall_energy;
  Table setup_rise, setup_fall, hold_rise, hold_fall;
  Table width_high, width_low;
  double min_period = 0;
  double clock_rise_cap = 0, clock_fall_cap = 0, data_rise_cap = 0, data_fall_cap = 0;
  std::map<std::string, double> leakage;
};

// a searched table: index_1 the data slew, index_2 the clock slew, values in ns
Table constraint_table(const Log& log, const std::string& kind);

// the worst of the searched periods, each taken at one clock slew
double worst_period(const std::vector<SearchValue>& periods);

// a cell's views from its logs; every log must be of the corner named
CellView collect(const std::string& cell, const std::vector<Log>& logs, const std::string& corner, Conditions& conditions);

std::string write_library(const Conditions& conditions, const std::vector<CellView>& cells);

double lef_area(const std::string& lef_path, const std::string& cell);

}  // namespace fplib
