import os
import queue
import subprocess
import threading

REPLY_SECONDS = 300


class Session:
    """One ngspice process in pipe mode, so that every reply sees the same mismatch draw."""

    def __init__(self, deck, log, error, marker, failure_line):
        self.log = log
        self.error = error
        self.marker = marker
        self.failure_line = failure_line
        self.count = 0
        self.lines = queue.Queue()
        # ngspice writes its command history to $HOME in pipe mode, so HOME is the
        # run folder to keep every file there
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            cwd=deck.parent,
            env={**os.environ, "HOME": str(deck.parent)},
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        threading.Thread(target=self.read, daemon=True).start()

        try:
            self.check(self.send(["set num_threads=1"]), "deck did not load")
        except error:
            self.close()
            raise

    def check(self, reply, what):
        failures = [line.strip() for line in reply if self.failure_line.search(line)]
        if failures:
            raise self.error(f"{what}: {failures[0]}")

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def send(self, commands):
        self.count += 1
        marker = f"{self.marker}_{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise self.error("ngspice has ended") from None

        reply = []
        while True:
            try:
                line = self.lines.get(timeout=REPLY_SECONDS)
            except queue.Empty:
                raise self.error(f"no reply from ngspice in {REPLY_SECONDS} s") from None
            if line is None:
                failures = [text.strip() for text in reply if self.failure_line.search(text)]
                cause = f": {failures[0]}" if failures else ""
                raise self.error(f"ngspice ended with code {self.process.wait()}{cause}")
            self.log.write(line + "\n")
            if line == marker:
                return reply
            reply.append(line)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
