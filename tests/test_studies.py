import pytest

from sail_sizer import studies

PAPER = studies.PAPER.read_text(encoding="utf-8")


def test_the_papers_table_is_read_from_its_copy():
    rows = studies.paper_table()
    assert len(rows) == 12
    assert (rows[0].gain1_db, rows[0].gain2_db, rows[0].snr_db) == (None, None, 108.7)
    assert (rows[4].gain1_db, rows[4].gain2_db, rows[4].snr_db, rows[4].enob_bits) == (80.0, 20.0, 87.26, 14.2)
    assert (rows[-1].gain1_db, rows[-1].gain2_db, rows[-1].snr_db) == (20.0, 20.0, 66.78)


@pytest.mark.parametrize("change, message", [
    (("| 60 dB | 20 dB | 81.84 dB | 13.3-bit | |\n", ""), "11 rows"),
    (("81.84 dB", "81.8x dB"), "can't be read"),
    (("81.84 dB", "91.84 dB"), "does not follow"),
    (("| Ideal | Ideal |", "| 80 dB | 80 dB |"), "does not start with the ideal row"),
    (("| 20 dB | 20 dB | 66.78", "| Ideal | 20 dB | 66.78"), "one ideal stage"),
    (("| 1 st 2 nd | | SNR | ENOB | |", "| 1 st 2 nd | | SNR | | |"), "found 0 headers"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    assert change[0] in PAPER
    path = tmp_path / "paper.txt"
    path.write_text(PAPER.replace(*change), encoding="utf-8")
    with pytest.raises(studies.StudyError, match=message):
        studies.paper_table(path)


def test_a_missing_copy_fails(tmp_path):
    with pytest.raises(studies.StudyError, match="no copy of the paper"):
        studies.paper_table(tmp_path / "nokit.txt")
