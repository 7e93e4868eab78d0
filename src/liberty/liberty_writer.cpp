#include "liberty_writer.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace fplib {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string number(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

// time in ns, capacitance in pF, energy in pJ, leakage in pW
double ns(double seconds) { return seconds * 1e9; }
double pf(double farads) { return farads * 1e12; }
double pj(double joules) { return joules * 1e12; }

std::vector<double> sorted_values(std::set<double> values) { return {values.begin(), values.end()}; }

size_t position(const std::vector<double>& index, double value) {
  for (size_t k = 0; k < index.size(); ++k) {
    if (std::fabs(index[k] - value) <= 1e-6 * std::fabs(value) + 1e-30) return k;
  }
  return index.size();
}

Table empty_table(const std::vector<double>& first, const std::vector<double>& second) {
  Table table;
  table.index_1 = first;
  table.index_2 = second;
  table.values.assign(first.size(), std::vector<double>(std::max<size_t>(second.size(), 1), 0.0));
  return table;
}

void require_full(const std::vector<std::vector<bool>>& filled, const std::string& what) {
  for (const auto& row : filled) {
    for (bool point : row) {
      if (!point) throw LogError(what + ": a point of the table has no measurement");
    }
  }
}

const Log& log_of(const std::vector<const Log*>& logs, const std::string& kind, const std::string& cell) {
  for (const Log* log : logs) {
    if (log->kind == kind) return *log;
  }
  throw LogError("no " + kind + " log for " + cell);
}

std::string table_text(const std::string& group, const std::string& templ, const Table& table, const std::string& pad,
                       bool two_axes) {
  std::string text = pad + group + " (" + templ + ") {\n";
  text += pad + "  values ( \\\n";
  for (size_t i = 0; i < table.values.size(); ++i) {
    std::string row;
    size_t count = two_axes ? table.values[i].size() : 1;
    for (size_t j = 0; j < count; ++j) row += (j ? ", " : "") + number(table.values[i][j]);
    text += pad + "    \"" + row + "\"" + (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
  }
  text += pad + "  );\n" + pad + "}\n";
  return text;
}

// one-axis tables are written as a single row
std::string row_text(const std::string& group, const std::string& templ, const Table& table, const std::string& pad) {
  std::string row;
  for (size_t i = 0; i < table.values.size(); ++i) row += (i ? ", " : "") + number(table.values[i][0]);
  return pad + group + " (" + templ + ") {\n" + pad + "  values ( \"" + row + "\" );\n" + pad + "}\n";
}

bool same_index(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (size_t k = 0; k < a.size(); ++k) {
    if (std::fabs(a[k] - b[k]) > 1e-6 * std::fabs(b[k]) + 1e-30) return false;
  }
  return true;
}

// a table is written against a template of the first cell, so its axes must be the template's
void require_grid(const Table& table, const Table& templ, const std::string& what) {
  if (!same_index(table.index_1, templ.index_1) || !same_index(table.index_2, templ.index_2)) {
    throw LogError(what + " lies on another grid than its template");
  }
}

std::string index_text(const std::vector<double>& index, double scale) {
  std::string text;
  for (size_t k = 0; k < index.size(); ++k) text += (k ? ", " : "") + number(index[k] * scale);
  return text;
}

}  // namespace

Table constraint_table(const Log& log, const std::string& kind) {
  std::set<double> data, clock;
  for (const auto& value : log.results) {
    data.insert(value.data_slew);
    clock.insert(value.clock_slew);
  }
  if (log.results.empty()) throw LogError(log.path + ": no search results");
  Table table = empty_table(sorted_values(data), sorted_values(clock));
  std::vector<std::vector<bool>> full(table.index_1.size(), std::vector<bool>(table.index_2.size(), false));
  for (const auto& value : log.results) {
    size_t i = position(table.index_1, value.data_slew), j = position(table.index_2, value.clock_slew);
    table.values[i][j] = ns(value.value);
    full[i][j] = true;
  }
  require_full(full, log.path + " " + kind);
  return table;
}

double worst_period(const std::vector<SearchValue>& periods) {
  if (periods.empty()) throw LogError("no searched period");
  double worst = periods.front().value;
  for (const auto& period : periods) worst = std::max(worst, period.value);
  return worst;
}

double lef_area(const std::string& lef_path, const std::string& cell) {
  std::ifstream file(lef_path);
  if (!file) throw LogError(lef_path + ": cannot be read");
  static const std::regex macro(R"(^\s*MACRO\s+(\S+))");
  static const std::regex size(R"(^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;)");
  std::string row, current;
  int line = 0;
  while (std::getline(file, row)) {
    ++line;
    std::smatch match;
    if (std::regex_search(row, match, macro)) current = match[1];
    if (current == cell && std::regex_search(row, match, size)) {
      const std::string where = lef_path + ":" + std::to_string(line);
      return parse_number(match[1], where) * parse_number(match[2], where);
    }
  }
  throw LogError(lef_path + ": no SIZE for " + cell);
}

CellView collect(const std::string& cell, const std::vector<Log>& logs, const std::string& corner, Conditions& conditions) {
  std::vector<const Log*> mine;
  for (const auto& log : logs) {
    const std::string where = log.path + ":1";
    if (lower(log.conditions.corner) != lower(corner)) {
      throw LogError(where + ": a log of corner " + log.conditions.corner + ", not " + corner);
    }
    if (lower(log.cell) != lower(cell)) continue;
    const Conditions& stated = log.conditions;
    if (conditions.corner.empty()) {
      conditions = stated;
      conditions.corner = corner;
    } else if (stated.process != conditions.process || std::fabs(stated.vdd - conditions.vdd) > 1e-6 ||
               std::fabs(stated.temp - conditions.temp) > 1e-6 || stated.delay_pct != conditions.delay_pct ||
               stated.slew_low_pct != conditions.slew_low_pct || stated.slew_high_pct != conditions.slew_high_pct) {
      throw LogError(where + ": conditions differ from the other logs of " + corner);
    }
    mine.push_back(&log);
  }
  if (mine.empty()) throw LogError("no logs of " + cell + " at " + corner);

  CellView view;
  view.name = cell;
  const double vdd = conditions.vdd;

  // delay, slew and output energy over clock slew and load
  std::set<double> slews, loads;
  for (const Log* log : mine) {
    if (log->kind != "delay") continue;
    for (const auto& record : log->records) {
      slews.insert(record.params.at("cslew"));
      loads.insert(record.params.at("load"));
    }
  }
  if (slews.empty()) throw LogError("no delay logs for " + cell);
  auto clock_index = sorted_values(slews), load_index = sorted_values(loads);
  for (Table* table : {&view.cell_rise, &view.cell_fall, &view.rise_transition, &view.fall_transition,
                       &view.q_rise_energy, &view.q_fall_energy}) {
    *table = empty_table(clock_index, load_index);
  }
  std::vector<std::vector<bool>> filled(clock_index.size(), std::vector<bool>(load_index.size(), false));
  for (const Log* log : mine) {
    if (log->kind != "delay") continue;
    for (const auto& record : log->records) {
      size_t i = position(clock_index, record.params.at("cslew"));
      size_t j = position(load_index, record.params.at("load"));
      const std::string where = log->path + ":" + std::to_string(record.line);
      if (log->need(record, "q_high") < vdd / 2 || log->need(record, "q_low") > vdd / 2) {
        throw LogError(where + ": the delay run did not store 1 and then 0");
      }
      double load = record.params.at("load");
      view.cell_rise.values[i][j] = ns(log->need(record, "tq_rise") - log->need(record, "tclk_rise"));
      view.cell_fall.values[i][j] = ns(log->need(record, "tq_fall") - log->need(record, "tclk_fall"));
      view.rise_transition.values[i][j] = ns(log->need(record, "q80_rise") - log->need(record, "q20_rise"));
      view.fall_transition.values[i][j] = ns(log->need(record, "q20_fall") - log->need(record, "q80_fall"));
      // the supply charges the load once on the rising output
      view.q_rise_energy.values[i][j] = pj(log->need(record, "e_store_high") - load * vdd * vdd);
      view.q_fall_energy.values[i][j] = pj(log->need(record, "e_store_low"));
      filled[i][j] = true;
    }
  }
  require_full(filled, cell + " delay tables");

  // clock energy with D equal to Q, and the clock pin's charge
  {
    const Log& log = log_of(mine, "clock_power", cell);
    std::set<double> clock;
    for (const auto& record : log.records) clock.insert(record.params.at("cslew"));
    auto index = sorted_values(clock);
    for (Table* table : {&view.clock_rise_low, &view.clock_fall_low, &view.clock_rise_high, &view.clock_fall_high}) {
      *table = empty_table(index, {});
    }
    for (const auto& record : log.records) {
      size_t i = position(index, record.params.at("cslew"));
      if (log.need(record, "q_low") > vdd / 2 || log.need(record, "q_high") < vdd / 2) {
        throw LogError(log.path + ":" + std::to_string(record.line) + ": the clock run did not hold Q as planned");
      }
      view.clock_rise_low.values[i][0] = pj(log.need(record, "e_rise_low"));
      view.clock_fall_low.values[i][0] = pj(log.need(record, "e_fall_low"));
      view.clock_rise_high.values[i][0] = pj(log.need(record, "e_rise_high"));
      view.clock_fall_high.values[i][0] = pj(log.need(record, "e_fall_high"));
      if (i == 0) {
        view.clock_rise_cap = pf(log.need(record, "cclk_rise"));
        view.clock_fall_cap = pf(log.need(record, "cclk_fall"));
      }
    }
  }

  // data pin energy with the clock low, and its charge
  {
    const Log& log = log_of(mine, "data_power", cell);
    std::set<double> data;
    for (const auto& record : log.records) data.insert(record.params.at("dslew"));
    auto index = sorted_values(data);
    view.data_rise_energy = empty_table(index, {});
    view.data_fall_energy = empty_table(index, {});
    for (const auto& record : log.records) {
      size_t i = position(index, record.params.at("dslew"));
      if (log.need(record, "q_kept_low") > vdd / 2) {
        throw LogError(log.path + ":" + std::to_string(record.line) + ": D moved Q with the clock low");
      }
      view.data_rise_energy.values[i][0] = pj(log.need(record, "e_d_rise"));
      view.data_fall_energy.values[i][0] = pj(log.need(record, "e_d_fall"));
      if (i == 0) {
        view.data_rise_cap = pf(log.need(record, "cd_rise"));
        view.data_fall_cap = pf(log.need(record, "cd_fall"));
      }
    }
  }

  // leakage of each stable state, in pW
  {
    const Log& log = log_of(mine, "leakage", cell);
    for (const auto& record : log.records) {
      const std::string where = log.path + ":" + std::to_string(record.line);
      int clock = static_cast<int>(record.params.at("clock")), data = static_cast<int>(record.params.at("data"));
      int stored = static_cast<int>(record.params.at("stored"));
      if ((log.need(record, "q_state") > vdd / 2) != (stored == 1)) throw LogError(where + ": the state was not held");
      std::string state = "c" + std::to_string(clock) + "d" + std::to_string(data) + "q" + std::to_string(stored);
      view.leakage[state] = log.need(record, "leak") * 1e12;
    }
    if (view.leakage.size() != 8) throw LogError(log.path + ": eight leakage states expected");
  }

  // searched constraints
  auto constraint = [&](const std::string& kind) { return constraint_table(log_of(mine, kind, cell), kind); };
  view.setup_rise = constraint("setup_rise");
  view.setup_fall = constraint("setup_fall");
  view.hold_rise = constraint("hold_rise");
  view.hold_fall = constraint("hold_fall");

  auto width = [&](const std::string& kind) {
    const Log& log = log_of(mine, kind, cell);
    std::set<double> clock;
    for (const auto& value : log.results) clock.insert(value.clock_slew);
    if (clock.empty()) throw LogError(log.path + ": no search results");
    Table table = empty_table(sorted_values(clock), {});
    for (const auto& value : log.results) table.values[position(table.index_1, value.clock_slew)][0] = ns(value.value);
    return table;
  };
  view.width_high = width("width_high");
  view.width_low = width("width_low");
  view.min_period = ns(worst_period(log_of(mine, "period", cell).results));
  return view;
}

std::string write_library(const Conditions& conditions, const std::vector<CellView>& cells) {
  if (cells.empty()) throw LogError("no cells to write");
  const CellView& first = cells.front();
  const std::string name = "finch_pulse_" + conditions.corner;
  std::ostringstream out;
  out << "library (" << name << ") {\n";
  out << "  comment : \"written by fplib from the characterisation logs of " << conditions.corner << "\";\n";
  out << "  delay_model : table_lookup;\n";
  out << "  capacitive_load_unit (1,pf);\n";
  out << "  current_unit : \"1uA\";\n";
  out << "  leakage_power_unit : \"1pW\";\n";
  out << "  pulling_resistance_unit : \"1kohm\";\n";
  out << "  time_unit : \"1ns\";\n";
  out << "  voltage_unit : \"1V\";\n";
  out << "  default_fanout_load : 1;\n";
  out << "  default_max_transition : " << number(ns(first.cell_rise.index_1.back())) << ";\n";
  for (const char* edge : {"rise", "fall"}) {
    out << "  input_threshold_pct_" << edge << " : " << number(conditions.delay_pct) << ";\n";
    out << "  output_threshold_pct_" << edge << " : " << number(conditions.delay_pct) << ";\n";
    out << "  slew_lower_threshold_pct_" << edge << " : " << number(conditions.slew_low_pct) << ";\n";
    out << "  slew_upper_threshold_pct_" << edge << " : " << number(conditions.slew_high_pct) << ";\n";
  }
  out << "  slew_derate_from_library : 1;\n";
  out << "  nom_process : 1;\n";
  out << "  nom_temperature : " << number(conditions.temp) << ";\n";
  out << "  nom_voltage : " << number(conditions.vdd) << ";\n";
  out << "  operating_conditions (" << conditions.corner << ") {\n";
  out << "    process : 1;\n    temperature : " << number(conditions.temp) << ";\n    voltage : "
      << number(conditions.vdd) << ";\n  }\n";
  out << "  default_operating_conditions : " << conditions.corner << ";\n";

  // templates of the first cell; every cell shares the grid
  out << "  lu_table_template (fp_delay) {\n    variable_1 : input_net_transition;\n"
      << "    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << index_text(first.cell_rise.index_1, 1e9)
      << "\");\n    index_2 (\"" << index_text(first.cell_rise.index_2, 1e12) << "\");\n  }\n";
  out << "  power_lut_template (fp_energy) {\n    variable_1 : input_transition_time;\n"
      << "    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << index_text(first.cell_rise.index_1, 1e9)
      << "\");\n    index_2 (\"" << index_text(first.cell_rise.index_2, 1e12) << "\");\n  }\n";
  out << "  power_lut_template (fp_clock_energy) {\n    variable_1 : input_transition_time;\n    index_1 (\""
      << index_text(first.clock_rise_low.index_1, 1e9) << "\");\n  }\n";
  out << "  power_lut_template (fp_data_energy) {\n    variable_1 : input_transition_time;\n    index_1 (\""
      << index_text(first.data_rise_energy.index_1, 1e9) << "\");\n  }\n";
  out << "  lu_table_template (fp_constraint) {\n    variable_1 : constrained_pin_transition;\n"
      << "    variable_2 : related_pin_transition;\n    index_1 (\"" << index_text(first.setup_rise.index_1, 1e9)
      << "\");\n    index_2 (\"" << index_text(first.setup_rise.index_2, 1e9) << "\");\n  }\n";
  out << "  lu_table_template (fp_width) {\n    variable_1 : constrained_pin_transition;\n    index_1 (\""
      << index_text(first.width_high.index_1, 1e9) << "\");\n  }\n";

  for (const auto& cell : cells) {
    for (const Table* table : {&cell.cell_rise, &cell.cell_fall, &cell.rise_transition, &cell.fall_transition,
                               &cell.q_rise_energy, &cell.q_fall_energy}) {
      require_grid(*table, first.cell_rise, cell.name + " delay and output energy tables");
    }
    for (const Table* table : {&cell.clock_rise_low, &cell.clock_fall_low, &cell.clock_rise_high, &cell.clock_fall_high}) {
      require_grid(*table, first.clock_rise_low, cell.name + " clock energy tables");
    }
    for (const Table* table : {&cell.data_rise_energy, &cell.data_fall_energy}) {
      require_grid(*table, first.data_rise_energy, cell.name + " data energy tables");
    }
    for (const Table* table : {&cell.setup_rise, &cell.setup_fall, &cell.hold_rise, &cell.hold_fall}) {
      require_grid(*table, first.setup_rise, cell.name + " setup and hold tables");
    }
    for (const Table* table : {&cell.width_high, &cell.width_low}) {
      require_grid(*table, first.width_high, cell.name + " pulse width tables");
    }
  }

  for (const auto& cell : cells) {
    const std::string pad = "        ";
    out << "  cell (" << cell.name << ") {\n";
    out << "    area : " << number(cell.area) << ";\n";
    double total = 0;
    for (const auto& [state, value] : cell.leakage) total += value;
    out << "    cell_leakage_power : " << number(total / cell.leakage.size()) << ";\n";
    for (const auto& [state, value] : cell.leakage) {
      std::string when = std::string(state[1] == '1' ? "CLK" : "!CLK") + "&" + (state[3] == '1' ? "D" : "!D") + "&" +
                         (state[5] == '1' ? "Q" : "!Q");
      out << "    leakage_power () {\n      value : " << number(value) << ";\n      when : \"" << when
          << "\";\n    }\n";
    }
    out << "    ff (IQ,IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    }\n";

    // Q
    out << "    pin (Q) {\n      direction : output;\n      function : \"IQ\";\n";
    out << "      max_capacitance : " << number(pf(cell.cell_rise.index_2.back())) << ";\n";
    out << "      timing () {\n        related_pin : \"CLK\";\n        timing_sense : non_unate;\n"
        << "        timing_type : rising_edge;\n";
    out << table_text("cell_rise", "fp_delay", cell.cell_rise, pad, true);
    out << table_text("rise_transition", "fp_delay", cell.rise_transition, pad, true);
    out << table_text("cell_fall", "fp_delay", cell.cell_fall, pad, true);
    out << table_text("fall_transition", "fp_delay", cell.fall_transition, pad, true);
    out << "      }\n";
    out << "      internal_power () {\n        related_pin : \"CLK\";\n";
    out << table_text("rise_power", "fp_energy", cell.q_rise_energy, pad, true);
    out << table_text("fall_power", "fp_energy", cell.q_fall_energy, pad, true);
    out << "      }\n    }\n";

    // CLK
    out << "    pin (CLK) {\n      direction : input;\n      clock : true;\n";
    out << "      capacitance : " << number(0.5 * (cell.clock_rise_cap + cell.clock_fall_cap)) << ";\n";
    out << "      rise_capacitance : " << number(cell.clock_rise_cap) << ";\n";
    out << "      fall_capacitance : " << number(cell.clock_fall_cap) << ";\n";
    out << "      max_transition : " << number(ns(cell.cell_rise.index_1.back())) << ";\n";
    out << "      min_period : " << number(cell.min_period) << ";\n";
    out << "      timing () {\n        related_pin : \"CLK\";\n        timing_type : min_pulse_width;\n";
    out << row_text("rise_constraint", "fp_width", cell.width_high, pad);
    out << row_text("fall_constraint", "fp_width", cell.width_low, pad);
    out << "      }\n";
    struct Group {
      const char* when;
      const Table* rise;
      const Table* fall;
    };
    // a storing edge's energy is the arc's to Q, so the clock carries none of it
    const Group groups[] = {{"!D&!Q", &cell.clock_rise_low, &cell.clock_fall_low},
                            {"D&Q", &cell.clock_rise_high, &cell.clock_fall_high},
                            {"D&!Q", nullptr, &cell.clock_fall_low},
                            {"!D&Q", nullptr, &cell.clock_fall_high}};
    for (const auto& group : groups) {
      out << "      internal_power () {\n        when : \"" << group.when << "\";\n";
      if (group.rise) {
        out << row_text("rise_power", "fp_clock_energy", *group.rise, pad);
      } else {
        out << pad << "rise_power (scalar) {\n" << pad << "  values ( \"0\" );\n" << pad << "}\n";
      }
      out << row_text("fall_power", "fp_clock_energy", *group.fall, pad);
      out << "      }\n";
    }
    out << "    }\n";

    // D
    out << "    pin (D) {\n      direction : input;\n      nextstate_type : data;\n";
    out << "      capacitance : " << number(0.5 * (cell.data_rise_cap + cell.data_fall_cap)) << ";\n";
    out << "      rise_capacitance : " << number(cell.data_rise_cap) << ";\n";
    out << "      fall_capacitance : " << number(cell.data_fall_cap) << ";\n";
    out << "      max_transition : " << number(ns(cell.setup_rise.index_1.back())) << ";\n";
    for (const char* type : {"setup_rising", "hold_rising"}) {
      bool setup = std::string(type) == "setup_rising";
      out << "      timing () {\n        related_pin : \"CLK\";\n        timing_type : " << type << ";\n";
      out << table_text("rise_constraint", "fp_constraint", setup ? cell.setup_rise : cell.hold_rise, pad, true);
      out << table_text("fall_constraint", "fp_constraint", setup ? cell.setup_fall : cell.hold_fall, pad, true);
      out << "      }\n";
    }
    out << "      internal_power () {\n";
    out << row_text("rise_power", "fp_data_energy", cell.data_rise_energy, pad);
    out << row_text("fall_power", "fp_data_energy", cell.data_fall_energy, pad);
    out << "      }\n    }\n";
    out << "  }\n";
  }
  out << "}\n";
  return out.str();
}

}  // namespace fplib
