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
  // antenna areas of the pin's net in nm2, written when above zero (see antenna.h)
  long long gate_area = 0;
  long long diffusion_area = 0;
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

// the text of a LEF file holding one CORE macro, lengths in um; a signal input needs its gate
// area and a signal output its diffusion area
std::string write(const Macro& macro);
void write_file(const Macro& macro, const std::string& path);

// nm as um with no trailing zeros
std::string microns(geo::Coord nm);

// nm2 as um2 rounded to four places, with no trailing zeros, as the kit writes antenna areas
std::string square_microns(long long nm2);

}  // namespace lef
