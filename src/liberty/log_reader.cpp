#include "log_reader.h"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

namespace fplib {

namespace {

std::string at(const std::string& path, int line) { return path + ":" + std::to_string(line); }

std::map<std::string, std::string> words(const std::string& text, const std::string& where) {
  std::map<std::string, std::string> values;
  std::istringstream in(text);
  std::string word;
  while (in >> word) {
    auto equals = word.find('=');
    if (equals == std::string::npos || equals == 0) throw LogError(where + ": unread word '" + word + "'");
    values[word.substr(0, equals)] = word.substr(equals + 1);
  }
  return values;
}

std::string take(std::map<std::string, std::string>& values, const std::string& key, const std::string& where) {
  auto found = values.find(key);
  if (found == values.end()) throw LogError(where + ": no " + key + "=");
  std::string value = found->second;
  values.erase(found);
  return value;
}

}  // namespace

double parse_number(const std::string& word, const std::string& where) {
  char* end = nullptr;
  double value = std::strtod(word.c_str(), &end);
  if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value)) {
    throw LogError(where + ": '" + word + "' is not a number");
  }
  return value;
}

double Log::need(const Record& record, const std::string& name) const {
  auto found = record.measures.find(name);
  if (found == record.measures.end()) {
    throw LogError(at(path, record.line) + ": measurement " + name + " is missing or failed");
  }
  return found->second;
}

Log parse_log(const std::string& path, const std::string& text) {
  static const std::regex title(R"(^Circuit: \* (\S+) (\S+) (.*)$)");
  static const std::regex temperature(R"(^Doing analysis at TEMP = (\S+) and TNOM)");
  static const std::regex alter(R"(^(?:ngspice \d+ -> )?alterparam (\w+)=(\S+)\s*$)");
  static const std::regex measure(R"(^([A-Za-z_]\w*)\s+=\s+(\S+)(\s+(at|from|to)=.*)?\s*$)");
  static const std::regex prompt(R"(^ngspice \d+ -> )");
  // a source or time step that ngspice had to change ran another stimulus than the deck's
  static const std::regex warned(R"((warning\s*:.*(source|pwl|step))|timestep too small|tmax is now set)",
                                 std::regex::icase);

  Log log;
  log.path = path;
  std::istringstream in(text);
  std::string row;
  int line = 0;
  bool titled = false;
  std::string first_title;
  bool inside = false;
  std::map<std::string, double> params;
  while (std::getline(in, row)) {
    ++line;
    const std::string where = at(path, line);
    std::smatch match;
    if (std::regex_search(row, warned)) throw LogError(where + ": ngspice warned '" + row + "'");
    if (std::regex_match(row, match, title)) {
      // each reset prints the title again
      if (titled) {
        if (row != first_title) throw LogError(where + ": a second circuit in one log");
        continue;
      }
      titled = true;
      first_title = row;
      log.cell = match[1];
      log.kind = match[2];
      auto values = words(match[3], where);
      // ngspice prints the title in lower case
      log.conditions.corner = take(values, "corner", where);
      log.conditions.process = take(values, "process", where);
      log.conditions.vdd = parse_number(take(values, "vdd", where), where);
      log.conditions.temp = parse_number(take(values, "temp", where), where);
      log.conditions.delay_pct = parse_number(take(values, "delay_pct", where), where);
      std::string slew = take(values, "slew_pct", where);
      auto dash = slew.find('-');
      if (dash == std::string::npos) throw LogError(where + ": slew_pct is not LOW-HIGH");
      log.conditions.slew_low_pct = parse_number(slew.substr(0, dash), where);
      log.conditions.slew_high_pct = parse_number(slew.substr(dash + 1), where);
      if (!values.empty()) throw LogError(where + ": unread word " + values.begin()->first);
      continue;
    }
    if (std::regex_search(row, match, temperature)) {
      if (!titled) throw LogError(where + ": analysis before the circuit title");
      double temp = parse_number(match[1], where);
      if (std::fabs(temp - log.conditions.temp) > 0.01) {
        throw LogError(where + ": ran at " + match[1].str() + " C, the title says " + std::to_string(log.conditions.temp));
      }
      continue;
    }
    if (std::regex_match(row, match, alter)) {
      params[match[1]] = parse_number(match[2], where);
      inside = false;
      continue;
    }
    if (row.find("Measurements for Transient Analysis") != std::string::npos) {
      Record record;
      record.params = params;
      record.line = line;
      log.records.push_back(record);
      inside = true;
      continue;
    }
    if (std::regex_search(row, prompt)) {
      inside = false;
      continue;
    }
    if (row.rfind("fp_result ", 0) == 0 || row.rfind("fp_failed ", 0) == 0) {
      std::istringstream fields(row);
      std::string head, kind, rest, word;
      fields >> head >> kind;
      while (fields >> word) rest += word + " ";
      if (head == "fp_failed") throw LogError(where + ": the search of " + kind + " failed: " + rest);
      auto values = words(rest, where);
      SearchValue value;
      value.kind = kind;
      value.line = line;
      value.clock_slew = parse_number(take(values, "cslew", where), where);
      value.data_slew = parse_number(take(values, "dslew", where), where);
      value.value = parse_number(take(values, "value", where), where);
      log.results.push_back(value);
      continue;
    }
    if (inside) {
      if (std::regex_match(row, match, measure)) {
        const std::string name = match[1], word = match[2];
        if (word == "failed") {
          log.records.back().failed.push_back(name);
        } else {
          log.records.back().measures[name] = parse_number(word, where);
        }
      } else if (row.find(" = ") != std::string::npos && row.find("failed") == std::string::npos &&
                 row.find("Error") == std::string::npos && row.find("Netlist") == std::string::npos &&
                 row.find("Expression") == std::string::npos) {
        throw LogError(where + ": unparsed measurement line '" + row + "'");
      }
    }
  }
  if (!titled) throw LogError(path + ": no circuit title, so no corner");
  for (const auto& record : log.records) {
    double supply = log.need(record, "supply");
    if (std::fabs(supply - log.conditions.vdd) > 1e-3) {
      throw LogError(at(path, record.line) + ": the supply reads " + std::to_string(supply) + " V, the title says " +
                     std::to_string(log.conditions.vdd));
    }
  }
  return log;
}

Log read_log(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw LogError(path + ": cannot be read");
  std::stringstream text;
  text << file.rdbuf();
  return parse_log(path, text.str());
}

}  // namespace fplib
