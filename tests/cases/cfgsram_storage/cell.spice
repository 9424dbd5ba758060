* stand-in for a netlist that exists; the tests never simulate it
.subckt umtess__cfgsram_1 D D_N GATE Q Q_N VGND VNB VPB VPWR
.ends
