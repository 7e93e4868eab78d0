#pragma once

#include <map>
#include <mutex>
#include <string>
#include <vector>

#include "deck.h"
#include "search.h"

namespace fpchar {

struct Grid {
  std::vector<double> clock_slews{0.0186e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.3e-9};
  std::vector<double> loads{0.001e-12, 0.01e-12, 0.04e-12, 0.12e-12, 0.3e-12};
  std::vector<double> constraint_clock_slews{0.0186e-9, 0.1e-9, 0.3e-9};
  std::vector<double> constraint_data_slews{0.0186e-9, 0.3e-9, 1.263e-9};
  std::vector<double> power_data_slews{0.0186e-9, 0.1e-9, 0.3e-9, 0.6e-9, 1.263e-9};
  std::vector<double> width_clock_slews{0.0186e-9, 0.1e-9, 0.3e-9};
  // a 0.3 ns ramp alone sets a period of 1 ns, so the search stops at 0.1 ns
  std::vector<double> period_clock_slews{0.0186e-9, 0.1e-9};
  double constraint_load = 0.01e-12;
};

struct Job {
  Kind kind;
  // the clock slews of one row, or of the whole table
  std::vector<double> clock_slews;
  std::string name;
};

std::vector<Job> corner_jobs(const Grid& grid);

// search results of one corner, by kind, clock slew and data slew
class Results {
 public:
  void put(const std::string& key, double value);
  bool get(const std::string& key, double& value) const;

 private:
  mutable std::mutex lock_;
  std::map<std::string, double> values_;
};

std::string result_key(Kind kind, double clock_slew, double data_slew);

struct JobContext {
  const Corner* corner = nullptr;
  CellPins cell;
  Grid grid;
  std::string pdk_root;
  std::string folder;
  std::string program = "ngspice";
  int trials = 6;
  Results* results = nullptr;
  const Results* start = nullptr;
};

struct JobOutcome {
  int trials = 0;
  double cpu_seconds = 0;
  int searches = 0;
  std::vector<std::string> failures;
};

JobOutcome run_job(const Job& job, const JobContext& context);

// trial figures, f <= 0 where the trial passes
double constraint_figure(Kind kind, const std::map<std::string, double>& measures, double reference, double vdd);
double width_figure(const std::map<std::string, double>& measures, double reference_rise, double reference_fall,
                    double vdd);
double period_figure(const std::map<std::string, double>& measures, const std::vector<double>& references,
                     double vdd);

}  // namespace fpchar
