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
