import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import decks  # noqa: E402


def test_mended_run_retries_a_time_step_too_small_once(tmp_path):
    written = []

    def write(extra):
        written.append(list(extra))
        (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n" if len(written) == 1 else "ok\n")

    def run():
        if "too small" in (tmp_path / "run.log").read_text():
            raise decks.MeasureError("ngspice failed")
        return "figures"

    assert decks.mended(tmp_path, write, run) == "figures"
    assert written == [[], [".options reltol=1e-4"]]


def test_mended_run_does_not_retry_another_failure(tmp_path):
    def write(extra):
        (tmp_path / "run.log").write_text("Error: unknown subckt\n")

    def run():
        raise decks.MeasureError("ngspice failed")

    with pytest.raises(decks.MeasureError):
        decks.mended(tmp_path, write, run)
