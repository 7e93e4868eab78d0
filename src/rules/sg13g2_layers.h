#pragma once

#include "geometry.h"

namespace sg13g2::layer {

// GDS layer and datatype numbers of the kit's layer table
constexpr geo::Layer activ{1, 0};
constexpr geo::Layer gatpoly{5, 0};
constexpr geo::Layer cont{6, 0};
constexpr geo::Layer metal1{8, 0};
constexpr geo::Layer metal1_pin{8, 2};
constexpr geo::Layer metal1_label{8, 25};
constexpr geo::Layer metal2{10, 0};
constexpr geo::Layer metal2_label{10, 25};
constexpr geo::Layer psd{14, 0};
constexpr geo::Layer via1{19, 0};
constexpr geo::Layer nwell{31, 0};
constexpr geo::Layer boundary{189, 4};

}  // namespace sg13g2::layer
