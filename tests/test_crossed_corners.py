import math

import crossed_corners as crossed


def test_printed_figures_reads_own_line_only():
    text = "\n".join([
        "cover_on ss_bcs_hot_low temp=70: f_ghz=2.3012",
        "cover_on fs_typ_hot_low temp=70: f_ghz=2.2411",
        "lo ss_bcs_hot_low: tail_margin_mv=88.2, power_mw=1.41, standby_ua=nan",
        "row coverage_all_on, met on the schematic: 2.3012 GHz (at most 2.35) at ss_bcs_hot_low temp=70",
    ])
    assert crossed.printed_figures(text, "cover_on", "ss_bcs_hot_low") == {"f_ghz": 2.3012}
    values = crossed.printed_figures(text, "lo", "ss_bcs_hot_low")
    assert values["tail_margin_mv"] == 88.2 and values["power_mw"] == 1.41
    assert math.isnan(values["standby_ua"])


def test_rows_held_everywhere_come_before_typical_ones():
    rows = crossed.locked_rows()
    row, held = crossed.bound_for("lo.out_swing_pct", rows)
    assert held and row["name"] == "function_drive" and row["min"] == 90
    row, held = crossed.bound_for("lo.power_mw", rows)
    assert not held and row["name"] == "power"
    row, held = crossed.bound_for("fine_dnl.rollover_max_lsb", rows)
    assert held and row["max"] == 1.5
    assert crossed.bound_for("lo.iref_pin_v", rows) == (None, False)


def test_design_bounds_and_judging():
    rows = crossed.locked_rows()
    row, held = crossed.bound_for("lo.tail_margin_mv", rows)
    assert held and crossed.judge(49.9, row) == "missed" and crossed.judge(50, row) == "met"
    row, _ = crossed.bound_for("cover_off.f_ghz", rows)
    assert crossed.limit_text(row) == ">= 2.55"
    assert crossed.judge(2.549, row) == "missed"


def test_table_marks_missing_figures():
    results = {("ff_wcs_cold_low", "cover_off"): {}}
    table, failures = crossed.table_rows(results, crossed.locked_rows())
    assert table[0][-1] == "no figure" and failures


def test_config_names_every_crossing_once():
    text = crossed.corner_config()
    assert text.count("[[corner]]") == len(crossed.CROSSINGS)
    assert 'include = "signoff/haltank.toml"' in text
    assert set(crossed.PLAN) == set(crossed.CROSSINGS)
