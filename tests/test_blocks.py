from isavex import blocks

HEADER = """* tt sample 4
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=4 method=trap
"""


def test_mismatch_sections_are_dropped_and_counted():
    text, found = blocks.without_mismatch(HEADER)
    assert found == 2
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerCAP.lib cap_typ\n" in text
    assert "_mismatch" not in text
    assert ".option seed=4 method=trap" in text


def test_a_nominal_header_is_unchanged():
    nominal = HEADER.replace("_mismatch", "")
    text, found = blocks.without_mismatch(nominal)
    assert found == 0
    assert text == nominal
