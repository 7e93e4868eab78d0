#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "check.h"
#include "geometry.h"

using geo::Cell;
using geo::Coord;
using geo::GridError;
using geo::Layer;
using geo::Library;
using geo::Point;
using geo::Rect;
using geo::Transform;

namespace {

const Layer metal1{8, 0};
const Layer metal1_text{8, 25};

std::filesystem::path scratch(const std::string& name) {
  auto folder = std::filesystem::temp_directory_path() /
                ("fp_test_geometry_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);
  return folder / name;
}

Point place(const Transform& t, Point p) { return t.apply(p); }

Transform placement(Coord x, Coord y, bool mirror, int rotation) {
  Transform t;
  t.offset = Point{x, y};
  t.mirror_x = mirror;
  t.rotation = rotation;
  return t;
}

// grid

void grid_rect() {
  Cell cell("c");
  CHECK_ACCEPTS(cell.add_rect(metal1, Rect(0, 0, 100, 105)));
  CHECK_ACCEPTS(cell.add_rect(metal1, Rect(-100, -105, 0, 0)));
  CHECK_THROWS(GridError, cell.add_rect(metal1, Rect(1, 0, 100, 100)));
  CHECK_THROWS(GridError, cell.add_rect(metal1, Rect(0, 1, 100, 100)));
  CHECK_THROWS(GridError, cell.add_rect(metal1, Rect(0, 0, 101, 100)));
  CHECK_THROWS(GridError, cell.add_rect(metal1, Rect(0, 0, 100, 101)));
  CHECK_THROWS(GridError, cell.add_rect(metal1, Rect(0, 0, 99, 100)));
  CHECK_THROWS(GridError, cell.add_rect(metal1, Rect(-101, -100, 0, 0)));
  CHECK_THROWS(GridError, cell.add_rect(metal1, Rect(-100, -99, 0, 0)));
  CHECK(cell.rects().size() == 2);
}

void grid_polygon() {
  Cell cell("c");
  CHECK_ACCEPTS(cell.add_polygon(metal1, {{0, 0}, {300, 0}, {300, 100}, {0, 100}}));
  CHECK_THROWS(GridError, cell.add_polygon(metal1, {{0, 0}, {301, 0}, {301, 100}, {0, 100}}));
  CHECK_THROWS(GridError, cell.add_polygon(metal1, {{0, 0}, {300, 0}, {300, -1}, {0, 100}}));
  CHECK(cell.polygons().size() == 1);
}

void grid_path() {
  Cell cell("c");
  CHECK_ACCEPTS(cell.add_path(metal1, 150, {{0, 0}, {1000, 0}}));
  CHECK_ACCEPTS(cell.add_path(metal1, 160, {{0, 0}, {1000, 0}, {1000, -500}}));
  CHECK_THROWS(GridError, cell.add_path(metal1, 151, {{0, 0}, {1000, 0}}));
  CHECK_THROWS(GridError, cell.add_path(metal1, 149, {{0, 0}, {1000, 0}}));
  // on the grid, but the half width is not, so the edges would leave it
  CHECK_THROWS(GridError, cell.add_path(metal1, 155, {{0, 0}, {1000, 0}}));
  CHECK_THROWS(GridError, cell.add_path(metal1, 150, {{0, 0}, {1001, 0}}));
  CHECK_THROWS(GridError, cell.add_path(metal1, 150, {{0, 0}, {1000, 0}, {1000, -499}}));
  CHECK(cell.paths().size() == 2);
}

void grid_label() {
  Cell cell("c");
  CHECK_ACCEPTS(cell.add_label(metal1_text, {5, 10}, "A"));
  CHECK_THROWS(GridError, cell.add_label(metal1_text, {6, 10}, "A"));
  CHECK_THROWS(GridError, cell.add_label(metal1_text, {4, 10}, "A"));
  CHECK_THROWS(GridError, cell.add_label(metal1_text, {5, 11}, "A"));
  CHECK_THROWS(GridError, cell.add_label(metal1_text, {5, -9}, "A"));
  CHECK(cell.labels().size() == 1);
}

void grid_instance() {
  Cell cell("c");
  CHECK_ACCEPTS(cell.add_instance("leaf", placement(480, 3780, false, 0)));
  CHECK_ACCEPTS(cell.add_instance("leaf", placement(-480, -3780, true, 90)));
  CHECK_THROWS(GridError, cell.add_instance("leaf", placement(481, 3780, false, 0)));
  CHECK_THROWS(GridError, cell.add_instance("leaf", placement(480, 3781, false, 0)));
  CHECK_THROWS(GridError, cell.add_instance("leaf", placement(479, 3780, true, 180)));
  CHECK_THROWS(GridError, cell.add_instance("leaf", placement(-481, 0, false, 0)));
  CHECK(cell.instances().size() == 2);
}

// empty shapes

void empty_shapes() {
  Cell cell("c");
  CHECK_THROWS(std::invalid_argument, cell.add_rect(metal1, Rect(0, 0, 0, 100)));
  CHECK_THROWS(std::invalid_argument, cell.add_rect(metal1, Rect(0, 0, 100, 0)));
  CHECK_THROWS(std::invalid_argument, cell.add_rect(metal1, Rect(50, 50, 50, 50)));
  CHECK_THROWS(std::invalid_argument, cell.add_rect(metal1, Rect()));
  CHECK_ACCEPTS(cell.add_rect(metal1, Rect(0, 0, 5, 5)));
  CHECK_ACCEPTS(cell.add_rect(metal1, Rect(100, 100, 0, 0)));
  CHECK(cell.rects().size() == 2);
  CHECK(cell.rects().back().rect == Rect(0, 0, 100, 100));

  CHECK_THROWS(std::invalid_argument, cell.add_path(metal1, 0, {{0, 0}, {1000, 0}}));
  CHECK_THROWS(std::invalid_argument, cell.add_path(metal1, -150, {{0, 0}, {1000, 0}}));
  CHECK_ACCEPTS(cell.add_path(metal1, 10, {{0, 0}, {1000, 0}}));
  CHECK(cell.paths().size() == 1);

  CHECK_THROWS(std::invalid_argument, cell.add_label(metal1_text, {0, 0}, ""));
}

// merge

double area(const std::vector<Rect>& rects) {
  double sum = 0;
  for (const auto& r : rects) sum += double(r.width()) * r.height();
  return sum;
}

bool disjoint(const std::vector<Rect>& rects) {
  for (std::size_t i = 0; i < rects.size(); ++i) {
    for (std::size_t j = i + 1; j < rects.size(); ++j) {
      if (rects[i].overlaps(rects[j])) return false;
    }
  }
  return true;
}

bool same_points(std::vector<Point> a, std::vector<Point> b) {
  auto order = [](const Point& p, const Point& q) { return p.x != q.x ? p.x < q.x : p.y < q.y; };
  std::sort(a.begin(), a.end(), order);
  std::sort(b.begin(), b.end(), order);
  return a == b;
}

void merge_overlap() {
  std::vector<Rect> pair = {Rect(0, 0, 100, 100), Rect(50, 50, 150, 150)};
  auto regions = geo::merge(pair);
  CHECK(regions.size() == 1);
  if (regions.size() == 1) {
    CHECK(same_points(regions[0], {{0, 0}, {100, 0}, {100, 50}, {150, 50}, {150, 150}, {50, 150},
                                   {50, 100}, {0, 100}}));
  }
  auto slabs = geo::merge_to_rects(pair);
  CHECK(area(slabs) == 17500);
  CHECK(disjoint(slabs));

  std::vector<Rect> inside = {Rect(0, 0, 300, 300), Rect(100, 100, 200, 200)};
  CHECK(geo::merge(inside).size() == 1);
  CHECK(geo::merge_to_rects(inside).size() == 1);
  CHECK(area(geo::merge_to_rects(inside)) == 90000);
}

void merge_touch() {
  std::vector<Rect> side = {Rect(0, 0, 100, 100), Rect(100, 0, 200, 100)};
  auto regions = geo::merge(side);
  CHECK(regions.size() == 1);
  if (regions.size() == 1) {
    CHECK(same_points(regions[0], {{0, 0}, {200, 0}, {200, 100}, {0, 100}}));
  }
  auto slabs = geo::merge_to_rects(side);
  CHECK(slabs.size() == 1);
  if (slabs.size() == 1) CHECK(slabs[0] == Rect(0, 0, 200, 100));

  std::vector<Rect> stacked = {Rect(0, 100, 100, 250), Rect(0, 0, 100, 100)};
  CHECK(geo::merge(stacked).size() == 1);

  std::vector<Rect> offset = {Rect(0, 0, 100, 100), Rect(100, 50, 200, 150)};
  regions = geo::merge(offset);
  CHECK(regions.size() == 1);
  if (regions.size() == 1) CHECK(regions[0].size() == 8);

  // one grid step apart stays two regions
  std::vector<Rect> apart = {Rect(0, 0, 100, 100), Rect(105, 0, 200, 100)};
  CHECK(geo::merge(apart).size() == 2);
}

// spacing

void least_spacing() {
  // gaps of 185 then 180 along x, and the mirror order
  std::vector<Rect> first = {Rect(0, 0, 100, 100), Rect(285, 0, 385, 100), Rect(565, 0, 665, 100)};
  std::vector<Rect> second = {Rect(0, 0, 100, 100), Rect(280, 0, 380, 100), Rect(565, 0, 665, 100)};
  CHECK(geo::least_spacing(first) == 180);
  CHECK(geo::least_spacing(second) == 180);
  std::reverse(first.begin(), first.end());
  std::reverse(second.begin(), second.end());
  CHECK(geo::least_spacing(first) == 180);
  CHECK(geo::least_spacing(second) == 180);

  // the same along y
  std::vector<Rect> column = {Rect(0, 0, 100, 100), Rect(0, 345, 100, 400), Rect(0, 640, 100, 700)};
  CHECK(geo::least_spacing(column) == 240);
  column = {Rect(0, 0, 100, 100), Rect(0, 340, 100, 400), Rect(0, 645, 100, 700)};
  CHECK(geo::least_spacing(column) == 240);

  // a corner gap of 49.5 is below an edge gap of 50, in both orders
  std::vector<Rect> corner = {Rect(0, 0, 100, 100), Rect(135, 135, 200, 200), Rect(-150, 0, -50, 100)};
  CHECK(geo::least_spacing(corner) == 49);
  std::reverse(corner.begin(), corner.end());
  CHECK(geo::least_spacing(corner) == 49);

  // touching pieces form one region, measured to its nearest piece
  std::vector<Rect> merged = {Rect(0, 0, 100, 100), Rect(100, 0, 300, 100), Rect(480, 0, 600, 100)};
  CHECK(geo::least_spacing(merged) == 180);

  CHECK(geo::least_spacing({Rect(0, 0, 100, 100), Rect(100, 0, 200, 100)}) == -1);
  CHECK(geo::least_spacing({Rect(0, 0, 100, 100)}) == -1);
  CHECK(geo::least_spacing({}) == -1);
}

void gap() {
  Rect a(0, 0, 100, 100);
  CHECK(geo::gap(a, Rect(150, 0, 250, 100)) == 50);
  CHECK(geo::gap(Rect(150, 0, 250, 100), a) == 50);
  CHECK(geo::gap(a, Rect(0, -160, 100, -60)) == 60);
  CHECK(geo::gap(a, Rect(100, 0, 200, 100)) == 0);
  CHECK(geo::gap(a, Rect(50, 50, 200, 200)) == 0);
  CHECK(geo::gap(a, Rect(100, 100, 200, 200)) == 0);

  // corner to corner
  Rect b(130, 140, 200, 200);
  CHECK(geo::gap(a, b) == 50);
  CHECK(geo::gap(b, a) == 50);
  Rect c(-95, -75, -30, -40);
  CHECK(geo::gap(a, c) == 50);
  CHECK(geo::gap(c, a) == 50);

  // below a whole number the gap must round down, or a spacing rule of that number passes it
  Rect d(135, 135, 200, 200);
  CHECK(geo::gap(a, d) == 49);
  CHECK(geo::gap(d, a) == 49);
  Rect e(275, 140, 400, 300);
  CHECK(geo::gap(a, e) == 179);
  CHECK(geo::gap(e, a) == 179);
  CHECK(geo::gap(a, e) < 180);
}

// transforms

void transform() {
  const Point p{100, 200};
  CHECK(place(placement(1000, 2000, false, 0), p) == (Point{1100, 2200}));
  CHECK(place(placement(1000, 2000, false, 90), p) == (Point{800, 2100}));
  CHECK(place(placement(1000, 2000, false, 180), p) == (Point{900, 1800}));
  CHECK(place(placement(1000, 2000, false, 270), p) == (Point{1200, 1900}));
  CHECK(place(placement(1000, 2000, true, 0), p) == (Point{1100, 1800}));
  CHECK(place(placement(1000, 2000, true, 90), p) == (Point{1200, 2100}));
  CHECK(place(placement(1000, 2000, true, 180), p) == (Point{900, 2200}));
  CHECK(place(placement(1000, 2000, true, 270), p) == (Point{800, 1900}));
  CHECK(place(placement(1000, 2000, false, -90), p) == (Point{1200, 1900}));
  CHECK(place(placement(1000, 2000, true, 450), p) == (Point{1200, 2100}));

  CHECK(placement(0, 0, false, 90).apply(Rect(0, 0, 100, 200)) == Rect(-200, 0, 0, 100));
  CHECK(placement(10, 20, true, 0).apply(Rect(0, 0, 100, 200)) == Rect(10, -180, 110, 20));

  Cell cell("c");
  CHECK_THROWS(std::invalid_argument, cell.add_instance("leaf", placement(0, 0, false, 45)));
  CHECK_THROWS(std::invalid_argument, placement(0, 0, false, 45).apply(p));
}

// writer

void write_missing_cell() {
  auto path = scratch("missing.gds");
  std::filesystem::remove(path);
  Library library("lib");
  library.add_cell("top").add_instance("gone", placement(0, 0, false, 0));
  CHECK_THROWS(std::runtime_error, library.write_gds(path.string()));
  CHECK(!std::filesystem::exists(path));

  library.add_cell("gone").add_rect(metal1, Rect(0, 0, 100, 100));
  CHECK_ACCEPTS(library.write_gds(path.string()));
  CHECK(std::filesystem::exists(path) && std::filesystem::file_size(path) > 0);

  CHECK_THROWS(std::invalid_argument, library.add_cell("gone"));
  auto nowhere = scratch("no_such_folder") / "lib.gds";
  CHECK_THROWS(std::runtime_error, library.write_gds(nowhere.string()));
  std::filesystem::remove_all(path.parent_path());
}

// bounding box

void bbox() {
  Cell cell("c");
  CHECK(cell.bbox().empty());
  cell.add_polygon(metal1, {{100, 100}, {400, 100}, {400, 300}, {100, 300}});
  CHECK(cell.bbox() == Rect(100, 100, 400, 300));
  cell.add_rect(metal1, Rect(0, 0, 200, 200));
  CHECK(cell.bbox() == Rect(0, 0, 400, 300));
  cell.add_polygon(metal1, {{-50, 250}, {150, 250}, {150, 500}});
  CHECK(cell.bbox() == Rect(-50, 0, 400, 500));
}

const std::map<std::string, std::function<void()>> cases = {
    {"grid_rect", grid_rect},
    {"grid_polygon", grid_polygon},
    {"grid_path", grid_path},
    {"grid_label", grid_label},
    {"grid_instance", grid_instance},
    {"empty_shapes", empty_shapes},
    {"merge_overlap", merge_overlap},
    {"merge_touch", merge_touch},
    {"least_spacing", least_spacing},
    {"gap", gap},
    {"transform", transform},
    {"write_missing_cell", write_missing_cell},
    {"bbox", bbox},
};

}  // namespace

int main(int argc, char** argv) { return check::run(cases, argc, argv); }
