"""Full-scale current, code error, stack margins and driver figures of the function bench."""

import os

import numpy as np

from measure import MeasureError, code_errors, edge_times, read_table, run, sample_codes, worst

CODES = [0x00, 0xFF, 0x00, 0x0F, 0xF0, 0x55, 0xAA, 0x7F, 0x80, 0x33, 0xCC, 0xFF]
FIRST_VALID = 350e-9   # output of the first code, one clock after it is presented
PERIOD = 100e-9
GUARD = 2e-9           # stop sampling before the next switching edge
WINDOW = 10e-9
CELLS = range(19)
STACK_TIMES = {0x00: 440e-9, 0xFF: 540e-9}   # settled inside the first 00 and FF codes
MARGIN = 0.1           # required V_DS above V_ov
PROBE_CELL = 11        # thermometer cell T[7]: on at 80, off at 7F and 33
ON_EDGE = 1150e-9      # falling edge that moves 7F to 80
OFF_EDGE = 1250e-9     # falling edge that moves 80 to 33
DATA_EDGE = 1100e-9    # rising edge that loads 80 into the register
BIAS = ["replica_casc", "replica", "nic_in", "nic_out", "pic_in", "pic_vbc", "pic_vov", "vov_diode", "follower",
        "nic_sink", "vbc_replica", "nis_in", "nis_shift", "swl_replica", "nis_sink"]   # every device of bias_casc


def at(table, name, time):
    return float(np.interp(time, table["time"], table[name]))


def crossing(time, value, level, start, stop, falling):
    """First crossing of `level` in the given direction inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    found = edge_times(time[inside], value[inside], level, falling)
    if found.size == 0:
        raise MeasureError(f"no crossing of {level:.3g} between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(found[0])


def output_figures(folder):
    table = read_table(os.path.join(folder, "function.txt"), ["time", "i(vrp)", "i(vrn)"])
    ends = [FIRST_VALID + (k + 1) * PERIOD - GUARD for k in range(len(CODES))]
    positive = sample_codes(table["time"], table["i(vrp)"], ends, WINDOW)
    negative = sample_codes(table["time"], table["i(vrn)"], ends, WINDOW)
    errors, zero, full, _ = code_errors(positive, CODES)
    total = positive + negative
    return {
        "i_fs_ua": full * 1e6,
        "i_zs_ua": zero * 1e6,
        "code_err_lsb": abs(worst(errors)),
        "i_total_spread_ua": (total.max() - total.min()) * 1e6,
    }


def stack_figures(folder):
    columns = ["time", "v(xdut.vbn)", "v(xdut.vbc)", "vth_unit", "vth_casc"]
    columns += [f"v(xdut.xarray.c{k})" for k in CELLS] + [f"v(xdut.xarray.unit_drain{k})" for k in CELLS]
    table = read_table(os.path.join(folder, "function_stack.txt"), columns)
    unit, cascode = [], []
    for time in STACK_TIMES.values():
        overdrive = at(table, "v(xdut.vbn)", time) - at(table, "vth_unit", time)
        gate = at(table, "v(xdut.vbc)", time)
        threshold = at(table, "vth_casc", time)
        for k in CELLS:
            drain = at(table, f"v(xdut.xarray.unit_drain{k})", time)
            cell = at(table, f"v(xdut.xarray.c{k})", time)
            unit.append(drain - overdrive - MARGIN)
            cascode.append(cell - (gate - threshold) - MARGIN)
    return {"vds_unit_margin_v": min(unit), "vds_casc_margin_v": min(cascode),
            "vov_unit_v": at(table, "v(xdut.vbn)", STACK_TIMES[0xFF]) - at(table, "vth_unit", STACK_TIMES[0xFF])}


def driver_figures(folder):
    stack = read_table(os.path.join(folder, "function_stack.txt"),
                       ["time"] + [f"v(xdut.xarray.c{k})" for k in CELLS])
    columns = ["time", "v(clk)", "v(xdut.vswl)", "v(xdut.xbank.xcell11.clk_b)", "v(xdut.xbank.xcell11.master_q)"]
    columns += [f"v(xdut.gp{k})" for k in CELLS] + [f"v(xdut.gn{k})" for k in CELLS]
    table = read_table(os.path.join(folder, "function_driver.txt"), columns)
    time = table["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # off switch: OUTP side at code 00, OUTN side at code FF
    off = []
    for code, sample in STACK_TIMES.items():
        side = "gp" if code == 0x00 else "gn"
        for k in CELLS:
            off.append(at(table, f"v(xdut.{side}{k})", sample) - at(stack, f"v(xdut.xarray.c{k})", sample))

    # gate crossing and delay from the CLK pin
    gate_p = table[f"v(xdut.gp{PROBE_CELL})"]
    gate_n = table[f"v(xdut.gn{PROBE_CELL})"]
    difference = gate_p - gate_n
    figures = {}
    delays = []
    for name, edge, falling in (("on", ON_EDGE, False), ("off", OFF_EDGE, True)):
        clock = crossing(time, table["v(clk)"], vdd / 2, edge - 5e-9, edge + 5e-9, falling=True)
        cross = crossing(time, difference, 0.0, clock, clock + 20e-9, falling=falling)
        figures[f"gate_cross_{name}_v"] = float(np.interp(cross, time, gate_p))
        delays.append(cross - clock)
    figures["driver_delay_ns"] = max(delays) * 1e9

    # register data reaching the master against the slave closing
    closed = crossing(time, table["v(xdut.xbank.xcell11.clk_b)"], vdd / 2, DATA_EDGE - 5e-9, DATA_EDGE + 10e-9,
                      falling=True)
    arrived = crossing(time, table["v(xdut.xbank.xcell11.master_q)"], vdd / 2, DATA_EDGE - 5e-9, DATA_EDGE + 20e-9,
                       falling=False)
    figures["hold_margin_ns"] = (arrived - closed) * 1e9
    figures["off_vgs_max_v"] = max(off)
    figures["vswl_v"] = at(table, "v(xdut.vswl)", STACK_TIMES[0xFF])
    return figures


def bias_figures(folder):
    """Least V_DS - V_dsat over the bias devices at both stack times, with the device that sets it,
    and the on switch's V_GS - V_th at code FF."""
    columns = ["time", "switch_vov"] + [f"bias_{name}" for name in BIAS]
    table = read_table(os.path.join(folder, "function_bias.txt"), columns)
    least = {name: min(at(table, f"bias_{name}", time) for time in STACK_TIMES.values()) for name in BIAS}
    device = min(least, key=least.get)
    return {"bias_vds_margin_v": least[device],
            "switch_vov_v": at(table, "switch_vov", STACK_TIMES[0xFF])}, device


def main():
    folder = os.environ["SIGNOFF_DIR"]
    figures = output_figures(folder)
    figures.update(stack_figures(folder))
    figures.update(driver_figures(folder))
    bias, device = bias_figures(folder)
    figures.update(bias)
    print(f"bias_vds_margin_device: {device.upper()}")
    return figures


if __name__ == "__main__":
    run(main)
