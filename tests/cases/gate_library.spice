* two cells in the kit's port order, for the gate-level converter's tests
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
