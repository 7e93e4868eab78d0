#include "cell_builder.h"

namespace cells {

// the placer finds the column order; CLK and the chain switch on every edge, so they are kept short
std::vector<place::Recipe> fp_cpsff_1() {
  place::Recipe recipe;
  recipe.cell = "fp_cpsff_1";
  recipe.short_nets = {"CLK", "CLKD1", "CLKD2", "CLKD3", "CLKD4", "CLKDB", "TAIL", "Z"};
  recipe.pins = {{"CLK", "XC1N", true}, {"D", "XN1", true}, {"Q", "XON", false}};
  recipe.probes = {"X", "S", "SB", "Z", "CLKDB"};
  return {recipe};
}

}  // namespace cells
