#!/usr/bin/env python3
"""Switch event order and td from the phase bench's wrdata"""

import argparse
import sys

from camber_figures import FigureError, column, crossings, read_table, report

LOGIC_LEVEL = 0.5

# the slot of each switch event after a clock edge, in units of td, by enable and direction (make, break)
SLOTS = {
    "s1_sw": (2, 0),
    "s2_sw": (2, 0),
    "s3_sw": (2, 0),
    "in3_sw": (1, 2),
    "ind_sw": (1, 2),
    "rsrcd_sw": (1, 4),
    "rsnkd_sw": (1, 4),
    "t13_sw": (3, 2),
    "t23_sw": (1, 2),
    "t1c_sw": (3, 2),
    "rsrc_sw": (3, 2),
    "rsnk_sw": (3, 2),
}

# Events of successive slots must stand at least half the least td apart.
MIN_GAP = 0.5e-9

# An event later than this after the last clock edge belongs to no edge.
EDGE_WINDOW = 30e-9


def clock_edges(table, supply):
    """Rising clock edges from the one that raises READY to the end of the run."""
    time = column(table, "time")
    level = supply * LOGIC_LEVEL
    ready = crossings(time, column(table, "v(ready)"), level)
    if not ready:
        raise FigureError("READY never rose")
    edges = crossings(time, column(table, "v(clk)"), level)
    first = [edge for edge in edges if edge <= ready[0]]
    if not first:
        raise FigureError("no clock edge before READY rose")
    return [edge for edge in edges if edge >= first[-1]]


def switch_events(table, supply, edges):
    """Each enable crossing after the first edge, as (edge index or None, time, slot, enable, make)."""
    time = column(table, "time")
    level = supply * LOGIC_LEVEL
    events = []
    for name, (make_slot, break_slot) in SLOTS.items():
        values = column(table, f"v({name})")
        for make, slot in ((True, make_slot), (False, break_slot)):
            for moment in crossings(time, values, level, rising=make):
                if moment < edges[0]:
                    continue
                owner = max(index for index, edge in enumerate(edges) if edge <= moment)
                if moment - edges[owner] > EDGE_WINDOW:
                    owner = None
                events.append((owner, moment, slot, name, make))
    return events


def misordered(events):
    """Events outside every edge's window, repeated at one edge, or too close after a later slot's event."""
    count = 0
    by_edge = {}
    for event in events:
        if event[0] is None:
            count += 1
        else:
            by_edge.setdefault(event[0], []).append(event)
    for group in by_edge.values():
        seen = set()
        for owner, moment, slot, name, make in sorted(group, key=lambda event: event[1]):
            repeated = name in seen
            seen.add(name)
            early = any(other_slot < slot and other_moment > moment - MIN_GAP
                        for _, other_moment, other_slot, _, _ in group)
            count += repeated or early
    return count


def least_gap(events):
    """Least time from an event back to the last event of an earlier slot at its edge."""
    gaps = []
    for owner, moment, slot, _, _ in events:
        earlier = [other_moment for other_owner, other_moment, other_slot, _, _ in events
                   if other_owner == owner and owner is not None and other_slot < slot]
        if earlier:
            gaps.append(moment - max(earlier))
    if not gaps:
        raise FigureError("no edge had events in two slots")
    return min(gaps)


def spacings(events):
    """td from every pair of events in different slots at one edge."""
    found = []
    by_edge = {}
    for owner, moment, slot, _, _ in events:
        if owner is not None:
            by_edge.setdefault(owner, []).append((slot, moment))
    for group in by_edge.values():
        for slot, moment in group:
            for other_slot, other_moment in group:
                if other_slot > slot:
                    found.append((other_moment - moment) / (other_slot - slot))
    if not found:
        raise FigureError("no edge had events in two slots")
    return found


def phase_figures(table, supply):
    edges = clock_edges(table, supply)
    events = switch_events(table, supply, edges)
    seen = {(name, make) for _, _, _, name, make in events}
    missing = [f"{name} {'make' if make else 'break'}" for name in SLOTS for make in (True, False) if (name, make) not in seen]
    if missing:
        raise FigureError("never seen: " + ", ".join(missing))
    td = spacings(events)
    return {"edges": len({event[0] for event in events if event[0] is not None}), "events": len(events),
            "misordered": misordered(events), "gap_min_ns": least_gap(events) * 1e9, "td_min_ns": min(td) * 1e9, "td_max_ns": max(td) * 1e9}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--supply", type=float, required=True, help="logic supply in V")
    options = parser.parse_args(arguments)
    print(f"reading {options.table}")
    return report(lambda: phase_figures(read_table(options.table), options.supply))


if __name__ == "__main__":
    sys.exit(main())
