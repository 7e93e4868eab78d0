* three inverters in a chain, searched from chain.recipe
.subckt t_chain A D VDD VSS
XN1 B A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP1 B A VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1
XN2 C B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP2 C B VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1
XN3 D C VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP3 D C VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1
.ends
