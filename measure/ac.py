"""Figures of the ac bench: f0, Q and centre gain in both ranges, and their f0 ratio."""

from . import cli, response, table


def measure(folder):
    figures = {}
    centres = {}
    for band in ("hi", "lo"):
        data = table.read(folder / f"ac_{band}.dat")
        centres[band] = response.centre(table.scale(data, "frequency"), data["i(vload)"])
        figures[f"f0_{band}_mhz"] = centres[band].f0 / 1e6
        figures[f"q_{band}"] = centres[band].q
        figures[f"gain_{band}_db"] = centres[band].gain_db
    figures["f0_ratio"] = centres["hi"].f0 / centres["lo"].f0
    return figures


if __name__ == "__main__":
    cli.main("measure.ac", lambda: measure(cli.run_folder()))
