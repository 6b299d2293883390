import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_sequencer_outputs_are_known_after_reset(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


def test_output_left_out_of_reset_is_counted(tmp_path):
    # The first clear of st_pass is the one under reset. Without it st_pass stays unknown
    # until a start clears it.
    source = logic_bench.SEQUENCER_SOURCE.read_text()
    cleared = "      st_pass <= 1'b0;\n"
    assert source.count(cleared) == 2
    broken = tmp_path / "lp60_selftest.sv"
    broken.write_text(source.replace(cleared, "", 1))
    assert logic_bench.reset_test(tmp_path, broken) > 0
