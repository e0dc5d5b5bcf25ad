import io
from concurrent.futures import ThreadPoolExecutor

import pytest

from agate_ladder.progress import Progress


class Terminal(io.StringIO):
    def isatty(self):
        return True


def fail():
    raise ValueError("a job that fails")


def test_a_log_gets_one_line_a_finished_job():
    stream = io.StringIO()
    with ThreadPoolExecutor(max_workers=2) as pool, Progress("cascade study", 3, stream) as shown:
        jobs = [shown.watch(pool.submit(pow, 2, k), f"job {k}") for k in range(3)]
        assert [job.result() for job in jobs] == [1, 2, 4]
    lines = stream.getvalue().splitlines()
    assert lines[0] == "cascade study: 3 jobs"
    assert len(lines) == 4 and "\r" not in stream.getvalue()
    assert [line.split(" [")[0] for line in lines[1:]] == [f"cascade study: {n}/3 jobs done" for n in (1, 2, 3)]
    assert sorted(line.split("] ")[1] for line in lines[1:]) == ["job 0", "job 1", "job 2"]


def test_a_failed_or_cancelled_job_is_not_counted():
    stream = io.StringIO()
    with ThreadPoolExecutor(max_workers=1) as pool, Progress("characterisation", 2, stream) as shown:
        failed = shown.watch(pool.submit(fail), "the failing job")
        with pytest.raises(ValueError):
            failed.result()
        done = shown.watch(pool.submit(abs, -1), "the passing job")
        done.result()
    assert stream.getvalue().splitlines()[1:] == [line for line in stream.getvalue().splitlines()[1:]
                                                  if line.endswith("the passing job")]
    assert "1/2 jobs done" in stream.getvalue() and "the failing job" not in stream.getvalue()


def test_a_terminal_gets_a_bar():
    stream = Terminal()
    with ThreadPoolExecutor(max_workers=2) as pool, Progress("driven lines", 2, stream) as shown:
        for k in range(2):
            shown.watch(pool.submit(abs, k), f"deck {k}").result()
    text = stream.getvalue()
    assert "\r" in text and "driven lines" in text and "2/2" in text
    assert "jobs done" not in text
