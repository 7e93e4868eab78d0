#pragma once

#include <string>
#include <vector>

#include "geometry.h"

namespace lef {

struct Shape {
  std::string layer;
  geo::Rect rect;
};

struct Pin {
  std::string name;
  std::string direction;  // INPUT, OUTPUT or INOUT
  std::string use;        // SIGNAL, POWER or GROUND
  std::vector<Shape> shapes;
};

struct Macro {
  std::string comment;  // written as the first line, after '# '
  std::string name;
  geo::Coord width = 0;
  geo::Coord height = 0;
  std::string site = "CoreSite";
  std::vector<Pin> pins;
  std::vector<Shape> obstructions;
};

// the text of a LEF file holding one CORE macro, lengths in um
std::string write(const Macro& macro);
void write_file(const Macro& macro, const std::string& path);

// nm as um with no trailing zeros
std::string microns(geo::Coord nm);

}  // namespace lef
