import pytest

from decks import load_script

NETLIST = """.subckt telescopic_ota vdd vss
XMRPT xpref vss vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=1 m=1
XMRPS vrefp vrefp xpref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 m=2
.ends
"""


def study():
    return load_script("swing_headroom")


def test_length_goes_to_mrpt_alone():
    text = study().with_length(NETLIST, 5.5)
    assert "XMRPT xpref vss vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=5.5 nf=1 m=1" in text
    assert "w=12 l=0.5 nf=1 m=2" in text


@pytest.mark.parametrize("netlist", [NETLIST.replace("XMRPT", "XMRPX"), NETLIST + NETLIST.split("\n")[1] + "\n"],
                         ids=["missing", "twice"])
def test_netlist_without_one_mrpt_fails(netlist):
    module = study()
    with pytest.raises(module.StudyError, match="MRPT"):
        module.with_length(netlist, 5.5)


@pytest.mark.parametrize("values", [(0.06, 0.09), (0.09, 0.06)], ids=["first_least", "second_least"])
def test_least_margin_in_either_order(values):
    rows = [{"point": "a", "mp_spare": values[0]}, {"point": "b", "mp_spare": values[1]}]
    assert study().least(rows, "mp_spare")["mp_spare"] == 0.06
