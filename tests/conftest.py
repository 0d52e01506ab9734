"""Shared test helpers"""


def parse_figures(output):
    """{name: value} from the 'name = number' lines a measurement prints."""
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values
