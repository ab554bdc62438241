# Duty spread study tests
import numpy as np
import pytest

from benches import duty_spread
from benches.duty_spread import Block, SpreadError

CELLS = """** sch_path: cells/inv.sch
.subckt inv in out vdd vss
NMP1 out in vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mc_on*agauss(0,vth_sigma,1)}
NMN1 out in vss vss nmos_rvt l=20n nfin=4 delvtrand={mc_on*agauss(0,vth_sigma,1)}
.ends
** sch_path: cells/buf.sch
.subckt buf in out
+ vdd vss
NMP1 out in vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mc_on*agauss(0,vth_sigma,1)}
.ends
.subckt cap a b
C1 a b 1f
.ends
"""

LEVEL = """* Two inverters and a buffer
.subckt chain a y vdd vss
xone a b vdd vss inv
xtwo b c
+ vdd vss inv
xout c y vdd vss buf
.ends chain
"""


def test_spread_known_answer():
    print("sigma of two seed sets")
    sigmas = duty_spread.spread({"ring": [48.0, 50.0, 52.0], "buffer": [49.0, 51.0, 50.0]})
    assert sigmas["ring"] == pytest.approx(2.0)
    assert sigmas["buffer"] == pytest.approx(1.0)


def test_spread_garbled():
    print("missing, single, impossible and unequal seed sets must fail")
    with pytest.raises(SpreadError):
        duty_spread.spread({})
    with pytest.raises(SpreadError):
        duty_spread.spread({"ring": [50.0]})
    with pytest.raises(SpreadError):
        duty_spread.spread({"ring": [50.0, np.nan]})
    with pytest.raises(SpreadError):
        duty_spread.spread({"ring": [50.0, 100.0]})
    with pytest.raises(SpreadError):
        duty_spread.spread({"ring": [50.0, 51.0, 49.0], "buffer": [50.0, 51.0]})


def test_root_sum_square():
    print("root-sum-square of 3 and 4 is 5")
    assert duty_spread.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert duty_spread.root_sum_square([0.0, 1.2]) == pytest.approx(1.2)
    for garbled in ([], [1.0, np.nan], [1.0, -0.5]):
        with pytest.raises(SpreadError):
            duty_spread.root_sum_square(garbled)


def test_dominant_in_either_order():
    print("the largest sigma wins whichever comes first")
    sigmas = {"ring": 1.0, "buffer": 2.0}
    for order in (sigmas, dict(reversed(list(sigmas.items())))):
        label, share = duty_spread.dominant(order)
        assert label == "buffer"
        assert share == pytest.approx(0.8)
    with pytest.raises(SpreadError):
        duty_spread.dominant({})
    with pytest.raises(SpreadError):
        duty_spread.dominant({"ring": 0.0, "buffer": 0.0})


def test_superposition_known_answer():
    print("shifts of single blocks add up to the shift with all on")
    singles = {"ring": [51.0, 49.0], "buffer": [50.5, 50.5]}
    worst, rms, summed = duty_spread.superposition(50.0, singles, [51.5, 49.6])
    assert worst == pytest.approx(0.1)
    assert rms == pytest.approx(np.sqrt(0.005))
    assert summed == pytest.approx(np.sqrt(2.0))

    # A sum taken against the wrong sign of the shifts would leave 3 % at the first seed
    worst, _, _ = duty_spread.superposition(50.0, singles, [48.5, 50.4])
    assert worst == pytest.approx(3.0)


def test_superposition_garbled():
    print("missing or mismatched seed sets must fail")
    with pytest.raises(SpreadError):
        duty_spread.superposition(50.0, {}, [50.0, 51.0])
    with pytest.raises(SpreadError):
        duty_spread.superposition(50.0, {"ring": [50.0, 51.0, 52.0]}, [50.0, 51.0])
    with pytest.raises(SpreadError):
        duty_spread.superposition(np.nan, {"ring": [50.0, 51.0]}, [50.0, 51.0])
    with pytest.raises(SpreadError):
        duty_spread.superposition(50.0, {"ring": [50.0, 51.0]}, [50.0, -1.0])


def test_local_mismatch_rewrites_only_named_subcircuits():
    print("the buffer takes its own switch, the inverter keeps mc_on")
    text = duty_spread.local_mismatch(CELLS, ["buf"])
    lines = text.splitlines()
    assert lines[lines.index(".subckt buf in out") + 1] == "+ vdd vss mc_block=0"
    buffer = text[text.index(".subckt buf"):text.index(".subckt cap")]
    inverter = text[text.index(".subckt inv"):text.index(".subckt buf")]
    assert "mc_on" not in buffer and "delvtrand={mc_block*agauss(0,vth_sigma,1)}" in buffer
    assert inverter.count("mc_on*agauss") == 2 and "mc_block" not in inverter


def test_local_mismatch_garbled():
    print("a missing subcircuit, one without mismatch, or one defined twice must fail")
    for names in (["nand"], ["cap"]):
        with pytest.raises(SpreadError):
            duty_spread.local_mismatch(CELLS, names)
    with pytest.raises(SpreadError):
        duty_spread.local_mismatch(CELLS + CELLS, ["inv"])
    with pytest.raises(SpreadError):
        duty_spread.local_mismatch(CELLS[:CELLS.index(".subckt cap")].rstrip().removesuffix(".ends"), ["buf"])


def test_pass_switches():
    print("each instance passes its own block's switch, after its continuation lines")
    blocks = [Block("first", "inv", "chain.sp", ("xone",)), Block("second", "inv", "chain.sp", ("xtwo",))]
    lines = duty_spread.pass_switches(LEVEL, blocks).splitlines()
    assert lines[2] == "xone a b vdd vss inv mc_block={mc_first}"
    assert lines[3] == "xtwo b c"
    assert lines[4] == "+ vdd vss inv mc_block={mc_second}"
    assert lines[5] == "xout c y vdd vss buf"


def test_pass_switches_garbled():
    print("a missing instance or one of another subcircuit must fail")
    with pytest.raises(SpreadError):
        duty_spread.pass_switches(LEVEL, [Block("first", "inv", "chain.sp", ("xthree",))])
    with pytest.raises(SpreadError):
        duty_spread.pass_switches(LEVEL, [Block("first", "buf", "chain.sp", ("xone",))])


def test_switches_turn_on_only_the_named_blocks():
    print("one block on, the others off")
    blocks = [Block("ring", "dco_stage", "dco.sp", ("xstage1",)), Block("buffer", "dco_outbuf", "dco.sp", ("xb",))]
    assert duty_spread.switches(("buffer",), blocks) == ".param mc_ring=0 mc_buffer=1"
    assert duty_spread.switches(("ring", "buffer"), blocks) == ".param mc_ring=1 mc_buffer=1"


def test_project_blocks_rewrite(tmp_path, monkeypatch):
    print("the project's block table rewrites the project's levels, and a missing level fails")
    cells = tmp_path / "cells.spice"
    inverter = CELLS[CELLS.index(".subckt inv"):CELLS.index("** sch_path: cells/buf.sch")]
    cells.write_text("".join(inverter.replace("inv", name, 1)
                             for name in ("dco_stage", "dco_outbuf", "dcc_adjust", "spine_driver", "spine_rep")))
    monkeypatch.setattr(duty_spread.spicerun, "netlist", lambda: cells)
    written, levels = duty_spread.write_netlists(tmp_path)
    dco = levels[0].read_text()
    assert "dcc_adjust mc_block={mc_adjuster}" in dco
    assert "xdriver clk_adjusted clk_spine vdd vss spine_driver mc_block={mc_driver}" in dco
    assert dco.count("mc_block={mc_ring}") == 5
    assert "xdivider_buffer ring5 clk_div vdd vss dco_outbuf\n" in dco
    assert levels[1].read_text().count("spine_rep mc_block={mc_repeater") == 4
    # The divider's buffer moves no edge of clk_tile, so it keeps the deck's own switch
    for cell in written.read_text().split(".subckt ")[1:]:
        assert ("mc_on" in cell) == cell.startswith("dco_outbuf ")

    monkeypatch.setattr(duty_spread.spicerun, "SPICE", tmp_path / "empty")
    with pytest.raises(duty_spread.spicerun.SimError, match="dco.sp"):
        duty_spread.write_netlists(tmp_path)


def test_deck_takes_rewritten_cells(tmp_path, monkeypatch):
    print("a deck includes the rewritten leaf netlist in place of the sign-off's")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.param vdd=0.7\n")
    cells = tmp_path / "cells.blocks.spice"
    cells.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = duty_spread.spicerun.deck("study", "R1 a 0 1k", seed=4, cells=cells)
    assert f".include {cells}\n" in text
    assert ".param mc_on=0" in text
    assert ".option seed=4" in (tmp_path / "run" / "header.seed4.spice").read_text()
    with pytest.raises(duty_spread.spicerun.SimError):
        duty_spread.spicerun.deck("study", "R1 a 0 1k", cells=tmp_path / "missing.spice")


def test_jobs_add_one_run_a_seed_for_each_row(monkeypatch):
    print("a further row of the block table adds one run a seed")
    monkeypatch.setattr(duty_spread.spicerun, "deck", lambda title, body, **options: body)
    monkeypatch.setattr(duty_spread.spine, "body", lambda source, stop: "")
    blocks = duty_spread.BLOCKS + (Block("extra", "extra_cell", "dco.sp", ("xextra",)),)
    jobs = duty_spread.jobs_for("", 5e-9, "cells", [], blocks)
    assert len(jobs) == 1 + len(duty_spread.SEEDS) * (len(blocks) + 1)
    decks = {name: text for name, _, _, text in jobs}
    assert "mc_ring=0" in decks["nominal"] and "=1" not in decks["nominal"]
    assert "mc_extra=1" in decks["extra_seed3"] and decks["extra_seed3"].count("=1") == 1
    assert decks["all_seed20"].count("=1") == len(blocks)
