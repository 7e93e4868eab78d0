#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>

#include "gds_records.h"
#include "geometry.h"

namespace geo {

namespace {

using namespace gds;

class Writer {
 public:
  explicit Writer(const std::string& path) : out_(path, std::ios::binary) {
    if (!out_) throw std::runtime_error("cannot write " + path);
  }

  void record(Record type, const std::vector<std::uint8_t>& body = {}) {
    std::size_t length = body.size() + 4;
    if (length > 0xFFFF) throw std::runtime_error("GDS record too long");
    put16(std::uint16_t(length));
    put16(type);
    out_.write(reinterpret_cast<const char*>(body.data()), std::streamsize(body.size()));
  }

  void int16s(Record type, std::initializer_list<int> values) {
    std::vector<std::uint8_t> body;
    for (int v : values) append16(body, std::uint16_t(v));
    record(type, body);
  }

  void int32s(Record type, const std::vector<std::int32_t>& values) {
    std::vector<std::uint8_t> body;
    for (auto v : values) append32(body, std::uint32_t(v));
    record(type, body);
  }

  void reals(Record type, std::initializer_list<double> values) {
    std::vector<std::uint8_t> body;
    for (double v : values) append_real(body, v);
    record(type, body);
  }

  void text(Record type, const std::string& s) {
    std::vector<std::uint8_t> body(s.begin(), s.end());
    if (body.size() % 2) body.push_back(0);
    record(type, body);
  }

  void finish() {
    out_.flush();
    if (!out_) throw std::runtime_error("GDS write failed");
  }

 private:
  void put16(std::uint16_t v) {
    char b[2] = {char(v >> 8), char(v & 0xFF)};
    out_.write(b, 2);
  }
  static void append16(std::vector<std::uint8_t>& b, std::uint16_t v) {
    b.push_back(std::uint8_t(v >> 8));
    b.push_back(std::uint8_t(v));
  }
  static void append32(std::vector<std::uint8_t>& b, std::uint32_t v) {
    for (int s = 24; s >= 0; s -= 8) b.push_back(std::uint8_t(v >> s));
  }
  // excess-64 base-16 real of the GDSII stream format
  static void append_real(std::vector<std::uint8_t>& b, double v) {
    std::uint8_t sign = 0;
    if (v < 0) {
      sign = 0x80;
      v = -v;
    }
    int exponent = 64;
    std::uint64_t mantissa = 0;
    if (v != 0) {
      while (v >= 1.0) {
        v /= 16.0;
        ++exponent;
      }
      while (v < 1.0 / 16.0) {
        v *= 16.0;
        --exponent;
      }
      mantissa = std::uint64_t(std::llround(std::ldexp(v, 56)));
      if (mantissa >> 56) {
        mantissa >>= 4;
        ++exponent;
      }
    }
    b.push_back(std::uint8_t(sign | exponent));
    for (int s = 48; s >= 0; s -= 8) b.push_back(std::uint8_t(mantissa >> s));
  }

  std::ofstream out_;
};

void write_layer(Writer& w, Layer layer, Record datatype_record) {
  w.int16s(kLayer, {layer.layer});
  w.int16s(datatype_record, {layer.datatype});
}

void write_transform(Writer& w, const Transform& t) {
  int rotation = ((t.rotation % 360) + 360) % 360;
  if (!t.mirror_x && rotation == 0) return;
  w.int16s(kStrans, {t.mirror_x ? 0x8000 : 0});
  if (rotation) w.reals(kAngle, {double(rotation)});
}

}  // namespace

void Library::write_gds(const std::string& path) const {
  std::set<std::string> names;
  for (const auto& c : cells_) names.insert(c->name());
  for (const auto& c : cells_) {
    for (const auto& inst : c->instances()) {
      if (!names.count(inst.cell)) {
        throw std::runtime_error(c->name() + " places missing cell " + inst.cell);
      }
    }
  }

  Writer w(path);
  w.int16s(kHeader, {600});
  // fixed time stamps keep the output repeatable
  std::initializer_list<int> stamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};
  w.int16s(kBgnLib, stamp);
  w.text(kLibName, name_);
  w.reals(kUnits, {1e-3, 1e-9});

  for (const auto& cell : cells_) {
    w.int16s(kBgnStr, stamp);
    w.text(kStrName, cell->name());

    for (const auto& s : cell->rects()) {
      w.record(kBoundary);
      write_layer(w, s.layer, kDatatype);
      const Rect& r = s.rect;
      w.int32s(kXy, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
      w.record(kEndEl);
    }

    for (const auto& p : cell->polygons()) {
      w.record(kBoundary);
      write_layer(w, p.layer, kDatatype);
      std::vector<std::int32_t> xy;
      for (const auto& q : p.points) {
        xy.push_back(q.x);
        xy.push_back(q.y);
      }
      xy.push_back(p.points.front().x);
      xy.push_back(p.points.front().y);
      w.int32s(kXy, xy);
      w.record(kEndEl);
    }

    for (const auto& p : cell->paths()) {
      w.record(kPath);
      write_layer(w, p.layer, kDatatype);
      w.int16s(kPathType, {0});
      w.int32s(kWidth, {p.width});
      std::vector<std::int32_t> xy;
      for (const auto& q : p.points) {
        xy.push_back(q.x);
        xy.push_back(q.y);
      }
      w.int32s(kXy, xy);
      w.record(kEndEl);
    }

    for (const auto& l : cell->labels()) {
      w.record(kText);
      write_layer(w, l.layer, kTextType);
      w.int16s(kPresentation, {0x0005});
      w.int32s(kXy, {l.at.x, l.at.y});
      w.text(kString, l.text);
      w.record(kEndEl);
    }

    for (const auto& inst : cell->instances()) {
      w.record(kSref);
      w.text(kSname, inst.cell);
      write_transform(w, inst.transform);
      w.int32s(kXy, {inst.transform.offset.x, inst.transform.offset.y});
      w.record(kEndEl);
    }

    w.record(kEndStr);
  }
  w.record(kEndLib);
  w.finish();
}

}  // namespace geo
