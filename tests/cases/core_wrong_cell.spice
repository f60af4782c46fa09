* a netlist that holds another cell in place of quadratic_cell
.subckt other_cell IIN I4 IOUT VSS DNW
R1 IIN VSS 1k
R2 I4 VSS 1k
R3 IOUT VSS 1k
.ends
