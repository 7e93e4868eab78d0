#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "check.h"
#include "liberty_writer.h"
#include "log_reader.h"

namespace {

using fplib::LogError;

std::string title(const std::string& kind, const std::string& corner = "tt_1p20v_27c", const std::string& temp = "27") {
  return "Circuit: * fp_cpsff_1 " + kind + " corner=" + corner + " process=tt vdd=1.2 temp=" + temp +
         " delay_pct=50 slew_pct=20-80\n";
}

std::string delay_run(const std::string& slew, const std::string& load, const std::string& tq_rise) {
  return "ngspice 3 -> alterparam cslew=" + slew + "\n" + "ngspice 4 -> alterparam load=" + load + "\n" +
         "ngspice 5 -> reset\n" + title("delay") + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" +
         "  Measurements for Transient Analysis\n\n"
         "supply              =  1.200000e+00\n"
         "tclk_rise           =   1.00000e-09\n"
         "tq_rise             =   " + tq_rise + "\n"
         "q20_rise            =   1.19000e-09\n"
         "q80_rise            =   1.23000e-09\n"
         "ngspice 6 -> echo fp_mark 2\n";
}

// the message names the file and line and says what is wrong
bool refused(const std::string& text, const std::string& where, const std::string& what) {
  try {
    fplib::parse_log("run.log", text);
  } catch (const LogError& error) {
    std::string message = error.what();
    bool ok = message.find(where) != std::string::npos && message.find(what) != std::string::npos;
    if (!ok) std::fprintf(stderr, "  message: %s\n", message.c_str());
    return ok;
  }
  return false;
}

void reads_runs() {
  auto log = fplib::parse_log("run.log", title("delay") + delay_run("1e-10", "1e-14", "1.20000e-09") +
                                             delay_run("3e-10", "1e-14", "1.25000e-09"));
  CHECK(log.kind == "delay");
  CHECK(log.conditions.corner == "tt_1p20v_27c");
  CHECK(log.conditions.vdd == 1.2 && log.conditions.temp == 27);
  CHECK(log.conditions.slew_low_pct == 20 && log.conditions.slew_high_pct == 80);
  CHECK(log.records.size() == 2);
  CHECK(log.records[1].params.at("cslew") == 3e-10);
  CHECK(std::fabs(log.need(log.records[1], "tq_rise") - 1.25e-9) < 1e-20);
}

void refuses_garbled_number() {
  std::string text = title("delay") + delay_run("1e-10", "1e-14", "1.2.0e-09");
  CHECK(refused(text, "run.log:11", "not a number"));
  std::string alter = title("delay") + "ngspice 3 -> alterparam cslew=1e-1O\n";
  CHECK(refused(alter, "run.log:2", "not a number"));
}

void refuses_missing_measurement() {
  std::string text = title("delay") + delay_run("1e-10", "1e-14", "failed");
  auto log = fplib::parse_log("run.log", text);
  CHECK(log.records.size() == 1);
  CHECK_THROWS(LogError, log.need(log.records[0], "tq_rise"));
  try {
    log.need(log.records[0], "tq_rise");
  } catch (const LogError& error) {
    CHECK(std::string(error.what()).find("run.log:7") != std::string::npos);
  }
}

void refuses_unread_line() {
  std::string text = title("delay") + "  Measurements for Transient Analysis\n"
                                      "supply              =  1.200000e+00\n"
                                      "tq rise = 1e-9 somewhere\n";
  CHECK(refused(text, "run.log:4", "unparsed"));
}

void refuses_wrong_conditions() {
  std::string hot = title("delay") + "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n";
  CHECK(refused(hot, "run.log:2", "ran at 125"));
  std::string low = title("delay") + "  Measurements for Transient Analysis\nsupply              =  1.080000e+00\n";
  CHECK(refused(low, "run.log:2", "supply reads"));
  CHECK(refused("no title here\n", "run.log", "no circuit title"));
  std::string other = title("delay") + title("setup_rise");
  CHECK(refused(other, "run.log:2", "second circuit"));
}

void refuses_failed_search() {
  std::string text = title("hold_rise") + "fp_failed hold_rise cslew=1e-10 dslew=3e-10 trials=6 reason=bracket\n";
  CHECK(refused(text, "run.log:2", "search of hold_rise failed"));
  std::string result = title("hold_rise") + "fp_result hold_rise cslew=1e-10 dslew=3e-10 value=3.1e-10 trials=4\n";
  auto log = fplib::parse_log("run.log", result);
  CHECK(log.results.size() == 1 && log.results[0].value == 3.1e-10 && log.results[0].data_slew == 3e-10);
  std::string garbled = title("hold_rise") + "fp_result hold_rise cslew=1e-10 dslew=3e-10 value=x3 trials=4\n";
  CHECK(refused(garbled, "run.log:2", "not a number"));
}

// ngspice runs a source with out-of-order points, or a changed step, on another waveform than the deck's
void refuses_ngspice_warning() {
  const std::string run = delay_run("1e-10", "1e-14", "1.20000e-09");
  CHECK(refused(title("hold_rise") + "Warning : voltage source vclk has non-increasing PWL time points.\n" + run,
                "run.log:2", "non-increasing PWL"));
  CHECK(refused(title("delay") + run + "Warning : current source iin has non-increasing PWL time points.\n",
                "run.log:15", "ngspice warned"));
  CHECK(refused(title("delay") + "Warning: TSTEP is larger than the largest step\n" + run, "run.log:2", "TSTEP"));
  CHECK(refused(title("delay") + run + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "run.log:15",
                "Timestep too small"));
  CHECK(refused(title("delay") + "tmax is now set to\t1.000000e-11.\n" + run, "run.log:2", "tmax"));

  // other notes of ngspice are read past
  CHECK(check::accepts([&] { fplib::parse_log("run.log", title("delay") + "Note: No compatibility mode selected!\n" + run); }));
}

// logs of ss in the folder of tt are refused whole, naming the log
void refuses_other_corner() {
  std::vector<fplib::Log> logs{fplib::parse_log("tt/delay.log", title("delay")),
                               fplib::parse_log("tt/hold_rise.log", title("hold_rise", "ss_1p08v_125c", "125"))};
  fplib::Conditions conditions;
  try {
    fplib::collect("fp_cpsff_1", logs, "tt_1p20V_27C", conditions);
    CHECK(false);
  } catch (const LogError& error) {
    std::string message = error.what();
    CHECK(message.find("tt/hold_rise.log:1") != std::string::npos);
    CHECK(message.find("not tt_1p20V_27C") != std::string::npos);
  }
}

void refuses_missing_table() {
  std::vector<fplib::Log> logs{fplib::parse_log("tt/delay.log", title("delay") + delay_run("1e-10", "1e-14", "1.2e-9"))};
  fplib::Conditions conditions;
  CHECK_THROWS(LogError, fplib::collect("fp_cpsff_1", logs, "tt_1p20V_27C", conditions));
}

// index_1 of a constraint table is the data slew, index_2 the clock slew
void constraint_orientation() {
  std::string text = title("setup_rise");
  const char* clocks[] = {"1.86e-11", "1e-10", "3e-10"};
  const char* datas[] = {"1.86e-11", "3e-10", "1.263e-09"};
  for (int i = 0; i < 3; ++i) {
    for (int j = 0; j < 3; ++j) {
      // the value names its point: 1e-10 times (10 data + clock) positions
      text += std::string("fp_result setup_rise cslew=") + clocks[j] + " dslew=" + datas[i] + " value=" +
              std::to_string(10 * i + j) + "e-10 trials=4\n";
    }
  }
  auto log = fplib::parse_log("tt/setup_rise.log", text);
  CHECK(log.results.size() == 9);
  fplib::Table table = fplib::constraint_table(log, "setup_rise");
  CHECK(table.index_1.size() == 3 && std::fabs(table.index_1[2] - 1.263e-9) < 1e-18);
  CHECK(table.index_2.size() == 3 && std::fabs(table.index_2[2] - 3e-10) < 1e-18);
  CHECK(std::fabs(table.values[2][0] - 20 * 1e-10 * 1e9) < 1e-9);
  CHECK(std::fabs(table.values[0][2] - 2 * 1e-10 * 1e9) < 1e-9);
  CHECK(std::fabs(table.values[1][2] - 12 * 1e-10 * 1e9) < 1e-9);
}

void worst_period_either_order() {
  fplib::SearchValue sharp{"period", 1.86e-11, 0, 2.9e-10, 1};
  fplib::SearchValue slow{"period", 1e-10, 0, 3.4e-10, 2};
  CHECK(fplib::worst_period({sharp, slow}) == 3.4e-10);
  CHECK(fplib::worst_period({slow, sharp}) == 3.4e-10);
  CHECK_THROWS(LogError, fplib::worst_period({}));
}

void area_from_lef() {
  const std::string path = (std::filesystem::temp_directory_path() / "test_liberty_area.lef").string();
  {
    std::ofstream lef(path);
    lef << "MACRO other\n  SIZE 1 BY 3.78 ;\nEND other\nMACRO fp_cpsff_1\n  CLASS CORE ;\n  SIZE 12 BY 3.78 ;\n";
  }
  CHECK(std::fabs(fplib::lef_area(path, "fp_cpsff_1") - 45.36) < 1e-9);
  CHECK_THROWS(LogError, fplib::lef_area(path, "fp_nosuch_1"));
  CHECK_THROWS(LogError, fplib::lef_area("no_such.lef", "fp_cpsff_1"));
}

// made-up logs of one cell in which every figure differs

constexpr double vdd = 1.2;

std::string scientific(double value) {
  std::ostringstream out;
  out.precision(9);
  out << std::scientific << value;
  return out.str();
}

std::string plain(double value) {
  std::ostringstream out;
  out.precision(12);
  out << value;
  return out.str();
}

using Measures = std::vector<std::pair<std::string, double>>;

struct LogText {
  std::string path, head, text;
  int prompt = 1;

  LogText(const std::string& cell, const std::string& kind)
      : path(cell + "/" + kind + ".log"),
        head("Circuit: * " + cell + " " + kind +
             " corner=tt_1p20v_27c process=tt vdd=1.2 temp=27 delay_pct=50 slew_pct=20-80\n"),
        text(head) {}

  void command(const std::string& line) { text += "ngspice " + std::to_string(prompt++) + " -> " + line + "\n"; }

  void mark() {
    std::string line = "fp_mark " + std::to_string(prompt);
    command("echo " + line);
    text += line + "\n";
  }

  void run(const std::map<std::string, double>& params, const Measures& measures) {
    for (const auto& [name, value] : params) command("alterparam " + name + "=" + plain(value));
    command("reset");
    text += head;
    command("run");
    text += "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n  Measurements for Transient Analysis\n\n";
    text += "supply              =  " + scientific(vdd) + " at=  1.000000000e-12\n";
    for (const auto& [name, value] : measures) {
      text += name + std::string(name.size() < 20 ? 20 - name.size() : 1, ' ') + "=  " + scientific(value) + "\n";
    }
    mark();
  }

  void result(const std::string& kind, double clock_slew, double data_slew, double value) {
    std::string line = "fp_result " + kind + " cslew=" + plain(clock_slew) + " dslew=" + plain(data_slew) +
                       " value=" + plain(value) + " trials=6";
    command("echo " + line);
    text += line + "\n";
  }
};

struct MadeCell {
  std::string name = "fp_cpsff_1";
  std::vector<double> clock_slews{1.86e-11, 1e-10, 3e-10};
  std::vector<double> loads{1e-15, 1e-14, 4e-14, 1.2e-13};
  std::vector<double> data_slews{1.86e-11, 3e-10, 6e-10, 1.263e-9};
  std::vector<double> power_data_slews{1.86e-11, 1e-10, 3e-10, 6e-10, 1.263e-9};
  // ns, pJ, pF and pW as written; a point adds 0.01 a row and 0.001 a column
  std::map<std::string, double> base{
      {"cell_rise", 0.1},        {"cell_fall", 0.2},        {"rise_transition", 0.3},  {"fall_transition", 0.4},
      {"q_rise_energy", 0.5},    {"q_fall_energy", 0.6},    {"clock_rise_low", 0.7},   {"clock_fall_low", 0.8},
      {"clock_rise_high", 0.9},  {"clock_fall_high", 1.0},  {"data_rise_energy", 1.1}, {"data_fall_energy", 1.2},
      {"setup_rise", 1.3},       {"setup_fall", 1.4},       {"hold_rise", 1.5},        {"hold_fall", 1.6},
      {"width_high", 1.7},       {"width_low", 1.8},        {"period", 1.9},           {"clock_rise_cap", 0.0021},
      {"clock_fall_cap", 0.0022}, {"data_rise_cap", 0.0023}, {"data_fall_cap", 0.0024}, {"leakage", 300}};

  double figure(const std::string& kind, size_t row, size_t column = 0) const {
    return base.at(kind) + 0.01 * row + 0.001 * column;
  }

  std::vector<std::vector<double>> table(const std::string& kind, size_t rows, size_t columns) const {
    std::vector<std::vector<double>> values(rows, std::vector<double>(columns));
    for (size_t i = 0; i < rows; ++i) {
      for (size_t j = 0; j < columns; ++j) values[i][j] = figure(kind, i, j);
    }
    return values;
  }

  // a table of one axis is written as one row
  std::vector<std::vector<double>> row(const std::string& kind, size_t count) const {
    std::vector<double> values;
    for (size_t i = 0; i < count; ++i) values.push_back(figure(kind, i));
    return {values};
  }

  std::vector<fplib::Log> logs() const {
    std::vector<LogText> texts;

    LogText delay(name, "delay");
    for (size_t i = 0; i < clock_slews.size(); ++i) {
      for (size_t j = 0; j < loads.size(); ++j) {
        double load = loads[j];
        delay.run({{"cslew", clock_slews[i]}, {"load", load}},
                  {{"tclk_rise", 1e-9},
                   {"tq_rise", 1e-9 + 1e-9 * figure("cell_rise", i, j)},
                   {"q20_rise", 2e-9},
                   {"q80_rise", 2e-9 + 1e-9 * figure("rise_transition", i, j)},
                   {"tclk_fall", 5e-9},
                   {"tq_fall", 5e-9 + 1e-9 * figure("cell_fall", i, j)},
                   {"q80_fall", 6e-9},
                   {"q20_fall", 6e-9 + 1e-9 * figure("fall_transition", i, j)},
                   {"q_high", 1.19},
                   {"q_low", 0.01},
                   {"e_store_high", 1e-12 * figure("q_rise_energy", i, j) + load * vdd * vdd},
                   {"e_store_low", 1e-12 * figure("q_fall_energy", i, j)}});
      }
    }
    texts.push_back(delay);

    LogText clock(name, "clock_power");
    for (size_t i = 0; i < clock_slews.size(); ++i) {
      Measures measures{{"cclk_rise", 1e-12 * figure("clock_rise_cap", 0)},
                        {"cclk_fall", 1e-12 * figure("clock_fall_cap", 0)},
                        {"q_low", 0.01},
                        {"q_high", 1.19}};
      for (const char* kind : {"rise_low", "fall_low", "rise_high", "fall_high"}) {
        measures.push_back({std::string("e_") + kind, 1e-12 * figure(std::string("clock_") + kind, i)});
      }
      clock.run({{"cslew", clock_slews[i]}, {"load", 1e-14}}, measures);
    }
    texts.push_back(clock);

    LogText data(name, "data_power");
    for (size_t i = 0; i < power_data_slews.size(); ++i) {
      data.run({{"dslew", power_data_slews[i]}, {"load", 1e-14}},
               {{"e_d_rise", 1e-12 * figure("data_rise_energy", i)},
                {"e_d_fall", 1e-12 * figure("data_fall_energy", i)},
                {"cd_rise", 1e-12 * figure("data_rise_cap", 0)},
                {"cd_fall", 1e-12 * figure("data_fall_cap", 0)},
                {"q_kept_low", 0.01}});
    }
    texts.push_back(data);

    LogText leakage(name, "leakage");
    for (int state = 0; state < 8; ++state) {
      int stored = state & 1;
      leakage.run({{"clock", state >> 2 & 1}, {"data", state >> 1 & 1}, {"stored", stored}, {"load", 1e-14}},
                  {{"leak", 1e-12 * figure("leakage", state)}, {"q_state", stored ? 1.19 : 0.01}});
    }
    texts.push_back(leakage);

    // index_1 the data slew, index_2 the clock slew
    for (const char* kind : {"setup_rise", "setup_fall", "hold_rise", "hold_fall"}) {
      LogText search(name, kind);
      for (size_t i = 0; i < data_slews.size(); ++i) {
        for (size_t j = 0; j < clock_slews.size(); ++j) {
          search.result(kind, clock_slews[j], data_slews[i], 1e-9 * figure(kind, i, j));
        }
      }
      texts.push_back(search);
    }
    for (const char* kind : {"width_high", "width_low", "period"}) {
      LogText search(name, kind);
      for (size_t i = 0; i < clock_slews.size(); ++i) search.result(kind, clock_slews[i], 0, 1e-9 * figure(kind, i));
      texts.push_back(search);
    }

    std::vector<fplib::Log> logs;
    for (const auto& text : texts) logs.push_back(fplib::parse_log(text.path, text.text));
    return logs;
  }

  fplib::CellView view(fplib::Conditions& conditions) const {
    fplib::CellView cell = fplib::collect(name, logs(), "tt_1p20V_27C", conditions);
    cell.area = 45.36;
    return cell;
  }

  std::string library() const {
    fplib::Conditions conditions;
    return fplib::write_library(conditions, {view(conditions)});
  }
};

// reading the written Liberty back

// the bodies of the groups that open with head
std::vector<std::string> groups(const std::string& text, const std::string& head) {
  std::vector<std::string> found;
  const std::string opening = head + " {";
  for (size_t at = text.find(opening); at != std::string::npos; at = text.find(opening, at + 1)) {
    size_t open = at + opening.size() - 1;
    int depth = 0;
    for (size_t k = open; k < text.size(); ++k) {
      if (text[k] == '{') ++depth;
      if (text[k] == '}' && --depth == 0) {
        found.push_back(text.substr(open + 1, k - open - 1));
        break;
      }
    }
  }
  return found;
}

// exactly one group that opens with head and holds the line
std::string group(const std::string& text, const std::string& head, const std::string& line = "") {
  std::vector<std::string> found;
  for (const auto& body : groups(text, head)) {
    if (body.find(line) != std::string::npos) found.push_back(body);
  }
  if (found.size() != 1) {
    throw std::runtime_error(std::to_string(found.size()) + " groups " + head + " holding '" + line + "'");
  }
  return found.front();
}

std::vector<double> numbers(const std::string& list) {
  std::vector<double> found;
  std::istringstream in(list);
  std::string word;
  while (std::getline(in, word, ',')) found.push_back(std::stod(word));
  return found;
}

std::vector<std::vector<double>> values(const std::string& body) {
  size_t open = body.find("values (");
  size_t close = body.find(");", open);
  if (open == std::string::npos || close == std::string::npos) throw std::runtime_error("a table without values");
  std::vector<std::vector<double>> rows;
  const std::string inside = body.substr(open, close - open);
  for (size_t quote = inside.find('"'); quote != std::string::npos;) {
    size_t end = inside.find('"', quote + 1);
    rows.push_back(numbers(inside.substr(quote + 1, end - quote - 1)));
    quote = inside.find('"', end + 1);
  }
  return rows;
}

std::string attribute(const std::string& body, const std::string& name) {
  std::smatch match;
  if (!std::regex_search(body, match, std::regex("(^|\\s)" + name + " : ([^;]*);"))) {
    throw std::runtime_error("no attribute " + name);
  }
  return match[2];
}

double attribute_value(const std::string& body, const std::string& name) { return std::stod(attribute(body, name)); }

std::vector<double> index(const std::string& body, const std::string& name) {
  std::smatch match;
  if (!std::regex_search(body, match, std::regex(name + " \\(\"([^\"]*)\"\\);"))) {
    throw std::runtime_error("no " + name);
  }
  return numbers(match[1]);
}

std::vector<double> scaled(const std::vector<double>& values, double scale) {
  std::vector<double> written;
  for (double value : values) written.push_back(value * scale);
  return written;
}

bool near(double written, double expected) {
  return std::fabs(written - expected) <= 1e-6 * std::fabs(expected) + 1e-12;
}

// every point, so a transposed or swapped table fails
bool same(const std::vector<std::vector<double>>& written, const std::vector<std::vector<double>>& expected,
          const std::string& what) {
  if (written.size() != expected.size()) {
    std::fprintf(stderr, "  %s: %zu rows, %zu expected\n", what.c_str(), written.size(), expected.size());
    return false;
  }
  for (size_t i = 0; i < written.size(); ++i) {
    if (written[i].size() != expected[i].size()) {
      std::fprintf(stderr, "  %s: row %zu has %zu points, %zu expected\n", what.c_str(), i, written[i].size(),
                   expected[i].size());
      return false;
    }
    for (size_t j = 0; j < written[i].size(); ++j) {
      if (!near(written[i][j], expected[i][j])) {
        std::fprintf(stderr, "  %s [%zu][%zu]: %g, %g expected\n", what.c_str(), i, j, written[i][j], expected[i][j]);
        return false;
      }
    }
  }
  return true;
}

bool same_value(double written, double expected, const std::string& what) {
  if (near(written, expected)) return true;
  std::fprintf(stderr, "  %s: %g, %g expected\n", what.c_str(), written, expected);
  return false;
}

// a template's variable and index of each axis
void check_template(const std::string& library, const std::string& head,
                    const std::vector<std::pair<std::string, std::vector<double>>>& axes) {
  const std::string body = group(library, head);
  for (size_t k = 0; k < axes.size(); ++k) {
    const std::string axis = std::to_string(k + 1);
    CHECK(attribute(body, "variable_" + axis) == axes[k].first);
    CHECK(same({index(body, "index_" + axis)}, {axes[k].second}, head + " index_" + axis));
  }
}

std::string cell_text(const std::string& library, const std::string& cell = "fp_cpsff_1") {
  return group(library, "cell (" + cell + ")");
}

// cell_rise at (clock slew, load) is tq_rise - tclk_rise, and so on for each edge
void delay_tables_by_edge() {
  MadeCell made;
  const std::string library = made.library();
  check_template(library, "lu_table_template (fp_delay)",
                 {{"input_net_transition", scaled(made.clock_slews, 1e9)},
                  {"total_output_net_capacitance", scaled(made.loads, 1e12)}});

  const std::string timing = group(group(cell_text(library), "pin (Q)"), "timing ()", "timing_type : rising_edge;");
  for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    CHECK(same(values(group(timing, std::string(kind) + " (fp_delay)")),
               made.table(kind, made.clock_slews.size(), made.loads.size()), kind));
  }
}

void output_energy_by_edge() {
  MadeCell made;
  const std::string library = made.library();
  const std::string power = group(group(cell_text(library), "pin (Q)"), "internal_power ()");
  CHECK(same(values(group(power, "rise_power (fp_energy)")),
             made.table("q_rise_energy", made.clock_slews.size(), made.loads.size()), "Q rise_power"));
  CHECK(same(values(group(power, "fall_power (fp_energy)")),
             made.table("q_fall_energy", made.clock_slews.size(), made.loads.size()), "Q fall_power"));
}

// a constraint table's rows are data slews and its columns clock slews
void check_constraint(const std::string& type, const std::string& rise, const std::string& fall) {
  MadeCell made;
  const std::string library = made.library();
  check_template(library, "lu_table_template (fp_constraint)",
                 {{"constrained_pin_transition", scaled(made.data_slews, 1e9)},
                  {"related_pin_transition", scaled(made.clock_slews, 1e9)}});

  const std::string timing = group(group(cell_text(library), "pin (D)"), "timing ()", "timing_type : " + type + ";");
  CHECK(attribute(timing, "related_pin") == "\"CLK\"");
  const size_t rows = made.data_slews.size(), columns = made.clock_slews.size();
  CHECK(same(values(group(timing, "rise_constraint (fp_constraint)")), made.table(rise, rows, columns),
             type + " rise_constraint"));
  CHECK(same(values(group(timing, "fall_constraint (fp_constraint)")), made.table(fall, rows, columns),
             type + " fall_constraint"));
}

void setup_tables_by_edge() { check_constraint("setup_rising", "setup_rise", "setup_fall"); }

void hold_tables_by_edge() { check_constraint("hold_rising", "hold_rise", "hold_fall"); }

void constraint_view_axes() {
  MadeCell made;
  fplib::Conditions conditions;
  const fplib::CellView view = made.view(conditions);
  const std::pair<const char*, const fplib::Table*> tables[] = {
      {"setup_rise", &view.setup_rise}, {"setup_fall", &view.setup_fall},
      {"hold_rise", &view.hold_rise},   {"hold_fall", &view.hold_fall}};
  for (const auto& [kind, table] : tables) {
    CHECK(same({table->index_1}, {made.data_slews}, std::string(kind) + " index_1"));
    CHECK(same({table->index_2}, {made.clock_slews}, std::string(kind) + " index_2"));
    CHECK(same(table->values, made.table(kind, made.data_slews.size(), made.clock_slews.size()), kind));
  }
}

void pulse_width_by_phase() {
  MadeCell made;
  const std::string library = made.library();
  check_template(library, "lu_table_template (fp_width)",
                 {{"constrained_pin_transition", scaled(made.clock_slews, 1e9)}});

  const std::string clock = group(cell_text(library), "pin (CLK)");
  const std::string timing = group(clock, "timing ()", "timing_type : min_pulse_width;");
  const size_t count = made.clock_slews.size();
  CHECK(same(values(group(timing, "rise_constraint (fp_width)")), made.row("width_high", count), "rise_constraint"));
  CHECK(same(values(group(timing, "fall_constraint (fp_width)")), made.row("width_low", count), "fall_constraint"));
  CHECK(same_value(attribute_value(clock, "min_period"), made.figure("period", count - 1), "min_period"));
}

void pin_capacitance_by_edge() {
  MadeCell made;
  const std::string cell = cell_text(made.library());
  const std::pair<const char*, const char*> pins[] = {{"CLK", "clock"}, {"D", "data"}};
  for (const auto& [pin, kind] : pins) {
    const std::string body = group(cell, std::string("pin (") + pin + ")");
    const double rise = made.figure(std::string(kind) + "_rise_cap", 0);
    const double fall = made.figure(std::string(kind) + "_fall_cap", 0);
    CHECK(same_value(attribute_value(body, "rise_capacitance"), rise, std::string(pin) + " rise_capacitance"));
    CHECK(same_value(attribute_value(body, "fall_capacitance"), fall, std::string(pin) + " fall_capacitance"));
    CHECK(same_value(attribute_value(body, "capacitance"), 0.5 * (rise + fall), std::string(pin) + " capacitance"));
  }
}

// the edge that stores a new value carries no clock energy, and Q picks the table of a falling clock
void clock_power_by_state() {
  MadeCell made;
  const std::string library = made.library();
  check_template(library, "power_lut_template (fp_clock_energy)",
                 {{"input_transition_time", scaled(made.clock_slews, 1e9)}});

  const std::string clock = group(cell_text(library), "pin (CLK)");
  struct State {
    const char* when;
    const char* rise;
    const char* fall;
  };
  const State states[] = {{"!D&!Q", "clock_rise_low", "clock_fall_low"},
                          {"D&Q", "clock_rise_high", "clock_fall_high"},
                          {"D&!Q", nullptr, "clock_fall_low"},
                          {"!D&Q", nullptr, "clock_fall_high"}};
  const size_t count = made.clock_slews.size();
  for (const auto& state : states) {
    const std::string power = group(clock, "internal_power ()", std::string("when : \"") + state.when + "\";");
    const std::string what = std::string("CLK when ") + state.when;
    if (state.rise) {
      CHECK(same(values(group(power, "rise_power (fp_clock_energy)")), made.row(state.rise, count), what + " rise"));
    } else {
      CHECK(same(values(group(power, "rise_power (scalar)")), std::vector<std::vector<double>>{{0.0}}, what + " rise"));
    }
    CHECK(same(values(group(power, "fall_power (fp_clock_energy)")), made.row(state.fall, count), what + " fall"));
  }
}

void data_power_by_edge() {
  MadeCell made;
  const std::string library = made.library();
  check_template(library, "power_lut_template (fp_data_energy)",
                 {{"input_transition_time", scaled(made.power_data_slews, 1e9)}});

  const std::string power = group(group(cell_text(library), "pin (D)"), "internal_power ()");
  const size_t count = made.power_data_slews.size();
  CHECK(same(values(group(power, "rise_power (fp_data_energy)")), made.row("data_rise_energy", count), "D rise"));
  CHECK(same(values(group(power, "fall_power (fp_data_energy)")), made.row("data_fall_energy", count), "D fall"));
}

void leakage_by_state() {
  MadeCell made;
  const std::string cell = cell_text(made.library());
  double total = 0;
  for (int state = 0; state < 8; ++state) {
    const std::string when =
        std::string(state & 4 ? "CLK" : "!CLK") + (state & 2 ? "&D" : "&!D") + (state & 1 ? "&Q" : "&!Q");
    const double expected = made.figure("leakage", state);
    total += expected;
    const std::string power = group(cell, "leakage_power ()", "when : \"" + when + "\";");
    CHECK(same_value(attribute_value(power, "value"), expected, "leakage when " + when));
  }
  CHECK(same_value(attribute_value(cell, "cell_leakage_power"), total / 8, "cell_leakage_power"));
}

// the templates come from the first cell, the tables from each cell
void cells_keep_own_tables() {
  MadeCell first, second;
  second.name = "fp_cpsff_2";
  for (auto& [kind, value] : second.base) value += kind.find("cap") == std::string::npos ? 0.05 : 0.0005;
  std::vector<fplib::Log> logs = first.logs(), more = second.logs();
  logs.insert(logs.end(), more.begin(), more.end());
  fplib::Conditions conditions;
  std::vector<fplib::CellView> views;
  for (const auto* made : {&first, &second}) {
    views.push_back(fplib::collect(made->name, logs, "tt_1p20V_27C", conditions));
  }
  const std::string library = fplib::write_library(conditions, views);

  for (const auto* made : {&first, &second}) {
    const std::string cell = cell_text(library, made->name);
    const std::string timing = group(group(cell, "pin (Q)"), "timing ()");
    CHECK(same(values(group(timing, "cell_rise (fp_delay)")),
               made->table("cell_rise", made->clock_slews.size(), made->loads.size()), made->name + " cell_rise"));
    const std::string hold = group(group(cell, "pin (D)"), "timing ()", "timing_type : hold_rising;");
    CHECK(same(values(group(hold, "fall_constraint (fp_constraint)")),
               made->table("hold_fall", made->data_slews.size(), made->clock_slews.size()), made->name + " hold_fall"));
    CHECK(same_value(attribute_value(group(cell, "pin (CLK)"), "rise_capacitance"), made->figure("clock_rise_cap", 0),
                     made->name + " CLK rise_capacitance"));
  }
}

// every table is written against a template of the first cell
void refuses_other_grid() {
  auto written = [](const MadeCell& first, const MadeCell& second) {
    std::vector<fplib::Log> logs = first.logs(), more = second.logs();
    if (second.name != first.name) logs.insert(logs.end(), more.begin(), more.end());
    fplib::Conditions conditions;
    std::vector<fplib::CellView> views;
    views.push_back(fplib::collect(first.name, logs, "tt_1p20V_27C", conditions));
    if (second.name != first.name) views.push_back(fplib::collect(second.name, logs, "tt_1p20V_27C", conditions));
    return fplib::write_library(conditions, views);
  };
  MadeCell first, second;
  second.name = "fp_cpsff_2";
  CHECK(check::accepts([&] { written(first, second); }));

  MadeCell longer = second;
  longer.clock_slews.push_back(1.263e-9);
  CHECK(check::throws<LogError>([&] { written(first, longer); }));
  CHECK(check::throws<LogError>([&] { written(longer, first); }));
  MadeCell fewer = second;
  fewer.power_data_slews.pop_back();
  CHECK(check::throws<LogError>([&] { written(first, fewer); }));

  // hold tables on another data slew axis than the setup tables of the same cell
  fplib::Conditions conditions;
  auto view = fplib::collect(first.name, first.logs(), "tt_1p20V_27C", conditions);
  view.hold_fall.index_1.back() = 1.0;
  try {
    fplib::write_library(conditions, {view});
    CHECK(false);
  } catch (const LogError& error) {
    CHECK(std::string(error.what()).find("fp_cpsff_1 setup and hold tables") != std::string::npos);
  }
}

}  // namespace

int main(int argc, char** argv) {
  return check::run({{"reads_runs", reads_runs},
                     {"refuses_garbled_number", refuses_garbled_number},
                     {"refuses_missing_measurement", refuses_missing_measurement},
                     {"refuses_unread_line", refuses_unread_line},
                     {"refuses_wrong_conditions", refuses_wrong_conditions},
                     {"refuses_failed_search", refuses_failed_search},
                     {"refuses_ngspice_warning", refuses_ngspice_warning},
                     {"refuses_other_corner", refuses_other_corner},
                     {"refuses_missing_table", refuses_missing_table},
                     {"constraint_orientation", constraint_orientation},
                     {"worst_period_either_order", worst_period_either_order},
                     {"area_from_lef", area_from_lef},
                     {"delay_tables_by_edge", delay_tables_by_edge},
                     {"output_energy_by_edge", output_energy_by_edge},
                     {"setup_tables_by_edge", setup_tables_by_edge},
                     {"hold_tables_by_edge", hold_tables_by_edge},
                     {"constraint_view_axes", constraint_view_axes},
                     {"pulse_width_by_phase", pulse_width_by_phase},
                     {"pin_capacitance_by_edge", pin_capacitance_by_edge},
                     {"clock_power_by_state", clock_power_by_state},
                     {"data_power_by_edge", data_power_by_edge},
                     {"leakage_by_state", leakage_by_state},
                     {"cells_keep_own_tables", cells_keep_own_tables},
                     {"refuses_other_grid", refuses_other_grid}},
                    argc, argv);
}
