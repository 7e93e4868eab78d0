#include <algorithm>
#include <cmath>
#include <cstdint>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "placer.h"

namespace place {

namespace {

bool power(const std::string& net) { return net == "VDD" || net == "VSS"; }

constexpr int kTracks = 5;
constexpr long long kCrowding = 1500;
constexpr long long kSplitGate = 2000;

// a fixed generator, so that every platform draws the same moves
class Draw {
 public:
  explicit Draw(std::uint64_t seed) : state_(seed) {}
  std::uint64_t next() {
    std::uint64_t z = (state_ += 0x9E3779B97F4A7C15ULL);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
    return z ^ (z >> 31);
  }
  int below(int count) { return int(next() % std::uint64_t(count)); }
  double unit() { return double(next() >> 11) / double(1ULL << 53); }

 private:
  std::uint64_t state_;
};

struct Slot2 {
  int n = -1;
  int p = -1;
  bool fixed = false;  // a pair that must stay together
};

using Order = std::vector<Slot2>;

std::string key(const Order& order, const netlist::Subckt& circuit) {
  auto text = [&](const Order& o) {
    std::string out;
    for (const auto& c : o) {
      out += (c.n >= 0 ? circuit.devices[c.n].name : "-") + "/" + (c.p >= 0 ? circuit.devices[c.p].name : "-") + " ";
    }
    return out;
  };
  Order mirrored(order.rbegin(), order.rend());
  return std::min(text(order), text(mirrored));
}

Recipe with_columns(const Recipe& recipe, const Order& order, const netlist::Subckt& circuit) {
  Recipe r = recipe;
  r.columns.clear();
  for (const auto& c : order) {
    r.columns.push_back({c.n >= 0 ? circuit.devices[c.n].name : "", c.p >= 0 ? circuit.devices[c.p].name : ""});
  }
  return r;
}

int find_device(const netlist::Subckt& circuit, const std::string& name, netlist::Kind kind) {
  for (std::size_t k = 0; k < circuit.devices.size(); ++k) {
    if (circuit.devices[k].name != name) continue;
    if (circuit.devices[k].kind != kind) {
      throw RecipeError("recipe pairs " + name + " in the " + (kind == netlist::Kind::nmos ? "nMOS" : "pMOS") +
                        " row");
    }
    return int(k);
  }
  throw RecipeError("recipe names device " + name + ", which " + circuit.name + " does not have");
}

// forced pairs, then an nMOS and a pMOS on the same gate net, then every other device alone
Order start(const netlist::Subckt& circuit, const Recipe& recipe) {
  std::vector<bool> used(circuit.devices.size(), false);
  Order order;
  for (const auto& pair : recipe.pairs) {
    int n = pair.n.empty() ? -1 : find_device(circuit, pair.n, netlist::Kind::nmos);
    int p = pair.p.empty() ? -1 : find_device(circuit, pair.p, netlist::Kind::pmos);
    if (n < 0 || p < 0) throw RecipeError("a recipe pair needs an nMOS and a pMOS device");
    if (used[n] || used[p]) throw RecipeError("device " + (used[n] ? pair.n : pair.p) + " is in two recipe pairs");
    used[n] = used[p] = true;
    order.push_back({n, p, true});
  }
  // an inverter: one gate and one output net
  const auto& devices = circuit.devices;
  auto output = [](const netlist::Device& d) { return power(d.source) ? d.drain : power(d.drain) ? d.source : ""; };
  for (std::size_t a = 0; a < devices.size(); ++a) {
    if (used[a] || devices[a].kind != netlist::Kind::nmos || output(devices[a]).empty()) continue;
    for (std::size_t b = 0; b < devices.size(); ++b) {
      if (used[b] || devices[b].kind != netlist::Kind::pmos) continue;
      if (devices[b].gate != devices[a].gate || output(devices[b]) != output(devices[a])) continue;
      used[a] = used[b] = true;
      order.push_back({int(a), int(b), true});
      break;
    }
  }
  for (std::size_t a = 0; a < devices.size(); ++a) {
    if (used[a]) continue;
    Slot2 alone;
    (devices[a].kind == netlist::Kind::nmos ? alone.n : alone.p) = int(a);
    order.push_back(alone);
  }
  return order;
}

// one random change of the order; false when the drawn change does not apply
bool mutate(Order& order, Draw& draw) {
  int count = int(order.size());
  int kind = draw.below(5);
  int i = draw.below(count), j = draw.below(count);
  switch (kind) {
    case 0:
      if (i == j) return false;
      std::swap(order[i], order[j]);
      return true;
    case 1: {
      if (i == j) return false;
      Slot2 moved = order[i];
      order.erase(order.begin() + i);
      order.insert(order.begin() + j, moved);
      return true;
    }
    case 2:
      if (i == j) return false;
      std::reverse(order.begin() + std::min(i, j), order.begin() + std::max(i, j) + 1);
      return true;
    case 3: {
      // a lone nMOS and a lone pMOS share a column
      if (i == j || order[i].fixed || order[j].fixed) return false;
      Slot2& a = order[i];
      Slot2& b = order[j];
      if (a.n >= 0 && a.p < 0 && b.p >= 0 && b.n < 0) {
        a.p = b.p;
      } else if (a.p >= 0 && a.n < 0 && b.n >= 0 && b.p < 0) {
        a.n = b.n;
      } else {
        return false;
      }
      order.erase(order.begin() + j);
      return true;
    }
    default: {
      Slot2& a = order[i];
      if (a.fixed || a.n < 0 || a.p < 0) return false;
      Slot2 upper{-1, a.p, false};
      a.p = -1;
      order.insert(order.begin() + i + (draw.below(2)), upper);
      return true;
    }
  }
}

}  // namespace

long long placement_cost(const Placement& placement, const Recipe& recipe, int* breaks) {
  std::map<std::string, std::pair<Coord, Coord>> span;
  auto add = [&](const std::string& net, Coord x) {
    if (power(net)) return;
    auto found = span.find(net);
    if (found == span.end()) {
      span[net] = {x, x};
    } else {
      found->second.first = std::min(found->second.first, x);
      found->second.second = std::max(found->second.second, x);
    }
  };
  for (const auto& s : placement.slots) {
    if (s.contacted) add(s.net, s.x);
  }
  for (const auto& g : placement.gates) add(g.net, g.x);

  std::set<std::string> short_nets(recipe.short_nets.begin(), recipe.short_nets.end());
  long long cost = 4LL * placement.width;
  for (const auto& [net, range] : span) cost += (short_nets.count(net) ? 3 : 1) * (range.second - range.first);

  // a column with two gate nets takes two gate contacts between the rows
  for (const auto& column : placement.columns) {
    if (column.n >= 0 && column.p >= 0 &&
        placement.fingers[column.n].device->gate != placement.fingers[column.p].device->gate) {
      cost += kSplitGate;
    }
  }

  // nets passing each slot: past a few, the wires have no tracks left between the rows
  std::vector<Coord> cuts;
  for (const auto& s : placement.slots) cuts.push_back(s.x);
  std::sort(cuts.begin(), cuts.end());
  cuts.erase(std::unique(cuts.begin(), cuts.end()), cuts.end());
  for (Coord x : cuts) {
    int passing = 0;
    for (const auto& [net, range] : span) passing += range.first < x && x < range.second ? 1 : 0;
    cost += kCrowding * std::max(0, passing - kTracks);
  }

  if (breaks) {
    *breaks = 0;
    for (std::size_t c = 1; c < placement.columns.size(); ++c) {
      for (int row = 0; row < 2; ++row) {
        int a = row == kN ? placement.columns[c - 1].n : placement.columns[c - 1].p;
        int b = row == kN ? placement.columns[c].n : placement.columns[c].p;
        if (a >= 0 && b >= 0 && placement.fingers[a].right != placement.fingers[b].left) ++*breaks;
      }
    }
  }
  return cost;
}

std::vector<Scored> search(const netlist::Subckt& circuit, const Recipe& recipe, const Frame& frame,
                           const SearchLimits& limits) {
  if (!recipe.columns.empty()) throw RecipeError("a recipe with a fixed order needs no search");
  if (limits.restarts < 1 || limits.moves < 0 || limits.keep < 1) throw PlaceError("search limits must be positive");
  const long long kNone = std::numeric_limits<long long>::max();

  std::string reason;  // why the first order that could not be placed failed
  // the walk comes back to orders it has placed before, so every placed order is kept
  std::map<std::vector<int>, Scored> placed;
  auto evaluate = [&](const Order& order, Scored& into) {
    std::vector<int> devices;
    for (const auto& c : order) {
      devices.push_back(c.n);
      devices.push_back(c.p);
    }
    auto known = placed.find(devices);
    if (known != placed.end()) {
      into.cost = known->second.cost;
      if (into.cost == kNone) return kNone;
      into.breaks = known->second.breaks;
      into.width = known->second.width;
      into.recipe = with_columns(recipe, order, circuit);
      return into.cost;
    }
    Scored& kept = placed[devices];
    kept.cost = kNone;
    Recipe r = with_columns(recipe, order, circuit);
    try {
      Placement placement = place(circuit, r, frame);
      into.cost = placement_cost(placement, r, &into.breaks);
      into.width = placement.width;
      into.recipe = std::move(r);
      kept.cost = into.cost;
      kept.breaks = into.breaks;
      kept.width = into.width;
      return into.cost;
    } catch (const RecipeError&) {
      throw;
    } catch (const PlaceError& error) {
      if (reason.empty()) reason = error.what();
      return kNone;
    }
  };

  for (const auto& net : recipe.short_nets) {
    bool found = false;
    for (const auto& d : circuit.devices) found = found || d.drain == net || d.gate == net || d.source == net;
    if (!found) throw RecipeError("recipe keeps net " + net + " short, which " + circuit.name + " does not have");
  }

  Order first = start(circuit, recipe);
  std::map<std::string, Scored> seen;
  for (int restart = 0; restart < limits.restarts; ++restart) {
    Draw draw(0x5EED0000ULL + std::uint64_t(restart));
    Order order = first;
    // every restart but the first begins from a shuffled order
    if (restart > 0) {
      for (int k = int(order.size()) - 1; k > 0; --k) std::swap(order[k], order[draw.below(k + 1)]);
    }
    Scored current;
    long long cost = evaluate(order, current);
    if (cost != kNone) seen.emplace(key(order, circuit), current);
    // a start that cannot be placed walks on until it can, within the same count
    double temperature = 2000.0;
    const double cooling = limits.moves > 0 ? std::pow(1e-3, 1.0 / limits.moves) : 1.0;
    for (int move = 0; move < limits.moves; ++move, temperature *= cooling) {
      Order next = order;
      if (!mutate(next, draw)) continue;
      Scored scored;
      long long next_cost = evaluate(next, scored);
      if (next_cost == kNone) continue;
      bool accept = cost == kNone || next_cost <= cost ||
                    draw.unit() < std::exp(-double(next_cost - cost) / temperature);
      if (!accept) continue;
      order = std::move(next);
      cost = next_cost;
      seen.emplace(key(order, circuit), std::move(scored));
    }
  }
  if (seen.empty()) {
    throw PlaceError("no column order of " + circuit.name + " can be placed in the row: " + reason);
  }

  std::vector<Scored> best;
  for (auto& [k, s] : seen) best.push_back(std::move(s));
  std::stable_sort(best.begin(), best.end(), [](const Scored& a, const Scored& b) {
    return a.cost != b.cost ? a.cost < b.cost : a.width < b.width;
  });
  if (int(best.size()) > limits.keep) best.resize(limits.keep);
  return best;
}

}  // namespace place
