import re
from pathlib import Path

import pytest

from ortolan import cost
from tests import spice

EXTRACTED = Path(__file__).resolve().parent / "cases" / "latch_extracted.spice"


def test_counts_of_an_extracted_netlist():
    assert cost.count(EXTRACTED, "latch") == cost.Elements(resistors=8, capacitors=9, devices=20)


def test_time_line():
    assert cost.transient_s("No. of Data Rows : 8002\nTransient analysis time = 1.40337\n") == 1.40337

    with pytest.raises(cost.CostError, match="unparsed time line"):
        cost.transient_s("Transient analysis time = 1.4o337\n")
    with pytest.raises(cost.CostError, match="no 'Transient analysis time' line"):
        cost.transient_s("No. of Data Rows : 8002\n")


def test_missing_netlist_and_missing_subcircuit(tmp_path, capsys):
    with pytest.raises(cost.CostError, match="absent.spice is missing"):
        cost.measure("latch", tmp_path / "absent.spice", EXTRACTED, tmp_path)
    with pytest.raises(cost.CostError, match="holds no subcircuit por"):
        cost.measure("por", EXTRACTED, EXTRACTED, tmp_path)

    # the command prints no figure at all when a run cannot start
    assert cost.main(["latch", "--schematic", str(tmp_path / "absent.spice"), "--extracted", str(EXTRACTED),
                      "--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "absent.spice is missing" in printed.err


def test_latch_runs(tmp_path):
    figures = cost.measure("latch", spice.netlist("latch"), EXTRACTED, tmp_path)

    assert figures["schematic_tran_s"] > 0
    assert figures["extracted_tran_s"] > 0
    assert figures["simulated_ns"] == pytest.approx(200)
    assert figures["devices"] == 20


def test_transient_time_against_wall_time(tmp_path):
    # the model library takes about ten seconds to load, so the transient is stretched to
    # several seconds and compared with the wall time of the same deck less that of an op
    deck = cost.fill(cost.DECKS / "latch.spice", spice.netlist("latch"))
    control = re.compile(r"^\.control$.*?^\.endc$", re.MULTILINE | re.DOTALL)
    long = control.sub(".control\nset num_threads=1\ntran 25p 4u 0 25p\nrusage trantime\n.endc", deck)
    quiet = control.sub(".control\nset num_threads=1\nop\n.endc", deck)

    run = cost.simulate(long, tmp_path / "tran")
    base = cost.simulate(quiet, tmp_path / "op")

    tran_s = cost.transient_s(run.log)
    assert 2 / 3 < (run.wall_s - base.wall_s) / tran_s < 3 / 2


@pytest.mark.parametrize("text, value", [("100a", 1e-16), ("0.5f", 5e-16), ("2meg", 2e6), ("3", 3.0)])
def test_spice_numbers_with_their_scale(text, value):
    assert cost.spice_number(text) == pytest.approx(value)
