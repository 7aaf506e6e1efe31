import pytest

from scripts import load

TABLES = load("benches/datasheet_tables.py")


def write_run(spec, bench, corner, text, log="post.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_figures_by_corner(tmp_path):
    write_run(tmp_path, "tuning", "tt", "f_low_ghz = 2.1059\nf_high_ghz = 2.7342\n")
    write_run(tmp_path, "tuning", "ff_hot", "f_low_ghz = 2.2345\n")
    runs = TABLES.read_spec(tmp_path)
    assert TABLES.pick(runs, "tuning", "tt", "f_low_ghz") == 2.1059
    assert TABLES.pick(runs, "tuning", "ss_hot", "f_low_ghz") is None
    with pytest.raises(ValueError, match="printed no f_high_ghz"):
        TABLES.pick(runs, "tuning", "ff_hot", "f_high_ghz")


def test_repeated_figure(tmp_path):
    write_run(tmp_path, "negres", "ss_hot", "ratio = 2.92\nratio = 5.23\nratio = 3.17\n", "run.log")
    runs = TABLES.read_spec(tmp_path)
    assert TABLES.pick(runs, "negres", "ss_hot", "ratio", "min") == 2.92
    with pytest.raises(ValueError, match="3 times"):
        TABLES.pick(runs, "negres", "ss_hot", "ratio")


def test_padded_and_signed_figures(tmp_path):
    write_run(tmp_path, "negres", "ss_hot", "g_on                =  -1.134549e-02\n", "run.log")
    write_run(tmp_path, "pnoise", "tt", "cm_direct_low_mhz_per_ma = +9.359\n", "command.log")
    runs = TABLES.read_spec(tmp_path)
    assert TABLES.pick(runs, "negres", "ss_hot", "g_on") == pytest.approx(-1.134549e-2)
    assert TABLES.pick(runs, "pnoise", "tt", "cm_direct_low_mhz_per_ma") == 9.359


def test_gains_table(tmp_path):
    log = ("gain code 0: 100.2 45.1 175.2 MHz/V, smallest 45.1 from 1.5 V, spread 3.89\n"
           "gain code 7: 164.0 83.6 260.8 MHz/V, smallest 83.6 from 1.5 V, spread 3.12\n"
           "gain_spread = 3.89\ngain_check_free_mhz_per_v = 45.49\ngain_check_driven_mhz_per_v = 45.06\n")
    write_run(tmp_path, "model", "tt", log, "command.log")
    table = TABLES.gains(TABLES.read_spec(tmp_path), "a run")
    assert "45.1, 175.2" in table and "83.6, 260.8" in table and "45.49" in table


def test_gains_need_both_codes(tmp_path):
    write_run(tmp_path, "model", "tt", "gain code 0: 100.2 45.1 MHz/V\n", "command.log")
    with pytest.raises(ValueError, match="0 and 7 expected"):
        TABLES.gains(TABLES.read_spec(tmp_path), "a run")


def test_blocks_replaced_between_markers():
    text = ("Intro.\n\n.. begin table pushing, written by benches/datasheet_tables.py\n\nold table\n\n"
            ".. end table pushing\n\nAfter.\n")
    swapped = TABLES.replace_blocks(text, {"pushing": "new table"})
    assert "old table" not in swapped and "new table" in swapped
    assert swapped.startswith("Intro.") and swapped.endswith("After.\n")
    with pytest.raises(ValueError, match="table startup"):
        TABLES.replace_blocks(text, {"startup": "new table"})


def test_empty_spec_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench runs"):
        TABLES.read_spec(tmp_path)
