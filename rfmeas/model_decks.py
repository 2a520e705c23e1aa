"""Decks of the model bench's block runs and its slice read"""

from pathlib import Path

from rfmeas.sequence import BITS, ROWS, checkerboard

EDGE = 100e-12
RESET_RELEASE = 1.0e-9
INPUTS_SET = 1.5e-9
WRITE_SET = 1.2e-9
DATA_SET = 4.0e-9
FIRST_EDGE = 5.5e-9

# path run, a port A write, then a read of the written word on both ports
PATH_HIGH = 4.0e-9
PATH_PERIOD = 9.0e-9
PATH_STOP = FIRST_EDGE + PATH_PERIOD + PATH_HIGH + 1.5e-9
CAP_SCALES = (1, 4, 16, 64)
READ_ROW = 15
STANDBY = (0.5e-9, 0.95e-9)

# slice run, one read on both ports
SLICE_STOP = FIRST_EDGE + 4.5e-9

# control run, inputs flipped at a sweep of times around each rising edge
CTRL_FIRST = 1.0e-9
CTRL_PERIOD = 3.0e-9
CTRL_HIGH = 1.5e-9
CTRL_CYCLES = 8
CTRL_SAMPLE = 1.2e-9
CTRL_START = -400e-12
CTRL_SPAN = 950e-12
CTRL_PINS = ["a_ce", "b_ce"] + [f"{port}_addr{bit}" for port in "ab" for bit in range(4)]
DATA_PINS = [f"a_din{bit}" for bit in range(BITS)]

# column run
PRECHARGE_OFF = 1.0e-9
RAMP = (1.5e-9, 2.0e-9, 2.5e-9, 3.0e-9)
RAMP_DEPTH = 0.2
WORD_LINE_ON = 3.2e-9
COLUMN_STOP = 4.3e-9
STANDBY_WINDOW = (0.6e-9, 0.95e-9)
CHARGE_WINDOW = (1.4e-9, 2.45e-9)
CELL_WINDOW = (3.8e-9, 4.25e-9)

CONTROL = ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata {out} all\nquit\n.endc\n.end\n"


def read_word():
    """What the slice reads: row 15 of the checkerboard."""
    return checkerboard(READ_ROW)


def path_word():
    """What the path run writes and then reads: row 15's complement."""
    return checkerboard(READ_ROW, inverted=True)


def ramp_points(points):
    """PWL text of a pin behind a bench inverter, so the source carries the inverse."""
    return " ".join(f"{time:.5e} {'0' if level else '{vdd}'}" for time, level in points)


def steps(start_level, changes):
    """Breakpoints of a logic pin that starts at `start_level` and flips at each time."""
    points = [(0.0, start_level)]
    level = start_level
    for when in sorted(changes):
        points += [(when, level), (when + EDGE, 1 - level)]
        level = 1 - level
    return points


def clock(edges, high):
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0), (edge + EDGE / 2, 1),
                   (edge + high - EDGE / 2, 1), (edge + high + EDGE / 2, 0)]
    return points


def level_at(start, final, when):
    return steps(start, [] if start == final else [when])


def drivers(pins):
    lines = []
    for pin, points in pins.items():
        lines.append(f"vs_{pin} s_{pin} 0 pwl({ramp_points(points)})")
        lines.append(f"xdrv_{pin} {pin} s_{pin} vbench 0 sg13g2_inv_1")
    return lines


def deck(title, includes, body, saves, out):
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += body
    lines.append(".option reltol=1e-3 klu")
    for start in range(0, len(saves), 8):
        lines.append(("+ " if start else ".save ") + " ".join(saves[start:start + 8]))
    return "\n".join(lines) + "\n" + CONTROL.format(out=out)


def address_pins(row, when, prefix):
    return {f"{prefix}_addr{bit}": level_at(0, (row >> bit) & 1, when) for bit in range(4)}


def amplifier_probe(column, port, node):
    """Extracted flat name first, then the schematic's."""
    return (f"xper{column}.xsa_{port}_{node}", f"xper{column}.xsa_{port}.{node}")


def latch_probe(column):
    return (f"xper{column}.xwrite_data", f"xper{column}.xwrite.data")


def cell_lines(instance, value):
    high, low = ("q", "q_n") if value else ("q_n", "q")
    return f".ic v({instance}.{high})={{vdd}} v({instance}.{low})=0"


def column_deck(header, netlist, root):
    """One column of 16 cells beside a bare periphery, bitlines on sources."""
    word_lines = " ".join(f"wla{row}" for row in range(ROWS)) + " " + " ".join(f"wlb{row}" for row in range(ROWS))
    body = [
        "vcol vdd_col 0 {vdd}", "vsa vdd_sa 0 {vdd}", "vwd vdd_wd 0 {vdd}", "vper vdd_per 0 {vdd}",
        f"xcol bla bla_n blb blb_n {word_lines} pre_n pre_n sae sae we_en lat_open din dout_a dout_b "
        "vdd_col vdd_sa vdd_wd 0 rf_column",
        "xper bla2 bla_n2 blb2 blb_n2 pre_n pre_n sae sae we_en lat_open din dout_a2 dout_b2 "
        "vdd_per vdd_per vdd_per 0 rf_column_periphery",
    ]
    ramp = (f"pwl(0 {{vdd}} {RAMP[0]:.4e} {{vdd}} {RAMP[1]:.4e} {{vdd-{RAMP_DEPTH}}} "
            f"{RAMP[2]:.4e} {{vdd-{RAMP_DEPTH}}} {RAMP[3]:.4e} {{vdd}})")
    for name in ("bla", "blb", "bla2", "blb2"):
        body.append(f"v_{name} {name} 0 {ramp}")
    for name in ("bla_n", "blb_n", "bla_n2", "blb_n2"):
        body.append(f"v_{name} {name} 0 {{vdd}}")
    body.append(f"vpre pre_n 0 pwl(0 0 {PRECHARGE_OFF:.4e} 0 {PRECHARGE_OFF + EDGE:.4e} {{vdd}})")
    for name in ("sae", "we_en", "lat_open", "din"):
        body.append(f"v_{name} {name} 0 0")
    for row in range(ROWS):
        for port in "ab":
            if row == READ_ROW:
                body.append(f"v_wl{port}{row} wl{port}{row} 0 pwl(0 0 {WORD_LINE_ON:.4e} 0 "
                            f"{WORD_LINE_ON + EDGE:.4e} {{vdd}})")
            else:
                body.append(f"v_wl{port}{row} wl{port}{row} 0 0")
    for row in range(ROWS):
        body.append(cell_lines(f"xcol.xrow{row}", 1))
    body.append(".ic v(dout_a)=0 v(dout_b)=0 v(dout_a2)=0 v(dout_b2)=0")
    body.append(f".tran 5p {COLUMN_STOP:.4e}")
    saves = [f"i(v_{name})" for name in ("bla", "blb", "bla2", "bla_n", "blb_n", "blb2", "bla_n2", "blb_n2")]
    saves += ["i(vcol)", "i(vsa)", "i(vwd)"]
    return deck("Model block run: bitline capacitance, cell current and column standby",
                [header, netlist, f"{root}/netlist/rf_column.spice"], body, saves, "column.dat")


def path_deck(header, netlist, root, array_ff):
    """Control, clock generators, decoders, replicas, chains and four peripheries with one cell each.

    Port B's bitlines in column k carry CAP_SCALES[k] times the array's share of
    their capacitance (array_ff maps the port to it), so its four amplifiers see
    four different splits. Port A's stay at the array's own, because its write
    driver must flip the cells before the read.
    """
    word = path_word()
    edges = [FIRST_EDGE, FIRST_EDGE + PATH_PERIOD]
    after = FIRST_EDGE + 0.5e-9
    pins = {
        "clk": clock(edges, PATH_HIGH),
        "rst_n": level_at(0, 1, RESET_RELEASE),
        "a_ce": level_at(0, 1, INPUTS_SET),
        "b_ce": level_at(0, 1, after),
        "a_we": steps(0, [WRITE_SET, after]),
    }
    pins.update(address_pins(READ_ROW, INPUTS_SET, "a"))
    pins.update(address_pins(READ_ROW, INPUTS_SET, "b"))
    for bit in range(BITS):
        pins[f"a_din{bit}"] = level_at(0, word[bit], DATA_SET)

    body = ["vbench vbench 0 {vdd}", "vrow vdd_row 0 {vdd}", "vload vdd_load 0 {vdd}",
            "vcol0 vdd_col0 0 {vdd}", "vsa0 vdd_sa0 0 {vdd}", "vwd0 vdd_wd0 0 {vdd}",
            "vcol vdd_col 0 {vdd}"]
    body += drivers(pins)
    addr = lambda port: " ".join(f"{port}_addr{bit}" for bit in range(4))
    addr_q = lambda port: " ".join(f"{port}_addr_q{bit}" for bit in range(4))
    body += [
        f"xctrl clk rst_n a_ce a_we {addr('a')} b_ce {addr('b')} rwla_far rwlb_far we_en "
        f"a_ce_q a_we_q {addr_q('a')} b_ce_q {addr_q('b')} lat_en vdd_row 0 rf_ctrl",
        "xlat lat_en lat_open vdd_row 0 rf_lat_driver",
        "xclka clk a_ce_q a_we_q rwla_far pre_a_n wla_en we_en rd_a vdd_row 0 rf_clock_gen",
        "xclkb clk b_ce_q 0 rwlb_far pre_b_n wlb_en we_b_unused rd_b vdd_row 0 rf_clock_gen",
        "xsea rwla_far rd_a sae_a vdd_row 0 rf_delay_chain",
        "xseb rwlb_far rd_b sae_b vdd_row 0 rf_delay_chain",
        "xcolload sae_a sae_b pre_a_n pre_a_n_far pre_b_n pre_b_n_far we_en we_en_far lat_open vdd_load 0 rf_column_load",
    ]
    for port in "ab":
        lines = " ".join(f"wl{port}{row}" for row in range(ROWS))
        body.append(f"xdec{port} {addr_q(port)} wl{port}_en {lines} rwl{port} vdd_row 0 rf_row_decoder")
        body.append(f"xwll{port} wl{port}{READ_ROW} wl{port}_far vdd_load 0 rf_wl_load")
        body.append(f"xrwll{port} rwl{port} rwl{port}_far vdd_load 0 rf_wl_load")
        for dummy in range(4):
            gates = "rwla_far 0" if port == "a" else "0 rwlb_far"
            # no bitline contacts, as the slice's replica row
            open_drains = " ".join(f"rdum{port}{dummy}_{line}" for line in ("bla", "bla_n", "blb", "blb_n"))
            body.append(f"xrdum{port}{dummy} {open_drains} {gates} vdd_load 0 rf_bitcell")
            body.append(cell_lines(f"xrdum{port}{dummy}", 0))
    for column, scale in enumerate(CAP_SCALES):
        col, sa, wd = ("vdd_col0", "vdd_sa0", "vdd_wd0") if column == 0 else ("vdd_col", "vdd_col", "vdd_col")
        nets = f"bla{column} bla_n{column} blb{column} blb_n{column}"
        body.append(f"xcell{column} {nets} wla_far wlb_far {col} 0 rf_bitcell")
        body.append(f"xper{column} {nets} pre_a_n_far pre_b_n_far sae_a sae_b we_en_far lat_open "
                    f"a_din{column} a_dout{column} b_dout{column} {col} {sa} {wd} 0 rf_column_periphery")
        for net in nets.split():
            port = net[2]
            factor = scale if port == "b" else 1
            body.append(f"xcbl_{net} {net} 0 cparasitic c={array_ff[port] * factor:.4g}f")
        body.append(cell_lines(f"xcell{column}", 1 - word[column]))
        level = "0" if word[column] else "{vdd}"
        body.append(f".ic v(a_dout{column})={level} v(b_dout{column})={level}")
        for port in "ab":
            body.append(f"xbus_{port}{column} {port}_dout{column} 0 cparasitic c=50f")
    body.append(f".tran 10p {PATH_STOP:.4e} 0 100p")

    saves = ["v(clk)", "v(a_addr0)", "v(a_addr2)", "v(b_addr0)", "v(b_addr2)", "v(a_din1)", "v(a_ce)", "v(b_ce)",
             "v(a_ce_q)", "v(b_ce_q)", "v(a_we)", "v(a_we_q)", "v(a_din0)", "v(wla_en)", "v(wlb_en)", "v(we_en)", "v(lat_open)",
             "v(wla_far)", "v(wlb_far)", "v(rwla_far)", "v(rwlb_far)", "v(sae_a)", "v(sae_b)",
             "v(xdeca.pa0)", "v(xdeca.pa3)", "v(xdeca.pb0)", "v(xdeca.pb3)",
             "v(xdecb.pa0)", "v(xdecb.pa3)", "v(xdecb.pb0)", "v(xdecb.pb3)",
             "v(xcell0.q)", "v(xcell0.q_n)",
             "i(vrow)", "i(vcol0)", "i(vsa0)", "i(vwd0)"]
    for column in range(BITS):
        saves += [f"v(bla{column})", f"v(bla_n{column})", f"v(blb{column})", f"v(blb_n{column})",
                  f"v(a_dout{column})", f"v(b_dout{column})"]
        for port in "ab":
            saves += [f"v({name})" for name in amplifier_probe(column, port, "done")]
    saves += [f"v({name})" for name in latch_probe(1)]
    return deck("Model block run: row path, sense enable and amplifiers",
                [header, netlist], body, saves, "path.dat")


def sweep_offsets(count):
    step = CTRL_SPAN / (count - 1)
    return [CTRL_START + step * index for index in range(count)]


def ctrl_schedule():
    """(pin, cycle, offset) of every flip, offsets interleaved over pins and cycles."""
    schedule = []
    for pins in (CTRL_PINS, DATA_PINS):
        offsets = sweep_offsets(len(pins) * CTRL_CYCLES)
        for cycle in range(CTRL_CYCLES):
            for index, pin in enumerate(pins):
                schedule.append((pin, cycle, offsets[cycle * len(pins) + index]))
    return schedule


def ctrl_edges():
    return [CTRL_FIRST + CTRL_PERIOD * cycle for cycle in range(CTRL_CYCLES)]


def ctrl_deck(header, netlist):
    """rf_ctrl with the data-latch clock's load of 32 columns, every input flipped after each edge."""
    edges = ctrl_edges()
    stop = edges[-1] + CTRL_PERIOD
    pins = {"clk": clock(edges, CTRL_HIGH), "rst_n": level_at(0, 1, 0.3e-9), "a_we": level_at(0, 1, 0.3e-9)}
    flips = {}
    for pin, cycle, offset in ctrl_schedule():
        flips.setdefault(pin, []).append(edges[cycle] + offset)
    for pin, times in flips.items():
        pins[pin] = steps(0, times)
    replica = []
    for edge in edges:
        replica += [edge + 0.4e-9, edge + CTRL_HIGH + 0.3e-9]
    pins["rwl"] = steps(0, replica)
    body = ["vbench vbench 0 {vdd}", "vrow vdd_row 0 {vdd}", "vload vdd_load 0 {vdd}", "vcol vdd_col 0 {vdd}"]
    body += drivers(pins)
    addr = lambda port, suffix: " ".join(f"{port}_addr{suffix}{bit}" for bit in range(4))
    body.append(f"xctrl clk rst_n a_ce a_we {addr('a', '')} b_ce {addr('b', '')} rwl rwl rwl "
                f"a_ce_q a_we_q {addr('a', '_q')} b_ce_q {addr('b', '_q')} lat_en vdd_row 0 rf_ctrl")
    body.append("xlat lat_en lat_open vdd_row 0 rf_lat_driver")
    body.append("xcolload 0 0 vdd_load vdd_load vdd_load vdd_load 0 0 lat_open vdd_load 0 rf_column_load")
    for column in range(BITS):
        body.append(f"xper{column} vdd_col vdd_col vdd_col vdd_col 0 0 0 0 0 lat_open a_din{column} "
                    f"dout_a{column} dout_b{column} vdd_col vdd_col vdd_col 0 rf_column_periphery")
    body.append(f".tran 10p {stop:.4e} 0 100p")
    saves = ["v(clk)", "v(lat_open)"] + [f"v({pin})" for pin in CTRL_PINS + DATA_PINS]
    saves += [f"v({pin.replace('addr', 'addr_q')})" if "addr" in pin else f"v({pin}_q)" for pin in CTRL_PINS]
    for column in range(BITS):
        saves += [f"v({name})" for name in latch_probe(column)]
    return deck("Model block run: capture-latch and data-latch hold", [header, netlist], body, saves, "ctrl.dat")


def slice_deck(header, netlist, root):
    """The slice reading row 15 on both ports once, from a preloaded checkerboard."""
    word = read_word()
    pins = {"clk": clock([FIRST_EDGE], 5.0e-9), "rst_n": level_at(0, 1, RESET_RELEASE),
            "a_ce": level_at(0, 1, INPUTS_SET), "b_ce": level_at(0, 1, INPUTS_SET), "a_we": [(0.0, 0)]}
    pins.update(address_pins(READ_ROW, INPUTS_SET, "a"))
    pins.update(address_pins(READ_ROW, INPUTS_SET, "b"))
    for bit in range(BITS):
        pins[f"a_din{bit}"] = [(0.0, 0)]
    ports = " ".join(["clk rst_n a_ce a_we"] + [f"a_addr{bit}" for bit in range(4)]
                     + [f"a_din{bit}" for bit in range(BITS)] + ["b_ce"] + [f"b_addr{bit}" for bit in range(4)]
                     + [f"a_dout{bit}" for bit in range(BITS)] + [f"b_dout{bit}" for bit in range(BITS)])
    body = ["vbench vbench 0 {vdd}", "vrow vdd_row 0 {vdd}", "vcol vdd_col 0 {vdd}", "vsa vdd_sa 0 {vdd}",
            "vwd vdd_wd 0 {vdd}", "vload vdd_load 0 {vdd}"]
    body += drivers(pins)
    body.append(f"xslice {ports} vdd_row vdd_col vdd_sa vdd_wd vdd_load 0 rf_slice")
    for port in "ab":
        for bit in range(BITS):
            body.append(f"xbus_{port}{bit} {port}_dout{bit} 0 cparasitic c=50f")
            level = "0" if word[bit] else "{vdd}"
            body.append(f".ic v({port}_dout{bit})={level}")
    for row in range(ROWS):
        stored = checkerboard(row)
        for bit in range(BITS):
            body.append(cell_lines(f"xslice.xcol{bit}.xrow{row}", stored[bit]))
    body.append(f".tran 10p {SLICE_STOP:.4e} 0 100p")
    saves = ["v(clk)", "v(xslice.sae_a)", "v(xslice.sae_b)"]
    saves += [f"v({port}_dout{bit})" for port in "ab" for bit in range(BITS)]
    return deck("Model bench: slice read of row 15 on both ports",
                [header, netlist, f"{root}/netlist/rf_column.spice", f"{root}/netlist/rf_slice.spice"],
                body, saves, "slice.dat")


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path
