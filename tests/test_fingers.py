import pytest

from junrot.fingers import FingerError, merge

EXTRACTED = """* integrator1_core, extracted by Magic
.subckt core A B G S VSS
X0 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=1u pre_layout=0
X2 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 B G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X4 A B cap_cmim l=7u w=7u
C0 A VSS 1.5f
.ends core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def test_parallel_fingers_add_in_either_orientation():
    text, before, after = merge(EXTRACTED)
    assert (before, after) == (4, 3)
    first = devices(text)[0]
    assert first[1:6] == ["A", "G", "S", "VSS", "sg13_lv_nmos"]
    values = dict(word.split("=") for word in first[6:])
    # the second finger runs from S to A, so its source junction adds to the first one's drain
    assert float(values["w"]) == pytest.approx(4e-6)
    assert values["ng"] == "2"
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(16e-6)
    assert float(values["ps"]) == pytest.approx(14e-6)
    assert values["pre_layout"] == "0"


def test_other_length_or_net_stays_apart_and_the_rest_passes():
    text, _, _ = merge(EXTRACTED)
    lengths = sorted(dict(word.split("=") for word in device[6:])["l"] for device in devices(text))
    assert lengths == ["0.5u", "1u", "1u"]
    assert "X4 A B cap_cmim l=7u w=7u" in text and "C0 A VSS 1.5f" in text
    assert text.splitlines()[1] == ".subckt core A B G S VSS" and ".ends core" in text


@pytest.mark.parametrize("bad", ["X9 A G S VSS sg13_lv_nmos w=2u l=1u as=1p ps=1u pd=1u",
                                 "X9 A G S VSS sg13_lv_nmos w=2u l=1x ad=1p as=1p ps=1u pd=1u",
                                 "X9 A G S VSS sg13_lv_nmos ad=1p as=1p ps=1u pd=1u",
                                 "X9 A G S sg13_lv_nmos"])
def test_garbled_transistor_fails(bad):
    with pytest.raises(FingerError):
        merge(EXTRACTED.replace(".ends core", bad + "\n.ends core"))
