#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "check.h"
#include "netlist.h"
#include "placer.h"
#include "sg13g2_rules.h"
#include "sg13g2_template.h"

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

// the message of the PlaceError that body throws, empty when it throws none
template <typename Body>
std::string refusal(Body body) {
  try {
    body();
  } catch (const place::PlaceError& error) {
    return error.what();
  }
  return "";
}

bool mentions(const std::string& text, const std::string& word) { return text.find(word) != std::string::npos; }

Coord round_up(Coord value, Coord step) { return (value + step - 1) / step * step; }

// hand count of a row of minimum-length gates on devices taller than a contact: columns that
// share a slot are one contacted gate pitch apart, and a break adds two slots and the diffusion space
Coord hand_width(int columns, int breaks) {
  auto frame = place::standard_frame();
  Coord slot_half = nm(rules::cnt_a) / 2 + nm(rules::cnt_c);
  Coord edge = std::max((nm(rules::act_b) + 1) / 2, nm(rules::psd_c) - Coord(tmpl::psd_overhang));
  Coord first = round_up(slot_half + edge, frame.x_pitch);
  Coord pitch = round_up(2 * (nm(rules::cnt_a) / 2 + nm(rules::cnt_f)) + nm(rules::gat_a), frame.x_pitch);
  Coord gap = round_up(2 * slot_half + nm(rules::act_b), frame.x_pitch);
  Coord right = first + columns * pitch + breaks * gap;
  return round_up(right + slot_half + edge, frame.site);
}

std::string order_text(const place::Recipe& r) {
  std::string out;
  for (const auto& c : r.columns) out += (c.n.empty() ? "-" : c.n) + "/" + (c.p.empty() ? "-" : c.p) + " ";
  return out;
}

place::Recipe searched() {
  place::Recipe r;
  r.cell = "t";
  return r;
}

// inverters in a chain, input A, stage k driving net k+1 (B, C, ...)
std::string chain(int stages, const std::string& n_width = "740n", const std::string& p_width = "1u") {
  std::string text = ".subckt t A " + std::string(1, char('A' + stages)) + " VDD VSS\n";
  for (int k = 1; k <= stages; ++k) {
    std::string in(1, char('A' + k - 1)), out(1, char('A' + k)), n = std::to_string(k);
    text += "XN" + n + " " + out + " " + in + " VSS VSS sg13_lv_nmos w=" + n_width + " l=130n\n";
    text += "XP" + n + " " + out + " " + in + " VDD VDD sg13_lv_pmos w=" + p_width + " l=130n\n";
  }
  return text + ".ends\n";
}

const char* kNand2 = R"(
.subckt t A B Y VDD VSS
XN1 Y A M VSS sg13_lv_nmos w=740n l=130n
XN2 M B VSS VSS sg13_lv_nmos w=740n l=130n
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=130n
.ends
)";

const char* kStack = R"(
.subckt t A B C Y VSS
XN1 Y A M1 VSS sg13_lv_nmos w=740n l=130n
XN2 M1 B M2 VSS sg13_lv_nmos w=740n l=130n
XN3 M2 C VSS VSS sg13_lv_nmos w=740n l=130n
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

// one device alone (XN1 or XP1), and why the placer refuses it
std::string single(bool nmos, Coord width) {
  std::string device = nmos ? "XN1 Y A VSS VSS sg13_lv_nmos" : "XP1 Y A VDD VDD sg13_lv_pmos";
  auto c = parse(".subckt t A Y VDD VSS\n" + device + " w=" + std::to_string(width) + "n l=130n\n.ends\n");
  place::Column column;
  (nmos ? column.n : column.p) = nmos ? "XN1" : "XP1";
  return refusal([&] { place::place(c, recipe({column}), place::standard_frame()); });
}

void finger_least() {
  Coord least = round_up(nm(rules::act_a), geo::kGrid);
  CHECK(single(true, least).empty());
  std::string why = single(true, least - geo::kGrid);
  CHECK(mentions(why, "XN1") && mentions(why, "narrower"));
  CHECK(single(false, least).empty());
  why = single(false, least - geo::kGrid);
  CHECK(mentions(why, "XP1") && mentions(why, "narrower"));
}

void finger_room() {
  // the widest finger on the drawing grid
  auto frame = place::standard_frame();
  Coord n_room = (frame.n_limit - frame.n_bottom) / geo::kGrid * geo::kGrid;
  Coord p_room = (frame.p_top - frame.p_limit) / geo::kGrid * geo::kGrid;
  CHECK(single(true, n_room).empty());
  std::string why = single(true, n_room + geo::kGrid);
  CHECK(mentions(why, "XN1") && mentions(why, "does not fit"));
  CHECK(single(false, p_room).empty());
  why = single(false, p_room + geo::kGrid);
  CHECK(mentions(why, "XP1") && mentions(why, "does not fit"));
}

// order search

void cost_terms() {
  auto c = parse(kTwoInverters);
  auto shared = place::place(c, recipe({{"XN1", "XP1"}, {"XN2", "XP2"}}), place::standard_frame());
  int breaks = -1;
  long long plain = place::placement_cost(shared, recipe({}), &breaks);
  CHECK(breaks == 0);
  CHECK(plain >= 4LL * shared.width);

  // a short net counts three times its span
  std::vector<Coord> along;
  for (const auto& s : shared.slots) {
    if (s.net == "B" && s.contacted) along.push_back(s.x);
  }
  for (const auto& g : shared.gates) {
    if (g.net == "B") along.push_back(g.x);
  }
  CHECK(along.size() >= 2);
  if (along.size() < 2) return;
  auto [low, high] = std::minmax_element(along.begin(), along.end());
  CHECK(*high > *low);
  place::Recipe fast = recipe({});
  fast.short_nets = {"B"};
  CHECK(place::placement_cost(shared, fast) - plain == 2LL * (*high - *low));

  auto apart = parse(R"(
.subckt t A B P Q R S VSS
XN1 P A Q VSS sg13_lv_nmos w=500n l=130n
XN2 R B S VSS sg13_lv_nmos w=500n l=130n
.ends
)");
  auto broken = place::place(apart, recipe({{"XN1", ""}, {"XN2", ""}}), place::standard_frame());
  place::placement_cost(broken, recipe({}), &breaks);
  CHECK(breaks == 1);
}

void search_chain() {
  auto frame = place::standard_frame();
  // every inverter has one supply side, so neighbours share supplies in twos and each row of
  // three or four inverters needs one break
  for (int stages : {3, 4}) {
    auto c = parse(chain(stages));
    auto found = place::search(c, searched(), frame);
    CHECK(!found.empty());
    if (found.empty()) continue;
    const auto& best = found.front();
    CHECK(best.breaks == 2);
    CHECK(best.width == hand_width(stages, 1));
    CHECK(int(best.recipe.columns.size()) == stages);
    for (const auto& column : best.recipe.columns) {
      const auto* n = c.find(column.n);
      const auto* p = c.find(column.p);
      CHECK(n && p && n->gate == p->gate);
    }

    // the chain order, or its mirror, with the least cost over every order of whole inverters
    std::string forward, backward;
    for (int k = 1; k <= stages; ++k) {
      forward += "XN" + std::to_string(k) + "/XP" + std::to_string(k) + " ";
      backward = "XN" + std::to_string(k) + "/XP" + std::to_string(k) + " " + backward;
    }
    std::string text = order_text(best.recipe);
    CHECK(text == forward || text == backward);
    std::vector<int> stage(stages);
    for (int k = 0; k < stages; ++k) stage[k] = k + 1;
    do {
      std::vector<place::Column> columns;
      for (int k : stage) columns.push_back({"XN" + std::to_string(k), "XP" + std::to_string(k)});
      auto r = recipe(columns);
      CHECK(best.cost <= place::placement_cost(place::place(c, r, frame), r));
    } while (std::next_permutation(stage.begin(), stage.end()));
  }
}

void search_nand2() {
  auto c = parse(kNand2);
  auto found = place::search(c, searched(), place::standard_frame());
  CHECK(!found.empty());
  if (found.empty()) return;
  const auto& best = found.front();
  // the series pair shares M, the parallel pair shares Y
  CHECK(best.breaks == 0);
  CHECK(best.width == hand_width(2, 0));
  std::string text = order_text(best.recipe);
  CHECK(text == "XN1/XP1 XN2/XP2 " || text == "XN2/XP2 XN1/XP1 ");
}

void search_stack() {
  auto c = parse(kStack);
  auto found = place::search(c, searched(), place::standard_frame());
  CHECK(!found.empty());
  if (found.empty()) return;
  const auto& best = found.front();
  CHECK(best.breaks == 0);
  CHECK(best.width == hand_width(3, 0));
  std::string text = order_text(best.recipe);
  CHECK(text == "XN1/- XN2/- XN3/- " || text == "XN3/- XN2/- XN1/- ");
}

void search_repeats() {
  for (const std::string& text : {chain(4), std::string(kNand2)}) {
    auto c = parse(text);
    auto first = place::search(c, searched(), place::standard_frame());
    auto again = place::search(c, searched(), place::standard_frame());
    CHECK(first.size() == again.size());
    CHECK(first.size() > 1);
    for (std::size_t k = 0; k < first.size() && k < again.size(); ++k) {
      CHECK(order_text(first[k].recipe) == order_text(again[k].recipe));
      CHECK(first[k].cost == again[k].cost);
      CHECK(first[k].width == again[k].width);
      CHECK(first[k].breaks == again[k].breaks);
    }
    // best first, no order twice
    for (std::size_t k = 1; k < first.size(); ++k) {
      CHECK(first[k - 1].cost <= first[k].cost);
      for (std::size_t j = 0; j < k; ++j) CHECK(order_text(first[j].recipe) != order_text(first[k].recipe));
    }
  }
}

void search_limits() {
  auto c = parse(kNand2);
  auto frame = place::standard_frame();
  auto with = [](int restarts, int moves, int keep) {
    place::SearchLimits limits;
    limits.restarts = restarts;
    limits.moves = moves;
    limits.keep = keep;
    return limits;
  };
  auto why = [&](const place::SearchLimits& limits) {
    return refusal([&] { place::search(c, searched(), frame, limits); });
  };
  CHECK(mentions(why(with(0, 100, 2)), "limits"));
  CHECK(why(with(1, 100, 2)).empty());
  CHECK(mentions(why(with(1, -1, 2)), "limits"));
  CHECK(why(with(1, 0, 2)).empty());
  CHECK(mentions(why(with(1, 100, 0)), "limits"));
  CHECK(place::search(c, searched(), frame, with(1, 100, 1)).size() == 1);
}

void search_pairs() {
  // narrow devices leave room for two gate contacts in one column
  auto c = parse(chain(3, "420n", "600n"));
  auto r = searched();
  r.pairs = {{"XN1", "XP2"}};
  auto found = place::search(c, r, place::standard_frame());
  CHECK(!found.empty());
  for (const auto& scored : found) {
    int together = 0;
    for (const auto& column : scored.recipe.columns) together += column.n == "XN1" && column.p == "XP2" ? 1 : 0;
    CHECK(together == 1);
  }
}

void search_recipe_errors() {
  auto c = parse(kTwoInverters);
  auto frame = place::standard_frame();
  auto paired = [](std::vector<place::Column> pairs) {
    auto r = searched();
    r.pairs = std::move(pairs);
    return r;
  };
  CHECK_THROWS(place::RecipeError, place::search(c, paired({{"XN9", "XP1"}}), frame));
  CHECK_THROWS(place::RecipeError, place::search(c, paired({{"XN1", "XP9"}}), frame));
  CHECK_THROWS(place::RecipeError, place::search(c, paired({{"XP1", "XN1"}}), frame));
  CHECK_THROWS(place::RecipeError, place::search(c, paired({{"XN1", "XN2"}}), frame));
  CHECK_THROWS(place::RecipeError, place::search(c, paired({{"XN1", ""}}), frame));
  CHECK_THROWS(place::RecipeError, place::search(c, paired({{"XN1", "XP1"}, {"XN1", "XP2"}}), frame));
  CHECK_THROWS(place::RecipeError, place::search(c, recipe({{"XN1", "XP1"}, {"XN2", "XP2"}}), frame));
  CHECK_ACCEPTS(place::search(c, paired({{"XN1", "XP1"}}), frame));
}

// listed miss: the search drops the placer's reason and names no device
void search_names_device() {
  auto c = parse(R"(
.subckt t A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=2u l=130n
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n
.ends
)");
  std::string why = refusal([&] { place::search(c, searched(), place::standard_frame()); });
  CHECK(!why.empty());
  CHECK(mentions(why, "XN1"));
}

// listed miss: a pin on a device the schematic lacks is taken for a pin without room, so a
// renamed device looks like a crowded cell
void pin_device() {
  auto c = parse(kTwoInverters);
  place::Recipe fixed = recipe({{"XN1", "XP1"}, {"XN2", "XP2"}});
  fixed.pins = {{"A", "XN9", true}};
  CHECK_THROWS(place::RecipeError, place::place(c, fixed, place::standard_frame()));
  place::Recipe open = searched();
  open.pins = fixed.pins;
  CHECK(mentions(refusal([&] { place::search(c, open, place::standard_frame()); }), "XN9"));
}

void search_unknown_short() {
  auto c = parse(kTwoInverters);
  auto r = searched();
  r.short_nets = {"B"};
  CHECK_ACCEPTS(place::search(c, r, place::standard_frame()));
  r.short_nets = {"B", "NOSUCH"};
  CHECK_THROWS(place::RecipeError, place::search(c, r, place::standard_frame()));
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
                     {"recipe_errors", recipe_errors},
                     {"finger_least", finger_least},
                     {"finger_room", finger_room},
                     {"cost_terms", cost_terms},
                     {"search_chain", search_chain},
                     {"search_nand2", search_nand2},
                     {"search_stack", search_stack},
                     {"search_repeats", search_repeats},
                     {"search_limits", search_limits},
                     {"search_pairs", search_pairs},
                     {"search_recipe_errors", search_recipe_errors},
                     {"search_names_device", search_names_device},
                     {"search_unknown_short", search_unknown_short},
                     {"pin_device", pin_device}},
                    argc, argv);
}
