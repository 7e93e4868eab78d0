#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.h"

namespace netlist {

class ParseError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

enum class Kind { nmos, pmos };

struct Device {
  std::string name;
  Kind kind = Kind::nmos;
  std::string drain, gate, source, bulk;
  std::string model;
  geo::Coord width = 0;  // total over all fingers, nm
  geo::Coord length = 0;
  int fingers = 1;
  geo::Coord finger_width() const { return width / fingers; }
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;

  const Device* find(const std::string& device) const;
  bool has_port(const std::string& net) const;
};

// a length such as 740.00n, 1.12u, 0.5e-6 or 5e-07, in nm
geo::Coord parse_length(const std::string& text);

Subckt parse_subckt(std::istream& in, const std::string& cell, const std::string& source);
Subckt read_subckt(const std::string& path, const std::string& cell);

}  // namespace netlist
