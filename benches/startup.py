"""Start-up bench: run benches/startup.sp on the sign-off netlist, then read its figures"""

import os
import resource
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import startup_post  # noqa: E402
from tools import openloop, pumpbench  # noqa: E402
from tools.measure import _figure  # noqa: E402

DECK = "benches/startup.sp"


def main():
    folder = pumpbench.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist_path:
        raise pumpbench.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(os.path.join(ROOT, DECK)) as handle:
        template = handle.read()
    with open(netlist_path) as handle:
        netlist = handle.read()

    # the deck with the corner's header and the sign-off netlist, run again with a
    # shorter step cap if ngspice stops it
    text = openloop.deck_text(template, header, netlist_path, netlist, ROOT, {})
    reruns = pumpbench.run_deck(folder, "startup", text)

    lines = startup_post.figure_lines() + [_figure("reruns", reruns)]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(_figure("cpu_s", usage.ru_utime + usage.ru_stime))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
