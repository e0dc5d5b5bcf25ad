import pytest

from agate_ladder.report import results

REPORT = {
    "verdict": "PASS",
    "checks": {"reference": {
        "items": [{"name": "tt/plain", "status": "pass", "text": "9.2 % (at most 25)"},
                  {"name": "ss/plain", "status": "pass", "text": "20.2 % (at most 25)"}],
        "figures": {"kit_median_error_tt_plain_pct": {"value": 9.2}, "kit_median_error_ss_plain_pct": {"value": 20.2}},
    }},
}


def test_section_lists_each_corner():
    section = results.kit_check_section(REPORT, "report.json", "abc123")
    assert "| tt | 9.2 | pass |" in section and "| ss | 20.2 | pass |" in section
    assert "abc123" in section and "PASS" in section


@pytest.mark.parametrize("report", [{}, {"checks": {}}, {"verdict": "PASS", "checks": {"reference": {"items": [], "figures": {}}}},
                                    {"verdict": "PASS", "checks": {"reference": {"items": REPORT["checks"]["reference"]["items"],
                                                                                 "figures": {}}}}])
def test_garbled_report_fails(report):
    with pytest.raises(ValueError):
        results.kit_check_section(report, "report.json", "abc123")


def test_section_is_replaced_in_place_and_added_once():
    section = results.kit_check_section(REPORT, "report.json", "abc123")
    first = results.replace_section("# Line results\n\n## Notes\n\nnone\n", section)
    assert first.count(results.KIT_CHECK_HEADING) == 1 and first.endswith(section)
    middle = first.replace(section, section + "\n## Later\n\nkept\n")
    again = results.replace_section(middle, section.replace("abc123", "def456"))
    assert again.count(results.KIT_CHECK_HEADING) == 1
    assert "def456" in again and "abc123" not in again and "## Later\n\nkept" in again
