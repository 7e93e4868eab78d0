#pragma once

#include <string>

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

std::string model_lines(const Corner& corner, const std::string& pdk_root);

}  // namespace fpchar
