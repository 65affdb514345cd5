"""Figure of the startup bench: the high-range gain at f0 after power-up."""

from . import cli, passband, table


def measure(folder):
    data = table.read(folder / "startup.dat")
    time = table.scale(data, "time")
    frequency = table.constant(data, "tone_hz")
    start, periods = passband.settled_window(time, data["v(gate)"], frequency)
    return {"gain_db": passband.gain_db(time, data["i(vload)"], data["i(vmixer)"], frequency, start, periods)}


if __name__ == "__main__":
    cli.main("measure.startup", lambda: measure(cli.run_folder()))
