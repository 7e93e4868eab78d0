* behavioural stand-ins for the kit's buffer and inverter in benches/energy_cpsff_1.sp
* Both copy their input and draw nothing from their supplies, so every pin share is zero.
.subckt sg13g2_buf_2 X A VDD VSS
bout X VSS v = v(A)
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
bout Y VSS v = v(VDD) - v(A)
.ends
