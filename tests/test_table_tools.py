# ----------------------------------------------------------------------
# test_table_tools.py  Benchmark and probe helpers of the tables
# ----------------------------------------------------------------------
import time

import numpy
import pytest

from nickel_sizer import bench_tables, probe_tables, sweep


def test_cell_centres_are_halfway_in_inverse_kelvin():
    centres = probe_tables.cell_centres([-40.0, -10.0, 27.0])
    # 1/233.15 and 1/263.15 average to 1/247.25; 1/263.15 and 1/300.15 to 1/280.43
    assert centres == pytest.approx([-25.90, 7.28], abs=0.01)


def test_clock_counts_child_cpu():
    with bench_tables.Clock() as clock:
        sweep.run_jobs([(time.sleep, (0.05,))], workers=1, label="sleep")
    assert clock.wall >= 0.05
    assert 0 <= clock.cpu < clock.wall + 1


def test_jobs_come_back_in_order_and_failures_are_raised():
    values = sweep.run_jobs([(pow, (2, power)) for power in range(6)], workers=3, label="pow")
    assert values == [1, 2, 4, 8, 16, 32]
    with pytest.raises(ZeroDivisionError):
        sweep.run_jobs([(pow, (2, 1)), (divmod, (1, 0))], workers=2, label="divide")


@pytest.mark.parametrize("module", [bench_tables, probe_tables])
def test_unknown_kit_fails(module, capsys):
    if module is probe_tables:
        with pytest.raises(SystemExit) as exit_code:
            module.main(["--kit", "nokit"])
        assert exit_code.value.code == 2
    else:
        assert module.main(["--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_probe_draw_stays_in_the_region_of_use():
    class Flat:
        def lookup(self, vgs, **_):
            return {"id": numpy.where(vgs > 0.35, 1e-8, 1e-11)}

    from nickel_sizer.kits import load_kit
    kit = load_kit("sky130")
    points = probe_tables.draw(kit, "nmos", Flat(), "tt", numpy.random.default_rng(1))
    assert len(points["vgs"]) == probe_tables.KEPT
    assert numpy.all(points["vgs"] > 0.35)
    assert set(numpy.round(points["temp"], 3)) <= set(numpy.round(probe_tables.cell_centres(kit.grid.temp_c), 3))


@pytest.mark.parametrize("device,top", [("nmos", 0.7), ("pmos", 0.3)])
def test_probe_draw_spans_the_device_vsb_axis(device, top):
    class Flat:
        def lookup(self, vgs, **_):
            return {"id": numpy.full(len(vgs), 1e-8)}

    from nickel_sizer.kits import load_kit
    points = probe_tables.draw(load_kit("sg13g2"), device, Flat(), "tt", numpy.random.default_rng(1))
    assert points["vsb"].min() >= 0 and points["vsb"].max() <= top
    assert points["vsb"].max() > top - 0.05
