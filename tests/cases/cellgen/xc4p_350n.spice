* fp_cpsff_1 with XC4P 350 nm long, for tests/CMakeLists.txt
.subckt fp_cpsff_1 D CLK Q VDD VSS
* pulse chain, XC4P sets the width
XC1N CLKD1 CLK VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1
XC1P CLKD1 CLK VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
XC2N CLKD2 CLKD1 VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1
XC2P CLKD2 CLKD1 VDD VDD sg13_lv_pmos w=220.00n l=130.00n ng=1
XC3N CLKD3 CLKD2 VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1
XC3P CLKD3 CLKD2 VDD VDD sg13_lv_pmos w=220.00n l=130.00n ng=1
XC4N CLKD4 CLKD3 VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1
XC4P CLKD4 CLKD3 VDD VDD sg13_lv_pmos w=150.00n l=350.00n ng=1
XC5N CLKDB CLKD4 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
XC5P CLKDB CLKD4 VDD VDD sg13_lv_pmos w=450.00n l=130.00n ng=1
* node X, its conditional discharge and the shared clocked pair
XP1 X VSS VDD VDD sg13_lv_pmos w=150.00n l=430.00n ng=1
XN5 X SB W VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 W D Z VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN3 Z CLK TAIL VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN4 TAIL CLKDB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
* second stage
XP2 S X VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1
XN2 S DB Z VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XI1N DB D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XI1P DB D VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* storage latch and output
XL1N SB S VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XL1P SB S VDD VDD sg13_lv_pmos w=450.00n l=130.00n ng=1
XL2N S SB VSS VSS sg13_lv_nmos w=150.00n l=500.00n ng=1
XL2P S SB VDD VDD sg13_lv_pmos w=150.00n l=500.00n ng=1
XON Q SB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XOP Q SB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=2
.ends
