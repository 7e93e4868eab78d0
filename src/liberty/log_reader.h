#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fplib {

struct LogError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// the measurements of one analysis and the parameters it ran with
struct Record {
  std::map<std::string, double> params;
  std::map<std::string, double> measures;
  std::vector<std::string> failed;
  int line = 0;
};

// the corner and thresholds that a log's title states
struct Conditions {
  std::string corner;
  std::string process;
  double vdd = 0;
  double temp = 0;
  double delay_pct = 0;
  double slew_low_pct = 0;
  double slew_high_pct = 0;
};

struct SearchValue {
  std::string kind;
  double clock_slew = 0;
  double data_slew = 0;
  double value = 0;
  int line = 0;
};

struct Log {
  std::string path;
  std::string cell;
  std::string kind;
  Conditions conditions;
  std::vector<Record> records;
  std::vector<SearchValue> results;

  // the measure of a record, or an error naming the file and line
  double need(const Record& record, const std::string& name) const;
};

Log read_log(const std::string& path);
Log parse_log(const std::string& path, const std::string& text);

double parse_number(const std::string& word, const std::string& where);

}  // namespace fplib
