#include "netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace netlist {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return char(std::tolower(c)); });
  return text;
}

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> words;
  std::istringstream in(line);
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

// continuation lines joined, comments dropped, each statement with its first line number
std::vector<std::pair<int, std::string>> statements(std::istream& in) {
  std::vector<std::pair<int, std::string>> out;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    auto comment = line.find_first_of(";$");
    if (comment != std::string::npos) line.erase(comment);
    auto first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*') continue;
    if (line[first] == '+') {
      if (out.empty()) {
        throw ParseError("line " + std::to_string(number) + ": continuation with nothing before it");
      }
      out.back().second += " " + line.substr(first + 1);
      continue;
    }
    out.emplace_back(number, line.substr(first));
  }
  return out;
}

}  // namespace

geo::Coord parse_length(const std::string& text) {
  std::string value = lower(text);
  std::size_t used = 0;
  double number = 0;
  try {
    number = std::stod(value, &used);
  } catch (const std::exception&) {
    throw ParseError("not a length: '" + text + "'");
  }
  std::string suffix = value.substr(used);
  // a bare number is in metres
  static const std::map<std::string, double> scale = {
      {"", 1e9}, {"m", 1e6}, {"u", 1e3}, {"n", 1.0}, {"p", 1e-3}};
  std::string unit = suffix;
  if (unit.size() > 1 && unit.back() == 'm' && unit != "m") unit.pop_back();  // 740nm, 1um
  auto found = scale.find(unit);
  if (found == scale.end()) throw ParseError("unknown unit in length '" + text + "'");
  double nm = number * found->second;
  double rounded = std::round(nm);
  if (std::fabs(nm - rounded) > 1e-3 || rounded <= 0) {
    throw ParseError("length '" + text + "' is not a positive whole number of nm");
  }
  return geo::Coord(rounded);
}

const Device* Subckt::find(const std::string& device) const {
  for (const auto& d : devices) {
    if (d.name == device) return &d;
  }
  return nullptr;
}

bool Subckt::has_port(const std::string& net) const {
  return std::find(ports.begin(), ports.end(), net) != ports.end();
}

Subckt parse_subckt(std::istream& in, const std::string& cell, const std::string& source) {
  Subckt result;
  bool inside = false;
  bool found = false;
  for (const auto& [number, text] : statements(in)) {
    auto where = [&, number = number] { return source + ":" + std::to_string(number) + ": "; };
    auto words = split(text);
    std::string head = lower(words[0]);
    if (head == ".subckt") {
      if (inside) throw ParseError(where() + "nested .subckt");
      if (words.size() < 2) throw ParseError(where() + ".subckt without a name");
      inside = words[1] == cell;
      if (inside) {
        if (found) throw ParseError(where() + "second definition of " + cell);
        found = true;
        result.name = cell;
        for (std::size_t k = 2; k < words.size(); ++k) {
          if (words[k].find('=') != std::string::npos) throw ParseError(where() + "subcircuit parameters are not supported");
          result.ports.push_back(words[k]);
        }
      }
      continue;
    }
    if (head == ".ends") {
      inside = false;
      continue;
    }
    if (!inside) continue;
    if (head[0] != 'x' && head[0] != 'm') {
      throw ParseError(where() + "only transistors may be drawn, not '" + words[0] + "'");
    }
    if (words.size() < 6) throw ParseError(where() + "transistor needs four nets and a model");
    Device device;
    device.name = words[0];
    device.drain = words[1];
    device.gate = words[2];
    device.source = words[3];
    device.bulk = words[4];
    device.model = words[5];
    std::string model = lower(device.model);
    if (model == "sg13_lv_nmos") {
      device.kind = Kind::nmos;
    } else if (model == "sg13_lv_pmos") {
      device.kind = Kind::pmos;
    } else {
      throw ParseError(where() + "model " + device.model + " is not a drawable transistor");
    }
    bool has_w = false, has_l = false;
    for (std::size_t k = 6; k < words.size(); ++k) {
      auto equal = words[k].find('=');
      if (equal == std::string::npos) throw ParseError(where() + "expected name=value, got '" + words[k] + "'");
      std::string key = lower(words[k].substr(0, equal));
      std::string value = words[k].substr(equal + 1);
      if (key == "w") {
        device.width = parse_length(value);
        has_w = true;
      } else if (key == "l") {
        device.length = parse_length(value);
        has_l = true;
      } else if (key == "ng") {
        std::size_t used = 0;
        int count = 0;
        try {
          count = std::stoi(value, &used);
        } catch (const std::exception&) {
          used = 0;
        }
        if (used != value.size() || count < 1) throw ParseError(where() + "ng must be a positive integer");
        device.fingers = count;
      } else if (key == "m") {
        if (value != "1") throw ParseError(where() + "m other than 1 is not drawn; use ng");
      } else if (key != "ad" && key != "as" && key != "pd" && key != "ps") {
        throw ParseError(where() + "unknown device parameter '" + key + "'");
      }
    }
    if (!has_w || !has_l) throw ParseError(where() + device.name + " needs w and l");
    if (device.width % device.fingers != 0 || device.finger_width() % geo::kGrid != 0) {
      throw ParseError(where() + device.name + ": finger width is off the 5 nm grid");
    }
    if (device.length % (2 * geo::kGrid) != 0) {
      throw ParseError(where() + device.name + ": l must be a multiple of 10 nm to centre the gate on the grid");
    }
    if (result.find(device.name)) throw ParseError(where() + "duplicate device " + device.name);
    result.devices.push_back(device);
  }
  if (inside) throw ParseError(source + ": .subckt " + cell + " has no .ends");
  if (!found) throw ParseError(source + ": no .subckt " + cell);
  if (result.devices.empty()) throw ParseError(source + ": " + cell + " has no devices");
  return result;
}

Subckt read_subckt(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw ParseError("cannot read " + path);
  return parse_subckt(in, cell, path);
}

}  // namespace netlist
