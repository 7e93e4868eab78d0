* transmission-gate master-slave stand-in with four inverters in its data path, so that its hold is negative
.subckt standin_inv A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends standin_inv

.subckt standin_gate A B N P VDD VSS
xn A N B VSS sg13_lv_nmos w=0.5u l=0.13u
xp A P B VDD sg13_lv_pmos w=1.0u l=0.13u
.ends standin_gate

.subckt fp_standin_ms D CLK Q VDD VSS
xclkb CLK clkb VDD VSS standin_inv
xclkp clkb clkp VDD VSS standin_inv
xd1 D d1 VDD VSS standin_inv
xd2 d1 d2 VDD VSS standin_inv
xd3 d2 d3 VDD VSS standin_inv
xd4 d3 d4 VDD VSS standin_inv
xmaster d4 m clkb clkp VDD VSS standin_gate
xmb m mb VDD VSS standin_inv
xmf mb mf VDD VSS standin_inv
xmkeep mf m clkp clkb VDD VSS standin_gate
xslave mb sb clkp clkb VDD VSS standin_gate
xs sb s VDD VSS standin_inv
xsf s sf VDD VSS standin_inv
xskeep sf sb clkb clkp VDD VSS standin_gate
xq sb Q VDD VSS standin_inv
.ends fp_standin_ms
