import pytest

from ctdsm.spread import least_where, main, spread, table


def records(row, values, unit="dB"):
    return [{"row": row, "value": str(v), "unit": unit} for v in values]


def test_known_mean_and_sigma():
    result = spread(records("gain", [40.0, 42.0, 44.0]))
    count, mean, sigma, least, greatest, unit = result["gain"]
    assert (count, least, greatest, unit) == (3, 40.0, 44.0, "dB")
    assert mean == pytest.approx(42.0)
    assert sigma == pytest.approx(2.0)


def test_rows_kept_apart_in_both_orders():
    forward = spread(records("a", [1.0, 5.0]) + records("b", [-3.0, 2.0]))
    backward = spread(records("b", [2.0, -3.0]) + records("a", [5.0, 1.0]))
    assert forward["a"][3:5] == backward["a"][3:5] == (1.0, 5.0)
    assert forward["b"][3:5] == backward["b"][3:5] == (-3.0, 2.0)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        spread([{"row": "gain", "value": "4O.1", "unit": "dB"}])


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,figure\ngain,40\n")
    with pytest.raises(SystemExit):
        main([str(path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path / "absent.csv")])


def test_by_corner_keeps_corners_apart():
    records = [{"row": "pm", "value": "50", "unit": "deg", "where": "ff_hot sample 1"},
               {"row": "pm", "value": "70", "unit": "deg", "where": "tt sample 1"},
               {"row": "pm", "value": "52", "unit": "deg", "where": "ff_hot sample 2"}]
    result = spread(records, by_corner=True)
    assert result["pm at ff_hot"][3:5] == (50.0, 52.0)
    assert result["pm at tt"][0] == 1
    with pytest.raises(ValueError):
        spread([{"row": "pm", "value": "50", "unit": "deg", "where": ""}], by_corner=True)


def test_least_place_and_three_sigma_in_both_orders():
    rows = [{"row": "gain", "where": "ff_hot sample 7", "value": "40.5", "unit": "dB"},
            {"row": "gain", "where": "ff_hot sample 3", "value": "43.5", "unit": "dB"},
            {"row": "gain", "where": "ff_hot sample 9", "value": "42.0", "unit": "dB"}]
    for order in (rows, rows[::-1]):
        assert least_where(order, by_corner=True) == {"gain at ff_hot": "ff_hot sample 7"}
    text = table(spread(rows, by_corner=True), least_where(rows, by_corner=True))
    # mean 42, sigma 1.5, so the mean less three sigma is 37.5
    assert "| gain at ff_hot | 3 | 42 | 1.5 | 37.5 | 40.5 | ff_hot sample 7 | 43.5 | dB |" in text
