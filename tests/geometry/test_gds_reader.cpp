#include <unistd.h>

#include <cstdint>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "check.h"
#include "gds_reader.h"
#include "gds_records.h"

using geo::Cell;
using geo::GdsError;
using geo::Layer;
using geo::Library;
using geo::Point;
using geo::Rect;
using namespace geo::gds;

namespace {

const Layer activ{1, 0};
const Layer metal1{8, 0};
const Layer metal1_text{8, 25};

std::filesystem::path scratch(const std::string& name) {
  auto folder = std::filesystem::temp_directory_path() / ("fp_test_gds_reader_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);
  return folder / name;
}

// eight-byte reals of the stream format
const std::vector<std::uint8_t> kMilli = {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0};
const std::vector<std::uint8_t> kNano = {0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54};
const std::vector<std::uint8_t> kMicro = {0x3C, 0x10, 0xC6, 0xF7, 0xA0, 0xB5, 0xED, 0x8D};
const std::vector<std::uint8_t> kOne = {0x41, 0x10, 0, 0, 0, 0, 0, 0};

// a stream put together record by record, so that any part can be left out or spoilt
class Stream {
 public:
  Stream& raw(std::uint16_t length, std::uint16_t type, const std::vector<std::uint8_t>& body) {
    for (std::uint16_t word : {length, type}) {
      bytes.push_back(std::uint8_t(word >> 8));
      bytes.push_back(std::uint8_t(word));
    }
    bytes.insert(bytes.end(), body.begin(), body.end());
    return *this;
  }
  Stream& record(std::uint16_t type, const std::vector<std::uint8_t>& body = {}) {
    return raw(std::uint16_t(body.size() + 4), type, body);
  }
  Stream& int16(std::uint16_t type, int value) { return record(type, {std::uint8_t(value >> 8), std::uint8_t(value)}); }
  Stream& xy(const std::vector<Point>& points) {
    std::vector<std::uint8_t> body;
    for (const auto& p : points) {
      for (std::int32_t v : {p.x, p.y}) {
        for (int s = 24; s >= 0; s -= 8) body.push_back(std::uint8_t(std::uint32_t(v) >> s));
      }
    }
    return record(kXy, body);
  }
  Stream& text(std::uint16_t type, std::string s) {
    if (s.size() % 2) s.push_back('\0');
    return record(type, std::vector<std::uint8_t>(s.begin(), s.end()));
  }
  Stream& head(const std::vector<std::uint8_t>& metres = kNano) {
    std::vector<std::uint8_t> units = kMilli;
    units.insert(units.end(), metres.begin(), metres.end());
    return int16(kHeader, 600).record(kBgnLib, std::vector<std::uint8_t>(24)).text(kLibName, "t").record(kUnits, units);
  }
  Stream& structure(const std::string& name) { return record(kBgnStr, std::vector<std::uint8_t>(24)).text(kStrName, name); }
  Stream& box(Layer layer, Rect r) {
    return record(kBoundary).int16(kLayer, layer.layer).int16(kDatatype, layer.datatype)
        .xy({{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}, {r.x0, r.y0}}).record(kEndEl);
  }
  Stream& end() { return record(kEndStr); }
  Stream& finish() { return record(kEndLib); }

  std::string save(const std::string& name) const {
    auto path = scratch(name).string();
    std::ofstream out(path, std::ios::binary);
    out.write(reinterpret_cast<const char*>(bytes.data()), std::streamsize(bytes.size()));
    return path;
  }

  std::vector<std::uint8_t> bytes;
};

bool refused(const Stream& stream, const std::string& cell = "c") {
  bool failed = check::throws<GdsError>([&] { geo::read_gds(stream.save("case.gds"), {cell}); });
  if (!failed) std::fprintf(stderr, "  a spoilt stream was read\n");
  return failed;
}

Stream good() {
  Stream s;
  s.head().structure("c").box(metal1, Rect(0, 0, 100, 200)).end().finish();
  return s;
}

// what the writer draws comes back the same

void read_back() {
  Library library("t");
  Cell& a = library.add_cell("a");
  a.add_rect(metal1, Rect(-100, 0, 300, 205));
  a.add_polygon(activ, {{0, 0}, {500, 0}, {500, 300}, {250, 300}, {250, 600}, {0, 600}});
  a.add_path(metal1, 160, {{0, 0}, {1000, 0}, {1000, -500}});
  a.add_label(metal1_text, {50, 100}, "A");
  Cell& b = library.add_cell("b");
  b.add_instance("a", geo::Transform());
  b.add_rect(activ, Rect(0, 0, 5, 5));
  auto path = scratch("back.gds").string();
  library.write_gds(path);

  Library read = geo::read_gds(path, {"a"});
  CHECK(read.cells().size() == 1);
  const Cell* c = read.find("a");
  CHECK(c != nullptr);
  if (!c) return;
  CHECK(c->rects().size() == 1 && c->rects()[0].layer == metal1 && c->rects()[0].rect == Rect(-100, 0, 300, 205));
  CHECK(c->polygons().size() == 1 && c->polygons()[0].layer == activ);
  CHECK(c->polygons()[0].points == a.polygons()[0].points);
  CHECK(c->paths().size() == 1 && c->paths()[0].width == 160 && c->paths()[0].points == a.paths()[0].points);
  CHECK(c->labels().size() == 1 && c->labels()[0].text == "A" && c->labels()[0].layer == metal1_text &&
        (c->labels()[0].at == Point{50, 100}));

  // b places a; a placing structure is refused only when it is asked for
  CHECK_THROWS(GdsError, geo::read_gds(path, {"b"}));
  CHECK_THROWS(GdsError, geo::read_gds(path, {"a", "nosuch"}));
  CHECK(geo::read_gds(path, {}).cells().empty());
}

// records that a kit's stream carries besides the shapes
void read_extras() {
  Stream s;
  s.head().structure("c").record(kBoundary).int16(kLayer, 8).int16(kDatatype, 0)
      .xy({{0, 0}, {100, 0}, {100, 100}, {0, 100}, {0, 0}})
      .int16(kPropAttr, 1).text(kPropValue, "x").record(kEndEl)
      .record(kText).int16(kLayer, 8).int16(kTextType, 25).int16(kPresentation, 5).int16(kStrans, 0)
      .record(kMag, kOne).xy({{50, 50}}).text(kString, "A").record(kEndEl)
      .end().finish();
  s.bytes.resize(s.bytes.size() + 300, 0);
  Library library = geo::read_gds(s.save("extras.gds"), {"c"});
  const Cell* c = library.find("c");
  CHECK(c && c->rects().size() == 1 && c->labels().size() == 1 && c->labels()[0].text == "A");
}

// a path with extended ends (pathtype 2) comes back with flush ends half its width further out
void read_extended_path() {
  Stream s;
  s.head().structure("c").record(kPath).int16(kLayer, 8).int16(kDatatype, 0).int16(kPathType, 2)
      .record(kWidth, {0, 0, 0, 200}).xy({{0, 0}, {1000, 0}, {1000, 500}}).record(kEndEl).end().finish();
  Library library = geo::read_gds(s.save("extended.gds"), {"c"});
  const Cell* c = library.find("c");
  CHECK(c && c->paths().size() == 1);
  if (c && !c->paths().empty()) CHECK((c->paths()[0].points == std::vector<Point>{{-100, 0}, {1000, 0}, {1000, 600}}));
}

// every cut short of the whole stream fails
void read_truncated() {
  Stream whole = good();
  CHECK_ACCEPTS(geo::read_gds(whole.save("whole.gds"), {"c"}));
  int read = 0;
  for (std::size_t size = 0; size < whole.bytes.size(); ++size) {
    Stream part;
    part.bytes.assign(whole.bytes.begin(), whole.bytes.begin() + long(size));
    if (!refused(part)) ++read;
  }
  CHECK(read == 0);
}

void read_garbled() {
  CHECK_THROWS(GdsError, geo::read_gds(scratch("no_such.gds").string(), {"c"}));

  // framing
  Stream odd = good();
  odd.bytes[1] = 5;
  CHECK(refused(odd));
  Stream zero;
  zero.head().raw(0, kBgnStr, {});
  CHECK(refused(zero));
  Stream long_record;
  long_record.head().raw(400, kBgnStr, std::vector<std::uint8_t>(24));
  CHECK(refused(long_record));
  Stream after = good();
  after.bytes.push_back(0);
  after.bytes.push_back(7);
  CHECK(refused(after));
  Stream garbage;
  garbage.bytes = {'n', 'o', 't', ' ', 'a', ' ', 'G', 'D', 'S'};
  CHECK(refused(garbage));

  // library records
  Stream no_header;
  no_header.record(kBgnLib, std::vector<std::uint8_t>(24)).record(kUnits, std::vector<std::uint8_t>(16));
  CHECK(refused(no_header));
  Stream no_units;
  no_units.int16(kHeader, 600).record(kBgnLib, std::vector<std::uint8_t>(24)).structure("c").end().finish();
  CHECK(refused(no_units));
  Stream microns;
  microns.head(kMicro).structure("c").box(metal1, Rect(0, 0, 100, 100)).end().finish();
  CHECK(refused(microns));
  Stream stray;
  stray.head().box(metal1, Rect(0, 0, 100, 100)).structure("c").end().finish();
  CHECK(refused(stray));
  Stream twice;
  twice.head().structure("c").end().structure("c").end().finish();
  CHECK(refused(twice));
  Stream between;
  between.head().structure("c").end().int16(kLayer, 8).finish();
  CHECK(refused(between));

  // elements
  auto element = [](const std::function<void(Stream&)>& body) {
    Stream s;
    s.head().structure("c");
    body(s);
    s.end().finish();
    return s;
  };
  CHECK(refused(element([](Stream& s) {
    s.record(kBoundary).int16(kLayer, 8).int16(kDatatype, 0).record(kXy, std::vector<std::uint8_t>(12)).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kBoundary).int16(kLayer, 8).int16(kDatatype, 0).xy({{0, 0}, {100, 0}, {100, 100}, {0, 100}}).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kBoundary).int16(kLayer, 8).int16(kDatatype, 0).xy({{0, 0}, {100, 0}, {0, 0}}).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kBoundary).int16(kDatatype, 0).xy({{0, 0}, {100, 0}, {100, 100}, {0, 100}, {0, 0}}).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kBoundary).int16(kLayer, 8).int16(kDatatype, 0).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kBoundary).int16(kLayer, 8).int16(kDatatype, 0).int16(kBgnStr, 0)
        .xy({{0, 0}, {100, 0}, {100, 100}, {0, 100}, {0, 0}}).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kPath).int16(kLayer, 8).int16(kDatatype, 0).int16(kPathType, 1).record(kWidth, {0, 0, 0, 200})
        .xy({{0, 0}, {1000, 0}}).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kPath).int16(kLayer, 8).int16(kDatatype, 0).xy({{0, 0}, {1000, 0}}).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kText).int16(kLayer, 8).int16(kTextType, 25).xy({{0, 0}, {5, 5}}).text(kString, "A").record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kBoundary).int16(kLayer, 8).int16(kDatatype, 0).xy({{0, 0}, {101, 0}, {101, 100}, {0, 100}, {0, 0}})
        .record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kAref).text(kSname, "d").int16(kColRow, 0).xy({{0, 0}, {100, 0}, {0, 100}}).record(kEndEl);
  })));
  CHECK(refused(element([](Stream& s) {
    s.record(kBox).int16(kLayer, 8).int16(kBoxType, 0).xy({{0, 0}, {100, 0}, {100, 100}, {0, 100}, {0, 0}}).record(kEndEl);
  })));
  // the same AREF in a structure that is not asked for is passed over
  Stream other = element([](Stream& s) {
    s.record(kAref).text(kSname, "d").int16(kColRow, 0).xy({{0, 0}, {100, 0}, {0, 100}}).record(kEndEl);
  });
  CHECK(!check::throws<GdsError>([&] { geo::read_gds(other.save("other.gds"), {}); }));
}

}  // namespace

int main(int argc, char** argv) {
  int status = check::run({{"read_back", read_back},
                           {"read_extras", read_extras},
                           {"read_extended_path", read_extended_path},
                           {"read_truncated", read_truncated},
                           {"read_garbled", read_garbled}},
                          argc, argv);
  std::filesystem::remove_all(scratch("x").parent_path());
  return status;
}
