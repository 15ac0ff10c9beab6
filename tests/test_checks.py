import numpy as np
import pytest

from sram256 import access, cycles, energy_check, function_check, retention, write_energy_check
from sram256.waveform import WaveformError

NS = 1e-9
VDD = 1.2


def grid(count):
    return np.arange(0, (cycles.edge_ns(count) + 1) * 10 + 1) * 0.1 * NS


def clock(time, count):
    wave = np.zeros_like(time)
    for index in range(count):
        edge = cycles.edge_ns(index) * NS
        wave[(time >= edge) & (time < edge + 5 * NS)] = VDD
    return wave


def q_waves(time, schedule, start_word=0):
    """Q bits that take each (time, word) of the schedule."""
    waves = {}
    for bit in range(cycles.BITS):
        wave = np.full_like(time, VDD * (start_word >> bit & 1))
        for at, word in schedule:
            wave[time >= at] = VDD * (word >> bit & 1)
        waves[f"v(q{bit})"] = wave
    return waves


def base(count):
    time = grid(count)
    return {"time": time, "v(clk)": clock(time, count), "v(vddp)": np.full_like(time, VDD),
            "v(vdda)": np.full_like(time, VDD)}


# read access

def access_waves(delays_ns, glitch_bit=None):
    waves = base(4)
    time = waves["time"]
    waves |= q_waves(time, [(cycles.edge_ns(1) * NS + 1 * NS, cycles.checkerboard(14))])
    edge = cycles.edge_ns(2) * NS
    for bit in range(cycles.BITS):
        wave = waves[f"v(q{bit})"].copy()
        wave[time >= edge + delays_ns[bit] * NS] = VDD * (cycles.checkerboard(15) >> bit & 1)
        waves[f"v(q{bit})"] = wave
    if glitch_bit is not None:
        wave = waves[f"v(q{glitch_bit})"]
        wave[(time >= edge + 3.0 * NS) & (time < edge + 3.5 * NS)] = VDD - wave[(time >= edge + 3.0 * NS) & (time < edge + 3.5 * NS)]
    return waves


def test_access_is_the_slowest_bit():
    delays = [1.0 + 0.1 * bit for bit in range(16)]
    times = access.access_times(access_waves(delays), 2, cycles.checkerboard(15))
    assert max(times) / NS == pytest.approx(2.5, abs=0.12)
    assert min(times) / NS == pytest.approx(1.0, abs=0.12)


def test_access_order_does_not_matter():
    delays = [2.5 - 0.1 * bit for bit in range(16)]
    times = access.access_times(access_waves(delays), 2, cycles.checkerboard(15))
    assert max(times) / NS == pytest.approx(2.5, abs=0.12)


def test_a_late_glitch_sets_the_access():
    delays = [1.0] * 16
    times = access.access_times(access_waves(delays, glitch_bit=3), 2, cycles.checkerboard(15))
    assert max(times) / NS == pytest.approx(3.5, abs=0.12)


def test_wrong_latched_word_fails():
    waves = access_waves([1.0] * 16)
    with pytest.raises(WaveformError):
        access.access_times(waves, 2, cycles.checkerboard(14))


def test_access_main_fails_on_missing_file(tmp_path):
    assert access.main([str(tmp_path / "none.txt")]) == 1


# function

def function_waves(march, corrupt=None, replace=None):
    """Clean waveforms of a run; corrupt flips bit 8 of one read, replace gives reads other words."""
    waves = base(len(march))
    schedule = [(cycles.edge_ns(index) * NS + 1 * NS, word) for index, _address, word in cycles.expected_reads(march)]
    if corrupt is not None:
        at, word = schedule[corrupt]
        schedule[corrupt] = (at, word ^ 0x0100)
    for position, word in (replace or {}).items():
        schedule[position] = (schedule[position][0], word)
    waves |= q_waves(waves["time"], schedule)
    time = waves["time"]
    for kind in ("rwl", "wwl"):
        for row in range(cycles.WORDS):
            waves[f"v(xdut.{kind}{row})"] = np.zeros_like(time)
    for index, cycle in enumerate(march):
        if cycle.ce:
            edge = cycles.edge_ns(index) * NS
            kind = "wwl" if cycle.we else "rwl"
            line = waves[f"v(xdut.{kind}{cycle.address})"]
            line[(time >= edge + 0.3 * NS) & (time < edge + 5 * NS)] = VDD
    return waves


def test_clean_march_has_no_errors():
    march = cycles.function_cycles()
    waves = function_waves(march)
    assert function_check.bit_errors(waves, march) == 0
    assert function_check.wordline_errors(waves, march) == 0


def test_one_wrong_bit_is_counted():
    march = cycles.march()
    assert function_check.bit_errors(function_waves(march, corrupt=4), march) == 1


def test_half_level_counts_as_error():
    march = cycles.march()
    waves = function_waves(march)
    waves["v(q7)"] = np.full_like(waves["time"], VDD / 2)
    assert function_check.bit_errors(waves, march) == len(cycles.expected_reads(march))


def test_unselected_and_missing_wordlines_are_counted():
    march = cycles.march()
    waves = function_waves(march)
    time = waves["time"]
    edge = cycles.edge_ns(5) * NS
    waves["v(xdut.rwl9)"][(time > edge + 1 * NS) & (time < edge + 1.2 * NS)] = 0.3
    assert function_check.wordline_errors(waves, march) == 1
    # the write of cycle 2 opens no wordline
    waves["v(xdut.wwl0)"][:] = 0
    assert function_check.wordline_errors(waves, march) >= 2


def test_march_catches_an_address_alias():
    # A3 latched from A2: write and read land on the row the alias picks
    march = cycles.march()
    memory, reads = {}, []
    for cycle in march:
        row = cycle.address & 0b0111 | (cycle.address >> 2 & 1) << 3
        if cycle.writes:
            memory[row] = cycle.data
        elif cycle.reads:
            reads.append(memory.get(row))
    expected = [word for _index, _address, word in cycles.expected_reads(march)]
    assert sum(bin(got ^ want).count("1") for got, want in zip(reads, expected)) > 0


def test_march_length_and_order():
    march = cycles.march()
    assert len(march) == 67
    reads = cycles.expected_reads(march)
    assert [address for _index, address, _word in reads[16:]] == list(reversed(range(16)))
    assert all(word == (~cycles.checkerboard(address) & 0xFFFF) for _index, address, word in reads[16:])


# write-then-read pairs after the march

def test_function_cycles_keep_the_march_in_front():
    run = cycles.function_cycles()
    assert len(run) == 69
    assert run[:67] == cycles.march()


def test_march_contents_are_the_inverse_checkerboard():
    assert cycles.march_contents()[0] == 0xAAAA
    assert cycles.march_contents()[1] == 0x5555
    assert len(cycles.march_contents()) == 16


def test_single_bit_write_moves_one_bit_from_0_to_1():
    stored = cycles.march_contents()[cycles.SINGLE_BIT_ROW]
    word = cycles.single_bit_word()
    assert word == 0xD555
    changed = word ^ stored
    assert bin(changed).count("1") == 1
    assert word & changed and not stored & changed


def test_single_bit_word_refuses_a_bit_that_already_holds_1(monkeypatch):
    monkeypatch.setattr(cycles, "SINGLE_BIT", 14)
    with pytest.raises(ValueError):
        cycles.single_bit_word()


def test_each_new_write_is_read_back_in_the_next_cycle():
    run = cycles.function_cycles()
    reads = {index: (address, word) for index, address, word in cycles.expected_reads(run)}
    assert run[67] == cycles.write(1, 0xD555)
    assert reads[68] == (1, 0xD555)
    # the march writes row 15 with its inverse and reads it in the next cycle
    assert run[50] == cycles.write(15, ~cycles.checkerboard(15))
    assert reads[51] == (15, ~cycles.checkerboard(15) & 0xFFFF)


def test_new_reads_count_every_wrong_bit():
    run = cycles.function_cycles()
    reads = len(cycles.expected_reads(run))
    # the single-bit write that does not land: Q shows the old word of row 1
    waves = function_waves(run, replace={reads - 1: 0x5555})
    assert function_check.bit_errors(waves, run) == 1
    # the march's write-then-read of row 15 returns the old word
    waves = function_waves(run, replace={16: cycles.checkerboard(15)})
    assert function_check.bit_errors(waves, run) == 16
    # both at once add up
    waves = function_waves(run, replace={reads - 1: 0x5555, 16: cycles.checkerboard(15)})
    assert function_check.bit_errors(waves, run) == 17


def test_new_cycles_check_their_wordlines():
    run = cycles.function_cycles()
    waves = function_waves(run)
    assert function_check.wordline_errors(waves, run) == 0
    # the single-bit write of cycle 67 opens no WWL
    time = waves["time"]
    edge = cycles.edge_ns(67) * NS
    waves["v(xdut.wwl1)"][(time >= edge) & (time < edge + 10 * NS)] = 0
    assert function_check.wordline_errors(waves, run) == 1
    # RWL1 rises with the same write
    waves["v(xdut.rwl1)"][(time > edge + 1 * NS) & (time < edge + 2 * NS)] = VDD
    assert function_check.wordline_errors(waves, run) == 2


def test_figures_cover_the_new_cycles():
    run = cycles.function_cycles()
    figures = function_check.figures(function_waves(run))
    assert figures["bit_errors"] == 0
    assert figures["wordline_errors"] == 0


def test_a_run_that_stops_after_the_march_fails():
    waves = function_waves(cycles.march())
    with pytest.raises(WaveformError):
        function_check.figures(waves)


def test_function_main_fails_on_short_run(tmp_path):
    path = tmp_path / "function.txt"
    path.write_text(" time v(q0)\n0 0\n1e-9 0\n")
    assert function_check.main([str(path)]) == 1


# retention

RETAIN_V = 0.69


def standby_waves(rise_ns=None, drift_mv=None, stuck=(), lost=(), landed=True):
    """Supplies and storage nodes of a standby run that follows the bench's schedule.

    Each row's VDDC sits at RETAIN_V, moving by drift_mv[row] over the current
    window, and climbs to VDD in rise_ns[row] from SLEEP's 50 % point (never
    for a row in stuck). Cells in lost, (row, bit), hold the wrong value all
    through the run.
    """
    schedule = cycles.standby_schedule()
    rise_ns = rise_ns or {}
    drift_mv = drift_mv or {}
    time = np.arange(0, schedule.end + 0.01, 0.02) * NS
    sleep = np.interp(time, np.array([0, schedule.sleep_fall, schedule.sleep_fall + cycles.SLEEP_EDGE_NS,
                                      schedule.sleep_rise, schedule.sleep_rise + cycles.SLEEP_EDGE_NS,
                                      schedule.end]) * NS, [VDD, VDD, 0, 0, VDD, VDD])
    half = (schedule.sleep_fall + cycles.SLEEP_EDGE_NS / 2) * NS
    window = schedule.window[1] - schedule.window[0]
    supplies = {"time": time, "v(vdda)": np.full_like(time, VDD), "v(sleep)": sleep}
    for row in range(cycles.WORDS):
        retained = RETAIN_V + drift_mv.get(row, 0.1) * 1e-3 * time / (window * NS)
        rail = np.where(time < half, retained, retained[time < half][-1])
        if row not in stuck:
            rise = rise_ns.get(row, 0.5) * NS
            climb = np.clip((time - half) / rise, 0, 1)
            rail = np.where(time < half, rail, rail + (VDD - rail) * climb)
            # the slow droop once SLEEP is back up
            rail = np.where(time > schedule.sleep_rise * NS, rail - (time - schedule.sleep_rise * NS) * 1e6, rail)
        supplies[f"v(xdut.vddc{row})"] = rail

    stored, written = cycles.standby_words()
    grid = np.arange(0, schedule.end + 0.5, 1.0) * NS
    written_at = (schedule.wake_check + 1) * NS
    cells = {"time": grid}
    for row in range(cycles.WORDS):
        rail = np.interp(grid, time, supplies[f"v(xdut.vddc{row})"])
        for bit in range(cycles.BITS):
            before = stored[row] >> bit & 1
            after = written[row] >> bit & 1 if row in written and landed else before
            level = np.where(grid < written_at, before, after).astype(float)
            if (row, bit) in lost:
                level = 1 - level
            cells[f"v(xdut.xcolumn{bit}.xcell{row}_q)"] = level * rail
    return supplies, cells


def test_storage_node_follows_the_extracted_column():
    assert retention.storage_node(3, 5) == "v(xdut.xcolumn3.xcell5_q)"
    assert retention.storage_node(15, 0, "qb") == "v(xdut.xcolumn15.xcell0_qb)"
    assert retention.rail_node(7) == "v(xdut.vddc7)"


def test_clean_standby_run():
    found = retention.figures(*standby_waves())
    assert found["retention_errors"] == 0
    assert found["vddc_drift_mv"] == pytest.approx(0.1, abs=0.005)
    # 0.5 ns to VDD from 0.69 V crosses 95 % of 1.2 V after 0.5*(1.14 - 0.69)/(1.2 - 0.69) ns
    assert found["t_wake_ns"] == pytest.approx(0.4412, abs=0.01)


def test_wake_takes_the_slowest_row_in_either_order():
    for slow, fast in ((2, 9), (9, 2)):
        found = retention.figures(*standby_waves(rise_ns={slow: 1.0, fast: 0.25}))
        assert found["t_wake_ns"] == pytest.approx(0.8824, abs=0.01)


def test_drift_takes_the_largest_row_in_either_order():
    for large, small in ((3, 7), (7, 3)):
        found = retention.figures(*standby_waves(drift_mv={large: 2.0, small: -1.0}))
        assert found["vddc_drift_mv"] == pytest.approx(2.0, abs=0.01)
    falling = retention.figures(*standby_waves(drift_mv={4: -3.0}))
    assert falling["vddc_drift_mv"] == pytest.approx(3.0, abs=0.01)


def test_a_row_that_never_comes_back_fails():
    with pytest.raises(WaveformError):
        retention.figures(*standby_waves(stuck=(4,)))


def test_retention_counts_a_wrong_bit_at_the_wake_check():
    assert retention.figures(*standby_waves(lost=((2, 4),)))["retention_errors"] == 1
    assert retention.figures(*standby_waves(lost=((2, 4), (11, 15))))["retention_errors"] == 2


def test_retention_counts_the_written_word():
    # the written row at the second check, in both of its words' bits
    row = cycles.STANDBY_ROW
    assert retention.figures(*standby_waves(lost=((row, 0),)))["retention_errors"] == 2
    assert retention.figures(*standby_waves(landed=False))["retention_errors"] == 16


def test_retention_counts_a_half_level():
    supplies, cells = standby_waves()
    cells["v(xdut.xcolumn3.xcell1_q)"] = cells["v(xdut.xcolumn3.xcell1_q)"] * 0 + VDD / 2
    assert retention.figures(supplies, cells)["retention_errors"] == 1


def test_retention_refuses_hierarchical_names():
    supplies, cells = standby_waves()
    cells = {name.replace("xcell0_q", "xcell0.q"): wave for name, wave in cells.items()}
    with pytest.raises(WaveformError):
        retention.figures(supplies, cells)


def test_retention_missing_node_fails():
    supplies, cells = standby_waves()
    del supplies["v(xdut.vddc15)"]
    with pytest.raises(WaveformError):
        retention.figures(supplies, cells)
    with pytest.raises(WaveformError):
        retention.figures(*standby_waves()[:1], {})


def test_retention_short_run_fails():
    supplies, cells = standby_waves()
    early = cells["time"] < 200 * NS
    with pytest.raises(WaveformError):
        retention.figures(supplies, {name: wave[early] for name, wave in cells.items()})


def write_waves(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def test_retention_main_reads_both_files(tmp_path, capsys):
    supplies, cells = standby_waves()
    write_waves(tmp_path / "standby.txt", supplies)
    write_waves(tmp_path / "standby_cells.txt", cells)
    assert retention.main([str(tmp_path / "standby.txt"), str(tmp_path / "standby_cells.txt")]) == 0
    assert "retention_errors = 0" in capsys.readouterr().out


def test_retention_main_fails_on_missing_or_garbled_files(tmp_path):
    supplies, cells = standby_waves()
    write_waves(tmp_path / "standby.txt", supplies)
    assert retention.main([str(tmp_path / "standby.txt"), str(tmp_path / "none.txt")]) == 1
    assert retention.main([str(tmp_path / "standby.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(xdut.xcolumn0.xcell0_q)\n0 0.1\n1e-9 x\n")
    assert retention.main([str(tmp_path / "standby.txt"), str(garbled)]) == 1


def test_standby_schedule_keeps_its_order():
    schedule = cycles.standby_schedule()
    assert schedule.window[1] <= schedule.wake
    assert schedule.wake < schedule.ramp_end < schedule.sleep_fall < schedule.wake_check < schedule.sleep_rise
    assert schedule.sleep_rise < schedule.power_off < schedule.entry_check < schedule.end
    write = schedule.cycles[round((schedule.wake_check + 0.5 - cycles.FIRST_EDGE_NS) / cycles.PERIOD_NS)]
    assert write == cycles.write(cycles.STANDBY_ROW, ~cycles.STANDBY_WORD)
    assert all(not schedule.running[index] for index in schedule.held)


# read energy

def energy_waves(zero_word=0x0000, delay_ns=1.0, cycle_count=None):
    energy = cycles.energy_cycles()[:cycle_count]
    waves = base(len(energy))
    memory = {row: cycles.checkerboard(row) for row in range(cycles.WORDS)} | cycles.ENERGY_WORDS
    schedule = [(cycles.edge_ns(index) * NS + delay_ns * NS, zero_word if word == 0 else word)
                for index, _address, word in cycles.expected_reads(energy, memory)]
    waves |= q_waves(waves["time"], schedule)
    return waves


def loaded_waves(zero_word=0x0000):
    return energy_waves(zero_word, cycle_count=max(cycles.ENERGY_CASES.values()) + 1)


def energy_log(**energies):
    lines = ["Circuit: read_energy", "e_read_alternate_vdda_pj = 0.001", "p_quiet_nw = 182.2"]
    return "\n".join(lines + [f"{name} = {value}" for name, value in energies.items()]) + "\n"


CASES = {"e_read_alternate_pj": 2.17, "e_read_repeat_pj": 1.90, "e_read_after_ones_pj": 1.84,
         "e_read_alternate_loaded_pj": 2.31, "e_read_repeat_loaded_pj": 2.04, "e_read_after_ones_loaded_pj": 1.95}


def test_read_energy_is_the_worst_case():
    found = energy_check.figures(energy_log(**CASES), energy_waves(), loaded_waves())
    assert found == {"e_read_pj": 2.17, "e_read_loaded_pj": 2.31, "word_errors": 0}


def test_read_energy_worst_in_either_order():
    swapped = CASES | {"e_read_alternate_pj": 1.90, "e_read_repeat_pj": 2.17}
    assert energy_check.figures(energy_log(**swapped), energy_waves(), loaded_waves())["e_read_pj"] == 2.17
    swapped = CASES | {"e_read_alternate_loaded_pj": 2.04, "e_read_repeat_loaded_pj": 2.31}
    assert energy_check.figures(energy_log(**swapped), energy_waves(), loaded_waves())["e_read_loaded_pj"] == 2.31
    # a case that is worst by far, not the first or the last printed
    worst = CASES | {"e_read_repeat_pj": 4.34}
    assert energy_check.figures(energy_log(**worst), energy_waves(), loaded_waves())["e_read_pj"] == 4.34


def test_read_energy_takes_its_own_cases_only():
    # the split by meter and the leakage are printed too, and must not be taken for a case
    found = energy_check.case_energies(energy_log(**CASES), ["e_read_repeat_pj"])
    assert found == {"e_read_repeat_pj": 1.90}


def test_read_energy_refuses_missing_or_garbled_cases():
    missing = {name: value for name, value in CASES.items() if name != "e_read_repeat_pj"}
    with pytest.raises(WaveformError, match="e_read_repeat_pj"):
        energy_check.figures(energy_log(**missing), energy_waves(), loaded_waves())
    with pytest.raises(WaveformError, match="not a number"):
        energy_check.figures(energy_log(**CASES | {"e_read_after_ones_pj": "nan("}), energy_waves(), loaded_waves())
    with pytest.raises(WaveformError, match="not a number"):
        energy_check.figures(energy_log(**CASES | {"e_read_repeat_pj": "nan"}), energy_waves(), loaded_waves())
    with pytest.raises(WaveformError, match="twice"):
        energy_check.case_energies(energy_log(**CASES) + "e_read_repeat_pj = 1.5\n", ["e_read_repeat_pj"])
    with pytest.raises(WaveformError):
        energy_check.worst({})


def test_clean_reads_have_no_errors():
    assert energy_check.figures(energy_log(**CASES), energy_waves(), loaded_waves())["word_errors"] == 0


def test_wrong_bits_of_the_zero_words_are_counted():
    # six all-zero reads in each run; the second stops after the last case
    found = energy_check.figures(energy_log(**CASES), energy_waves(0x8001), loaded_waves())
    assert found["word_errors"] == 2 * 6
    found = energy_check.figures(energy_log(**CASES), energy_waves(), loaded_waves(0xFFFF))
    assert found["word_errors"] == 16 * 6


def test_zero_word_that_arrives_too_late_counts():
    # Q still holds the word of the read before at the sampling point, which
    # differs in every bit for the all-one read and the zero reads next to it
    found = energy_check.figures(energy_log(**CASES), energy_waves(delay_ns=9.5), loaded_waves())
    assert found["word_errors"] == 16 * 3


def test_energy_bench_reads_zero_words_after_zero_words():
    reads = energy_check.bench_reads()
    words = {index: word for index, _address, word in reads}
    for case in ("alternate", "repeat"):
        index = cycles.ENERGY_CASES[case]
        assert words[index] == 0 and words[index - 1] == 0
    index = cycles.ENERGY_CASES["after_ones"]
    assert words[index] == 0 and words[index - 1] == cycles.MASK


def test_energy_case_that_reads_no_zero_word_fails(monkeypatch):
    # a case moved onto the all-one read by a slip in the cycle list
    monkeypatch.setattr(cycles, "ENERGY_CASES", cycles.ENERGY_CASES | {"after_ones": 6})
    with pytest.raises(WaveformError, match="after_ones"):
        energy_check.bench_reads()


def test_energy_check_fails_on_missing_file(tmp_path):
    assert energy_check.main([str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text(energy_log(**CASES))
    assert energy_check.main([str(tmp_path)]) == 1


# write energy words

def write_energy_waves(inverse_word=None, rewrite_word=None, delay_ns=3.0):
    """Storage nodes of the two written rows, each taking its word delay_ns after its own edge."""
    run = cycles.write_energy_cycles()
    waves = base(len(run))
    time = waves["time"]
    start = cycles.WRITE_ENERGY_WORD
    landed = {cycles.INVERSE_ROW: (cycles.INVERSE_CYCLE, ~start & cycles.MASK if inverse_word is None else inverse_word),
              cycles.REWRITE_ROW: (cycles.REWRITE_CYCLE, start if rewrite_word is None else rewrite_word)}
    for row, (index, word) in landed.items():
        at = (cycles.edge_ns(index) + delay_ns) * NS
        for bit in range(cycles.BITS):
            q = np.where(time >= at, VDD * (word >> bit & 1), VDD * (start >> bit & 1))
            waves[f"v(xdut.xcolumn{bit}.xcell{row}_q)"] = q
            waves[f"v(xdut.xcolumn{bit}.xcell{row}_qb)"] = VDD - q
    return waves


def test_written_rows_with_their_words_have_no_errors():
    assert write_energy_check.figures(write_energy_waves()) == {"word_errors": 0}


def test_measured_writes_are_the_inverse_then_the_rewrite():
    word = cycles.WRITE_ENERGY_WORD
    assert write_energy_check.measured_writes() == [(0, cycles.INVERSE_ROW, ~word & cycles.MASK),
                                                    (1, cycles.REWRITE_ROW, word)]


def test_wrong_bits_of_either_write_are_counted():
    inverse = ~cycles.WRITE_ENERGY_WORD & cycles.MASK
    assert write_energy_check.figures(write_energy_waves(inverse_word=inverse ^ 0x0001)) == {"word_errors": 1}
    assert write_energy_check.figures(write_energy_waves(rewrite_word=cycles.WRITE_ENERGY_WORD ^ 0x8000)) == {
        "word_errors": 1}
    assert write_energy_check.figures(write_energy_waves(inverse_word=cycles.WRITE_ENERGY_WORD)) == {"word_errors": 16}


def test_a_cell_with_one_node_wrong_or_half_way_counts_once():
    waves = write_energy_waves()
    waves[f"v(xdut.xcolumn3.xcell{cycles.INVERSE_ROW}_qb)"] = np.full_like(waves["time"], VDD / 2)
    waves[f"v(xdut.xcolumn4.xcell{cycles.REWRITE_ROW}_q)"] = np.full_like(waves["time"], VDD)
    waves[f"v(xdut.xcolumn4.xcell{cycles.REWRITE_ROW}_qb)"] = np.full_like(waves["time"], VDD)
    assert write_energy_check.figures(waves) == {"word_errors": 2}


def test_inverse_word_that_lands_after_the_sample_counts():
    # the row still holds the old word 9 ns after the edge
    assert write_energy_check.figures(write_energy_waves(delay_ns=9.5)) == {"word_errors": 16}


def test_write_energy_check_fails_on_a_missing_node_or_a_short_run():
    waves = write_energy_waves()
    del waves[f"v(xdut.xcolumn15.xcell{cycles.REWRITE_ROW}_qb)"]
    with pytest.raises(WaveformError):
        write_energy_check.figures(waves)
    short = write_energy_waves()
    keep = short["time"] < 25 * NS
    with pytest.raises(WaveformError):
        write_energy_check.figures({name: wave[keep] for name, wave in short.items()})


def test_write_energy_check_fails_on_missing_or_garbled_file(tmp_path):
    assert write_energy_check.main([str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "write_energy.txt"
    garbled.write_text(" time v(vdda)\n0 1.2 7\n1e-9 oops\n")
    assert write_energy_check.main([str(garbled)]) == 1
