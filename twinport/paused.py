"""One transient in ngspice -p, paused at stop times so that a bench can judge each segment before the next.

The trim search and the model bench's whole-macro read step the trim code
this way, and stop the transient once they have what they need.
"""

import subprocess

MARK = "paused-segment-done"


class PausedRun:
    """ngspice -p on DECK.sp in FOLDER, its output in DECK.log; use as a context manager."""

    def __init__(self, folder, deck, vectors):
        self.folder, self.deck, self.vectors = folder, deck, vectors
        self.log = self.session = None
        self.started = False

    def __enter__(self):
        self.log = open(self.folder / f"{self.deck}.log", "w")
        self.session = subprocess.Popen(["ngspice", "-p", f"{self.deck}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {self.vectors}"])
        return self

    def send(self, commands):
        """Send control lines and wait until ngspice has carried them out."""
        self.session.stdin.write("\n".join(commands + [f"echo {MARK}"]) + "\n")
        self.session.stdin.flush()
        for line in self.session.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                return
        raise RuntimeError(f"ngspice ended during {self.deck}.sp, see {self.deck}.log")

    def segment(self, stop_ns, data_name):
        """Run or resume the transient to stop_ns and write the saved vectors to data_name, from time 0."""
        (self.folder / data_name).unlink(missing_ok=True)
        self.send(["delete all", f"stop when time gt {stop_ns:.1f}n", "resume" if self.started else "run",
                   f"wrdata {data_name} {self.vectors}"])
        self.started = True
        return self.folder / data_name

    def __exit__(self, kind, error, trace):
        try:
            if kind is None:
                self.session.stdin.write("quit\n")
                self.session.stdin.close()
                for line in self.session.stdout:
                    self.log.write(line)
        finally:
            if self.session.poll() is None:
                self.session.kill()
            self.session.wait()
            self.log.close()
        return False
