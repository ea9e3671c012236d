import threading

import pytest

from parload.spice import RunCount


def lines(capsys) -> list[str]:
    return capsys.readouterr().out.splitlines()


def test_no_budget_prints_nothing(capsys):
    count = RunCount("driver", "tt")
    for _ in range(30):
        count.add(processes=1, runs=15, core_seconds=2.0)
    assert lines(capsys) == []


def test_a_tenth_prints_once_when_it_is_crossed(capsys):
    count = RunCount("driver", "tt")
    count.set_budget(480, 7200)
    for _ in range(47):
        count.add(processes=1, runs=15, core_seconds=1.0)
    assert lines(capsys) == []
    count.add(processes=1, runs=15, core_seconds=1.0)
    assert lines(capsys) == ["driver tt: 48 of 480 processes, 720 of 7200 runs, 48 core-s"]
    for _ in range(47):
        count.add(processes=1, runs=15)
    count.add(runs=15)
    assert lines(capsys) == []


def test_runs_alone_never_print(capsys):
    count = RunCount("char", "ss")
    count.set_budget(10, 100)
    count.add(runs=90, core_seconds=50.0)
    assert lines(capsys) == []


def test_several_tenths_at_once_print_one_line(capsys):
    count = RunCount("char", "ff")
    count.set_budget(10, 100)
    count.add(processes=4, runs=40, core_seconds=12.4)
    assert lines(capsys) == ["char ff: 4 of 10 processes, 40 of 100 runs, 12 core-s"]
    count.add(processes=1, runs=10)
    assert lines(capsys) == ["char ff: 5 of 10 processes, 50 of 100 runs, 12 core-s"]


def test_a_count_past_its_budget_says_so_at_each_further_tenth(capsys):
    count = RunCount("driver", "ss")
    count.set_budget(20, 200)
    count.add(processes=20, runs=200)
    assert lines(capsys) == ["driver ss: 20 of 20 processes, 200 of 200 runs, 0 core-s"]
    count.add(processes=1, runs=10)
    assert lines(capsys) == []
    count.add(processes=1, runs=10)
    assert lines(capsys) == ["driver ss: 22 of 20 processes, 220 of 200 runs, 0 core-s, past the budget"]
    count.add(processes=2, runs=20)
    assert lines(capsys) == ["driver ss: 24 of 20 processes, 240 of 200 runs, 0 core-s, past the budget"]


def test_runs_past_the_budget_say_so(capsys):
    count = RunCount("char", "tt")
    count.set_budget(10, 100)
    count.add(processes=1, runs=101)
    assert lines(capsys) == ["char tt: 1 of 10 processes, 101 of 100 runs, 0 core-s, past the budget"]


def test_a_budget_set_again_counts_tenths_of_the_new_budget(capsys):
    count = RunCount("driver", "tt")
    count.set_budget(5, 50)
    count.add(processes=5, runs=50)
    assert lines(capsys) == ["driver tt: 5 of 5 processes, 50 of 50 runs, 0 core-s"]
    count.set_budget(50, 500)
    count.add(processes=4, runs=40)
    assert lines(capsys) == []
    count.add(processes=1, runs=10)
    assert lines(capsys) == ["driver tt: 10 of 50 processes, 100 of 500 runs, 0 core-s"]
    assert count.budget == (50, 500)


def test_threads_print_each_tenth_once(capsys):
    count = RunCount("driver", "tt")
    count.set_budget(800, 8000)

    def work():
        for _ in range(100):
            count.add(processes=1, runs=10)

    threads = [threading.Thread(target=work) for _ in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    printed = lines(capsys)
    assert len(printed) == 10
    assert printed[-1] == "driver tt: 800 of 800 processes, 8000 of 8000 runs, 0 core-s"


@pytest.mark.parametrize("processes, runs", [(0, 100), (-1, 100), (10, 0), (10, -5), (2.5, 100), (10, 100.0),
                                             (True, 100), (None, 100)])
def test_a_bad_budget_fails(processes, runs):
    count = RunCount("driver", "tt")
    with pytest.raises(ValueError, match="driver tt: a budget of"):
        count.set_budget(processes, runs)
    assert count.budget is None
