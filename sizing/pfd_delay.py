# ==============================================================================
# pfd_delay.py  PFD reset delay against the flop output pull-up
# ==============================================================================

import re
import sys

import spice

WIDTHS = [4, 6, 8, 10, 12]            # um, each device of the series pull-up
LEADS = [0, -1e-9, 1e-9]              # s, div ahead of ref
RW_LENGTHS = [12, 13.8, 16]           # um, wide-flag resistor at 0.5 um width
FOLDER = spice.ROOT / "build" / "pfd" / "sizing"

# load and stimulus of benches/pfd.sp, one case a run
# Widths are the time above half supply, so a runt that never reaches it
# reads as zero width with its peak beside it. Skew is taken only where up
# is not the lagging output, which can be a runt.
SKEW = """meas tran up_rise  when v(up)={half}  rise=1 td=3.5n
meas tran upb_fall when v(upb)={half} fall=1 td=3.5n"""
STIMULUS = """
vdd_pfd   vdd_s    0        {vdd}
rdd_pfd   vdd_s    vdd      0.5
vref      refs     0        pulse(0 {vdd} 1n 30p 30p 2.47n 5n)
rref      refs     ref      50
vdiv      divs     0        pulse(0 {vdd} %(start)g 30p 30p 0.97n 10n)
rdiv      divs     div      200
vhold     holds    0        pwl(0 {vdd} 1.2n {vdd} 1.23n 0)
rhold     holds    hold     100
vclear    clears   0        pwl(0 {vdd} 1.0n {vdd} 1.03n 0)
rclear    clears   clear    200
xpfd      ref div hold clear up upb dn dnb wide vdd 0 pfd
cw_wide   wide     0  10f
vdd_load  vdd_load 0        {vdd}
vout      out      0        0.6
rpd       vdd_load pd       400
rnd       nd       0        400
xpsw_out  out      upb  pd  vdd_load  sg13_lv_pmos  w=120u  l=0.13u  ng=24
xpsw_dum  out      up   pd  vdd_load  sg13_lv_pmos  w=120u  l=0.13u  ng=24
xnsw_out  out      dn   nd  0         sg13_lv_nmos  w=60u   l=0.13u  ng=12
xnsw_dum  out      dnb  nd  0         sg13_lv_nmos  w=60u   l=0.13u  ng=12
cw_up     up       0  10f
cw_upb    upb      0  10f
cw_dn     dn       0  10f
cw_dnb    dnb      0  10f
.option method=trap
"""
BENCH = STIMULUS + """.control
tran 1p 9.5n 0 20p
%(skew)s
linearize v(up) v(dn)
let width_up = mean(v(up) gt {half}) * length(time) * 1p
let width_dn = mean(v(dn) gt {half}) * length(time) * 1p
let peak_up = vecmax(v(up))
let peak_dn = vecmax(v(dn))
print width_up width_dn peak_up peak_dn
.endc
.end
"""


def circuit(width):
    """The PFD with the flop's series pull-up set to one width."""
    text = (spice.ROOT / "circuits" / "pfd.sp").read_text()
    for name in ("xq_pa", "xq_pb"):
        text = re.sub(rf"(?m)^({name}\s.*?)w=[0-9.]+u", rf"\g<1>w={width}u", text)
    return text


# ------------------------------------------------------------------ wide flag

# clear is released before hold, and the flag is read 2 ns after the pulse
WIDE = STIMULUS + """.control
tran 1p 9.5n 0 20p
meas tran width_up trig v(up) val={half} rise=1 td=3.5n targ v(up) val={half} fall=1 td=3.5n
meas tran flag find v(wide) at=8.9n
.endc
.end
"""


def wide_circuit(length):
    """The PFD with the wide-flag resistor set to one length."""
    text = (spice.ROOT / "circuits" / "pfd.sp").read_text()
    return re.sub(r"(?m)^(xrw\s.*?)l=[0-9.]+u", rf"\g<1>l={length}u", text)


def wide_threshold(corner, length):
    """Shortest up pulse that sets the flag, by bisection on the lead to 17 ps."""
    half = spice.CORNERS[corner]["vdd"] / 2
    folder = FOLDER / "wide" / corner

    def case(lead):
        deck = "pfd wide flag threshold\n" + spice.header(corner) + wide_circuit(length)
        deck += (WIDE % {"start": 6e-9 + lead}).replace("{half}", str(half))
        return spice.measures(spice.run(deck, folder, f"rw{length}_l{lead * 1e12:.0f}"))

    short, long = 0.2e-9, 2.4e-9
    for _ in range(7):
        lead = (short + long) / 2
        if case(lead)["flag"] > half:
            long = lead
        else:
            short = lead
    return case(long)["width_up"]


def wide_table():
    rows = ["rw_um " + " ".join(f"{corner + '_ns':>8}" for corner in spice.CORNERS)]
    for length in RW_LENGTHS:
        thresholds = [wide_threshold(corner, length) * 1e9 for corner in spice.CORNERS]
        rows.append(f"{length:5g} " + " ".join(f"{value:8.3f}" for value in thresholds))
    table = "\n".join(rows) + "\n"
    (FOLDER / "wide_threshold.txt").write_text(table)
    print(table)


# ------------------------------------------------------------------ main

def main(corner="tt"):
    half = spice.CORNERS[corner]["vdd"] / 2
    rows = ["width_um lead_ns up_ps dn_ps up_peak_v dn_peak_v skew_ps"]
    for width in WIDTHS:
        for lead in LEADS:
            deck = "pfd delay sweep\n" + spice.header(corner) + circuit(width)
            fields = {"start": 6e-9 - lead, "skew": SKEW if lead <= 0 else ""}
            deck += (BENCH % fields).replace("{half}", str(half))
            name = f"w{width}_l{lead * 1e9:+.0f}"
            found = spice.measures(spice.run(deck, FOLDER / corner, name))
            skew = f"{(found['up_rise'] - found['upb_fall']) * 1e12:7.1f}" if lead <= 0 else "      -"
            rows.append(f"{width:8g} {lead * 1e9:7.1f} {found['width_up'] * 1e12:5.0f} "
                        f"{found['width_dn'] * 1e12:5.0f} {found['peak_up']:9.2f} "
                        f"{found['peak_dn']:9.2f} {skew}")
    table = "\n".join(rows) + "\n"
    (FOLDER / f"pfd_delay_{corner}.txt").write_text(table)
    print(table)
    wide_table()


if __name__ == "__main__":
    main(*sys.argv[1:])
