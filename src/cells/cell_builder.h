#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.h"
#include "lef_writer.h"
#include "netlist.h"
#include "placer.h"
#include "router.h"
#include "sg13g2_layers.h"

namespace cells {

namespace layer = sg13g2::layer;

struct Outcome {
  bool ok = false;
  std::vector<std::string> failures;
  geo::Coord width = 0;
  int transistors = 0;
  int fingers = 0;
  int rounds = 0;
  int vias = 0;
  int variant = 0;  // which of the recipe's variants was drawn, from 1
  geo::Coord metal2_length = 0;  // drawn Metal2 area over the wire width, nm
  // drawn metal by net, for inspection and tests
  std::map<std::string, std::vector<geo::Rect>> metal1;
  std::map<std::string, std::vector<geo::Rect>> metal2;
};

struct Options {
  bool draw_failed = false;  // draw what there is when routing fails, for inspection
  bool verbose = false;      // router progress on stderr
  int rounds = -1;           // router negotiation rounds, -1 for the router's own limit
  place::SearchLimits search;
};

// places every variant of a recipe, routes them narrowest first and draws the first that
// routes into library, filling macro with its abstract
Outcome build(const netlist::Subckt& circuit, const std::vector<place::Recipe>& variants, geo::Library& library,
              lef::Macro& macro, const Options& options = Options());

// the recipes compiled into the generator, each a list of column orders to try
std::vector<place::Recipe> find_recipe(const std::string& cell);
std::vector<std::string> recipe_names();

std::vector<place::Recipe> fp_cpsff_1();

}  // namespace cells
