"""Progress of a stage's jobs as they finish: a tqdm bar on a terminal, one line a job in a log."""

import sys
import threading
import time

from tqdm import tqdm

LINE = "{desc}: {n_fmt}/{total_fmt} jobs done [{elapsed} elapsed, {remaining} left]"


class Progress:
    """Counts the jobs of one stage on standard error. Off a terminal it prints a line for each
    finished job, because tqdm's carriage returns would pile up into one long line of a CI log."""

    def __init__(self, stage, total, stream=None):
        self.stage = stage
        self.total = total
        self.stream = stream if stream is not None else sys.stderr
        self.count = 0
        self.lock = threading.Lock()
        self.start = time.monotonic()
        self.bar = None
        if _is_terminal(self.stream):
            self.bar = tqdm(total=total, desc=stage, unit="job", file=self.stream, dynamic_ncols=True)
        else:
            self._print(f"{stage}: {total} jobs")

    def watch(self, future, label):
        """Counts the future once it finishes without an error, and returns it."""
        def finished(done):
            if not done.cancelled() and done.exception() is None:
                self.finished(label)
        future.add_done_callback(finished)
        return future

    def finished(self, label):
        with self.lock:
            self.count += 1
            if self.bar is not None:
                self.bar.set_postfix_str(label, refresh=False)
                self.bar.update()
            else:
                elapsed = time.monotonic() - self.start
                self._print(tqdm.format_meter(self.count, self.total, elapsed, prefix=self.stage, bar_format=LINE)
                            + f" {label}")

    def _print(self, line):
        # standard output first, so that a log that holds both keeps their order
        sys.stdout.flush()
        print(line, file=self.stream, flush=True)

    def close(self):
        if self.bar is not None:
            self.bar.close()

    def __enter__(self):
        return self

    def __exit__(self, *raised):
        self.close()


def _is_terminal(stream):
    try:
        return stream.isatty()
    except (AttributeError, ValueError):
        return False
