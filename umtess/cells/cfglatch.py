"""umtess__cfglatch_1: static configuration latch, transparent while GATE is high."""

from umtess.draw import DrawError

NAME = "umtess__cfglatch_1"
SITES = 8
PORTS = ("D", "GATE", "Q", "Q_N", "VGND", "VNB", "VPB", "VPWR")
INPUTS = ("D", "GATE")
OUTPUTS = {"Q": "IQ", "Q_N": "IQN"}
LATCH = {"enable": "GATE", "data_in": "D"}


def draw(rules, layout=None):
    raise DrawError(f"{NAME}: not drawn yet")
