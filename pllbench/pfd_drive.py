"""ref and fb as the loop drives them: the reference from a ramp source, fb from the divider's output stage."""

# the ref port's stated edge, 20 to 80% from a 50 ohm source
SOURCE_OHM = 50
FAST_RISE_S = 100e-12
SLOW_RISE_S = 400e-12
# ref's route in pll_core
REFERENCE_WIRE_F = 3e-15
# fb's fall at the fixture's source to its rise at the pin, at tt; a starting point, since benches line the pins up
FEEDBACK_LEAD_S = 285e-12

FEEDBACK = """
* fb through a copy of the divider's output stage with its loads; the inv_1 at the input is a bench fixture that
* stands in for the last TSPC stage, whose 0.84 um devices drive q4
vfbsource fbsource 0 pulse({vdd} 0 {start} 40p 40p {width} {period})
xfbstage fbsource 0 0 vdd vdd fb_q4 sky130_fd_sc_hd__inv_1
cw_fb_q4 fb_q4 0 1f
xfbb fb_q4 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1
cw_fb_b fb_b 0 2f
* the counting flip-flop's clock pin, as the one inverter it drives; the flip-flop itself gave a mismatch sample's
* operating point no solution at ss_hot
xfbhalfclkn fb_half_clk fb_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfbhalfclkp fb_half_clk fb_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_fb_half_clk fb_half_clk 0 2f
xfbdrive fb_b 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
* 10 fF in the divider and 5 fF in pll_core
cw_fb fb 0 15f
"""


def ramp_s(rise_s):
    """Length of a linear ramp with this 20 to 80% rise."""
    if not rise_s > 0:
        raise ValueError(f"rise time {rise_s!r} is not positive")
    return rise_s / 0.6


def feedback(vdd, pin_s, period_s, shift=""):
    """The fb fixture, with fb's rising edge near pin_s at tt, and its source's start time.

    shift is an ngspice expression added to the start (such as "+offset/2").
    """
    start = pin_s - FEEDBACK_LEAD_S - 20e-12
    text = (FEEDBACK.replace("{vdd}", f"{vdd:.4f}").replace("{start}", f"{{{start:.6e}{shift}}}" if shift else f"{start:.6e}")
            .replace("{width}", f"{period_s / 2 - 40e-12:.6e}").replace("{period}", f"{period_s:.6e}"))
    return text, start


def reference_pulse(vdd, middle_s, rise_s, period_s):
    """A periodic ref source with its rising edge's middle at middle_s, and its 50 ohm and route."""
    ramp = ramp_s(rise_s)
    return "\n".join([
        f"vrefsource refsource 0 pulse(0 {vdd:.4f} {middle_s - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
        f"{period_s / 2 - ramp:.6e} {period_s:.6e})",
        *reference_load()])


def reference_pwl(vdd, middles_s, rises_s, period_s, shift=""):
    """A ref source with one rising edge a cycle, edge k centred on middles_s[k] with rise rises_s[k].

    shift is an ngspice expression added to every time point (such as "-offset/2"), so that alterparam moves it.
    """
    if len(middles_s) != len(rises_s) or not middles_s:
        raise ValueError("one rise time for each reference edge")
    points = ["0 0"]
    for middle, rise in zip(middles_s, rises_s):
        ramp = ramp_s(rise)
        for time, level in ((middle - ramp / 2, 0), (middle + ramp / 2, vdd), (middle + period_s / 2 - ramp / 2, vdd),
                            (middle + period_s / 2 + ramp / 2, 0)):
            points.append(f"{{{time:.6e}{shift}}} {level:.4f}")
    return "\n".join([f"vrefsource refsource 0 pwl({' '.join(points)})", *reference_load()])


def reference_load():
    return [f"* {SOURCE_OHM} ohm source, a bench fixture, and ref's route",
            f"rrefsource refsource ref {SOURCE_OHM}", f"cw_ref ref 0 {REFERENCE_WIRE_F:.3e}"]
