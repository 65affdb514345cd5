"""Figures of the tone bench: the gain at f0 of each range, and the worse of their errors."""

from . import cli, passband, table


def measure(folder):
    data = table.read(folder / "tone.dat")
    time = table.scale(data, "time")
    figures = {}
    for band in ("hi", "lo"):
        frequency = table.constant(data, f"tone_{band}_hz")
        start, periods = passband.settled_window(time, data[f"v(gate_{band})"], frequency)
        figures[f"gain_{band}_db"] = passband.gain_db(time, data["i(vload)"], data["i(vmixer)"], frequency, start, periods)
    figures["pass_err_db"] = passband.worst_error_db([figures["gain_hi_db"], figures["gain_lo_db"]])
    return figures


if __name__ == "__main__":
    cli.main("measure.tone", lambda: measure(cli.run_folder()))
