#include "cell_builder.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "antenna.h"
#include "sg13g2_rules.h"
#include "sg13g2_template.h"

namespace cells {

namespace {

using geo::Coord;
using geo::Rect;

Coord nm(double um) { return Coord(std::llround(um * 1000.0)); }

// Mn.c1 of the layout rules; the deck's value table has no entry for it
constexpr double metal2_via_endcap = 0.05;

bool power(const std::string& net) { return net == "VDD" || net == "VSS"; }

route::Rules router_rules() {
  route::Rules r;
  r.metal1_width = nm(rules::m1_a);
  r.metal1_space = nm(rules::m1_b);
  r.metal1_area = std::llround(rules::m1_d * 1e6);
  r.metal2_width = nm(rules::mn_a);
  r.metal2_space = nm(rules::mn_b);
  r.metal2_area = std::llround(rules::mn_d * 1e6);
  r.via_size = nm(rules::v1_a);
  r.via_space = nm(rules::v1_b);
  r.via_metal1_side = nm(rules::v1_c);
  r.via_metal1_end = nm(rules::v1_c1);
  r.via_metal2_side = nm(rules::mn_c);
  r.via_metal2_end = nm(metal2_via_endcap);
  return r;
}

// where each gate's pad went: the terminal that offered its rows, if any
struct GateLink {
  int net = -1;
  int terminal = -1;
};

Outcome build_one(const netlist::Subckt& circuit, const place::Placement& placement, geo::Library& library,
                  lef::Macro& macro, const Options& options) {
  const bool draw_failed = options.draw_failed;
  Outcome outcome;
  const place::Frame& frame = placement.frame;
  const Coord width = placement.width;
  const Coord height = frame.cell_height;
  const Coord rail = tmpl::rail_width / 2;
  outcome.width = width;
  if (options.verbose) {
    for (const auto& column : placement.columns) {
      auto name = [&](int f) { return f >= 0 ? placement.fingers[f].device->name : std::string("-"); };
      std::fprintf(stderr, "column %s/%s: slots %d %d, gate %d\n", name(column.n).c_str(), name(column.p).c_str(),
                   column.left, column.right, column.gate);
    }
  }
  outcome.transistors = int(circuit.devices.size());
  outcome.fingers = int(placement.fingers.size());

  // nets, supplies first
  std::vector<std::string> names = {"VSS", "VDD"};
  for (const auto& n : placement.nets) {
    if (!power(n)) names.push_back(n);
  }
  std::map<std::string, int> index;
  for (std::size_t k = 0; k < names.size(); ++k) index[names[k]] = int(k);

  route::Problem problem;
  route::Grid& grid = problem.grid;
  grid.x_pitch = frame.x_pitch;
  grid.y_pitch = frame.y_pitch;
  grid.x_origin = frame.edge_node;
  grid.y_origin = frame.y_first;
  grid.nx = int((width - 2 * frame.edge_node) / frame.x_pitch) + 1;
  grid.ny = frame.rows;
  problem.rules = router_rules();
  problem.costs.verbose = options.verbose;
  if (options.rounds >= 0) problem.costs.iterations = options.rounds;
  problem.nets.resize(names.size());
  for (std::size_t k = 0; k < names.size(); ++k) problem.nets[k].name = names[k];

  Rect vss_rail(0, -rail, width, rail);
  Rect vdd_rail(0, height - rail, width, height + rail);
  problem.fixed.push_back({index["VSS"], route::kMetal1, vss_rail});
  problem.fixed.push_back({index["VDD"], route::kMetal1, vdd_rail});

  // the rails with their straps are one terminal each; any bottom or top row node may join them
  route::Terminal vss, vdd;
  vss.reusable = vdd.reusable = true;
  Coord half = problem.rules.metal1_width / 2;
  for (int i = 0; i < grid.nx; ++i) {
    Coord x = grid.x(i);
    vss.options.push_back({{route::kMetal1, i, 0}, Rect(x - half, 0, x + half, grid.y(0) + half)});
    vdd.options.push_back({{route::kMetal1, i, grid.ny - 1}, Rect(x - half, grid.y(grid.ny - 1) - half, x + half, height)});
  }

  auto node_at = [&](Coord x, Coord y) {
    int i = grid.column(x), j = grid.row(y);
    if (i < 0 || j < 0) {
      throw place::PlaceError("metal at (" + std::to_string(x) + ", " + std::to_string(y) + ") is off the routing grid");
    }
    return route::Node{route::kMetal1, i, j};
  };

  for (const auto& strip : placement.strips) {
    int net = index.at(strip.net);
    problem.fixed.push_back({net, route::kMetal1, strip.rect});
    route::Terminal own;
    route::Terminal& into = strip.power ? (strip.net == "VSS" ? vss : vdd) : own;
    for (Coord y : strip.nodes) into.anchors.push_back({node_at(strip.x, y), strip.rect});
    if (!strip.power) problem.nets[net].terminals.push_back(own);
  }
  problem.nets[index["VSS"]].terminals.push_back(vss);
  problem.nets[index["VDD"]].terminals.push_back(vdd);

  std::vector<GateLink> links(placement.gates.size());
  for (std::size_t k = 0; k < placement.gates.size(); ++k) {
    const place::Gate& g = placement.gates[k];
    if (g.pin_row >= 0) continue;  // inside its pin bar, which is a terminal already
    route::Terminal t;
    for (Coord y : g.rows) {
      t.options.push_back({node_at(g.x, y), Rect(g.x - frame.pad_half_x, y - frame.pad_half_y, g.x + frame.pad_half_x,
                                                  y + frame.pad_half_y)});
    }
    int net = index.at(g.net);
    problem.nets[net].terminals.push_back(t);
    links[k] = {net, int(problem.nets[net].terminals.size()) - 1};
  }

  // Metal2 stays off the cell sides and away from the pins the block router reaches from above
  Coord far = height;
  problem.metal2_keepout.push_back(Rect(-far, -far, frame.site, height + far));
  problem.metal2_keepout.push_back(Rect(width - frame.site, -far, width + far, height + far));
  // over a pin, room for the block router's Metal2 stub of the least area, running along M2's
  // preferred vertical direction, at the spacing from this cell's own Metal2
  Coord stub = Coord(std::llround(rules::mn_d / rules::mn_a * 1000.0));
  for (const auto& strip : placement.strips) {
    if (!strip.pin) continue;
    Coord cy = (strip.rect.y0 + strip.rect.y1) / 2;
    Coord reach = std::max(strip.rect.height() / 2, stub / 2) + nm(rules::mn_b);
    problem.metal2_keepout.push_back(
        Rect(strip.rect.x0 - nm(rules::mn_b), cy - reach, strip.rect.x1 + nm(rules::mn_b), cy + reach));
  }

  route::Result routing = route::route(problem);
  outcome.rounds = routing.iterations;
  if (!routing.ok) {
    outcome.failures = routing.failures;
    if (!draw_failed) return outcome;
  }

  std::vector<Coord> pad_rows(placement.gates.size());
  for (std::size_t k = 0; k < placement.gates.size(); ++k) {
    const place::Gate& g = placement.gates[k];
    if (g.pin_row >= 0) {
      pad_rows[k] = g.pin_row;
      continue;
    }
    int chosen = routing.nets[links[k].net].chosen[links[k].terminal];
    if (chosen < 0) {
      outcome.failures.push_back("gate of net " + g.net + " in column " + std::to_string(g.column) + " was not joined");
      if (!draw_failed) return outcome;
      chosen = 0;
    }
    pad_rows[k] = g.rows[chosen];
  }

  // drawing
  geo::Cell& cell = library.add_cell(circuit.name);
  cell.add_rect(layer::boundary, Rect(0, 0, width, height));
  cell.add_rect(layer::nwell,
                Rect(-tmpl::nwell_overhang, tmpl::nwell_bottom, width + tmpl::nwell_overhang, tmpl::nwell_top));
  cell.add_rect(layer::psd, Rect(-tmpl::psd_overhang, tmpl::psd_tie_bottom, width + tmpl::psd_overhang, tmpl::psd_tie_top));
  cell.add_rect(layer::psd,
                Rect(-tmpl::psd_overhang, tmpl::psd_pmos_bottom, width + tmpl::psd_overhang, tmpl::psd_pmos_top));
  cell.add_rect(layer::activ, Rect(0, tmpl::tie_vss_bottom, width, tmpl::tie_vss_top));
  cell.add_rect(layer::activ, Rect(0, tmpl::tie_vdd_bottom, width, tmpl::tie_vdd_top));
  for (Coord x = tmpl::tie_contact_offset; x + tmpl::tie_contact_size <= width - tmpl::tie_contact_offset;
       x += tmpl::tie_contact_pitch) {
    cell.add_rect(layer::cont, Rect(x, tmpl::tie_vss_contact_bottom, x + tmpl::tie_contact_size, tmpl::tie_vss_contact_top));
    cell.add_rect(layer::cont, Rect(x, tmpl::tie_vdd_contact_bottom, x + tmpl::tie_contact_size, tmpl::tie_vdd_contact_top));
  }
  for (const Rect& r : {vss_rail, vdd_rail}) {
    cell.add_rect(layer::metal1, r);
    cell.add_rect(layer::metal1_pin, r);
  }
  cell.add_label(layer::metal1_label, {width / 2 / geo::kGrid * geo::kGrid, 0}, "VSS");
  cell.add_label(layer::metal1_label, {width / 2 / geo::kGrid * geo::kGrid, height}, "VDD");

  for (const auto& r : placement.active) cell.add_rect(layer::activ, r);
  for (const auto& r : placement.contacts) cell.add_rect(layer::cont, r);
  std::vector<Rect> poly, cuts;
  placement.draw_gates(pad_rows, poly, cuts);
  for (const auto& r : poly) cell.add_rect(layer::gatpoly, r);
  for (const auto& r : cuts) cell.add_rect(layer::cont, r);

  std::map<std::string, std::vector<Rect>> metal1;
  metal1["VSS"].push_back(vss_rail);
  metal1["VDD"].push_back(vdd_rail);
  for (const auto& strip : placement.strips) metal1[strip.net].push_back(strip.rect);
  std::vector<Rect> metal2;
  for (std::size_t n = 0; n < names.size(); ++n) {
    const route::NetResult& r = routing.nets[n];
    metal1[names[n]].insert(metal1[names[n]].end(), r.metal1.begin(), r.metal1.end());
    metal2.insert(metal2.end(), r.metal2.begin(), r.metal2.end());
    outcome.metal2[names[n]] = r.metal2;
    for (const auto& v : r.vias) cell.add_rect(layer::via1, v);
    outcome.vias += int(r.vias.size());
  }
  for (const auto& [net, rects] : metal1) {
    for (const auto& r : geo::merge_to_rects(rects)) cell.add_rect(layer::metal1, r);
  }
  outcome.metal1 = metal1;
  long long metal2_area = 0;
  for (const auto& r : geo::merge_to_rects(metal2)) {
    cell.add_rect(layer::metal2, r);
    metal2_area += (long long)r.width() * r.height();
  }
  outcome.metal2_length = Coord(metal2_area / nm(rules::mn_a));

  std::set<std::string> labelled;
  for (const auto& strip : placement.strips) {
    if (!strip.pin) continue;
    cell.add_rect(layer::metal1_pin, strip.rect);
    Coord cx = (strip.rect.x0 + strip.rect.x1) / 2 / geo::kGrid * geo::kGrid;
    Coord cy = (strip.rect.y0 + strip.rect.y1) / 2 / geo::kGrid * geo::kGrid;
    cell.add_label(layer::metal1_label, {cx, cy}, strip.net);
    labelled.insert(strip.net);
  }
  // a label keeps an inner net's name in the extracted netlist, also under a layout fault
  for (const auto& net : placement.probes) {
    auto found = metal1.find(net);
    if (found == metal1.end() || found->second.empty()) {
      outcome.failures.push_back("probe " + net + " has no Metal1 to carry its label");
      continue;
    }
    const Rect& r = found->second.front();
    cell.add_label(layer::metal1_label,
                   {(r.x0 + r.x1) / 2 / geo::kGrid * geo::kGrid, (r.y0 + r.y1) / 2 / geo::kGrid * geo::kGrid}, net);
  }
  for (const auto& port : circuit.ports) {
    if (!power(port) && !labelled.count(port)) {
      outcome.failures.push_back("port " + port + " has no pin in the recipe");
    }
  }

  // abstract: every port's Metal1 is its pin, the rest obstructs
  macro = lef::Macro();
  macro.comment = "generated by cellgen from the " + circuit.name + " recipe; do not edit";
  macro.name = circuit.name;
  macro.width = width;
  macro.height = height;
  std::set<std::string> driven;
  for (const auto& f : placement.fingers) {
    driven.insert(f.left);
    driven.insert(f.right);
  }
  for (const auto& port : circuit.ports) {
    lef::Pin pin;
    pin.name = port;
    if (port == "VDD") {
      pin.direction = "INOUT";
      pin.use = "POWER";
    } else if (port == "VSS") {
      pin.direction = "INOUT";
      pin.use = "GROUND";
    } else {
      pin.direction = driven.count(port) ? "OUTPUT" : "INPUT";
      pin.use = "SIGNAL";
    }
    for (const auto& r : geo::merge_to_rects(metal1[port])) pin.shapes.push_back({"Metal1", r});
    macro.pins.push_back(pin);
  }
  std::vector<Rect> blocked;
  for (const auto& [net, rects] : metal1) {
    if (!circuit.has_port(net)) blocked.insert(blocked.end(), rects.begin(), rects.end());
  }
  for (const auto& r : geo::merge_to_rects(blocked)) macro.obstructions.push_back({"Metal1", r});
  for (const auto& r : geo::merge_to_rects(metal2)) macro.obstructions.push_back({"Metal2", r});

  // antenna areas from the drawn shapes, once every net is joined
  if (outcome.failures.empty()) {
    try {
      lef::add_antenna(macro, cell);
    } catch (const lef::AntennaError& error) {
      outcome.failures.push_back(error.what());
    }
  }

  outcome.ok = outcome.failures.empty();
  return outcome;
}

}  // namespace

Outcome build(const netlist::Subckt& circuit, const std::vector<place::Recipe>& variants, geo::Library& library,
              lef::Macro& macro, const Options& options) {
  if (variants.empty()) throw place::PlaceError("no recipe for " + circuit.name);
  place::Frame frame = place::standard_frame();

  // a recipe without a column order stands for the orders that the search finds
  std::vector<place::Recipe> orders;
  for (const auto& variant : variants) {
    if (!variant.columns.empty()) {
      orders.push_back(variant);
      continue;
    }
    for (auto& found : place::search(circuit, variant, frame, options.search)) orders.push_back(found.recipe);
  }

  // every variant is placed; the narrowest are routed first and the first that routes is kept
  std::vector<std::pair<place::Placement, int>> placed;
  std::vector<std::string> refused;
  for (std::size_t k = 0; k < orders.size(); ++k) {
    try {
      placed.push_back({place::place(circuit, orders[k], frame), int(k)});
    } catch (const place::RecipeError&) {
      throw;
    } catch (const place::PlaceError& error) {
      if (orders.size() == 1) throw;
      refused.push_back("variant " + std::to_string(k + 1) + ": " + error.what());
    }
  }
  if (placed.empty()) throw place::PlaceError("no variant can be placed: " + refused.front());
  std::stable_sort(placed.begin(), placed.end(),
                   [](const auto& a, const auto& b) { return a.first.width < b.first.width; });

  Outcome outcome;
  std::vector<std::string> failures = refused;
  for (const auto& [placement, k] : placed) {
    geo::Library attempt(library.name());
    lef::Macro abstract;
    bool last = &placement == &placed.back().first;
    Options these = options;
    these.draw_failed = options.draw_failed && last;
    outcome = build_one(circuit, placement, attempt, abstract, these);
    outcome.variant = k + 1;
    if (outcome.ok || these.draw_failed) {
      library = std::move(attempt);
      macro = abstract;
    }
    if (outcome.ok) return outcome;
    for (const auto& f : outcome.failures) failures.push_back("variant " + std::to_string(k + 1) + ": " + f);
  }
  outcome.failures = failures;
  return outcome;
}

std::vector<place::Recipe> find_recipe(const std::string& cell) {
  if (cell == "fp_cpsff_1") return fp_cpsff_1();
  return {};
}

std::vector<std::string> recipe_names() {
  std::vector<std::string> names;
  for (const std::string& name : {std::string("fp_cpsff_1")}) names.push_back(name);
  return names;
}

}  // namespace cells
