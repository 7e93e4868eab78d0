#include "corner.h"

namespace fpchar {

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
