"""Synthetic logic input records in the eprvcd format, for the logic power tests."""

import random

NODES = ["clk_d", "rst_n_d", "cmprdy_d", "outp_d", "outn_d", "nc2_d", "nc1_d", "nc0_d",
         "nd3_d", "nd2_d", "nd1_d", "nd0_d"]
CODES = "!\"#$%&'()*+,"
FS = 1_000_000  # fs per ns


def write_stimulus(path, nd, nc=4, conversions=10, seed=1):
    """CLK at 5 MHz with 30 ns high, and after each sampling edge one CMPRDY pulse every
    5 ns for 11 decisions plus the wait. In each pulse OUTP or OUTN, at random, rises 0.1 ns
    ahead of CMPRDY and falls 0.1 ns ahead of it."""
    generator = random.Random(seed)
    ids = dict(zip(NODES, CODES))
    events = {}

    def at(time_ns, node, value):
        events.setdefault(round(time_ns * FS), []).append(f"{value}{ids[node]}")

    for index in range(conversions):
        start = index * 200.0
        at(start, "clk_d", 1)
        at(start + 30.0, "clk_d", 0)
        pulses = 11 + (nd if 1 <= nc <= 6 and nd > 0 else 0)
        for pulse in range(pulses):
            rise = start + 31.5 + 5.0 * pulse
            rail = "outp_d" if generator.random() < 0.5 else "outn_d"
            at(rise - 0.1, rail, 1)
            at(rise + 2.4, rail, 0)
            at(rise, "cmprdy_d", 1)
            at(rise + 2.5, "cmprdy_d", 0)
    at(conversions * 200.0, "clk_d", 1)
    at(10.0, "rst_n_d", 1)

    initial = {"clk_d": 1, "rst_n_d": 0, "cmprdy_d": 0, "outp_d": 0, "outn_d": 0,
               "nc2_d": nc >> 2 & 1, "nc1_d": nc >> 1 & 1, "nc0_d": nc & 1,
               "nd3_d": nd >> 3 & 1, "nd2_d": nd >> 2 & 1, "nd1_d": nd >> 1 & 1, "nd0_d": nd & 1}
    lines = ["$version synthetic stimulus in the eprvcd format $end", "$timescale 1 fs $end"]
    lines += [f"$var wire 1 {ids[node]} xlogic.{node} $end" for node in NODES]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{initial[node]}{ids[node]}" for node in NODES]
    lines.append("$end")
    for time in sorted(events):
        if time == 0:
            continue
        lines.append(f"#{time}")
        lines += events[time]
    path.write_text("\n".join(lines) + "\n")


def write_truncated(source, target):
    """The first 60% of a record, cut inside a time line."""
    text = source.read_text()
    cut = text.index("\n#", int(len(text) * 0.6)) + 4
    target.write_text(text[:cut])
