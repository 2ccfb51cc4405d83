def subcircuit_lines(text, name="hv_pump", error=ValueError):
    """Lines of a subcircuit, continuation lines joined. A netlist without it
    raises the caller's error."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside, found = True, True
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words:
            lines.append(line)
    if not found:
        raise error(f"the netlist has no subcircuit {name}")
    return lines
