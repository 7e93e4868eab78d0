#include "lef_writer.h"

#include <algorithm>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace lef {

namespace {

// value / 10^places in decimal, with no trailing zeros
std::string decimal(long long value, int places) {
  long long scale = 1;
  for (int k = 0; k < places; ++k) scale *= 10;
  std::string text = std::to_string(value / scale);
  std::string digits = std::to_string(value % scale);
  digits = std::string(places - digits.size(), '0') + digits;
  while (!digits.empty() && digits.back() == '0') digits.pop_back();
  return digits.empty() ? text : text + "." + digits;
}

}  // namespace

std::string microns(geo::Coord nm) {
  long long value = nm;
  return value < 0 ? "-" + decimal(-value, 3) : decimal(value, 3);
}

std::string square_microns(long long nm2) {
  if (nm2 < 0) throw std::invalid_argument("negative area " + std::to_string(nm2) + " nm2");
  return decimal((nm2 + 50) / 100, 4);  // half up
}

namespace {

void rects(std::ostringstream& out, const std::vector<Shape>& shapes, const std::string& indent) {
  std::map<std::string, std::vector<geo::Rect>> by_layer;
  std::vector<std::string> order;
  for (const auto& s : shapes) {
    if (!by_layer.count(s.layer)) order.push_back(s.layer);
    by_layer[s.layer].push_back(s.rect);
  }
  for (const auto& layer : order) {
    out << indent << "LAYER " << layer << " ;\n";
    for (const auto& r : by_layer[layer]) {
      out << indent << "  RECT " << microns(r.x0) << " " << microns(r.y0) << " " << microns(r.x1) << " "
          << microns(r.y1) << " ;\n";
    }
  }
}

// the kit's form: diffusion first, then the gate under its oxide model, a line per pin layer
void antenna(std::ostringstream& out, const Macro& macro, const Pin& pin) {
  if (pin.use == "SIGNAL" && pin.direction == "INPUT" && pin.gate_area <= 0) {
    throw std::invalid_argument("input " + pin.name + " of " + macro.name + " has no antenna gate area");
  }
  if (pin.use == "SIGNAL" && pin.direction == "OUTPUT" && pin.diffusion_area <= 0) {
    throw std::invalid_argument("output " + pin.name + " of " + macro.name + " has no antenna diffusion area");
  }
  std::vector<std::string> layers;
  for (const auto& s : pin.shapes) {
    if (std::find(layers.begin(), layers.end(), s.layer) == layers.end()) layers.push_back(s.layer);
  }
  if (pin.diffusion_area > 0) {
    for (const auto& layer : layers) {
      out << "    ANTENNADIFFAREA " << square_microns(pin.diffusion_area) << " LAYER " << layer << " ;\n";
    }
  }
  if (pin.gate_area > 0) {
    out << "    ANTENNAMODEL OXIDE1 ;\n";
    for (const auto& layer : layers) {
      out << "      ANTENNAGATEAREA " << square_microns(pin.gate_area) << " LAYER " << layer << " ;\n";
    }
  }
}

}  // namespace

std::string write(const Macro& macro) {
  if (macro.name.empty()) throw std::invalid_argument("LEF macro needs a name");
  if (macro.width <= 0 || macro.height <= 0) throw std::invalid_argument("LEF macro " + macro.name + " has no size");
  std::ostringstream out;
  if (!macro.comment.empty()) out << "# " << macro.comment << "\n";
  out << "VERSION 5.7 ;\n";
  out << "BUSBITCHARS \"[]\" ;\n";
  out << "DIVIDERCHAR \"/\" ;\n\n";
  out << "MACRO " << macro.name << "\n";
  out << "  CLASS CORE ;\n";
  out << "  ORIGIN 0 0 ;\n";
  out << "  FOREIGN " << macro.name << " 0 0 ;\n";
  out << "  SIZE " << microns(macro.width) << " BY " << microns(macro.height) << " ;\n";
  out << "  SYMMETRY X Y ;\n";
  out << "  SITE " << macro.site << " ;\n";
  for (const auto& pin : macro.pins) {
    if (pin.shapes.empty()) throw std::invalid_argument("pin " + pin.name + " of " + macro.name + " has no shape");
    out << "  PIN " << pin.name << "\n";
    out << "    DIRECTION " << pin.direction << " ;\n";
    out << "    USE " << pin.use << " ;\n";
    antenna(out, macro, pin);
    if (pin.use == "POWER" || pin.use == "GROUND") out << "    SHAPE ABUTMENT ;\n";
    out << "    PORT\n";
    rects(out, pin.shapes, "      ");
    out << "    END\n";
    out << "  END " << pin.name << "\n";
  }
  if (!macro.obstructions.empty()) {
    out << "  OBS\n";
    rects(out, macro.obstructions, "    ");
    out << "  END\n";
  }
  out << "END " << macro.name << "\n\n";
  out << "END LIBRARY\n";
  return out.str();
}

void write_file(const Macro& macro, const std::string& path) {
  std::string text = write(macro);
  std::ofstream file(path);
  if (!file) throw std::runtime_error("cannot write " + path);
  file << text;
  if (!file) throw std::runtime_error("cannot write " + path);
}

}  // namespace lef
