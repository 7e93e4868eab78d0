#pragma once

#include <map>
#include <string>
#include <vector>

#include "corner.h"
#include "description.h"

namespace fpchar {

// every slew is the 20% to 80% time of a straight rail-to-rail ramp
inline double ramp_time(double slew) { return slew / 0.6; }

enum class Kind {
  delay,
  clock_power,
  data_power,
  leakage,
  setup_rise,
  setup_fall,
  hold_rise,
  hold_fall,
  width_high,
  width_low,
  period,
};

std::string kind_name(Kind kind);
Kind kind_named(const std::string& name);

struct Deck {
  std::string title;
  std::string text;
  // parameters the runner sets with alterparam, with the values the deck starts from
  std::map<std::string, double> params;
};

Deck write_deck(Kind kind, const Corner& corner, const Cell& cell, const std::string& pdk_root);

// ramp source between two rails whose 50% crossing is at time 'at'; expressions are ngspice parameters
std::string ramp_points(const std::string& at, const std::string& slew, const std::string& from,
                        const std::string& to);

}  // namespace fpchar
