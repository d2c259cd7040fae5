# =============================================================================
# test_drivers_post.py : DAC driver scan over the forced conversion
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import drivers_post
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
VREF = 1.2
VREFMID = 0.6
TIME = np.linspace(0, 20e-9, 2001)
HOLD = 4e-9
RELEASE = 15e-9
RESTART = 17e-9
VIN = {"p": 1.4, "n": 0.4}
PORTS = {"set", "bit", "tracking", "out", "vref", "vrefmid", "vdd", "vss"}


def driver_devices():
    """MOSFETs of each driver of sar_core, keyed by (side, bit)."""
    cells = drivers_post.driver_cells((ROOT / "analog" / "sar_core.spice").read_text())
    by_cell = drivers_post.cell_devices(cells)
    return {key: by_cell[cell] for key, cell in cells.items()}


DEVICES = driver_devices()


def driver_table(side, bit, high, plate=None):
    """Quiet driver table: set high until the release, bit high or low, plate where it belongs,
    and the plates of bits 4 to 1 at the input or ground once sample rises again."""
    on = TIME < RELEASE
    level = 0.0 if high else VREF
    if plate is None:
        plate = np.where(on, level, VREFMID)
        if bit in drivers_post.TRACKED_BITS:
            plate = np.where(TIME > RESTART, VIN[side], plate)
        elif bit in drivers_post.GROUNDED_BITS:
            plate = np.where(TIME > RESTART, 0.0, plate)
    table = {"time": TIME,
             f"v(set{bit})": np.where(on, VDD, 0.0),
             f"v(bit{side}{bit})": np.where(on & high, VDD, 0.0),
             f"v(xcore.b{side}{bit})": plate,
             "v(vref)": np.full(TIME.size, VREF), "v(vrefmid)": np.full(TIME.size, VREFMID),
             "v(vdd)": np.full(TIME.size, VDD), "v(xcore.tracking)": np.zeros(TIME.size)}
    inner = {node for _, nodes in DEVICES[side, bit] for node in nodes.values()} - PORTS
    for node in inner:
        table[f"v(xcore.xdrv{side}{bit}.{node})"] = np.zeros(TIME.size)
    return table


def test_tracking_and_grounded_drivers_are_read_from_their_own_cells():
    cells = drivers_post.driver_cells((ROOT / "analog" / "sar_core.spice").read_text())
    assert cells["p", 4] == cells["n", 4] == "dac_driver_track_16"
    assert cells["p", 1] == cells["n", 1] == "dac_driver_ground_2"
    names = {name for name, _ in DEVICES["p", 3]}
    assert {"xgnd", "xpark", "xhn", "xsbp", "xpd"} <= names
    assert "xpark" not in {name for name, _ in DEVICES["n", 8]}
    assert "xsbp" in {name for name, _ in DEVICES["n", 8]}


def test_sar_core_missing_a_driver_fails():
    text = (ROOT / "analog" / "sar_core.spice").read_text()
    short = "\n".join(line for line in text.splitlines() if not line.startswith("xdrvn3 "))
    with pytest.raises(MeasureError):
        drivers_post.driver_cells(short)


def all_tables():
    return {(side, bit): driver_table(side, bit, (side == "p") == (bit % 2 == 0))
            for side in drivers_post.SIDES for bit in drivers_post.BITS}


def test_columns_of_an_instance():
    name = drivers_post.column_name("n", 5)
    assert name("out") == "v(xcore.bn5)"
    assert name("bit") == "v(bitn5)"
    assert name("set") == "v(set5)"
    assert name("ngate") == "v(xcore.xdrvn5.ngate)"
    assert name("vss") is None


def tracking_table(restart=RESTART):
    """sample high from 1 ns to HOLD and again from restart; tracking follows it, trkb is its inverse."""
    sample = np.where(((TIME > 1e-9) & (TIME < HOLD)) | (TIME > restart), VDD, 0.0)
    return {"time": TIME, "v(sample)": sample, "v(xcore.tracking)": sample, "v(xcore.xsampler.trkb)": VDD - sample,
            "v(xcore.vdd_smp)": np.full(TIME.size, VDD), "v(vss)": np.zeros(TIME.size),
            "v(vinp)": np.full(TIME.size, VIN["p"]), "v(vinn)": np.full(TIME.size, VIN["n"])}


def test_levels_of_a_clean_run_pass():
    drivers_post.check_levels(all_tables(), tracking_table(), VDD)


def test_plate_left_at_the_wrong_level_fails():
    tables = all_tables()
    wrong = np.where(TIME < RELEASE, VREFMID, VREFMID)
    tables[("n", 7)] = driver_table("n", 7, False, plate=wrong)
    with pytest.raises(MeasureError):
        drivers_post.check_levels(tables, tracking_table(), VDD)


def test_run_without_a_release_fails():
    tables = all_tables()
    tables[("p", 8)]["v(set8)"] = np.full(TIME.size, VDD)
    with pytest.raises(MeasureError):
        drivers_post.check_levels(tables, tracking_table(), VDD)


def test_plate_not_parked_when_sample_rises_again_fails():
    tables = all_tables()
    late = np.where(TIME < RESTART - 0.1e-9, 0.0, VIN["p"])
    tables[("p", 4)] = driver_table("p", 4, True, plate=late)
    with pytest.raises(MeasureError):
        drivers_post.check_levels(tables, tracking_table(), VDD)


def test_tracked_plate_that_misses_the_input_fails():
    tables = all_tables()
    stuck = np.where(TIME < RELEASE, 0.0, VREFMID)
    tables[("n", 2)] = driver_table("n", 2, False, plate=stuck)
    with pytest.raises(MeasureError):
        drivers_post.check_levels(tables, tracking_table(), VDD)


def test_run_where_sample_does_not_rise_again_fails():
    with pytest.raises(MeasureError):
        drivers_post.check_levels(all_tables(), tracking_table(restart=TIME[-1] + 1e-9), VDD)


def inverter_devices():
    return drivers_post.tracking_devices((ROOT / "analog" / "sampler.spice").read_text())


def test_tracking_inverter_is_read_from_the_sampler():
    assert sorted(name for name, _ in inverter_devices()) == ["xtkin", "xtkip"]


def test_tracking_dip_below_ground_is_caught():
    tracking = tracking_table()
    dip = (TIME > 15e-9) & (TIME < 15.5e-9)
    tracking["v(xcore.tracking)"] = np.where(dip, -0.16, tracking["v(xcore.tracking)"])
    worst, where = drivers_post.worst_terminal_voltage(tracking, inverter_devices(), drivers_post.tracking_column)
    assert worst == pytest.approx(VDD + 0.16)
    assert where.startswith("xtkip")


def test_sampler_without_its_tracking_inverter_fails():
    text = (ROOT / "analog" / "sampler.spice").read_text()
    short = "\n".join(line for line in text.splitlines() if not line.startswith("xtkin "))
    with pytest.raises(MeasureError):
        drivers_post.tracking_devices(short)


def kicked(tables, side, bit, peak):
    """A 1 ns kick of ngate to peak in one driver."""
    ngate = np.where((TIME > 5e-9) & (TIME < 6e-9), peak, 0.0)
    tables[(side, bit)][f"v(xcore.xdrv{side}{bit}.ngate)"] = ngate
    return tables


def test_fifty_millivolts_over_the_limit_is_caught():
    tables = kicked(all_tables(), "p", 3, 2.0)
    worst, where = drivers_post.worst_driver(tables, driver_devices())
    assert worst == pytest.approx(2.0)
    assert worst > 1.95
    assert where.startswith("xdrvp3.")


@pytest.mark.parametrize("first, second, expected", [
    (1.85, 1.90, "xdrvn6."),
    (1.90, 1.85, "xdrvp6."),
])
def test_worst_driver_in_either_order(first, second, expected):
    tables = kicked(kicked(all_tables(), "p", 6, first), "n", 6, second)
    worst, where = drivers_post.worst_driver(tables, driver_devices())
    assert worst == pytest.approx(1.90)
    assert where.startswith(expected)


def test_missing_inner_node_fails():
    tables = all_tables()
    del tables[("n", 0)]["v(xcore.xdrvn0.gnm)"]
    with pytest.raises(MeasureError):
        drivers_post.worst_driver(tables, driver_devices())


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        drivers_post.main(tmp_path)


def power_table(idle_amps=1e-6, pulse_amps=100e-6, pin_amps=50e-6):
    """Strap current idle with one 1 ns pulse; set8 takes charge in for 1 ns and gives it back."""
    time = np.linspace(0, 20e-9, 20001)
    pulse = (time >= 12e-9) & (time < 13e-9)
    table = {"time": time, "v(vdd)": np.full(time.size, VDD),
             "@r.xcore.rvdd_drv[i]": idle_amps + np.where(pulse, pulse_amps, 0.0),
             "i(vlogic)": np.zeros(time.size)}
    for pin in drivers_post.PINS:
        table[f"i(vp{pin})"] = np.zeros(time.size)
    table["i(vpset8)"] = np.where(pulse, pin_amps, 0.0) - np.where((time >= 15e-9) & (time < 16e-9), pin_amps, 0.0)
    return table


def test_power_is_idle_plus_one_conversion_a_sample():
    power = drivers_post.conversion_power(power_table(), HOLD, 5e6)
    assert power["drivers"] == pytest.approx(VDD * 1e-6 + VDD * 100e-6 * 1e-9 * 5e6, rel=1e-3)


def test_only_charge_into_a_pin_counts():
    power = drivers_post.conversion_power(power_table(), HOLD, 5e6)
    assert power["pins"] == pytest.approx(VDD * 50e-6 * 1e-9 * 5e6, rel=1e-3)
    assert power["cells"] == pytest.approx(0.0)


def test_power_table_without_a_pin_current_fails():
    table = power_table()
    del table["i(vpbitn0)"]
    with pytest.raises(MeasureError):
        drivers_post.conversion_power(table, HOLD, 5e6)


def test_energy_before_the_hold_is_not_counted_again():
    early = drivers_post.conversion_power(power_table(), 14e-9, 5e6)
    assert early["drivers"] == pytest.approx(VDD * 1e-6, rel=1e-3)
