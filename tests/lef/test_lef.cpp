#include <fstream>
#include <sstream>
#include <string>

#include "check.h"
#include "lef_writer.h"

namespace {

using geo::Rect;

lef::Macro sample() {
  lef::Macro m;
  m.comment = "sample";
  m.name = "tiny_inv";
  m.width = 960;
  m.height = 3780;
  lef::Pin a{"A", "INPUT", "SIGNAL", {{"Metal1", Rect(250, 1500, 510, 2000)}}};
  a.gate_area = 241800;
  lef::Pin vdd{"VDD", "INOUT", "POWER", {{"Metal1", Rect(0, 3560, 960, 4000)}}};
  m.pins = {a, vdd};
  m.obstructions = {{"Metal1", Rect(600, 500, 760, 3000)}, {"Metal2", Rect(300, 800, 700, 1000)}};
  return m;
}

void text() {
  std::string expected =
      "# sample\n"
      "VERSION 5.7 ;\n"
      "BUSBITCHARS \"[]\" ;\n"
      "DIVIDERCHAR \"/\" ;\n"
      "\n"
      "MACRO tiny_inv\n"
      "  CLASS CORE ;\n"
      "  ORIGIN 0 0 ;\n"
      "  FOREIGN tiny_inv 0 0 ;\n"
      "  SIZE 0.96 BY 3.78 ;\n"
      "  SYMMETRY X Y ;\n"
      "  SITE CoreSite ;\n"
      "  PIN A\n"
      "    DIRECTION INPUT ;\n"
      "    USE SIGNAL ;\n"
      "    ANTENNAMODEL OXIDE1 ;\n"
      "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;\n"
      "    PORT\n"
      "      LAYER Metal1 ;\n"
      "        RECT 0.25 1.5 0.51 2 ;\n"
      "    END\n"
      "  END A\n"
      "  PIN VDD\n"
      "    DIRECTION INOUT ;\n"
      "    USE POWER ;\n"
      "    SHAPE ABUTMENT ;\n"
      "    PORT\n"
      "      LAYER Metal1 ;\n"
      "        RECT 0 3.56 0.96 4 ;\n"
      "    END\n"
      "  END VDD\n"
      "  OBS\n"
      "    LAYER Metal1 ;\n"
      "      RECT 0.6 0.5 0.76 3 ;\n"
      "    LAYER Metal2 ;\n"
      "      RECT 0.3 0.8 0.7 1 ;\n"
      "  END\n"
      "END tiny_inv\n"
      "\n"
      "END LIBRARY\n";
  std::string got = lef::write(sample());
  CHECK(got == expected);
  if (got != expected) std::fprintf(stderr, "%s", got.c_str());
}

void numbers() {
  CHECK(lef::microns(0) == "0");
  CHECK(lef::microns(1500) == "1.5");
  CHECK(lef::microns(5) == "0.005");
  CHECK(lef::microns(-220) == "-0.22");
  CHECK(lef::microns(13440) == "13.44");
  CHECK(lef::microns(3780) == "3.78");
}

void refuses() {
  lef::Macro m = sample();
  m.pins[0].shapes.clear();
  CHECK_THROWS(std::invalid_argument, lef::write(m));
  lef::Macro n = sample();
  n.width = 0;
  CHECK_THROWS(std::invalid_argument, lef::write(n));
  lef::Macro o = sample();
  o.name.clear();
  CHECK_THROWS(std::invalid_argument, lef::write(o));
  lef::Macro p = sample();
  p.pins[0].gate_area = 0;
  CHECK_THROWS(std::invalid_argument, lef::write(p));
  CHECK_THROWS(std::runtime_error, lef::write_file(sample(), "/no/such/folder/x.lef"));
}

}  // namespace

int main(int argc, char** argv) {
  return check::run({{"text", text}, {"numbers", numbers}, {"refuses", refuses}}, argc, argv);
}
