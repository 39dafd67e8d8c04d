import pytest

from ustab import plots


def sample(folder, index, text):
    path = folder / f"tt_sample_{index}"
    path.mkdir()
    (path / "command.log").write_text(text)


def test_q_over_mismatch_reads_each_sample(tmp_path):
    for index, q in enumerate((48.5, 52.25, 44.0), 1):
        sample(tmp_path, index, f"gain_db = 0.1\nq = {q}\nquiet_hits = 0\n")
    figures = plots.q_mismatch(tmp_path, tmp_path / "q.png")
    assert figures == {"samples": 3, "q_min": 44.0, "q_max": 52.25}
    assert (tmp_path / "q.png").stat().st_size > 0


def test_q_over_mismatch_fails_on_a_garbled_or_missing_log(tmp_path):
    with pytest.raises(ValueError, match="no mismatch sample"):
        plots.q_mismatch(tmp_path, tmp_path / "q.png")
    sample(tmp_path, 1, "q = 48.5\nq = 49.0\n")
    with pytest.raises(ValueError, match="2 times"):
        plots.q_mismatch(tmp_path, tmp_path / "q.png")


def test_q_over_mismatch_fails_on_a_sample_without_its_log(tmp_path):
    sample(tmp_path, 1, "q = 48.5\n")
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(FileNotFoundError, match="tt_sample_2"):
        plots.q_mismatch(tmp_path, tmp_path / "q.png")


def test_q_limits_come_from_the_limits_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "power"\nmin = 1\nmax = 2\n\n'
                      '[[spec]]\nname = "q_mismatch"\nfigure = "model.q"\nmin = 30\nmax = 70\n')
    assert plots.q_limits(limits) == (30.0, 70.0)
    low, high = plots.q_limits()
    assert low < high
    with pytest.raises(FileNotFoundError):
        plots.q_limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("text", [
    "",
    '[[spec]]\nname = "q_mismatch"\nmin = 36\n',
    '[[spec]]\nname = "q_mismatch"\nmin =\n',
])
def test_q_limits_absent_or_garbled_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError):
        plots.q_limits(limits)
    sample(tmp_path, 1, "q = 48.5\n")
    with pytest.raises(ValueError):
        plots.q_mismatch(tmp_path, tmp_path / "q.png", limits)


def test_cascade_response_is_one_section_squared(tmp_path):
    single = plots.frequency_response(tmp_path / "one.png")
    figures = plots.cascade_response(tmp_path / "two.png")
    assert figures["atten_db"] == pytest.approx(2 * single["atten_db"], abs=0.01)
    # two synchronous sections of Q 50 at 10 kHz: 0.64 f0/Q
    assert figures["bandwidth_hz"] == pytest.approx(0.6436 * 10019 / 50, rel=0.02)
    assert (tmp_path / "two.png").stat().st_size > 0


def cascade_records(path, hit_cycle):
    """Records of the ustab4 model bench's tone run, one channel: a rising edge every 5 us from 0 and a
    falling edge 2.5 us after it; hit at the hit_cycle-th rising edge after the tone starts."""
    lines = []
    tone_edge = 49  # first rising edge after the tone's start at 48.5 periods
    for index in range(160):
        for clk, time_ns in ((1, index * 5000.0), (0, index * 5000.0 + 2500.0)):
            out = 0.001 * max(0, index - tone_edge)
            hit = int(clk == 1 and index == tone_edge + hit_cycle - 1)
            lines.append(f"0 {clk} {time_ns + 1} 0 {2 * out} 0 {out} {hit} 0")
    path.write_text("\n".join(lines) + "\n")


def test_cascade_buildup_reads_the_first_hit(tmp_path):
    cascade_records(tmp_path / "tones_records.txt", 73)
    assert plots.cascade_buildup(tmp_path, tmp_path / "b.png") == {"first_hit_cycles": 73}
    cascade_records(tmp_path / "tones_records.txt", 37)
    assert plots.cascade_buildup(tmp_path, tmp_path / "b.png") == {"first_hit_cycles": 37}
    assert (tmp_path / "b.png").stat().st_size > 0


def test_cascade_buildup_fails_on_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.cascade_buildup(tmp_path, tmp_path / "b.png")
    (tmp_path / "tones_records.txt").write_text("0 1 0.5 0 0 0\n")
    with pytest.raises(ValueError):
        plots.cascade_buildup(tmp_path, tmp_path / "b.png")
