import importlib.util
import pathlib

from sram256 import cycles

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_top_level_matches_its_generator():
    generator = load(ROOT / "spice" / "gen_sram256.py")
    assert (ROOT / "spice" / "sram256.spice").read_text() == generator.netlist()


def test_benches_match_their_generator():
    generator = load(ROOT / "benches" / "gen_benches.py")
    for name, make in generator.DECKS.items():
        assert (ROOT / "benches" / name).read_text() == make(), name


def test_input_changes_follow_the_cycles():
    a0 = cycles.input_signals()["A0"]
    # rows 12, 3, 12, 12, 12, 10, 5, 10: A0 rises for rows 3 and 5 and falls after them
    assert cycles.input_changes(cycles.energy_cycles(), a0) == [(20.3, 1), (30.3, 0), (70.3, 1), (80.3, 0)]


def test_energy_meter_takes_the_inputs_that_move():
    generator = load(ROOT / "benches" / "gen_benches.py")
    energy = cycles.energy_cycles()
    windows = generator.energy_windows()
    assert windows["alternate"] == (30.0, 40.0) and windows["quiet"] == (102.0, 110.0)
    assert generator.moving_inputs(energy, [windows["alternate"]]) == ["A0", "A1", "A2", "A3"]
    assert generator.moving_inputs(energy, [windows["repeat"]]) == []
    assert generator.moving_inputs(energy, [windows["after_ones"]]) == ["A0", "A1", "A2", "A3"]
    assert generator.moving_inputs(energy, [windows["quiet"]]) == []
    assert generator.moving_inputs(energy, [(0, 20), (60, 70)]) == ["CE", "A1", "A2", "A3"]


def test_energy_meter_counts_clock_and_address():
    generator = load(ROOT / "benches" / "gen_benches.py")
    deck = generator.read_energy_deck()
    meter = next(line for line in deck.splitlines() if line.startswith("bpower_inputs "))
    assert meter == ("bpower_inputs power_inputs 0 v=v(vddp_src)*(max(-i(va0), 0) + max(-i(va1), 0) + "
                     "max(-i(va2), 0) + max(-i(va3), 0))")
    assert "bpower_clk power_clk 0 v=v(vddp_src)*max(-i(vclk), 0)" in deck
    assert "v(power_clk)" in next(line for line in deck.splitlines() if line.startswith(".save"))
    assert "meas tran w_read_repeat_vddp integ v(power_vddp) from=50.000n to=60.000n" in deck
    assert "let e_read_after_ones_clk_pj = (w_read_after_ones_clk - p_clk*10.0e-9)*1e12" in deck


def test_loaded_run_reuses_the_quiet_leakage():
    generator = load(ROOT / "benches" / "gen_benches.py")
    deck = generator.read_energy_deck()
    control = deck[deck.index(".control"):]
    assert control.index("alterparam qwire = 10f") < control.index("reset") < control.index("tran 0.5n 90.5n")
    assert "let e_read_repeat_loaded_vdda_pj = (w_read_repeat_loaded_vdda - ($quiet_vdda)*10.0e-9)*1e12" in deck
    assert "cwire15 q15 0 {qwire}" in deck and ".param qwire=0" in deck
    # the second run ends just after the last case
    assert generator.loaded_stop_ns() == generator.energy_windows()["after_ones"][1] + 0.5


def test_write_energy_cycles_flip_every_bit_then_rewrite():
    memory = {row: cycles.checkerboard(row) for row in range(cycles.WORDS)} | cycles.WRITE_ENERGY_WORDS
    run = cycles.write_energy_cycles()
    for index, cycle in enumerate(run[:cycles.REWRITE_CYCLE + 1]):
        assert cycle.writes
        held = memory[cycle.address]
        if index == cycles.INVERSE_CYCLE:
            assert held ^ cycle.data == cycles.MASK
        if index == cycles.REWRITE_CYCLE:
            assert held == cycle.data
        memory[cycle.address] = cycle.data
    assert bin(cycles.WRITE_ENERGY_WORD).count("1") == cycles.BITS // 2


def test_write_energy_windows_start_at_their_writes():
    generator = load(ROOT / "benches" / "gen_benches.py")
    windows = generator.write_energy_windows()
    assert windows == {"write": (10.0, 20.0), "rewrite": (20.0, 30.0), "quiet": (2.0, 9.5)}
    deck = generator.write_energy_deck()
    assert "meas tran w_write_vdda integ v(power_vdda) from=10.000n to=20.000n" in deck
    assert "meas tran w_rewrite_clk integ v(power_clk) from=20.000n to=30.000n" in deck
    assert "meas tran p_inputs avg v(power_inputs) from=2.000n to=9.500n" in deck
    assert "let e_rewrite_vddp_pj = (w_rewrite_vddp - p_vddp*10.0e-9)*1e12" in deck
    # the rewrite's window ends on a CLK edge, as the inverse word's does
    assert "tran 0.5n 30.2n" in deck
    assert cycles.clock_pulse() in deck


def test_write_energy_meter_takes_the_inputs_that_move():
    generator = load(ROOT / "benches" / "gen_benches.py")
    run = cycles.write_energy_cycles()
    windows = generator.write_energy_windows()
    assert generator.moving_inputs(run, [windows["write"]]) == ["A0"] + [f"D{bit}" for bit in range(16)]
    assert generator.moving_inputs(run, [windows["rewrite"]]) == []
    assert generator.moving_inputs(run, [windows["quiet"]]) == []
    deck = generator.write_energy_deck()
    meter = next(line for line in deck.splitlines() if line.startswith("bpower_inputs "))
    assert meter.startswith("bpower_inputs power_inputs 0 v=v(vddp_src)*(max(-i(va0), 0) + max(-i(vd0), 0) + ")
    assert meter.count("max(") == 17 and "vce" not in meter and "va1" not in meter
    assert "bpower_clk power_clk 0 v=v(vddp_src)*max(-i(vclk), 0)" in deck
    assert "bpower_vdda power_vdda 0 v=-v(vdda_src)*i(vvdda)" in deck


def test_write_energy_sums_its_supplies():
    generator = load(ROOT / "benches" / "gen_benches.py")
    deck = generator.write_energy_deck()
    for write in ("write", "rewrite"):
        assert (f"let e_{write}_pj = e_{write}_vdda_pj + e_{write}_vddp_pj + e_{write}_clk_pj + e_{write}_inputs_pj"
                in deck)


def test_decks_name_cells_as_the_extracted_column_does():
    generator = load(ROOT / "benches" / "gen_benches.py")
    for name in ("read_access.sp", "read_energy.sp", "standby.sp", "write_energy.sp"):
        text = generator.DECKS[name]()
        assert "v(xdut.xcolumn3.xcell5_q)" in text, name
        assert ".q)" not in text and ".qb)" not in text, name


def march_groups():
    function = cycles.function_cycles()
    inverse = {row: ~cycles.checkerboard(row) & cycles.MASK for row in range(cycles.WORDS)}
    return cycles.column_groups(function, inverse)


def test_function_bench_groups_the_even_and_the_odd_bits():
    assert march_groups() == [tuple(range(0, 16, 2)), tuple(range(1, 15, 2)), (15,)]


def test_a_bit_driven_apart_in_one_cycle_gets_its_own_column():
    words = {0: 0x0000}
    alike = [cycles.write(0, 0xFFFF), cycles.read(0)]
    assert cycles.column_groups(alike, words) == [tuple(range(16))]
    apart = alike + [cycles.write(0, 0xFFFB)]
    assert cycles.column_groups(apart, words) == [(0, 1) + tuple(range(3, 16)), (2,)]


def test_a_bit_that_starts_apart_gets_its_own_column():
    run = [cycles.write(0, 0x0000)]
    assert cycles.column_groups(run, {0: 0x0000, 1: 0x8000}) == [tuple(range(15)), (15,)]
    assert cycles.column_groups(run, {0: 0x8000, 1: 0x0000}) == [tuple(range(15)), (15,)]


def test_column_groups_refuse_missing_or_garbled_input():
    for bad_cycles, bad_words in (([], {0: 0}), ([cycles.write(0, 0)], {}), ([cycles.write(0, 0)], {0: 0x10000}),
                                  ([cycles.write(0, 0)], {0: -1})):
        try:
            cycles.column_groups(bad_cycles, bad_words)
        except ValueError:
            continue
        raise AssertionError(f"grouped {bad_cycles} from {bad_words}")


def test_grouped_macro_draws_each_group_once_a_bit():
    generator = load(ROOT / "spice" / "gen_sram256.py")
    text = generator.netlist(march_groups())
    columns = [line for line in text.splitlines() if line.startswith("xcolumn")]
    assert [line.split()[0] for line in columns] == ["xcolumn0", "xcolumn1", "xcolumn15"]
    assert "gcopywwl3_c0 WWL3 VSS WWL3 WWL3_c0 700" in text
    assert "gcopyvddp_c1 VDDP VSS VDDP VDDP_c1 600" in text
    assert "rsensevddc9_c1 VDDC9 VDDC9_c1 0.01" in text
    assert "eq14 Q14 VSS Q0 VSS 1" in text and "eq13 Q13 VSS Q1 VSS 1" in text
    assert "eq15 " not in text and "eq0 " not in text and "_c15" not in text
    shared = len(generator.SHARED_LINES)
    assert sum(line.startswith("gcopy") for line in text.splitlines()) == 2 * shared


def test_grouped_macro_needs_every_bit_once():
    generator = load(ROOT / "spice" / "gen_sram256.py")
    for groups in ([tuple(range(15))], [tuple(range(16)), (3,)], []):
        try:
            generator.netlist(groups)
        except ValueError:
            continue
        raise AssertionError(f"typed out a macro from {groups}")


def test_function_deck_starts_only_the_columns_that_it_simulates():
    generator = load(ROOT / "benches" / "gen_benches.py")
    text = generator.function_deck()
    assert sum(line.startswith("xdut ") and line.endswith(" sram256_grouped") for line in text.splitlines()) == 1
    assert "v(xdut.xcolumn1.xcell5_q)" in text and "v(xdut.xcolumn15.xcell5_q)" in text
    assert "xcolumn2." not in text and "xcolumn14." not in text
