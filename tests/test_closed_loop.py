# Closed-loop lane arithmetic and the d_cosim deck pieces

import re
import threading
import time

import numpy as np
import pytest

from flexreach import cosim, lane, prbs

UI = lane.UI


# codes

def test_code_distance_folds_both_ways():
    assert lane.code_distance(3, 1) == 2
    assert lane.code_distance(1, 3) == -2
    assert lane.code_distance(62, 2) == -4
    assert lane.code_distance(2, 62) == 4
    assert lane.code_distance(32, 0) == -32


def test_code_travel_counts_wraps_and_sign():
    assert lane.code_travel([60, 62, 0, 3]) == 7
    assert lane.code_travel([3, 0, 62, 60]) == -7
    # three words of +3 and one back
    assert lane.code_travel([10, 13, 16, 19, 18]) == 8


def test_code_travel_refuses_bad_codes():
    with pytest.raises(ValueError):
        lane.code_travel([5])
    with pytest.raises(ValueError):
        lane.code_travel([5, 64])


def test_drift_period_of_300_and_5000_ppm():
    assert lane.drift_period(300) == pytest.approx(260.4167e-9, rel=1e-5)
    assert lane.drift_period(-5000) == pytest.approx(15.625e-9, rel=1e-9)
    with pytest.raises(ValueError):
        lane.drift_period(0)


def test_read_time_is_whole_periods_after_release():
    read, turns = lane.read_time(10e-9, 260e-9, 8e-6)
    assert turns == 31
    assert read == pytest.approx(10e-9 + 31 * 260e-9)
    assert read >= 8e-6
    # already late enough
    assert lane.read_time(10e-9, 260e-9, 5e-9) == (10e-9, 0)


def square(times, period, delay=0.0, vdd=0.7):
    return np.where(((times - delay) % period) < period / 2, vdd, 0.0)


def test_watched_words_read_codes_half_a_word_after_the_rising_edge():
    word = 16 * UI
    times = np.arange(0, 6 * word, 1e-12)
    clock = square(times, word)
    # code changes with each rising edge: 5, 6, 7, ... ; state 3 from the third word
    index = np.floor(times / word).astype(int)
    code = 5 + index
    state = np.where(index >= 2, 3, 4)
    code_lines = [0.7 * ((code >> bit) & 1) for bit in range(5, -1, -1)]
    state_lines = [0.7 * ((state >> bit) & 1) for bit in range(2, -1, -1)]
    lock = 0.7 * (index >= 3)
    ticks, codes, states, locks = lane.watched_words(times, clock, code_lines, state_lines, lock, 0.35)
    assert list(codes) == [5, 6, 7, 8, 9, 10]
    assert list(states) == [4, 4, 3, 3, 3, 3]
    assert list(locks) == [0, 0, 0, 1, 1, 1]
    assert ticks[0] == pytest.approx(word / 2, abs=2e-12)


def test_watched_words_take_the_most_significant_bit_first():
    word = 16 * UI
    times = np.arange(0, 2 * word, 1e-12)
    clock = square(times, word)
    high, low = np.full(times.size, 0.7), np.zeros(times.size)
    # lines 100000 read 32, 000001 read 1
    _, codes, _, _ = lane.watched_words(times, clock, [high] + [low] * 5, [low] * 3, low, 0.35)
    assert set(codes) == {32}
    _, codes, _, _ = lane.watched_words(times, clock, [low] * 5 + [high], [low] * 3, low, 0.35)
    assert set(codes) == {1}


def test_watched_words_need_a_clock():
    times = np.arange(0, 1e-9, 1e-12)
    flat = np.zeros(times.size)
    with pytest.raises(ValueError):
        lane.watched_words(times, flat, [flat] * 6, [flat] * 3, flat, 0.35)


# d_cosim ports and deck

INPUTS = """/* Generated code: do not edit. */
VL_DATA(8,ck1g6,0,0)
VL_DATA(8,cfg_rst_n,0,0)
VL_DATA(8,rst_n,0,0)
VL_DATA(8,q_de,3,0)
VL_DATA(8,q_do,3,0)
VL_DATA(8,q_ee,3,0)
VL_DATA(8,q_eo,3,0)
VL_DATA(8,reg_addr,3,0)
VL_DATA(8,reg_write,0,0)
VL_DATA(16,reg_wdata,15,0)
"""

OUTPUTS = """/* Generated code: do not edit. */
VL_DATA(8,trim_de,5,0)
VL_DATA(8,trim_do,5,0)
VL_DATA(8,trim_ee,5,0)
VL_DATA(8,trim_eo,5,0)
VL_DATA(8,trim_ctle,5,0)
VL_DATA(8,boost,2,0)
VL_DATA(8,cal,0,0)
VL_DATA(8,word_clk,0,0)
VL_DATA(8,code_d,5,0)
VL_DATA(8,state,2,0)
VL_DATA(8,checker_lock,0,0)
VL_DATA(,pi_d,17,0)
VL_DATA(,pi_e,17,0)
"""


def ports(tmp_path):
    (tmp_path / "inputs.h").write_text(INPUTS)
    (tmp_path / "outputs.h").write_text(OUTPUTS)
    return cosim.read_ports(tmp_path / "inputs.h"), cosim.read_ports(tmp_path / "outputs.h")


def test_ports_keep_the_header_order(tmp_path):
    inputs, outputs = ports(tmp_path)
    assert inputs[-1] == ("reg_wdata", 15, 0)
    assert [name for name, _, _ in outputs][-2:] == ["pi_d", "pi_e"]


def test_garbled_missing_and_wide_ports_fail(tmp_path):
    (tmp_path / "bad.h").write_text("VL_DATA(8,ck1g6,0\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_ports(tmp_path / "bad.h")
    (tmp_path / "wide.h").write_text("VL_DATA(,bus,39,0)\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_ports(tmp_path / "wide.h")
    (tmp_path / "empty.h").write_text("/* Generated code: do not edit. */\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_ports(tmp_path / "empty.h")
    with pytest.raises(cosim.CosimError):
        cosim.read_ports(tmp_path / "none.h")


def test_block_maps_nodes_in_header_order_msb_first(tmp_path):
    inputs, outputs = ports(tmp_path)
    block = cosim.logic_block("/lib/cdr_cosim.so", inputs, outputs)
    lists = re.search(r"^alogic \[([^\]]*)\] \[([^\]]*)\] logic_core$", block, re.MULTILINE)
    ins, outs = lists.group(1).split(), lists.group(2).split()
    assert len(ins) == 3 + 16 + 4 + 1 + 16
    assert ins[:4] == ["d_ck1g6", "d_cfg_rst_n", "d_rst_n", "d_q_de3"]
    assert ins[-16:-14] == ["d_reg_wdata15", "d_reg_wdata14"] and ins[-1] == "d_reg_wdata0"
    assert len(outs) == 30 + 3 + 1 + 1 + 6 + 3 + 1 + 36
    assert outs[:2] == ["l_trim_de5", "l_trim_de4"] and outs[-1] == "l_pi_e0"
    assert outs[24:30] == [f"l_trim_ctle{bit}" for bit in range(5, -1, -1)]
    # the lane's pins sit behind the driver resistance, the watched lines do not
    assert "Rdrive_pi_d17 pi_d17_drive pi_d17 1000" in block
    assert "Rdrive_cal cal_drive cal 1000" in block
    assert "Rdrive_trim_ctle0 trim_ctle0_drive trim_ctle0 1000" in block
    assert "watch_code_d5" in block and "Rdrive_code_d5" not in block
    adc = re.search(r"^alogic_in \[([^\]]*)\]", block, re.MULTILINE).group(1).split()
    assert adc[:4] == ["ck1g6", "ctl_cfg_rst_n", "ctl_rst_n", "q_de3"]
    assert "delay=2.5e-11" in block


def test_block_refuses_a_build_with_other_ports(tmp_path):
    inputs, outputs = ports(tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.logic_block("/lib/x.so", inputs[:-1], outputs)
    with pytest.raises(cosim.CosimError):
        cosim.logic_block("/lib/x.so", inputs, outputs + [("data", 15, 0)])


def levels_at(text, net, time):
    """Logic level of a control PWL source at `time`, by straight lines between its points."""
    line = re.search(rf"^Vctl_{net} ctl_{net} 0 PWL\((.*)\)$", text, re.MULTILINE).group(1)
    numbers = re.findall(r"(\S+) \{vdd\*(\d)\}", line)
    times = [float(value) for value, _ in numbers]
    values = [int(level) for _, level in numbers]
    return np.interp(time, times, values)


def test_schedule_holds_each_write_and_releases_after():
    writes = [(0xE, 0x2120), (0x5, 0x0102)]
    levels = cosim.schedule(0.4e-9, writes, 4e-9, 1.5e-9, 7.2e-9)
    text = cosim.control_sources(levels)
    # cfg_rst_n high, low from 20 ps, high again after 0.4 ns; rst_n low until 7.2 ns
    assert levels_at(text, "cfg_rst_n", 1e-12) == 1
    assert levels_at(text, "cfg_rst_n", 0.2e-9) == 0
    assert levels_at(text, "cfg_rst_n", 1e-9) == 1
    assert levels_at(text, "rst_n", 7e-9) == 0 and levels_at(text, "rst_n", 7.3e-9) == 1
    # the first write from 4 ns, the second from 5.5 ns, write low from 7 ns
    assert levels_at(text, "reg_write", 4.5e-9) == 1 and levels_at(text, "reg_write", 7.1e-9) == 0
    word = sum(int(levels_at(text, f"reg_wdata{bit}", 5e-9)) << bit for bit in range(16))
    address = sum(int(levels_at(text, f"reg_addr{bit}", 5e-9)) << bit for bit in range(4))
    assert (address, word) == (0xE, 0x2120)
    word = sum(int(levels_at(text, f"reg_wdata{bit}", 6.5e-9)) << bit for bit in range(16))
    address = sum(int(levels_at(text, f"reg_addr{bit}", 6.5e-9)) << bit for bit in range(4))
    assert (address, word) == (0x5, 0x0102)


def test_schedule_refuses_a_release_during_the_writes():
    with pytest.raises(cosim.CosimError):
        cosim.schedule(0.4e-9, [(5, 1), (6, 2)], 4e-9, 1.5e-9, 6e-9)
    with pytest.raises(cosim.CosimError):
        cosim.schedule(5e-9, [(5, 1)], 4e-9, 1.5e-9, 9e-9)


def test_control_values_must_fit():
    levels = cosim.schedule(0.4e-9, [(5, 1)], 4e-9, 1.5e-9, 6e-9)
    levels["reg_addr"].append((8e-9, 16))
    with pytest.raises(cosim.CosimError):
        cosim.control_sources(levels)


# the acquisition file

ACQUIRE = """# code_d a word
source time_ns state code_d
lane 13.5 4 0
lane 14.8 3 20
model 13.4 3 18
reference 13.5 3 4
"""


def test_acquire_file_reads_each_source(tmp_path):
    path = tmp_path / "acquire.txt"
    path.write_text(ACQUIRE)
    codes = lane.read_acquire(path)
    assert codes["lane"][:, 2].tolist() == [0, 20]
    assert codes["model"][0, 0] == pytest.approx(13.4)
    assert codes["reference"][0, 2] == 4


def test_acquire_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        lane.read_acquire(tmp_path / "none.txt")
    for text in (ACQUIRE.replace("lane 14.8 3 20", "lane 14.8 3 64"),
                 ACQUIRE.replace("model 13.4 3 18", "model x 3 18"),
                 ACQUIRE.replace("reference 13.5 3 4\n", ""),
                 ACQUIRE.replace("source time_ns state code_d\n", "")):
        path = tmp_path / "bad.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            lane.read_acquire(path)


# pieces

PATTERN = np.array(prbs.prbs7(127))


def test_piece_words_split_evenly_longer_first():
    assert lane.piece_words(32, 4) == [8, 8, 8, 8]
    assert lane.piece_words(32, 3) == [11, 11, 10]
    assert lane.piece_words(32, 1) == [32]
    for pieces in range(1, 9):
        assert sum(lane.piece_words(32, pieces)) == 32
    with pytest.raises(ValueError):
        lane.piece_words(3, 4)
    with pytest.raises(ValueError):
        lane.piece_words(32, 0)


def test_piece_shifts_carry_each_piece_from_its_own_start():
    bits = [64, 64, 64, 64]
    assert lane.piece_starts(bits) == [0, 64, 128, 192]
    shifts = lane.piece_shifts(bits)
    assert shifts == [0, 63, 126, 62]
    # a far end `shift` UI late carries at index n what piece 0 carries at n - shift
    stream = np.resize(PATTERN, 1000)
    for start, shift in zip(lane.piece_starts(bits), shifts):
        late = np.roll(stream, shift)[300:364]
        assert np.array_equal(late, stream[300 + start:364 + start])


def test_best_rotation_places_a_short_stretch():
    received = np.roll(PATTERN, -40)[:64].copy()
    assert lane.best_rotation(received, PATTERN) == (40, 0)
    received[[3, 20, 50]] ^= 1
    assert lane.best_rotation(received, PATTERN) == (40, 3)
    # across the end of the period
    assert lane.best_rotation(np.resize(np.roll(PATTERN, -120), 72), PATTERN) == (120, 0)


def test_best_rotation_refuses_short_garbled_or_ambiguous_bits():
    with pytest.raises(ValueError):
        lane.best_rotation(PATTERN[:31], PATTERN)
    with pytest.raises(ValueError):
        lane.best_rotation(np.append(PATTERN[:40], 2), PATTERN)
    # a constant stream fits many rotations equally badly
    with pytest.raises(ValueError):
        lane.best_rotation(np.zeros(64, dtype=int), np.tile([0, 1], 20))


def pieces_from(stream_first, starts, skips, recovered):
    """Pattern indices of each piece's recovered bits, and its rotation."""
    pieces = []
    for start, skip in zip(starts, skips):
        first = stream_first + start - skip
        pieces.append((first + np.arange(recovered)) % 127)
    return pieces


def test_tile_lays_the_pieces_end_to_end_each_bit_once():
    bits = [64, 64, 64, 64]
    starts = lane.piece_starts(bits)
    skips = [2, 0, 5, 1]
    indices = pieces_from(30, starts, skips, 72)
    first, found = lane.tile([piece[0] for piece in indices], [72] * 4, bits)
    assert (first, found) == (30, skips)
    # the union's pattern indices run on from `first` without a repeat or a gap
    union = np.concatenate([piece[skip:skip + count] for piece, skip, count in zip(indices, found, bits)])
    assert np.array_equal(union, (30 + np.arange(256)) % 127)
    # and the bits are the pattern's, in order
    bits_union = np.concatenate([PATTERN[piece[skip:skip + count]] for piece, skip, count in zip(indices, found, bits)])
    assert np.array_equal(bits_union, np.resize(np.roll(PATTERN, -30), 256))


def test_tile_with_unequal_pieces_and_a_wrap():
    bits = [88, 88, 80]
    starts = lane.piece_starts(bits)
    indices = pieces_from(120, starts, [0, 8, 3], 96)
    first, skips = lane.tile([piece[0] for piece in indices], [96] * 3, bits)
    assert first == 120 and skips == [0, 8, 3]
    union = np.concatenate([piece[skip:skip + count] for piece, skip, count in zip(indices, skips, bits)])
    assert np.array_equal(union, (120 + np.arange(256)) % 127)


def test_tile_fails_on_pieces_too_far_apart_or_missing():
    bits = [64, 64]
    starts = lane.piece_starts(bits)
    # nine bits apart with eight spare
    indices = pieces_from(10, starts, [0, 9], 72)
    with pytest.raises(ValueError):
        lane.tile([piece[0] for piece in indices], [72, 72], bits)
    with pytest.raises(ValueError):
        lane.tile([10, None], [72, 72], bits)
    with pytest.raises(ValueError):
        lane.tile([10], [72, 72], bits)
    with pytest.raises(ValueError):
        lane.tile([10, 74], [72, 60], bits)


ROW = {"errors": 0, "bits_compared": 64, "edge_errors": 0, "edges_checked": 30, "code_travel": 2,
       "code_distance": 1, "model_code_distance": 0, "q_delay_min": 40e-12, "q_delay_max": 50e-12}


def test_union_sums_counts_and_travel():
    other = dict(ROW, errors=2, edge_errors=1, edges_checked=31, code_travel=-1)
    union = lane.union_figures([ROW, other])
    assert union["errors"] == 2 and union["bits_compared"] == 128
    assert union["edge_errors"] == 1 and union["edges_checked"] == 61
    assert union["code_travel"] == 1


def test_union_keeps_the_worst_in_both_orders():
    near = dict(ROW, code_distance=3, model_code_distance=-1, q_delay_min=38e-12, q_delay_max=49e-12)
    far = dict(ROW, code_distance=-4, model_code_distance=2, q_delay_min=41e-12, q_delay_max=62e-12)
    for rows in ([near, far], [far, near]):
        union = lane.union_figures(rows)
        assert union["code_distance"] == -4
        assert union["model_code_distance"] == 2
        assert union["q_delay_min"] == 38e-12
        assert union["q_delay_max"] == 62e-12


def test_union_fails_on_a_missing_piece():
    with pytest.raises(ValueError):
        lane.union_figures([ROW, None])
    with pytest.raises(ValueError):
        lane.union_figures([])


def wave(times):
    return np.sin(2 * np.pi * times / 0.37e-9) + 0.3 * np.sin(2 * np.pi * times / 0.11e-9)


def test_stitch_lays_shifted_runs_end_to_end():
    step = 1e-12
    segments = []
    edges = [2e-9, 3e-9, 4.5e-9, 5e-9]
    for index, shift in enumerate((-7e-9, 1.3e-9, -0.25e-9)):
        begin, end = edges[index], edges[index + 1]
        own = np.arange(begin - shift - 0.5e-9, end - shift + 0.5e-9, step)
        segments.append((own, wave(own + shift), shift, begin, end))
    times, volts = lane.stitch(segments[::-1])
    assert times[0] == pytest.approx(2e-9, abs=step) and times[-1] == pytest.approx(5e-9, abs=2 * step)
    assert np.all(np.diff(times) > 0)
    assert np.allclose(volts, wave(times))


def test_stitch_refuses_gaps_overlaps_and_short_runs():
    own = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.stitch([(own, wave(own), 0.0, 1e-9, 2e-9), (own, wave(own), 0.0, 2.1e-9, 3e-9)])
    with pytest.raises(ValueError):
        lane.stitch([(own, wave(own), 0.0, 1e-9, 2e-9), (own, wave(own), 0.0, 1.9e-9, 3e-9)])
    with pytest.raises(ValueError):
        lane.stitch([(own, wave(own), 0.0, 1e-9, 2e-9), (own, wave(own), 0.0, 2e-9, 4.5e-9)])
    with pytest.raises(ValueError):
        lane.stitch([])


def test_in_parallel_keeps_order_and_its_bound():
    running, peak, guard = [0], [0], threading.Lock()

    def task(value):
        def inner():
            with guard:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.05)
            with guard:
                running[0] -= 1
            return value
        return inner

    assert lane.in_parallel([task(value) for value in range(6)], 2) == list(range(6))
    assert peak[0] == 2


def test_in_parallel_fails_on_a_failed_or_empty_piece():
    def broken():
        raise ValueError("no waveform")

    with pytest.raises(RuntimeError, match="no waveform"):
        lane.in_parallel([lambda: 1, broken, lambda: 3], 3)
    with pytest.raises(RuntimeError):
        lane.in_parallel([lambda: 1, lambda: None], 2)
    with pytest.raises(ValueError):
        lane.in_parallel([], 2)
