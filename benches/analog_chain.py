#------------------------------------------------------------------------------
# analog_chain.py  Deck lines of the analog blocks at one code
#------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
import burnish_trim
from gmr_measure import code_bits

OUTPUT_V    = 0.6        # V, branch outputs, inside 0.3 V to vdd - 0.4 V at both supplies
HEADROOM_V  = 0.4        # V, the noise branch sits this far below the supply
SOURCE_R    = "1k"       # every control input and vref through a real source impedance
BAND_PIECES = 4          # band0..band3 of burnish_dist


def core(env, header, supply, code=None, ac=False):
    """Supply, core, start-up and trim array, at a code or decoded from v(code)."""
    lines = [
        f'.include "{header}"',
        f'.include "{env["netlist"]}"',
        "",
        "* supply, core and trim array",
        f"Vdd    vdd    0      dc {supply} ac 1" if ac else f"Vdd    vdd    0      {supply}",
        "Xcore  vdd    0      vbn  vbp  vcn  rtopc  burnish_core",
        "Xstart vdd    0      vbn  vbp  ok     burnish_startup",
        "Vrtop  rtopc  rtopt  0",
        "Xtrim  vdd    0      rtopt t0 t1 t2 t3 t4 t5 t6  burnish_trim",
    ]
    if code is None:
        # One swept source carries the code, decoded into the seven bits, so
        # that each code's operating point starts from the last one.
        lines.append("Vcode  code   0      0")
        for bit in range(burnish_trim.BITS):
            lines += [f"Bt{bit}    t{bit}s    0      v = {supply} * (floor((v(code) + 0.5) / {2**bit})"
                      f" - 2 * floor((v(code) + 0.5) / {2**(bit + 1)}))",
                      f"Rt{bit}    t{bit}s    t{bit}     {SOURCE_R}"]
    else:
        for bit, value in enumerate(code_bits(code)):
            lines += [f"Vt{bit}    t{bit}s    0      {supply if value else 0}",
                      f"Rt{bit}    t{bit}s    t{bit}     {SOURCE_R}"]
    return lines


def circuit(env, header, supply, code=None, enable=True, noise_branch=False):
    lines = core(env, header, supply, code, ac=noise_branch)
    lines += [
        "",
        "* distribution and comparator, strobe held low, branch gates joined, no finger or band piece moved",
        "Xdist  vdd 0 vbn vcn en hold up down band0 band1 band2 band3 pin vpg vcp vpt mret",
        "+      out0 out1 out2 out3 out4 out5 out6 out7 burnish_dist",
        "Vup    ups    0      0",
        f"Rup    ups    up     {SOURCE_R}",
        "Vdown  downs  0      0",
        f"Rdown  downs  down   {SOURCE_R}",
    ]
    for piece in range(BAND_PIECES):
        lines += [f"Vband{piece} band{piece}s 0      0",
                  f"Rband{piece} band{piece}s band{piece}  {SOURCE_R}"]
    lines += [
        "Vmaster mret  0      0",
        "Vhold  holds  0      0",
        f"Rhold  holds  hold   {SOURCE_R}",
        "Xcomp  vdd    0      vpt  pin  vref  clk  en  cmp  burnish_comp",
        f"Ven    ens    0      {supply if enable else 0}",
        f"Ren    ens    en     {SOURCE_R}",
        "Vclk   clks   0      0",
        f"Rclk   clks   clk    {SOURCE_R}",
        "Vref   vrefs  0      {vref}",
        f"Rref   vrefs  vref   {SOURCE_R}",
        "",
        "* resistor pin",
        "Vsense pin    pinr   0",
        "Rext   pinr   0      {rext}",
        "",
        "* branch outputs",
    ]
    for out in range(8):
        level = supply - HEADROOM_V if noise_branch and out == 0 else OUTPUT_V
        lines.append(f"Vo{out}    out{out}   0      {level}")
    return lines
