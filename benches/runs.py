import re
import subprocess

# a line of a tool's output that reports a failed run
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|aborted|Timestep too small|no such vector|failed!|"
                    r"Unable to open|cannot open|Undefined parameter|not a valid")


def start(command, log, folder):
    """Starts a tool in the run folder with its output in log."""
    stream = open(folder / log, "w")
    return command, folder / log, stream, subprocess.Popen(command, cwd=folder, stdout=stream,
                                                           stderr=subprocess.STDOUT)


def finish(started):
    """Waits for a tool; a failure or an error line stops the bench."""
    command, log, stream, process = started
    code = process.wait()
    stream.close()
    text = log.read_text(errors="replace")
    errors = [line for line in text.split("\n") if FAILED.search(line)]
    if code or errors:
        cause = errors[0].strip() if errors else f"exit {code}"
        raise RuntimeError(f"{command[0]} failed in {log}: {cause}")
    return text


def run(command, log, folder):
    """Runs a tool in the run folder with its output in log; a failure or an error line stops the bench."""
    return finish(start(command, log, folder))
