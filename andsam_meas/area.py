"""Device area of each block from its subcircuit: MOSFET gate and diffusion, MIM plates and poly resistor bodies,
summed through the hierarchy with each instance's multiplier."""

import re

DIFFUSION_UM = 0.29  # source or drain length beside the gate, as the netlists' ad = 0.29 w
PARAMETER = re.compile(r"(\w+)=(\S+)")


class BadNetlist(Exception):
    pass


def subcircuits(text):
    """{name: [(model or subcircuit, {parameter: value})]} of every .subckt in a netlist."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            found[words[1]] = ({key: value for key, value in PARAMETER.findall(line)}, [])
            current = found[words[1]][1]
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            names = [word for word in words[1:] if "=" not in word]
            current.append((names[-1], dict(PARAMETER.findall(line))))
    return found


def number(value, where, scope=None):
    """A parameter's value, where {expression} is taken over the subcircuit's parameters."""
    text = value.strip("{}'")
    try:
        return float(text)
    except ValueError:
        pass
    if scope is not None and re.fullmatch(r"[\w.+\-*/() ]+", text):
        try:
            return float(eval(text, {"__builtins__": {}}, dict(scope)))
        except (NameError, SyntaxError, TypeError, ZeroDivisionError):
            pass
    raise BadNetlist(f"{where}: {value!r} is not a number")


def device(model, parameters, scope):
    """Area of one kit device in square micrometres, as (MIM plate, everything else), or None for a subcircuit of
    the design."""
    get = lambda name: number(parameters.get(name, "nan"), model, scope)  # noqa: E731
    if not model.startswith("sky130_fd_pr__"):
        return None
    if "fet" in model:
        return 0.0, get("w") * (get("l") + 2 * DIFFUSION_UM)
    if "cap_mim" in model:
        return get("w") * get("l"), 0.0
    if "res_" in model:
        # Magic names a fixed-width resistor by its width (res_high_po_0p69 is 0.69 um wide) and gives l alone
        fixed = re.search(r"_(\d+)p(\d+)$", model)
        width = float(f"{fixed[1]}.{fixed[2]}") if fixed and "w" not in parameters else get("w")
        return 0.0, width * get("l")
    raise BadNetlist(f"{model} is a kit device that the estimate does not know")


def areas(text, names):
    """Device area of each named block, in square micrometres, as (MIM plates, everything else)."""
    found, memo = subcircuits(text), {}

    def total(name, given=()):
        if name not in found:
            raise BadNetlist(f"the netlist holds no subcircuit {name}")
        defaults, instances = found[name]
        scope = {key: number(value, name) for key, value in defaults.items()} | dict(given)
        key = (name, tuple(sorted(scope.items())))
        if key not in memo:
            plates, rest = 0.0, 0.0
            for model, parameters in instances:
                count = number(parameters.get("m", parameters.get("mult", "1")), model, scope)
                area = device(model, parameters, scope)
                if area is None:
                    if model not in found:
                        raise BadNetlist(f"{name} places {model}, which is neither a kit device nor in the netlist")
                    passed = {key: number(value, model, scope) for key, value in parameters.items() if key not in ("m", "mult")}
                    area = total(model, tuple(passed.items()))
                if any(part != part for part in area):
                    raise BadNetlist(f"{model} in {name} lacks w or l")
                plates, rest = plates + count * area[0], rest + count * area[1]
            memo[key] = (plates, rest)
        return memo[key]

    return {name: total(name) for name in names}
