#include "placer.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <set>

#include "sg13g2_rules.h"
#include "sg13g2_template.h"

namespace place {

namespace {

Coord nm(double um) { return Coord(std::llround(um * 1000.0)); }

Coord round_up(Coord value, Coord step) {
  Coord r = ((value % step) + step) % step;
  return r == 0 ? value : value + step - r;
}

Coord round_down(Coord value, Coord step) {
  Coord r = ((value % step) + step) % step;
  return value - r;
}

// distances used below, nm
struct Rules {
  Coord cont = nm(rules::cnt_a);
  Coord cont_space = nm(rules::cnt_b);
  Coord active_around_cont = nm(rules::cnt_c);
  Coord poly_around_cont = nm(rules::cnt_d);
  Coord poly_cont_to_active = nm(rules::cnt_e);
  Coord cont_to_gate = nm(rules::cnt_f);
  Coord active_space = nm(rules::act_b);
  Coord active_past_gate = nm(rules::act_c);
  Coord poly_space = nm(rules::gat_b);
  Coord poly_endcap = nm(rules::gat_c);
  Coord poly_to_active = nm(rules::gat_d);
  Coord metal1_width = nm(rules::m1_a);
  Coord metal1_space = nm(rules::m1_b);
  Coord metal1_endcap = nm(rules::m1_c1);

  Coord slot_half() const { return cont / 2 + active_around_cont; }
  Coord pad_half() const { return cont / 2 + poly_around_cont; }
  // slot centre to gate edge, for a slot no taller than the channel and for a dog-bone slot
  Coord gate_offset() const { return cont / 2 + cont_to_gate; }
  Coord gate_offset_narrow() const { return slot_half() + poly_to_active; }
  Coord break_pitch() const { return 2 * slot_half() + active_space; }
};

const Rules R;

}  // namespace

Frame standard_frame() {
  Frame f;
  f.cell_height = tmpl::cell_height;
  f.site = tmpl::site_width;
  f.y_pitch = (R.metal1_width + R.metal1_space) / 2;
  // a third of the distance from a contacted slot to the centre of a minimum gate
  Coord slot_to_gate = R.gate_offset() + nm(rules::gat_a) / 2;
  if (slot_to_gate % 3 != 0) throw PlaceError("contacted gate pitch does not split into three grid steps");
  f.x_pitch = slot_to_gate / 3;
  // the rails are wide metal, so a long wire beside them keeps the wider spacing
  f.y_first = tmpl::rail_width / 2 + nm(rules::m1_e) + R.metal1_width / 2;
  Coord y_last = tmpl::cell_height - tmpl::rail_width / 2 - nm(rules::m1_e) - R.metal1_width / 2;
  f.rows = int((y_last - f.y_first) / f.y_pitch) + 1;

  // nMOS channels: clear of the substrate tie and its pSD, below the NWell and the pMOS pSD
  Coord n_low = std::max({Coord(tmpl::tie_vss_top) + R.active_space, Coord(tmpl::psd_tie_top) + nm(rules::psd_d),
                          Coord(tmpl::psd_tie_top) + nm(rules::psd_j)});
  // first contact centre on a routing row
  Coord first = round_up(n_low + R.slot_half() - f.y_first, f.y_pitch) + f.y_first;
  f.n_bottom = first - R.slot_half();
  f.n_limit = std::min(Coord(tmpl::nwell_bottom) - nm(rules::nw_d), Coord(tmpl::psd_pmos_bottom) - nm(rules::psd_j));

  Coord p_high = std::min(Coord(tmpl::tie_vdd_bottom) - R.active_space, Coord(tmpl::psd_pmos_top) - nm(rules::psd_i));
  Coord last = round_down(p_high - R.slot_half() - f.y_first, f.y_pitch) + f.y_first;
  f.p_top = last + R.slot_half();
  f.p_limit = std::max(Coord(tmpl::nwell_bottom) + nm(rules::nw_c), Coord(tmpl::psd_pmos_bottom) + nm(rules::psd_i));

  f.edge_node = round_up(R.metal1_space / 2 + R.metal1_width / 2, f.x_pitch);
  // half the diffusion space to a neighbour, and enough pSD past a pMOS edge
  f.edge_active = std::max((R.active_space + 1) / 2, nm(rules::psd_c) - Coord(tmpl::psd_overhang));
  f.wire_half = R.metal1_width / 2;
  f.pad_reach = f.x_pitch + f.wire_half;
  // a gate contact's Metal1 reaches one grid node to either side, which covers its end caps
  // with whole grid squares, so no odd sliver meets other wires
  f.pad_half_x = f.pad_reach;
  f.pad_half_y = f.wire_half;
  if (f.pad_half_x - R.cont / 2 < R.metal1_endcap) throw PlaceError("gate contact pad is too short for its end cap");
  f.pin_rows = 3;
  return f;
}

namespace {

struct Position {
  int device[2] = {-1, -1};  // index into circuit devices per row
  int finger[2] = {0, 0};
};

// fingers of one device alternate, so that neighbouring fingers share a slot
void terminals(const netlist::Device& d, int finger, int orientation, std::string& left, std::string& right) {
  bool plain = (finger + orientation) % 2 == 0;
  left = plain ? d.source : d.drain;
  right = plain ? d.drain : d.source;
}

bool power(const std::string& net) { return net == "VDD" || net == "VSS"; }

class Placer {
 public:
  Placer(const netlist::Subckt& circuit, const Recipe& recipe, const Frame& frame)
      : circuit_(circuit), recipe_(recipe), frame_(frame) {}

  Placement run() {
    out_.frame = frame_;
    expand();
    orient();
    make_slots();
    decide_contacts();
    size_slots();
    place_columns();
    draw_active();
    draw_contacts();
    make_gates();
    make_pins();
    collect_nets();
    return out_;
  }

 private:
  // recipe columns become gate positions, one a finger
  void expand() {
    std::vector<int> used(circuit_.devices.size(), 0);
    auto lookup = [&](const std::string& name, Row row) {
      if (name.empty()) return -1;
      for (std::size_t k = 0; k < circuit_.devices.size(); ++k) {
        if (circuit_.devices[k].name != name) continue;
        netlist::Kind want = row == kN ? netlist::Kind::nmos : netlist::Kind::pmos;
        if (circuit_.devices[k].kind != want) {
          throw RecipeError("recipe puts " + name + " in the " + (row == kN ? "nMOS" : "pMOS") + " row");
        }
        ++used[k];
        return int(k);
      }
      throw RecipeError("recipe names device " + name + ", which " + circuit_.name + " does not have");
    };
    for (const auto& column : recipe_.columns) {
      int n = lookup(column.n, kN);
      int p = lookup(column.p, kP);
      if (n < 0 && p < 0) throw RecipeError("recipe has an empty column");
      int count = std::max(n >= 0 ? circuit_.devices[n].fingers : 0, p >= 0 ? circuit_.devices[p].fingers : 0);
      for (int k = 0; k < count; ++k) {
        Position at;
        if (n >= 0 && k < circuit_.devices[n].fingers) {
          at.device[kN] = n;
          at.finger[kN] = k;
        }
        if (p >= 0 && k < circuit_.devices[p].fingers) {
          at.device[kP] = p;
          at.finger[kP] = k;
        }
        positions_.push_back(at);
      }
    }
    for (std::size_t k = 0; k < circuit_.devices.size(); ++k) {
      if (used[k] == 0) throw RecipeError("device " + circuit_.devices[k].name + " is in no recipe column");
      if (used[k] > 1) throw RecipeError("device " + circuit_.devices[k].name + " is in more than one recipe column");
    }
    for (std::size_t k = 0; k < circuit_.devices.size(); ++k) {
      const auto& d = circuit_.devices[k];
      Coord w = d.finger_width();
      if (w < nm(rules::act_a)) throw PlaceError(d.name + " is narrower than the least diffusion width");
      Coord room = d.kind == netlist::Kind::nmos ? frame_.n_limit - frame_.n_bottom : frame_.p_top - frame_.p_limit;
      if (w > room) {
        throw PlaceError(d.name + ": finger width " + std::to_string(w) + " nm does not fit the row (" +
                         std::to_string(room) + " nm)");
      }
      if (d.length < nm(rules::gat_a)) throw PlaceError(d.name + " is shorter than the least gate length");
    }
  }

  // orientation of every device so that the fewest column boundaries need a diffusion break
  void orient() {
    int count = int(positions_.size());
    const long long kHuge = 1LL << 40;
    std::vector<std::array<long long, 4>> cost(count);
    std::vector<std::array<int, 4>> back(count);
    // the diffusion nets on the left and right, as terminals() orients them
    auto nets = [&](int c, int row, int orientation) {
      const Position& at = positions_[c];
      const netlist::Device& d = circuit_.devices[at.device[row]];
      bool plain = (at.finger[row] + orientation) % 2 == 0;
      return plain ? std::pair(&d.source, &d.drain) : std::pair(&d.drain, &d.source);
    };
    auto valid = [&](int c, int state) {
      for (int row = 0; row < 2; ++row) {
        int o = (state >> row) & 1;
        if (positions_[c].device[row] < 0 && o != 0) return false;
      }
      return true;
    };
    // where the gates of each net sit, as the mean gate position
    std::map<std::string, std::pair<long long, int>> gates;
    for (int c = 0; c < count; ++c) {
      std::set<std::string> here;
      for (int row = 0; row < 2; ++row) {
        if (positions_[c].device[row] >= 0) here.insert(circuit_.devices[positions_[c].device[row]].gate);
      }
      for (const auto& g : here) {
        gates[g].first += c;
        gates[g].second += 1;
      }
    }
    // a drain turned away from the gates it drives puts its wire across the device's own
    // connections; that costs less than a diffusion break, so sharing still comes first
    auto facing = [&](int c, int state) {
      long long extra = 0;
      for (int row = 0; row < 2; ++row) {
        if (positions_[c].device[row] < 0) continue;
        auto [left, right] = nets(c, row, (state >> row) & 1);
        for (int side = 0; side < 2; ++side) {
          const std::string& net = side == 0 ? *left : *right;
          auto found = gates.find(net);
          if (power(net) || found == gates.end()) continue;
          double mean = double(found->second.first) / found->second.second;
          if ((side == 0 && mean > c + 0.5) || (side == 1 && mean < c - 0.5)) extra += 100;
        }
      }
      return extra;
    };
    std::vector<std::array<long long, 4>> facing_cost(count);
    for (int c = 0; c < count; ++c) {
      for (int s = 0; s < 4; ++s) facing_cost[c][s] = valid(c, s) ? facing(c, s) : 0;
    }
    for (int c = 0; c < count; ++c) {
      for (int s = 0; s < 4; ++s) {
        cost[c][s] = kHuge;
        back[c][s] = -1;
        if (!valid(c, s)) continue;
        if (c == 0) {
          cost[c][s] = facing_cost[c][s];
          continue;
        }
        for (int t = 0; t < 4; ++t) {
          if (cost[c - 1][t] >= kHuge) continue;
          long long step = 0;
          bool allowed = true;
          for (int row = 0; row < 2; ++row) {
            int here = positions_[c].device[row], there = positions_[c - 1].device[row];
            int o = (s >> row) & 1, u = (t >> row) & 1;
            if (here >= 0 && here == there && o != u) allowed = false;
            if (here >= 0 && there >= 0 && allowed && *nets(c - 1, row, u).second != *nets(c, row, o).first) {
              step = 1000;
            }
          }
          if (!allowed) continue;
          step += facing_cost[c][s];
          if (cost[c - 1][t] + step < cost[c][s]) {
            cost[c][s] = cost[c - 1][t] + step;
            back[c][s] = t;
          }
        }
      }
    }
    int state = 0;
    for (int s = 1; s < 4; ++s) {
      if (cost[count - 1][s] < cost[count - 1][state]) state = s;
    }
    std::vector<int> states(count);
    for (int c = count - 1; c >= 0; --c) {
      states[c] = state;
      state = back[c][state];
    }
    for (int c = 0; c < count; ++c) {
      PlacedColumn column;
      for (int row = 0; row < 2; ++row) {
        const Position& at = positions_[c];
        if (at.device[row] < 0) continue;
        Finger f;
        f.device = &circuit_.devices[at.device[row]];
        f.index = at.finger[row];
        terminals(*f.device, f.index, (states[c] >> row) & 1, f.left, f.right);
        out_.fingers.push_back(f);
        (row == kN ? column.n : column.p) = int(out_.fingers.size()) - 1;
      }
      out_.columns.push_back(column);
    }
    gap_.assign(count, false);
    for (int c = 1; c < count; ++c) {
      for (int row = 0; row < 2; ++row) {
        int a = finger(c - 1, row), b = finger(c, row);
        if (a >= 0 && b >= 0 && out_.fingers[a].right != out_.fingers[b].left) gap_[c] = true;
      }
    }
  }

  int finger(int column, int row) const {
    return row == kN ? out_.columns[column].n : out_.columns[column].p;
  }

  // diffusion slots: shared between neighbours on one net, separate across a break
  void make_slots() {
    int count = int(out_.columns.size());
    slot_left_.assign(count, {-1, -1});
    slot_right_.assign(count, {-1, -1});
    int groups = 0;
    for (int row = 0; row < 2; ++row) {
      for (int c = 0; c < count; ++c) {
        int f = finger(c, row);
        if (f < 0) continue;
        int before = c > 0 ? finger(c - 1, row) : -1;
        if (before >= 0 && !gap_[c]) {
          int shared = slot_right_[c - 1][row];
          out_.slots[shared].right = c;
          slot_left_[c][row] = shared;
        } else {
          Slot s;
          s.row = Row(row);
          s.net = out_.fingers[f].left;
          s.right = c;
          if (before >= 0 && out_.fingers[before].right == s.net) {
            s.group = out_.slots[slot_right_[c - 1][row]].group;  // continuous diffusion across the break
          } else {
            s.group = groups++;
          }
          out_.slots.push_back(s);
          slot_left_[c][row] = int(out_.slots.size()) - 1;
        }
        Slot s;
        s.row = Row(row);
        s.net = out_.fingers[f].right;
        s.left = c;
        s.group = groups++;
        out_.slots.push_back(s);
        slot_right_[c][row] = int(out_.slots.size()) - 1;
      }
    }
  }

  // a slot group needs a contact unless its net touches nothing else
  void decide_contacts() {
    std::map<std::string, std::set<int>> groups;
    std::map<std::string, int> gates;
    for (const auto& s : out_.slots) groups[s.net].insert(s.group);
    for (const auto& f : out_.fingers) ++gates[f.device->gate];
    std::set<int> done;
    for (auto& s : out_.slots) {
      bool alone = groups[s.net].size() == 1 && gates[s.net] == 0 && !circuit_.has_port(s.net) && !power(s.net);
      if (alone || done.count(s.group)) continue;
      s.contacted = true;
      done.insert(s.group);
    }
  }

  Coord width_of(int column, int row) const {
    int f = column >= 0 ? finger(column, row) : -1;
    return f >= 0 ? out_.fingers[f].device->finger_width() : 0;
  }

  void size_slots() {
    for (auto& s : out_.slots) {
      Coord a = width_of(s.left, s.row), b = width_of(s.right, s.row);
      Coord narrow = a > 0 && b > 0 ? std::min(a, b) : std::max(a, b);
      s.height = s.contacted ? std::max(narrow, 2 * R.slot_half()) : narrow;
    }
  }

  // distance from a slot centre to the gate edge of the finger beside it
  Coord offset(int column, int row, int slot) const {
    const Slot& s = out_.slots[slot];
    return s.height > width_of(column, row) ? R.gate_offset_narrow() : R.gate_offset();
  }

  void place_columns() {
    int count = int(out_.columns.size());
    Coord last[2] = {-1, -1};  // last slot centre drawn in each row
    Coord previous_pad = -1;
    Coord first = round_up(R.slot_half() + frame_.edge_active, frame_.x_pitch);
    for (int c = 0; c < count; ++c) {
      PlacedColumn& column = out_.columns[c];
      Coord need_left = 0, need_right = 0;
      for (int row = 0; row < 2; ++row) {
        int f = finger(c, row);
        if (f < 0) continue;
        Coord half = out_.fingers[f].device->length / 2;
        need_left = std::max(need_left, offset(c, row, slot_left_[c][row]) + half);
        need_right = std::max(need_right, offset(c, row, slot_right_[c][row]) + half);
      }
      Coord left = c == 0 ? first : out_.columns[c - 1].right;
      if (c > 0 && gap_[c]) left += R.break_pitch();
      for (int row = 0; row < 2; ++row) {
        int f = finger(c, row);
        bool shared = c > 0 && finger(c - 1, row) >= 0 && !gap_[c];
        if (f >= 0 && !shared && last[row] >= 0) left = std::max(left, last[row] + R.break_pitch());
      }
      left = round_up(left, frame_.x_pitch);
      Coord span = round_up(need_left + need_right, frame_.x_pitch);
      column.left = left;
      column.right = left + span;
      Coord slack = span - need_left - need_right;
      column.gate = left + need_left + round_down(slack / 2, geo::kGrid);

      // the pad sits on a grid node; neighbouring pads keep the poly spacing
      Coord below = round_down(column.gate, frame_.x_pitch);
      Coord above = round_up(column.gate, frame_.x_pitch);
      Coord pad = column.gate - below <= above - column.gate ? below : above;
      Coord least = 2 * R.pad_half() + R.poly_space;
      if (previous_pad >= 0 && pad - previous_pad < least) pad = above;
      if (previous_pad >= 0 && pad - previous_pad < least) {
        throw PlaceError("gate contacts of columns " + std::to_string(c - 1) + " and " + std::to_string(c) +
                         " come too close");
      }
      pad_x_.push_back(pad);
      previous_pad = pad;

      for (int row = 0; row < 2; ++row) {
        if (finger(c, row) >= 0) last[row] = column.right;
        for (int side = 0; side < 2; ++side) {
          int slot = side == 0 ? slot_left_[c][row] : slot_right_[c][row];
          if (slot >= 0) out_.slots[slot].x = side == 0 ? column.left : column.right;
        }
      }
    }
    Coord right = out_.columns.back().right + R.slot_half() + frame_.edge_active;
    out_.width = round_up(right, frame_.site);
  }

  Coord base(Row row, Coord height) const { return row == kN ? frame_.n_bottom : frame_.p_top - height; }
  Rect band(Row row, Coord x0, Coord x1, Coord height) const {
    Coord y0 = base(row, height);
    return Rect(x0, y0, x1, y0 + height);
  }

  void draw_active() {
    int count = int(out_.columns.size());
    channel_.assign(count, {-1, -1});
    for (int c = 0; c < count; ++c) {
      const PlacedColumn& column = out_.columns[c];
      for (int row = 0; row < 2; ++row) {
        int f = finger(c, row);
        if (f < 0) continue;
        Coord w = width_of(c, row);
        Coord half = out_.fingers[f].device->length / 2;
        Coord gate_left = column.gate - half, gate_right = column.gate - half + out_.fingers[f].device->length;
        Coord x0 = column.left, x1 = column.right;
        const Slot& sl = out_.slots[slot_left_[c][row]];
        const Slot& sr = out_.slots[slot_right_[c][row]];
        // a channel taller than its slot reaches past the slot centre, short of the neighbour's gate
        if (w > sl.height) {
          if (sl.left < 0) throw PlaceError("channel taller than an end slot");
          Coord neighbour = out_.columns[sl.left].gate - out_.fingers[finger(sl.left, row)].device->length / 2 +
                            out_.fingers[finger(sl.left, row)].device->length;
          x0 = reach(sl.x, gate_left, neighbour, -1);
        }
        if (w > sr.height) {
          if (sr.right < 0) throw PlaceError("channel taller than an end slot");
          Coord neighbour = out_.columns[sr.right].gate - out_.fingers[finger(sr.right, row)].device->length / 2;
          x1 = reach(sr.x, gate_right, neighbour, +1);
        }
        channel_[c][row] = int(out_.active.size());
        out_.active.push_back(band(Row(row), x0, x1, w));
      }
    }
    for (const auto& s : out_.slots) {
      if (s.height <= 0) continue;
      out_.active.push_back(band(s.row, s.x - R.slot_half(), s.x + R.slot_half(), s.height));
    }
    // continuous diffusion across a break on one net
    for (std::size_t a = 0; a < out_.slots.size(); ++a) {
      for (std::size_t b = 0; b < out_.slots.size(); ++b) {
        const Slot& sa = out_.slots[a];
        const Slot& sb = out_.slots[b];
        if (a == b || sa.group != sb.group || sa.row != sb.row || sa.x >= sb.x) continue;
        Coord h = std::min(sa.height, sb.height);
        out_.active.push_back(band(sa.row, sa.x, sb.x, h));
      }
    }
  }

  // edge of a channel that passes a slot centre towards a narrower neighbour (direction -1 or +1)
  Coord reach(Coord slot, Coord own_gate_edge, Coord other_gate_edge, int direction) const {
    Coord own = std::abs(own_gate_edge - slot);
    Coord other = std::abs(other_gate_edge - slot);
    Coord low = R.active_past_gate - own;
    Coord high = other - R.poly_to_active;
    if (low > high) throw PlaceError("no room for a diffusion step beside a narrower channel");
    Coord past = round_down((std::max<Coord>(low, 0) + high) / 2, geo::kGrid);
    return slot + direction * past;
  }

  Coord grid_row(Coord y) const { return frame_.y_first + frame_.y_pitch * ((y - frame_.y_first) / frame_.y_pitch); }

  void draw_contacts() {
    for (auto& s : out_.slots) {
      if (!s.contacted) continue;
      Coord step = 2 * frame_.y_pitch;
      if (step < R.cont + R.cont_space) throw PlaceError("contact rows closer than the contact spacing");
      Coord y0 = base(s.row, s.height);
      Coord low = y0 + R.slot_half(), high = y0 + s.height - R.slot_half();
      std::vector<Coord> ys;
      if (s.row == kN) {
        Coord y = round_up(low - frame_.y_first, frame_.y_pitch) + frame_.y_first;
        for (; y <= high; y += step) ys.push_back(y);
      } else {
        Coord y = round_down(high - frame_.y_first, frame_.y_pitch) + frame_.y_first;
        for (; y >= low; y -= step) ys.push_back(y);
      }
      if (ys.empty()) throw PlaceError("slot of net " + s.net + " has no room for a contact on a routing row");
      if (recipe_.max_contacts > 0 && int(ys.size()) > recipe_.max_contacts) ys.resize(recipe_.max_contacts);
      std::sort(ys.begin(), ys.end());
      s.contacts = ys;
      for (Coord y : ys) {
        out_.contacts.push_back(Rect(s.x - R.cont / 2, y - R.cont / 2, s.x + R.cont / 2, y + R.cont / 2));
      }
      // the strip runs one grid row past the outer contacts, which covers their end caps
      Strip strip;
      strip.net = s.net;
      strip.x = s.x;
      Coord row_low = frame_.y_first, row_high = frame_.y_first + frame_.y_pitch * (frame_.rows - 1);
      Coord node_low = std::max(ys.front() - frame_.y_pitch, row_low);
      Coord node_high = std::min(ys.back() + frame_.y_pitch, row_high);
      if (node_low > ys.front() - frame_.y_pitch || node_high < ys.back() + frame_.y_pitch) {
        throw PlaceError("contact of net " + s.net + " on the outermost routing row");
      }
      Coord bottom = node_low - frame_.wire_half, top = node_high + frame_.wire_half;
      if (s.net == "VSS" && s.row == kN) {
        bottom = 0;
        node_low = row_low;
        strip.power = true;
      } else if (s.net == "VDD" && s.row == kP) {
        top = frame_.cell_height;
        node_high = row_high;
        strip.power = true;
      }
      strip.rect = Rect(s.x - frame_.wire_half, bottom, s.x + frame_.wire_half, top);
      for (Coord y = node_low; y <= node_high; y += frame_.y_pitch) strip.nodes.push_back(y);
      strip_of_slot_[&s - &out_.slots[0]] = int(out_.strips.size());
      out_.strips.push_back(strip);
    }
  }

  // diffusion that a pad or gate stripe between x0 and x1 may come too close to, since the
  // rest lies at least the largest poly clearance away along x
  void find_nearby(Coord x0, Coord x1) {
    Coord reach = std::max(R.poly_to_active, R.poly_cont_to_active);
    nearby_.clear();
    for (std::size_t k = 0; k < out_.active.size(); ++k) {
      const Rect& a = out_.active[k];
      if (a.x1 > x0 - reach && a.x0 < x1 + reach) nearby_.push_back(int(k));
    }
  }

  bool pad_fits(Coord x, Coord y) const {
    Rect pad(x - R.pad_half(), y - R.pad_half(), x + R.pad_half(), y + R.pad_half());
    Rect cut(x - R.cont / 2, y - R.cont / 2, x + R.cont / 2, y + R.cont / 2);
    for (int k : nearby_) {
      const Rect& a = out_.active[k];
      if (geo::gap(pad, a) < R.poly_to_active || pad.overlaps(a)) return false;
      if (geo::gap(cut, a) < R.poly_cont_to_active) return false;
    }
    return true;
  }

  // the gate stripe from its channel to a pad at y keeps clear of every other diffusion
  bool stripe_fits(int column, int row, Coord y) const {
    int f = finger(column, row);
    if (f < 0) return true;
    Coord l = out_.fingers[f].device->length;
    Coord x0 = out_.columns[column].gate - l / 2;
    Coord w = width_of(column, row);
    // from a little past the channel: the stripe may meet its own slots at their corners
    Coord clear = R.poly_to_active;
    Rect stripe = row == kN ? Rect(x0, frame_.n_bottom + w + clear, x0 + l, y)
                            : Rect(x0, y, x0 + l, frame_.p_top - w - clear);
    if (stripe.empty()) return false;
    for (int k : nearby_) {
      if (k == channel_[column][row]) continue;
      if (stripe.overlaps(out_.active[k]) || geo::gap(stripe, out_.active[k]) < R.poly_to_active) return false;
    }
    return true;
  }

  void make_gates() {
    int count = int(out_.columns.size());
    for (int c = 0; c < count; ++c) {
      int n = finger(c, kN), p = finger(c, kP);
      std::vector<Coord> rows_n, rows_p, both;
      Coord x0 = pad_x_[c] - R.pad_half(), x1 = pad_x_[c] + R.pad_half();
      for (int f : {n, p}) {
        if (f < 0) continue;
        Coord l = out_.fingers[f].device->length;
        x0 = std::min(x0, out_.columns[c].gate - l / 2);
        x1 = std::max(x1, out_.columns[c].gate - l / 2 + l);
      }
      find_nearby(x0, x1);
      // strips a spacing or more away along x never come too close to the pad
      std::vector<const Strip*> strips;
      for (const auto& s : out_.strips) {
        if (s.rect.x1 > pad_x_[c] - frame_.pad_half_x - R.metal1_space &&
            s.rect.x0 < pad_x_[c] + frame_.pad_half_x + R.metal1_space) {
          strips.push_back(&s);
        }
      }
      auto metal_clear = [&](const std::string& net, Coord y) {
        Rect pad(pad_x_[c] - frame_.pad_half_x, y - frame_.pad_half_y, pad_x_[c] + frame_.pad_half_x,
                 y + frame_.pad_half_y);
        for (const Strip* s : strips) {
          if (geo::gap(pad, s->rect) < R.metal1_space && s->net != net) return false;
        }
        return true;
      };
      for (int k = 0; k < frame_.rows; ++k) {
        Coord y = frame_.y_first + k * frame_.y_pitch;
        if (!pad_fits(pad_x_[c], y)) continue;
        if (n >= 0 && !metal_clear(out_.fingers[n].device->gate, y)) continue;
        if (p >= 0 && !metal_clear(out_.fingers[p].device->gate, y)) continue;
        bool fits_n = n >= 0 && y > frame_.n_bottom && stripe_fits(c, kN, y);
        bool fits_p = p >= 0 && y < frame_.p_top && stripe_fits(c, kP, y);
        if (fits_n) rows_n.push_back(y);
        if (fits_p) rows_p.push_back(y);
        if (fits_n && fits_p) both.push_back(y);
      }
      auto make = [&](const std::string& net, bool np, bool pp, const std::vector<Coord>& ys) {
        if (ys.empty()) throw PlaceError("no room for the gate contact of column " + std::to_string(c) + " (" + net + ")");
        Gate g;
        g.net = net;
        g.column = c;
        g.n_part = np;
        g.p_part = pp;
        g.x = pad_x_[c];
        g.rows = ys;
        out_.gates.push_back(g);
      };
      if (n >= 0 && p >= 0 && out_.fingers[n].device->gate == out_.fingers[p].device->gate) {
        make(out_.fingers[n].device->gate, true, true, both);
      } else if (n >= 0 && p >= 0) {
        // the two pads keep the poly spacing between them: split the candidate rows
        Coord apart = 2 * R.pad_half() + R.poly_space;
        Coord best_cut = -1;
        std::size_t best_score = 0;
        for (Coord cut : rows_n) {
          std::size_t below = 0, above = 0;
          for (Coord y : rows_n) below += y <= cut ? 1 : 0;
          for (Coord y : rows_p) above += y - cut >= apart ? 1 : 0;
          if (std::min(below, above) > best_score) {
            best_score = std::min(below, above);
            best_cut = cut;
          }
        }
        if (best_score == 0) throw PlaceError("no room for two gate contacts in column " + std::to_string(c));
        std::vector<Coord> lower, upper;
        for (Coord y : rows_n) {
          if (y <= best_cut) lower.push_back(y);
        }
        for (Coord y : rows_p) {
          if (y - best_cut >= apart) upper.push_back(y);
        }
        make(out_.fingers[n].device->gate, true, false, lower);
        make(out_.fingers[p].device->gate, false, true, upper);
      } else if (n >= 0) {
        make(out_.fingers[n].device->gate, true, false, rows_n);
      } else {
        make(out_.fingers[p].device->gate, false, true, rows_p);
      }
    }
  }

  bool clear_of_others(const Rect& rect, const std::string& net) const {
    for (const auto& s : out_.strips) {
      if (s.net != net && geo::gap(rect, s.rect) < R.metal1_space) return false;
    }
    return rect.y0 >= tmpl::rail_width / 2 + R.metal1_space &&
           rect.y1 <= frame_.cell_height - tmpl::rail_width / 2 - R.metal1_space;
  }

  void make_pins() {
    for (const auto& hint : recipe_.pins) {
      if (!circuit_.has_port(hint.net)) throw RecipeError("pin " + hint.net + " is not a port of " + circuit_.name);
      if (power(hint.net)) throw RecipeError("supply pins are the rails");
      if (!circuit_.find(hint.device)) {
        throw RecipeError("pin " + hint.net + " names device " + hint.device + ", which " + circuit_.name +
                          " does not have");
      }
      Coord half = frame_.pad_reach;
      Coord tall = (frame_.pin_rows - 1) * frame_.y_pitch;
      bool placed = false;
      if (hint.at_gate) {
        for (auto& g : out_.gates) {
          if (g.net != hint.net) continue;
          int f = finger(g.column, g.n_part ? kN : kP);
          if (f < 0 || out_.fingers[f].device->name != hint.device) continue;
          // the pad in the middle of the bar, nearest the middle of the candidate rows
          std::vector<Coord> order = g.rows;
          Coord middle = g.rows[g.rows.size() / 2];
          std::stable_sort(order.begin(), order.end(),
                           [&](Coord a, Coord b) { return std::abs(a - middle) < std::abs(b - middle); });
          for (Coord y : order) {
            for (Coord low : {y - tall / 2, y - tall, y}) {
              low = round_down(low - frame_.y_first, frame_.y_pitch) + frame_.y_first;
              if (low > y || low + tall < y) continue;
              Rect bar(g.x - half, low - frame_.wire_half, g.x + half, low + tall + frame_.wire_half);
              if (!clear_of_others(bar, g.net)) continue;
              g.pin_row = y;
              Strip strip;
              strip.net = g.net;
              strip.x = g.x;
              strip.rect = bar;
              strip.pin = true;
              for (Coord node = low; node <= low + tall; node += frame_.y_pitch) strip.nodes.push_back(node);
              out_.strips.push_back(strip);
              placed = true;
              break;
            }
            if (placed) break;
          }
          if (placed) break;
        }
      } else {
        for (std::size_t k = 0; k < out_.slots.size() && !placed; ++k) {
          const Slot& s = out_.slots[k];
          if (s.net != hint.net || !s.contacted) continue;
          bool beside = false;
          for (int c : {s.left, s.right}) {
            int f = c >= 0 ? finger(c, s.row) : -1;
            if (f >= 0 && out_.fingers[f].device->name == hint.device) beside = true;
          }
          if (!beside) continue;
          Strip& strip = out_.strips[strip_of_slot_.at(int(k))];
          Coord low = strip.nodes.front(), high = strip.nodes.back();
          // grow towards the channel until the bar spans enough rows
          while (high - low < tall) {
            if (s.row == kN) high += frame_.y_pitch; else low -= frame_.y_pitch;
          }
          Rect bar(s.x - half, low - frame_.wire_half, s.x + half, high + frame_.wire_half);
          if (!clear_of_others(bar, s.net)) continue;
          strip.rect = strip.rect.united(bar);
          strip.nodes.clear();
          for (Coord node = low; node <= high; node += frame_.y_pitch) strip.nodes.push_back(node);
          strip.pin = true;
          placed = true;
        }
      }
      if (!placed) throw PlaceError("no room for pin " + hint.net + " at " + hint.device);
    }
  }

  void collect_nets() {
    std::set<std::string> nets;
    for (const auto& s : out_.slots) nets.insert(s.net);
    for (const auto& g : out_.gates) nets.insert(g.net);
    out_.nets.assign(nets.begin(), nets.end());
  }

  const netlist::Subckt& circuit_;
  const Recipe& recipe_;
  const Frame& frame_;
  Placement out_;
  std::vector<Position> positions_;
  std::vector<bool> gap_;
  std::vector<std::array<int, 2>> slot_left_, slot_right_;
  std::vector<std::array<int, 2>> channel_;
  std::vector<Coord> pad_x_;
  std::vector<int> nearby_;
  std::map<int, int> strip_of_slot_;
};

}  // namespace

void Placement::draw_gates(const std::vector<Coord>& pad_rows, std::vector<Rect>& poly, std::vector<Rect>& cuts) const {
  if (pad_rows.size() != gates.size()) throw PlaceError("a pad row is needed for every gate");
  Coord half = R.pad_half();
  for (std::size_t k = 0; k < gates.size(); ++k) {
    const Gate& g = gates[k];
    Coord y = pad_rows[k];
    if (std::find(g.rows.begin(), g.rows.end(), y) == g.rows.end()) {
      throw PlaceError("pad row " + std::to_string(y) + " is not a candidate of gate " + g.net);
    }
    poly.push_back(Rect(g.x - half, y - half, g.x + half, y + half));
    cuts.push_back(Rect(g.x - R.cont / 2, y - R.cont / 2, g.x + R.cont / 2, y + R.cont / 2));
    const PlacedColumn& column = columns[g.column];
    if (g.n_part) {
      Coord l = fingers[column.n].device->length;
      Coord x0 = column.gate - l / 2;
      poly.push_back(Rect(x0, frame.n_bottom - R.poly_endcap, x0 + l, y));
    }
    if (g.p_part) {
      Coord l = fingers[column.p].device->length;
      Coord x0 = column.gate - l / 2;
      poly.push_back(Rect(x0, y, x0 + l, frame.p_top + R.poly_endcap));
    }
  }
}

Placement place(const netlist::Subckt& circuit, const Recipe& recipe, const Frame& frame) {
  if (recipe.columns.empty()) throw RecipeError("recipe has no columns");
  Placement placement = Placer(circuit, recipe, frame).run();
  placement.probes = recipe.probes;
  return placement;
}

}  // namespace place
