import pytest

from ortolan import parasitics

FINGER = "sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15"
OTHER = "sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=4 l=0.15"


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
