#!/usr/bin/env python3
"""Types out the rail excursion measure (build/generated/rails.spice at make layout): how far and for how long any
node of pheldo goes beyond the rail that its junctions sit against."""

import pathlib
import sys

from gen_max_hv import GROUNDS, NetlistError, arguments, logical_lines, natural, subcircuits_and_top, wrapped

PMOS = {"sg13_hv_pmos", "sg13_lv_pmos"}
NMOS = {"sg13_hv_nmos", "sg13_lv_nmos"}
PASSIVES = {"rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2, "cparasitic": 2}
PRIMITIVES = {"r", "c", "l", "v", "i"}

# a junction 0.1 V forward passes about a hundredth of its current at 0.3 V in the kit's model, and the tens of
# millivolts that every switching edge leaves on its neighbours stay below it
THRESHOLD = 0.1

# VIN counts as on within 5% of the highest it reaches in the run. before that the references and DVDD can stand
# above an unpowered VIN well, which each group reports over the whole run as well
ON = 0.95


def parameter(word):
    return "=" in word or word == "params:"


def read_subcircuits(paths):
    """Every subcircuit's ports and elements, each as (name, nodes, cell), with no cell for r, c, l, v and i."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                subcircuits[current] = {"ports": [word for word in words[2:] if not parameter(word)],
                                        "elements": []}
            elif words[0] == ".ends":
                current = None
            elif current is None or words[0].startswith("."):
                continue
            elif words[0][0] == "x":
                while words and parameter(words[-1]):
                    words.pop()
                if len(words) < 3:
                    raise NetlistError(f"{path}: instance with no nodes: {line}")
                subcircuits[current]["elements"].append((words[0], words[1:-1], words[-1]))
            elif words[0][0] in PRIMITIVES:
                if len(words) < 3:
                    raise NetlistError(f"{path}: element with fewer than two nodes: {line}")
                subcircuits[current]["elements"].append((words[0], words[1:3], None))
            else:
                raise NetlistError(f"{path}: element that the measure cannot place: {line}")
    return subcircuits


def junctions(subcircuits, top):
    """Every node under the top instance, and the p+ diffusions by the n-well they sit in, with deck node names."""
    nodes = set()
    wells = {}

    def walk(path, cell, outer_nodes):
        if cell not in subcircuits:
            raise NetlistError(f"{path}: no subcircuit {cell}")
        ports = subcircuits[cell]["ports"]
        if len(outer_nodes) != len(ports):
            raise NetlistError(f"{path}: {len(outer_nodes)} nodes for the {len(ports)} ports of {cell}")
        names = dict(zip(ports, outer_nodes))

        def outer(node):
            if node in GROUNDS:
                return "0"
            return names.get(node, f"{path}.{node}")

        for name, inner_nodes, inner_cell in subcircuits[cell]["elements"]:
            mapped = [outer(node) for node in inner_nodes]
            if inner_cell in PMOS or inner_cell in NMOS:
                if len(mapped) != 4:
                    raise NetlistError(f"{path}.{name}: a transistor needs four nodes")
                drain, _, source, bulk = mapped
                if inner_cell in PMOS:
                    if bulk == "0":
                        raise NetlistError(f"{path}.{name}: pmos with its n-well on ground")
                    wells.setdefault(bulk, set()).update({drain, source} - {bulk, "0"})
                elif bulk != "0":
                    raise NetlistError(f"{path}.{name}: nmos with its bulk off the substrate")
                nodes.update(mapped)
            elif inner_cell in PASSIVES or inner_cell is None:
                if len(mapped) != PASSIVES.get(inner_cell, 2):
                    raise NetlistError(f"{path}.{name}: {len(mapped)} nodes for {inner_cell}")
                nodes.update(mapped)
            else:
                walk(f"{path}.{name}", inner_cell, mapped)

    name, top_nodes, cell = top
    walk(name, cell, ["0" if node in GROUNDS else node for node in top_nodes])
    nodes.discard("0")
    wells = {well: sorted(members, key=natural) for well, members in wells.items() if members}
    if not wells:
        raise NetlistError(f"no p+ diffusion under {name}")
    return sorted(nodes, key=natural), {well: wells[well] for well in sorted(wells, key=natural)}


def figure(well):
    if not well.replace("_", "").isalnum():
        raise NetlistError(f"n-well on {well}, which cannot name a figure")
    return well


def group(lines, name, nodes, excursion, mask=""):
    """Peak, node and time of the peak, and time beyond the threshold, of one group of nodes."""
    lines += ["", f"let {name}_mv = 0", f"let {name}_at = 0", f"let {name}_worst = 0*time", f"set {name}_node = none"]
    lines += wrapped("foreach node", nodes)
    lines += [f"  let rail_excursion = ({excursion}){mask}",
              "  let rail_peak = vecmax(rail_excursion)*1000",
              f"  if rail_peak > {name}_mv",
              f"    let {name}_mv = rail_peak",
              f"    let {name}_at = vecmax(time*(rail_excursion*1000 eq rail_peak))*1e6",
              f"    set {name}_node = $node",
              "  end",
              f"  let {name}_worst = {name}_worst + (rail_excursion - {name}_worst)*(rail_excursion gt {name}_worst)",
              "  let rail_nodes_read = rail_nodes_read + 1 + 0*vecmax(v($node))",
              "end",
              f"let rail_over = {name}_worst - {THRESHOLD}"]
    lines += time_over(f"{name}_ns")


def time_over(figure_name):
    """Time during which rail_over is positive, with each step read linearly, as a kick often spans a single point."""
    return ["let rail_last = length(time) - 1",
            "let rail_step = time[1,rail_last] - time[0,rail_last-1]",
            "let rail_before = rail_over[0,rail_last-1]",
            "let rail_after = rail_over[1,rail_last]",
            "let rail_change = abs(rail_after - rail_before) + (rail_after eq rail_before)",
            "let rail_share = (rail_before gt 0)*(rail_after gt 0)",
            "let rail_share = rail_share + (rail_before gt 0)*(rail_after le 0)*rail_before/rail_change",
            "let rail_share = rail_share + (rail_before le 0)*(rail_after gt 0)*rail_after/rail_change",
            f"let {figure_name} = mean(rail_share*rail_step)*rail_last*1e9"]


def measure(nodes, wells, source, supply="vin"):
    whole = [(f"above_{figure(well)}", members, f"v($node) - v({well})") for well, members in wells.items()]
    whole.append(("below_ground", nodes, "-v($node)"))
    groups = [(name, members, excursion, "") for name, members, excursion in whole]
    groups += [(f"{name}_on", members, excursion, "*rail_on") for name, members, excursion in whole]
    judged = sum(len(members) for _, members, _, _ in groups)

    lines = [f"* typed out by tools/gen_rails.py from {source}; edit the script, not this file",
             f"* every p+ diffusion against the n-well it sits in ({', '.join(wells)}), and every one of the "
             f"{len(nodes)} nodes against ground,", "* each read at the same time point as its rail, over the whole run "
             f"and while {supply} is on"]
    lines += wrapped(".save", nodes)
    # a node with no vector stops its let, so each node read is counted and the figures are printed only when
    # every node was read
    lines += [".control", "let rail_nodes_read = 0", f"let rail_on = v({figure(supply)}) ge {ON}*vecmax(v({supply}))"]
    for name, members, excursion, mask in groups:
        group(lines, name, members, excursion, mask)

    lines += ["", f"if rail_nodes_read = {judged}"]
    for name, _, _, _ in groups:
        lines += [f'  echo "{name}_mv = $&{name}_mv"',
                  f'  echo "{name}_ns = $&{name}_ns"',
                  f'  echo "{name} peaks at ${name}_node, $&{name}_at us"']
    lines += ["else", f'  echo "Error: rail excursion read $&rail_nodes_read of {judged} nodes"', "end", ".endc"]
    return "\n".join(lines) + "\n"


def main():
    options = arguments(__doc__, "build/generated/rails.spice")
    try:
        subcircuits, top = subcircuits_and_top(options, read_subcircuits)
        nodes, wells = junctions(subcircuits, top)
        text = measure(nodes, wells, f"{options.instance} of {options.deck}")
    except (OSError, NetlistError) as error:
        sys.exit(f"gen_rails: {error}")
    pathlib.Path(options.output).write_text(text)


if __name__ == "__main__":
    main()
