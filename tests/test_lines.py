"""sirdop/lines.py: reading the controller's line dump, cutting cycles, writing the replay."""
import pytest

from sirdop import lines
from sirdop.chain import read_dsource, code_of


def vec(**on):
    v = 0
    for name, val in on.items():
        if val:
            v |= 1 << lines.BIT[name]
    return v


def write_dump(path, vectors, t0=15.625, step=31.25):
    with open(path, "w") as fh:
        fh.write("# time_ns lines\n")
        for i, v in enumerate(vectors):
            fh.write(f"{t0 + i * step:.3f} {v:053b}\n")


def test_code_decode():
    v = vec(t0=1, t1=1, t2=1, b0=1, b5=1)
    assert lines.code(v) == 3 * 64 + 33
    with pytest.raises(lines.LinesError):
        lines.code(vec(t0=1, t2=1))          # not a thermometer


def test_dump_round_trip_and_splice(tmp_path):
    p = tmp_path / "d.txt"
    vs = [vec(tx_trig=(i % 4 == 0), t0=(i >= 4), az=(i % 2)) for i in range(12)]
    write_dump(p, vs)
    rows = lines.read_dump(str(p))
    assert [r[1] for r in rows] == vs
    assert lines.cycle_starts(rows) == [0, 4, 8]
    seq = lines.splice(rows, [(0, 2), (8, 12)])
    assert [r[1] for r in seq] == vs[0:2] + vs[8:12]
    assert seq[-1][0] - seq[0][0] == pytest.approx(5 * 31.25)
    out = tmp_path / "l.txt"
    lines.write_dsource(seq, str(out))
    back = read_dsource(str(out))
    # one row per change of a replayed line; the state at each row is the vector's
    assert back[0][1]["tx_trig"] == 1 and back[0][1]["t0"] == 0
    assert any(st["t0"] == 1 for _, st in back)
    assert code_of(back[-1][1]) == 64


def test_garbled_dump_fails(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text("15.625 0101\n46.875 0101\n")
    with pytest.raises(lines.LinesError):
        lines.read_dump(str(p))
    write_dump(p, [0, 0, 0])
    text = p.read_text().splitlines()
    text[2] = text[2].replace("46.875", "50.000")          # a clock missing
    p.write_text("\n".join(text) + "\n")
    with pytest.raises(lines.LinesError):
        lines.read_dump(str(p))
    with pytest.raises(lines.LinesError):
        lines.read_dump(str(tmp_path / "none.txt"))


def test_splice_outside_fails(tmp_path):
    p = tmp_path / "d.txt"
    write_dump(p, [0] * 4)
    with pytest.raises(lines.LinesError):
        lines.splice(lines.read_dump(str(p)), [(2, 9)])


def _recorded(n_blank):
    """A recording of the controller: 10 reset clocks, n_blank blanked cycles at 512, then the bit 9
    and bit 8 trials, set A (512) locked, a search cycle, set B (520) locked for two cycles (an
    ensemble's first two), a search cycle, set C (504) locked for two. 96 clocks a cycle, tx_trig on the
    first; a cycle's clocks carry its code on the t and b lines."""
    plan = [([512] * 8, 0, 0)] * n_blank + [([512] * 8, 0, 0), ([768] * 8, 0, 0),
             ([512] * 8, 1, 0), ([516] * 8, 0, 0), ([520] * 8, 1, 1), ([520] * 8, 1, 0),
             ([508] * 8, 0, 0), ([504] * 8, 1, 1), ([504] * 8, 1, 0)]
    rows, log = [(15.625 + 31.25 * i, 0) for i in range(10)], []
    for n, (codes, locked, ens) in enumerate(plan):
        c = codes[0]
        v = sum(1 << lines.BIT[f"t{i}"] for i in range(c // 64)) + ((c % 64) << lines.BIT["b0"])
        log.append((n, 15.625 + 31.25 * len(rows), locked, ens, codes))
        for j in range(96):
            rows.append((15.625 + 31.25 * len(rows), v | (vec(tx_trig=1) if j == 0 else 0)))
    return rows, log


@pytest.mark.parametrize("n_blank", [0, 4])
def test_chain_sequence_keeps_the_blanked_cycles(n_blank):
    rows, log = _recorded(n_blank)
    assert lines.first_search(log) == n_blank
    seq = lines.chain_sequence(rows, log)
    starts = [i for i, (_, v) in enumerate(seq) if lines.bit(v, "tx_trig")]
    # the reset clocks and every blanked cycle, then the bit 0 trial (set A's last search cycle,
    # here the 768 trial), B's two locked cycles, C's first, and a 16-clock tail
    assert len(seq) == 10 + 96 * n_blank + 4 * 96 + 16
    assert len(starts) == n_blank + 5                # the tail holds the next cycle's first clock
    assert [lines.code(seq[i][1]) for i in starts[n_blank:]] == [768, 520, 520, 504, 504]
    assert all(lines.code(seq[i][1]) == 512 for i in starts[:n_blank])


def test_chain_sequence_without_a_second_set_fails():
    rows, log = _recorded(4)
    log = [c for c in log if c[4][0] not in (516, 520)]
    with pytest.raises(lines.LinesError):
        lines.chain_sequence(rows, log)
