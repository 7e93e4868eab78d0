// provisional: to be written by tools/measure_kit.py from the kit's GDS and LEF
#pragma once

namespace tmpl {

// database units of 1 nm
constexpr long cell_height = 3780;
constexpr long site_width = 480;
constexpr long rail_width = 440;
constexpr long nwell_bottom = 1750;
constexpr long nwell_top = 4170;
constexpr long nwell_overhang = 240;
constexpr long psd_overhang = 70;
constexpr long psd_tie_bottom = -180;
constexpr long psd_tie_top = 180;
constexpr long psd_pmos_bottom = 1760;
constexpr long psd_pmos_top = 3600;
constexpr long tie_vss_bottom = -150;
constexpr long tie_vss_top = 150;
constexpr long tie_vdd_bottom = 3630;
constexpr long tie_vdd_top = 3930;
constexpr long tie_contact_size = 160;
constexpr long tie_contact_pitch = 480;

}  // namespace tmpl
