#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.h"

namespace route {

using geo::Coord;
using geo::Rect;

enum Layer { kMetal1 = 0, kMetal2 = 1 };

struct Grid {
  Coord x_pitch = 0;
  Coord y_pitch = 0;
  Coord x_origin = 0;
  Coord y_origin = 0;
  int nx = 0;
  int ny = 0;

  Coord x(int i) const { return x_origin + i * x_pitch; }
  Coord y(int j) const { return y_origin + j * y_pitch; }
  // index of a grid line, or -1 when the coordinate is off the grid or outside it
  int column(Coord at) const;
  int row(Coord at) const;
};

struct Node {
  int layer = kMetal1;
  int i = 0;
  int j = 0;
  bool operator==(const Node& other) const {
    return layer == other.layer && i == other.i && j == other.j;
  }
  bool operator<(const Node& other) const {
    if (layer != other.layer) return layer < other.layer;
    if (i != other.i) return i < other.i;
    return j < other.j;
  }
};

// metal that exists before routing, such as contact strips, rails and pin shapes
struct Fixed {
  int net = -1;
  int layer = kMetal1;
  Rect rect;
};

// a way to join a terminal that draws new metal when the router takes it, such as a gate contact
struct Option {
  Node node;
  Rect shape;  // Metal1 drawn with the option, centred on the node
};

// a node of existing metal, with the outline of that metal around it
struct Anchor {
  Node node;
  Rect shape;
};

// electrically one piece: the router joins it at any anchor or through one of its options
struct Terminal {
  std::vector<Anchor> anchors;
  std::vector<Option> options;
  bool reusable = false;  // options may be taken more than once, as joins to a rail
};

struct Net {
  std::string name;
  std::vector<Terminal> terminals;
};

struct Rules {
  Coord metal1_width = 0;
  Coord metal1_space = 0;
  long long metal1_area = 0;  // nm2
  Coord metal2_width = 0;
  Coord metal2_space = 0;
  long long metal2_area = 0;
  Coord via_size = 0;
  Coord via_space = 0;
  Coord via_metal1_side = 0;  // enclosure across the pad
  Coord via_metal1_end = 0;   // enclosure along the pad
  Coord via_metal2_side = 0;
  Coord via_metal2_end = 0;
};

// The negotiation keeps Metal2 cheap, because at a higher price many column orders no longer
// settle. Once every net is clean, each net with Metal2 is routed again around the others at
// the cleanup prices and kept when it has less Metal2.
struct Costs {
  int step = 1;            // per nm on Metal1
  int metal2_factor = 3;   // Metal2 length weighs this much more
  int via = 1500;
  int bend = 200;          // each change of direction
  int iterations = 60;     // negotiation rounds before giving up
  int cleanup_metal2_factor = 12;
  int cleanup_via = 3000;
  int cleanup_passes = 3;  // 0 keeps the negotiated routes
  bool verbose = false;    // one line a round on stderr
};

struct Problem {
  Grid grid;
  Rules rules;
  Costs costs;
  std::vector<Net> nets;
  std::vector<Fixed> fixed;
  // Metal2 keeps out of these rectangles entirely (cell sides, space above pins)
  std::vector<Rect> metal2_keepout;
};

struct NetResult {
  std::vector<Rect> metal1;
  std::vector<Rect> metal2;
  std::vector<Rect> vias;
  std::vector<int> chosen;  // per terminal: index of the option taken, or -1
};

struct Result {
  bool ok = false;
  std::vector<std::string> failures;
  std::vector<NetResult> nets;
  int iterations = 0;
};

Result route(const Problem& problem);

// where one net's merged metal comes closer to itself than the spacing (a notch or gap) or
// is narrower than the width, measured edge to edge the way the kit's deck does
struct Offence {
  Rect region;  // between the two edges
  bool notch = false;
};
std::vector<Offence> offences(const std::vector<Rect>& rects, Coord space, Coord width);

}  // namespace route
