#include <cmath>
#include <sstream>
#include <string>

#include "check.h"
#include "netlist.h"
#include "placer.h"
#include "sg13g2_rules.h"

namespace {

using geo::Coord;

Coord nm(double um) { return Coord(std::lround(um * 1000)); }

netlist::Subckt parse(const std::string& text, const std::string& cell = "t") {
  std::istringstream in(text);
  return netlist::parse_subckt(in, cell, "case");
}

place::Recipe recipe(std::vector<place::Column> columns) {
  place::Recipe r;
  r.cell = "t";
  r.columns = std::move(columns);
  return r;
}

std::vector<const place::Slot*> row_slots(const place::Placement& p, place::Row row) {
  std::vector<const place::Slot*> out;
  for (const auto& s : p.slots) {
    if (s.row == row) out.push_back(&s);
  }
  return out;
}

const char* kTwoInverters = R"(
.subckt t A Y VDD VSS
XN1 B A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 B A VDD VDD sg13_lv_pmos w=1.0u l=130.00n ng=1
XN2 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.0u l=130.00n ng=1
.ends
)";

// netlist

void lengths() {
  CHECK(netlist::parse_length("740.00n") == 740);
  CHECK(netlist::parse_length("1.12u") == 1120);
  CHECK(netlist::parse_length("5e-07") == 500);
  CHECK(netlist::parse_length("0.13um") == 130);
  CHECK_THROWS(netlist::ParseError, netlist::parse_length("abc"));
  CHECK_THROWS(netlist::ParseError, netlist::parse_length("1.2q"));
  CHECK_THROWS(netlist::ParseError, netlist::parse_length("0.1234n"));
  CHECK_THROWS(netlist::ParseError, netlist::parse_length("-1u"));
}

void netlist_reads() {
  auto c = parse(std::string(kTwoInverters) + "\n* comment\n.subckt other X\nXN9 X X X X sg13_lv_nmos w=1u l=1u\n.ends\n");
  CHECK(c.ports.size() == 4);
  CHECK(c.devices.size() == 4);
  const netlist::Device* p1 = c.find("XP1");
  CHECK(p1 && p1->kind == netlist::Kind::pmos && p1->width == 1000 && p1->gate == "A");
  CHECK(!c.find("XN9"));
  auto fingers = parse(".subckt t A Y VSS\nXN1 Y A VSS VSS sg13_lv_nmos w=1.48u\n+ l=130n ng=2\n.ends\n");
  CHECK(fingers.devices[0].fingers == 2 && fingers.devices[0].finger_width() == 740);
}

void netlist_refuses() {
  auto bad = [](const std::string& body) {
    return check::throws<netlist::ParseError>([&] { parse(".subckt t A Y VSS\n" + body); });
  };
  CHECK(bad("XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n"));                        // no .ends
  CHECK(bad("XN1 Y A VSS VSS sg13_hv_nmos w=1u l=450n\n.ends\n"));                 // not a drawn model
  CHECK(bad("XN1 Y A VSS VSS sg13_lv_nmos w=1u\n.ends\n"));                        // no l
  CHECK(bad("XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=0\n.ends\n"));            // no fingers
  CHECK(bad("XN1 Y A VSS VSS sg13_lv_nmos w=1u l=135n\n.ends\n"));                 // gate edge off the grid
  CHECK(bad("XN1 Y A VSS VSS sg13_lv_nmos w=1.005u l=130n ng=2\n.ends\n"));        // finger off the grid
  CHECK(bad("XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n bogus=1\n.ends\n"));         // unknown parameter
  CHECK(bad("XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n\nXN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n.ends\n"));
  CHECK(bad("R1 Y A 1k\n.ends\n"));
  CHECK_THROWS(netlist::ParseError, parse(kTwoInverters, "missing"));
  CHECK_THROWS(netlist::ParseError, netlist::read_subckt("no/such/file.spice", "t"));
}

// placer

void sharing() {
  auto c = parse(kTwoInverters);
  auto p = place::place(c, recipe({{"XN1", "XP1"}, {"XN2", "XP2"}}), place::standard_frame());
  CHECK(p.columns.size() == 2);
  // the first inverter turns round so that both share their supply slot
  CHECK(p.columns[1].left == p.columns[0].right);
  for (auto row : {place::kN, place::kP}) {
    auto slots = row_slots(p, row);
    CHECK(slots.size() == 3);
    if (slots.size() != 3) continue;
    CHECK(slots[0]->net == "B");
    CHECK(slots[1]->net == (row == place::kN ? "VSS" : "VDD"));
    CHECK(slots[2]->net == "Y");
    CHECK(slots[1]->left == 0 && slots[1]->right == 1);
  }
  CHECK(p.width % 480 == 0);
  // one gate contact each, both gates shared by the two rows
  CHECK(p.gates.size() == 2);
  for (const auto& g : p.gates) CHECK(g.n_part && g.p_part && !g.rows.empty());
}

void diffusion_break() {
  auto c = parse(R"(
.subckt t A B P Q R S VSS
XN1 P A Q VSS sg13_lv_nmos w=500n l=130n
XN2 R B S VSS sg13_lv_nmos w=500n l=130n
.ends
)");
  auto p = place::place(c, recipe({{"XN1", ""}, {"XN2", ""}}), place::standard_frame());
  auto slots = row_slots(p, place::kN);
  CHECK(slots.size() == 4);
  Coord pitch = 2 * (nm(rules::cnt_a) / 2 + nm(rules::cnt_c)) + nm(rules::act_b);
  CHECK(p.columns[1].left - p.columns[0].right == pitch);
  // the two diffusions keep the spacing
  Coord least = 1 << 30;
  for (std::size_t a = 0; a < p.active.size(); ++a) {
    for (std::size_t b = a + 1; b < p.active.size(); ++b) {
      Coord g = geo::gap(p.active[a], p.active[b]);
      if (g > 0) least = std::min(least, g);
    }
  }
  CHECK(least == nm(rules::act_b));
}

void fingers() {
  auto c = parse(R"(
.subckt t A Y VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1.48u l=130n ng=2
.ends
)");
  auto p = place::place(c, recipe({{"XN1", ""}}), place::standard_frame());
  CHECK(p.fingers.size() == 2);
  CHECK(p.columns.size() == 2);
  if (p.fingers.size() != 2) return;
  CHECK(p.fingers[0].device == p.fingers[1].device);
  CHECK(p.fingers[0].right == p.fingers[1].left);
  CHECK(p.fingers[0].left == p.fingers[1].right);
  CHECK(row_slots(p, place::kN).size() == 3);
  CHECK(p.columns[1].left == p.columns[0].right);
}

void narrow_device() {
  auto c = parse(R"(
.subckt t A Y VSS
XN1 Y A VSS VSS sg13_lv_nmos w=150n l=130n
.ends
)");
  auto p = place::place(c, recipe({{"XN1", ""}}), place::standard_frame());
  auto slots = row_slots(p, place::kN);
  CHECK(slots.size() == 2);
  Coord contact_region = nm(rules::cnt_a) + 2 * nm(rules::cnt_c);
  for (auto* s : slots) CHECK(s->height == contact_region && s->contacted);
  // the wider contact region keeps the poly spacing to diffusion from the gate
  Coord clear = contact_region / 2 + nm(rules::gat_d);
  CHECK(p.columns[0].gate - 65 - p.columns[0].left >= clear);
  CHECK(p.columns[0].right - (p.columns[0].gate + 65) >= clear);
}

void recipe_errors() {
  auto c = parse(kTwoInverters);
  auto frame = place::standard_frame();
  CHECK_THROWS(place::RecipeError, place::place(c, recipe({{"XN1", "XP1"}, {"XN9", "XP2"}}), frame));
  CHECK_THROWS(place::RecipeError, place::place(c, recipe({{"XN1", "XP1"}, {"XN2", ""}}), frame));
  CHECK_THROWS(place::RecipeError, place::place(c, recipe({{"XP1", "XN1"}, {"XN2", "XP2"}}), frame));
  CHECK_THROWS(place::RecipeError, place::place(c, recipe({{"XN1", "XP1"}, {"XN2", "XP2"}, {"XN1", ""}}), frame));
  CHECK_THROWS(place::RecipeError, place::place(c, recipe({}), frame));
  auto wide = parse(".subckt t A Y VSS\nXN1 Y A VSS VSS sg13_lv_nmos w=2u l=130n\n.ends\n");
  CHECK_THROWS(place::PlaceError, place::place(wide, recipe({{"XN1", ""}}), frame));
  place::Recipe pins = recipe({{"XN1", "XP1"}, {"XN2", "XP2"}});
  pins.pins = {{"B", "XN1", true}};
  CHECK_THROWS(place::RecipeError, place::place(c, pins, frame));
}

}  // namespace

int main(int argc, char** argv) {
  return check::run({{"lengths", lengths},
                     {"netlist_reads", netlist_reads},
                     {"netlist_refuses", netlist_refuses},
                     {"sharing", sharing},
                     {"diffusion_break", diffusion_break},
                     {"fingers", fingers},
                     {"narrow_device", narrow_device},
                     {"recipe_errors", recipe_errors}},
                    argc, argv);
}
