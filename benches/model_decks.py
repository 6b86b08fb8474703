"""Block and chain decks of the model bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PIXEL = ROOT / "benches" / "pixel.spice"

# Pixel-model inputs of the agreement run, over the 1 V range of the INL row
LEVELS = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]

# Switches that a full-resolution read toggles, with the memory selects run from VHOLD
INTEGRATOR_SWITCHES = ["ref", "fb", "flip", "az", "oclamp", "integ", "colsel", "read"]
FRONT_SWITCHES = ["clamp", "write"]

# FD below its reset level where the small-signal gains are taken
FD_DROPS = [0.0, 0.25, 0.5, 0.75, 1.0]

# Step control of the transient decks, as in the column's switching benches
STEP_CONTROL = [f".include {ROOT / 'benches' / 'step_control.spice'}"]


def supplies():
    return [
        "* Supplies and references, each through 1 kOhm",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vvref vref_source 0 1.9",
        "rvref vref_source vref 1k",
        "vvout0 vout0_source 0 0.7",
        "rvout0 vout0_source vout0 1k",
        "vvhold vhold_source 0 2.6",
        "rvhold vhold_source vhold 1k",
        "ibias vdda ibias 5u",
        "",
    ]


def shifters(names):
    """Kit inverter and level shifter for each switch; a select's complement runs from VHOLD."""
    lines = ["* Kit inverters and level shifters"]
    for name in names:
        lines.append(f"xinv_{name} {name} {name}_n vddd 0 sg13g2_inv_1")
    for name in names:
        hold = "vhold" if name.startswith("sel") else "vdda"
        lines.append(f"xshift_{name} {name} {name}_on {name}_off vddd vdda {hold} 0 level_shifter")
    lines.append("")
    return lines


def memory(selected):
    """Memory column with the listed cells wired to their shifters and the rest held off."""
    on = " ".join(f"sel{k}_on" if k in selected else "idle_on" for k in range(17))
    off = " ".join(f"sel{k}_off" if k in selected else "vhold" for k in range(17))
    return [f"xmemory mline {on}", f"+ {off} vdda 0 memory_column", "vidle idle_on 0 0"]


def held_cells(skipped, level=1.9):
    """Sources on every cell not skipped, so that no cell floats behind an open select.

    A floating cell leaves the operating point to ngspice's transient fallback, which the benches
    refuse."""
    return [f"vcell{k} xmemory.cell{k} 0 {level}" for k in range(17) if k not in skipped]


def integrator():
    return [
        "xintegrator s s p out out_col bus mline vref vout0 ibias nbias pbias ref_on ref_off fb_on fb_off",
        "+ flip_on flip_off az_on az_off oclamp_on oclamp_off integ_on integ_off colsel_on colsel_off read_on",
        "+ read_off 0 vdda vdda 0 integrator",
        "cbus bus 0 2p $ horizontal bus wire",
    ]


def cells_ic(level):
    names = " ".join(f"v(xmemory.cell{k})={level}" for k in range(17))
    return [f".ic {names}"]


def chain_schedule(levels=LEVELS):
    """Rows written at the pixel levels, then read in full resolution after suppression."""
    schedule = stimulus.Schedule()
    schedule.on("pixel_select", 0, 20)
    schedule.on("pixel_reset", 0, 20)
    schedule.idle(20, write=True)
    for row in range(len(levels)):
        schedule.transfer_row(row, dummy=row == 0, signal=f"level{row}")
    schedule.idle(stimulus.TABLE["SETTLE_TICKS"])
    schedule.mark("read_open", 0)
    schedule.open_write()
    schedule.suppress()
    for row in range(len(levels)):
        schedule.read_row([row], suppressed=True, name=f"row{row}")
    schedule.close()
    return schedule


def chain_deck(include, levels=LEVELS, first=0):
    """Pixel model, buffer, memory and integrator: a frame of rows written and read back.

    Its figures are numbered from first, so that frames of a few levels each can run at once."""
    rows = list(range(len(levels)))
    schedule = chain_schedule(levels)
    lines = ["Model agreement chain: pixel model through buffer, memory and integrator", ""]
    lines += include + STEP_CONTROL
    lines += [f".include {PIXEL}", ""]
    lines += [f".param level{row}={level}" for row, level in zip(rows, levels)]
    lines += stimulus.deck_lines(schedule, "Chain pulses")
    lines += [""] + supplies()
    lines += [
        "* Pixel",
        "rselect pixel_select_drive pixel_select 1k",
        "rreset pixel_reset_drive pixel_reset 1k",
        "rtransfer pixel_transfer_drive pixel_transfer 1k",
        "xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel",
        "",
        "* Column blocks",
        "xbuffer col mline clamp_on clamp_off write_on write_off 0 vdda vref nbias pbias vdda 0 column_buffer",
    ]
    lines += memory(rows + [16]) + integrator() + [""]
    lines += shifters(FRONT_SWITCHES + INTEGRATOR_SWITCHES + [f"sel{k}" for k in rows + [16]])
    lines += ["* Start every cell at mid range, because a cell behind its open select has no DC path"]
    lines += cells_ic(1.5)
    lines += [".nodeset v(s)=1.9 v(out)=1.9 v(p)=1.9"]
    lines += [".control", "save bus vout0 col " + " ".join(f"xmemory.cell{k}" for k in rows + [16]),
              "tran 2n $&t_stop 0 10n"]
    for row in rows:
        lines += [f"meas tran out{row} avg v(bus) from=$&t_row{row}_valid to=$&t_row{row}_end",
                  f"meas tran ref{row} avg v(vout0) from=$&t_row{row}_valid to=$&t_row{row}_end",
                  f"let stored_time{row} = t_row0_select0 - 100e-9",
                  f"meas tran cell{row} find v(xmemory.cell{row}) at=$&stored_time{row}",
                  f"let chain{row} = out{row} - ref{row}",
                  f'echo "chain{first + row} = $&chain{row}"',
                  f'echo "stored{first + row} = $&cell{row}"']
    lines += ["meas tran cell16 find v(xmemory.cell16) at=$&t_read_open", 'echo "dummy = $&cell16"', ".endc", ".end", ""]
    return "\n".join(lines)


def static_gates(states):
    """Switch gates held at DC: true at VDDA when closed, complement opposite."""
    lines = ["* Switch gates held still"]
    for name, closed in states.items():
        lines.append(f"v{name}_on {name}_on 0 {{{'vdd' if closed else '0'}}}")
        lines.append(f"v{name}_off {name}_off 0 {{{'0' if closed else 'vdd'}}}")
    lines.append("")
    return lines


def capacitor_deck(include, geometries):
    """Each cap_cmim geometry at 1 MHz: C = Im(I) / (2 pi f)."""
    lines = ["Capacitor values of the netlists", ""] + include + [""]
    for index, (width, length) in enumerate(geometries):
        lines.append(f"v{index} top{index} 0 dc 0 ac 1")
        lines.append(f"x{index} top{index} 0 cap_cmim w={width} l={length}")
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(geometries)):
        lines += [f"let c{index} = -imag(i(v{index})) / (2 * pi * 1e6)", f'echo "capacitor{index} = $&c{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def amplifier_deck(include):
    """Open-loop gain of the drawn integrator's OTA, with P on VREF through ref.

    A 1 MH inductor closes the loop at dc and a 1 F capacitor carries the test signal to the
    inverting input, so the loop is open above a few hertz."""
    states = {name: name in ("ref", "flip") for name in INTEGRATOR_SWITCHES}
    lines = ["OTA open-loop gain and input capacitance", ""] + include + [""] + supplies()
    lines += static_gates(states)
    lines += [
        "xintegrator s inn p out out_col bus mline vref vout0 ibias nbias pbias ref_on ref_off fb_on fb_off",
        "+ flip_on flip_off az_on az_off oclamp_on oclamp_off integ_on integ_off colsel_on colsel_off read_on",
        "+ read_off 0 vdda vdda 0 integrator",
        "cbus bus 0 2p",
        "rbus bus vout0 1g",
        "rout_col out_col vout0 1g",
        "rmline mline vref 1g",
        "rs s vref 1g",
        "lloop out inn 1meg",
        "chold out 0 1e-18",
        "cinject inn drive 1",
        "vinject drive 0 dc 0 ac 1",
        ".nodeset v(inn)=1.9 v(out)=1.9 v(p)=1.9 v(s)=1.9",
        ".control",
        "ac dec 5 10 1e9",
        "meas ac gain_low find vdb(out) at=100",
        "let gain = 10^(gain_low / 20)",
        'echo "open_loop_gain = $&gain"',
        "* input capacitance with OUT held still, as the closed loop nearly holds it",
        "alter chold 1",
        "ac lin 1 1e5 1e5",
        "let cin = -imag(i(vinject)) / (2 * pi * 1e5)",
        'echo "input_capacitance = $&cin"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def front_end_deck(include, vdd):
    """Pixel follower, Cc divider and buffer at DC, with the floating nodes forced.

    Sources on the hierarchical nodes xpixel.fd and xbuffer.g set FD and G; for the ac part they
    reach those nodes through 1 GOhm, which is open at 1 MHz."""
    lines = ["Front end of the column: pixel follower, Cc divider and buffer", ""] + include
    lines += [f".include {PIXEL}", ""] + supplies()
    lines += [
        "* Pixel selected, reset and transfer off",
        "vselect pixel_select 0 {vdd}",
        "vreset pixel_reset 0 0",
        "vtransfer pixel_transfer 0 0",
        "vsignal signal 0 0",
        "xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel",
        "",
        "* Buffer with its clamp open and the write gate closed onto a held line",
        "xbuffer col mline clamp_on clamp_off write_on write_off 0 vdda vref nbias pbias vdda 0 column_buffer",
        "vclamp_on clamp_on 0 0",
        "vclamp_off clamp_off 0 {vdd}",
        "vwrite_on write_on 0 {vdd}",
        "vwrite_off write_off 0 0",
        "cline mline 0 2p",
        "",
        "* Bias from the OTA's mirror, as in the column",
        "xota vref vref ota_out ibias nbias pbias 0 vdda vdda 0 ota",
        "cota ota_out 0 2p",
        "",
        "* Forcing of FD and G",
        ".param fd_level={vdd} g_level=0.95",
        "vfd fd_force 0 {fd_level}",
        "rfd fd_force xpixel.fd 1g",
        "vg g_force 0 {g_level}",
        "rg g_force xbuffer.g 1g",
        "vphotogate xpixel.photogate 0 dc 0 ac 1",
        "",
        ".control",
        "* operating point of the clamp",
        "op",
        "let vclp = v(xbuffer.vclp)",
        'echo "vclp = $&vclp"',
        "* pixel follower and buffer transfer, forced hard",
        "alter rfd 1",
        "alter rg 1",
        f"dc vfd {vdd - 1.3:.3f} {vdd + 0.05:.3f} 0.01",
        "wrdata fd_sweep.txt v(col)",
        "dc vg -0.05 1.5 0.01",
        "wrdata g_sweep.txt v(xbuffer.vbuf)",
        "* small-signal gains through 1 GOhm",
        "alter rfd 1e9",
        "alter rg 1e9",
    ]
    for step, drop in enumerate(FD_DROPS):
        lines += [f"alterparam fd_level = {vdd - drop:.4f}", "reset", "ac lin 1 1e6 1e6",
                  "let kfd = real(v(xpixel.fd))", "let cc_divider = real(v(xbuffer.g) / v(col))",
                  f'echo "kfd{step} = $&kfd"', f'echo "divider{step} = $&cc_divider"']
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def front_row_deck(include):
    """The first frame row at zero signal: FD after the reset opens, G after the clamp opens, VD,
    and the dummy and cell 0 as they are left written."""
    table = stimulus.TABLE
    schedule = stimulus.Schedule()
    schedule.on("pixel_select", 0, 10)
    schedule.on("pixel_reset", 0, 10)
    schedule.idle(10, write=True)
    schedule.mark("settled", table["TRANSFER_START"] - 3)
    schedule.transfer_row(0, dummy=True, signal="level0")
    schedule.idle(5, write=True)
    schedule.mark("written", 3)
    schedule.advance(5)
    lines = ["First frame row at zero signal", ""] + include + STEP_CONTROL + [f".include {PIXEL}", ".param level0=0"]
    lines += stimulus.deck_lines(schedule, "Row pulses") + [""] + supplies()
    lines += [
        "rselect pixel_select_drive pixel_select 1k",
        "rreset pixel_reset_drive pixel_reset 1k",
        "rtransfer pixel_transfer_drive pixel_transfer 1k",
        "xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel",
        "xbuffer col mline clamp_on clamp_off write_on write_off 0 vdda vref nbias pbias vdda 0 column_buffer",
        "xota vref vref ota_out ibias nbias pbias 0 vdda vdda 0 ota",
        "cota ota_out 0 2p",
        "",
    ]
    lines += memory([0, 16]) + [""] + shifters(FRONT_SWITCHES + ["sel0", "sel16"]) + cells_ic(1.5)
    lines += [".control", "save xpixel.fd xbuffer.g xbuffer.vbuf col xmemory.cell0 xmemory.cell16",
              "tran 1n $&t_stop 0 5n",
              "meas tran fd_reset find v(xpixel.fd) at=$&t_settled",
              "meas tran g_clamped find v(xbuffer.g) at=$&t_settled",
              "meas tran vbuf_dark find v(xbuffer.vbuf) at=$&t_settled",
              "meas tran col_reset find v(col) at=$&t_settled",
              "meas tran dummy_held find v(xmemory.cell16) at=$&t_written",
              "meas tran row_held find v(xmemory.cell0) at=$&t_written",
              'echo "fd0 = $&fd_reset"', 'echo "g0 = $&g_clamped"', 'echo "vd = $&vbuf_dark"',
              'echo "col_dark = $&col_reset"', 'echo "dummy_level = $&dummy_held"', 'echo "dark_row_level = $&row_held"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(include, g_levels):
    """Cells written from forced G levels, to take the select's charge on each cell."""
    schedule = stimulus.Schedule()
    pwl_points = []
    for cell, level in enumerate(g_levels):
        start = 20 * cell
        pwl_points.append((start, level))
        schedule.on("write", start + 5, start + 18)
        schedule.on(f"sel{cell}", start + 5, start + 17)
        schedule.mark(f"before{cell}", start + 16)
        schedule.mark(f"after{cell}", start + 19)
    schedule.advance(20 * len(g_levels) + 2)
    cells = list(range(len(g_levels)))
    points = f"0n {g_levels[0]:.5f}"
    for (tick, level), (_, before) in zip(pwl_points[1:], pwl_points):
        points += f" {tick * stimulus.TICK_NS}n {before:.5f} {tick * stimulus.TICK_NS + 2}n {level:.5f}"
    lines = ["Memory write from forced G levels", ""] + include + STEP_CONTROL + [""]
    lines += stimulus.deck_lines(schedule, "Write pulses") + [""] + supplies()
    lines += [
        "vcol col 0 {vdd-1.2}",
        "vclamp_on clamp_on 0 0",
        "vclamp_off clamp_off 0 {vdd}",
        "xbuffer col mline clamp_on clamp_off write_on write_off 0 vdda vref nbias pbias vdda 0 column_buffer",
        f"vg g_force 0 pwl({points})",
        "rg g_force xbuffer.g 1",
        "xota vref vref ota_out ibias nbias pbias 0 vdda vdda 0 ota",
        "cota ota_out 0 2p",
    ]
    lines += memory(cells) + [""] + shifters(["write"] + [f"sel{k}" for k in cells])
    lines += cells_ic(1.5)
    lines += [".control", "save xbuffer.vbuf " + " ".join(f"xmemory.cell{k}" for k in cells),
              "tran 1n $&t_stop 0 5n"]
    for cell in cells:
        lines += [f"meas tran vbuf{cell} find v(xbuffer.vbuf) at=$&t_before{cell}",
                  f"meas tran held{cell} find v(xmemory.cell{cell}) at=$&t_after{cell}",
                  f'echo "buffer{cell} = $&vbuf{cell}"', f'echo "cell{cell} = $&held{cell}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dark_read_deck(include, level):
    """Integrator alone on a dark row: the dummy and cell 0 start equal, so the output is the
    offset that the switches' charge and the flip leave."""
    schedule = stimulus.Schedule()
    schedule.idle(10)
    schedule.open_write()
    schedule.suppress()
    schedule.read_row([0], suppressed=True, name="dark")
    schedule.close()
    lines = ["Integrator dark read", ""] + include + STEP_CONTROL + [""]
    lines += stimulus.deck_lines(schedule, "Read pulses") + [""] + supplies()
    lines += [
        "vcol col 0 {vdd-1.2}",
        "xbuffer col mline clamp_on clamp_off write_on write_off 0 vdda vref nbias pbias vdda 0 column_buffer",
    ]
    lines += memory([0, 16]) + integrator() + [""]
    lines += shifters(FRONT_SWITCHES + INTEGRATOR_SWITCHES + ["sel0", "sel16"])
    lines += cells_ic(f"{level:.5f}")
    lines += [".nodeset v(s)=1.9 v(out)=1.9 v(p)=1.9 v(mline)=1.9"]
    lines += [".control", "save bus vout0", "tran 1n $&t_stop 0 5n",
              "meas tran dark_out avg v(bus) from=$&t_dark_valid to=$&t_dark_end",
              "meas tran dark_ref avg v(vout0) from=$&t_dark_valid to=$&t_dark_end",
              "let offset = dark_out - dark_ref", 'echo "dark_offset = $&offset"', ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(include):
    """Current into an off cell held at the ends of the stored range, at the corner's temperature."""
    lines = ["Leakage of off memory cells", "", ".option gmin=1e-15"] + include + [""] + supplies()
    lines += memory([]) + [
        "vline mline 0 1.9",
        "vlow xmemory.cell0 0 1.1",
        "vhigh xmemory.cell1 0 1.9",
        *held_cells([0, 1]),
        ".control", "op",
        "let low = -i(vlow)", "let high = -i(vhigh)",
        'echo "leakage_low = $&low"', 'echo "leakage_high = $&high"',
        ".endc", ".end", ""]
    return "\n".join(lines)


# Noise analysis: 1 kHz to 10 GHz, so the sum holds every phase's bandwidth
NOISE_SWEEP = "dec 20 1e3 1e10 1"

# Switch states of each sampling event that reaches a read
NOISE_STATES = {
    "clamp": {"clamp": True, "write": True},
    "write": {"clamp": False, "write": True},
    "s1": {"ref": True, "fb": True, "az": True, "oclamp": True, "colsel": True, "read": True},
    "s2": {"ref": True, "fb": True, "oclamp": True, "colsel": True, "read": True},
    "reset": {"flip": True, "az": True, "oclamp": True, "colsel": True, "read": True},
    "integrate": {"flip": True, "integ": True, "colsel": True, "read": True},
}


def noise_deck(include, event, output, g_level, col_level, observer=None):
    """One sampling event's noise, with every switch held in that phase's state.

    COL comes from a noiseless source, because the pixel model's own noise is not the column's.
    1 MH inductors give floating nodes their DC level and are open above 1 kHz."""
    states = NOISE_STATES[event]
    front = {name: states.get(name, False) for name in FRONT_SWITCHES}
    back = {name: states.get(name, False) for name in INTEGRATOR_SWITCHES}
    cell = event == "write"
    selected = {0: cell or event == "integrate", 16: event == "s2"}
    lines = [f"Noise of the {event} event", ""] + include + [""] + supplies()
    lines += static_gates(front) + static_gates(back)
    lines += [f"vsel0_on sel0_on 0 {{{'vdd' if selected[0] else '0'}}}",
              f"vsel0_off sel0_off 0 {'0' if selected[0] else '2.6'}",
              f"vsel16_on sel16_on 0 {{{'vdd' if selected[16] else '0'}}}",
              f"vsel16_off sel16_off 0 {'0' if selected[16] else '2.6'}",
              f"vcol col 0 dc {col_level:.5f} ac 1",
              "xbuffer col mline clamp_on clamp_off write_on write_off 0 vdda vref nbias pbias vdda 0 column_buffer"]
    lines += memory([0, 16]) + integrator()
    if not states.get("clamp"):
        lines += [f"vg g_force 0 {g_level:.5f}", "lg g_force xbuffer.g 1meg"]
    if not states.get("az"):
        lines += ["lloop out s 1meg"]
    if not states.get("ref"):
        lines += ["lp p vref 1meg"]
    if not (states.get("oclamp") or states.get("integ")):
        lines += ["lout_col out_col vout0 1meg"]
    if not states.get("colsel"):
        lines += ["lbus bus vout0 1meg"]
    if not states.get("fb") and not states.get("flip"):
        lines += ["lx xintegrator.xnetwork_x p 1meg", "ly xintegrator.xnetwork_y vref 1meg"]
    # Hold every cell behind an open select
    # The transient fallback that a floating cell forces ends with the 1 MH inductors far from DC,
    # the OTA at its rail and G off its level
    lines += held_cells([k for k in (0, 16) if selected[k]])
    if not (states.get("read") or states.get("write")):
        lines += ["lline mline vref 1meg"]
    if observer is not None:
        # Charge of the S island, read by a noiseless probe with no load on the circuit
        # S and out_col freeze together, and Cint carries out_col's noise onto S, so their noise must
        # be taken as one quantity, k_s v(s) - k_out_col v(out_col), not summed as independent
        k_s, k_out_col = observer
        lines += [f"eobserve observe 0 poly(2) s 0 out_col 0 0 {k_s:.6g} {-k_out_col:.6g}"]
        output = "observe"
    lines += [".nodeset v(s)=1.9 v(out)=1.9 v(p)=1.9", "", ".control",
              f"noise v({output}) vcol {NOISE_SWEEP}", "setplot noise2", "print all",
              "let total = onoise_total", f'echo "{event}_noise = $&total"', ".endc", ".end", ""]
    return "\n".join(lines)


def line_capacitance_deck(include):
    """Capacitance of MLINE with every cell and the write gate open: C = Im(I) / (2 pi f)."""
    lines = ["Memory line capacitance", ""] + include + [""] + supplies()

    # Hold the OTA in unity gain on VREF, because open loop its output at a rail left the extracted
    # mirror's nodes without a solution at fs; read stays open, so MLINE sees neither
    # Set S, P and both bias nodes near their levels, because with the IBIAS gate in the bias path
    # gmin stepping failed at fs and 85 C from OUT's nodeset alone
    # Close the clamp, because G behind Cc has no other DC path; write stays open
    lines += static_gates({name: name in ("ref", "az", "clamp") for name in FRONT_SWITCHES + INTEGRATOR_SWITCHES})
    lines += ["vcol col 0 {vdd-1.2}",
              "xbuffer col mline clamp_on clamp_off write_on write_off 0 vdda vref nbias pbias vdda 0 column_buffer"]
    lines += memory([]) + integrator() + held_cells([])
    lines += ["vline mline 0 dc 1.9 ac 1", "rs s vref 1g", "rp p vref 1g", "rbus bus vout0 1g",
              "rout_col out_col vout0 1g", ".nodeset v(out)=1.9 v(s)=1.9 v(p)=1.9 v(nbias)=0.8 v(pbias)=2.4",
              ".control", "ac lin 1 1e6 1e6",
              "let line = -imag(i(vline)) / (2 * pi * 1e6)", 'echo "line_capacitance = $&line"',
              ".endc", ".end", ""]
    return "\n".join(lines)
