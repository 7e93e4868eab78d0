#pragma once

#include <map>
#include <mutex>
#include <string>
#include <vector>

#include "deck.h"
#include "search.h"

namespace fpchar {

struct Job {
  Kind kind;
  // the clock slews of one row, or of the whole table
  std::vector<double> clock_slews;
  std::string name;
};

std::vector<Job> corner_jobs(const Cell& cell);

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
  Cell cell;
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

// where a search starts and the values it may reach; 'far' is the reference trial's value, at
// which the cell must pass
struct SearchRange {
  double low;
  double high;
  double least;
  double greatest;
  double far;
};

SearchRange search_range(Kind kind, double clock_slew, bool pulsed);

std::map<std::string, double> delay_params(const Corner& corner, double clock_slew, double load);

// time a hold trial leaves the latch to resolve once the pulse and the data ramp are over
double settle_time(const Corner& corner);

// the value a finished search writes into its table
double written_value(Kind kind, const SearchResult& found);

// trial figures, f <= 0 where the trial passes
double constraint_figure(Kind kind, const std::map<std::string, double>& measures, double reference, double vdd,
                         size_t restore_nodes);
double width_figure(const std::map<std::string, double>& measures, double reference_rise, double reference_fall,
                    double vdd);
double period_figure(const std::map<std::string, double>& measures, const std::vector<double>& references,
                     double vdd);

}  // namespace fpchar
