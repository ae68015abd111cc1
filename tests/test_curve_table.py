import csv

from alpd_timing.curve_table import main
from alpd_timing.post import CURVE_CHARGES


def post_log(path, leave_out=None, garble=None):
    lines = ["noise_pre_mv = 1.06"]
    for charge, _ in CURVE_CHARGES:
        for name, value in (("pulses_{}fc", 1), ("lead_{}fc_ns", 3.0), ("width_{}fc_ns", 4.0),
                            ("pre_peak_{}fc_mv", 1.7 * charge), ("jitter_{}fc_ps", 2300 / charge)):
            name = name.format(charge)
            if name == garble:
                lines.append(f"{name} = high")
            elif name != leave_out:
                lines.append(f"{name} = {value:.6g}")
    path.write_text("\n".join(lines) + "\n")


def test_table_holds_one_row_per_charge(tmp_path):
    post_log(tmp_path / "post.log")
    assert main([str(tmp_path / "post.log"), str(tmp_path / "curves.csv")]) == 0
    with (tmp_path / "curves.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["charge_fc"]) for row in rows] == [charge for charge, _ in CURVE_CHARGES]
    assert float(rows[5]["pre_peak_mv"]) == 170
    assert float(rows[5]["jitter_ps"]) == 23


def test_table_fails_on_a_missing_figure(tmp_path, capsys):
    post_log(tmp_path / "post.log", leave_out="jitter_342fc_ps")
    assert main([str(tmp_path / "post.log"), str(tmp_path / "curves.csv")]) == 1
    assert "jitter_342fc_ps" in capsys.readouterr().err
    assert not (tmp_path / "curves.csv").exists()


def test_table_fails_on_a_garbled_figure(tmp_path):
    post_log(tmp_path / "post.log", garble="width_30fc_ns")
    assert main([str(tmp_path / "post.log"), str(tmp_path / "curves.csv")]) == 1


def test_table_fails_without_the_log(tmp_path):
    assert main([str(tmp_path / "post.log"), str(tmp_path / "curves.csv")]) == 1
