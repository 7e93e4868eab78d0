#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.h"
#include "netlist.h"

namespace place {

using geo::Coord;
using geo::Rect;

class PlaceError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// the recipe and the schematic disagree: a device named in one and not the other, a device
// in the wrong row or twice, a pin on no port; no other order of columns can mend that
class RecipeError : public PlaceError {
 public:
  using PlaceError::PlaceError;
};

enum Row { kN = 0, kP = 1 };

// one gate position of the recipe: an nMOS device, a pMOS device or both ("" for none);
// a device with several fingers takes as many neighbouring positions
struct Column {
  std::string n;
  std::string p;
};

// where a cell port is offered to the block router: on the gate contact of a device,
// or on the diffusion of a device that carries the net
struct PinHint {
  std::string net;
  std::string device;
  bool at_gate = true;
};

struct Recipe {
  std::string cell;
  std::vector<Column> columns;  // a fixed column order; empty to let search() find one
  std::vector<Column> pairs;    // devices that must share a column, beyond the same-gate pairs
  std::vector<std::string> short_nets;  // nets that switch on every clock edge, kept short first
  std::vector<PinHint> pins;
  std::vector<std::string> probes;  // inner nets labelled on Metal1 for benches to probe
  int max_contacts = 0;  // contacts in one diffusion slot, 0 for as many as fit
};

// the fixed numbers of the row, all in nm; derived from the rule and template headers
struct Frame {
  Coord cell_height = 0;
  Coord site = 0;
  Coord n_bottom = 0;  // lower edge of every nMOS channel
  Coord n_limit = 0;   // highest allowed upper edge of an nMOS channel
  Coord p_top = 0;     // upper edge of every pMOS channel
  Coord p_limit = 0;   // lowest allowed lower edge of a pMOS channel
  Coord x_pitch = 0;   // routing grid
  Coord y_pitch = 0;
  Coord y_first = 0;   // lowest routing row, clear of the lower rail
  int rows = 0;
  Coord edge_node = 0;   // least distance from a cell side to a Metal1 grid node
  Coord edge_active = 0;  // least distance from a cell side to device diffusion
  Coord wire_half = 0;    // half a Metal1 wire
  Coord pad_reach = 0;    // half width of a pin bar, three grid nodes wide
  Coord pad_half_x = 0;   // Metal1 over a gate contact, centred on it
  Coord pad_half_y = 0;
  int pin_rows = 0;
};

Frame standard_frame();

struct Finger {
  const netlist::Device* device = nullptr;
  int index = 0;
  std::string left, right;  // diffusion nets on each side after orientation
};

// a diffusion region between or beside gates
struct Slot {
  Row row = kN;
  Coord x = 0;
  std::string net;
  Coord height = 0;  // of the contact region, from the row's base edge
  bool contacted = false;
  std::vector<Coord> contacts;  // contact centres (y)
  int left = -1;                // column on each side, -1 for none
  int right = -1;
  int group = -1;               // slots joined by continuous diffusion share a group
};

// one gate contact to be drawn where the router chooses among the candidate rows
struct Gate {
  std::string net;
  int column = -1;
  bool n_part = false;  // the pad feeds the nMOS gate stripe
  bool p_part = false;  // the pad feeds the pMOS gate stripe
  Coord x = 0;          // pad centre
  std::vector<Coord> rows;  // candidate pad centres (y)
  Coord pin_row = -1;       // fixed pad row when the gate carries a port
};

struct PlacedColumn {
  int n = -1;  // index into fingers, -1 for none
  int p = -1;
  Coord left = 0;   // slot centre on the left
  Coord right = 0;  // slot centre on the right
  Coord gate = 0;   // gate centre
};

// metal drawn before routing, with the grid nodes it covers
struct Strip {
  std::string net;
  Rect rect;
  Coord x = 0;
  std::vector<Coord> nodes;  // y of covered grid nodes at x
  bool power = false;
  bool pin = false;
};

struct Placement {
  Frame frame;
  Coord width = 0;
  std::vector<Finger> fingers;
  std::vector<PlacedColumn> columns;
  std::vector<Slot> slots;
  std::vector<Gate> gates;
  std::vector<Rect> active;  // channels, slot regions and bridges
  std::vector<Rect> contacts;
  std::vector<Strip> strips;
  std::vector<std::string> nets;  // every net that reaches a contact, sorted
  std::vector<std::string> probes;

  // poly and gate contacts once the pad rows are known (one row per gate)
  void draw_gates(const std::vector<Coord>& pad_rows, std::vector<Rect>& poly, std::vector<Rect>& cuts) const;
};

Placement place(const netlist::Subckt& circuit, const Recipe& recipe, const Frame& frame);

// bounded search for column orders: every count is fixed, so a netlist always gives the same
// orders, best first
struct SearchLimits {
  int restarts = 4;
  int moves = 6000;   // per restart
  int keep = 6;       // distinct orders returned
};

struct Scored {
  Recipe recipe;
  Coord width = 0;
  long long cost = 0;
  int breaks = 0;
};

// the cost of a placement: its width, then the span of every signal net, short nets weighing most
long long placement_cost(const Placement& placement, const Recipe& recipe, int* breaks = nullptr);

std::vector<Scored> search(const netlist::Subckt& circuit, const Recipe& recipe, const Frame& frame,
                           const SearchLimits& limits = SearchLimits());

}  // namespace place
