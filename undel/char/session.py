# ------------------------------------------------------------------------------
# session.py
# Interactive ngspice session driven through a pipe
# ------------------------------------------------------------------------------

from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from undel.char import CharError

# Printed after every command; the echo of the command itself shows the
# variable's name, so only the reply can match
MARKER_VARIABLE = "undel_marker"
MARKER          = "@@undel-command-done"


class Session:
    """One ngspice process that holds a deck's circuit between commands."""

    def __init__(self, deck: Path, transcript: Path):
        if shutil.which("ngspice") is None:
            raise CharError("ngspice is not on PATH")
        if shutil.which("stdbuf") is None:
            raise CharError("stdbuf is not on PATH")
        self.transcript = open(transcript, "w")

        # ngspice buffers its output into a pipe, so the reply to a command
        # would not arrive before the next one without stdbuf
        self.process = subprocess.Popen(
            ["stdbuf", "-o0", "ngspice", "-p", deck.name], cwd=deck.parent,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)

        # The marker goes out with the first command, so that an ngspice which
        # has already exited ends in CharError as on any later command
        try:
            self.command(f"set num_threads=1\nset {MARKER_VARIABLE}={MARKER}")
        except CharError:
            self.close()
            raise

    def command(self, text: str) -> list[str]:
        """Sends lines and returns ngspice's reply to them."""
        self.transcript.write(f"> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho ${MARKER_VARIABLE}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharError(f"ngspice stopped before {text.splitlines()[0]!r}") from None

        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharError(f"ngspice stopped during {text.splitlines()[0]!r}")
            if line.strip() == MARKER:
                return reply
            self.transcript.write(line)
            reply.append(line)

    def close(self) -> None:
        # Closing flushes what a broken pipe left in the buffer and raises
        # again, but the pipe is closed all the same
        try:
            self.process.stdin.write("quit\n")
        except BrokenPipeError:
            pass
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.process.stdout.close()
        self.transcript.close()
