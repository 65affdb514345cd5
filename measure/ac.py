"""Figures of the ac bench: f0, Q and centre gain in both ranges, their f0 ratio, and each stopband at 10 f0."""

from . import cli, response, table

# The stopband is read at this multiple of each range's own f0.
STOPBAND_MULTIPLE = 10


def measure(folder):
    figures = {}
    centres = {}
    for band in ("hi", "lo"):
        data = table.read(folder / f"ac_{band}.dat")
        centres[band] = response.centre(table.scale(data, "frequency"), data["i(vload)"])
        figures[f"f0_{band}_mhz"] = centres[band].f0 / 1e6
        figures[f"q_{band}"] = centres[band].q
        figures[f"gain_{band}_db"] = centres[band].gain_db

        # response at 10 f0 against the centre, and against the ideal biquad of the same f0 and Q
        far = STOPBAND_MULTIPLE * centres[band].f0
        stop = response.level_db(table.scale(data, "frequency"), data["i(vload)"], centres[band], far)
        figures[f"stop_{band}_db"] = stop
        figures[f"stop_{band}_err_db"] = stop - response.ideal_level_db(centres[band], far)
    figures["f0_ratio"] = centres["hi"].f0 / centres["lo"].f0
    return figures


if __name__ == "__main__":
    cli.main("measure.ac", lambda: measure(cli.run_folder()))
