# Self-test report parsing

import math
import re
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")

# KLayout rules that judge a whole filled chip, not a block
DENSITY_WORDS = ("density", "coverage ratio")


class ReportError(Exception):
    pass


def parse_summary(text):
    """Return the fields of the one SUMMARY line of a testbench log."""
    lines = [line for line in text.splitlines() if line.startswith("SUMMARY ")]
    if len(lines) != 1:
        raise ReportError(f"expected one SUMMARY line, found {len(lines)}")
    fields = {}
    for token in lines[0].split()[1:]:
        key, separator, value = token.partition("=")
        if not separator or not key or not value or key in fields:
            raise ReportError(f"garbled SUMMARY field {token!r}")
        fields[key] = value
    for key, value in fields.items():
        if key == "case":
            continue
        if not re.fullmatch(r"\d+", value):
            raise ReportError(f"SUMMARY field {key}={value!r} is not a count")
        fields[key] = int(value)
    return fields


def march_misses(summary, expect_fail, expect_address, operations):
    """List why a March C- case missed its expected outcome."""
    required = ("done", "fail", "fail_addr", "operations", "errors", "unknown")
    missing = [key for key in required if key not in summary]
    if missing:
        raise ReportError(f"SUMMARY lacks {', '.join(missing)}")
    misses = []
    if summary["errors"]:
        misses.append(f"{summary['errors']} testbench errors")
    if summary["done"] != 1:
        misses.append("DONE not raised")
    if summary["fail"] != int(expect_fail):
        misses.append(f"FAIL={summary['fail']}, expected {int(expect_fail)}")
    if expect_fail and summary["fail_addr"] != expect_address:
        misses.append(f"FAIL_ADDR={summary['fail_addr']}, expected {expect_address}")
    if summary["operations"] != operations:
        misses.append(f"{summary['operations']} operations, expected {operations}")
    return misses


def reset_misses(summary):
    """List why the reset test failed."""
    for key in ("checks", "unknown", "errors"):
        if key not in summary:
            raise ReportError(f"reset SUMMARY lacks {key}")
    if summary["checks"] == 0:
        raise ReportError("reset test made no checks")
    misses = []
    if summary["errors"]:
        misses.append(f"{summary['errors']} reset errors")
    return misses


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"slack {text!r} is not finite")
    return value


def parse_flow_report(text):
    """Read the slack of each corner and the physical counts from report.tcl."""
    slack = {}
    physical = None
    for line in text.splitlines():
        if not line.startswith("rhovell_bist_report "):
            continue
        corner = re.fullmatch(
            r"rhovell_bist_report scene=(\w+) setup_ns=(\S+) hold_ns=(\S+)", line.strip())
        counts = re.fullmatch(
            r"rhovell_bist_report antenna_nets=(\d+) unrouted=(\d+) placement=(\d+)", line.strip())
        if corner:
            name = corner.group(1)
            if name in slack:
                raise ReportError(f"corner {name} reported twice")
            try:
                slack[name] = (_number(corner.group(2)), _number(corner.group(3)))
            except ValueError as error:
                raise ReportError(f"garbled slack line {line!r}") from error
        elif counts:
            if physical is not None:
                raise ReportError("physical counts reported twice")
            physical = {
                "antenna_nets": int(counts.group(1)),
                "unrouted": int(counts.group(2)),
                "placement": int(counts.group(3)),
            }
        else:
            raise ReportError(f"garbled report line {line!r}")
    missing = [name for name in CORNERS if name not in slack]
    if missing:
        raise ReportError(f"no slack for corner {', '.join(missing)}")
    if physical is None:
        raise ReportError("no physical counts in the report")
    return slack, physical


def worst_slack(slack, kind):
    """Worst setup or hold slack over the slow and fast corners."""
    index = {"setup": 0, "hold": 1}[kind]
    missing = [name for name in CORNERS if name not in slack]
    if missing:
        raise ReportError(f"no {kind} slack for corner {', '.join(missing)}")
    return min(slack[name][index] for name in CORNERS)


def count_route_drc(text):
    """Count the markers in the detailed router's DRC report."""
    markers = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if markers == 0 and text.strip():
        raise ReportError("detailed-route DRC report has text but no markers")
    return markers


def count_klayout_drc(text):
    """Count KLayout DRC markers, keeping density rules apart.

    Returns the block's own count and a dictionary of the density rules
    that were set aside with their marker counts.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable KLayout report: {error}") from error
    if root.tag != "report-database":
        raise ReportError("not a KLayout report database")
    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""
    items = root.find("items")
    if items is None:
        raise ReportError("KLayout report has no items section")

    counted = 0
    density = {}
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in descriptions:
            raise ReportError(f"marker of unknown rule {name!r}")
        multiplicity = item.findtext("multiplicity")
        markers = int(multiplicity) if multiplicity and multiplicity.strip().isdigit() else 1
        if any(word in descriptions[name].lower() for word in DENSITY_WORDS):
            density[name] = density.get(name, 0) + markers
        else:
            counted += markers
    return counted, density
