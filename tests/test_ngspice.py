import pytest

from misolt.measure import ngspice


def test_the_guard_is_raised_in_the_block_and_set_back_after():
    kept = ngspice.CRASH_GUARD_S
    with ngspice.guard(kept + 100):
        assert ngspice.CRASH_GUARD_S == kept + 100
    assert ngspice.CRASH_GUARD_S == kept


def test_a_shorter_guard_keeps_the_longer():
    kept = ngspice.CRASH_GUARD_S
    with ngspice.guard(kept - 1):
        assert ngspice.CRASH_GUARD_S == kept
    assert ngspice.CRASH_GUARD_S == kept


def test_the_guard_is_set_back_after_a_failure():
    kept = ngspice.CRASH_GUARD_S
    with pytest.raises(ngspice.SpiceError):
        with ngspice.guard(kept + 100):
            raise ngspice.SpiceError("a run failed")
    assert ngspice.CRASH_GUARD_S == kept


def test_a_run_past_the_guard_fails(tmp_path, monkeypatch):
    class Hung:
        def communicate(self, timeout=None):
            if timeout is not None:
                raise ngspice.subprocess.TimeoutExpired("ngspice", timeout)
            return "", None

        def kill(self):
            pass

    with pytest.raises(ngspice.SpiceError, match="did not finish"):
        ngspice.finish(Hung(), tmp_path)
