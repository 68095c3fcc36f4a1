import numpy as np
import pytest

from olive import decimator, sinc3_bench
from olive.decimator import DecimatorError

FRAME = decimator.RATIO


def restart_phase(stimulus):
    """Phase of the second enable's first converted clock within the frame that the first enable began."""
    en = [level[1] for level in stimulus]
    first = en.index(1)
    low = en.index(0, first)
    again = en.index(1, low)
    return (again - first) % FRAME


def test_enable_at_every_phase():
    table = sinc3_bench.cases()
    phases = [restart_phase(table[f"enable_phase_{phase:02d}"]) for phase in range(FRAME)]
    assert phases == list(range(FRAME))


def clear_phase(stimulus):
    """Phase of the first enable's frame at which en falls; the synchronised clear comes two clocks later."""
    en = [level[1] for level in stimulus]
    first = en.index(1)
    return (en.index(0, first) - first) % FRAME


def test_clears_land_at_every_phase():
    table = sinc3_bench.cases()
    phases = [clear_phase(table[f"enable_phase_{phase:02d}"]) for phase in range(FRAME)]
    assert phases == [sinc3_bench.clear_phase(phase) for phase in range(FRAME)]
    assert sorted(phases) == list(range(FRAME))
    assert sinc3_bench.clear_phase(9) == 0
    assert sinc3_bench.clear_phase(23) == 30


def test_clear_follows_the_last_word_by_its_phase():
    # a clear at phase 0 comes on the clock after a word, and one at phase 30 a clock before the next word
    table = sinc3_bench.cases()
    for phase in range(FRAME):
        stimulus = table[f"enable_phase_{phase:02d}"]
        en = [level[1] for level in stimulus]
        clear = en.index(0, en.index(1)) + decimator.SYNC_STAGES
        trace = decimator.expected_trace(stimulus)
        last_word = max(n for n in range(clear) if trace[n][0])
        assert clear - last_word == sinc3_bench.clear_phase(phase) + 1, phase
        assert trace[clear] == (0, 0)


def test_every_case_gives_valid_words():
    for name, stimulus in sinc3_bench.cases().items():
        assert len(decimator.valid_words(decimator.expected_trace(stimulus))) >= 4, name


def test_idle_cases_freeze_bs():
    table = sinc3_bench.cases()
    for name, level in (("idle_one", 1), ("idle_zero", 0)):
        start = sinc3_bench.RESET_CLOCKS + sinc3_bench.IDLE_START
        idle = table[name][start:start + sinc3_bench.IDLE_CLOCKS]
        assert idle == [(1, 0, level)] * sinc3_bench.IDLE_CLOCKS


def test_known_answers_of_held_inputs():
    table = sinc3_bench.cases()
    for name in ("hold_one", "hold_zero", "idle_one", "idle_zero"):
        trace = decimator.expected_trace(table[name])
        assert sinc3_bench.known_answers(name, trace) == []

    trace = decimator.expected_trace(table["hold_one"])
    wrong = [(valid, word - 1 if valid else word) for valid, word in trace]
    assert len(sinc3_bench.known_answers("hold_one", wrong)) == 9
    flipped = [(valid, -word) for valid, word in trace]
    assert sinc3_bench.known_answers("hold_zero", flipped) == []
    assert sinc3_bench.known_answers("hold_one", flipped) != []


def test_known_answers_catch_a_word_while_idle():
    stimulus = sinc3_bench.cases()["idle_one"]
    trace = decimator.expected_trace(stimulus)
    clock = sinc3_bench.RESET_CLOCKS + sinc3_bench.IDLE_START + sinc3_bench.SYNC_CLOCKS + 100
    trace[clock] = (1, 0)
    assert sinc3_bench.known_answers("idle_one", trace) != []


def tone_trace(amplitude_db, words=sinc3_bench.TONE_WORDS):
    amplitude = sinc3_bench.TONE_AMPLITUDE * sinc3_bench.FULL_SCALE * 10 ** (amplitude_db / 20)
    count = words + sinc3_bench.TONE_SETTLING_WORDS - decimator.FIRST_VALID_WORD
    samples = np.round(amplitude * np.sin(2 * np.pi * 1000 / 8000 * np.arange(count) + 0.7)).astype(int)
    return [(1, int(word)) for word in samples]


def test_tone_droop_known_answer():
    assert sinc3_bench.tone_droop(tone_trace(-0.6726)) == pytest.approx(-0.6726, abs=1e-3)
    assert sinc3_bench.tone_droop(tone_trace(-6.69)) == pytest.approx(-6.69, abs=1e-3)


def test_tone_droop_needs_every_word():
    with pytest.raises(DecimatorError):
        sinc3_bench.tone_droop(tone_trace(-0.6726, words=sinc3_bench.TONE_WORDS - 1))
    with pytest.raises(DecimatorError):
        sinc3_bench.tone_droop([])


def test_tone_bits_follow_the_loop():
    bits = [bs for _, bs in sinc3_bench.tone_bits()]
    assert len(bits) == sinc3_bench.SYNC_CLOCKS + (sinc3_bench.TONE_SETTLING_WORDS + sinc3_bench.TONE_WORDS) * FRAME
    assert set(bits) == {0, 1}

    # a -6 dBFS tone over whole periods averages to zero, and its first half period is positive
    assert abs(np.mean(bits[:256 * 200]) - 0.5) < 0.01
    assert np.mean(bits[8:120]) > 0.6


def test_missing_verilator_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sinc3_bench.main([]) == 1
    assert "failures" not in capsys.readouterr().out


def test_model_levels_start_at_the_first_decimated_clock():
    bits = [1, 0, 0, 1, 1]
    levels = sinc3_bench.model_levels(bits)
    assert levels[:sinc3_bench.SYNC_CLOCKS] == [(1, 0)] * sinc3_bench.SYNC_CLOCKS
    assert levels[sinc3_bench.SYNC_CLOCKS:] == [(1, bit) for bit in bits]

    # all ones behind the synchroniser's clocks give full-scale words from the very first
    trace = decimator.expected_trace(sinc3_bench.with_reset(sinc3_bench.model_levels([1] * 8 * FRAME)))
    words = [word for n, (_, word) in enumerate(trace) if n > 0 and word != trace[n - 1][1]]
    assert words[0] == sum(decimator.kernel()[:FRAME - decimator.WORD_LAG])


@pytest.mark.parametrize("trace", [[(1, 16384), (1, 16000), (0, 0)], [(0, 0), (1, 16000), (1, 16384)]])
def test_word_errors_take_the_worst_word(trace):
    assert sinc3_bench.word_errors(trace, 0.5) == pytest.approx(100 * 384 / 32768, abs=1e-12)


def test_word_errors_need_a_valid_word():
    with pytest.raises(DecimatorError):
        sinc3_bench.word_errors([(0, 16384)] * 4, 0.5)


def test_model_dc_check(capsys):
    count = sinc3_bench.MODEL_DC_FRAMES - decimator.FIRST_VALID_WORD
    good = [(1, 16384)] * count
    assert sinc3_bench.check_model_dc(good) == []
    off = good[:-1] + [(1, 16384 + 361)]
    assert len(sinc3_bench.check_model_dc(off)) == 1
    assert len(sinc3_bench.check_model_dc(good[:-1])) == 1
    assert "model_dc_word_error_pct_fs = 1.1017" in capsys.readouterr().out
