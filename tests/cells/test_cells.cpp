#include <sstream>
#include <string>

#include "cell_builder.h"
#include "check.h"

namespace {

using geo::Coord;
using geo::Rect;

netlist::Subckt parse(const std::string& text) {
  std::istringstream in(text);
  return netlist::parse_subckt(in, "t_buf", "case");
}

// two inverters in a row
const char* kBuffer = R"(
.subckt t_buf A Y VDD VSS
XN1 B A VSS VSS sg13_lv_nmos w=420n l=130n
XP1 B A VDD VDD sg13_lv_pmos w=600n l=130n
XN2 Y B VSS VSS sg13_lv_nmos w=420n l=130n
XP2 Y B VDD VDD sg13_lv_pmos w=600n l=130n
.ends
)";

place::Recipe buffer(std::vector<place::Column> columns) {
  place::Recipe r;
  r.cell = "t_buf";
  r.columns = std::move(columns);
  r.pins = {{"A", "XN1", true}, {"Y", "XN2", false}};
  return r;
}

Coord closest_other(const cells::Outcome& o) {
  Coord least = 1 << 30;
  for (const auto& [a, ra] : o.metal1) {
    for (const auto& [b, rb] : o.metal1) {
      if (a >= b) continue;
      for (const auto& x : ra) {
        for (const auto& y : rb) least = std::min(least, geo::gap(x, y));
      }
    }
  }
  return least;
}

void draws_buffer() {
  auto circuit = parse(kBuffer);
  geo::Library library("t");
  lef::Macro macro;
  auto outcome = cells::build(circuit, {buffer({{"XN1", "XP1"}, {"XN2", "XP2"}})}, library, macro);
  CHECK(outcome.ok);
  CHECK(outcome.variant == 1);
  CHECK(library.find("t_buf") != nullptr);
  CHECK(outcome.width % 480 == 0);
  CHECK(closest_other(outcome) >= 180);
  CHECK(macro.pins.size() == 4);
  for (const auto& pin : macro.pins) {
    if (pin.name == "A") CHECK(pin.direction == "INPUT");
    if (pin.name == "Y") CHECK(pin.direction == "OUTPUT");
    if (pin.name == "VSS") CHECK(pin.use == "GROUND");
  }
}

void labels_probes() {
  auto circuit = parse(kBuffer);
  geo::Library library("t");
  lef::Macro macro;
  auto recipe = buffer({{"XN1", "XP1"}, {"XN2", "XP2"}});
  recipe.probes = {"B"};
  auto outcome = cells::build(circuit, {recipe}, library, macro);
  CHECK(outcome.ok);
  bool found = false;
  for (const auto& label : library.find("t_buf")->labels()) {
    if (label.text != "B") continue;
    found = true;
    CHECK(label.layer == cells::layer::metal1_label);
    bool on_metal = false;
    for (const auto& r : outcome.metal1.at("B")) {
      on_metal |= r.x0 <= label.at.x && label.at.x <= r.x1 && r.y0 <= label.at.y && label.at.y <= r.y1;
    }
    CHECK(on_metal);
  }
  CHECK(found);
  // the abstract keeps only the ports
  CHECK(macro.pins.size() == 4);
}

void refuses_missing_probe() {
  auto circuit = parse(kBuffer);
  geo::Library library("t");
  lef::Macro macro;
  auto recipe = buffer({{"XN1", "XP1"}, {"XN2", "XP2"}});
  recipe.probes = {"NOSUCH"};
  auto outcome = cells::build(circuit, {recipe}, library, macro);
  CHECK(!outcome.ok);
  CHECK(library.find("t_buf") == nullptr);
}

void falls_back() {
  auto circuit = parse(kBuffer);
  geo::Library library("t");
  lef::Macro macro;
  // the first variant puts the two gates of each net in different columns, which this small
  // cell cannot wire; the second, as wide, can
  auto crowded = buffer({{"XN1", "XP2"}, {"XN2", "XP1"}});
  auto spread = buffer({{"XN1", "XP1"}, {"XN2", "XP2"}});
  auto outcome = cells::build(circuit, {crowded, spread}, library, macro);
  CHECK(outcome.ok);
  CHECK(outcome.variant == 2);
  geo::Library other("t");
  CHECK(!cells::build(circuit, {crowded}, other, macro).ok);
}

void narrow_first() {
  auto circuit = parse(kBuffer);
  auto narrow = buffer({{"XN1", "XP1"}, {"XN2", "XP2"}});
  auto wide = buffer({{"XN1", "XP1"}, {"XN2", ""}, {"", "XP2"}});
  lef::Macro macro;

  // both route alone, at different widths
  geo::Library alone("t");
  auto narrow_alone = cells::build(circuit, {narrow}, alone, macro);
  auto wide_alone = cells::build(circuit, {wide}, alone, macro);
  CHECK(narrow_alone.ok && wide_alone.ok);
  CHECK(narrow_alone.width < wide_alone.width);

  geo::Library first("t");
  auto given_first = cells::build(circuit, {narrow, wide}, first, macro);
  CHECK(given_first.ok);
  CHECK(given_first.variant == 1);
  CHECK(given_first.width == narrow_alone.width);
  CHECK(macro.width == narrow_alone.width);

  geo::Library second("t");
  auto given_second = cells::build(circuit, {wide, narrow}, second, macro);
  CHECK(given_second.ok);
  CHECK(given_second.variant == 2);
  CHECK(given_second.width == narrow_alone.width);
  CHECK(macro.width == narrow_alone.width);
}

void draws_searched() {
  auto circuit = parse(kBuffer);
  geo::Library library("t");
  lef::Macro macro;
  auto outcome = cells::build(circuit, {buffer({})}, library, macro);
  CHECK(outcome.ok);
  CHECK(library.find("t_buf") != nullptr);
  // the two inverters side by side, sharing their supply slots
  geo::Library fixed("t");
  CHECK(outcome.width == cells::build(circuit, {buffer({{"XN1", "XP1"}, {"XN2", "XP2"}})}, fixed, macro).width);
}

void recipe_mismatch() {
  auto circuit = parse(kBuffer);
  geo::Library library("t");
  lef::Macro macro;
  auto wrong = buffer({{"XN1", "XP1"}, {"XN3", "XP2"}});
  auto right = buffer({{"XN1", "XP1"}, {"XN2", "XP2"}});
  // a device name the schematic lacks stops the build even when another variant would do
  CHECK_THROWS(place::RecipeError, cells::build(circuit, {right, wrong}, library, macro));
  CHECK_THROWS(place::PlaceError, cells::build(circuit, {}, library, macro));
}

void gives_up() {
  auto circuit = parse(kBuffer);
  geo::Library library("t");
  lef::Macro macro;
  cells::Options options;
  options.rounds = 0;
  auto outcome = cells::build(circuit, {buffer({{"XN1", "XP1"}, {"XN2", "XP2"}})}, library, macro, options);
  CHECK(!outcome.ok);
  CHECK(!outcome.failures.empty());
  CHECK(library.find("t_buf") == nullptr);
}

}  // namespace

int main(int argc, char** argv) {
  return check::run({{"draws_buffer", draws_buffer},
                     {"labels_probes", labels_probes},
                     {"refuses_missing_probe", refuses_missing_probe},
                     {"falls_back", falls_back},
                     {"narrow_first", narrow_first},
                     {"draws_searched", draws_searched},
                     {"recipe_mismatch", recipe_mismatch},
                     {"gives_up", gives_up}},
                    argc, argv);
}
