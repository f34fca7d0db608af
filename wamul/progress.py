# Progress lines

import sys
import threading

_LOCK = threading.Lock()


def say(message: str, stream=None, end: str = "\n") -> None:
    """Write message and its newline in one write under one lock.

    print() writes the text and the newline as two writes, and with PYTHONUNBUFFERED set each one
    reaches the pipe on its own, so a line from another worker thread can fall between them.
    """
    stream = sys.stdout if stream is None else stream
    with _LOCK:
        stream.write(message + end)
        stream.flush()
