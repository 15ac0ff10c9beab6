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
    assert cycles.input_changes(cycles.energy_cycles(), a0) == [(20.3, 1), (30.3, 0)]


def test_energy_meter_takes_the_inputs_that_move():
    generator = load(ROOT / "benches" / "gen_benches.py")
    energy = cycles.energy_cycles()
    assert generator.moving_inputs(energy, [(30, 40)]) == ["A0"]
    assert generator.moving_inputs(energy, [(52, 60)]) == []
    assert generator.moving_inputs(energy, [(40, 50)]) == ["CE"]
    assert generator.moving_inputs(energy, [(0, 20), (40, 50)]) == ["CE", "A1"]


def test_energy_meter_counts_clock_and_address():
    generator = load(ROOT / "benches" / "gen_benches.py")
    deck = generator.read_energy_deck()
    meter = [line for line in deck.splitlines() if line.startswith("bpower ")]
    assert meter == ["bpower power 0 v=-(v(vdda_src)*i(vvdda) + v(vddp_src)*i(vvddp)) + v(power_clk) + v(power_a0)"]
    assert "bpower_clk power_clk 0 v=v(vddp_src)*max(-i(vclk), 0)" in deck
    assert "bpower_a0 power_a0 0 v=v(vddp_src)*max(-i(va0), 0)" in deck
    assert "v(power_clk)" in next(line for line in deck.splitlines() if line.startswith(".save"))


def test_decks_name_cells_by_hierarchy():
    generator = load(ROOT / "benches" / "gen_benches.py")
    for name in ("read_access.sp", "read_energy.sp", "standby.sp"):
        text = generator.DECKS[name]()
        assert "v(xdut.xcolumn3.xcell5.q)" in text, name
        assert "_q)" not in text and "_qb)" not in text, name
