#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>

#include "antenna.h"
#include "check.h"
#include "gds_reader.h"
#include "sg13g2_layers.h"

namespace {

using geo::Cell;
using geo::Rect;
using lef::AntennaError;
namespace layer = sg13g2::layer;

// an inverter drawn from rectangles in the test; channels 130 nm long, nMOS 740 nm and pMOS 1120 nm wide
//   gate of A: 130 * (740 + 1120) = 241800 nm2
//   drains of Y: 385 (x 515 to 900) * 740 + 385 * 1120 = 716100 nm2
constexpr long long kGate = 241800;
constexpr long long kDrains = 716100;

struct Inverter {
  bool poly = true, activ = true, cont = true, metal1 = true;
  bool gate_contact = true, drain_contacts = true;
};

Cell inverter(const Inverter& with = Inverter()) {
  Cell cell("t_inv");
  if (with.activ) {
    cell.add_rect(layer::activ, Rect(0, 500, 900, 1240));
    cell.add_rect(layer::activ, Rect(0, 2400, 900, 3520));
  }
  if (with.poly) {
    cell.add_rect(layer::gatpoly, Rect(385, 300, 515, 3700));
    cell.add_rect(layer::gatpoly, Rect(200, 1600, 515, 1900));
  }
  if (with.cont) {
    if (with.gate_contact) cell.add_rect(layer::cont, Rect(240, 1670, 400, 1830));
    if (with.drain_contacts) {
      cell.add_rect(layer::cont, Rect(670, 750, 830, 910));
      cell.add_rect(layer::cont, Rect(670, 2900, 830, 3060));
    }
    cell.add_rect(layer::cont, Rect(100, 750, 260, 910));
  }
  if (with.metal1) {
    cell.add_rect(layer::metal1, Rect(180, 1620, 460, 1880));
    cell.add_rect(layer::metal1, Rect(640, 700, 860, 3100));
    cell.add_rect(layer::metal1, Rect(80, 0, 280, 960));
  }
  cell.add_label(layer::metal1_label, {300, 1750}, "A");
  cell.add_label(layer::metal1_label, {750, 2000}, "Y");
  cell.add_label(layer::metal1_label, {180, 100}, "VSS");
  return cell;
}

lef::Pin pin(const std::string& name, const std::string& direction, const std::string& use = "SIGNAL") {
  return lef::Pin{name, direction, use, {{"Metal1", Rect(0, 0, 100, 100)}}};
}

lef::Macro inverter_macro() {
  lef::Macro macro;
  macro.name = "t_inv";
  macro.width = 960;
  macro.height = 3780;
  macro.pins = {pin("A", "INPUT"), pin("Y", "OUTPUT"), pin("VSS", "INOUT", "GROUND")};
  return macro;
}

const lef::Pin& find_pin(const lef::Macro& macro, const std::string& name) {
  for (const auto& p : macro.pins) {
    if (p.name == name) return p;
  }
  throw std::runtime_error("no pin " + name);
}

lef::AntennaAreas areas_of(const Cell& cell, const std::string& pin) { return lef::antenna_areas(cell, {pin}).at(pin); }

// the refusal's text, so that a case fails when another refusal comes first
bool refused_for(const Cell& cell, const std::string& reason) {
  try {
    lef::antenna_areas(cell, {"A"});
  } catch (const AntennaError& error) {
    if (std::string(error.what()).find(reason) != std::string::npos) return true;
    std::fprintf(stderr, "  refused for another reason: %s\n", error.what());
  }
  return false;
}

// hand-drawn cells

void inverter_areas() {
  Cell cell = inverter();
  auto areas = lef::antenna_areas(cell, {"A", "Y", "VSS"});
  CHECK(areas.at("A").gate == kGate);
  CHECK(areas.at("A").diffusion == 0);
  CHECK(areas.at("Y").gate == 0);
  CHECK(areas.at("Y").diffusion == kDrains);
  // the source piece, 385 * 740
  CHECK(areas.at("VSS").diffusion == 284900);

  lef::Macro macro = inverter_macro();
  lef::add_antenna(macro, cell);
  CHECK(find_pin(macro, "A").gate_area == kGate);
  CHECK(find_pin(macro, "A").diffusion_area == 0);
  CHECK(find_pin(macro, "Y").diffusion_area == kDrains);
  CHECK(find_pin(macro, "Y").gate_area == 0);
  CHECK(find_pin(macro, "VSS").diffusion_area == 0);
}

// the same inverter with its poly as one polygon and the Y metal as a path
void polygon_and_path() {
  Cell cell("t_inv");
  cell.add_rect(layer::activ, Rect(0, 500, 900, 1240));
  cell.add_rect(layer::activ, Rect(0, 2400, 900, 3520));
  cell.add_polygon(layer::gatpoly,
                   {{385, 300}, {515, 300}, {515, 3700}, {385, 3700}, {385, 1900}, {200, 1900}, {200, 1600}, {385, 1600}});
  cell.add_rect(layer::cont, Rect(240, 1670, 400, 1830));
  cell.add_rect(layer::cont, Rect(670, 750, 830, 910));
  cell.add_rect(layer::cont, Rect(670, 2900, 830, 3060));
  cell.add_rect(layer::metal1, Rect(180, 1620, 460, 1880));
  cell.add_path(layer::metal1, 220, {{750, 700}, {750, 3100}});
  cell.add_label(layer::metal1_label, {300, 1750}, "A");
  cell.add_label(layer::metal1_label, {750, 2000}, "Y");
  auto areas = lef::antenna_areas(cell, {"A", "Y"});
  CHECK(areas.at("A").gate == kGate);
  CHECK(areas.at("Y").diffusion == kDrains);

  Cell slanted("t_slanted");
  slanted.add_rect(layer::activ, Rect(0, 500, 900, 1240));
  slanted.add_rect(layer::gatpoly, Rect(385, 300, 515, 1400));
  slanted.add_polygon(layer::metal1, {{0, 0}, {500, 0}, {0, 500}});
  slanted.add_rect(layer::cont, Rect(100, 100, 260, 260));
  slanted.add_label(layer::metal1_label, {100, 100}, "A");
  CHECK(refused_for(slanted, "slanted edge"));
}

// a bent path covers the corner square at its bend and ends flush at its ends
void path_corner() {
  auto cell_with_contact = [](Rect contact) {
    Cell cell("t_path");
    cell.add_rect(layer::activ, Rect(2000, 0, 3000, 400));
    cell.add_rect(layer::gatpoly, Rect(900, -300, 2500, 1200));
    cell.add_rect(layer::cont, contact);
    cell.add_path(layer::metal1, 200, {{0, 0}, {1000, 0}, {1000, 1000}});
    cell.add_label(layer::metal1_label, {0, 0}, "A");
    return cell;
  };
  // channel: x 2000 to 2500, y 0 to 400
  CHECK(areas_of(cell_with_contact(Rect(1020, -80, 1080, -20)), "A").gate == 200000);
  CHECK(areas_of(cell_with_contact(Rect(1020, 1000, 1080, 1060)), "A").gate == 0);
  CHECK(areas_of(cell_with_contact(Rect(1020, 995, 1080, 1060)), "A").gate == 200000);
}

// a cut that only touches a shape does not join it, a 5 nm overlap does; metal joins along an
// edge, not at a corner
void touching_limits() {
  auto gate_contact = [](Rect contact) {
    Cell cell = inverter(Inverter{true, true, true, true, false, true});
    cell.add_rect(layer::metal1, Rect(180, 1880, 460, 2100));
    cell.add_rect(layer::cont, contact);
    return areas_of(cell, "A").gate;
  };
  // on the A metal; the pad's upper edge is at y 1.9 um
  CHECK(gate_contact(Rect(220, 1900, 380, 2060)) == 0);
  CHECK(gate_contact(Rect(220, 1895, 380, 2055)) == kGate);
  // on the pad; the A metal's right edge is at x 0.46 um
  CHECK(gate_contact(Rect(460, 1700, 620, 1860)) == 0);
  CHECK(gate_contact(Rect(455, 1700, 615, 1860)) == kGate);

  auto joined_by = [](Rect extra) {
    Cell cell = inverter();
    cell.add_rect(layer::metal1, extra);
    cell.add_label(layer::metal1_label, {extra.x1, extra.y1}, "B");
    return areas_of(cell, "B").gate;
  };
  // corner to corner with the A metal at (0.46, 1.88) um, then along its right edge
  CHECK(joined_by(Rect(460, 1880, 560, 1980)) == 0);
  CHECK(joined_by(Rect(460, 1875, 560, 1980)) == kGate);
}

void label_limits() {
  Cell on_edge = inverter();
  on_edge.add_label(layer::metal1_label, {460, 1880}, "B");
  CHECK(areas_of(on_edge, "B").gate == kGate);

  // a second label of the pin on the same net
  Cell twice = inverter();
  twice.add_label(layer::metal1_label, {200, 1700}, "A");
  CHECK(areas_of(twice, "A").gate == kGate);

  Cell outside = inverter();
  outside.add_label(layer::metal1_label, {465, 1880}, "B");
  CHECK_THROWS(AntennaError, areas_of(outside, "B"));

  // a label on a layer other than the metal label layers does not name a pin
  Cell elsewhere = inverter();
  elsewhere.add_label(layer::metal1, {300, 1750}, "B");
  CHECK_THROWS(AntennaError, areas_of(elsewhere, "B"));
  CHECK_THROWS(AntennaError, areas_of(inverter(), "NOSUCH"));
}

// A reaches its gate only through Via1, Metal2 and Via1, from a label on either metal
void through_metal2() {
  auto cell = [](bool metal2, Rect via) {
    Cell c = inverter();
    c.add_rect(layer::metal1, Rect(1200, 1620, 1480, 2200));
    c.add_rect(layer::via1, Rect(250, 1655, 440, 1845));
    c.add_rect(layer::via1, via);
    if (metal2) c.add_rect(layer::metal2, Rect(200, 1600, 1500, 1900));
    c.add_label(layer::metal1_label, {1340, 1750}, "B");
    c.add_label(layer::metal2_label, {1000, 1750}, "C");
    return c;
  };
  Cell joined = cell(true, Rect(1245, 1655, 1435, 1845));
  CHECK(areas_of(joined, "B").gate == kGate);
  CHECK(areas_of(joined, "C").gate == kGate);

  Cell without = cell(false, Rect(1245, 1655, 1435, 1845));
  CHECK(areas_of(without, "B").gate == 0);
  CHECK_THROWS(AntennaError, areas_of(without, "C"));

  // a via on the island that only touches the Metal2's upper edge
  Cell beside = cell(true, Rect(1245, 1900, 1435, 2090));
  CHECK(areas_of(beside, "B").gate == 0);
}

// GatPoly carries A on to a second transistor with no metal in between
void poly_wire() {
  Cell cell = inverter();
  cell.add_rect(layer::gatpoly, Rect(515, 3570, 1500, 3700));
  cell.add_rect(layer::gatpoly, Rect(1370, 1300, 1500, 3700));
  cell.add_rect(layer::activ, Rect(1200, 1400, 1700, 1820));
  CHECK(areas_of(cell, "A").gate == kGate + 130 * 420);
}

// two contacts on one drain piece count it once; a piece of another net does not count
void pieces_once() {
  Cell cell = inverter();
  cell.add_rect(layer::cont, Rect(670, 1040, 830, 1200));
  CHECK(areas_of(cell, "Y").diffusion == kDrains);
  cell.add_rect(layer::activ, Rect(1200, 500, 1600, 1240));
  cell.add_rect(layer::cont, Rect(1300, 750, 1460, 910));
  cell.add_rect(layer::metal1, Rect(1280, 700, 1480, 960));
  CHECK(areas_of(cell, "Y").diffusion == kDrains);
  cell.add_rect(layer::metal1, Rect(860, 800, 1280, 900));
  CHECK(areas_of(cell, "Y").diffusion == kDrains + 400 * 740);
}

void missing_layer() {
  CHECK(refused_for(inverter(Inverter{false, true, true, true}), "nothing on GatPoly"));
  CHECK(refused_for(inverter(Inverter{true, false, true, true}), "nothing on Activ"));
  CHECK(refused_for(inverter(Inverter{true, true, false, true}), "nothing on Cont"));
  CHECK(refused_for(inverter(Inverter{true, true, true, false}), "nothing on Metal1"));
  CHECK_ACCEPTS(areas_of(inverter(), "A"));

  Cell placed = inverter();
  placed.add_instance("other", geo::Transform());
  CHECK(refused_for(placed, "places other cells"));
}

// a pin that reaches no gate or no diffusion is refused, never written as nothing
void unconnected_pin() {
  lef::Macro macro = inverter_macro();
  Cell no_gate = inverter(Inverter{true, true, true, true, false, true});
  CHECK(areas_of(no_gate, "A").gate == 0);
  CHECK_THROWS(AntennaError, lef::add_antenna(macro, no_gate));

  Cell no_drain = inverter(Inverter{true, true, true, true, true, false});
  CHECK(areas_of(no_drain, "Y").diffusion == 0);
  CHECK_THROWS(AntennaError, lef::add_antenna(macro, no_drain));

  lef::Macro both = inverter_macro();
  both.pins.push_back(pin("B", "INOUT"));
  Cell loose = inverter();
  loose.add_rect(layer::metal1, Rect(1200, 1620, 1480, 1880));
  loose.add_label(layer::metal1_label, {1340, 1750}, "B");
  CHECK_THROWS(AntennaError, lef::add_antenna(both, loose));

  lef::Macro unlabelled = inverter_macro();
  unlabelled.pins.push_back(pin("D", "INPUT"));
  CHECK_THROWS(AntennaError, lef::add_antenna(unlabelled, inverter()));
  CHECK_ACCEPTS(lef::add_antenna(macro, inverter()));
}

void numbers() {
  CHECK(lef::square_microns(241800) == "0.2418");
  CHECK(lef::square_microns(279000) == "0.279");
  CHECK(lef::square_microns(2000000) == "2");
  CHECK(lef::square_microns(0) == "0");
  CHECK(lef::square_microns(49) == "0");
  CHECK(lef::square_microns(50) == "0.0001");
  CHECK(lef::square_microns(1234549) == "1.2345");
  CHECK(lef::square_microns(1234550) == "1.2346");
  CHECK(lef::square_microns(5654400) == "5.6544");
  CHECK_THROWS(std::invalid_argument, lef::square_microns(-1));
}

// the kit's keywords and layout, diffusion ahead of the gate, a line per pin layer
void text() {
  lef::Macro macro = inverter_macro();
  lef::add_antenna(macro, inverter());
  macro.pins.push_back(pin("B", "INOUT"));
  macro.pins.back().shapes.push_back({"Metal2", Rect(0, 0, 100, 100)});
  macro.pins.back().gate_area = 97500;
  macro.pins.back().diffusion_area = 204000;
  std::string got = lef::write(macro);
  auto has = [&](const std::string& block) {
    bool found = got.find(block) != std::string::npos;
    if (!found) std::fprintf(stderr, "missing:\n%s", block.c_str());
    return found;
  };
  CHECK(has("  PIN A\n"
            "    DIRECTION INPUT ;\n"
            "    USE SIGNAL ;\n"
            "    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;\n"
            "    PORT\n"));
  CHECK(has("  PIN Y\n"
            "    DIRECTION OUTPUT ;\n"
            "    USE SIGNAL ;\n"
            "    ANTENNADIFFAREA 0.7161 LAYER Metal1 ;\n"
            "    PORT\n"));
  CHECK(has("  PIN B\n"
            "    DIRECTION INOUT ;\n"
            "    USE SIGNAL ;\n"
            "    ANTENNADIFFAREA 0.204 LAYER Metal1 ;\n"
            "    ANTENNADIFFAREA 0.204 LAYER Metal2 ;\n"
            "    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;\n"
            "      ANTENNAGATEAREA 0.0975 LAYER Metal2 ;\n"
            "    PORT\n"));
  CHECK(has("  PIN VSS\n"
            "    DIRECTION INOUT ;\n"
            "    USE GROUND ;\n"
            "    SHAPE ABUTMENT ;\n"
            "    PORT\n"));

  lef::Macro bare = inverter_macro();
  CHECK_THROWS(std::invalid_argument, lef::write(bare));
  bare.pins[0].gate_area = kGate;
  CHECK_THROWS(std::invalid_argument, lef::write(bare));
  bare.pins[1].diffusion_area = kDrains;
  CHECK_ACCEPTS(lef::write(bare));
}

// fp_cpsff_1 as cellgen.fp_cpsff_1 draws it

// gate areas from cells/fp_cpsff_1.spice, all channels 130 nm long:
//   D drives XN1 (740 nm), XI1N (420 nm) and XI1P (300 nm): 1460 * 130 = 189800 nm2
//   CLK drives XC1N (150 nm), XC1P (300 nm) and XN3 (550 nm): 1000 * 130 = 130000 nm2
// Q's diffusion is the drains of XON and XOP as drawn:
//   XON, Activ from the gate edge at x 0.66 to its end at 1.00 um, y 0.54 to 1.28 um:
//     0.34 * 0.74 = 0.2516 um2
//   XOP, two fingers sharing one drain between their gates, x 0.66 to 1.04 um, y 2.66 to 3.22 um:
//     0.38 * 0.56 = 0.2128 um2
//   together 0.4644 um2
void fp_cpsff_1() {
  const std::string folder = CELLGEN_OUT;
  geo::Library library = geo::read_gds(folder + "/fp_cpsff_1.gds", {"fp_cpsff_1"});
  const Cell& cell = *library.find("fp_cpsff_1");
  auto areas = lef::antenna_areas(cell, {"D", "CLK", "Q"});
  CHECK(areas.at("D").gate == (740 + 420 + 300) * 130);
  CHECK(areas.at("CLK").gate == (150 + 300 + 550) * 130);
  CHECK(areas.at("Q").diffusion == 340 * 740 + 380 * 560);
  CHECK(areas.at("D").diffusion == 0);
  CHECK(areas.at("CLK").diffusion == 0);
  CHECK(areas.at("Q").gate == 0);

  std::ifstream file(folder + "/fp_cpsff_1.lef");
  CHECK(bool(file));
  std::stringstream text;
  text << file.rdbuf();
  const std::string lef = text.str();
  CHECK(lef.find("  PIN D\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
                 "      ANTENNAGATEAREA 0.1898 LAYER Metal1 ;\n") != std::string::npos);
  CHECK(lef.find("  PIN CLK\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
                 "      ANTENNAGATEAREA 0.13 LAYER Metal1 ;\n") != std::string::npos);
  CHECK(lef.find("  PIN Q\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.4644 LAYER Metal1 ;\n") !=
        std::string::npos);
}

// the kit's own cells, read from $PDK_ROOT at run time

struct KitPin {
  std::string direction, use;
  double gate = 0, diffusion = 0;  // um2, the first figure given
};

std::string kit_file(const std::string& tail) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/" + tail;
}

std::map<std::string, KitPin> kit_pins(const std::string& path, const std::string& macro) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::map<std::string, KitPin> pins;
  std::string line, current;
  bool inside = false, ended = false;
  while (std::getline(file, line)) {
    std::istringstream words(line);
    std::string key, value;
    words >> key >> value;
    if (key == "MACRO") inside = value == macro;
    if (!inside) continue;
    if (key == "END" && value == macro) {
      ended = true;
      break;
    }
    if (key == "PIN") current = value;
    if (current.empty()) continue;
    KitPin& pin = pins[current];
    if (key == "DIRECTION") pin.direction = value;
    if (key == "USE") pin.use = value;
    if (key == "ANTENNAGATEAREA" && pin.gate == 0) pin.gate = std::stod(value);
    if (key == "ANTENNADIFFAREA" && pin.diffusion == 0) pin.diffusion = std::stod(value);
    if (key == "END" && value == current) current.clear();
  }
  if (!ended || pins.empty()) throw std::runtime_error(path + " has no whole macro " + macro);
  return pins;
}

bool within(double kit, double computed) { return std::fabs(computed - kit) <= 0.05 * kit; }

void kit_cell(const std::string& name) {
  auto pins = kit_pins(kit_file("lef/sg13g2_stdcell.lef"), name);
  geo::Library library = geo::read_gds(kit_file("gds/sg13g2_stdcell.gds"), {name});
  lef::Macro macro;
  macro.name = name;
  for (const auto& [pin_name, kit] : pins) macro.pins.push_back(pin(pin_name, kit.direction, kit.use));
  lef::add_antenna(macro, *library.find(name));

  int compared = 0;
  for (const auto& computed : macro.pins) {
    const KitPin& kit = pins.at(computed.name);
    for (auto [what, kit_value, value] : {std::tuple{"gate", kit.gate, computed.gate_area / 1e6},
                                          {"diffusion", kit.diffusion, computed.diffusion_area / 1e6}}) {
      if (kit_value == 0 && value == 0) continue;
      double off = kit_value > 0 ? 100.0 * (value - kit_value) / kit_value : 100.0;
      std::printf("%s %s %s: kit %.4f, computed %.4f, %+.2f %%\n", name.c_str(), computed.name.c_str(), what,
                  kit_value, value, off);
      CHECK(kit_value > 0);
      CHECK(within(kit_value, value));
      ++compared;
    }
  }
  CHECK(compared > 0);
}

void kit_inv_1() { kit_cell("sg13g2_inv_1"); }
void kit_dfrbp_1() { kit_cell("sg13g2_dfrbp_1"); }

void kit_tolerance() {
  CHECK(within(0.2, 0.2099));
  CHECK(within(0.2, 0.1901));
  CHECK(!within(0.2, 0.2101));
  CHECK(!within(0.2, 0.1899));
  CHECK(!within(0.0, 0.0001));
}

}  // namespace

int main(int argc, char** argv) {
  return check::run({{"inverter_areas", inverter_areas},
                     {"polygon_and_path", polygon_and_path},
                     {"path_corner", path_corner},
                     {"touching_limits", touching_limits},
                     {"label_limits", label_limits},
                     {"through_metal2", through_metal2},
                     {"poly_wire", poly_wire},
                     {"pieces_once", pieces_once},
                     {"missing_layer", missing_layer},
                     {"unconnected_pin", unconnected_pin},
                     {"numbers", numbers},
                     {"text", text},
                     {"fp_cpsff_1", fp_cpsff_1},
                     {"kit_inv_1", kit_inv_1},
                     {"kit_dfrbp_1", kit_dfrbp_1},
                     {"kit_tolerance", kit_tolerance}},
                    argc, argv);
}
