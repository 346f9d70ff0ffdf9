# ==============================================================================
# div_delay.py  CML latch delay table and 2/3 cell sizing
# ==============================================================================

import itertools
import sys

import spice

FOLDER = spice.ROOT / "build" / "divider" / "sizing"
SWING = 0.4            # V, load resistor times tail current
SHEET = 260.0          # ohm per square, rppd at typical
FAST_INPUT = 4.8e9     # Hz, top of the band search, cell 1
HALF_INPUT = 2.4e9     # Hz, top clock of cell 2
SLOW_INPUT = 1.75e9    # Hz, lowest clock of cell 2
CLOCK_LOAD = "25f"     # next cell's coupled clock input and its wire
SWING_MIN = 0.3        # V per side at the outputs that clock the next cell

# ------------------------------------------------------------------ toggle deck

LATCH = """
.subckt latch ck_p ck_n d_p d_n q_p q_n bias vdd vss
xload_p  vdd  q_p  vss  rppd  w=1u  l={length}u  b=0
xload_n  vdd  q_n  vss  rppd  w=1u  l={length}u  b=0
xsample_p  q_n  d_p  sample  vss  sg13_lv_nmos  w={data}u   l=0.13u  ng=2
xsample_n  q_p  d_n  sample  vss  sg13_lv_nmos  w={data}u   l=0.13u  ng=2
xhold_p    q_n  q_p  hold    vss  sg13_lv_nmos  w={hold}u   l=0.13u  ng=2
xhold_n    q_p  q_n  hold    vss  sg13_lv_nmos  w={hold}u   l=0.13u  ng=2
xclock_p   sample  ck_p  tail  vss  sg13_lv_nmos  w={clock}u  l=0.13u  ng=2
xclock_n   hold    ck_n  tail  vss  sg13_lv_nmos  w={clock}u  l=0.13u  ng=2
xtail      tail    bias  vss   vss  sg13_lv_nmos  w={tail}u   l=0.26u  ng=4
cw_q_p q_p vss {load}
cw_q_n q_n vss {load}
.ends
"""


def deck(corner, frequency, size, timed):
    """Two latches as a divide-by-2, clocked by a 0.3 V sine on a 0.8 V common mode.

    The second latch follows the falling clock crossing at 19.5 periods.
    """
    current = size["current"]
    length = SWING / current / SHEET
    text = "CML toggle delay\n" + spice.header(corner) + LATCH.format(
        length=f"{length:.3g}", data=f"{size['data']:.3g}", hold=f"{size['hold']:.3g}",
        clock=f"{size['clock']:.3g}", tail=f"{size['tail']:.3g}", load=CLOCK_LOAD)
    period = 1 / frequency
    timing = f""".meas tran output_edge when v(b_p)=v(b_n) td={19.5 * period:.4g} cross=1
.meas tran delay_ps param='(output_edge-{19.5 * period:.4g})*1e12'"""
    text += f"""
vdd   vdd  0  {{vdd}}
vck_p ck_p 0  sin(0.8 0.15 {frequency} 0 0 0)
vck_n ck_n 0  sin(0.8 0.15 {frequency} 0 0 180)
ibias vdd  bias {current / 4:.4g}
xdiode bias bias 0 0 sg13_lv_nmos w={size['tail'] / 4:.3g}u l=0.26u
x1 ck_p ck_n b_n b_p a_p a_n bias vdd 0 latch
x2 ck_n ck_p a_p a_n b_p b_n bias vdd 0 latch
.ic v(a_p)=1.2 v(a_n)=0.8
.option method=trap
.tran {period / 50:.4g} {30 * period:.4g}
{timing if timed else ""}
.meas tran top max v(b_p) from={20 * period:.4g} to={30 * period:.4g}
.meas tran bottom min v(b_p) from={20 * period:.4g} to={30 * period:.4g}
.meas tran swing param='top-bottom'
.end
"""
    return text


def measure(corner, frequency, size, name, timed):
    log = spice.run(deck(corner, frequency, size, timed), FOLDER, name)
    found = spice.measures(log)
    if "swing" not in found:
        raise RuntimeError(f"no swing in {name}")
    return found


# ------------------------------------------------------------------ sweep

def main():
    rows = []
    # tail current against width scale, widths in um per 0.2 mA
    for current, width in itertools.product([0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3], [0.75, 1.0]):
        scale = current / 0.2e-3
        size = {"current": current, "data": 4 * width * scale, "hold": 4 * width * scale,
                "clock": 6 * width * scale, "tail": 16 * scale}
        name = f"toggle_{current * 1e6:.0f}u_{width}"
        # a toggle that never crosses fails its delay measure, so time it only once it swings
        swings = [measure("slow", rate, size, f"{name}_{rate / 1e9:.2f}", timed=False)["swing"]
                  for rate in (FAST_INPUT, HALF_INPUT, SLOW_INPUT)]
        delay = float("nan")
        if swings[0] > 0.1:
            delay = measure("slow", FAST_INPUT, size, name + "_timed", timed=True)["delay_ps"]
        rows.append((current, width, delay, *swings))

    table = FOLDER / "div_delay.csv"
    lines = ["current_ma,width_scale,delay_ps,swing_4g8_v,swing_2g4_v,swing_1g75_v"]
    lines += [f"{c * 1e3:.3f},{w},{d:.1f},{a:.3f},{b:.3f},{e:.3f}" for c, w, d, a, b, e in rows]
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # cell 1: the largest swing into the next clock at 4.8 GHz within 0.4 mA a latch,
    # the budget's ceiling; cell 2: least current that holds SWING_MIN at 2.4 and 1.75 GHz
    first = [row for row in rows if row[0] <= 0.4e-3]
    second = [row for row in rows if row[4] >= SWING_MIN and row[5] >= SWING_MIN]
    if not first or not second:
        print("no size meets the swing at the slow corner")
        return 1
    cell1 = max(first, key=lambda row: row[3])
    cell2 = min(second, key=lambda row: (row[0], -row[4]))
    print(f"cell1_latch_ma = {cell1[0] * 1e3:.3f}")
    print(f"cell1_width_scale = {cell1[1]}")
    print(f"cell1_delay_ps = {cell1[2]:.1f}")
    print(f"cell1_swing_4g8_v = {cell1[3]:.3f}")
    print(f"cell2_latch_ma = {cell2[0] * 1e3:.3f}")
    print(f"cell2_width_scale = {cell2[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
