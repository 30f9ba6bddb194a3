# bhips command line
import argparse
import sys

from bhips import cells, measure
from bhips.errors import BhipsError


def layout_command(arguments):
    cells.write_views(arguments.sizes, arguments.build)
    if arguments.sizes.endswith(".json"):
        from bhips import driver
        driver.write_views(arguments.sizes, arguments.build)
        from bhips import decoupling, divider, precharge
        divider.write_views(arguments.sizes, arguments.build)
        precharge.write_views(arguments.sizes, arguments.build)
        decoupling.write_views(arguments.sizes, arguments.build)
        from bhips import stage
        stage.write_views(arguments.sizes, arguments.build)
    return 0


def measure_command(arguments):
    rows = measure.measure_cells(arguments.build, arguments.corner)
    print(f"{'cell':<16}{'view':<12}{'figure':<10}{'value':>10}")
    for row in rows:
        print(f"{row['cell']:<16}{row['view']:<12}{row['figure']:<10}{row['value']:>10.4g}")
    return 0


def measure_cf_command(arguments):
    measure.write_flying_data(arguments.build, arguments.out, arguments.sizes)
    return 0


def char_command(arguments):
    from bhips import characterise
    return characterise.run(arguments)


def size_command(arguments):
    from bhips import sizing
    return sizing.run(arguments)


def bench_command(arguments):
    from bhips import driver_bench
    return driver_bench.run(arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bhips", description="Sizes, draws and proves a three-level power stage on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    # device data
    characterising = commands.add_parser("char", help="measure the kit's devices per micron in ngspice at every corner")
    characterising.add_argument("--limits", default="signoff/bhips.limits.toml", help="specification that names the corners")
    characterising.add_argument("--out", default="data/sg13g2_devices.json", help="device data to write")
    characterising.add_argument("--build", default="build", help="build folder for the ngspice runs")
    characterising.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side, one thread each")
    characterising.set_defaults(run=char_command)

    # stage sizing
    sizing = commands.add_parser("size", help="size the stage from a specification")
    sizing.add_argument("block", choices=["stage"], help="block to size")
    sizing.add_argument("--spec", default="tests/cases/pa_driver.toml", help="specification file")
    sizing.add_argument("--devices", default="data/sg13g2_devices.json", help="device data")
    sizing.add_argument("--out", default="build/stage.json", help="sizes to write")
    sizing.add_argument("--thesis-example", action="store_true", help="recompute the minimum C_F of the thesis's example and stop")
    sizing.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE", dest="changes",
                        help="change one key of the specification for this run, the value in TOML (a study; repeat for more)")
    sizing.add_argument("--point", help="evaluate this design point (TOML: f_sw, C_F, L, widths) in place of the optimiser's choice")
    sizing.add_argument("--capacitor", help="the drawn C_F's measured junction (data/sg13g2_cf.json of make measure) in place of the device data's well figures")
    sizing.set_defaults(run=size_command)

    # cell views
    layout = commands.add_parser("layout", help="write cell plans and schematics")
    layout.add_argument("--sizes", default="build/stage.json", help="sizes of the cells, build/stage.json or a TOML file")
    layout.add_argument("--build", default="build", help="build folder")
    layout.set_defaults(run=layout_command)

    # cell measurements
    measuring = commands.add_parser("measure", help="simulate the drawn cells, schematic and extracted")
    measuring.add_argument("--build", default="build", help="build folder")
    measuring.add_argument("--corner", default="tt", help="corner of the specification")
    measuring.set_defaults(run=measure_command)

    # flying capacitor with MOS capacitors, for the sizing
    flying = commands.add_parser("measure-cf", help="measure C_F and its junction fraction on the extracted bhips_cf at every corner")
    flying.add_argument("--build", default="build/cf/build", help="build folder of bhips_cf alone (make gds-cf, make extract-cf)")
    flying.add_argument("--sizes", default="tests/cases/cf_mos_point.toml", help="sizes file the cell was drawn from, named in the data")
    flying.add_argument("--out", default="data/sg13g2_cf.json", help="data to write")
    flying.set_defaults(run=measure_cf_command)

    # benches
    benching = commands.add_parser("bench", help="run a design bench in ngspice")
    benching.add_argument("block", choices=["driver"], help="bench to run")
    benching.add_argument("--stage", default="build/stage.json", help="sizes and operating edges")
    benching.add_argument("--spec", default="tests/cases/pa_driver.toml", help="specification file")
    benching.add_argument("--corner", default="tt", help="corner of the specification, or all")
    benching.add_argument("--vout", type=float, help="output voltage; every output of the specification when left out")
    benching.add_argument("--driver", help="driver netlist; build/extracted or build/spice bhips_driver.spice when left out")
    benching.add_argument("--build", default="build", help="build folder")
    benching.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side, one thread each")
    benching.add_argument("--sweep", action="store_true", help="sweep the detector scale at every corner at 1.2 V")
    benching.add_argument("--view", choices=["extracted", "schematic"], default="extracted", help="cell netlists, extracted where signoff has extracted them, or the schematics")
    benching.add_argument("--decoupling-nf", type=float, help="on-chip decoupling from VDD to VSS, a bench element; the specification's board value when left out")
    benching.set_defaults(run=bench_command)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except BhipsError as error:
        print(f"bhips: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
