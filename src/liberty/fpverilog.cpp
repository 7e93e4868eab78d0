#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>

#include "verilog_writer.h"

namespace fs = std::filesystem;

int main(int argc, char** argv) {
  const char* usage = "usage: fpverilog --lib FILE.lib --out FILE.v CELL\n";
  std::string lib, out, cell;
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if ((word == "--lib" || word == "--out") && k + 1 < argc) {
      (word == "--lib" ? lib : out) = argv[++k];
    } else if (!word.empty() && word[0] != '-' && cell.empty()) {
      cell = word;
    } else {
      std::fprintf(stderr, "%s", usage);
      return 2;
    }
  }
  if (lib.empty() || out.empty() || cell.empty()) {
    std::fprintf(stderr, "%s", usage);
    return 2;
  }

  try {
    liberty::Group library = liberty::read(lib);
    std::string text = verilog::model(verilog::timing(library, cell), lib);
    if (fs::path(out).has_parent_path()) fs::create_directories(fs::path(out).parent_path());
    std::ofstream file(out);
    file << text;
    file.close();
    if (!file) throw liberty::Error(out + ": cannot be written");
    std::printf("wrote %s: %s from %s\n", out.c_str(), cell.c_str(), lib.c_str());
  } catch (const std::exception& error) {
    std::fprintf(stderr, "fpverilog: %s\n", error.what());
    return 1;
  }
  return 0;
}
