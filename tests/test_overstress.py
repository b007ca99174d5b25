import numpy as np
import pytest

from sim import overstress
from sim.measure import MeasureError

NETLIST = """* two levels
.subckt follower IN OUT VDD VSS
XQ VDD IN OUT VSS npn13G2 Nx=1
XR OUT VSS VSS rppd w=0.5u l=10u m=1 b=0
.ends
.subckt pair A B VDD VSS
XM1 MID A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 MID B VSS VSS sg13_hv_nmos
+ w=1u l=0.45u ng=1 m=1
xf MID B VDD VSS follower
.ends
"""

def devices():
    subckts, _ = overstress.parse(NETLIST)
    return overstress.flatten(subckts, [("xtop", ["a", "b", "vdd", "0"], "pair")])


def test_flatten_names_nodes_as_ngspice():
    found = {device.path: device for device in devices()}
    assert set(found) == {"xtop.xm1", "xtop.xm2", "xtop.xf.xq"}
    assert found["xtop.xm1"].nodes == {"d": "xtop.mid", "g": "a", "s": "vdd", "b": "vdd"}
    assert found["xtop.xf.xq"].nodes == {"c": "vdd", "b": "xtop.mid", "e": "b", "s": "0"}


HBT_CURRENT = "i(@q.xtop.xf.xq.qnpn13g2[ic])"


def waveforms(vdd=1.2, mid=0.6, b=0.3, collector_current=0.0):
    t = np.linspace(0, 1, 11)
    return {"vdd": np.full_like(t, vdd), "a": np.full_like(t, 0.0), "b": np.full_like(t, b),
            "xtop.mid": np.full_like(t, mid), HBT_CURRENT: np.full_like(t, collector_current)}


def test_within_ratings_has_negative_excess():
    rows = overstress.stresses(devices(), waveforms())
    assert rows[0][0] < 0


def test_lv_pmos_on_a_high_rail_is_caught_with_the_right_pair():
    rows = overstress.stresses(devices(), waveforms(vdd=2.5, mid=1.8, b=1.0))
    excess, quantity, value, rating, path = rows[0]
    assert path == "xtop.xm1" and rating == 1.32
    # gate at 0 under a 2.5 V source and well
    assert quantity in ("vgs held", "vgb held") and value == pytest.approx(2.5)
    assert excess == pytest.approx(2.5 - 1.32)


def test_hbt_vce_above_bvceo_is_caught():
    # collector on VDD 2.6 V, base 1.6 V, emitter 0.9 V: conducting at VCE 1.7 V
    data = waveforms(vdd=1.2, mid=1.6, b=0.9, collector_current=50e-6)
    data["vdd"] = np.full(11, 1.2)
    data["vdd"][5] = 2.6
    rows = overstress.stresses(devices(), data)
    hbt = next(row for row in rows if row[4] == "xtop.xf.xq")
    assert hbt[1] == "vce peak" and hbt[2] == pytest.approx(1.7) and hbt[0] == pytest.approx(0.3)


def test_hbt_without_current_is_held_to_bvcbo():
    # collector 2.6 V, emitter 0.3 V: VCE 2.3 V at 0.1 uA, then at 5 uA
    data = waveforms(vdd=2.6, mid=0.9, b=0.3, collector_current=0.1e-6)
    hbt = next(row for row in overstress.stresses(devices(), data) if row[4] == "xtop.xf.xq")
    assert hbt[0] < 0
    data = waveforms(vdd=2.6, mid=0.9, b=0.3, collector_current=5e-6)
    hbt = next(row for row in overstress.stresses(devices(), data) if row[4] == "xtop.xf.xq")
    assert hbt[1] == "vce peak" and hbt[0] == pytest.approx(2.3 - 1.4)


def test_missing_collector_current_fails():
    data = waveforms()
    del data[HBT_CURRENT]
    with pytest.raises(MeasureError):
        overstress.stresses(devices(), data)


def test_kit_cell_stack_node_counts_against_the_peak_only():
    netlist = """.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A mid VSS sg13_lv_nmos w=1u l=0.13u
XN1 mid B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""
    subckts, _ = overstress.parse(netlist)
    found = overstress.flatten(subckts, [("xg", ["y", "a", "b", "vdd", "0"], "sg13g2_nand2_1")])
    assert all(device.kit_cell for device in found)
    t = np.linspace(0, 4e-9, 41)
    # output high and the stack node held 0.2 V below ground: 1.4 V across XN0 between edges
    data = {"time": t, "y": np.full_like(t, 1.2), "a": np.zeros_like(t), "b": np.zeros_like(t),
            "vdd": np.full_like(t, 1.2), "xg.mid": np.full_like(t, -0.2)}
    assert overstress.stresses(found, data)[0][0] < 0
    data["xg.mid"] = np.full_like(t, -0.5)
    assert overstress.stresses(found, data)[0][0] == pytest.approx(1.7 - 1.65)


def test_cut_off_hbt_is_held_to_bvcbo():
    # base and emitter both at 0.3 V, collector 2.6 V: VCE 2.3 V with no current
    data = waveforms(vdd=2.6, mid=0.3, b=0.3)
    hbt = next(row for row in overstress.stresses(devices(), data) if row[4] == "xtop.xf.xq")
    assert hbt[0] < 0
    data = waveforms(vdd=4.2, mid=0.3, b=0.3)
    hbt = next(row for row in overstress.stresses(devices(), data) if row[4] == "xtop.xf.xq")
    assert hbt[0] == pytest.approx(0.1)


def test_worst_comes_first_in_either_order():
    for first, second in ((2.0, 1.6), (1.6, 2.0)):
        data = waveforms(vdd=1.2)
        data["vdd"][2], data["vdd"][7] = first, second
        rows = overstress.stresses(devices(), data)
        assert rows[0][2] == pytest.approx(2.0)
        assert [row[0] for row in rows] == sorted((row[0] for row in rows), reverse=True)


def switching(extra, width):
    """A 1.2 V supply that steps up by extra for width in the middle of a 5 ns record."""
    t = np.linspace(0, 5e-9, 5001)
    data = {name: np.interp(t, [0, 5e-9], [v[0], v[0]]) for name, v in waveforms().items()}
    data["vdd"] = np.where(np.abs(t - 2.5e-9) < width / 2, 1.2 + extra, 1.2)
    data["time"] = t
    return data


def test_edge_overshoot_counts_against_the_peak_rating_only():
    rows = overstress.stresses(devices(), switching(0.3, 20e-12))
    assert rows[0][0] < 0


def test_held_overstress_is_caught():
    rows = overstress.stresses(devices(), switching(0.3, 2e-9))
    excess, quantity, value, rating, path = rows[0]
    assert path == "xtop.xm1" and quantity.endswith("held") and rating == 1.32
    assert value == pytest.approx(1.5, abs=0.01)


def test_peak_above_gate_limit_is_caught():
    rows = overstress.stresses(devices(), switching(0.6, 20e-12))
    assert rows[0][1].endswith("peak") and rows[0][0] == pytest.approx(1.8 - 1.65, abs=0.01)


def test_held_mean_of_a_known_pulse():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t >= 1e-9) & (t < 1.5e-9), 1.0, 0.0)
    assert overstress.held(t, v) == pytest.approx(0.5, abs=0.01)


def test_missing_node_fails():
    data = waveforms()
    del data["xtop.mid"]
    with pytest.raises(MeasureError):
        overstress.stresses(devices(), data)


def test_unknown_model_fails():
    subckts, _ = overstress.parse(NETLIST.replace("sg13_hv_nmos", "nokit_nmos"))
    with pytest.raises(MeasureError):
        overstress.flatten(subckts, [("xtop", ["a", "b", "vdd", "0"], "pair")])


def test_port_count_mismatch_fails():
    subckts, _ = overstress.parse(NETLIST)
    with pytest.raises(MeasureError):
        overstress.flatten(subckts, [("xtop", ["a", "b", "vdd"], "pair")])


def raw_header(names, points, kind="Binary"):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + f"\n{kind}:\n").encode()


def test_binary_raw_round_trip(tmp_path):
    data = np.array([[0.0, 1.2, 0.3], [1e-9, 1.1, 0.4]])
    path = tmp_path / "run.raw"
    path.write_bytes(raw_header(["time", "v(vdd)", "xtop.mid"], 2) + data.astype("<f8").tobytes())
    vectors = overstress.read_raw(path)
    assert np.allclose(vectors["vdd"], [1.2, 1.1]) and np.allclose(vectors["xtop.mid"], [0.3, 0.4])


def test_ascii_raw_round_trip(tmp_path):
    path = tmp_path / "op.raw"
    path.write_bytes(raw_header(["v(vdd)", "v(a)"], 1, "Values") + b" 0\t2.5\n\t0.7\n")
    vectors = overstress.read_raw(path)
    assert vectors["vdd"][0] == 2.5 and vectors["a"][0] == 0.7


@pytest.mark.parametrize("damage", ["truncate", "missing", "count"])
def test_garbled_raw_fails(tmp_path, damage):
    data = np.zeros((3, 2)).astype("<f8").tobytes()
    header = raw_header(["time", "v(a)"], 3)
    path = tmp_path / "bad.raw"
    if damage == "truncate":
        path.write_bytes(header + data[:20])
    elif damage == "count":
        path.write_bytes(header.replace(b"No. Variables: 2", b"No. Variables: 3") + data)
    with pytest.raises(MeasureError):
        overstress.read_raw(path)
