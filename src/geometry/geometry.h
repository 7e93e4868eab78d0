#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace geo {

// database units of 1 nm
using Coord = std::int32_t;

constexpr Coord kGrid = 5;

class GridError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

Coord snap_check(Coord value, const char* what);

struct Point {
  Coord x = 0;
  Coord y = 0;
  bool operator==(const Point& other) const { return x == other.x && y == other.y; }
};

struct Layer {
  int layer = 0;
  int datatype = 0;
  bool operator<(const Layer& other) const {
    return layer != other.layer ? layer < other.layer : datatype < other.datatype;
  }
  bool operator==(const Layer& other) const {
    return layer == other.layer && datatype == other.datatype;
  }
};

struct Rect {
  Coord x0 = 0;
  Coord y0 = 0;
  Coord x1 = 0;
  Coord y1 = 0;

  Rect() = default;
  Rect(Coord left, Coord bottom, Coord right, Coord top);

  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  bool overlaps(const Rect& other) const {
    return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
  }
  bool contains(const Rect& other) const {
    return x0 <= other.x0 && y0 <= other.y0 && other.x1 <= x1 && other.y1 <= y1;
  }
  Rect grown(Coord by) const { return Rect(x0 - by, y0 - by, x1 + by, y1 + by); }
  Rect moved(Coord dx, Coord dy) const { return Rect(x0 + dx, y0 + dy, x1 + dx, y1 + dy); }
  Rect united(const Rect& other) const;
  bool operator==(const Rect& other) const {
    return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
  }
};

// Manhattan distance-free spacing: the gap between two rectangles, 0 when they touch or overlap
inline Coord gap(const Rect& a, const Rect& b) {
  Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
  Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
  if (dx == 0) return dy;
  if (dy == 0) return dx;
  // corner to corner, rounded down so that gap < rule holds exactly when the deck flags it
  double d = std::sqrt(double(dx) * dx + double(dy) * dy);
  return Coord(std::floor(d));
}

struct Polygon {
  Layer layer;
  std::vector<Point> points;
};

// GDS path with square ends flush at the end points (pathtype 0)
struct Path {
  Layer layer;
  Coord width = 0;
  std::vector<Point> points;
};

struct Label {
  Layer layer;
  Point at;
  std::string text;
};

// rotation in degrees counter-clockwise (0, 90, 180, 270), applied after the mirror about x
struct Transform {
  Point offset;
  bool mirror_x = false;
  int rotation = 0;
  Point apply(const Point& p) const;
  Rect apply(const Rect& r) const;
};

struct Instance {
  std::string cell;
  Transform transform;
};

struct Shape {
  Layer layer;
  Rect rect;
};

class Cell {
 public:
  explicit Cell(std::string name);

  const std::string& name() const { return name_; }

  void add_rect(Layer layer, const Rect& rect);
  void add_polygon(Layer layer, const std::vector<Point>& points);
  void add_path(Layer layer, Coord width, const std::vector<Point>& points);
  void add_label(Layer layer, Point at, const std::string& text);
  void add_instance(const std::string& cell, const Transform& transform);

  const std::vector<Shape>& rects() const { return rects_; }
  const std::vector<Polygon>& polygons() const { return polygons_; }
  const std::vector<Path>& paths() const { return paths_; }
  const std::vector<Label>& labels() const { return labels_; }
  const std::vector<Instance>& instances() const { return instances_; }

  std::vector<Rect> rects_on(Layer layer) const;
  Rect bbox() const;

 private:
  std::string name_;
  std::vector<Shape> rects_;
  std::vector<Polygon> polygons_;
  std::vector<Path> paths_;
  std::vector<Label> labels_;
  std::vector<Instance> instances_;
};

class Library {
 public:
  explicit Library(std::string name);

  Cell& add_cell(const std::string& name);
  Cell* find(const std::string& name);
  const std::vector<std::unique_ptr<Cell>>& cells() const { return cells_; }
  const std::string& name() const { return name_; }

  // throws on a reference to a missing cell
  void write_gds(const std::string& path) const;

 private:
  std::string name_;
  std::vector<std::unique_ptr<Cell>> cells_;
};

// union of rectangles, as the outlines of the merged regions
std::vector<std::vector<Point>> merge(const std::vector<Rect>& rects);

// the merged rectangles as maximal horizontal slabs, for spacing queries
std::vector<Rect> merge_to_rects(const std::vector<Rect>& rects);

// least gap between two disjoint merged regions of the set, or -1 when all is one region
Coord least_spacing(const std::vector<Rect>& rects);

// one merged region: its outline, its holes, its area net of the holes, and its extent
struct Region {
  std::vector<Point> outline;
  std::vector<std::vector<Point>> holes;
  long long area = 0;
  Rect box;
};

// the union of rectangles, kept for repeated area queries, with every rectangle taken as given
class Merged {
 public:
  explicit Merged(const std::vector<Rect>& rects);
  ~Merged();
  Merged(const Merged&) = delete;
  Merged& operator=(const Merged&) = delete;

  long long area() const;
  long long area_in(const Rect& window) const;  // 0 for an empty window
  std::vector<Region> regions() const;

 private:
  struct Set;
  std::unique_ptr<Set> set_;
};

}  // namespace geo
