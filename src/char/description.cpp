#include "description.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace fpchar {

namespace {

struct Value {
  enum class Type { number, text, boolean, list } type = Type::number;
  double number = 0;
  std::string text;
  bool boolean = false;
  std::vector<Value> items;
  int line = 0;
};

using Table = std::map<std::string, Value>;

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::string strip_comment(const std::string& line) {
  bool quoted = false;
  for (size_t k = 0; k < line.size(); ++k) {
    if (line[k] == '"') quoted = !quoted;
    if (line[k] == '#' && !quoted) return line.substr(0, k);
  }
  return line;
}

bool bare_name(const std::string& text) {
  if (text.empty()) return false;
  return std::all_of(text.begin(), text.end(),
                     [](unsigned char c) { return std::isalnum(c) || c == '_' || c == '-'; });
}

Value scalar(const std::string& word, const std::string& where) {
  Value value;
  if (word.size() >= 2 && word.front() == '"' && word.back() == '"') {
    value.type = Value::Type::text;
    value.text = word.substr(1, word.size() - 2);
    if (value.text.find('"') != std::string::npos) throw DescriptionError(where + ": cannot read " + word);
    return value;
  }
  if (word == "true" || word == "false") {
    value.type = Value::Type::boolean;
    value.boolean = word == "true";
    return value;
  }
  char* end = nullptr;
  value.number = std::strtod(word.c_str(), &end);
  if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value.number)) {
    throw DescriptionError(where + ": cannot read '" + word + "'");
  }
  return value;
}

Value parse_value(const std::string& text, const std::string& where) {
  if (text.empty()) throw DescriptionError(where + ": no value");
  if (text.front() != '[') return scalar(text, where);
  if (text.back() != ']') throw DescriptionError(where + ": a list must close on its line");
  Value list;
  list.type = Value::Type::list;
  std::string inside = trim(text.substr(1, text.size() - 2));
  if (inside.empty()) return list;
  std::stringstream items(inside);
  std::string item;
  while (std::getline(items, item, ',')) list.items.push_back(scalar(trim(item), where));
  return list;
}

std::map<std::string, Table> parse_tables(const std::string& path, const std::string& text) {
  std::map<std::string, Table> tables;
  std::istringstream in(text);
  std::string raw, section;
  int line = 0;
  while (std::getline(in, raw)) {
    ++line;
    const std::string where = path + ":" + std::to_string(line);
    std::string row = trim(strip_comment(raw));
    if (row.empty()) continue;
    if (row.front() == '[') {
      if (row.back() != ']') throw DescriptionError(where + ": cannot read '" + row + "'");
      section = trim(row.substr(1, row.size() - 2));
      if (section.empty() || tables.count(section)) throw DescriptionError(where + ": section [" + section + "] again or empty");
      tables[section];
      continue;
    }
    auto equals = row.find('=');
    if (equals == std::string::npos) throw DescriptionError(where + ": cannot read '" + row + "'");
    if (section.empty()) throw DescriptionError(where + ": a key before the first section");
    std::string key = trim(row.substr(0, equals));
    if (!bare_name(key)) throw DescriptionError(where + ": cannot read key '" + key + "'");
    if (tables[section].count(key)) throw DescriptionError(where + ": " + key + " given twice");
    Value value = parse_value(trim(row.substr(equals + 1)), where);
    value.line = line;
    tables[section][key] = value;
  }
  return tables;
}

// reads the keys of one section and refuses any left over
class Reader {
 public:
  Reader(const std::string& path, const std::string& section, const Table& table)
      : path_(path), section_(section), table_(table) {}

  bool has(const std::string& key) const { return table_.count(key) > 0; }

  double number(const std::string& key) {
    const Value& value = take(key, Value::Type::number);
    return value.number;
  }
  std::string text(const std::string& key) { return take(key, Value::Type::text).text; }
  bool boolean(const std::string& key) { return take(key, Value::Type::boolean).boolean; }

  std::vector<double> numbers(const std::string& key, double scale) {
    const Value& list = take(key, Value::Type::list);
    std::vector<double> values;
    for (const auto& item : list.items) {
      if (item.type != Value::Type::number) throw DescriptionError(at(list.line) + ": " + key + " holds a non-number");
      values.push_back(item.number * scale);
    }
    if (values.empty()) throw DescriptionError(at(list.line) + ": " + key + " is empty");
    for (size_t k = 0; k < values.size(); ++k) {
      if (!(values[k] > 0) || (k && !(values[k] > values[k - 1]))) {
        throw DescriptionError(at(list.line) + ": " + key + " must be positive and increasing");
      }
    }
    return values;
  }

  std::vector<std::string> names(const std::string& key, bool optional = false) {
    if (optional && !has(key)) return {};
    const Value& list = take(key, Value::Type::list);
    std::vector<std::string> values;
    for (const auto& item : list.items) {
      if (item.type != Value::Type::text || item.text.empty()) {
        throw DescriptionError(at(list.line) + ": " + key + " holds a non-name");
      }
      values.push_back(item.text);
    }
    return values;
  }

  int line(const std::string& key) const {
    auto found = table_.find(key);
    return found == table_.end() ? 0 : found->second.line;
  }

  void finish() const {
    for (const auto& [key, value] : table_) {
      if (!used_.count(key)) throw DescriptionError(at(value.line) + ": unknown key " + key + " in [" + section_ + "]");
    }
  }

  std::string at(int line) const { return path_ + ":" + std::to_string(line); }
  std::string where() const { return path_ + ": [" + section_ + "]"; }

 private:
  const Value& take(const std::string& key, Value::Type type) {
    auto found = table_.find(key);
    if (found == table_.end()) throw DescriptionError(path_ + ": [" + section_ + "] has no " + key);
    if (found->second.type != type) throw DescriptionError(at(found->second.line) + ": " + key + " has the wrong type");
    used_.insert(key);
    return found->second;
  }

  std::string path_, section_;
  const Table& table_;
  std::set<std::string> used_;
};

constexpr double kNs = 1e-9;
constexpr double kPf = 1e-12;

// index keys, each with its unit; a cell's own key wins over the shared [index]
const std::vector<std::pair<std::string, std::function<std::vector<double>&(Grid&)>>>& index_lists() {
  static const std::vector<std::pair<std::string, std::function<std::vector<double>&(Grid&)>>> lists = {
      {"clock_slews", [](Grid& grid) -> std::vector<double>& { return grid.clock_slews; }},
      {"loads", [](Grid& grid) -> std::vector<double>& { return grid.loads; }},
      {"constraint_clock_slews", [](Grid& grid) -> std::vector<double>& { return grid.constraint_clock_slews; }},
      {"constraint_data_slews", [](Grid& grid) -> std::vector<double>& { return grid.constraint_data_slews; }},
      {"power_data_slews", [](Grid& grid) -> std::vector<double>& { return grid.power_data_slews; }},
      {"width_clock_slews", [](Grid& grid) -> std::vector<double>& { return grid.width_clock_slews; }},
      {"period_clock_slews", [](Grid& grid) -> std::vector<double>& { return grid.period_clock_slews; }},
  };
  return lists;
}

void read_index(Reader& reader, Grid& grid, std::set<std::string>& given) {
  for (const auto& [key, list] : index_lists()) {
    if (!reader.has(key)) continue;
    list(grid) = reader.numbers(key, key == "loads" ? kPf : kNs);
    given.insert(key);
  }
  if (reader.has("constraint_load")) {
    grid.constraint_load = reader.number("constraint_load") * kPf;
    if (!(grid.constraint_load > 0)) throw DescriptionError(reader.at(reader.line("constraint_load")) + ": constraint_load must be positive");
    given.insert("constraint_load");
  }
}

Cell read_cell(Reader& reader, const std::string& name, const Grid& shared, const std::set<std::string>& shared_keys) {
  Cell cell;
  cell.name = name;
  cell.ports = reader.names("ports");
  cell.data = reader.text("data");
  cell.clock = reader.text("clock");
  cell.output = reader.text("output");
  cell.tie_high = reader.names("tie_high", true);
  cell.tie_low = reader.names("tie_low", true);
  cell.edges = reader.names("edges");
  auto state = reader.names("state");
  cell.pulsed = reader.boolean("pulsed");
  cell.restore = reader.names("restore", true);
  cell.grid = shared;
  std::set<std::string> given = shared_keys;
  read_index(reader, cell.grid, given);
  reader.finish();

  const std::string where = reader.where();
  for (const auto& [key, list] : index_lists()) {
    if (!given.count(key)) throw DescriptionError(where + " has no " + key + ", and [index] has none");
  }
  if (!given.count("constraint_load")) throw DescriptionError(where + " has no constraint_load, and [index] has none");
  if (state.size() != 2) throw DescriptionError(where + ": state names the stored node and its inverse");
  cell.state_node = state[0];
  cell.state_inverse = state[1];
  if (!cell.pulsed && !cell.restore.empty()) throw DescriptionError(where + ": restore names precharged nodes of a pulsed cell");
  for (const auto& node : cell.restore) {
    if (!bare_name(node)) throw DescriptionError(where + ": cannot read restore node '" + node + "'");
  }
  if (cell.edges.empty()) throw DescriptionError(where + ": edges is empty");
  for (const auto& edge : cell.edges) {
    if (edge != "rise" && edge != "fall") throw DescriptionError(where + ": edge '" + edge + "' is neither rise nor fall");
  }

  // every port is driven, loaded, a supply or tied
  std::set<std::string> seen;
  for (const auto& port : cell.ports) {
    if (!seen.insert(port).second) throw DescriptionError(where + ": port " + port + " listed twice");
  }
  for (const auto& pin : {cell.data, cell.clock, cell.output, std::string("VDD"), std::string("VSS")}) {
    if (!seen.count(pin)) throw DescriptionError(where + ": ports do not hold " + pin);
  }
  std::set<std::string> tied;
  for (const auto* list : {&cell.tie_high, &cell.tie_low}) {
    for (const auto& pin : *list) {
      if (!seen.count(pin)) throw DescriptionError(where + ": tied pin " + pin + " is not a port");
      if (!tied.insert(pin).second || pin == cell.data || pin == cell.clock || pin == cell.output || pin == "VDD" ||
          pin == "VSS") {
        throw DescriptionError(where + ": pin " + pin + " is tied twice or also driven");
      }
    }
  }
  for (const auto& port : cell.ports) {
    bool known = port == cell.data || port == cell.clock || port == cell.output || port == "VDD" || port == "VSS" ||
                 tied.count(port);
    if (!known) throw DescriptionError(where + ": port " + port + " is neither driven nor tied");
  }

  // no clock slew of any table lies past the end of the clock axis
  const double end = cell.clock_axis_end();
  for (const auto* list : {&cell.grid.constraint_clock_slews, &cell.grid.width_clock_slews, &cell.grid.period_clock_slews}) {
    if (list->back() > end * (1 + 1e-9)) throw DescriptionError(where + ": a clock slew lies past the end of clock_slews");
  }
  // a pulsed cell forms its pulse up to its CLK max_transition, which is at least 0.3 ns
  if (cell.pulsed && end < 0.3 * kNs * (1 - 1e-9)) {
    throw DescriptionError(where + ": the clock axis of a pulsed cell ends at 0.3 ns or later");
  }
  return cell;
}

Corner read_corner(Reader& reader, const std::string& name) {
  Corner corner;
  corner.name = name;
  corner.folder = reader.text("folder");
  corner.process = reader.text("process");
  corner.vdd = reader.number("vdd");
  corner.temp = reader.number("temp");
  corner.slowness = reader.number("slowness");
  reader.finish();
  const std::string where = reader.at(reader.line("vdd"));
  if (!(corner.vdd > 0 && corner.vdd < 2)) throw DescriptionError(where + ": vdd out of range");
  if (!(corner.slowness >= 1)) throw DescriptionError(reader.at(reader.line("slowness")) + ": slowness below 1");
  if (corner.temp < -55 || corner.temp > 175) throw DescriptionError(reader.at(reader.line("temp")) + ": temp out of range");
  return corner;
}

}  // namespace

bool Cell::stores_on(const std::string& edge) const {
  return std::find(edges.begin(), edges.end(), edge) != edges.end();
}

const Corner& Description::corner(const std::string& name) const {
  for (const auto& corner : corners) {
    if (corner.name == name || corner.folder == name) return corner;
  }
  throw DescriptionError(path + ": no corner named " + name);
}

const Cell& Description::cell(const std::string& name) const {
  auto found = cells.find(name);
  if (found == cells.end()) throw DescriptionError(path + ": no cell named " + name);
  return found->second;
}

Description parse_description(const std::string& path, const std::string& text) {
  auto tables = parse_tables(path, text);
  Description description;
  description.path = path;

  Grid shared;
  std::set<std::string> shared_keys;
  if (tables.count("index")) {
    Reader reader(path, "index", tables.at("index"));
    read_index(reader, shared, shared_keys);
    reader.finish();
  }
  for (const auto& [section, table] : tables) {
    if (section == "index") continue;
    auto dot = section.find('.');
    std::string group = section.substr(0, dot), name = dot == std::string::npos ? "" : section.substr(dot + 1);
    if (!bare_name(name)) throw DescriptionError(path + ": cannot read section [" + section + "]");
    Reader reader(path, section, table);
    if (group == "corner") {
      description.corners.push_back(read_corner(reader, name));
    } else if (group == "cell") {
      description.cells[name] = read_cell(reader, name, shared, shared_keys);
    } else {
      throw DescriptionError(path + ": unknown section [" + section + "]");
    }
  }
  if (description.corners.empty()) throw DescriptionError(path + ": no corner");
  if (description.cells.empty()) throw DescriptionError(path + ": no cell");
  return description;
}

Description read_description(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw DescriptionError(path + ": cannot be read");
  std::stringstream text;
  text << file.rdbuf();
  return parse_description(path, text.str());
}

}  // namespace fpchar
