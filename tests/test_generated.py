import importlib.util
import pathlib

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
