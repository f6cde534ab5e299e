import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="suction-gain")
    steps = parser.add_subparsers(dest="step", required=True)
    layout = steps.add_parser("layout", help="draw the pair cells and write their schematics")
    layout.add_argument("--out", default="build")
    rings = steps.add_parser("check-rings", help="guard-ring check on drawn layouts")
    rings.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    if args.step == "layout":
        from .layout import cells
        for name in cells.build(args.out):
            print(f"layout: {args.out}/gds/{name}.gds")
        return 0
    from .checks import guard_rings
    return guard_rings.main(args.gds)


if __name__ == "__main__":
    sys.exit(main())
