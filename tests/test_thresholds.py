# ----------------------------------------------------------------------------
# test_thresholds.py: Liberty header threshold reader
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

from altoloop.thresholds import (DERATE_ATTRIBUTE, PERCENT_ATTRIBUTES, ThresholdError, Thresholds,
                                 kit_liberty, read_thresholds)

CASES = pathlib.Path(__file__).parent / "cases"
HALF = CASES / "thresholds_half.lib"
ALL_ATTRIBUTES = list(PERCENT_ATTRIBUTES.values()) + [DERATE_ATTRIBUTE]


def variant(tmp_path, attribute, value):
    text = HALF.read_text()
    pattern = rf"^(    {attribute} :) [^;]*;"
    text, replaced = re.subn(pattern, rf"\g<1> {value};", text, count=1, flags=re.M)
    assert replaced == 1
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def expect_error(path, attribute):
    with pytest.raises(ThresholdError) as error:
        read_thresholds(path)
    assert str(path) in str(error.value)
    assert attribute in str(error.value)


# ----------------------------------------------------------------------------
# Kit and case headers
# ----------------------------------------------------------------------------

def test_kit_liberty_header():
    kit = read_thresholds(kit_liberty())
    assert kit == Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
    assert kit.slew_span("rise") == pytest.approx(0.6)
    assert kit.slew_span("fall") == pytest.approx(0.6)


def test_kit_path_follows_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = kit_liberty("ss_100C_1v60")
    assert path == tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"


def test_kit_unknown_corner_fails():
    path = kit_liberty("nokit")
    assert path.name == "sky130_fd_sc_hd__nokit.lib"
    with pytest.raises(ThresholdError, match=re.escape(str(path))):
        read_thresholds(path)
    with pytest.raises(ValueError):
        kit_liberty("../nokit")


def test_half_header_ignores_comments_groups_and_cells():
    assert read_thresholds(HALF) == Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


def test_unequal_header():
    levels = read_thresholds(CASES / "thresholds_unequal.lib")
    assert (levels.input("rise"), levels.input("fall")) == (0.4, 0.6)
    assert (levels.output("rise"), levels.output("fall")) == (0.3, 0.7)
    assert (levels.slew_lower("rise"), levels.slew_upper("rise")) == (0.1, 0.9)
    assert (levels.slew_lower("fall"), levels.slew_upper("fall")) == (0.3, 0.7)
    assert levels.slew_span("rise") == pytest.approx(0.8)
    assert levels.slew_span("fall") == pytest.approx(0.4)
    assert levels.slew_derate == 0.5


def test_attribute_after_first_cell_is_not_read():
    expect_error(CASES / "thresholds_late.lib", DERATE_ATTRIBUTE)


def test_percentages_as_fractions_fail():
    with pytest.raises(ValueError, match="input_rise"):
        Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
    with pytest.raises(ValueError, match="slew_lower_fall"):
        Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.8, 0.8, 1.0)


@pytest.mark.parametrize("method", ["input", "output", "slew_lower", "slew_upper", "slew_span"])
def test_garbled_edge_fails(method):
    levels = read_thresholds(HALF)
    for edge in ("Rise", "both", ""):
        with pytest.raises(ValueError, match="edge"):
            getattr(levels, method)(edge)


# ----------------------------------------------------------------------------
# Header errors
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(ThresholdError, match=re.escape(str(path))):
        read_thresholds(path)


@pytest.mark.parametrize("attribute", ALL_ATTRIBUTES)
def test_missing_attribute_fails(tmp_path, attribute):
    text = re.sub(rf"^    {attribute} :.*\n", "", HALF.read_text(), flags=re.M)
    path = tmp_path / "missing.lib"
    path.write_text(text)
    expect_error(path, attribute)


@pytest.mark.parametrize("value", ["5O.0", "50.0.0", "50 %", '"50.0"', "", "nan", "inf", "1e999"])
def test_garbled_value_fails(tmp_path, value):
    expect_error(variant(tmp_path, "input_threshold_pct_rise", value), "input_threshold_pct_rise")


@pytest.mark.parametrize("value", ["-0.1", "100.1"])
def test_percentage_just_outside_range_fails(tmp_path, value):
    expect_error(variant(tmp_path, "output_threshold_pct_fall", value), "output_threshold_pct_fall")


@pytest.mark.parametrize("value, fraction", [("0", 0.0), ("100", 1.0)])
def test_percentage_at_range_ends_reads(tmp_path, value, fraction):
    assert read_thresholds(variant(tmp_path, "output_threshold_pct_fall", value)).output_fall == fraction


def test_slew_range_ends_read(tmp_path):
    lower = read_thresholds(variant(tmp_path, "slew_lower_threshold_pct_rise", "0"))
    upper = read_thresholds(variant(tmp_path, "slew_upper_threshold_pct_fall", "100"))
    assert (lower.slew_lower_rise, upper.slew_upper_fall) == (0.0, 1.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(80, 80), (80, 79.9), (90, 10)])
def test_slew_lower_not_below_upper_fails(tmp_path, edge, lower, upper):
    variant(tmp_path, f"slew_lower_threshold_pct_{edge}", lower)
    path = tmp_path / "variant.lib"
    path.write_text(re.sub(rf"(slew_upper_threshold_pct_{edge} :) [^;]*;", rf"\g<1> {upper};",
                           path.read_text()))
    expect_error(path, f"slew_lower_threshold_pct_{edge}")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_lower_just_below_upper_reads(tmp_path, edge):
    levels = read_thresholds(variant(tmp_path, f"slew_lower_threshold_pct_{edge}", "79.9"))
    assert levels.slew_span(edge) == pytest.approx(0.001)


@pytest.mark.parametrize("value", ["0", "-0.5"])
def test_derate_not_positive_fails(tmp_path, value):
    expect_error(variant(tmp_path, DERATE_ATTRIBUTE, value), DERATE_ATTRIBUTE)


def test_small_derate_reads(tmp_path):
    assert read_thresholds(variant(tmp_path, DERATE_ATTRIBUTE, "0.001")).slew_derate == 0.001


@pytest.mark.parametrize("first, second", [("50.0", "55.0"), ("55.0", "50.0")])
def test_attribute_given_twice_with_different_values_fails(tmp_path, first, second):
    text = HALF.read_text().replace(
        "    input_threshold_pct_rise : 50.0;",
        f"    input_threshold_pct_rise : {first};\n    input_threshold_pct_rise : {second};")
    path = tmp_path / "twice.lib"
    path.write_text(text)
    expect_error(path, "input_threshold_pct_rise")


def test_attribute_given_twice_with_equal_values_reads(tmp_path):
    text = HALF.read_text().replace(
        "    input_threshold_pct_rise : 50.0;",
        "    input_threshold_pct_rise : 50.0;\n    input_threshold_pct_rise : 5e1;")
    path = tmp_path / "twice.lib"
    path.write_text(text)
    assert read_thresholds(path).input_rise == 0.5
