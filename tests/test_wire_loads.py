# ==============================================================================
# test_wire_loads.py  wired view of the drawn cells
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import wire_loads  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CELL = """\
* two devices
.subckt pair a b vdd vss
xload  vdd  a    vss  rppd          w=1u  l=2u  b=0  $ load
xm1    a    b    tail
+      vss  sg13_lv_nmos  w=2u  l=0.13u
xtail  tail bias vss  vss  sg13_lv_nmos  w=4u  l=0.26u
.ends
"""


# ------------------------------------------------------------------ known answer

def test_each_internal_net_gets_one_load():
    ports, nets = wire_loads.internal_nets(CELL)
    assert ports == ["a", "b", "vdd", "vss"]
    assert nets == ["tail", "bias"]

    text = wire_loads.with_loads(CELL, "circuits/pair.sp")
    loads = [line.split() for line in text.splitlines() if line.startswith("cw_")]
    assert loads == [["cw_tail", "tail", "vss", "2f"], ["cw_bias", "bias", "vss", "2f"]]
    assert text.rstrip().endswith(".ends")
    assert text.index("xtail") < text.index("cw_tail")


def test_drawn_cells_keep_their_ports_bare():
    for cell in wire_loads.CELLS:
        text = (ROOT / "circuits" / f"{cell}.sp").read_text()
        ports, nets = wire_loads.internal_nets(text)
        assert "fo_p" in ports and "fo_p" not in nets
        assert {"q1_p", "q1_n", "bias", "ck_p", "ck_n"} <= set(nets)
        assert not {"vdd", "vss"} & set(nets)


# ------------------------------------------------------------------ garbled input

@pytest.mark.parametrize("text", [
    "",
    CELL.replace(".ends\n", ""),
    CELL.replace("sg13_lv_nmos  w=4u", "nokit_nmos  w=4u"),
    CELL.replace("xtail  tail bias vss  vss", "xtail  tail bias vss"),
    CELL + ".subckt other a\n.ends\n",
    CELL.replace("* two devices", "r1 a b 1k"),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.with_loads(text, "circuits/pair.sp")
