import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise NetlistError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def is_mos(line):
    fields = line.split()
    return len(fields) > 5 and fields[0].upper().startswith("X") and fields[5] in MOS_MODELS


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"can't read the parameter {item!r} of {name}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    if "ng" in params and params["ng"] != "1":
        raise NetlistError(f"{name} is already a multi-finger device (ng={params['ng']})")
    return {"name": name, "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": model, "params": params}


def merge(lines):
    """Fingers in parallel (same model, gate, bulk, width, length and diffusion nets
    in either order) become one instance at the first finger's place, with the
    widths and junction areas summed and ng set to the finger count."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped.upper().startswith("X"):
            order.append(("line", line))
            continue
        device = parse_mos(stripped)
        if device is None:
            order.append(("line", line))
            continue
        params = device["params"]
        key = (device["model"], device["gate"], device["bulk"], params["w"], params["l"],
               params.get("pre_layout"), frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append(device)

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        sums = {key: 0.0 for key in AREAS}
        for finger in fingers:
            # a finger drawn the other way round has its drain on the first's source
            swapped = finger["drain"] != first["drain"]
            for key in AREAS:
                own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
                sums[key] += value(finger["params"].get(own, "0"))
        width = value(first["params"]["w"]) * len(fingers)
        parts = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"],
                 first["model"], f"w={width * 1e6:.6g}u", f"l={first['params']['l']}",
                 f"ng={len(fingers)}",
                 f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
                 f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u"]
        if "pre_layout" in first["params"]:
            parts.append(f"pre_layout={first['params']['pre_layout']}")
        merged.append(" ".join(parts))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the MOS fingers of a Magic extraction into one multi-finger instance each.")
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.source} holds no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    fingers = sum(1 for line in lines if is_mos(line))
    devices = sum(1 for line in merged if is_mos(line))
    with open(args.target, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {args.source}: "
                     f"{fingers} MOS fingers merged into {devices} instances\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{fingers} MOS fingers merged into {devices} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
