# Kit antenna and density decks on the core

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

USAGE = "usage: python3 layout/kit_deck.py antenna|density GDS FOLDER"
CELL = "cosqef_core"
DECKS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"

DENSITY_LINE = re.compile(r"(\w+)\s+Density % =\s*([0-9.]+)%\s+\[(.*)\]")
LIMIT = re.compile(r"(Min|Max) = ([0-9.]+)%")


class DeckError(Exception):
    pass


def run_deck(name, gds, folder):
    """Run one of the kit's decks on the core, on one thread; return its report and log."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    deck = os.path.join(root, DECKS, f"{name}.drc")
    for path in (deck, gds):
        if not os.path.isfile(path):
            raise DeckError(f"{path} is missing")
    os.makedirs(folder, exist_ok=True)
    report = os.path.abspath(os.path.join(folder, f"{CELL}_{name}.lyrdb"))
    log = os.path.abspath(os.path.join(folder, f"{CELL}_{name}.log"))

    # Remove the last run's files first, because KLayout exits 0 even when the deck
    # stops or cannot write its report.
    for path in (report, log):
        if os.path.exists(path):
            os.remove(path)
    command = ["klayout", "-b", "-r", deck, "-rd", f"input={os.path.abspath(gds)}", "-rd", f"topcell={CELL}",
               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "threads=1", "-rd", "run_mode=deep"]
    print(f"running the kit's {name} deck on {gds}")
    with open(os.path.join(folder, f"{CELL}_{name}.stdout"), "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DeckError(f"klayout exited {result.returncode} (see {folder})")
    return report, log


def read_report(path):
    """Rules and violations of a KLayout report database: (rules, [(rule, texts)])."""
    if not os.path.isfile(path):
        raise DeckError(f"no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"unparsed report {path}: {error}") from None
    if root.tag != "report-database" or root.findtext("top-cell") != CELL:
        raise DeckError(f"{path} is not a report on {CELL}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise DeckError(f"{path} has no categories or items")
    rules = [category.findtext("name") for category in categories.findall("category")]
    if not rules or None in rules:
        raise DeckError(f"{path} names no rules")
    violations = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise DeckError(f"{path} holds an item of unknown rule {rule!r}")
        texts = [value.text[6:].strip("'") for value in item.iter("value")
                 if value.text and value.text.startswith("text: ")]
        violations.append((rule, texts))
    return rules, violations


def read_density(path):
    """Each layer's density and limits from the deck's log: {layer: (percent, min, max)}."""
    if not os.path.isfile(path):
        raise DeckError(f"no log {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            if "Density %" not in line:
                continue
            match = DENSITY_LINE.search(line)
            limits = dict(LIMIT.findall(match.group(3))) if match else {}
            if not match or not limits:
                raise DeckError(f"unparsed density line {line.strip()!r}")
            low = float(limits["Min"]) if "Min" in limits else None
            high = float(limits["Max"]) if "Max" in limits else None
            figures[match.group(1)] = (float(match.group(2)), low, high)
    if not figures:
        raise DeckError(f"{path} reports no density")
    return figures


def print_rule_counts(rules, violations):
    for rule in rules:
        count = sum(1 for name, _ in violations if name == rule)
        if count:
            print(f"  {rule}: {count}")


def antenna(report):
    """Print the antenna violations; return the exit status."""
    rules, violations = read_report(report)
    print_rule_counts(rules, violations)
    print(f"antenna: {len(violations)} violations over {len(rules)} rules")
    return 1 if violations else 0


def density(report, log):
    """Print each layer's density against its limits; return the exit status."""
    figures = read_density(log)
    rules, violations = read_report(report)

    # print the figures
    misses = 0
    print(f"  {'layer':10s} {'density':>8s} {'min':>6s} {'max':>6s}")
    for layer, (percent, low, high) in figures.items():
        miss = (low is not None and percent < low) or (high is not None and percent > high)
        misses += miss
        text_low = f"{low:.1f}" if low is not None else "-"
        text_high = f"{high:.1f}" if high is not None else "-"
        print(f"  {layer:10s} {percent:7.2f}% {text_low:>6s} {text_high:>6s}  {'miss' if miss else 'met'}")

    # check the log against the report
    whole = sum(1 for _, texts in violations if texts and texts[0] == "Global Density Violation")
    if whole != misses:
        raise DeckError(f"the log shows {misses} layers off their limits, the report {whole}")
    print_rule_counts(rules, violations)
    print(f"density: {misses} layers off their limits, {len(violations)} violations over {len(rules)} rules")
    return 1 if violations else 0


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("antenna", "density"):
        sys.exit(USAGE)
    name, gds, folder = sys.argv[1:]
    try:
        report, log = run_deck(name, gds, folder)
        status = antenna(report) if name == "antenna" else density(report, log)
    except DeckError as error:
        print(f"{name}: {error}")
        sys.exit(2)
    sys.exit(status)


if __name__ == "__main__":
    main()
