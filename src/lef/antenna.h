#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.h"
#include "lef_writer.h"

namespace lef {

class AntennaError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// areas of one net in nm2: the channels (GatPoly over Activ) of the gates that it reaches, and
// the drain and source pieces (Activ outside GatPoly) that carry one of its contacts
struct AntennaAreas {
  long long gate = 0;
  long long diffusion = 0;
};

// a pin's net starts at its labels on Metal1 or Metal2 and is followed through Metal1, Via1,
// Metal2, Cont and GatPoly; it is not followed through diffusion, so it ends at the drains and
// sources that it contacts
std::map<std::string, AntennaAreas> antenna_areas(const geo::Cell& cell, const std::vector<std::string>& pins);

// the areas of every signal pin of macro, from its drawn cell; an input that reaches no gate, an
// output that reaches no diffusion and a pin that reaches neither are refused
void add_antenna(Macro& macro, const geo::Cell& cell);

}  // namespace lef
