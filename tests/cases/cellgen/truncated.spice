* cells/fp_cpsff_1.spice cut short, for tests/CMakeLists.txt
.subckt fp_cpsff_1 D CLK Q VDD VSS
* pulse chain, XC4P sets the width
XC1N CLKD1 CLK VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1
XC1P CLKD1 CLK VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
XC2N CLKD2 CLKD1 VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1
XC2P CLKD2 CLKD1 VDD VDD sg13_lv_pmos w=220.00n l=130.00n ng=1
XC3N CLKD3 CLKD2 VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1
XC3P CLKD3 CLKD2 VDD VDD sg13_lv_pmos w=220.00n l=130.00n ng=1
