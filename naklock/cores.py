import fcntl
import os
import time
from pathlib import Path

# CORE SLOTS
# make check runs three configurations side by side, and their benches fan out into ngspice
# processes and OpenROAD threads. Each such process holds a lock file out of NAKLOCK_SLOTS in
# NAKLOCK_SLOT_DIR for its lifetime, so that no more of them run than there are cores. Without
# NAKLOCK_SLOT_DIR a process runs at once.
# The top NAKLOCK_RESERVED slots are kept for processes that run with NAKLOCK_PRIORITY set, the
# lane and scan benches, whose long chains of decks set CI's wall time. In one CI run the scan's
# deck waited 634 s for a slot behind shorter benches and ended 10 minutes after the rest.
POLL_S = 0.2


class CoreError(RuntimeError):
    pass


def _whole(environ, name, default=None):
    text = environ.get(name, default)
    try:
        return int(text)
    except (TypeError, ValueError):
        raise CoreError(f"{name} {text!r} is not a whole number") from None


def settings(environ=None):
    """(folder, count) of the slots, or None when no folder is set."""
    environ = os.environ if environ is None else environ
    folder = environ.get("NAKLOCK_SLOT_DIR")
    if not folder:
        return None
    count = _whole(environ, "NAKLOCK_SLOTS", "")
    if count < 1:
        raise CoreError(f"NAKLOCK_SLOTS {count} must be at least 1")
    return Path(folder), count


def usable(environ=None):
    """Slot indices that a process may take, reserved ones first for a priority process."""
    environ = os.environ if environ is None else environ
    setting = settings(environ)
    if not setting:
        return []
    count = setting[1]
    reserved = _whole(environ, "NAKLOCK_RESERVED", "0")
    if not 0 <= reserved < count:
        raise CoreError(f"NAKLOCK_RESERVED {reserved} must be at least 0 and below the {count} slots")
    if environ.get("NAKLOCK_PRIORITY"):
        return list(range(count - 1, -1, -1))
    return list(range(count - reserved))


class Slots:
    """Holds `need` slots from enter to exit; the wait in seconds is kept in `waited_s`."""

    def __init__(self, need=1, environ=None):
        self.need = need
        self.setting = settings(environ)
        self.order = usable(environ)
        self.held = []
        self.waited_s = 0.0
        if self.setting and not 1 <= need <= len(self.order):
            raise CoreError(f"{need} slots asked of the {len(self.order)} this process may take")

    def acquire(self):
        if not self.setting:
            return self
        folder, _ = self.setting
        folder.mkdir(parents=True, exist_ok=True)
        began = time.monotonic()
        while len(self.held) < self.need:
            taken = self._try(folder)
            if taken is None:
                time.sleep(POLL_S)
            else:
                self.held.append(taken)
        self.waited_s = time.monotonic() - began
        return self

    def _try(self, folder):
        held = {index for index, _ in self.held}
        for index in self.order:
            if index in held:
                continue
            handle = os.open(folder / f"slot{index}", os.O_CREAT | os.O_RDWR, 0o644)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(handle)
                continue
            return index, handle
        return None

    def release(self):
        for _, handle in self.held:
            fcntl.flock(handle, fcntl.LOCK_UN)
            os.close(handle)
        self.held = []

    @property
    def indices(self):
        return [index for index, _ in self.held]

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()
