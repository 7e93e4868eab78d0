#include "lef_writer.h"

#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace lef {

std::string microns(geo::Coord nm) {
  std::string sign = nm < 0 ? "-" : "";
  long long value = nm < 0 ? -(long long)nm : nm;
  std::string text = sign + std::to_string(value / 1000);
  long long fraction = value % 1000;
  if (fraction != 0) {
    std::string digits = std::to_string(fraction);
    digits = std::string(3 - digits.size(), '0') + digits;
    while (digits.back() == '0') digits.pop_back();
    text += "." + digits;
  }
  return text;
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
