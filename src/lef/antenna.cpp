#include "antenna.h"

#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <numeric>
#include <set>
#include <tuple>

#include "sg13g2_layers.h"

namespace lef {

namespace {

namespace gtl = boost::polygon;
using namespace gtl::operators;
using geo::Coord;
using geo::Rect;
using Set = gtl::polygon_90_set_data<Coord>;

namespace layer = sg13g2::layer;

struct Named {
  geo::Layer layer;
  const char* name;
};

std::vector<Rect> slabs(const Set& set) {
  std::vector<gtl::rectangle_data<Coord>> pieces;
  set.get_rectangles(pieces);
  std::vector<Rect> out;
  for (const auto& p : pieces) out.emplace_back(gtl::xl(p), gtl::yl(p), gtl::xh(p), gtl::yh(p));
  return out;
}

Set to_set(const std::vector<Rect>& rects) {
  Set set;
  for (const auto& r : rects) set.insert(gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
  return set;
}

// every shape of the cell on one layer as rectangles: boxes as drawn, polygons cut into slabs,
// paths one rectangle a segment
std::vector<Rect> drawn(const geo::Cell& cell, Named on) {
  std::vector<Rect> out = cell.rects_on(on.layer);
  for (const auto& polygon : cell.polygons()) {
    if (!(polygon.layer == on.layer)) continue;
    std::vector<gtl::point_data<Coord>> points;
    const auto& p = polygon.points;
    for (std::size_t k = 0; k < p.size(); ++k) {
      const auto& next = p[(k + 1) % p.size()];
      if (p[k].x != next.x && p[k].y != next.y) {
        throw AntennaError(cell.name() + " has a polygon on " + on.name + " with a slanted edge");
      }
      points.emplace_back(p[k].x, p[k].y);
    }
    gtl::polygon_90_data<Coord> shape;
    shape.set(points.begin(), points.end());
    Set one;
    one.insert(shape);
    for (const auto& r : slabs(one)) out.push_back(r);
  }
  for (const auto& path : cell.paths()) {
    if (!(path.layer == on.layer)) continue;
    Coord half = path.width / 2;
    const auto& p = path.points;
    for (std::size_t k = 0; k + 1 < p.size(); ++k) {
      const auto& a = p[k];
      const auto& b = p[k + 1];
      if (a.x != b.x && a.y != b.y) {
        throw AntennaError(cell.name() + " has a path on " + on.name + " with a slanted segment");
      }
      // flush at the path's ends, mitred at its bends
      Coord start = k > 0 ? half : 0;
      Coord end = k + 2 < p.size() ? half : 0;
      if (a.y == b.y) {
        Coord low = std::min(a.x, b.x) - (a.x < b.x ? start : end);
        Coord high = std::max(a.x, b.x) + (a.x < b.x ? end : start);
        out.emplace_back(low, a.y - half, high, a.y + half);
      } else {
        Coord low = std::min(a.y, b.y) - (a.y < b.y ? start : end);
        Coord high = std::max(a.y, b.y) + (a.y < b.y ? end : start);
        out.emplace_back(a.x - half, low, a.x + half, high);
      }
    }
  }
  return out;
}

// sharing an edge or more; a corner alone does not join
bool joined(const Rect& a, const Rect& b) {
  Coord dx = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
  Coord dy = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
  return dx >= 0 && dy >= 0 && (dx > 0 || dy > 0);
}

bool holds(const Rect& r, const geo::Point& p) { return r.x0 <= p.x && p.x <= r.x1 && r.y0 <= p.y && p.y <= r.y1; }

class Nets {
 public:
  explicit Nets(std::size_t size) : parent_(size) { std::iota(parent_.begin(), parent_.end(), 0); }

  std::size_t root(std::size_t k) {
    while (parent_[k] != k) k = parent_[k] = parent_[parent_[k]];
    return k;
  }

  void join(std::size_t a, std::size_t b) { parent_[root(a)] = root(b); }

 private:
  std::vector<std::size_t> parent_;
};

}  // namespace

std::map<std::string, AntennaAreas> antenna_areas(const geo::Cell& cell, const std::vector<std::string>& pins) {
  const Named activ{layer::activ, "Activ"}, gatpoly{layer::gatpoly, "GatPoly"}, cont{layer::cont, "Cont"},
      metal1{layer::metal1, "Metal1"}, via1{layer::via1, "Via1"}, metal2{layer::metal2, "Metal2"};
  if (!cell.instances().empty()) throw AntennaError(cell.name() + " places other cells; only a flat cell is read");

  // conductors and cuts, one node a rectangle
  enum Kind { kMetal1, kMetal2, kPoly, kCont, kVia1, kKinds };
  const Named order[kKinds] = {metal1, metal2, gatpoly, cont, via1};
  std::vector<Rect> shapes[kKinds];
  for (int kind = 0; kind < kKinds; ++kind) shapes[kind] = drawn(cell, order[kind]);
  std::vector<Rect> diffusion = drawn(cell, activ);
  for (const auto& [rects, named] : {std::pair{&diffusion, activ}, {&shapes[kPoly], gatpoly}, {&shapes[kCont], cont},
                                     {&shapes[kMetal1], metal1}}) {
    if (rects->empty()) throw AntennaError(cell.name() + " has nothing on " + named.name);
  }
  std::size_t first[kKinds + 1] = {0};
  for (int kind = 0; kind < kKinds; ++kind) first[kind + 1] = first[kind] + shapes[kind].size();
  auto node = [&](int kind, std::size_t k) { return first[kind] + k; };

  Nets nets(first[kKinds]);
  for (int kind : {kMetal1, kMetal2, kPoly}) {
    const auto& rects = shapes[kind];
    for (std::size_t a = 0; a < rects.size(); ++a) {
      for (std::size_t b = a + 1; b < rects.size(); ++b) {
        if (joined(rects[a], rects[b])) nets.join(node(kind, a), node(kind, b));
      }
    }
  }
  for (auto [cut, below, above] : {std::tuple{kCont, kPoly, kMetal1}, {kVia1, kMetal1, kMetal2}}) {
    for (std::size_t c = 0; c < shapes[cut].size(); ++c) {
      for (int kind : {below, above}) {
        for (std::size_t k = 0; k < shapes[kind].size(); ++k) {
          if (shapes[cut][c].overlaps(shapes[kind][k])) nets.join(node(cut, c), node(kind, k));
        }
      }
    }
  }

  // drains and sources, each piece whole
  Set active = to_set(diffusion);
  Set poly = to_set(shapes[kPoly]);
  Set outside = active - poly;
  std::vector<gtl::polygon_90_with_holes_data<Coord>> pieces;
  outside.get(pieces);
  std::vector<std::vector<Rect>> piece_rects;
  for (const auto& piece : pieces) {
    Set one;
    one.insert(piece);
    piece_rects.push_back(slabs(one));
  }

  std::map<std::string, AntennaAreas> out;
  for (const auto& pin : pins) {
    std::set<std::size_t> roots;
    bool labelled = false;
    for (const auto& label : cell.labels()) {
      if (label.text != pin) continue;
      int kind = label.layer == layer::metal1_label ? kMetal1 : label.layer == layer::metal2_label ? kMetal2 : -1;
      if (kind < 0) continue;
      labelled = true;
      bool on_metal = false;
      for (std::size_t k = 0; k < shapes[kind].size(); ++k) {
        if (!holds(shapes[kind][k], label.at)) continue;
        roots.insert(nets.root(node(kind, k)));
        on_metal = true;
      }
      if (!on_metal) {
        throw AntennaError("label " + pin + " of " + cell.name() + " lies on no " + order[kind].name);
      }
    }
    if (!labelled) throw AntennaError(cell.name() + " has no label " + pin + " on Metal1 or Metal2");

    AntennaAreas& areas = out[pin];
    std::vector<Rect> net_poly;
    for (std::size_t k = 0; k < shapes[kPoly].size(); ++k) {
      if (roots.count(nets.root(node(kPoly, k)))) net_poly.push_back(shapes[kPoly][k]);
    }
    Set channel = to_set(net_poly) & active;
    areas.gate = gtl::area(channel);

    std::vector<Rect> net_cuts;
    for (std::size_t k = 0; k < shapes[kCont].size(); ++k) {
      if (roots.count(nets.root(node(kCont, k)))) net_cuts.push_back(shapes[kCont][k]);
    }
    for (std::size_t p = 0; p < pieces.size(); ++p) {
      bool contacted = false;
      for (const auto& r : piece_rects[p]) {
        for (const auto& c : net_cuts) contacted = contacted || r.overlaps(c);
      }
      if (contacted) areas.diffusion += gtl::area(pieces[p]);
    }
  }
  return out;
}

void add_antenna(Macro& macro, const geo::Cell& cell) {
  std::vector<std::string> signals;
  for (const auto& pin : macro.pins) {
    if (pin.use == "SIGNAL") signals.push_back(pin.name);
  }
  auto areas = antenna_areas(cell, signals);
  for (auto& pin : macro.pins) {
    if (pin.use != "SIGNAL") continue;
    const AntennaAreas& a = areas.at(pin.name);
    if (pin.direction == "INPUT" && a.gate == 0) {
      throw AntennaError("input " + pin.name + " of " + cell.name() + " reaches no transistor gate");
    }
    if (pin.direction == "OUTPUT" && a.diffusion == 0) {
      throw AntennaError("output " + pin.name + " of " + cell.name() + " reaches no drain or source");
    }
    if (a.gate == 0 && a.diffusion == 0) {
      throw AntennaError("pin " + pin.name + " of " + cell.name() + " reaches neither a gate nor diffusion");
    }
    pin.gate_area = a.gate;
    pin.diffusion_area = a.diffusion;
  }
}

}  // namespace lef
