"""Logic power: the activity annotation that the estimate rests on."""

import pytest

from mastlock import demod, measure

POWER_TABLE = """Annotated 243 pin activities.
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Sequential           8.1797e-06 2.2915e-08 9.1187e-09 8.2118e-06  99.3%
----------------------------------------------------------------
Total                8.2063e-06 4.8513e-08 1.4361e-08 8.2692e-06 100.0%
                          99.2%       0.6%       0.2%
"""


def test_every_pin_from_the_run():
    assert demod.annotated_share(POWER_TABLE + "vcd           243\nunannotated     0\n") == 1.0


def test_activity_named_after_the_rtl_reaches_few_pins():
    share = demod.annotated_share(POWER_TABLE + "vcd            12\nunannotated   231\n")
    assert share == pytest.approx(12 / 243)
    assert share < demod.LEAST_ANNOTATED


def test_other_sources_count_against_the_share():
    share = demod.annotated_share(POWER_TABLE + "vcd           200\nconstant       20\nunannotated    20\n")
    assert share == pytest.approx(200 / 240)


def test_report_without_annotation_section_fails():
    with pytest.raises(measure.MeasureError):
        demod.annotated_share(POWER_TABLE)


def test_garbled_annotation_section_fails():
    with pytest.raises(measure.MeasureError):
        demod.annotated_share(POWER_TABLE + "vcd  many\nunannotated none\n")
