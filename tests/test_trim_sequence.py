# ============================================================================
# test_trim_sequence.py         Tests of the trim bench's tester sequence
# ============================================================================

import pytest


def rising_edges(events):
    level = 0
    count = 0
    for _, value in events:
        count += value and not level
        level = value
    return count


def levels(events, stop):
    """(start, end, level) spans of one input from time 0, starting low."""
    spans = []
    start, level = 0.0, 0
    for time, value in events:
        if value != level:
            spans.append((start, time, level))
            start, level = time, value
    spans.append((start, stop, level))
    return spans


# ----------------------------------------------------------------------------
# Window and search rules
# ----------------------------------------------------------------------------

# The tester strobes 0.1% inside the rows' 1.44 to 1.76 MHz.
@pytest.mark.parametrize("f3db_mhz, strobe", [
    (2.151, "too_high"),
    (1.7601, "too_high"),
    (1.76, "too_high"),
    (1.7583, "too_high"),
    (1.7582, None),
    (1.6, None),
    (1.4415, None),
    (1.4414, "too_low"),
    (1.44, "too_low"),
    (1.4399, "too_low"),
])
def test_window(trim, f3db_mhz, strobe):
    assert trim.next_strobe(f3db_mhz) == strobe


@pytest.mark.parametrize("f3db_mhz", [float("nan"), 0.0, -1.6])
def test_reading_that_is_no_corner(trim, f3db_mhz):
    with pytest.raises(ValueError, match="not a corner"):
        trim.next_strobe(f3db_mhz)


def test_top_end(trim):
    steps = trim.search_steps(["too_high"] * 5)
    assert steps == [(0b100, 0), (0b101, 0), (0b110, 0), (0b111, 0), (0b111, 1), (0b111, 1)]


def test_bottom_end(trim):
    steps = trim.search_steps(["too_low"] * 6)
    assert steps == [(0b100, 0), (0b011, 0), (0b010, 0), (0b001, 0), (0b000, 0),
                     (0b000, 1), (0b000, 1)]


def test_out_of_range_freezes_both_ways(trim):
    assert trim.search_steps(["too_high"] * 4 + ["too_low"])[-1] == (0b111, 1)


def test_held_strobe(trim):
    strobes = ["too_high", "too_high", "too_high", "too_low"]
    assert trim.search_steps(strobes, release=False) == \
        [(0b100, 0), (0b101, 0), (0b101, 0), (0b101, 0), (0b100, 0)]

    events, _, _ = trim.sequence(strobes, 0b100, release=False)
    assert rising_edges(events["too_high"]) == 1
    assert rising_edges(events["too_low"]) == 1
    events, _, _ = trim.sequence(strobes, 0b100)
    assert rising_edges(events["too_high"]) == 3


def test_held_strobe_released_before_exit(trim):
    events, reads, _ = trim.sequence(["too_high"] * 2, 0b101, release=False)
    (exit_time, _), = [(time, value) for time, value in events["test_mode"] if value == 0]
    assert events["too_high"][-1] == (exit_time - trim.SETTLE_NS, 0)
    assert dict(reads)["strobe 2 (too_high)"] < exit_time - trim.SETTLE_NS


# ----------------------------------------------------------------------------
# Event timing
# ----------------------------------------------------------------------------

def test_strobe_and_load_timing(trim):
    clock = trim.CLOCK_NS
    strobes = ["too_high", "too_low", "too_low", "too_high"]
    events, reads, stop = trim.sequence(strobes, 0b011)

    for key in trim.STROBES:
        for start, end, _ in levels(events[key], stop):
            assert end - start >= 2 * clock, key

    (rise, _), (fall, _) = events["code_load"]
    assert fall - rise == 2 * clock
    for bit in (0, 1):
        (start, _), (end, _) = events[f"code_in{bit}"]
        assert start < rise and end - rise >= 4 * clock
    assert events["code_in2"] == []

    for key, changes in events.items():
        for time, _ in changes:
            assert time % clock == 0, key
    assert [step for step, _ in reads] == [
        "test-mode entry", "strobe 1 (too_high)", "strobe 2 (too_low)", "strobe 3 (too_low)",
        "strobe 4 (too_high)", "test-mode exit", "reset", "reload"]
    times = [time for _, time in reads]
    assert times == sorted(times) and times[-1] < stop


def test_length_grows_linearly(trim):
    lengths = [trim.sequence(["too_high"] * count, 0b100)[2] for count in range(4)]
    assert len({later - earlier for earlier, later in zip(lengths, lengths[1:])}) == 1


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_unknown_strobe(trim):
    with pytest.raises(ValueError, match="too_hi"):
        trim.search_steps(["too_high", "too_hi"])
    with pytest.raises(ValueError, match="too_hi"):
        trim.sequence(["too_hi"], 0b100)


def test_reload_code_outside_range(trim):
    with pytest.raises(ValueError, match="reload"):
        trim.sequence([], 0b1000)


def test_pin_mismatch_names_the_step(trim):
    reads = [("test-mode entry", 280.0), ("strobe 1 (too_high)", 480.0)]
    expected = [(0b100, 0, 1), (0b101, 0, 1)]
    pins = [{"code": 0b100, "oor": 0, "done": 1}, {"code": 0b011, "oor": 0, "done": 1}]
    with pytest.raises(RuntimeError, match=r"strobe 1 \(too_high\).*011.*101"):
        trim.check_pins(reads, pins, expected)
    with pytest.raises(RuntimeError, match="pin reads"):
        trim.check_pins(reads, pins[:1], expected)


def test_done_mismatch_names_the_step(trim):
    reads = [("test-mode entry", 280.0), ("strobe 1 (too_high)", 480.0)]
    expected = [(0b100, 0, 1), (0b101, 0, 1)]
    pins = [{"code": 0b100, "oor": 0, "done": 1}, {"code": 0b101, "oor": 0, "done": 0}]
    with pytest.raises(RuntimeError, match=r"strobe 1 \(too_high\): .*done 0.*done 1"):
        trim.check_pins(reads, pins, expected)


def test_expected_reads_released(trim):
    reads = trim.expected_reads(["too_high", "too_high", "too_high", "too_high"], 0b111)
    assert reads == [(0b100, 0, 1), (0b101, 0, 1), (0b110, 0, 1), (0b111, 0, 1),
                     (0b111, 1, 0), (0b111, 1, 0), (0b100, 0, 0), (0b111, 0, 0)]


def test_expected_reads_held(trim):
    reads = trim.expected_reads(["too_high", "too_high", "too_low"], 0b100, release=False)
    assert reads == [(0b100, 0, 1), (0b101, 0, 0), (0b101, 0, 1), (0b100, 0, 0),
                     (0b100, 0, 1), (0b100, 0, 0), (0b100, 0, 0)]
    _, times, _ = trim.sequence(["too_high", "too_high", "too_low"], 0b100, release=False)
    assert len(reads) == len(times)


def test_bus_states(trim):
    assert trim.bus_lines("float", 1.8) == ""
    assert "vhold hold 0 0" in trim.bus_lines("low", 1.8)
    assert "vhold hold 0 1.8" in trim.bus_lines("high", 1.8)
    with pytest.raises(ValueError, match="flaot"):
        trim.bus_lines("flaot", 1.8)


def test_pin_between_levels(trim):
    assert trim.level(0.1, "c0", "reset") == 0
    assert trim.level(1.7, "c0", "reset") == 1
    with pytest.raises(RuntimeError, match="reset: pin c1"):
        trim.level(0.9, "c1", "reset")
