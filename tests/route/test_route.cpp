#include <functional>
#include <numeric>
#include <string>

#include "check.h"
#include "router.h"

namespace {

using geo::Coord;
using geo::Rect;
using route::Node;

route::Problem blank(int nx, int ny) {
  route::Problem p;
  p.grid.x_pitch = 85;
  p.grid.y_pitch = 170;
  p.grid.nx = nx;
  p.grid.ny = ny;
  route::Rules& r = p.rules;
  r.metal1_width = 160;
  r.metal1_space = 180;
  r.metal1_area = 90000;
  r.metal2_width = 200;
  r.metal2_space = 210;
  r.metal2_area = 144000;
  r.via_size = 190;
  r.via_space = 220;
  r.via_metal1_side = 10;
  r.via_metal1_end = 50;
  r.via_metal2_side = 5;
  r.via_metal2_end = 50;
  return p;
}

Rect square(const route::Problem& p, int i, int j) {
  return Rect(p.grid.x(i) - 80, p.grid.y(j) - 80, p.grid.x(i) + 80, p.grid.y(j) + 80);
}

int add_net(route::Problem& p, const std::string& name) {
  route::Net net;
  net.name = name;
  p.nets.push_back(net);
  return int(p.nets.size()) - 1;
}

// a pad of existing metal three rows tall, as a contact strip would be
void add_pad(route::Problem& p, int net, int i, int j) {
  Rect r = square(p, i, j - 1).united(square(p, i, j + 1));
  p.fixed.push_back({net, route::kMetal1, r});
  route::Terminal t;
  for (int k = j - 1; k <= j + 1; ++k) t.anchors.push_back({{route::kMetal1, i, k}, r});
  p.nets[net].terminals.push_back(t);
}

struct Drawn {
  int net;
  int layer;  // 0 Metal1, 1 Metal2, 2 Via1
  Rect rect;
};

std::vector<Drawn> everything(const route::Problem& p, const route::Result& r) {
  std::vector<Drawn> out;
  for (const auto& f : p.fixed) out.push_back({f.net, f.layer, f.rect});
  for (int n = 0; n < int(r.nets.size()); ++n) {
    for (const auto& m : r.nets[n].metal1) out.push_back({n, 0, m});
    for (const auto& m : r.nets[n].metal2) out.push_back({n, 1, m});
    for (const auto& v : r.nets[n].vias) out.push_back({n, 2, v});
  }
  return out;
}

// nearest approach of two different nets on one layer, or of any two cuts
Coord closest(const std::vector<Drawn>& all, int layer) {
  Coord least = 1 << 30;
  for (std::size_t a = 0; a < all.size(); ++a) {
    for (std::size_t b = a + 1; b < all.size(); ++b) {
      if (all[a].layer != layer || all[b].layer != layer) continue;
      if (layer != 2 && all[a].net == all[b].net) continue;
      if (layer == 2 && all[a].rect == all[b].rect) continue;
      least = std::min(least, geo::gap(all[a].rect, all[b].rect));
    }
  }
  return least;
}

bool touch(const Rect& a, const Rect& b) {
  return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
}

// pieces of one net's metal joined through overlaps and cuts
int pieces(const std::vector<Drawn>& all, int net) {
  std::vector<const Drawn*> mine;
  for (const auto& d : all) {
    if (d.net == net) mine.push_back(&d);
  }
  std::vector<int> parent(mine.size());
  std::iota(parent.begin(), parent.end(), 0);
  std::function<int(int)> root = [&](int x) { return parent[x] == x ? x : parent[x] = root(parent[x]); };
  for (std::size_t a = 0; a < mine.size(); ++a) {
    for (std::size_t b = a + 1; b < mine.size(); ++b) {
      bool joined = mine[a]->layer == mine[b]->layer ? touch(mine[a]->rect, mine[b]->rect)
                                                     : (mine[a]->layer == 2 || mine[b]->layer == 2) &&
                                                           touch(mine[a]->rect, mine[b]->rect);
      if (joined) parent[root(int(a))] = root(int(b));
    }
  }
  int count = 0;
  for (std::size_t a = 0; a < mine.size(); ++a) count += root(int(a)) == int(a) ? 1 : 0;
  return count;
}

void two_nets() {
  auto p = blank(24, 9);
  int a = add_net(p, "A"), b = add_net(p, "B");
  add_pad(p, a, 2, 2);
  add_pad(p, a, 20, 2);
  add_pad(p, b, 2, 6);
  add_pad(p, b, 20, 6);
  auto r = route::route(p);
  CHECK(r.ok);
  CHECK(r.failures.empty());
  auto all = everything(p, r);
  CHECK(closest(all, 0) >= 180);
  CHECK(pieces(all, a) == 1);
  CHECK(pieces(all, b) == 1);
  CHECK(r.nets[a].vias.empty() && r.nets[b].vias.empty());
  for (int n : {a, b}) {
    for (const auto& v : r.nets[n].vias) std::fprintf(stderr, "  via of %s at %d %d\n", p.nets[n].name.c_str(), v.x0, v.y0);
  }
}

void crossing() {
  // A runs left to right, B bottom to top through it: one of them needs Metal2
  auto p = blank(30, 11);
  int a = add_net(p, "A"), b = add_net(p, "B");
  add_pad(p, a, 2, 5);
  add_pad(p, a, 27, 5);
  add_pad(p, b, 15, 1);
  add_pad(p, b, 15, 9);
  auto r = route::route(p);
  CHECK(r.ok);
  auto all = everything(p, r);
  CHECK(closest(all, 0) >= 180);
  CHECK(closest(all, 1) >= 210);
  CHECK(closest(all, 2) >= 220);
  CHECK(pieces(all, a) == 1);
  CHECK(pieces(all, b) == 1);
  CHECK(r.nets[a].vias.size() + r.nets[b].vias.size() >= 2);
}

// A runs along row 3 past a wall of B at column 15: hopping over it on Metal2 is cheaper at the
// negotiation's prices, and going round its top end on Metal1 at the cleanup's
route::Problem wall(int reach) {
  auto p = blank(30, 26);
  int a = add_net(p, "A"), b = add_net(p, "B");
  add_pad(p, a, 3, 3);
  add_pad(p, a, 26, 3);
  p.fixed.push_back({b, route::kMetal1, Rect(p.grid.x(15) - 80, p.grid.y(0) - 80, p.grid.x(15) + 80, p.grid.y(reach) + 80)});
  return p;
}

void metal1_preferred() {
  auto negotiated = wall(20);
  negotiated.costs.cleanup_passes = 0;
  auto before = route::route(negotiated);
  CHECK(before.ok);
  CHECK(!before.nets[0].metal2.empty());
  CHECK(before.nets[0].vias.size() == 2);

  auto p = wall(20);
  auto r = route::route(p);
  CHECK(r.ok);
  CHECK(r.nets[0].metal2.empty());
  CHECK(r.nets[0].vias.empty());
  auto all = everything(p, r);
  CHECK(closest(all, 0) >= 180);
  CHECK(pieces(all, 0) == 1);
}

void metal2_kept() {
  // the wall reaches the top row, so only Metal2 gets past it
  auto p = wall(25);
  auto r = route::route(p);
  CHECK(r.ok);
  CHECK(!r.nets[0].metal2.empty());
  auto all = everything(p, r);
  CHECK(closest(all, 0) >= 180);
  CHECK(closest(all, 1) >= 210);
  CHECK(closest(all, 2) >= 220);
  CHECK(pieces(all, 0) == 1);
}

void options() {
  auto p = blank(20, 9);
  int a = add_net(p, "A");
  route::Terminal gate;
  for (int j = 2; j <= 6; ++j) {
    Rect shape(p.grid.x(4) - 165, p.grid.y(j) - 80, p.grid.x(4) + 165, p.grid.y(j) + 80);
    gate.options.push_back({{route::kMetal1, 4, j}, shape});
  }
  p.nets[a].terminals.push_back(gate);
  add_pad(p, a, 16, 4);
  auto r = route::route(p);
  CHECK(r.ok);
  CHECK(r.nets[a].chosen.size() == 2);
  CHECK(r.nets[a].chosen[0] >= 0 && r.nets[a].chosen[0] < 5);
  CHECK(r.nets[a].chosen[1] == -1);
}

void unroutable() {
  auto p = blank(24, 9);
  int a = add_net(p, "A"), b = add_net(p, "B");
  add_pad(p, a, 4, 4);
  add_pad(p, a, 20, 4);
  // B rings the first pad of A closely, and Metal2 is kept out everywhere
  Coord x = p.grid.x(4), y = p.grid.y(4);
  p.fixed.push_back({b, route::kMetal1, Rect(x - 500, y + 600, x + 500, y + 800)});
  p.fixed.push_back({b, route::kMetal1, Rect(x - 500, y - 800, x + 500, y - 600)});
  p.fixed.push_back({b, route::kMetal1, Rect(x - 500, y - 800, x - 300, y + 800)});
  p.fixed.push_back({b, route::kMetal1, Rect(x + 300, y - 800, x + 500, y + 800)});
  p.metal2_keepout.push_back(Rect(-1000, -1000, 5000, 5000));
  auto r = route::route(p);
  CHECK(!r.ok);
  bool named = false;
  for (const auto& f : r.failures) named = named || f.find("net A") != std::string::npos;
  CHECK(named);
}

void bad_problem() {
  auto p = blank(10, 5);
  int a = add_net(p, "A");
  p.nets[a].terminals.push_back(route::Terminal());
  CHECK_THROWS(std::invalid_argument, route::route(p));
  auto q = blank(10, 5);
  int c = add_net(q, "C");
  add_pad(q, c, 12, 2);  // off the grid
  CHECK_THROWS(std::invalid_argument, route::route(q));
  auto s = blank(0, 5);
  CHECK_THROWS(std::invalid_argument, route::route(s));
}

// the self-check of one net's merged metal

void offence_gap() {
  Rect a(0, 0, 160, 160);
  Rect just(170, 0, 330, 160);    // 10 apart
  Rect clear(340, 0, 500, 160);   // 180 apart
  Rect nearly(335, 0, 495, 160);  // 175 apart
  CHECK(route::offences({a, just}, 180, 160).size() == 1);
  CHECK(route::offences({just, a}, 180, 160).size() == 1);
  CHECK(route::offences({a, clear}, 180, 160).empty());
  CHECK(route::offences({clear, a}, 180, 160).empty());
  CHECK(route::offences({a, nearly}, 180, 160).size() == 1);
  auto found = route::offences({a, just}, 180, 160);
  if (!found.empty()) {
    CHECK(found[0].notch);
    CHECK(found[0].region == Rect(160, 0, 170, 160));
  }
}

void offence_corner() {
  Rect a(0, 0, 160, 160);
  Rect diagonal(170, 170, 330, 330);  // corners 14 apart
  Rect far(290, 290, 450, 450);       // corners 184 apart
  CHECK(!route::offences({a, diagonal}, 180, 160).empty());
  CHECK(route::offences({a, far}, 180, 160).empty());
  // an L and a staircase of wire squares are clean
  CHECK(route::offences({Rect(0, 0, 500, 160), Rect(0, 0, 160, 500)}, 180, 160).empty());
  CHECK(route::offences({Rect(-80, -80, 165, 80), Rect(5, -80, 165, 250), Rect(5, 90, 250, 250)}, 180, 160).empty());
}

void offence_neck() {
  // a via pad and a wire that meet over a small corner only
  Rect pad(0, 0, 210, 290);
  Rect wire(100, 235, 400, 395);
  auto found = route::offences({pad, wire}, 180, 160);
  bool neck = false;
  for (const auto& o : found) neck = neck || !o.notch;
  CHECK(neck);
  // the same two overlapping by a full width are fine
  CHECK(route::offences({pad, Rect(50, 130, 400, 290)}, 180, 160).empty());
}

}  // namespace

int main(int argc, char** argv) {
  return check::run({{"two_nets", two_nets},
                     {"crossing", crossing},
                     {"metal1_preferred", metal1_preferred},
                     {"metal2_kept", metal2_kept},
                     {"options", options},
                     {"unroutable", unroutable},
                     {"bad_problem", bad_problem},
                     {"offence_gap", offence_gap},
                     {"offence_corner", offence_corner},
                     {"offence_neck", offence_neck}},
                    argc, argv);
}
