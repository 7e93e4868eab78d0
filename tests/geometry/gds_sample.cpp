#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "geometry.h"

namespace {

using geo::Coord;
using geo::Layer;
using geo::Point;
using geo::Rect;
using geo::Transform;

struct RectItem {
  Layer layer;
  Rect rect;
};

struct PolygonItem {
  Layer layer;
  std::vector<Point> points;
};

struct PathItem {
  Layer layer;
  Coord width;
  std::vector<Point> points;
};

struct LabelItem {
  Layer layer;
  Point at;
  std::string text;
};

struct InstanceItem {
  std::string cell;
  Transform transform;
};

struct CellItem {
  std::string name;
  std::vector<RectItem> rects;
  std::vector<PolygonItem> polygons;
  std::vector<PathItem> paths;
  std::vector<LabelItem> labels;
  std::vector<InstanceItem> instances;
};

Transform placement(Coord x, Coord y, bool mirror, int rotation) {
  Transform t;
  t.offset = Point{x, y};
  t.mirror_x = mirror;
  t.rotation = rotation;
  return t;
}

// the intended content, written once and fed to both outputs
std::vector<CellItem> sample() {
  CellItem leaf;
  leaf.name = "fp_sample_leaf";
  leaf.rects = {
      {{189, 4}, Rect(0, 0, 960, 3780)},
      {{8, 0}, Rect(60, 300, 240, 1500)},
      {{8, 2}, Rect(60, 300, 240, 1500)},
      {{10, 0}, Rect(400, 2000, 600, 3400)},
      {{19, 0}, Rect(405, 2005, 595, 2195)},
  };
  leaf.polygons = {
      {{8, 0}, {{300, 300}, {900, 300}, {900, 500}, {500, 500}, {500, 1200}, {300, 1200}}},
  };
  leaf.paths = {
      {{10, 0}, 200, {{100, 2600}, {800, 2600}, {800, 3600}}},
  };
  leaf.labels = {
      {{8, 25}, {150, 900}, "A"},
      {{8, 25}, {480, 3700}, "VDD"},
      {{10, 25}, {500, 3000}, "CLKD"},
  };

  CellItem top;
  top.name = "fp_sample_top";
  top.rects = {
      {{189, 4}, Rect(-8000, -5000, 30000, 20000)},
      {{8, 0}, Rect(-3000, -2500, -1000, -2000)},
      {{10, 0}, Rect(-2000000000, 1999990000, -1999990000, 2000000000)},
  };
  top.paths = {
      {{8, 0}, 160, {{-4000, 0}, {-4000, 5000}, {-2500, 5000}}},
  };
  top.labels = {
      {{8, 25}, {-2000, -2250}, "TOP_1"},
  };
  top.instances = {
      {leaf.name, placement(2000, 0, false, 0)},
      {leaf.name, placement(8000, 0, false, 90)},
      {leaf.name, placement(-6000, -1000, false, 180)},
      {leaf.name, placement(14000, 4000, false, 270)},
      {leaf.name, placement(2000, 10000, true, 0)},
      {leaf.name, placement(8000, 10000, true, 90)},
      {leaf.name, placement(14000, 14000, true, 270)},
  };

  return {leaf, top};
}

std::string quoted(const std::string& s) {
  std::string out = "\"";
  for (char c : s) {
    if (c == '"' || c == '\\') out += '\\';
    out += c;
  }
  return out + "\"";
}

std::string point(const Point& p) {
  return "[" + std::to_string(p.x) + ", " + std::to_string(p.y) + "]";
}

std::string point_list(const std::vector<Point>& points) {
  std::string out = "[";
  for (std::size_t i = 0; i < points.size(); ++i) out += (i ? ", " : "") + point(points[i]);
  return out + "]";
}

std::string box(const Rect& r) {
  std::ostringstream out;
  out << "[" << r.x0 << ", " << r.y0 << ", " << r.x1 << ", " << r.y1 << "]";
  return out.str();
}

std::string layer_fields(Layer layer, const char* type_name) {
  std::ostringstream out;
  out << "\"layer\": " << layer.layer << ", \"" << type_name << "\": " << layer.datatype;
  return out.str();
}

template <typename Item, typename Format>
void write_list(std::ostream& out, const char* key, const std::vector<Item>& items, Format format,
                bool last = false) {
  out << "      " << quoted(key) << ": [";
  for (std::size_t i = 0; i < items.size(); ++i) {
    out << (i ? "," : "") << "\n        {" << format(items[i]) << "}";
  }
  out << (items.empty() ? "]" : "\n      ]") << (last ? "\n" : ",\n");
}

void write_listing(const std::string& path, const std::vector<CellItem>& cells) {
  std::map<std::string, const CellItem*> by_name;
  for (const auto& cell : cells) by_name[cell.name] = &cell;

  std::ofstream out(path);
  if (!out) throw std::runtime_error("cannot write " + path);
  out << "{\n";
  out << "  \"generated_by\": \"tests/geometry/gds_sample.cpp\",\n";
  out << "  \"library\": \"fp_sample\",\n";
  out << "  \"user_unit_m\": 1e-6,\n";
  out << "  \"database_unit_m\": 1e-9,\n";
  out << "  \"cells\": [";
  for (std::size_t c = 0; c < cells.size(); ++c) {
    const CellItem& cell = cells[c];
    out << (c ? "," : "") << "\n    {\n";
    out << "      \"name\": " << quoted(cell.name) << ",\n";
    write_list(out, "rects", cell.rects, [](const RectItem& r) {
      return layer_fields(r.layer, "datatype") + ", \"box\": " + box(r.rect);
    });
    write_list(out, "polygons", cell.polygons, [](const PolygonItem& p) {
      return layer_fields(p.layer, "datatype") + ", \"points\": " + point_list(p.points);
    });
    write_list(out, "paths", cell.paths, [](const PathItem& p) {
      return layer_fields(p.layer, "datatype") + ", \"width\": " + std::to_string(p.width) +
             ", \"points\": " + point_list(p.points);
    });
    write_list(out, "labels", cell.labels, [](const LabelItem& l) {
      return layer_fields(l.layer, "texttype") + ", \"text\": " + quoted(l.text) +
             ", \"at\": " + point(l.at);
    });
    write_list(
        out, "instances", cell.instances,
        [&](const InstanceItem& i) {
          // child boundaries moved by the core's own transform, for the flattened comparison
          std::vector<PolygonItem> outlines;
          const CellItem* child = by_name.at(i.cell);
          for (const auto& r : child->rects) {
            outlines.push_back({r.layer, {{r.rect.x0, r.rect.y0}, {r.rect.x1, r.rect.y0},
                                          {r.rect.x1, r.rect.y1}, {r.rect.x0, r.rect.y1}}});
          }
          for (const auto& p : child->polygons) outlines.push_back(p);
          std::string placed = "[";
          for (std::size_t k = 0; k < outlines.size(); ++k) {
            std::vector<Point> moved;
            for (const auto& q : outlines[k].points) moved.push_back(i.transform.apply(q));
            placed += std::string(k ? ", " : "") + "{" + layer_fields(outlines[k].layer, "datatype") +
                      ", \"points\": " + point_list(moved) + "}";
          }
          placed += "]";
          return "\"cell\": " + quoted(i.cell) + ", \"mirror_x\": " +
                 (i.transform.mirror_x ? "true" : "false") +
                 ", \"rotation\": " + std::to_string(i.transform.rotation) +
                 ", \"offset\": " + point(i.transform.offset) + ", \"placed\": " + placed;
        },
        true);
    out << "    }";
  }
  out << "\n  ]\n}\n";
  if (!out) throw std::runtime_error("cannot write " + path);
}

void write_gds(const std::string& path, const std::vector<CellItem>& cells) {
  geo::Library library("fp_sample");
  for (const auto& item : cells) {
    geo::Cell& cell = library.add_cell(item.name);
    for (const auto& r : item.rects) cell.add_rect(r.layer, r.rect);
    for (const auto& p : item.polygons) cell.add_polygon(p.layer, p.points);
    for (const auto& p : item.paths) cell.add_path(p.layer, p.width, p.points);
    for (const auto& l : item.labels) cell.add_label(l.layer, l.at, l.text);
    for (const auto& i : item.instances) cell.add_instance(i.cell, i.transform);
  }
  library.write_gds(path);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::cerr << "usage: gds_sample OUT.gds OUT.json\n";
    return 2;
  }
  try {
    std::vector<CellItem> cells = sample();
    write_gds(argv[1], cells);
    write_listing(argv[2], cells);
  } catch (const std::exception& error) {
    std::cerr << "gds_sample: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
