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


# the main job's report keeps the section that kit-check last wrote, or says that none was run

def earlier_report(section):
    return "# Line results\n\nolder figures\n\n## Notes\n\n- a note\n\n" + section


def test_the_main_job_carries_the_last_kit_check_over_and_names_its_run():
    section = results.kit_check_section(REPORT, "build/signoff/kitcheck/report.json", "abc123")
    carried = results.carried_kit_check(earlier_report(section), "doc/results.md")
    assert carried.startswith(f"{results.KIT_CHECK_HEADING}\n\n{results.CARRIED} doc/results.md.\n\n")
    assert carried.removeprefix(f"{results.KIT_CHECK_HEADING}\n\n{results.CARRIED} doc/results.md.\n\n") == \
        section.removeprefix(f"{results.KIT_CHECK_HEADING}\n\n")
    assert "at commit abc123 by" in carried and "| tt | 9.2 | pass |" in carried

    # carried again, it keeps one note; renewed by kit-check, the note goes
    again = results.carried_kit_check(earlier_report(carried), "build/lines/results.md")
    assert again.count(results.CARRIED) == 1 and f"{results.CARRIED} build/lines/results.md." in again
    renewed = results.replace_section(earlier_report(again), section.replace("abc123", "def456"))
    assert results.CARRIED not in renewed and "def456" in renewed and renewed.count(results.KIT_CHECK_HEADING) == 1


@pytest.mark.parametrize("earlier", ["# Line results\n\n## Notes\n\nnone\n", "",
                                     earlier_report(results.no_kit_check_section())])
def test_without_a_kit_check_the_report_says_none_was_run(earlier):
    carried = results.carried_kit_check(earlier, "doc/results.md")
    assert carried == results.no_kit_check_section()
    assert carried.startswith("## Kit check\n\nNo kit check was run for this report.")


@pytest.mark.parametrize("garbled", [
    "## Kit check\n\nSome medians of unknown origin.\n",
    "## Kit check\n",
    "## Kit check\n\nFrom `signoff run signoff/kitcheck.toml`, read from report.json by hand.\n\n"
    "| Corner | Median error (%) | Check | Signoff's words |\n|---|---|---|---|\n| tt | 9.2 | pass | fine |\n",
    "## Kit check\n\nFrom `signoff run signoff/kitcheck.toml`, read from report.json at commit abc123 by\n"
    "`python -m agate_ladder kit-check`.\n\n| Corner | Median error (%) | Check | Signoff's words |\n|---|---|---|---|\n",
])
def test_a_kit_check_section_of_unknown_form_is_not_carried(garbled):
    with pytest.raises(ValueError, match="doc/results.md: its Kit check section is neither"):
        results.carried_kit_check(earlier_report(garbled), "doc/results.md")


def test_the_report_ends_with_the_kit_check_section(tmp_path):
    section = results.no_kit_check_section()
    text = results.write([], {}, "python -m agate_ladder run", tmp_path, kit_check=section)
    assert text.endswith("\n\n" + section) and text.count(results.KIT_CHECK_HEADING) == 1
