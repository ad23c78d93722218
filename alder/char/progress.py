"""Progress of a long characterisation: decks done of the total, the CPU of
its ngspice processes so far and an estimate of what remains (the mean CPU
per deck so far times the decks left).  A progress bar (tqdm) on a
terminal; plain lines elsewhere (CI logs), one at each tenth of the decks."""
import sys
import time


class Progress:
    def __init__(self, label, stream=None):
        self.label, self.stream = label, stream or sys.stderr
        self.bar, self.shown, self.t0 = None, -1, time.time()
        if getattr(self.stream, "isatty", lambda: False)():
            try:
                from tqdm import tqdm
                self.bar = tqdm(total=0, desc=label, unit="deck", file=self.stream, leave=True)
            except ImportError:
                self.bar = None

    def text(self, done, total, cpu):
        left = cpu / done * (total - done) if done else 0.0
        return f"{done}/{total} decks, {cpu:.0f} CPU-s, about {left:.0f} CPU-s to go"

    def __call__(self, done, total, cpu):
        if self.bar is not None:
            self.bar.total = total
            self.bar.n = done
            self.bar.set_postfix_str(self.text(done, total, cpu).split(", ", 1)[1])
            self.bar.refresh()
            return
        tenth = done * 10 // max(total, 1)
        if tenth != self.shown or done == total:
            self.shown = tenth
            print(f"{self.label}: {self.text(done, total, cpu)} ({time.time() - self.t0:.0f} s)",
                  file=self.stream, flush=True)

    def close(self):
        if self.bar is not None:
            self.bar.close()
