#include "geometry.h"

#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <cmath>
#include <limits>

namespace gtl = boost::polygon;

namespace geo {

Coord snap_check(Coord value, const char* what) {
  if (value % kGrid != 0) {
    throw GridError(std::string(what) + " " + std::to_string(value) + " nm is off the 5 nm grid");
  }
  return value;
}

Rect::Rect(Coord left, Coord bottom, Coord right, Coord top)
    : x0(std::min(left, right)), y0(std::min(bottom, top)), x1(std::max(left, right)),
      y1(std::max(bottom, top)) {}

Rect Rect::united(const Rect& other) const {
  if (empty()) return other;
  if (other.empty()) return *this;
  return Rect(std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1),
              std::max(y1, other.y1));
}

Point Transform::apply(const Point& p) const {
  Point q = p;
  if (mirror_x) q.y = -q.y;
  switch (((rotation % 360) + 360) % 360) {
    case 0: break;
    case 90: q = Point{-q.y, q.x}; break;
    case 180: q = Point{-q.x, -q.y}; break;
    case 270: q = Point{q.y, -q.x}; break;
    default: throw std::invalid_argument("rotation must be a multiple of 90 degrees");
  }
  return Point{q.x + offset.x, q.y + offset.y};
}

Rect Transform::apply(const Rect& r) const {
  Point a = apply(Point{r.x0, r.y0});
  Point b = apply(Point{r.x1, r.y1});
  return Rect(a.x, a.y, b.x, b.y);
}

Cell::Cell(std::string name) : name_(std::move(name)) {
  if (name_.empty()) throw std::invalid_argument("a cell needs a name");
}

static void check_point(const Point& p) {
  snap_check(p.x, "x");
  snap_check(p.y, "y");
}

void Cell::add_rect(Layer layer, const Rect& rect) {
  check_point(Point{rect.x0, rect.y0});
  check_point(Point{rect.x1, rect.y1});
  if (rect.empty()) throw std::invalid_argument("empty rectangle in " + name_);
  rects_.push_back(Shape{layer, rect});
}

void Cell::add_polygon(Layer layer, const std::vector<Point>& points) {
  if (points.size() < 3) throw std::invalid_argument("a polygon needs three points");
  for (const auto& p : points) check_point(p);
  polygons_.push_back(Polygon{layer, points});
}

void Cell::add_path(Layer layer, Coord width, const std::vector<Point>& points) {
  if (points.size() < 2) throw std::invalid_argument("a path needs two points");
  if (width <= 0) throw std::invalid_argument("path width must be positive in " + name_);
  snap_check(width, "path width");
  // half the width must land on the grid too, or the outline leaves it
  if ((width / 2) % kGrid != 0 || width % 2 != 0) {
    throw GridError("path width " + std::to_string(width) + " nm puts its edges off the grid");
  }
  for (const auto& p : points) check_point(p);
  paths_.push_back(Path{layer, width, points});
}

void Cell::add_label(Layer layer, Point at, const std::string& text) {
  check_point(at);
  if (text.empty()) throw std::invalid_argument("empty label");
  labels_.push_back(Label{layer, at, text});
}

void Cell::add_instance(const std::string& cell, const Transform& transform) {
  check_point(transform.offset);
  if (transform.rotation % 90 != 0) throw std::invalid_argument("rotation must be a multiple of 90");
  instances_.push_back(Instance{cell, transform});
}

std::vector<Rect> Cell::rects_on(Layer layer) const {
  std::vector<Rect> out;
  for (const auto& s : rects_) {
    if (s.layer == layer) out.push_back(s.rect);
  }
  return out;
}

Rect Cell::bbox() const {
  Rect box;
  for (const auto& s : rects_) box = box.united(s.rect);
  for (const auto& p : polygons_) {
    Rect hull(p.points.front().x, p.points.front().y, p.points.front().x, p.points.front().y);
    for (const auto& q : p.points) {
      hull = Rect(std::min(hull.x0, q.x), std::min(hull.y0, q.y), std::max(hull.x1, q.x),
                  std::max(hull.y1, q.y));
    }
    box = box.united(hull);
  }
  return box;
}

Library::Library(std::string name) : name_(std::move(name)) {}

Cell& Library::add_cell(const std::string& name) {
  if (find(name)) throw std::invalid_argument("cell " + name + " exists");
  cells_.push_back(std::make_unique<Cell>(name));
  return *cells_.back();
}

Cell* Library::find(const std::string& name) {
  for (auto& c : cells_) {
    if (c->name() == name) return c.get();
  }
  return nullptr;
}

using Set = gtl::polygon_90_set_data<Coord>;

static Set to_set(const std::vector<Rect>& rects) {
  Set set;
  for (const auto& r : rects) {
    if (!r.empty()) set.insert(gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
  }
  return set;
}

std::vector<std::vector<Point>> merge(const std::vector<Rect>& rects) {
  Set set = to_set(rects);
  std::vector<gtl::polygon_90_with_holes_data<Coord>> polys;
  set.get(polys);
  std::vector<std::vector<Point>> out;
  for (const auto& poly : polys) {
    std::vector<Point> outline;
    for (auto it = gtl::begin_points(poly); it != gtl::end_points(poly); ++it) {
      outline.push_back(Point{gtl::x(*it), gtl::y(*it)});
    }
    out.push_back(outline);
  }
  return out;
}

std::vector<Rect> merge_to_rects(const std::vector<Rect>& rects) {
  Set set = to_set(rects);
  std::vector<gtl::rectangle_data<Coord>> slabs;
  set.get_rectangles(slabs);
  std::vector<Rect> out;
  for (const auto& s : slabs) {
    out.emplace_back(gtl::xl(s), gtl::yl(s), gtl::xh(s), gtl::yh(s));
  }
  return out;
}

Coord least_spacing(const std::vector<Rect>& rects) {
  Set set = to_set(rects);
  std::vector<gtl::polygon_90_with_holes_data<Coord>> polys;
  set.get(polys);
  if (polys.size() < 2) return -1;
  std::vector<std::vector<Rect>> regions;
  for (const auto& poly : polys) {
    Set one;
    one.insert(poly);
    std::vector<gtl::rectangle_data<Coord>> slabs;
    one.get_rectangles(slabs);
    std::vector<Rect> region;
    for (const auto& s : slabs) region.emplace_back(gtl::xl(s), gtl::yl(s), gtl::xh(s), gtl::yh(s));
    regions.push_back(region);
  }
  Coord best = std::numeric_limits<Coord>::max();
  for (size_t i = 0; i < regions.size(); ++i) {
    for (size_t j = i + 1; j < regions.size(); ++j) {
      for (const auto& a : regions[i]) {
        for (const auto& b : regions[j]) best = std::min(best, gap(a, b));
      }
    }
  }
  return best;
}

struct Merged::Set {
  gtl::polygon_90_set_data<Coord> data;
};

Merged::Merged(const std::vector<Rect>& rects) : set_(std::make_unique<Set>()) {
  for (const auto& r : rects) set_->data.insert(gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
}

Merged::~Merged() = default;

long long Merged::area() const { return (long long)gtl::area(set_->data); }

long long Merged::area_in(const Rect& window) const {
  using namespace gtl::operators;
  if (window.empty()) return 0;
  gtl::polygon_90_set_data<Coord> box;
  box.insert(gtl::rectangle_data<Coord>(window.x0, window.y0, window.x1, window.y1));
  box &= set_->data;
  return (long long)gtl::area(box);
}

std::vector<Region> Merged::regions() const {
  std::vector<gtl::polygon_90_with_holes_data<Coord>> polys;
  set_->data.get(polys);
  std::vector<Region> out;
  for (const auto& poly : polys) {
    Region region;
    for (auto it = poly.begin(); it != poly.end(); ++it) region.outline.push_back(Point{(*it).x(), (*it).y()});
    for (auto hole = poly.begin_holes(); hole != poly.end_holes(); ++hole) {
      std::vector<Point> ring;
      for (auto it = hole->begin(); it != hole->end(); ++it) ring.push_back(Point{(*it).x(), (*it).y()});
      region.holes.push_back(ring);
    }
    region.area = (long long)gtl::area(poly);
    gtl::rectangle_data<Coord> box;
    gtl::extents(box, poly);
    region.box = Rect(gtl::xl(box), gtl::yl(box), gtl::xh(box), gtl::yh(box));
    out.push_back(std::move(region));
  }
  return out;
}

}  // namespace geo
