#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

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
                     {"area_from_lef", area_from_lef}},
                    argc, argv);
}
