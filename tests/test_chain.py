"""sirdop/chain.py: the chain's LSB at RES, offsets and threshold steps from the decisions."""
import pytest

from sirdop import chain


def readings(step_s=0.011, t_up=0.016, t_dn=0.017, lsb=0.023, base=0.0002):
    out = []
    for k in range(8):
        off = 0.001 * (k - 3)
        # blanked cycle: no line change, code 512
        out.append(dict(cycle=0, k=k, code=512, r=off, dref=base, dthr_s=0, dthr_t=0))
        # last search trial at 513: thr_s falls (ref_hold down by step_s)
        out.append(dict(cycle=1, k=k, code=513, r=off - lsb, dref=base - step_s, dthr_s=-1, dthr_t=0))
        # locked at 512: thr_t up and down
        out.append(dict(cycle=2, k=k, code=512, r=off, dref=base + t_up, dthr_s=0, dthr_t=1))
        out.append(dict(cycle=3, k=k, code=512, r=off, dref=base - t_dn, dthr_s=0, dthr_t=-1))
        # 512 +- 8
        out.append(dict(cycle=4, k=k, code=520, r=off - 8 * lsb, dref=base + t_up, dthr_s=0, dthr_t=1))
        out.append(dict(cycle=5, k=k, code=504, r=off + 8 * lsb, dref=base - t_dn, dthr_s=0, dthr_t=-1))
    return out


def test_known_answer():
    f = chain.figures(readings())
    assert f["lsb_res_mv"] == pytest.approx(23.0, rel=1e-9)
    assert f["step_search_mv"] == pytest.approx(11.0, rel=1e-9)
    assert f["step_track_mv"] == pytest.approx(16.0, rel=1e-9)       # the smaller of 16 and 17
    assert f["step_search_lsb"] == pytest.approx(11.0 / 23.0, rel=1e-9)
    assert f["off_k"][0] == pytest.approx(-0.003, abs=1e-12)
    assert f["base_mv"] == pytest.approx(0.2, rel=1e-9)


def test_track_step_is_the_smaller_in_both_orders():
    assert chain.figures(readings(t_up=0.016, t_dn=0.019))["step_track_mv"] == pytest.approx(16.0)
    assert chain.figures(readings(t_up=0.019, t_dn=0.016))["step_track_mv"] == pytest.approx(16.0)


def test_swapped_code_sign_fails():
    r = readings()
    for x in r:
        if x["code"] in (520, 504):
            x["code"] = 1024 - x["code"]          # 520 <-> 504: the residue would rise with code
    with pytest.raises(chain.ChainDataError):
        chain.figures(r)


def test_missing_set_fails():
    r = [x for x in readings() if x["code"] != 504]
    with pytest.raises(chain.ChainDataError):
        chain.figures(r)
    r = [x for x in readings() if x["dthr_s"] == 0]
    with pytest.raises(chain.ChainDataError):    # no search step
        chain.figures(r)


def test_after_startup_drops_the_blanked_cycles():
    r = readings()
    # two unsettled blanked cycles before: large residues and droop that must not reach the figures;
    # the last one's window 7 is decided at the search's threshold (the next cycle's first clocks)
    blank = [dict(cycle=c, k=k, code=512, r=0.5, dref=0.01, dthr_s=0, dthr_t=0)
             for c in (0, 1) for k in range(8)]
    blank[15]["dthr_s"] = -1
    r = blank + [dict(x, cycle=x["cycle"] + 2) for x in r]
    kept = chain.after_startup(r, 2)
    assert min(x["cycle"] for x in kept) == 0
    assert [x for x in kept if x["r"] == 0.5] == []
    assert {x["code"] for x in kept if x["cycle"] == 1} == {513}
    f = chain.figures(kept)
    assert f["step_search_mv"] == pytest.approx(11.0, rel=1e-9)
    assert f["base_mv"] == pytest.approx(0.2, rel=1e-9)
    # one cycle too few dropped: the blanked droop reaches the base and moves the steps
    f1 = chain.figures(chain.after_startup(r, 1))
    assert f1["base_mv"] > 1.0


def test_after_startup_without_readings_left_fails():
    with pytest.raises(chain.ChainDataError):
        chain.after_startup(readings(), 6)
    with pytest.raises(chain.ChainDataError):
        chain.after_startup(readings(), -1)


def test_replay_readings_without_its_data_raises_the_callers_error(tmp_path):
    class CallerError(Exception):
        pass

    with pytest.raises(CallerError):
        chain.replay_readings(str(tmp_path / "none.dat"), str(tmp_path / "none.lines"), 4,
                              CallerError, "run")
