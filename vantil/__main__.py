"""Command line of the library."""

import sys


def main():
    commands = ("build", "tables", "size", "schematic", "mc", "mc_alone", "noise_bench", "runtime", "leakage", "extraction", "ripple")
    if len(sys.argv) < 2 or sys.argv[1] not in commands:
        print(f"usage: python -m vantil {{{'|'.join(commands)}}} [CELL ...]", file=sys.stderr)
        return 2
    if sys.argv[1] == "build":
        from .build import main as build_main
        return build_main(sys.argv[2:])
    if sys.argv[1] == "tables":
        from .sizing.tables import main as tables_main
        return tables_main(sys.argv[2:])
    if sys.argv[1] == "size":
        from .sizing.csa import main as size_main
        return size_main(sys.argv[2:])
    if sys.argv[1] == "schematic":
        from .schematic import main as schematic_main
        return schematic_main(sys.argv[2:])
    if sys.argv[1] == "mc":
        from .mc import main as mc_main
        return mc_main(sys.argv[2:])
    if sys.argv[1] == "mc_alone":
        from .mc_alone import main as alone_main
        return alone_main(sys.argv[2:])
    if sys.argv[1] == "noise_bench":
        from .noise_bench import main as noise_main
        return noise_main(sys.argv[2:])
    if sys.argv[1] == "runtime":
        from .runtime import main as runtime_main
        return runtime_main(sys.argv[2:])
    if sys.argv[1] == "leakage":
        from .leakage import main as leakage_main
        return leakage_main(sys.argv[2:])
    if sys.argv[1] == "extraction":
        from .extraction import main as extraction_main
        return extraction_main(sys.argv[2:])
    if sys.argv[1] == "ripple":
        from .coupling import main as ripple_main
        return ripple_main(sys.argv[2:])
    return 2


sys.exit(main())
