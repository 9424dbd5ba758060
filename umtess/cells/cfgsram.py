"""umtess__cfgsram_1: configuration cell for gate loads, written through D and D_N while GATE is high."""

from umtess.draw import DrawError, Drawing

NAME = "umtess__cfgsram_1"
SITES = 6
PORTS = ("D", "D_N", "GATE", "Q", "Q_N", "VGND", "VNB", "VPB", "VPWR")
INPUTS = ("D", "D_N", "GATE")
OUTPUTS = {"Q": "IQ", "Q_N": "IQN"}
LATCH = {"enable": "GATE", "data_in": "D", "data_in_n": "D_N"}
LEGAL = "D ^ D_N"


def draw(rules, layout=None):
    raise DrawError(f"{NAME}: not drawn yet")
