* stand-in for a netlist that exists; the tests never simulate it
.subckt umtess__mux4pass_1 A0 A1 A2 A3 S0 S0_N S1 S1_N X VGND VNB VPB VPWR
.ends
