import os
import subprocess

# no reply of the trim or budget searches comes near this; a hung ngspice is left
# to the sign-off's own time-out
REPLY_LINES = 100000


class Session:
    """One ngspice process in pipe mode, so that every reply sees the same mismatch draw."""

    def __init__(self, deck, log, error, marker, failure_line):
        self.log = log
        self.error = error
        self.marker = marker
        self.failure_line = failure_line
        self.count = 0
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

        try:
            self.check(self.send(["set num_threads=1"]), "deck did not load")
        except error:
            self.close()
            raise

    def check(self, reply, what):
        failures = [line.strip() for line in reply if self.failure_line.search(line)]
        if failures:
            raise self.error(f"{what}: {failures[0]}")

    def send(self, commands):
        self.count += 1
        marker = f"{self.marker}_{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise self.error("ngspice has ended") from None

        reply = []
        while len(reply) < REPLY_LINES:
            line = self.process.stdout.readline()
            if not line:
                failures = [text.strip() for text in reply if self.failure_line.search(text)]
                cause = f": {failures[0]}" if failures else ""
                raise self.error(f"ngspice ended with code {self.process.wait()}{cause}")
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line == marker:
                return reply
            reply.append(line)
        raise self.error(f"no end marker from ngspice in {REPLY_LINES} lines")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait()
            except (BrokenPipeError, ValueError):
                self.process.kill()
                self.process.wait()
