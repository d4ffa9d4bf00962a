import fcntl
import os
import threading

import pytest

from naklock import cores, spice


def slot_environ(folder, count):
    return {"NAKLOCK_SLOT_DIR": str(folder), "NAKLOCK_SLOTS": str(count)}


def test_no_folder_runs_at_once():
    with cores.Slots(3, environ={}) as slots:
        assert slots.indices == []
        assert slots.waited_s == 0.0


def test_two_holders_take_different_slots(tmp_path):
    environ = slot_environ(tmp_path, 2)
    with cores.Slots(environ=environ) as first, cores.Slots(environ=environ) as second:
        assert sorted(first.indices + second.indices) == [0, 1]


def test_full_slots_wait_for_a_release(tmp_path):
    environ = slot_environ(tmp_path, 1)
    first = cores.Slots(environ=environ).acquire()
    taken = threading.Event()

    def waiter():
        with cores.Slots(environ=environ):
            taken.set()

    thread = threading.Thread(target=waiter)
    thread.start()
    assert not taken.wait(1.0)
    first.release()
    assert taken.wait(10.0)
    thread.join()


def test_several_slots_are_held_together(tmp_path):
    environ = slot_environ(tmp_path, 3)
    with cores.Slots(3, environ=environ) as flow:
        assert sorted(flow.indices) == [0, 1, 2]
        taken = threading.Event()
        thread = threading.Thread(target=lambda: (cores.Slots(environ=environ).acquire().release(), taken.set()))
        thread.start()
        assert not taken.wait(1.0)
    assert taken.wait(10.0)
    thread.join()


@pytest.mark.parametrize("count", ["", "eight", "0", "-2", "1.5"])
def test_bad_count_fails(tmp_path, count):
    with pytest.raises(cores.CoreError):
        cores.Slots(environ=slot_environ(tmp_path, count))


def test_more_than_all_slots_fails(tmp_path):
    with pytest.raises(cores.CoreError):
        cores.Slots(4, environ=slot_environ(tmp_path, 3))


def test_session_holds_its_slot_until_closed(tmp_path, monkeypatch):
    slots = tmp_path / "slots"
    monkeypatch.setenv("NAKLOCK_SLOT_DIR", str(slots))
    monkeypatch.setenv("NAKLOCK_SLOTS", "1")
    deck = "slot test\nR1 a 0 1k\nV1 a 0 1\n.end\n"
    session = spice.Session(tmp_path, deck, "slot")
    try:
        assert (tmp_path / "slot.log").read_text().startswith("* core slot 0 after")
        with pytest.raises(BlockingIOError):
            handle = os.open(slots / "slot0", os.O_RDWR)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            finally:
                os.close(handle)
    finally:
        session.close()
    with cores.Slots(environ=slot_environ(slots, 1)) as after:
        assert after.indices == [0]


def test_reserved_slots_are_left_to_priority_processes(tmp_path):
    environ = {**slot_environ(tmp_path, 4), "NAKLOCK_RESERVED": "2"}
    assert cores.usable(environ) == [0, 1]
    assert cores.usable({**environ, "NAKLOCK_PRIORITY": "1"}) == [3, 2, 1, 0]
    with cores.Slots(environ=environ) as first, cores.Slots(environ=environ) as second:
        assert sorted(first.indices + second.indices) == [0, 1]
        third = cores.Slots(environ=environ)
        assert third._try(tmp_path) is None
        with cores.Slots(environ={**environ, "NAKLOCK_PRIORITY": "1"}) as urgent:
            assert urgent.indices == [3]


def test_priority_takes_the_general_slots_once_the_reserved_are_held(tmp_path):
    environ = {**slot_environ(tmp_path, 3), "NAKLOCK_RESERVED": "1", "NAKLOCK_PRIORITY": "1"}
    with cores.Slots(2, environ=environ) as slots:
        assert slots.indices == [2, 1]


@pytest.mark.parametrize("reserved", ["-1", "4", "two"])
def test_bad_reserve_fails(tmp_path, reserved):
    with pytest.raises(cores.CoreError):
        cores.Slots(environ={**slot_environ(tmp_path, 4), "NAKLOCK_RESERVED": reserved})


def test_more_than_the_general_slots_fails(tmp_path):
    with pytest.raises(cores.CoreError):
        cores.Slots(3, environ={**slot_environ(tmp_path, 4), "NAKLOCK_RESERVED": "2"})
