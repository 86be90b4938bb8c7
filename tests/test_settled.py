# ==============================================================================
# test_settled.py -- the settled power-up runner of the small-signal testbenches
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import settled  # noqa: E402

RAW = """Title: * settle
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(x1.vl)\tvoltage
\t3\tvdd#branch\tcurrent
Values:
 0\t1.0e-6
\t3.3
\t2.0
\t-1e-5
 1\t2.0e-6
\t3.3
\t2.19
\t-2e-5
"""


def test_last_point_is_read(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text(RAW)
    voltages = settled.read_last_point(raw)
    # the last point, voltages only, names without v()
    assert voltages == {"vdd": 3.3, "x1.vl": 2.19}


def test_nodesets_skip_driven_nodes_and_anchor_the_rest():
    cards = settled.nodeset_lines({"vdd": 3.3, "x1.vl": 2.19, "0": 0.0}, {"vdd"})
    assert cards.splitlines() == ["Cns0 x1.vl 0 1e-21", ".nodeset v(x1.vl)=2.19"]


def test_source_nodes_are_found():
    circuit = "Vdd supply 0 dc {vdd}\nRdd supply vdd 10\nVi gate pg dc 0 ac 1\n"
    assert settled.source_nodes(circuit) == {"supply", "0", "gate", "pg"}


def test_bench_parameters_only():
    environment = {"SIGNOFF_VDD": "3.3", "SIGNOFF_ILOAD": "100u", "SIGNOFF_SEED": "",
                   "SIGNOFF_CORNER": "tt", "HOME": "/tmp"}
    assert settled.bench_params(environment) == ".param iload=100u"


def test_deck_without_control_fails():
    with pytest.raises(SystemExit):
        settled.split_deck("title\nR1 a 0 1k\n.end\n", pathlib.Path("/root"))


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text(RAW.replace("No. Variables: 4", "No. Variables: 5"))
    with pytest.raises(SystemExit):
        settled.read_last_point(raw)


def test_raw_without_values_fails(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text(RAW.split("Values:")[0])
    with pytest.raises(SystemExit):
        settled.read_last_point(raw)


def test_error_lines_are_caught():
    for line in ["Error: no such vector", "Note: Transient op started",
                 "Warning : Nodeset on non-existent node - x1.boost, ignored",
                 "doAnalyses: TRAN:  Timestep too small"]:
        assert settled.ERROR.search(line), line
    assert not settled.ERROR.search("Note: Starting dynamic gmin stepping")


def test_noise_decks_skip_klu():
    # a deck with a noise analysis gets only the sparse solver settings, in order
    assert settled.solvers(".control\nop\nnoise v(vbg) vdd dec 20 0.1 100k\n.endc") == [
        "pivrel=1e-2", "pivrel=1e-3"]
    assert settled.solvers(".control\nop\nac dec 10 1 1g\n.endc") == settled.SOLVERS
    # a vector named noise is not an analysis
    assert "klu" in settled.solvers(".control\nlet noisefloor = 1\n.endc")[0]
