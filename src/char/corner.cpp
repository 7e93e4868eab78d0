#include "corner.h"

#include <stdexcept>

namespace fpchar {

const std::vector<Corner>& corners() {
  static const std::vector<Corner> list = {
      {"tt", "tt_1p20V_27C", "tt", 1.20, 27, 1.0},
      {"ss", "ss_1p08V_125C", "ss", 1.08, 125, 1.6},
      {"ff_m40", "ff_1p32V_m40C", "ff", 1.32, -40, 1.0},
      {"ss_150", "ss_1p08V_150C", "ss", 1.08, 150, 1.7},
  };
  return list;
}

const Corner& corner_named(const std::string& name) {
  for (const auto& corner : corners()) {
    if (corner.name == name || corner.folder == name) return corner;
  }
  throw std::runtime_error("no corner named " + name);
}

std::string model_lines(const Corner& corner, const std::string& pdk_root) {
  const std::string models = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/";
  // resistor and capacitor sections stay typical at every corner, as in the sign-off decks
  std::string text;
  text += ".lib " + models + "cornerMOSlv.lib mos_" + corner.process + "\n";
  text += ".lib " + models + "cornerMOShv.lib mos_" + corner.process + "\n";
  text += ".lib " + models + "cornerRES.lib res_typ\n";
  text += ".lib " + models + "cornerCAP.lib cap_typ\n";
  return text;
}

}  // namespace fpchar
