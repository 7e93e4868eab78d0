#include <cstdio>
#include <cstring>
#include <exception>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "cell_builder.h"

namespace {

// a recipe from a text file instead of the compiled one, to try other orders: "column N P"
// ("-" for none), "pin NET DEVICE gate|diffusion", "probe NET", "contacts N", and for a file
// without column lines, which is searched, "pair N P" and "short NET"
place::Recipe read_recipe(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  place::Recipe recipe;
  recipe.cell = cell;
  auto device = [](const std::string& name) { return name == "-" ? std::string() : name; };
  std::string line;
  int number = 0;
  int first_column = 0, first_search = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key[0] == '#') continue;
    std::string a, b, c;
    bool read = false;
    if (key == "column" && (words >> a >> b)) {
      recipe.columns.push_back({device(a), device(b)});
      if (!first_column) first_column = number;
      read = true;
    } else if (key == "pair" && (words >> a >> b)) {
      recipe.pairs.push_back({device(a), device(b)});
      if (!first_search) first_search = number;
      read = true;
    } else if (key == "short" && (words >> a)) {
      recipe.short_nets.push_back(a);
      if (!first_search) first_search = number;
      read = true;
    } else if (key == "pin" && (words >> a >> b >> c) && (c == "gate" || c == "diffusion")) {
      recipe.pins.push_back({a, b, c == "gate"});
      read = true;
    } else if (key == "probe" && (words >> a)) {
      recipe.probes.push_back(a);
      read = true;
    } else if (key == "contacts" && (words >> recipe.max_contacts) && recipe.max_contacts >= 0) {
      read = true;
    }
    // every word of the line must be used, so a misplaced name is not dropped unseen
    std::string rest;
    if (!read || (words >> rest)) {
      throw std::runtime_error(path + ":" + std::to_string(number) + ": cannot read '" + line + "'");
    }
  }
  // pair and short lines steer the search, which a fixed column order skips
  if (first_column && first_search) {
    throw std::runtime_error(path + ":" + std::to_string(first_search) +
                             ": pair and short lines need a recipe without column lines");
  }
  return recipe;
}

int usage() {
  std::fprintf(stderr,
               "usage: cellgen CELL --schematic FILE.spice [--gds FILE.gds] [--lef FILE.lef] [--recipe FILE] [--nets FILE] [--draw-failed] [--verbose] [--rounds N] [--keep N] [--orders]\n"
               "cells:");
  for (const auto& name : cells::recipe_names()) std::fprintf(stderr, " %s", name.c_str());
  std::fprintf(stderr, "\n");
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::string cell, schematic, gds, lef_path, nets_path, recipe_path;
  bool orders_only = false;
  cells::Options options;
  for (int k = 1; k < argc; ++k) {
    std::string arg = argv[k];
    auto value = [&](std::string& into) {
      if (k + 1 >= argc) return false;
      into = argv[++k];
      return true;
    };
    if (arg == "--schematic") {
      if (!value(schematic)) return usage();
    } else if (arg == "--gds") {
      if (!value(gds)) return usage();
    } else if (arg == "--lef") {
      if (!value(lef_path)) return usage();
    } else if (arg == "--recipe") {
      if (!value(recipe_path)) return usage();
    } else if (arg == "--nets") {
      if (!value(nets_path)) return usage();
    } else if (arg == "--draw-failed") {
      options.draw_failed = true;
    } else if (arg == "--rounds") {
      std::string count;
      if (!value(count)) return usage();
      try {
        options.rounds = std::stoi(count);
      } catch (const std::exception&) {
        return usage();
      }
      if (options.rounds < 0) return usage();
    } else if (arg == "--keep") {
      std::string count;
      if (!value(count)) return usage();
      try {
        options.search.keep = std::stoi(count);
      } catch (const std::exception&) {
        return usage();
      }
      if (options.search.keep < 1) return usage();
    } else if (arg == "--orders") {
      orders_only = true;
    } else if (arg == "--verbose") {
      options.verbose = true;
    } else if (arg == "-h" || arg == "--help") {
      usage();
      return 0;
    } else if (!arg.empty() && arg[0] == '-') {
      std::fprintf(stderr, "cellgen: unknown option %s\n", arg.c_str());
      return usage();
    } else if (cell.empty()) {
      cell = arg;
    } else {
      return usage();
    }
  }
  if (cell.empty() || schematic.empty()) return usage();

  std::vector<place::Recipe> variants = cells::find_recipe(cell);
  if (variants.empty() && recipe_path.empty()) {
    std::fprintf(stderr, "cellgen: no recipe for %s\n", cell.c_str());
    return 1;
  }
  try {
    if (!recipe_path.empty()) variants = {read_recipe(recipe_path, cell)};
    netlist::Subckt circuit = netlist::read_subckt(schematic, cell);
    if (orders_only) {
      // the orders that the search finds, as recipe lines, best first; nothing is routed
      int number = 0;
      for (const auto& variant : variants) {
        std::vector<place::Recipe> found;
        if (!variant.columns.empty()) {
          found.push_back(variant);
        } else {
          for (auto& scored : place::search(circuit, variant, place::standard_frame(), options.search)) {
            found.push_back(scored.recipe);
          }
        }
        for (const auto& recipe : found) {
          std::printf("# order %d\n", ++number);
          for (const auto& column : recipe.columns) {
            std::printf("column %s %s\n", column.n.empty() ? "-" : column.n.c_str(),
                        column.p.empty() ? "-" : column.p.c_str());
          }
          for (const auto& pin : recipe.pins) {
            std::printf("pin %s %s %s\n", pin.net.c_str(), pin.device.c_str(), pin.at_gate ? "gate" : "diffusion");
          }
          for (const auto& probe : recipe.probes) std::printf("probe %s\n", probe.c_str());
          if (recipe.max_contacts > 0) std::printf("contacts %d\n", recipe.max_contacts);
        }
      }
      return 0;
    }
    geo::Library library(cell);
    lef::Macro macro;
    cells::Outcome outcome = cells::build(circuit, variants, library, macro, options);
    if (!nets_path.empty()) {
      std::FILE* file = std::fopen(nets_path.c_str(), "w");
      if (!file) throw std::runtime_error("cannot write " + nets_path);
      for (const auto* layer : {&outcome.metal1, &outcome.metal2}) {
        for (const auto& [net, rects] : *layer) {
          for (const auto& r : rects) {
            std::fprintf(file, "%s %s %d %d %d %d\n", layer == &outcome.metal1 ? "Metal1" : "Metal2", net.c_str(),
                         r.x0, r.y0, r.x1, r.y1);
          }
        }
      }
      std::fclose(file);
    }
    if (!outcome.ok) {
      for (const auto& f : outcome.failures) std::fprintf(stderr, "cellgen: %s: %s\n", cell.c_str(), f.c_str());
      std::fprintf(stderr, "cellgen: %s: placed %.2f um wide, not drawn\n", cell.c_str(), outcome.width / 1000.0);
      if (options.draw_failed && !gds.empty()) library.write_gds(gds);
      return 1;
    }
    if (!gds.empty()) library.write_gds(gds);
    if (!lef_path.empty()) lef::write_file(macro, lef_path);
    double area = outcome.width / 1000.0 * 3.78;
    std::printf(
        "%s: variant %d, width %.2f um, area %.2f um2, %d transistors in %d fingers, %d vias, %.1f um of Metal2, "
        "routed in %d rounds\n",
        cell.c_str(), outcome.variant, outcome.width / 1000.0, area, outcome.transistors, outcome.fingers,
        outcome.vias, outcome.metal2_length / 1000.0, outcome.rounds);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "cellgen: %s: %s\n", cell.c_str(), error.what());
    return 1;
  }
  return 0;
}
