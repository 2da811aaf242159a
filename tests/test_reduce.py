from pathlib import Path

import pytest

from boaflash import reduce

CASES = Path(__file__).parent / "cases"


def source():
    return (CASES / "reduce_netlist.spice").read_text()


def reduced(text=None):
    text, counts = reduce.reduce_netlist(text or source())
    devices, capacitors = {}, {}
    for line in text.splitlines():
        if line.startswith("X"):
            device = reduce.parse_mosfet(line)
            if device:
                devices[device.name] = device
        if line.startswith("C"):
            a, b, value = reduce.parse_capacitor(line)
            capacitors[tuple(sorted((a, b)))] = value
    return text, counts, devices, capacitors


def test_counts():
    counts = reduced()[1]
    assert (counts["mosfets"], counts["merged"], counts["shorted"]) == (7, 4, 1)
    assert (counts["capacitors"], counts["reduced"]) == (5, 4)


def test_parallel_fingers_sum_width_and_fingers():
    device = reduced()[2]["X0"]
    assert device.params["w"] == pytest.approx(12)
    assert device.params["nf"] == 6
    assert device.params["l"] == pytest.approx(0.5)


def test_swapped_finger_adds_its_areas_on_the_side_it_sits():
    device = reduced()[2]["X0"]
    # X0 and X5 have their drains on a; X1 has its drain on vss, so its as belongs to a
    assert (device.drain, device.source) == ("a", "vss")
    assert device.params["ad"] == pytest.approx(1 + 30 + 1)
    assert device.params["as"] == pytest.approx(3 + 10 + 3)
    assert device.params["pd"] == pytest.approx(2 + 40 + 2)
    assert device.params["ps"] == pytest.approx(4 + 20 + 4)


def test_other_nets_and_finger_widths_stay_apart():
    devices = reduced()[2]
    assert devices["X2"].params["w"] == pytest.approx(2)
    assert devices["X3"].gate == "vdd"
    assert devices["X4"].params["w"] == pytest.approx(4)
    assert devices["X4"].params["nf"] == 1


def test_shorted_dummy_dropped_and_other_devices_kept():
    text, _, devices, _ = reduced()
    assert "X6" not in devices
    assert "X7 a vss sky130_fd_pr__cap_mim_m3_1 l=9 w=9" in text
    assert text.rstrip().endswith(".ends")


def test_capacitors_summed_by_pair():
    assert reduced()[3][("a", "b")] == pytest.approx(2.0e-15)


def test_small_coupling_grounded_on_both_sides():
    capacitors = reduced()[3]
    assert ("a", "g") not in capacitors
    assert capacitors[("a", "vss")] == pytest.approx(0.05e-15)
    assert capacitors[("g", "vss")] == pytest.approx(0.25e-15)


def test_small_capacitor_to_a_supply_kept():
    assert reduced()[3][("a", "vdd")] == pytest.approx(0.01e-15)


def test_total_capacitance_of_each_net_kept():
    def net_total(capacitors, net):
        return sum(value for pair, value in capacitors.items() if net in pair)

    before = {}
    for line in source().splitlines():
        if line.startswith("C"):
            a, b, value = reduce.parse_capacitor(line)
            before[(a, b)] = before.get((a, b), 0.0) + value
    after = reduced()[3]
    for net in ("a", "b", "g"):
        assert net_total(after, net) == pytest.approx(net_total(before, net))


def test_missing_ends_fails():
    with pytest.raises(reduce.NetlistError, match="ends"):
        reduce.reduce_netlist(source().replace(".ends\n", ""))


def test_garbled_parameter_fails():
    with pytest.raises(reduce.NetlistError, match="number"):
        reduce.reduce_netlist(source().replace("w=2 l=0.5\nX2", "w=2 l=0,5\nX2"))


def test_missing_length_fails():
    with pytest.raises(reduce.NetlistError, match="without l"):
        reduce.reduce_netlist(source().replace("ps=4 w=2 l=0.5\nX3", "ps=4 w=2\nX3"))


def test_garbled_capacitor_fails():
    with pytest.raises(reduce.NetlistError, match="capacitor"):
        reduce.reduce_netlist(source().replace("C0 a b 1.5e-15", "C0 a b"))


def test_missing_ground_port_fails():
    with pytest.raises(reduce.NetlistError, match="port vss"):
        reduce.reduce_netlist(source().replace("vdd vss\n", "vdd gnd\n", 1))


MIRRORED = """* reduce test netlist with mirrored couplings, written by hand
.subckt slice xs1_pp xs1_pn clkl vdd vss
C0 xs1_xlat_ra xs1_pp 0.106e-15
C1 xs1_xlat_rb xs1_pn 0.091e-15
C2 clkl xs1_pp 0.04e-15
C3 clkl xs1_pn 0.06e-15
C4 xs1_xlat_sa xs1_pp 0.06e-15
C5 xs1_pp xs1_xlat_sa 0.05e-15
.ends
"""


@pytest.mark.parametrize("first, second", [(0.106e-15, 0.091e-15), (0.091e-15, 0.106e-15)])
def test_mirrored_couplings_either_side_of_the_floor_both_kept(first, second):
    text = MIRRORED.replace("0.106e-15", f"{first:g}").replace("0.091e-15", f"{second:g}")
    capacitors = reduced(text)[3]
    assert capacitors[("xs1_pp", "xs1_xlat_ra")] == pytest.approx(first)
    assert capacitors[("xs1_pn", "xs1_xlat_rb")] == pytest.approx(second)


def test_mirrored_couplings_both_under_the_floor_both_grounded():
    capacitors = reduced(MIRRORED)[3]
    assert ("clkl", "xs1_pp") not in capacitors
    assert ("clkl", "xs1_pn") not in capacitors


def test_couplings_summed_before_the_floor():
    # 0.06 + 0.05 fF between the same nets reaches the floor together
    assert reduced(MIRRORED)[3][("xs1_pp", "xs1_xlat_sa")] == pytest.approx(0.11e-15)


def test_mirror_names():
    assert reduce.mirror_net("xs12_xlat_nqb") == "xs12_xlat_nq"
    assert reduce.mirror_net("xs3_inp") == "xs3_inn"
    assert reduce.mirror_net("vbt") == "vbt"
