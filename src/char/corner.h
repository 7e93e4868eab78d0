#pragma once

#include <string>
#include <vector>

namespace fpchar {

struct Corner {
  std::string name;
  std::string folder;
  std::string process;
  double vdd = 0;
  double temp = 0;
  // delay table spacing grows with the corner's drive
  double slowness = 1;
};

const std::vector<Corner>& corners();
const Corner& corner_named(const std::string& name);

std::string model_lines(const Corner& corner, const std::string& pdk_root);

}  // namespace fpchar
