from pathlib import Path

import pytest

from ortolan import parasitics, rails
from ortolan.cost import spice_number

CASES = Path(__file__).resolve().parent / "cases" / "parasitics"
FINGER = "sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15"
OTHER = "sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=4 l=0.15"
PFET = "sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"

# both rails in each run, for the cases that draw only one
RAIL_RESISTORS = ["R90 VDDH VDDH.n90 1", "R91 VSSH VSSH.n91 1"]
RAIL_COUPLING = "VDDH VSSH 0"


def merged(tmp_path, *elements):
    source, out = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text("\n".join(["* cell", ".subckt cell D G S B", *elements, ".ends cell", ""]))
    assert parasitics.main([str(source), str(out)]) == 0
    return [line for line in out.read_text().splitlines() if line[:1] in "XRC"]


def test_two_fingers_merge(tmp_path):
    lines = merged(tmp_path, f"X0 D G S B {FINGER}", f"X1 D G S B {FINGER}", "C0 D B 1.5f")
    assert lines == ["C0 D B 1.5f", f"X0 D G S B {FINGER} m=2 mult=2"]


def test_swapped_drain_and_source_merge(tmp_path):
    lines = merged(tmp_path, f"X0 D G S B {FINGER}", f"X1 S G D B {FINGER}", f"X2 D G S B {FINGER}")
    assert lines == [f"X0 D G S B {FINGER} m=3 mult=3"]


@pytest.mark.parametrize("first, second", [(FINGER, OTHER), (OTHER, FINGER)])
def test_unequal_widths_stay_apart(tmp_path, first, second):
    lines = merged(tmp_path, f"X0 D G S B {first}", f"X1 D G S B {second}")
    assert lines == [f"X0 D G S B {OTHER}", f"X1 D G S B {FINGER}"]


def test_resistor_between_drains_keeps_both(tmp_path):
    elements = [f"X0 D G S B {FINGER}", f"X1 D.t1 G S B {FINGER}", "R0 D D.t1 12.5"]
    assert merged(tmp_path, *elements) == [elements[2], *elements[:2]]


def test_missing_and_garbled_input_fail(tmp_path, capsys):
    out = str(tmp_path / "out.spice")
    assert parasitics.main([str(tmp_path / "absent.spice"), out]) == 1
    assert "absent.spice is missing" in capsys.readouterr().err

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f".subckt cell D G S B\nX0 D G S B {FINGER}\nQ0 D G S npn\n.ends\n")
    assert parasitics.main([str(garbled), out]) == 1
    assert "unparsed element line" in capsys.readouterr().err

    garbled.write_text(f".subckt cell D G S B\nX0 D G S B {FINGER} w\n.ends\n")
    assert parasitics.main([str(garbled), out]) == 1
    assert "unparsed element line" in capsys.readouterr().err

    for subcircuits in ("", ".subckt cell D\nR0 D 0 1\n.ends\n" * 2):
        garbled.write_text(f"* cell\n{subcircuits}")
        assert parasitics.main([str(garbled), out]) == 1
        assert "not exactly one" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_the_order_of_the_input_does_not_change_the_output(tmp_path):
    elements = [f"X0 D G S B {FINGER}", "C0 D B 1.5f", f"X1 D G S B {FINGER}", "R0 G B 12.5", f"X2 D2 G S B {OTHER}"]
    first = merged(tmp_path, *elements)
    second = merged(tmp_path, *reversed(elements))
    assert first == second
    assert [line.split()[0] for line in first] == ["C0", "R0", "X0", "X1"]


def run(*lines, path="run"):
    return rails.read(list(enumerate(lines, 1)), path)


def combined(capacitance, resistance, **settings):
    return rails.combine(run(*capacitance, f"C90 {RAIL_COUPLING}", path="capacitance"),
                         run(*resistance, *RAIL_RESISTORS, path="resistance"), **settings)


def elements(lines, letter):
    found = sorted(line.split(None, 1)[1] for line in lines if line[0] == letter)
    return [line for line in found if line != RAIL_COUPLING]


def tub(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words[0][0] == "C" and words[2] == "GND" and words[1].split("__")[0] == "VDDH":
            found[words[1]] = spice_number(words[3])
    return found


def with_rails(tmp_path, capacitance=CASES / "capacitance.spice", resistance=CASES / "resistance.spice"):
    out = tmp_path / "out.spice"
    return parasitics.main([str(capacitance), str(out), "--resistance", str(resistance)]), out


@pytest.mark.parametrize("ohms, resistors", [(rails.SHORT_OHM * 0.98, []),
                                             (rails.SHORT_OHM * 1.02, [f"VDDH VDDH__t1 {rails.SHORT_OHM * 1.02:.6g}"])])
def test_rail_resistors_are_shorted_under_the_limit(ohms, resistors):
    lines = combined([f"X0 D G VDDH VDDH {PFET}"], [f"X0 D G VDDH.t1 VDDH {PFET}", f"R0 VDDH VDDH.t1 {ohms}"])
    assert elements(lines, "R") == resistors
    source = "VDDH__t1" if resistors else "VDDH"
    assert elements(lines, "X") == [f"D G {source} VDDH {PFET}"]


@pytest.mark.parametrize("first_ff, second_ff", [(1.0, 3.0), (3.0, 1.0)])
def test_tub_follows_the_weights_and_keeps_its_total(first_ff, second_ff):
    lines = combined([f"X0 D G VDDH VDDH {PFET}", f"X1 D G VDDH VDDH {PFET}", "C0 VDDH GND 2p"],
                     [f"X0 D G VDDH.t1 VDDH.t1 {PFET}", f"X1 D G VDDH.t2 VDDH.t2 {PFET}",
                      "R0 VDDH VDDH.t1 1", "R1 VDDH VDDH.t2 1",
                      f"C0 VDDH.t1 GND {first_ff}f $ **FLOATING", f"C1 VDDH.t2 GND {second_ff}f $ **FLOATING"])
    shares = tub(lines)
    assert set(shares) == {"VDDH__t1", "VDDH__t2"}
    assert sum(shares.values()) == pytest.approx(2e-12)
    assert shares["VDDH__t1"] / shares["VDDH__t2"] == pytest.approx(first_ff / second_ff)


def test_tub_without_weights_fails():
    with pytest.raises(rails.RailError, match="no node carries a weight"):
        combined([f"X0 D G VDDH VDDH {PFET}", "C0 VDDH GND 2p"],
                 [f"X0 D G VDDH.t1 VDDH {PFET}", "R0 VDDH VDDH.t1 1", "C0 VDDH.t1 GND 0 $ **FLOATING"])


def test_eliminated_chain_is_the_sum_of_its_resistors():
    lines = combined([f"X0 D G VSSH VSSH {PFET}", "C0 VSSH GND 1f"],
                     [f"X0 D G VSSH.t1 VSSH {PFET}", "R0 VSSH VSSH.n1 2", "R1 VSSH.n1 VSSH.n2 3",
                      "R2 VSSH.n2 VSSH.n3 0.25", "R3 VSSH.n3 VSSH.t1 4.75", "C0 VSSH.n1 GND 1f $ **FLOATING"])
    assert elements(lines, "R") == ["VSSH VSSH__t1 10"]
    assert elements(lines, "C") == ["VSSH GND 1f"]


def test_terminal_on_a_dangling_rail_node_is_kept():
    lines = combined([f"X0 D G VDDH VDDH {PFET}"],
                     [f"X0 D G VDDH.n1 VDDH {PFET}", "R0 VDDH VDDH.n1 7", "R1 VDDH.n1 VDDH.n2 9"])
    assert elements(lines, "R") == ["VDDH VDDH__n1 7"]
    assert elements(lines, "X") == [f"D G VDDH__n1 VDDH {PFET}"]


@pytest.mark.parametrize("links, kept", [(2, False), (1, True)])
def test_node_is_eliminated_only_where_it_writes_no_more_resistors(links, kept):
    """A node with four neighbours writes six resistors between them, less those already there."""
    corners = [f"VDDH.t{index}" for index in range(1, 5)]
    resistance = [f"X{index} D G {corner} VDDH {PFET}" for index, corner in enumerate(corners)]
    resistance += [f"R{index} VDDH.n1 {corner} 1" for index, corner in enumerate(corners)]
    resistance += ["R4 VDDH VDDH.t1 1", "R5 VDDH.t1 VDDH.t2 1", "R6 VDDH.t3 VDDH.t4 1"][:1 + links]
    lines = combined([f"X{index} D G VDDH VDDH {PFET}" for index in range(4)], resistance)
    assert any("VDDH__n1" in line for line in lines) == kept
    assert len(elements(lines, "R")) == (1 + links + 4 if kept else 1 + 6)


def test_rail_without_resistors_fails():
    with pytest.raises(rails.RailError, match="holds no resistor of the rail VSSH"):
        rails.combine(run(f"X0 D G VDDH VSSH {PFET}"), run(f"X0 D G VDDH.t1 VSSH {PFET}", "R0 VDDH VDDH.t1 1"))


def test_rail_piece_apart_from_its_port_fails():
    with pytest.raises(rails.RailError, match="VDDH__t2 of VDDH is joined to its port by no resistor"):
        combined([f"X0 D G VDDH VDDH {PFET}"], [f"X0 D G VDDH.t1 VDDH.t2 {PFET}", "R0 VDDH VDDH.t1 1"])


@pytest.mark.parametrize("capacitance, resistance", [(["C0 D G 1f", "C1 D E 1f"], ["C0 D G 1f"]),
                                                     (["C0 D G 1f"], ["C0 D G 1f", "C1 D.t1 E 1f"])])
def test_net_in_one_run_only_fails(capacitance, resistance):
    with pytest.raises(rails.RailError, match="the net E of"):
        combined(capacitance, resistance)


def test_devices_that_differ_between_the_runs_fail():
    with pytest.raises(rails.RailError, match="holds 1 and resistance 0 of sky130_fd_pr__pfet_01v8 on D G VDDH VDDH"):
        combined([f"X0 D G VDDH VDDH {PFET}"],
                 [f"X0 D G VDDH.t1 VDDH {PFET.replace('w=1', 'w=2')}", "R0 VDDH VDDH.t1 1"])


def test_receiver_keeps_its_ports_probes_and_fingers(tmp_path):
    status, out = with_rails(tmp_path)
    assert status == 0
    lines = out.read_text().splitlines()
    assert ".subckt ccls_rx VPS VPR VCC GND VDDH VSSH OUT" in lines
    body = [line for line in lines if line[:1] in "RCX"]
    assert [line.split(None, 1)[1] for line in body if line[0] == "R"] == [
        "VDDH VDDH__t1 10", "VDDH__t1 VDDH__t3 4", "VSSH VSSH__t1 1.5", "VSSH__t1 VSSH__t2 0.5"]
    assert tub(body) == pytest.approx({"VDDH": 0.65e-12, "VDDH__t1": 1.35e-12})
    assert "C6 xset_set1 GND 0.02f" in body
    assert not any("FLOATING" in line or ".t" in line or ".n" in line for line in body)
    assert any(line.startswith("X3 xset_set1 a_10_20# VDDH__t1 VDDH__t3 ") and line.endswith("m=2 mult=2") for line in body)


def test_output_is_the_same_for_any_order_of_the_runs(tmp_path):
    first = with_rails(tmp_path)[1].read_text()
    shuffled = {}
    for name in ("capacitance", "resistance"):
        lines = (CASES / f"{name}.spice").read_text().splitlines()
        shuffled[name] = tmp_path / f"{name}.spice"
        shuffled[name].write_text("\n".join([*lines[:2], *reversed(lines[2:-1]), lines[-1], ""]))
    status, out = with_rails(tmp_path, **shuffled)
    assert status == 0
    assert out.read_text().splitlines()[2:] == first.splitlines()[2:]


@pytest.mark.parametrize("which", ["capacitance", "resistance"])
def test_missing_or_garbled_run_fails_and_writes_nothing(tmp_path, capsys, which):
    status, out = with_rails(tmp_path, **{which: tmp_path / "absent.spice"})
    assert status == 1 and not out.exists()
    assert "absent.spice is missing" in capsys.readouterr().err

    garbled = tmp_path / "garbled.spice"
    text = (CASES / f"{which}.spice").read_text()
    garbled.write_text(text.replace("C2 VSSH GND 0.5f", "C2 VSSH GND").replace("R5 VSSH VSSH.t1 1.5", "R5 VSSH VSSH.t1 1.5q!"))
    status, out = with_rails(tmp_path, **{which: garbled})
    assert status == 1 and not out.exists()
    assert "unparsed element line" in capsys.readouterr().err
