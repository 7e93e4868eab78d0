#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "liberty_writer.h"

namespace fs = std::filesystem;

int main(int argc, char** argv) {
  std::string corner, logs, lef, out;
  std::vector<std::string> cells;
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if ((word == "--corner" || word == "--logs" || word == "--lef" || word == "--out") && k + 1 < argc) {
      std::string value = argv[++k];
      if (word == "--corner") corner = value;
      else if (word == "--logs") logs = value;
      else if (word == "--lef") lef = value;
      else out = value;
    } else if (!word.empty() && word[0] != '-') {
      cells.push_back(word);
    } else {
      std::fprintf(stderr, "usage: fplib --corner FOLDER --logs DIR --lef DIR --out FILE CELL...\n");
      return 2;
    }
  }
  if (corner.empty() || logs.empty() || lef.empty() || out.empty() || cells.empty()) {
    std::fprintf(stderr, "usage: fplib --corner FOLDER --logs DIR --lef DIR --out FILE CELL...\n");
    return 2;
  }

  try {
    fplib::Conditions conditions;
    std::vector<fplib::CellView> views;
    for (const auto& cell : cells) {
      fs::path folder = fs::path(logs) / cell;
      if (!fs::is_directory(folder)) throw fplib::LogError(folder.string() + ": no logs");
      std::vector<std::string> paths;
      for (const auto& entry : fs::directory_iterator(folder)) {
        if (entry.path().extension() == ".log") paths.push_back(entry.path().string());
      }
      std::sort(paths.begin(), paths.end());
      std::vector<fplib::Log> read;
      for (const auto& path : paths) read.push_back(fplib::read_log(path));
      fplib::CellView view = fplib::collect(cell, read, corner, conditions);
      view.area = fplib::lef_area((fs::path(lef) / (cell + ".lef")).string(), cell);
      views.push_back(view);
    }
    std::string text = fplib::write_library(conditions, views);
    if (fs::path(out).has_parent_path()) fs::create_directories(fs::path(out).parent_path());
    std::ofstream file(out);
    file << text;
    if (!file) throw fplib::LogError(out + ": cannot be written");
    std::printf("wrote %s: %zu cells at %s\n", out.c_str(), views.size(), corner.c_str());
  } catch (const std::exception& error) {
    std::fprintf(stderr, "fplib: %s\n", error.what());
    return 1;
  }
  return 0;
}
