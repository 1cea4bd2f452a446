import pytest

from donbridge import spice
from donbridge.spice import SimulationError

FIRST = ".option method=gear abstol=1e-11"
SECOND = ".option method=gear abstol=1e-11 rshunt=1e12"
BODY = f"* deck\nv1 a 0 1\n{FIRST}\n.op"


@pytest.fixture
def runs(monkeypatch, tmp_path):
    """A fake ngspice: each deck fails while its options are in failing, and every deck run is kept."""
    state = {"decks": [], "failing": set()}

    def fake_run(name, text, folder, tstop=None, raw=None):
        state["decks"].append(text)
        if any(line in state["failing"] for line in text.splitlines()):
            (tmp_path / f"{name}.log").write_text('doAnalyses: OP:  Timestep too small; trouble with node "xpackage.mid"\n')
            raise SimulationError(f"{name}: ngspice failed (exit 0); timestep too small")
        return "output", {"time": [0.0]}

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "retries", [])
    return state


def call(tmp_path, options, body=BODY, **keywords):
    return spice.run_with_options("driver", body, options, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path,
                                  **keywords)


def test_first_options_run_without_a_retry(runs, tmp_path):
    assert call(tmp_path, (FIRST, SECOND)) == ("output", {"time": [0.0]})
    assert spice.retries == []
    assert len(runs["decks"]) == 1 and FIRST in runs["decks"][0].splitlines()


def test_a_run_that_fails_then_passes_counts_one_retry_and_names_the_node(runs, tmp_path):
    runs["failing"] = {FIRST}
    call(tmp_path, (FIRST, SECOND))
    assert spice.retries == [("driver", "xpackage.mid")]
    assert SECOND in runs["decks"][1].splitlines() and FIRST not in runs["decks"][1].splitlines()


def test_every_set_failing_raises_the_last_error(runs, tmp_path):
    runs["failing"] = {FIRST, SECOND}
    with pytest.raises(SimulationError, match="timestep too small"):
        call(tmp_path, (FIRST, SECOND))
    assert len(runs["decks"]) == 2 and len(spice.retries) == 1


@pytest.mark.parametrize("options", [FIRST, (), [], None, (FIRST, FIRST), (FIRST, "rshunt=1e12"), (FIRST, 3)])
def test_garbled_options_fail(runs, tmp_path, options):
    with pytest.raises(SimulationError):
        call(tmp_path, options)
    assert runs["decks"] == []


def test_a_deck_without_its_options_line_fails(runs, tmp_path):
    with pytest.raises(SimulationError, match="exactly once"):
        call(tmp_path, (SECOND, FIRST))
    with pytest.raises(SimulationError, match="exactly once"):
        call(tmp_path, (FIRST,), body=BODY + "\n" + FIRST)


def test_a_marker_line_takes_the_options(runs, tmp_path):
    call(tmp_path, (FIRST, SECOND), body="* deck\nOPTIONS\n.op", marker="OPTIONS")
    assert runs["decks"][0].splitlines().count(FIRST) == 1 and "OPTIONS" not in runs["decks"][0]


def test_retry_decides_which_sets_follow(runs, tmp_path):
    runs["failing"] = {FIRST}
    with pytest.raises(SimulationError):
        call(tmp_path, (FIRST, SECOND), retry=lambda error, options: "singular" in str(error))
    assert len(runs["decks"]) == 1 and spice.retries == []


def test_check_rejects_a_finished_run(runs, tmp_path):
    def check(output, data):
        if FIRST in runs["decks"][-1].splitlines():
            raise SimulationError("the transient operating point started")

    call(tmp_path, (FIRST, SECOND), check=check)
    assert len(spice.retries) == 1


def test_reported_node():
    assert spice.reported_node('OP:  Timestep too small; trouble with node "iref"') == "iref"
    assert spice.reported_node("Warning: non-convergence, node xpackage.mid is nan") == "xpackage.mid"
    assert spice.reported_node("Warning: singular matrix:  check node n.x1#di") == "n.x1#di"
    assert spice.reported_node("no trouble here") is None
