#include "router.h"

#include <algorithm>
#include <climits>
#include <cmath>
#include <cstdio>
#include <functional>
#include <queue>
#include <set>
#include <stdexcept>

namespace route {

int Grid::column(Coord at) const {
  if (x_pitch <= 0 || (at - x_origin) % x_pitch != 0) return -1;
  int i = (at - x_origin) / x_pitch;
  return i >= 0 && i < nx ? i : -1;
}

int Grid::row(Coord at) const {
  if (y_pitch <= 0 || (at - y_origin) % y_pitch != 0) return -1;
  int j = (at - y_origin) / y_pitch;
  return j >= 0 && j < ny ? j : -1;
}

namespace {

struct Edge {
  Coord at = 0;        // y of a horizontal edge, x of a vertical one
  Coord from = 0;
  Coord to = 0;
  bool inside_after = false;  // metal lies above (horizontal) or right (vertical) of the edge
  int polygon = 0;
};

void ring_edges(const std::vector<geo::Point>& ring, bool outer, int polygon, std::vector<Edge>& across,
                std::vector<Edge>& along) {
  long long twice = 0;
  std::size_t n = ring.size();
  for (std::size_t k = 0; k < n; ++k) {
    const auto& a = ring[k];
    const auto& b = ring[(k + 1) % n];
    twice += (long long)a.x * b.y - (long long)b.x * a.y;
  }
  // metal is on the left of each edge for a counter-clockwise outline, and the other way round for a hole
  bool left = (twice > 0) == outer;
  for (std::size_t k = 0; k < n; ++k) {
    const auto& a = ring[k];
    const auto& b = ring[(k + 1) % n];
    if (a.y == b.y && a.x != b.x) {
      bool forward = b.x > a.x;
      // the left of an edge running in +x is above it
      across.push_back({a.y, std::min(a.x, b.x), std::max(a.x, b.x), forward == left, polygon});
    } else if (a.x == b.x && a.y != b.y) {
      bool forward = b.y > a.y;
      // the left of an edge running in +y is to its left, that is not right
      along.push_back({a.x, std::min(a.y, b.y), std::max(a.y, b.y), forward != left, polygon});
    }
  }
}

// facing edge pairs closer than the limit; across tells whether the edges are horizontal.
// Metal between two edges shields a gap, and a neck needs metal between its edges.
void facing(const std::vector<Edge>& edges, bool across, Coord space, Coord width,
            const geo::Merged& set, std::vector<Offence>& out) {
  for (const auto& e : edges) {
    for (const auto& f : edges) {
      if (f.at <= e.at) continue;
      bool notch = !e.inside_after && f.inside_after;  // open space between them
      bool neck = e.inside_after && !f.inside_after && e.polygon == f.polygon;
      if (!notch && !neck) continue;
      Coord limit = notch ? space : width;
      Coord overlap = std::min(e.to, f.to) - std::max(e.from, f.from);
      Coord apart = f.at - e.at;
      if (apart >= limit) continue;
      Coord lo, hi;
      if (overlap > 0) {
        lo = std::max(e.from, f.from);
        hi = std::min(e.to, f.to);
      } else {
        Coord dx = -overlap;
        if (std::hypot(double(dx), double(apart)) >= limit) continue;
        lo = std::min(e.to, f.to);
        hi = std::max(e.from, f.from);
      }
      Rect region = across ? Rect(lo, e.at, hi, f.at) : Rect(e.at, lo, f.at, hi);
      long long inside = set.area_in(region);
      long long whole = (long long)region.width() * region.height();
      if (notch && inside > 0) continue;
      if (neck && inside < whole) continue;
      out.push_back({region, notch});
    }
  }
}

}  // namespace

std::vector<Offence> offences(const std::vector<Rect>& rects, Coord space, Coord width) {
  std::vector<Rect> solid;
  for (const auto& r : rects) {
    if (!r.empty()) solid.push_back(r);
  }
  geo::Merged set(solid);
  std::vector<geo::Region> polygons = set.regions();
  std::vector<Edge> across, along;
  for (std::size_t p = 0; p < polygons.size(); ++p) {
    ring_edges(polygons[p].outline, true, int(p), across, along);
    for (const auto& hole : polygons[p].holes) ring_edges(hole, false, int(p), across, along);
  }
  std::vector<Offence> out;
  facing(across, true, space, width, set, out);
  facing(along, false, space, width, set, out);
  return out;
}

namespace {

constexpr long long kBlocked = LLONG_MAX / 4;
constexpr int kCut = 2;  // layer index of Via1 cuts among the items

struct Item {
  int net = -1;
  int layer = 0;
  Rect rect;
  bool fixed = false;
  bool alive = true;
  int node = -1;  // grid node the item belongs to, for history
  int terminal = -1;  // terminal whose anchors lie on this fixed metal
};

// items bucketed on a coarse raster so that a query touches only its neighbourhood
class Index {
 public:
  Index(Rect area, Coord reach) : area_(area.grown(reach + kBucket)), reach_(reach) {
    columns_ = int(area_.width() / kBucket) + 1;
    rows_ = int(area_.height() / kBucket) + 1;
    buckets_.assign(3, std::vector<std::vector<int>>(std::size_t(columns_) * rows_));
  }

  int add(const Item& item) {
    items_.push_back(item);
    int id = int(items_.size()) - 1;
    each_bucket(item.layer, item.rect.grown(reach_), [&](std::vector<int>& bucket) { bucket.push_back(id); });
    return id;
  }

  // a removed item leaves its buckets too, since every round rips up and redraws most nets
  void remove(int id) {
    Item& item = items_[id];
    if (!item.alive) return;
    item.alive = false;
    each_bucket(item.layer, item.rect.grown(reach_), [&](std::vector<int>& bucket) {
      bucket.erase(std::find(bucket.begin(), bucket.end(), id));
    });
  }

  template <typename Visit>
  void near(int layer, const Rect& rect, Visit visit) const {
    int c0, c1, r0, r1;
    span(rect, c0, c1, r0, r1);
    for (int r = r0; r <= r1; ++r) {
      for (int c = c0; c <= c1; ++c) {
        for (int id : buckets_[layer][std::size_t(r) * columns_ + c]) {
          const Item& item = items_[id];
          if (item.alive && item.layer == layer) visit(id, item);
        }
      }
    }
  }

  const Item& operator[](int id) const { return items_[id]; }
  int size() const { return int(items_.size()); }

 private:
  static constexpr Coord kBucket = 600;

  void span(const Rect& rect, int& c0, int& c1, int& r0, int& r1) const {
    auto clampc = [&](Coord x) { return std::clamp(int((x - area_.x0) / kBucket), 0, columns_ - 1); };
    auto clampr = [&](Coord y) { return std::clamp(int((y - area_.y0) / kBucket), 0, rows_ - 1); };
    c0 = clampc(rect.x0);
    c1 = clampc(rect.x1);
    r0 = clampr(rect.y0);
    r1 = clampr(rect.y1);
  }

  template <typename Each>
  void each_bucket(int layer, const Rect& rect, Each each) {
    int c0, c1, r0, r1;
    span(rect, c0, c1, r0, r1);
    for (int r = r0; r <= r1; ++r) {
      for (int c = c0; c <= c1; ++c) each(buckets_[layer][std::size_t(r) * columns_ + c]);
    }
  }

  Rect area_;
  Coord reach_;
  int columns_ = 0;
  int rows_ = 0;
  std::vector<Item> items_;
  std::vector<std::vector<std::vector<int>>> buckets_;
};

struct NetState {
  std::map<int, Rect> shapes;           // node id -> outline of the metal at that node
  std::set<int> routed;                 // node ids drawn by the router
  std::set<std::pair<int, int>> edges;  // node id pairs joined by a wire
  std::set<int> vias;                   // Metal1 node ids carrying a via
  std::vector<std::pair<int, Rect>> patches;  // (layer, rect) filling a gap between own shapes
  std::vector<int> items;
  std::vector<int> chosen;
};

class Router {
 public:
  explicit Router(const Problem& problem) : p_(problem), g_(problem.grid) {
    if (g_.nx <= 0 || g_.ny <= 0 || g_.x_pitch <= 0 || g_.y_pitch <= 0) {
      throw std::invalid_argument("router grid is empty");
    }
    const Rules& r = p_.rules;
    if (r.metal1_width <= 0 || r.metal1_space <= 0 || r.metal2_width <= 0 || r.metal2_space <= 0 ||
        r.via_size <= 0 || r.via_space <= 0) {
      throw std::invalid_argument("router rules are missing");
    }
    Rect area(g_.x(0), g_.y(0), g_.x(g_.nx - 1), g_.y(g_.ny - 1));
    for (const auto& f : p_.fixed) area = area.united(f.rect);
    Coord reach = std::max({r.metal1_space, r.metal2_space, r.via_space}) + 400;
    index_ = std::make_unique<Index>(area, reach);
    count_ = 2 * g_.nx * g_.ny;
    history_.assign(count_, 0);
    fixed_owner_.assign(count_, -1);
    anchor_shape_.resize(count_);

    for (const auto& f : p_.fixed) {
      if (f.net < 0 || f.net >= int(p_.nets.size())) throw std::invalid_argument("fixed metal names no net");
      if (f.layer != kMetal1 && f.layer != kMetal2) throw std::invalid_argument("fixed metal on an unknown layer");
      Item item;
      item.net = f.net;
      item.layer = f.layer;
      item.rect = f.rect;
      item.fixed = true;
      const auto& terminals = p_.nets[f.net].terminals;
      for (std::size_t t = 0; t < terminals.size() && item.terminal < 0; ++t) {
        for (const auto& a : terminals[t].anchors) {
          if (a.node.layer == f.layer && a.shape == f.rect) item.terminal = int(t);
        }
      }
      index_->add(item);
    }
    for (int n = 0; n < int(p_.nets.size()); ++n) {
      for (const auto& t : p_.nets[n].terminals) {
        if (t.anchors.empty() && t.options.empty()) {
          throw std::invalid_argument("net " + p_.nets[n].name + " has a terminal with no way in");
        }
        for (const auto& a : t.anchors) {
          int id = node_id(a.node);
          if (fixed_owner_[id] >= 0 && fixed_owner_[id] != n) {
            throw std::invalid_argument("grid node owned by nets " + p_.nets[fixed_owner_[id]].name + " and " +
                                        p_.nets[n].name);
          }
          fixed_owner_[id] = n;
          anchor_shape_[id] = anchor_shape_[id].empty() ? a.shape : anchor_shape_[id].united(a.shape);
        }
        for (const auto& o : t.options) node_id(o.node);
      }
    }
    state_.resize(p_.nets.size());
    metal2_factor_ = p_.costs.metal2_factor;
    via_ = p_.costs.via;
  }

  Result run() {
    Result result;
    result.nets.resize(p_.nets.size());
    std::vector<int> order = initial_order();
    std::set<int> pending(order.begin(), order.end());
    present_ = 400;
    int round = 0;
    std::set<int> clashing_nets, untidy_nets;
    for (; round < p_.costs.iterations; ++round) {
      for (int n : order) {
        if (!pending.count(n)) continue;
        rip_up(n);
        if (!route_net(n)) {
          result.failures.push_back("net " + p_.nets[n].name + " cannot be routed: no path exists");
          finish(result, round);
          return result;
        }
      }
      std::set<int> bad = conflicts();
      std::size_t clashing = bad.size();
      clashing_nets = bad;
      untidy_nets.clear();
      if (bad.empty()) {
        for (int n : order) {
          if (!tidy(n)) untidy_nets.insert(n);
        }
        bad = untidy_nets;
      }
      if (p_.costs.verbose) {
        std::fprintf(stderr, "round %d: %zu nets clash, %zu untidy:", round, clashing, bad.size() - clashing);
        for (int n : bad) std::fprintf(stderr, " %s", p_.nets[n].name.c_str());
        std::fprintf(stderr, "\n");
      }
      if (bad.empty()) {
        cleanup();
        result.ok = true;
        finish(result, round + 1);
        return result;
      }
      pending = bad;
      present_ = present_ * 3 / 2 + 200;
    }
    std::string after = " after " + std::to_string(p_.costs.iterations) + " rounds";
    for (int n : clashing_nets) {
      result.failures.push_back("net " + p_.nets[n].name + " still comes too close to another net" + after);
    }
    for (int n : untidy_nets) {
      result.failures.push_back("net " + p_.nets[n].name + " keeps a notch, neck or small piece of metal" + after);
    }
    if (result.failures.empty()) result.failures.push_back("routing did not settle" + after);
    finish(result, round);
    return result;
  }

 private:
  // nodes and shapes

  int node_id(const Node& node) const {
    if (node.layer < 0 || node.layer > 1 || node.i < 0 || node.i >= g_.nx || node.j < 0 || node.j >= g_.ny) {
      throw std::invalid_argument("terminal node outside the routing grid");
    }
    return (node.layer * g_.ny + node.j) * g_.nx + node.i;
  }
  int layer_of(int id) const { return id / (g_.nx * g_.ny); }
  int i_of(int id) const { return id % g_.nx; }
  int j_of(int id) const { return (id / g_.nx) % g_.ny; }
  Coord x_of(int id) const { return g_.x(i_of(id)); }
  Coord y_of(int id) const { return g_.y(j_of(id)); }

  Rect square(int id) const {
    Coord half = (layer_of(id) == kMetal1 ? p_.rules.metal1_width : p_.rules.metal2_width) / 2;
    return Rect(x_of(id) - half, y_of(id) - half, x_of(id) + half, y_of(id) + half);
  }
  Rect via_pad(int id) const {
    const Rules& r = p_.rules;
    Coord half = r.via_size / 2;
    Coord x = x_of(id), y = y_of(id);
    if (layer_of(id) == kMetal1) {
      return Rect(x - half - r.via_metal1_side, y - half - r.via_metal1_end, x + half + r.via_metal1_side,
                  y + half + r.via_metal1_end);
    }
    return Rect(x - half - r.via_metal2_end, y - half - r.via_metal2_side, x + half + r.via_metal2_end,
                y + half + r.via_metal2_side);
  }
  Rect cut(int id) const {
    Coord half = p_.rules.via_size / 2;
    return Rect(x_of(id) - half, y_of(id) - half, x_of(id) + half, y_of(id) + half);
  }
  Coord space(int layer) const {
    return layer == kMetal1 ? p_.rules.metal1_space : layer == kMetal2 ? p_.rules.metal2_space : p_.rules.via_space;
  }
  Rect segment(int a, int b) const {
    Coord half = (layer_of(a) == kMetal1 ? p_.rules.metal1_width : p_.rules.metal2_width) / 2;
    return Rect(std::min(x_of(a), x_of(b)) - half, std::min(y_of(a), y_of(b)) - half,
                std::max(x_of(a), x_of(b)) + half, std::max(y_of(a), y_of(b)) + half);
  }

  bool kept_out(int id) const {
    if (layer_of(id) != kMetal2) return false;
    Rect pad = via_pad(id);
    for (const auto& zone : p_.metal2_keepout) {
      if (zone.overlaps(pad)) return true;
    }
    return false;
  }

  // cost of drawing rect for net on layer: kBlocked against fixed metal of another net,
  // otherwise the present-congestion price for each other net it comes too close to
  long long clash(int net, int layer, const Rect& rect, int self_node = -1) const {
    long long others = 0;
    int seen[8];
    int count = 0;
    Coord limit = space(layer);
    bool blocked = false;
    index_->near(layer, rect, [&](int, const Item& item) {
      if (blocked) return;
      bool same = item.net == net;
      if (layer == kCut) {
        // cuts keep their distance within a net too, except the cut itself
        if (same && item.node == self_node) return;
        if (geo::gap(rect, item.rect) < limit) {
          if (same || item.fixed || settled_) {
            blocked = true;
            return;
          }
        } else {
          return;
        }
      } else {
        if (same) return;
        if (geo::gap(rect, item.rect) >= limit) return;
        if (item.fixed || settled_) {
          blocked = true;
          return;
        }
      }
      for (int k = 0; k < count; ++k) {
        if (seen[k] == item.net) return;
      }
      if (count < 8) seen[count++] = item.net;
      ++others;
    });
    if (blocked) return kBlocked;
    return others * present_;
  }

  // the cost of entering a node, less the near-miss charge, which alone depends on the step
  long long enter_base(int net, int id) const {
    int owner = fixed_owner_[id];
    if (owner >= 0) return owner == net ? 0 : kBlocked;
    if (kept_out(id)) return kBlocked;
    long long c = clash(net, layer_of(id), square(id));
    if (c >= kBlocked) return kBlocked;
    return settled_ ? c : c + history_[id];
  }

  // the same node or a neighbour in the same layer
  static bool beside(int a, int b, int nx) {
    if (a == b) return true;
    int ia = a % nx, ib = b % nx;
    int d = std::abs(a - b);
    return (d == 1 && std::abs(ia - ib) == 1) || d == nx;
  }

  // metal of its own net within the spacing of a node but not touching it, which near_miss() examines
  bool own_metal_near(int net, int id) const {
    Rect shape = square(id);
    Coord limit = space(layer_of(id));
    bool found = false;
    index_->near(layer_of(id), shape, [&](int, const Item& item) {
      if (found || item.net != net) return;
      Coord gap = geo::gap(shape, item.rect);
      found = gap != 0 && gap < limit;
    });
    return found;
  }

  // metal of its own net that a new node would pass closer than the spacing without joining:
  // the deck sees a notch there, which tidy() would have to mend, so such steps cost extra
  long long near_miss(int net, int id, const Rect& shape, int from) const {
    int layer = layer_of(id);
    Coord limit = space(layer);
    int nx = g_.nx;
    auto joined = [&](int other) {
      return other >= 0 && (beside(other, id, nx) || (from >= 0 && (beside(other, from, nx))));
    };
    bool miss = false;
    Rect before = from >= 0 && layer_of(from) == layer ? square(from) : Rect();
    index_->near(layer, shape, [&](int, const Item& item) {
      if (miss || item.net != net) return;
      Coord gap = geo::gap(shape, item.rect);
      if (gap == 0 || gap >= limit) return;
      // the step comes from metal that touches this piece, so the corner between is filled
      if (!before.empty() && geo::gap(before, item.rect) == 0) return;
      if (item.fixed) {
        // metal of a terminal not yet reached is where the path is heading
        if (item.terminal >= 0 && !joined_[item.terminal]) return;
        // a strip or rail of the net is joined when a neighbouring node lies on it
        for (int other : {id, from, id - 1, id + 1, id - nx, id + nx}) {
          if (other < 0 || other >= count_ || layer_of(other) != layer) continue;
          if (fixed_owner_[other] == net && !geo::gap(square(other), item.rect)) return;
        }
        miss = true;
        return;
      }
      if (!joined(item.node)) miss = true;
    });
    return miss ? 3000 : 0;
  }

  long long via_cost(int net, int m1, int m2) const {
    if (kept_out(m2)) return kBlocked;
    long long a = clash(net, kMetal1, via_pad(m1));
    if (a >= kBlocked) return kBlocked;
    long long b = clash(net, kMetal2, via_pad(m2));
    if (b >= kBlocked) return kBlocked;
    long long c = clash(net, kCut, cut(m1), m1);
    if (c >= kBlocked) return kBlocked;
    return via_ + a + b + c;
  }

  long long option_cost(int net, const Option& option) const {
    int id = node_id(option.node);
    int owner = fixed_owner_[id];
    if (owner >= 0 && owner != net) return kBlocked;
    Rect shape = option.shape.empty() ? square(id) : option.shape.united(square(id));
    long long c = clash(net, option.node.layer, shape);
    if (c >= kBlocked) return kBlocked;
    return settled_ ? c : c + history_[id];
  }

  // bookkeeping of a net's metal

  void add_item(int net, int layer, const Rect& rect, int node) {
    Item item;
    item.net = net;
    item.layer = layer;
    item.rect = rect;
    item.node = node;
    state_[net].items.push_back(index_->add(item));
  }

  void add_node(int net, int id, const Rect& shape) {
    NetState& s = state_[net];
    auto found = s.shapes.find(id);
    if (found == s.shapes.end()) {
      s.shapes[id] = shape;
    } else {
      found->second = found->second.united(shape);
    }
    add_item(net, layer_of(id), shape, id);
  }

  void add_route_node(int net, int id) {
    NetState& s = state_[net];
    if (fixed_owner_[id] == net || s.routed.count(id)) return;
    s.routed.insert(id);
    add_node(net, id, square(id));
  }

  void add_via(int net, int m1) {
    NetState& s = state_[net];
    if (s.vias.count(m1)) return;
    int m2 = m1 + g_.nx * g_.ny;
    s.vias.insert(m1);
    add_route_node(net, m1);
    add_route_node(net, m2);
    add_node(net, m1, via_pad(m1));
    add_node(net, m2, via_pad(m2));
    add_item(net, kCut, cut(m1), m1);
  }

  void take_option(int net, int terminal, int index) {
    const Option& option = p_.nets[net].terminals[terminal].options[index];
    int id = node_id(option.node);
    NetState& s = state_[net];
    s.chosen[terminal] = index;
    if (fixed_owner_[id] != net) s.routed.insert(id);
    add_node(net, id, option.shape.empty() ? square(id) : option.shape.united(square(id)));
  }

  void rip_up(int net) {
    NetState& s = state_[net];
    for (int id : s.items) index_->remove(id);
    s = NetState();
    s.chosen.assign(p_.nets[net].terminals.size(), -1);
  }

  // one net: grow a tree from its first terminal to the nearest unjoined one until all are in

  bool route_net(int net) {
    const Net& spec = p_.nets[net];
    NetState& s = state_[net];
    s.chosen.assign(spec.terminals.size(), -1);
    joined_.assign(spec.terminals.size(), false);
    std::vector<bool>& joined = joined_;
    std::set<int> tree;
    for (std::size_t t = 0; t < spec.terminals.size(); ++t) {
      for (const auto& a : spec.terminals[t].anchors) add_anchor(net, node_id(a.node));
    }
    if (spec.terminals.size() <= 1) return true;

    auto join = [&](int t) {
      joined[t] = true;
      for (const auto& a : spec.terminals[t].anchors) tree.insert(node_id(a.node));
    };

    // start from the first terminal with fixed metal, or from any option of the first
    int start = -1;
    for (std::size_t t = 0; t < spec.terminals.size(); ++t) {
      if (!spec.terminals[t].anchors.empty()) {
        start = int(t);
        break;
      }
    }
    if (start >= 0) {
      join(start);
    } else {
      start = 0;
      joined[0] = true;
    }

    while (true) {
      int left = 0;
      for (bool j : joined) left += j ? 0 : 1;
      if (left == 0) break;

      // targets: every node of every unjoined terminal
      std::map<int, std::pair<int, int>> targets;  // node -> (terminal, option or -1)
      for (std::size_t t = 0; t < spec.terminals.size(); ++t) {
        if (joined[t]) continue;
        for (const auto& a : spec.terminals[t].anchors) targets[node_id(a.node)] = {int(t), -1};
        for (std::size_t o = 0; o < spec.terminals[t].options.size(); ++o) {
          int id = node_id(spec.terminals[t].options[o].node);
          if (!targets.count(id)) targets[id] = {int(t), int(o)};
        }
      }

      std::vector<std::pair<int, long long>> seeds;
      std::map<int, std::pair<int, int>> seed_option;  // node -> (terminal, option)
      auto offer = [&](int t) {
        const Terminal& term = spec.terminals[t];
        for (std::size_t o = 0; o < term.options.size(); ++o) {
          int id = node_id(term.options[o].node);
          if (tree.count(id) || seed_option.count(id)) continue;
          long long c = option_cost(net, term.options[o]);
          if (c >= kBlocked) continue;
          seeds.push_back({id, c});
          seed_option[id] = {t, int(o)};
        }
      };
      if (tree.empty()) {
        offer(start);
      } else {
        for (int id : tree) seeds.push_back({id, 0});
        for (std::size_t t = 0; t < spec.terminals.size(); ++t) {
          if (joined[t] && spec.terminals[t].reusable) offer(int(t));
        }
      }
      if (seeds.empty()) return false;

      std::vector<int> path;
      if (!search(net, seeds, targets, path)) return false;

      // draw the path
      auto seeded = seed_option.find(path.front());
      if (seeded != seed_option.end()) take_option(net, seeded->second.first, seeded->second.second);
      for (std::size_t k = 0; k < path.size(); ++k) {
        int id = path[k];
        add_route_node(net, id);
        if (k > 0) {
          int before = path[k - 1];
          if (layer_of(before) == layer_of(id)) {
            s.edges.insert({std::min(before, id), std::max(before, id)});
          } else {
            add_via(net, std::min(before, id));
          }
        }
        tree.insert(id);
      }
      auto [terminal, option] = targets.at(path.back());
      if (option >= 0) take_option(net, terminal, option);
      join(terminal);
    }
    return true;
  }

  void add_anchor(int net, int id) {
    NetState& s = state_[net];
    if (s.shapes.count(id)) return;
    s.shapes[id] = anchor_shape_[id].empty() ? square(id) : anchor_shape_[id];
  }

  // cheapest path from any seed to any target; a state is a node and the way it was entered
  // (0 from a seed or a via, 1 along x, 2 along y), so that every bend can be charged
  bool search(int net, const std::vector<std::pair<int, long long>>& seeds,
              const std::map<int, std::pair<int, int>>& targets, std::vector<int>& path) {
    std::vector<long long> best(3 * count_, kBlocked);
    std::vector<int> from(3 * count_, -1);
    using Entry = std::pair<long long, int>;
    std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
    for (auto [id, c] : seeds) {
      if (c < best[3 * id]) {
        best[3 * id] = c;
        open.push({c, 3 * id});
      }
    }
    const Net& spec = p_.nets[net];
    long long step_x = g_.x_pitch * p_.costs.step;
    long long step_y = g_.y_pitch * p_.costs.step;
    int plane = g_.nx * g_.ny;
    int reached = -1;

    // nothing is drawn during a search, so the clash and history part of a node's cost, an
    // option's cost, a via's cost and whether a node has its own net's metal close by are
    // worked out once and kept
    constexpr long long kUnknown = -1;
    std::vector<long long> entry(count_, kUnknown), offered(count_, kUnknown);
    std::vector<long long> via(plane, kUnknown);
    std::vector<signed char> crowded(count_, -1);
    auto enter_cost = [&](int id, int from) {
      long long& base = entry[id];
      if (base == kUnknown) base = enter_base(net, id);
      if (base >= kBlocked || fixed_owner_[id] == net) return base;
      if (crowded[id] < 0) crowded[id] = own_metal_near(net, id);
      return crowded[id] ? base + near_miss(net, id, square(id), from) : base;
    };
    while (!open.empty()) {
      auto [c, state] = open.top();
      open.pop();
      if (c != best[state]) continue;
      int id = state / 3, way = state % 3;
      if (targets.count(id)) {
        reached = state;
        break;
      }
      int layer = layer_of(id), i = i_of(id), j = j_of(id);
      long long factor = layer == kMetal2 ? metal2_factor_ : 1;
      auto relax = [&](int next, int next_way, long long move) {
        if (move >= kBlocked) return;
        long long total = c + move;
        if (way != 0 && next_way != 0 && way != next_way) total += p_.costs.bend;
        int to = 3 * next + next_way;
        if (total < best[to]) {
          best[to] = total;
          from[to] = state;
          open.push({total, to});
        }
      };
      auto step = [&](int ni, int nj, int next_way, long long length) {
        if (ni < 0 || ni >= g_.nx || nj < 0 || nj >= g_.ny) return;
        int next = (layer * g_.ny + nj) * g_.nx + ni;
        long long enter;
        auto target = targets.find(next);
        if (target != targets.end() && target->second.second >= 0) {
          long long& option = offered[next];
          if (option == kUnknown) {
            option = option_cost(net, spec.terminals[target->second.first].options[target->second.second]);
          }
          enter = option;
        } else {
          enter = enter_cost(next, id);
        }
        if (enter >= kBlocked) return;
        relax(next, next_way, length * factor + enter);
      };
      step(i - 1, j, 1, step_x);
      step(i + 1, j, 1, step_x);
      step(i, j - 1, 2, step_y);
      step(i, j + 1, 2, step_y);
      int other = layer == kMetal1 ? id + plane : id - plane;
      int m1 = std::min(id, other), m2 = std::max(id, other);
      long long enter = enter_cost(other, -1);
      if (enter < kBlocked) {
        long long& v = via[m1];
        if (v == kUnknown) v = via_cost(net, m1, m2);
        if (v < kBlocked) relax(other, 0, v + enter);
      }
    }
    if (reached < 0) return false;
    path.clear();
    for (int at = reached; at >= 0; at = from[at]) path.push_back(at / 3);
    std::reverse(path.begin(), path.end());
    return true;
  }

  // nets that come closer to another routed net than the spacing allows; their nodes gain history
  std::set<int> conflicts() {
    std::set<int> bad;
    for (int id = 0; id < index_->size(); ++id) {
      const Item& a = (*index_)[id];
      if (!a.alive || a.fixed) continue;
      Coord limit = space(a.layer);
      index_->near(a.layer, a.rect, [&](int other, const Item& b) {
        if (other == id || b.net == a.net) return;
        if (geo::gap(a.rect, b.rect) >= limit) return;
        if (p_.costs.verbose && !bad.count(a.net)) {
          std::fprintf(stderr, "  %s %d %d %d %d on %d meets %s %d %d %d %d\n", p_.nets[a.net].name.c_str(), a.rect.x0,
                       a.rect.y0, a.rect.x1, a.rect.y1, a.layer, p_.nets[b.net].name.c_str(), b.rect.x0, b.rect.y0,
                       b.rect.x1, b.rect.y1);
        }
        bad.insert(a.net);
        if (!b.fixed) bad.insert(b.net);
        if (a.node >= 0) history_[a.node] += 300;
        if (b.node >= 0 && !b.fixed) history_[b.node] += 300;
      });
    }
    return bad;
  }

  // the metal a net draws on one layer: its items, the wires between its nodes and its fixed shapes
  std::vector<Rect> drawn(int net, int layer) const {
    const NetState& s = state_[net];
    std::vector<Rect> out;
    for (int id : s.items) {
      const Item& item = (*index_)[id];
      if (item.alive && item.layer == layer) out.push_back(item.rect);
    }
    for (const auto& [a, b] : s.edges) {
      if (layer_of(a) == layer) out.push_back(segment(a, b));
    }
    for (const auto& f : p_.fixed) {
      if (f.net == net && f.layer == layer) out.push_back(f.rect);
    }
    return out;
  }

  // a net's own metal must keep the spacing to itself and the width everywhere, as the deck
  // measures them on the merged shapes; each offence is mended with whole grid nodes
  bool tidy(int net) {
    // cuts of one net keep their spacing too; a path that dips to Metal2 and straight back can break it
    const NetState& own = state_[net];
    for (int a : own.vias) {
      for (int b : own.vias) {
        if (a < b && geo::gap(cut(a), cut(b)) < p_.rules.via_space) {
          history_[a] += 600;
          history_[b] += 600;
          return false;
        }
      }
    }
    for (int pass = 0; pass < 32; ++pass) {
      join_neighbours(net);
      bool changed = false;
      for (int layer : {int(kMetal1), int(kMetal2)}) {
        std::vector<Offence> found = offences(drawn(net, layer), space(layer), width(layer));
        if (found.empty()) continue;
        if (!mend(net, layer, found)) return false;
        changed = true;
        break;
      }
      if (!changed) return grow(net);
    }
    if (p_.costs.verbose) std::fprintf(stderr, "  %s: offences keep coming\n", p_.nets[net].name.c_str());
    return false;
  }

  Coord width(int layer) const { return layer == kMetal1 ? p_.rules.metal1_width : p_.rules.metal2_width; }

  void join_neighbours(int net) {
    NetState& s = state_[net];
    for (const auto& [id, shape] : s.shapes) {
      int i = i_of(id), j = j_of(id), layer = layer_of(id);
      for (auto [di, dj] : {std::pair{1, 0}, std::pair{0, 1}}) {
        int ni = i + di, nj = j + dj;
        if (ni >= g_.nx || nj >= g_.ny) continue;
        int next = (layer * g_.ny + nj) * g_.nx + ni;
        if (s.shapes.count(next)) s.edges.insert({id, next});
      }
    }
  }

  // grid nodes whose wire squares reach or touch a rectangle
  std::vector<int> nodes_over(int layer, const Rect& region) const {
    std::vector<int> out;
    for (int j = 0; j < g_.ny; ++j) {
      for (int i = 0; i < g_.nx; ++i) {
        int id = (layer * g_.ny + j) * g_.nx + i;
        if (geo::gap(square(id), region) == 0) out.push_back(id);
      }
    }
    return out;
  }

  bool free_for(int net, int id) const {
    int owner = fixed_owner_[id];
    return !((owner >= 0 && owner != net) || kept_out(id) || clash(net, layer_of(id), square(id)) != 0);
  }

  // the metal with some nodes added, wires to their neighbours included
  std::vector<Rect> with_nodes(int net, int layer, const std::vector<int>& added) const {
    const NetState& s = state_[net];
    std::vector<Rect> trial = drawn(net, layer);
    std::set<int> present(added.begin(), added.end());
    for (const auto& [id, shape] : s.shapes) {
      if (layer_of(id) == layer) present.insert(id);
    }
    for (int id : added) {
      trial.push_back(square(id));
      for (int other : {id - 1, id + 1, id - g_.nx, id + g_.nx}) {
        if (present.count(other) && beside(other, id, g_.nx)) trial.push_back(segment(id, other));
      }
    }
    return trial;
  }

  // tries the smallest sets of free nodes around the first offence; keeps a set that leaves fewer
  bool mend(int net, int layer, const std::vector<Offence>& found) {
    NetState& s = state_[net];
    const Offence& first = found.front();
    Rect reach = first.region.grown(std::max(g_.x_pitch, g_.y_pitch));
    std::vector<int> around;
    for (int id : nodes_over(layer, reach)) {
      if (!s.shapes.count(id)) around.push_back(id);
    }
    std::vector<std::vector<int>> choices;
    for (int id : around) {
      if (geo::gap(square(id), first.region) == 0) choices.push_back({id});
    }
    std::map<int, std::vector<int>> columns, rows;
    for (int id : around) {
      if (geo::gap(square(id), first.region.grown(g_.x_pitch)) > 0) continue;
      columns[i_of(id)].push_back(id);
      rows[j_of(id)].push_back(id);
    }
    for (const auto& [i, ids] : columns) choices.push_back(ids);
    for (const auto& [j, ids] : rows) choices.push_back(ids);
    for (std::size_t a = 0; a < around.size(); ++a) {
      for (std::size_t b = a + 1; b < around.size(); ++b) choices.push_back({around[a], around[b]});
    }
    std::size_t before = found.size();
    for (const auto& choice : choices) {
      bool free = true;
      for (int id : choice) free = free && free_for(net, id);
      if (!free) continue;
      std::vector<Offence> left = offences(with_nodes(net, layer, choice), space(layer), width(layer));
      bool same = false;
      for (const auto& o : left) same = same || (o.region == first.region);
      if (same || left.size() >= before) continue;
      for (int id : choice) {
        s.routed.insert(id);
        add_node(net, id, square(id));
      }
      join_neighbours(net);
      return true;
    }
    // last, the gap itself, where that leaves no neck and meets no other net
    if (!first.region.empty() && clash(net, layer, first.region) == 0) {
      std::vector<Rect> trial = drawn(net, layer);
      trial.push_back(first.region);
      std::vector<Offence> left = offences(trial, space(layer), width(layer));
      if (left.size() < before) {
        s.patches.push_back({layer, first.region});
        add_item(net, layer, first.region, -1);
        return true;
      }
    }
    for (int id : nodes_over(layer, first.region)) history_[id] += 600;
    if (p_.costs.verbose) {
      std::fprintf(stderr, "  %s: cannot mend %s at %d %d %d %d on layer %d\n", p_.nets[net].name.c_str(),
                   first.notch ? "notch" : "neck", first.region.x0, first.region.y0, first.region.x1,
                   first.region.y1, layer);
    }
    return false;
  }

  // pieces of one layer below the minimum area get longer along a free direction
  bool grow(int net) {
    for (int layer : {int(kMetal1), int(kMetal2)}) {
      long long least = layer == kMetal1 ? p_.rules.metal1_area : p_.rules.metal2_area;
      if (least <= 0) continue;
      for (int round = 0; round < 16; ++round) {
        std::vector<geo::Region> pieces = geo::Merged(drawn(net, layer)).regions();
        bool small = false;
        for (const auto& piece : pieces) {
          if (piece.area >= least) continue;
          small = true;
          if (!lengthen(net, layer, piece, least)) {
            if (p_.costs.verbose) {
              std::fprintf(stderr, "  %s: piece of %lld nm2 at %d %d %d %d on layer %d cannot grow\n",
                           p_.nets[net].name.c_str(), piece.area, piece.box.x0, piece.box.y0, piece.box.x1,
                           piece.box.y1, layer);
            }
            return false;
          }
          break;
        }
        if (!small) break;
      }
    }
    return true;
  }

  bool lengthen(int net, int layer, const geo::Region& piece, long long least) {
    NetState& s = state_[net];
    const Rect& bounds = piece.box;
    std::vector<int> starts;
    for (const auto& [id, shape] : s.shapes) {
      if (layer_of(id) == layer && bounds.contains(square(id))) starts.push_back(id);
    }
    for (int start : starts) {
      for (auto [di, dj] : {std::pair{0, 1}, std::pair{0, -1}, std::pair{1, 0}, std::pair{-1, 0}}) {
        std::vector<Rect> extra;
        int i = i_of(start), j = j_of(start), before = start;
        for (int k = 0; k < 8; ++k) {
          i += di;
          j += dj;
          if (i < 0 || i >= g_.nx || j < 0 || j >= g_.ny) break;
          int id = (layer * g_.ny + j) * g_.nx + i;
          if (s.shapes.count(id) || !free_for(net, id)) break;
          extra.push_back(square(id));
          extra.push_back(segment(before, id));
          before = id;
          // the grown piece, measured alone
          std::vector<Rect> trial = extra;
          for (const auto& r : drawn(net, layer)) {
            if (geo::gap(r, bounds) == 0 && (r.overlaps(bounds) || bounds.contains(r))) trial.push_back(r);
          }
          if (geo::Merged(trial).area() < least) continue;
          // the run must not pass close to other pieces of its own net
          for (const auto& r : extra) {
            for (const auto& other : drawn(net, layer)) {
              Coord gap = geo::gap(r, other);
              if (gap > 0 && gap < space(layer) && !bounds.overlaps(other)) return false;
            }
          }
          int at = start;
          for (int step = 0; step <= k; ++step) {
            at = (layer * g_.ny + (j_of(start) + dj * (step + 1))) * g_.nx + (i_of(start) + di * (step + 1));
            s.routed.insert(at);
            add_node(net, at, square(at));
          }
          join_neighbours(net);
          return true;
        }
      }
    }
    return false;
  }

  // Metal2 back onto Metal1

  struct Saved {
    NetState state;
    std::vector<Item> items;
  };

  Saved save(int net) const {
    Saved saved{state_[net], {}};
    for (int id : state_[net].items) {
      if ((*index_)[id].alive) saved.items.push_back((*index_)[id]);
    }
    return saved;
  }

  void restore(int net, const Saved& saved) {
    rip_up(net);
    NetState& s = state_[net];
    s = saved.state;
    s.items.clear();
    for (const Item& item : saved.items) s.items.push_back(index_->add(item));
  }

  long long metal2_area(int net) const { return geo::Merged(drawn(net, kMetal2)).area(); }

  // true when some metal of the net comes closer to another net than the spacing
  bool meets_other(int net) const {
    bool found = false;
    for (int id : state_[net].items) {
      const Item& a = (*index_)[id];
      if (found || !a.alive) continue;
      Coord limit = space(a.layer);
      index_->near(a.layer, a.rect, [&](int, const Item& b) {
        if (b.net != net && geo::gap(a.rect, b.rect) < limit) found = true;
      });
    }
    return found;
  }

  // once the negotiation has settled, each net with Metal2, the most first, is routed again
  // around all other nets at the dearer Metal2 price; the new route stays only if it is
  // clean and has less Metal2
  void cleanup() {
    settled_ = true;
    metal2_factor_ = p_.costs.cleanup_metal2_factor;
    via_ = p_.costs.cleanup_via;
    for (int pass = 0; pass < p_.costs.cleanup_passes; ++pass) {
      std::vector<std::pair<long long, int>> order;
      for (int n = 0; n < int(p_.nets.size()); ++n) {
        long long area = metal2_area(n);
        if (area > 0) order.push_back({-area, n});
      }
      std::sort(order.begin(), order.end());
      bool moved = false;
      for (auto [minus, net] : order) {
        Saved saved = save(net);
        rip_up(net);
        bool better = route_net(net) && tidy(net) && !meets_other(net) && metal2_area(net) < -minus;
        if (!better) restore(net, saved);
        if (p_.costs.verbose) {
          std::fprintf(stderr, "cleanup %d: %s had %lld nm2 of Metal2, %s\n", pass, p_.nets[net].name.c_str(), -minus,
                       better ? "now less" : "kept");
        }
        moved = moved || better;
      }
      if (!moved) break;
    }
    settled_ = false;
    metal2_factor_ = p_.costs.metal2_factor;
    via_ = p_.costs.via;
  }

  // results

  std::vector<int> initial_order() const {
    std::vector<int> order;
    for (int n = 0; n < int(p_.nets.size()); ++n) order.push_back(n);
    // nets with fewer ways in go first
    std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return freedom(a) < freedom(b); });
    return order;
  }

  std::size_t freedom(int net) const {
    std::size_t total = 0;
    for (const auto& t : p_.nets[net].terminals) total += t.anchors.size() + t.options.size();
    return total;
  }

  void finish(Result& result, int rounds) {
    result.iterations = rounds;
    for (int n = 0; n < int(p_.nets.size()); ++n) {
      const NetState& s = state_[n];
      NetResult& out = result.nets[n];
      out.chosen = s.chosen;
      if (out.chosen.size() != p_.nets[n].terminals.size()) out.chosen.assign(p_.nets[n].terminals.size(), -1);
      for (int id : s.items) {
        const Item& item = (*index_)[id];
        if (!item.alive) continue;
        if (item.layer == kCut) {
          out.vias.push_back(item.rect);
        } else {
          (item.layer == kMetal1 ? out.metal1 : out.metal2).push_back(item.rect);
        }
      }
      for (const auto& [a, b] : s.edges) {
        bool both_fixed = fixed_owner_[a] == n && fixed_owner_[b] == n && !s.routed.count(a) && !s.routed.count(b);
        if (both_fixed) continue;
        (layer_of(a) == kMetal1 ? out.metal1 : out.metal2).push_back(segment(a, b));
      }
    }
  }

  const Problem& p_;
  const Grid& g_;
  std::unique_ptr<Index> index_;
  int count_ = 0;
  long long present_ = 400;
  std::vector<long long> history_;
  std::vector<int> fixed_owner_;
  std::vector<Rect> anchor_shape_;
  std::vector<NetState> state_;
  std::vector<bool> joined_;  // terminals of the net being routed that the tree has reached
  long long metal2_factor_ = 1;
  long long via_ = 0;
  // after the negotiation, another net's metal blocks instead of costing, and history is left out
  bool settled_ = false;
};

}  // namespace

Result route(const Problem& problem) {
  Router router(problem);
  return router.run();
}

}  // namespace route
