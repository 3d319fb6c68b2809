"""build/report/crossing.txt: the binding, the per-calculator table, the findings about the tool and the gaps."""

from .design import total_length


def ps(value):
    return "-" if value is None else f"{value * 1000:.2f}"


def worst(gaps, key):
    """The gap of largest magnitude relative to its limit; of equal ones, the first."""
    if not gaps:
        return None
    return max(gaps, key=lambda gap: abs(gap[key]) / gap["limit"])


def net_lines(context):
    metal, wires, design = context["metal"], context["wires"], context["design"]
    lines = [f"SPEF: every net on {metal['layer']}, {metal['width']:g} um wide, from {metal['source']} "
             f"(RESISTANCE RPERSQ {metal['ohms_per_square']:g} ohm, CAPACITANCE CPERSQDIST "
             f"{metal['farads_per_square_um'] * 1e12:g} pF/um2, EDGECAPACITANCE {metal['farads_per_edge_um'] * 1e12:g} "
             f"pF/um): {metal['ohms_per_um']:.4f} ohm and {metal['farads_per_um'] * 1e15:.5f} fF per um.",
             "", f"{'net':16} {'driver':18} {'loads':38} {'um':>6} {'wire fF':>9}"]
    for name, net in design["nets"].items():
        lines.append(f"{name:16} {net['driver']:18} {' '.join(net['loads']):38} {total_length(wires[name]):6g} "
                     f"{context['totals'][name] * 1e15:9.4f}")
    return lines


def binding_lines(context):
    lines = ["Binding by value: each instance's arc at the middle entry that its cell_rise and cell_fall tables "
             "share (input slew set with set_assigned_transition, load with set_load -subtract_pin_load), "
             "report_dcalc's table value against the entry of the file read for that cell on that side.", "",
             f"{'side':4} {'instance':15} {'arc':10} {'edge':4} {'slew ns':>9} {'load pF':>10} {'ours ps':>9} "
             f"{'OpenSTA ps':>10}  {'verdict':7} file (the library that OpenSTA's report names)"]
    for row in context["binding"]:
        lines.append(f"{row['side']:4} {row['instance']:15} {row['arc']:10} {row['edge']:4} {row['slew']:9.6g} "
                     f"{row['load']:10.6g} {ps(row['expected']):>9} {ps(row['reported']):>10}  "
                     f"{'pass' if row['pass'] else 'miss':7} {row['file'].parent.name}/{row['file'].name} "
                     f"({row['library']})")
    return lines


def arc_lines(rows, calculator, side):
    lines = [f"{calculator}, -{side}: gate delay is the one that the timing used (report_edges); report_dcalc's "
             "own figure follows it", "",
             f"{'instance':15} {'arc':26} {'slew in':>8} {'load pF':>9} {'Ceff pF':>9} {'gate ps':>8} "
             f"{'dcalc ps':>8} {'slew ps':>8}  wire delay ps and slew ps at each load pin"]
    for row in rows:
        if row["calculator"] != calculator or row["side"] != side or "gate" not in row:
            continue
        arc = f"{row['from']} {row['from_edge']} -> {row['to']} {row['to_edge']}"
        ceff = "-" if row["ceff"] is None else f"{row['ceff']:.6f}"
        slew = row["driver_slew"] if row["driver_slew"] is not None else row["dcalc_slew"]
        wires = "  ".join(f"{pin} {ps(delay)} / {ps(row['load_slews'][pin])}" for pin, delay in row["wires"].items())
        lines.append(f"{row['instance']:15} {arc:26} {row['slew_in'] * 1000:8.2f} {row['load']:9.6f} {ceff:>9} "
                     f"{ps(row['gate']):>8} {ps(row['dcalc_delay']):>8} {ps(slew):>8}  {wires}")
    checks = [row for row in rows if row["calculator"] == calculator and row["side"] == side and "check" in row]
    if checks:
        lines.append("")
        for row in checks:
            lines.append(f"{row['instance']:15} {row['type']:6} {row['from']} {row['from_edge']} -> {row['to']} "
                         f"{row['to_edge']}: {ps(row['check'])} ps at related slew {ps(row['related_slew'])} ps"
                         + ("" if row["constrained_slew"] is None else
                            f", constrained slew {ps(row['constrained_slew'])} ps"))
    return lines


def finding_lines(context):
    order, rows = context["order"], context["rows"]
    lines = ["Findings about the tool", ""]
    for calculator, finding in context["fallbacks"].items():
        arrivals = (f"its arrivals equal dmp_ceff_elmore's to the last printed digit at {finding['same']} pins and "
                    f"differ at {finding['differ']}, where arnoldi's differ at {finding['arnoldi_differ']}")
        if finding["lacking"]:
            lines.append(f"{calculator} fell back to dmp_ceff_elmore on every arc: {len(finding['lacking'])} of the "
                         f"files read carry no output_current_rise or output_current_fall, and {arrivals}. Its "
                         "figures are listed as OpenSTA printed them and are kept out of the gaps.")
        elif finding["fallen"]:
            arcs = "; ".join(f"-{side} {instance} {pin} {edge_in} -> {output} {edge_out}"
                             for side, instance, pin, output, edge_in, edge_out in finding["fallen"])
            lines.append(f"{calculator} gave dmp_ceff_elmore's gate delay to the last printed digit, so fell back, on "
                         f"{len(finding['fallen'])} of {finding['arcs']} arc edges ({arcs}); {arrivals}. Those "
                         "figures are kept out of the gaps.")
        else:
            lines.append(f"{calculator} ran as itself on all {finding['arcs']} arc edges: no gate delay equals "
                         f"dmp_ceff_elmore's, and {arrivals}.")
    lumped = sorted({row["calculator"] for row in rows if "gate" in row
                     and abs(row["dcalc_delay"] - row["gate"]) > 1e-6})
    if lumped:
        lines.append("report_dcalc prints, under " + " and ".join(lumped) + ", the table at the total "
                     "capacitance, not the delay that the timing used, so the gate delays here come from "
                     "report_edges.")
    zeroed = [row for row in order if row["fresh"][1] > 0 and row["after"][1] == 0]
    longest = max(order, key=lambda row: row["fresh"][1])
    lines.append(f"dmp_ceff_two_pole set after dmp_ceff_elmore in one session reports {len(zeroed)} of "
                 f"{len(order)} wire edges as 0 ps that a fresh session gives as more; on {longest['driver']} to "
                 f"{longest['load']} ({longest['edge']}, -max) it gives {ps(longest['after'][1])} ps against "
                 f"{ps(longest['fresh'][1])} ps fresh. Every calculator here ran in a fresh session that read "
                 "the SPEF anew.")
    return lines


def gap_lines(context):
    gaps = context["gaps"]
    lines = ["Gaps against ngspice: the driver's transistor netlist into the same RC network and the receivers' "
             "pin capacitances, at the input slew that each calculator printed, and the same driver into the "
             "lumped load that the table was asked for (Ceff, or the total capacitance). A wire delay or slew of a "
             "pin that several arcs drive is set against the worst of their references, as OpenSTA keeps the worst "
             "arc's. A wire delay reads no table, so its table error is 0.", "",
             f"{'calculator':18} {'side':4} {'net':14} {'figure':10} {'pin':20} {'arc':28} {'STA ps':>8} "
             f"{'ngspice':>8} {'gap':>7} {'table':>7} {'less':>7} {'limit':>6}"]
    for gap in sorted(gaps, key=lambda gap: (gap["calculator"], gap["side"], gap["net"], gap["figure"], gap["pin"],
                                             gap["arc"])):
        lines.append(f"{gap['calculator']:18} {gap['side']:4} {gap['net']:14} {gap['figure']:10} {gap['pin']:20} "
                     f"{gap['arc']:28} {ps(gap['sta']):>8} {ps(gap['ngspice']):>8} {ps(gap['raw']):>7} "
                     f"{ps(gap['table']):>7} {ps(gap['less']):>7} {ps(gap['limit']):>6}"
                     + ("  breaks down" if gap["breaks"] else ""))
    tabled = [gap for gap in gaps if gap["lumped"] is not None]
    if tabled:
        top = max(tabled, key=lambda gap: abs(gap["table"]) / max(0.05 * abs(gap["lumped"]), 0.002))
        share = abs(top["table"]) / max(0.05 * abs(top["lumped"]), 0.002)
        largest = max(tabled, key=lambda gap: abs(gap["table"]))
        lines += ["", f"The table's own error at the lumped load: worst share {ps(top['table'])} ps on the "
                      f"{top['figure']} of {top['instance']} {top['arc']}, -{top['side']} ({top['calculator']}), "
                      f"{share:.0%} of its limit (the larger of 5 % of {ps(top['lumped'])} ps and 2 ps); largest "
                      f"{ps(largest['table'])} ps on the {largest['figure']} of {largest['instance']} "
                      f"{largest['arc']}, -{largest['side']} ({largest['calculator']}, of {ps(largest['lumped'])} ps)"]
    lines += ["", "Worst gap per calculator (relative to 5 % of ngspice or 2 ps):"]
    for calculator in sorted({gap["calculator"] for gap in gaps}):
        chosen = [gap for gap in gaps if gap["calculator"] == calculator]
        raw, less = worst(chosen, "raw"), worst(chosen, "less")
        broken = sum(gap["breaks"] for gap in chosen)
        lines.append(f"  {calculator}: raw {ps(raw['raw'])} ps ({raw['figure']} at {raw['pin']}, -{raw['side']}), "
                     f"less the table's error {ps(less['less'])} ps ({less['figure']} at {less['pin']}, "
                     f"-{less['side']}); {broken} of {len(chosen)} figures beyond the limit")
    return lines


def end_nets(context):
    """The longest and the shortest net that a cell drives."""
    design, wires = context["design"], context["wires"]
    driven = [name for name, net in design["nets"].items() if "/" in net["driver"]]
    if not driven:
        return []
    longest = max(driven, key=lambda name: total_length(wires[name]))
    shortest = min(driven, key=lambda name: total_length(wires[name]))
    return [longest, shortest]


def end_net_lines(context):
    """Each calculator's gate and wire delay on the longest and the shortest net, beside ngspice."""
    lines = ["The longest and the shortest net: each calculator's gate delay and wire delay to each load, "
             "ngspice into the net, and the table's own error at the lumped load (ps)", ""]
    references = {}
    for gap in context["gaps"]:
        references[(gap["calculator"], gap["side"], gap["figure"], gap["pin"], gap["arc"])] = gap
    fallen = context["fallen_back"]
    for net in end_nets(context):
        lines.append(f"{net} ({total_length(context['wires'][net]):g} um):")
        for row in context["rows"]:
            if row.get("net") != net:
                continue
            arc = f"{row['from']} {row['from_edge']} -> {row['to']} {row['to_edge']}"
            text = (f"  {row['calculator']:18} -{row['side']} {row['instance']} {arc:24} gate {ps(row['gate']):>7}")
            gate = references.get((row["calculator"], row["side"], "gate delay", f"{row['instance']}/{row['to']}", arc))
            key = (row["calculator"], tuple(row[name] for name in ("side", "instance", "from", "to", "from_edge",
                                                                     "to_edge")))
            if key in fallen:
                text += "  (fell back to dmp_ceff_elmore; no reference)"
            elif gate:
                text += f" ngspice {ps(gate['ngspice']):>7} table {ps(gate['table']):>6}"
            for pin, delay in row["wires"].items():
                text += f"  wire to {pin} {ps(delay)}"
                wire = references.get((row["calculator"], row["side"], "wire delay", pin,
                                       f"worst arc, {row['to_edge']}"))
                if wire and key not in fallen:
                    text += f" (ngspice {ps(wire['ngspice'])})"
            lines.append(text)
    return lines


def crossing_report(context):
    sides = context["sides"]
    lines = ["Crossing design (designs/crossing) in OpenSTA, " + (f"sample {context['sample']}" if context["sample"]
                                                                    else "the plan's corners") + ":"]
    for side, facts in sides.items():
        files = ", ".join(f"{cell.removeprefix('sky130_fd_sc_hd__')} from {corner}"
                          for cell, (corner, _) in context["files"][side].items())
        lines.append(f"  -{side}: {facts['flavour']}, {files}")
    lines += [""] + net_lines(context) + [""] + binding_lines(context) + [""] + finding_lines(context)
    for side in sides:
        for calculator in context["calculators"]:
            lines += [""] + arc_lines(context["rows"], calculator, side)
    lines += [""] + end_net_lines(context)
    lines += [""] + gap_lines(context)
    return "\n".join(lines) + "\n"
