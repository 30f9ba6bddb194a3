# bhips command line
import argparse
import sys

from bhips import cells, measure


def layout_command(arguments):
    cells.write_views(arguments.sizes, arguments.build)
    return 0


def measure_command(arguments):
    rows = measure.measure_cells(arguments.build, arguments.corner)
    print(f"{'cell':<16}{'view':<12}{'figure':<10}{'value':>10}")
    for row in rows:
        print(f"{row['cell']:<16}{row['view']:<12}{row['figure']:<10}{row['value']:>10.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bhips", description="Sizes, draws and proves a three-level power stage on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    layout = commands.add_parser("layout", help="write cell plans and schematics")
    layout.add_argument("--sizes", default="tests/cases/first_cells.toml", help="sizes of the cells")
    layout.add_argument("--build", default="build", help="build folder")
    layout.set_defaults(run=layout_command)
    measuring = commands.add_parser("measure", help="simulate the drawn cells, schematic and extracted")
    measuring.add_argument("--build", default="build", help="build folder")
    measuring.add_argument("--corner", default="tt", help="corner of the specification")
    measuring.set_defaults(run=measure_command)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (cells.SizeError, measure.MeasureError) as error:
        print(f"bhips: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
