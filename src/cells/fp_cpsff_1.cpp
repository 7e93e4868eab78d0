#include "cell_builder.h"

namespace cells {

// The clock chain ends at the clocked pair, so CLK stays short and only CLKDB crosses the
// chain. D is offered mid-cell: at the cell's end the nets crossing it had no room for
// Metal2. The narrowest variant that routes is drawn, so a resize needs no new order as long
// as one of them still fits.
std::vector<place::Recipe> fp_cpsff_1() {
  place::Recipe x_over_n1;
  x_over_n1.cell = "fp_cpsff_1";
  x_over_n1.columns = {
      {"XC5N", "XC5P"}, {"XC4N", "XC4P"}, {"XC3N", "XC3P"}, {"XC2N", "XC2P"}, {"XC1N", "XC1P"},
      {"XN4", ""},      {"XN3", ""},      {"XN5", ""},      {"XN1", "XP1"},   {"XN2", "XP2"},   {"XL2N", "XL2P"},
      {"XL1N", "XL1P"}, {"XON", "XOP"},   {"XI1N", "XI1P"},
  };
  x_over_n1.pins = {{"CLK", "XC1N", true}, {"D", "XN1", true}, {"Q", "XON", false}};
  x_over_n1.probes = {"X", "S", "SB", "Z", "CLKDB"};

  // P1 over the tail device, the input inverter between the two data devices
  place::Recipe x_over_n4 = x_over_n1;
  x_over_n4.columns = {
      {"XC5N", "XC5P"}, {"XC4N", "XC4P"}, {"XC3N", "XC3P"}, {"XC2N", "XC2P"}, {"XC1N", "XC1P"},
      {"XN4", "XP1"},   {"XN3", ""},      {"XN5", ""},      {"XN1", ""},      {"XI1N", "XI1P"}, {"XN2", "XP2"},
      {"XL2N", "XL2P"}, {"XL1N", "XL1P"}, {"XON", "XOP"},
  };
  x_over_n4.pins = {{"CLK", "XC1N", true}, {"D", "XI1N", true}, {"Q", "XON", false}};

  // no column with two gate nets, for devices too wide to leave room for two gate contacts
  place::Recipe apart = x_over_n1;
  apart.columns = {
      {"XC5N", "XC5P"}, {"XC4N", "XC4P"}, {"XC3N", "XC3P"}, {"XC2N", "XC2P"}, {"XC1N", "XC1P"},
      {"XN4", ""},      {"XN3", ""},      {"XN1", ""},      {"XN5", ""},      {"", "XP1"},      {"", "XP2"},
      {"XN2", ""},      {"XL2N", "XL2P"}, {"XL1N", "XL1P"}, {"XON", "XOP"},   {"XI1N", "XI1P"},
  };

  return {x_over_n1, x_over_n4, apart};
}

}  // namespace cells
