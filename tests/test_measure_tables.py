# Readers of waveform tables and sweep records

import pytest

from measure import tables

HEADER = " time                tank                div16              \n"
ROWS = [
    " 0.000000000000e+00  0.000000000000e+00  1.800000000000e+00 \n",
    " 2.000000000000e-12 -3.015928947207e-02  1.799000000000e+00 \n",
    " 4.000000000000e-12 -6.028439900519e-02  1.700000000000e+00 \n",
]


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_read_waveforms(tmp_path):
    table = tables.read_waveforms(write(tmp_path, HEADER + "".join(ROWS)), ["tank"])
    assert list(table) == ["time", "tank", "div16"]
    assert table["time"].tolist() == [0.0, 2e-12, 4e-12]
    assert table["tank"][2] == pytest.approx(-6.028439900519e-02, rel=1e-12)
    assert table["div16"][1] == pytest.approx(1.799, rel=1e-12)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (HEADER, "no rows"),
        (HEADER + ROWS[0] + " 2e-12 0.1\n", "fields"),
        (HEADER + ROWS[0] + " 2e-12 0.1 0.2 0.3\n", "fields"),
        (HEADER + ROWS[0] + " 2e-12 0.1 high\n", "not a number"),
        (HEADER + ROWS[0] + " 2e-12 nan 0.2\n", "not finite"),
        (HEADER + ROWS[0] + " 2e-12 inf 0.2\n", "not finite"),
        (HEADER + ROWS[0] + ROWS[0], "does not increase"),
        (HEADER + ROWS[1] + ROWS[0], "does not increase"),
        (" tank div16\n 0.1 0.2\n", "not 'time'"),
        (" time tank tank\n 0 0.1 0.2\n", "repeated"),
    ],
)
def test_read_waveforms_rejects(tmp_path, text, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read_waveforms(write(tmp_path, text))


def test_read_waveforms_missing_column(tmp_path):
    with pytest.raises(tables.TableError, match="missing column mask"):
        tables.read_waveforms(write(tmp_path, HEADER + "".join(ROWS)), ["tank", "mask"])


def test_read_waveforms_missing_file(tmp_path):
    with pytest.raises(OSError):
        tables.read_waveforms(str(tmp_path / "absent.txt"))


def test_read_record(tmp_path):
    text = "".join(f"code = {code:.12e}\nc_diff = {1e-12 - code * 2e-17:.12e}\n" for code in range(3))
    record = tables.read_record(write(tmp_path, text))
    assert record["code"] == [0.0, 1.0, 2.0]
    assert record["c_diff"] == pytest.approx([1e-12, 0.99998e-12, 0.99996e-12], rel=1e-12)
    tables.require(record, ["code", "c_diff"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("code = 0\nc_diff = 1e-12\ncode = 1\n", "differ in count"),
        ("code = 0\nc_diff 1e-12\n", "name = value"),
        ("code = 0 1\nc_diff = 1e-12\n", "name = value"),
        ("code: 0\n", "name = value"),
        ("code = zero\n", "not a number"),
        ("code = nan\n", "not finite"),
        ("Index   code\n0       0.0\n", "name = value"),
    ],
)
def test_read_record_rejects(tmp_path, text, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read_record(write(tmp_path, text))


def test_require_names():
    record = {"code": [0.0], "c_diff": [1e-12]}
    with pytest.raises(tables.TableError, match="missing name bank"):
        tables.require(record, ["bank", "code", "c_diff"])
    with pytest.raises(tables.TableError, match="unexpected name c_diff"):
        tables.require(record, ["code"])


def test_locate(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tables.locate("wave.txt") == "wave.txt"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tables.locate("wave.txt") == str(tmp_path / "wave.txt")
    assert tables.locate("/data/wave.txt") == "/data/wave.txt"


def test_print_figures(capsys):
    tables.print_figures({"f_low_ghz": 2.351234567891, "worst_code": 17, "fine_range_mhz": -6.4})
    assert capsys.readouterr().out.splitlines() == [
        "f_low_ghz = 2.35123457",
        "worst_code = 17",
        "fine_range_mhz = -6.4",
    ]


def test_print_figures_list(capsys):
    tables.print_figures({"step_khz": [26.0, 14.5, -3.25], "worst_code": 1})
    assert capsys.readouterr().out.splitlines() == [
        "step_khz = 26",
        "step_khz = 14.5",
        "step_khz = -3.25",
        "worst_code = 1",
    ]
