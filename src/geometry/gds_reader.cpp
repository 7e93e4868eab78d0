#include "gds_reader.h"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <iterator>
#include <optional>
#include <set>

#include "gds_records.h"

namespace geo {

namespace {

using namespace gds;

struct RecordView {
  std::size_t at = 0;  // byte offset in the file
  std::uint16_t type = 0;
  const std::uint8_t* body = nullptr;
  std::size_t size = 0;
};

// one element as read, before it is added to a cell
struct Element {
  std::uint16_t kind = 0;
  std::optional<int> layer;
  std::optional<int> datatype;
  std::vector<Point> points;
  std::optional<int> width;
  int path_type = 0;
  std::string text;
};

class Reader {
 public:
  Reader(std::string path, std::vector<std::uint8_t> bytes) : path_(std::move(path)), bytes_(std::move(bytes)) {}

  bool done() const { return offset_ >= bytes_.size(); }

  RecordView next() {
    if (bytes_.size() - offset_ < 4) fail(offset_, "ends inside a record header");
    std::size_t length = std::size_t(bytes_[offset_]) << 8 | bytes_[offset_ + 1];
    RecordView record;
    record.at = offset_;
    record.type = std::uint16_t(bytes_[offset_ + 2] << 8 | bytes_[offset_ + 3]);
    if (length < 4 || length % 2) fail(offset_, "has a record of length " + std::to_string(length));
    if (length > bytes_.size() - offset_) fail(offset_, "ends inside a record");
    record.body = bytes_.data() + offset_ + 4;
    record.size = length - 4;
    offset_ += length;
    return record;
  }

  // only zero padding may follow ENDLIB
  void rest_is_padding() {
    for (std::size_t k = offset_; k < bytes_.size(); ++k) {
      if (bytes_[k]) fail(k, "has data after ENDLIB");
    }
  }

  [[noreturn]] void fail(std::size_t at, const std::string& what) const {
    throw GdsError(path_ + ": byte " + std::to_string(at) + ": " + what);
  }

  int int16(const RecordView& r) const {
    if (r.size != 2) fail(r.at, "has a 2-byte record of " + std::to_string(r.size) + " bytes");
    return std::int16_t(r.body[0] << 8 | r.body[1]);
  }

  std::int32_t int32_at(const RecordView& r, std::size_t k) const {
    const std::uint8_t* b = r.body + 4 * k;
    return std::int32_t(std::uint32_t(b[0]) << 24 | std::uint32_t(b[1]) << 16 | std::uint32_t(b[2]) << 8 | b[3]);
  }

  // excess-64 base-16 real of the stream format
  double real_at(const RecordView& r, std::size_t k) const {
    const std::uint8_t* b = r.body + 8 * k;
    std::uint64_t mantissa = 0;
    for (int j = 1; j < 8; ++j) mantissa = mantissa << 8 | b[j];
    double value = std::ldexp(double(mantissa), -56) * std::pow(16.0, int(b[0] & 0x7F) - 64);
    return (b[0] & 0x80) ? -value : value;
  }

  std::string text(const RecordView& r) const {
    std::string s(reinterpret_cast<const char*>(r.body), r.size);
    while (!s.empty() && s.back() == '\0') s.pop_back();
    return s;
  }

 private:
  std::string path_;
  std::vector<std::uint8_t> bytes_;
  std::size_t offset_ = 0;
};

std::string element_name(std::uint16_t kind) {
  switch (kind) {
    case kBoundary: return "BOUNDARY";
    case kPath: return "PATH";
    case kSref: return "SREF";
    case kAref: return "AREF";
    case kText: return "TEXT";
    case kNode: return "NODE";
    case kBox: return "BOX";
    default: return "element";
  }
}

bool is_rectangle(const std::vector<Point>& p) {
  if (p.size() != 5) return false;
  bool horizontal_first = p[0].y == p[1].y && p[1].x == p[2].x && p[2].y == p[3].y && p[3].x == p[0].x;
  bool vertical_first = p[0].x == p[1].x && p[1].y == p[2].y && p[2].x == p[3].x && p[3].y == p[0].y;
  return horizontal_first || vertical_first;
}

// a path with ends extended by half its width (pathtype 2) becomes one with flush ends
std::vector<Point> extend_ends(std::vector<Point> points, Coord half) {
  auto push = [half](Point& end, const Point& inner) {
    if (end.x == inner.x && end.y != inner.y) end.y += end.y > inner.y ? half : -half;
    else if (end.y == inner.y && end.x != inner.x) end.x += end.x > inner.x ? half : -half;
    else throw std::invalid_argument("an extended path end needs a horizontal or vertical segment");
  };
  push(points.front(), points[1]);
  push(points.back(), points[points.size() - 2]);
  return points;
}

void add_element(Cell& cell, const Element& e) {
  switch (e.kind) {
    case kBoundary:
      if (e.points.size() < 4 || !(e.points.front() == e.points.back())) {
        throw std::invalid_argument("a BOUNDARY must be closed and have four points or more");
      }
      if (is_rectangle(e.points)) {
        cell.add_rect(Layer{*e.layer, *e.datatype}, Rect(e.points[0].x, e.points[0].y, e.points[2].x, e.points[2].y));
      } else {
        cell.add_polygon(Layer{*e.layer, *e.datatype}, std::vector<Point>(e.points.begin(), e.points.end() - 1));
      }
      break;
    case kPath: {
      if (!e.width || *e.width <= 0) throw std::invalid_argument("a PATH needs a positive width");
      if (e.path_type != 0 && e.path_type != 2) {
        throw std::invalid_argument("PATHTYPE " + std::to_string(e.path_type) + " is not read");
      }
      if (e.points.size() < 2) throw std::invalid_argument("a PATH needs two points");
      auto points = e.path_type == 2 ? extend_ends(e.points, *e.width / 2) : e.points;
      cell.add_path(Layer{*e.layer, *e.datatype}, *e.width, points);
      break;
    }
    case kText:
      if (e.points.size() != 1) throw std::invalid_argument("a TEXT needs one point");
      cell.add_label(Layer{*e.layer, *e.datatype}, e.points.front(), e.text);
      break;
    default:
      throw std::invalid_argument(element_name(e.kind) +
                                  " is not read; only flat cells of boundaries, paths and texts are");
  }
}

}  // namespace

Library read_gds(const std::string& path, const std::vector<std::string>& cells) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw GdsError("cannot read " + path);
  std::vector<std::uint8_t> bytes((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
  Reader in(path, std::move(bytes));
  std::set<std::string> wanted(cells.begin(), cells.end());

  RecordView r = in.next();
  if (r.type != kHeader) in.fail(r.at, "does not begin with a HEADER record");
  r = in.next();
  if (r.type != kBgnLib) in.fail(r.at, "has no BGNLIB after its HEADER");

  // library records up to the first structure; only the units matter here
  std::string library_name;
  bool units = false;
  const std::set<std::uint16_t> library_records = {kLibName, kUnits, kRefLibs, kFonts, kGenerations, kAttrTable,
                                                     kFormat, kMask, kEndMasks, kLibDirSize, kSrfName, kLibSecur};
  for (r = in.next(); r.type != kBgnStr && r.type != kEndLib; r = in.next()) {
    if (!library_records.count(r.type)) {
      in.fail(r.at, "has record type " + std::to_string(r.type) + " before its first structure");
    }
    if (r.type == kLibName) library_name = in.text(r);
    if (r.type == kUnits) {
      if (r.size != 16) in.fail(r.at, "has a UNITS record of " + std::to_string(r.size) + " bytes");
      double metres = in.real_at(r, 1);
      if (std::fabs(metres / 1e-9 - 1.0) > 1e-9) {
        in.fail(r.at, "has a database unit of " + std::to_string(metres) + " m; only 1 nm is read");
      }
      units = true;
    }
  }
  if (!units) in.fail(r.at, "has no UNITS record before its first structure");

  Library library(library_name.empty() ? path : library_name);
  std::set<std::string> found;
  while (r.type == kBgnStr) {
    RecordView name = in.next();
    if (name.type != kStrName) in.fail(name.at, "has a structure without STRNAME");
    std::string structure = in.text(name);
    bool keep = wanted.count(structure) > 0;
    if (keep && !found.insert(structure).second) in.fail(name.at, "has a second structure " + structure);
    Cell* cell = keep ? &library.add_cell(structure) : nullptr;

    for (r = in.next(); r.type != kEndStr; r = in.next()) {
      if (r.type == kStrClass) continue;
      Element e;
      e.kind = r.type;
      if (e.kind != kBoundary && e.kind != kPath && e.kind != kSref && e.kind != kAref && e.kind != kText &&
          e.kind != kNode && e.kind != kBox) {
        in.fail(r.at, "has record type " + std::to_string(r.type) + " where an element or ENDSTR belongs");
      }
      std::size_t start = r.at;
      for (r = in.next(); r.type != kEndEl; r = in.next()) {
        switch (r.type) {
          case kLayer: e.layer = in.int16(r); break;
          case kDatatype:
          case kTextType: e.datatype = in.int16(r); break;
          case kWidth:
            if (r.size != 4) in.fail(r.at, "has a WIDTH record of " + std::to_string(r.size) + " bytes");
            e.width = in.int32_at(r, 0);
            break;
          case kPathType: e.path_type = in.int16(r); break;
          case kString: e.text = in.text(r); break;
          case kXy:
            if (r.size == 0 || r.size % 8) in.fail(r.at, "has an XY record of " + std::to_string(r.size) + " bytes");
            for (std::size_t k = 0; k < r.size / 4; k += 2) {
              e.points.push_back(Point{in.int32_at(r, k), in.int32_at(r, k + 1)});
            }
            break;
          case kSname: case kColRow: case kStrans: case kMag: case kAngle: case kPresentation:
          case kElFlags: case kPlex: case kPropAttr: case kPropValue: case kBgnExtn: case kEndExtn:
          case kNodeType: case kBoxType:
            break;
          default:
            in.fail(r.at, "has record type " + std::to_string(r.type) + " inside an element");
        }
      }
      if (!cell) continue;
      if (e.points.empty()) in.fail(start, structure + ": " + element_name(e.kind) + " has no XY");
      if ((e.kind == kBoundary || e.kind == kPath || e.kind == kText) && (!e.layer || !e.datatype)) {
        in.fail(start, structure + ": " + element_name(e.kind) + " has no layer and type");
      }
      try {
        add_element(*cell, e);
      } catch (const std::exception& error) {
        in.fail(start, structure + ": " + error.what());
      }
    }
    r = in.next();
  }
  if (r.type != kEndLib) in.fail(r.at, "has record type " + std::to_string(r.type) + " between structures");
  in.rest_is_padding();

  for (const auto& name : cells) {
    if (!found.count(name)) throw GdsError(path + " has no structure " + name);
  }
  return library;
}

}  // namespace geo
