#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.h"

namespace geo {

class GdsError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// the named structures of a GDSII file as flat cells of boundaries, paths and texts; the whole
// stream is checked, the file must use 1 nm database units, and a named structure that places
// another (SREF, AREF) or is missing is refused
Library read_gds(const std::string& path, const std::vector<std::string>& cells);

}  // namespace geo
