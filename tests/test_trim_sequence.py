# ============================================================================
# test_trim_sequence.py         Tests of the trim bench's tester sequence
# ============================================================================

import argparse

import pytest

from vantune.tester import GUARDED, TRIM_ONCE, Window, parse_window, strobe_limit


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


@pytest.mark.parametrize("f3db_mhz, strobe", [
    (1.7001, "too_high"),
    (1.70, None),
    (1.62, None),
    (1.54, None),
    (1.5399, "too_low"),
])
def test_trim_once_window(trim, f3db_mhz, strobe):
    trim.configure("third", window=TRIM_ONCE)
    assert trim.next_strobe(f3db_mhz) == strobe


def test_window_option(trim):
    parser = argparse.ArgumentParser()
    trim.add_options(parser)
    assert parse_window("1.54,1.70") == TRIM_ONCE
    assert trim.configure_from(parser.parse_args([])).window == GUARDED
    setup = trim.configure_from(parser.parse_args(["--product", "third", "--window", "1.54,1.7"]))
    assert (setup.width, setup.window) == (4, TRIM_ONCE)
    for text in ("1.7,1.54", "1.54", "1.54,high"):
        with pytest.raises(ValueError):
            parse_window(text)
    with pytest.raises(ValueError):
        Window(0.0, 1.7e6)


def test_strobe_limit():
    assert strobe_limit(3) == 9
    assert strobe_limit(4) == 17


def test_width_must_match_the_filter(trim):
    assert trim.configure("second").width == 3
    assert trim.configure("third").width == 4
    with pytest.raises(ValueError, match="4 code bits, not 3"):
        trim.configure("third", width=3)
    with pytest.raises(ValueError, match="fourth"):
        trim.configure("fourth")


def test_top_end(trim):
    steps = trim.search_steps(["too_high"] * 5)
    assert steps == [(0b100, 0), (0b101, 0), (0b110, 0), (0b111, 0), (0b111, 1), (0b111, 1)]


def test_bottom_end(trim):
    steps = trim.search_steps(["too_low"] * 6)
    assert steps == [(0b100, 0), (0b011, 0), (0b010, 0), (0b001, 0), (0b000, 0),
                     (0b000, 1), (0b000, 1)]


def test_top_end_width_4(trim):
    trim.configure("third")
    steps = trim.search_steps(["too_high"] * 9)
    assert steps == [(code, 0) for code in range(0b1000, 0b10000)] + [(0b1111, 1)] * 2


def test_bottom_end_width_4(trim):
    trim.configure("third")
    steps = trim.search_steps(["too_low"] * 9)
    assert steps == [(code, 0) for code in range(0b1000, -1, -1)] + [(0b0000, 1)]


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


def test_expected_reads_width_4(trim):
    trim.configure("third")
    reads = trim.expected_reads(["too_high"] * 8, 0b1111)
    assert reads == [(0b1000, 0, 1), (0b1001, 0, 1), (0b1010, 0, 1), (0b1011, 0, 1),
                     (0b1100, 0, 1), (0b1101, 0, 1), (0b1110, 0, 1), (0b1111, 0, 1),
                     (0b1111, 1, 0), (0b1111, 1, 0), (0b1000, 0, 0), (0b1111, 0, 0)]
    _, times, _ = trim.sequence(["too_high"] * 8, 0b1111)
    assert len(reads) == len(times)


def test_reload_width_4(trim):
    trim.configure("third")
    events, _, _ = trim.sequence([], 0b1010)
    (rise, _), _ = events["code_load"]
    assert events["code_in0"] == [] and events["code_in2"] == []
    for bit in (1, 3):
        (start, _), (end, _) = events[f"code_in{bit}"]
        assert start < rise and end - rise >= 4 * trim.CLOCK_NS
    with pytest.raises(ValueError, match="0000 to 1111"):
        trim.sequence([], 0b10000)


def test_pin_mismatch_width_4(trim):
    trim.configure("third")
    reads = [("strobe 1 (too_high)", 480.0)]
    pins = [{"code": 0b0111, "oor": 0, "done": 1}]
    with pytest.raises(RuntimeError, match=r"code 0111.*code 1001"):
        trim.check_pins(reads, pins, [(0b1001, 0, 1)])


def test_search_stops_at_strobe_limit(trim, monkeypatch):
    # a corner that rises with the code sends the tester back and forth
    trim.configure("third")
    corners = {0b1000: 1.8, 0b1001: 1.4}
    monkeypatch.setattr(trim, "corner_at", lambda name, code, mode: corners[code])
    strobes, readings = trim.ac_search()
    assert len(strobes) == 17 and len(readings) == 18
    assert strobes[:2] == ["too_high", "too_low"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def dut_line(text):
    (line,) = [line for line in text.splitlines() if line.startswith("xdut ")]
    return line


def includes(text):
    return [line.split("/")[-1] for line in text.splitlines() if line.startswith(".include")]


def test_second_order_deck(trim):
    text = trim.bench(trim.dc_code(0b101), "vtm tm 0 0", adc_on=True, source=trim.quiet_source())
    assert dut_line(text) == "xdut inp inn outp outn ibias tm c0 c1 c2 atb0 atb1 atb2 atb3 vdd 0 filter"
    assert includes(text)[2:] == ["network.sp", "filter.sp", "fixture.sp"]
    assert "vc0 c0 0 1.8\nvc1 c1 0 0\nvc2 c2 0 1.8\n" in text


def test_third_order_deck(trim):
    trim.configure("third")
    text = trim.bench(trim.dc_code(0b1010), "vtm tm 0 0", adc_on=True, source=trim.quiet_source())
    assert dut_line(text) == ("xdut inp inn outp outn ibias tm c0 c1 c2 c3 "
                              "atb0 atb1 atb2 atb3 vdd 0 filter3")
    assert includes(text)[2:] == ["network3.sp", "filter3.sp", "fixture.sp"]
    assert "vc0 c0 0 0\nvc1 c1 0 1.8\nvc2 c2 0 0\nvc3 c3 0 1.8\n" in text


def test_third_order_logic_deck(trim, monkeypatch):
    trim.configure("third")
    decks = []

    def fake_run(name, text):
        decks.append(text)
        # every pin reads the code 1001 with done set
        high = {"c0", "c3", "done"}
        return "\n".join(f"{key}_{index} = {1.8 if key in high else 0.0}"
                         for index in range(4) for key in trim.SETUP.outputs)

    monkeypatch.setattr(trim, "link_cosim", lambda: None)
    monkeypatch.setattr(trim, "run", fake_run)
    reads, pins = trim.logic_run("logic", [], 0b1001)
    assert [read["code"] for read in pins] == [0b1001] * 4
    (text,) = decks
    assert 'sim_args=["trim_search4_cosim.vvp"]' in text
    assert ("alogic [d_code_load d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_too_low "
            "d_too_high d_test_mode d_rst_n d_clk] [d_oor d_done d_c3 d_c2 d_c1 d_c0] search") in text
    assert "abridge_out [d_c0 d_c1 d_c2 d_c3 d_done d_oor] [c0 c1 c2 c3 done oor] to_analog" in text
    assert "set num_threads=1" in text.splitlines()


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
