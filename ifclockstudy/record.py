from . import cells, corners, measure

NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9


def table2(index_1, index_2, values, variables, scale):
    return dict(variables=list(variables), index_1=[round(x * NS, 9) for x in index_1],
                index_2=[round(y * scale[1], 9) for y in index_2],
                values=[[v * scale[2] for v in row] for row in values])


def table1(index_1, values, variable, scale):
    return dict(variables=[variable], index_1=[round(x * NS, 9) for x in index_1], values=[v * scale for v in values])


def next_state_types(cell):
    """Liberty's role of each data pin of a scan flip-flop in its next state."""
    if cell.kind != "sdff":
        return {}
    # data, scan data and scan enable follow CLK in the pin order of every scan cell we run
    data, scan_in, scan_enable = cell.inputs[1:4]
    return {data: "data", scan_in: "scan_in", scan_enable: "scan_enable"}


def constraint_timing(cell, constraints):
    """One setup or hold timing group for each pin, kind and side-state condition."""
    groups = {}
    for found in (constraints or {}).get("tables", {}).values():
        group = groups.setdefault((found["pin"], found["kind"], found.get("when", "")), {})
        group[f"{found['edge']}_constraint"] = table2(found["index_1"], found["index_2"], found["values"],
                                                      ("related_pin_transition", "constrained_pin_transition"),
                                                      (NS, NS, NS))
    order = {pin: k for k, pin in enumerate(cell.inputs)}
    timing = []
    for (pin, kind, condition), tables in sorted(groups.items(), key=lambda item: (
            order[item[0][0]], ("setup", "hold").index(item[0][1]), item[0][2])):
        entry = dict(pin=pin, related_pin=cell.clock, timing_type=f"{kind}_rising",
                     tables={name: tables[name] for name in ("rise_constraint", "fall_constraint") if name in tables})
        if condition:
            entry["when"] = condition
        timing.append(entry)
    return timing


def build(cell_name, corner_name, index, delay, constraints, pulse, power):
    cell = cells.get(cell_name)
    corner = corners.parse(corner_name)
    slews, loads = index["slews"], measure.loads_of(index, cell_name)
    rows = delay.get("slews", slews)
    output = cell.outputs[0]
    middle = slews[len(slews) // 2]

    # pins
    pins = {}
    roles = next_state_types(cell)
    for pin in cell.inputs:
        entry = dict(direction="input")
        if pin == cell.clock:
            entry["clock"] = True
        if pin in roles:
            entry["nextstate_type"] = roles[pin]
        for edge in ("rise", "fall"):
            charges = [abs(e["charge"]) for e in power["events"]
                       if e["pin"] == pin and e["edge"] == edge and e["slew"] == middle]
            if not charges:
                raise ValueError(f"{cell_name}: no {edge} charge for {pin}")
            entry[f"{edge}_capacitance"] = sum(charges) / len(charges) / corner.vdd * PF
        pins[pin] = entry
    pins[output] = dict(direction="output", function="IQ" if cell.sequential else cell.function,
                        max_capacitance=cell.max_capacitance * PF)

    # timing
    timing = []
    delay_variables = ("input_net_transition", "total_output_net_capacitance")
    arc = ("rising_edge", "non_unate") if cell.sequential else ("combinational", "positive_unate")
    driver = cell.clock or cell.inputs[0]
    timing.append(dict(pin=output, related_pin=driver, timing_type=arc[0], timing_sense=arc[1],
                       tables={name: table2(rows, loads, delay["tables"][name], delay_variables, (NS, PF, NS))
                               for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}))
    timing += constraint_timing(cell, constraints)
    if pulse:
        timing.append(dict(pin=cell.clock, related_pin=cell.clock, timing_type="min_pulse_width",
                           tables={name: table1(found["index_1"], found["values"], "related_pin_transition", NS)
                                   for name, found in pulse.items()}))

    # internal power
    energy_variables = ("input_transition_time", "total_output_net_capacitance")
    internal = [dict(pin=output, related_pin=driver,
                     tables={f"{edge}_power": table2(rows, loads, delay["tables"][f"{edge}_energy"],
                                                     energy_variables, (NS, PF, PJ)) for edge in ("rise", "fall")})]
    groups = {}
    for event in power["events"]:
        if event["kind"] != "event":
            continue
        groups.setdefault((event["pin"], event["when"]), {}).setdefault(event["edge"], {})[event["slew"]] = event["energy"]
    for (pin, condition), edges in groups.items():
        entry = dict(pin=pin, tables={f"{edge}_power": table1(slews, [edges[edge][s] for s in slews],
                                                               "input_transition_time", PJ)
                                      for edge in ("rise", "fall")})
        if condition:
            entry["when"] = condition
        internal.append(entry)

    leakage = [dict(when=item["when"], value=item["value"] * NW) for item in power["leakage"]]
    result = {
        "cell": cell.name, "variant": cell.variant, "corner": corner.name, "process": corner.process,
        "temp": corner.temp, "vdd": corner.vdd, "area": round(cell.area(), 6),
        "max_transition": slews[-1] * NS,
        "pins": pins,
        "timing": timing,
        "internal_power": internal,
        "leakage": leakage,
        "cell_leakage_power": sum(item["value"] for item in leakage) / len(leakage),
    }
    if cell.sequential:
        result["ff"] = dict(clocked_on=cell.clock, next_state=cell.next_state)
    if constraints:
        result["constraint_load"] = constraints["load"] * PF
    if cell.kind == "sdff":
        scan = cell.inputs[2:4]
        result["test_cell"] = dict(next_state="D", clocked_on=cell.clock,
                                   signal_type={scan[0]: "test_scan_in", scan[1]: "test_scan_enable",
                                                output: "test_scan_out"})
    return result
