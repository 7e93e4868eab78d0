#pragma once

#include <cstdint>

namespace geo::gds {

// record type and data type of the GDSII stream format, as one 16-bit word
enum Record : std::uint16_t {
  kHeader = 0x0002,
  kBgnLib = 0x0102,
  kLibName = 0x0206,
  kUnits = 0x0305,
  kEndLib = 0x0400,
  kBgnStr = 0x0502,
  kStrName = 0x0606,
  kEndStr = 0x0700,
  kBoundary = 0x0800,
  kPath = 0x0900,
  kSref = 0x0A00,
  kAref = 0x0B00,
  kText = 0x0C00,
  kLayer = 0x0D02,
  kDatatype = 0x0E02,
  kWidth = 0x0F03,
  kXy = 0x1003,
  kEndEl = 0x1100,
  kSname = 0x1206,
  kColRow = 0x1302,
  kNode = 0x1500,
  kTextType = 0x1602,
  kPresentation = 0x1701,
  kString = 0x1906,
  kStrans = 0x1A01,
  kMag = 0x1B05,
  kAngle = 0x1C05,
  kPathType = 0x2102,
  kElFlags = 0x2601,
  kPropAttr = 0x2B02,
  kPropValue = 0x2C06,
  kBox = 0x2D00,
  kPlex = 0x2F03,
  kBgnExtn = 0x3003,
  kEndExtn = 0x3103,
  kRefLibs = 0x1F06,
  kFonts = 0x2006,
  kGenerations = 0x2202,
  kAttrTable = 0x2306,
  kNodeType = 0x2A02,
  kBoxType = 0x2E02,
  kStrClass = 0x3402,
  kFormat = 0x3602,
  kMask = 0x3706,
  kEndMasks = 0x3800,
  kLibDirSize = 0x3902,
  kSrfName = 0x3A06,
  kLibSecur = 0x3B02,
};

}  // namespace geo::gds
