"""The runner: parallel runs, parsed tables, failures named, no stale results."""
import pytest

from bias_sizer.kit.binding import Corner
from bias_sizer.sim.runner import SimError, SimJob, run_jobs

DIODE = """* diode-connected npn at {corner}
{libs}
I1 0 b 5u
XQ1 b b 0 0 npn13G2 Nx=1
.control
set wr_vecnames
set wr_singlescale
dc temp -10 100 55
wrdata out.txt v(b)
meas dc vbe27 find v(b) at=45
.endc
.end
"""


def _job(name, corner, body=DIODE, outputs=("out.txt",)):
    return SimJob(name, body.format(corner=corner.name, libs="\n".join(corner.lib_lines())),
                  list(outputs), {"corner": corner})


def test_parallel_runs_in_order(tmp_path):
    corners = [Corner(hbt=h) for h in ("typ", "bcs", "wcs")]
    res = run_jobs([_job(f"d{i}", c) for i, c in enumerate(corners)], tmp_path, workers=3)
    assert [r.job.meta["corner"] for r in res] == corners
    vbe = res[0].table()["v(b)"]
    assert len(vbe) == 3 and vbe[0] > vbe[-1]  # VBE falls with temperature
    assert 0.6 < res[0].measures["vbe27"] < 0.8


def test_failed_run_names_deck_and_corner(tmp_path):
    bad = "* broken\n{libs}\nXQ1 b b 0 0 no_such_model Nx=1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimError, match=r"deck broken at corner ss/wcs/bcs"):
        run_jobs([_job("broken", Corner("ss", "wcs", "bcs"), bad, ())], tmp_path)


def test_missing_output_is_error_not_stale(tmp_path):
    c = Corner()
    run_jobs([_job("same", c)], tmp_path)
    assert (tmp_path / "same" / "out.txt").exists()
    no_write = DIODE.replace("wrdata out.txt v(b)", "")
    with pytest.raises(SimError, match="wrote no out.txt"):
        run_jobs([_job("same", c, no_write)], tmp_path)


def test_timestep_failure_is_retried_once_with_tighter_tolerance(tmp_path, monkeypatch):
    import subprocess

    from bias_sizer.sim import runner
    decks = []

    def fake(job, run_dir, kit, deck):
        decks.append(deck)
        if len(decks) == 1:
            raise SimError("deck t failed: Timestep too small; time = 1e-4")
        (run_dir / "out.txt").write_text("time v(b)\n0 1\n")
        return subprocess.CompletedProcess([], 0, "", "")

    monkeypatch.setattr(runner, "_ngspice", fake)
    res = runner.run_one(_job("t", Corner()), tmp_path)
    assert len(decks) == 2 and runner.RETRY_OPTIONS not in decks[0] and runner.RETRY_OPTIONS in decks[1]
    assert "retried with" in (res.run_dir / "retry.txt").read_text()
    decks.clear()

    def always(job, run_dir, kit, deck):
        decks.append(deck)
        raise SimError("deck t failed: singular matrix")

    monkeypatch.setattr(runner, "_ngspice", always)
    with pytest.raises(SimError, match="singular"):
        runner.run_one(_job("t", Corner()), tmp_path)
    assert len(decks) == 1          # only the timestep failure is retried


def test_op_failure_falls_back_to_no_nodesets(tmp_path, monkeypatch):
    """A run whose op fails with its nodesets and with the tighter tolerance is run once more without
    the .nodeset guesses; each attempt is on record in retry.txt."""
    import subprocess

    from bias_sizer.sim import runner
    decks = []

    def fake(job, run_dir, kit, deck):
        decks.append(deck)
        if ".nodeset" in deck:
            raise SimError("deck t failed: Error: Transient op failed, timestep too small")
        (run_dir / "out.txt").write_text("time v(b)\n0 1\n")
        return subprocess.CompletedProcess([], 0, "", "")

    job = _job("t", Corner())
    job.deck = job.deck.replace(".control", ".nodeset v(b)=0.5\n.control", 1)
    monkeypatch.setattr(runner, "_ngspice", fake)
    res = runner.run_one(job, tmp_path)
    assert len(decks) == 3 and ".nodeset" not in decks[2] and runner.RETRY_OPTIONS not in decks[2]
    log = (res.run_dir / "retry.txt").read_text()
    assert "no .nodeset guesses" in log and log.count("retried with") == 2
