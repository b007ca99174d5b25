import importlib.util

import pytest

from sim import spice

spec = importlib.util.spec_from_file_location("merge_fingers", spice.ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGER = "X{n} {d} g {s} VSS sg13_lv_nmos ad={ad}p pd={pd}u as={as_}p ps={ps}u w=2u l=0.13u pre_layout=0\n"


def finger(n, d="out", s="VSS", ad=0.4, as_=0.2, pd=2.4, ps=1.2):
    return FINGER.format(n=n, d=d, s=s, ad=ad, as_=as_, pd=pd, ps=ps)


def fields(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_become_one_device():
    merged = merge_fingers.merge([".subckt cell out VSS\n", finger(0), finger(1), finger(2), ".ends\n"])
    assert len(merged) == 3
    values = fields(merged[1])
    assert merged[1].split()[:6] == ["X0", "out", "g", "VSS", "VSS", "sg13_lv_nmos"]
    assert values["w"] == "6u" and values["ng"] == "3" and values["l"] == "0.13u"
    assert values["ad"] == "1.2p" and values["as"] == "0.6p" and values["pd"] == "7.2u" and values["ps"] == "3.6u"


def test_a_finger_drawn_the_other_way_gives_its_drain_to_the_source_side():
    merged = merge_fingers.merge([finger(0), finger(1, d="VSS", s="out")])
    values = fields(merged[0])
    assert values["ad"] == "0.6p" and values["as"] == "0.6p" and values["pd"] == "3.6u" and values["ps"] == "3.6u"


@pytest.mark.parametrize("other", [finger(1, d="mid"), finger(1).replace(" g ", " h "),
                                   finger(1).replace("l=0.13u", "l=0.2u"), finger(1).replace("nmos", "pmos")])
def test_fingers_that_differ_stay_apart(other):
    assert len(merge_fingers.merge([finger(0), other])) == 2


def test_other_lines_are_kept_in_place():
    lines = [".subckt cell out VSS\n", "C0 out VSS 1.5f\n", finger(0), "X9 out VSS VSS rppd l=15u w=1u\n", ".ends\n"]
    merged = merge_fingers.merge(lines)
    assert merged[0] == lines[0] and merged[1] == lines[1] and merged[3] == lines[3] and merged[4] == lines[4]


def test_finger_without_length_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([finger(0).replace(" l=0.13u", "")])


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([finger(0).replace("ad=0.4p", "ad=zero")])


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(finger(0))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.main(source, tmp_path / "merged.spice")
