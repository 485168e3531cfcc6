import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter


def read(path):
    root = ElementTree.parse(path).getroot()
    if root.tag != "report-database" or root.find("categories") is None:
        raise ValueError(f"{path}: not a KLayout report database")
    items = []
    for item in root.iter("item"):
        rule = item.findtext("category", "").strip("'")
        values = [value.text or "" for value in item.iter("value")]
        polygon = next((value for value in values if value.startswith("polygon")), "")
        ratios = {}
        for value in values:
            found = re.match(r"\[#(\w+)\] float: (\S+)", value)
            if found:
                ratios[found[1]] = float(found[2])
        items.append((rule, polygon, ratios))
    return items


def worst_ratio(ratios):
    return max((value for name, value in ratios.items() if name.startswith("sum_m1") or name == "m1_ratio"), default=0.0)


def main(paths):
    status = 0
    for path in paths:
        try:
            items = read(path)
        except (OSError, ValueError, ElementTree.ParseError) as error:
            print(f"antenna: {path}: unreadable report ({error})")
            status = 1
            continue
        if not items:
            print(f"antenna: {path}: clean")
            continue
        status = 1
        print(f"antenna: {path}: {len(items)} violations")
        for rule, count in sorted(Counter(rule for rule, _, _ in items).items()):
            print(f"  {rule}: {count}")
        gates = {}
        for rule, polygon, ratios in items:
            gates[polygon] = max(gates.get(polygon, 0.0), worst_ratio(ratios))
        for polygon, ratio in sorted(gates.items(), key=lambda gate: -gate[1]):
            box = re.findall(r"(-?[\d.]+),(-?[\d.]+)", polygon)
            xs = [float(x) for x, _ in box]
            ys = [float(y) for _, y in box]
            where = f"x {min(xs):.2f} to {max(xs):.2f}, y {min(ys):.2f} to {max(ys):.2f}" if box else polygon
            print(f"  gate at {where}: ratio {ratio:.0f}")
    return status


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: antenna_report.py REPORT.lyrdb ...")
    sys.exit(main(sys.argv[1:]))
