"""An ngspice process kept open in pipe mode."""

import os
import subprocess
import threading
from pathlib import Path

from . import spice

SESSION_SECONDS = 600


class Session:
    """One ngspice process in pipe mode, so the models load once for a whole bisection."""

    def __init__(self, deck, folder, label, seconds=SESSION_SECONDS):
        self.label = label
        self.seconds = seconds
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit())
        (self.folder / "deck.sp").write_text(deck)
        command = ["ngspice", "-p", "deck.sp"]
        (self.folder / "command").write_text(" ".join(command) + "\n")
        self.log = open(self.folder / "ngspice.out", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(command, cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise spice.SpiceError(f"{label}: ngspice is not installed") from None
        self.run([])

    def run(self, commands):
        """Send control commands and return the results they echo ('bsres key value')."""
        # commands and end marker
        self.count += 1
        marker = f"bsdone{self.count}"
        text = "\n".join(commands + [f"echo {marker}"]) + "\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SpiceError(f"{self.label}: ngspice stopped (see {self.folder})") from None

        # A step that never answers is killed, so a hung run fails instead of stalling the build.
        watchdog = threading.Timer(self.seconds, self.process.kill)
        watchdog.start()
        lines = []
        try:
            while True:
                line = self.process.stdout.readline()
                if not line:
                    reason = f"ran past {self.seconds} s" if not watchdog.is_alive() else "stopped"
                    raise spice.SpiceError(f"{self.label}: ngspice {reason} (see {self.folder})")
                self.log.write(line)
                if line.strip() == marker:
                    break
                lines.append(line)
        finally:
            watchdog.cancel()
        return spice.parse("".join(lines), 0, self.label, self.folder)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        spice.wait(self.process, 30)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
