"""Figures that the logic bench reads from the periods that it recorded."""


def freq_path(periods):
    codes = [period.dac for period in periods if period.status.state == "FREQ"]
    return ">".join(str(code) for index, code in enumerate(codes) if index == 0 or code != codes[index - 1])


def skips(periods):
    return [period.cycle for period in periods if not period.inj_en and period.status.state in ("INJECT", "NULL", "LOCK")]


def spacing(cycles):
    gaps = [b - a for a, b in zip(cycles, cycles[1:])]
    return min(gaps) if gaps else 0


def skip_read_moves(periods):
    """DAC moves at the edges where the logic takes a skip read, and the number of such edges.

    A pulse skipped at the edge that ends period p is read by the latch at the next edge, and the logic
    samples that decision one edge later, so the DAC in force in period p + 3 must equal that of p + 2.
    """
    servo = ("NULL", "LOCK")
    moved = taken = 0
    for p in range(len(periods) - 3):
        if not periods[p].inj_en and all(periods[q].status.state in servo for q in range(p, p + 3)):
            taken += 1
            moved += periods[p + 3].dac != periods[p + 2].dac
    return moved, taken


def skew_moves(periods):
    changes = [b.cycle for a, b in zip(periods, periods[1:]) if a.skew != b.skew]
    return spacing(changes)
