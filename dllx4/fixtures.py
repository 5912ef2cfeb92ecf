# ============================================================================
# fixtures.py   deck fragments of the delay line for the benches
# ============================================================================
import numpy as np

EDGE     = 15e-12   # s, 10 to 90 % of the clock source
SOURCE_R = 1000     # Ohm, clock source impedance
BITS     = 4


def junctions(fins):
    """Junction areas and perimeters by the rule of the project's symbols."""
    return (f"asej={{{fins} * 918e-18}} adej={{{fins} * 918e-18}} "
            f"psej={{{fins} * 27e-9 + 68e-9}} pdej={{{fins} * 27e-9 + 68e-9}}")


def wire(*nets):
    """0.15 fF of wire on each net."""
    return "".join(f"CW{net} {net} VSS {{0.15f*wire*cscale}}\n" for net in nets)


# ----------------------------------------------------------------------------
# Supplies, bias and band code
# ----------------------------------------------------------------------------

def supplies():
    return "VDD VDD 0 {vdd}\nVSS VSS 0 0\n"


def bias(vctrl, tag=""):
    """replicabias at a fixed VCTRL; VBN{tag}, VBP{tag}, VPRE{tag} and ICP{tag} out.

    ICP feeds a diode-connected PMOS, as the charge pump's mirror would take it.
    """
    return (
        f"VCT{tag} VCTRL{tag} 0 {vctrl:.6g}\n"
        f"XBIAS{tag} VCTRL{tag} VDD VBN{tag} VBP{tag} VPRE{tag} ICP{tag} VDD VSS replicabias\n"
        f"NICP{tag} ICP{tag} ICP{tag} VDD VDD pmos_slvt l=40n nfin=3 {junctions(3)}\n"
        + wire(f"VCTRL{tag}", f"VBN{tag}", f"VBP{tag}", f"VPRE{tag}", f"ICP{tag}")
    )


def band(code, tag=""):
    """Static band code on BAND0{tag} to BAND3{tag}."""
    if int(code) != code or not 0 <= code < 1 << BITS:
        raise ValueError(f"band code must be a whole number from 0 to {(1 << BITS) - 1}, not {code}")
    return ("".join(f"VBAND{k}{tag} BAND{k}{tag} 0 {{vdd*{(int(code) >> k) & 1}}}\n"
                    for k in range(BITS))
            + wire(*(f"BAND{k}{tag}" for k in range(BITS))))


def band_nets(tag=""):
    return " ".join(f"BAND{k}{tag}" for k in range(BITS))


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

def clock(tag, period, duty=0.5, delay=0.0, edge=EDGE):
    """LINT{tag} and its complement LINC{tag}, high for duty of each period.

    LINT rises at delay + k period. Each source is a tanh of a cosine behind
    SOURCE_R, so its edges are real and it sets no breakpoints, at which the
    kit models can stall.
    """
    if not 0.05 <= duty <= 0.95:
        raise ValueError(f"duty must lie between 0.05 and 0.95, not {duty}")
    if period <= 0 or edge <= 0:
        raise ValueError("period and edge must be positive")
    omega = 2 * np.pi / period
    centre = delay + duty * period / 2
    level = np.cos(np.pi * duty)
    # 10 to 90 % is 2.2 / (sharpness * omega * sin(pi duty)) of the cosine
    sharpness = 2.2 / (omega * np.sin(np.pi * duty) * edge)
    argument = f"{sharpness:.6g}*(cos({omega:.8g}*(time-{centre:.8g}))-({level:.8g}))"
    return (
        f"BCK{tag} CK{tag} 0 V={{vdd/2}}*(1+tanh({argument}))\n"
        f"BCKB{tag} CKB{tag} 0 V={{vdd/2}}*(1-tanh({argument}))\n"
        f"RCK{tag} CK{tag} LINT{tag} {SOURCE_R}\n"
        f"RCKB{tag} CKB{tag} LINC{tag} {SOURCE_R}\n"
        + wire(f"LINT{tag}", f"LINC{tag}")
    )


# ----------------------------------------------------------------------------
# One stage driven and loaded as in the line
# ----------------------------------------------------------------------------

def tap_load(node, tag):
    """Input inverter of a tap buffer, as every unbuffered tap carries."""
    return (f"NTLP{tag} TL{tag} {node} VDD VDD pmos_rvt l=20n nfin=2 {junctions(2)}\n"
            f"NTLN{tag} TL{tag} {node} VSS VSS nmos_rvt l=20n nfin=2 {junctions(2)}\n"
            + wire(f"TL{tag}"))


def stage_nodes(tag):
    """Nodes of the stage under test; the A rail out is in phase with LINT."""
    return {
        "lint":  f"LINT{tag}",
        "linc":  f"LINC{tag}",
        "in_a":  f"IA{tag}",      # A0 of the line, stage 0 OUTB
        "in_b":  f"IB{tag}",      # B0, stage 0 OUTA
        "out_a": f"OA{tag}",      # A1, stage 1 OUTA
        "out_b": f"OB{tag}",      # B1, stage 1 OUTB
    }


def stage(tag, bias_tag="", band_tag=""):
    """A stage 0 copy drives the stage under test, which drives the next stage.

    Each tap of the driver and of the stage under test carries a mixer input
    and a tap-buffer input, as A0..A8 and B0..B8 do in the line. LINT{tag} and
    LINC{tag} must be driven, by clock() or by the bench.
    """
    node = stage_nodes(tag)
    bias_nets = f"VBN{bias_tag} VBP{bias_tag}"
    bands = band_nets(band_tag)
    return (
        f"XD{tag} {node['lint']} {node['linc']} {node['in_b']} {node['in_a']} "
        f"{bias_nets} {bands} VDD VSS delaystage\n"
        f"XS{tag} {node['in_b']} {node['in_a']} {node['out_a']} {node['out_b']} "
        f"{bias_nets} {bands} VDD VSS delaystage\n"
        f"XN{tag} {node['out_a']} {node['out_b']} NA{tag} NB{tag} "
        f"{bias_nets} {bands} VDD VSS delaystage\n"
        f"XMD{tag} {node['in_a']} {node['in_b']} MD{tag} VDD VSS phasemixer\n"
        f"XMS{tag} {node['out_a']} {node['out_b']} MS{tag} VDD VSS phasemixer\n"
        + tap_load(node["in_a"], f"IA{tag}") + tap_load(node["in_b"], f"IB{tag}")
        + tap_load(node["out_a"], f"OA{tag}") + tap_load(node["out_b"], f"OB{tag}")
        + tap_load(f"NA{tag}", f"NA{tag}") + tap_load(f"NB{tag}", f"NB{tag}")
        + wire(node["in_a"], node["in_b"], node["out_a"], node["out_b"],
               f"NA{tag}", f"NB{tag}", f"MD{tag}", f"MS{tag}")
    )


def stage_case(tag, vctrl, code, period, duty=0.5, delay=0.0):
    """A whole case: bias at vctrl, band code, clock and the stage."""
    return (bias(vctrl, tag) + band(code, tag) + clock(tag, period, duty, delay)
            + stage(tag, tag, tag))


# ----------------------------------------------------------------------------
# Transient control
# ----------------------------------------------------------------------------

def transient(stop, step, data, probes, options=""):
    """Trapezoidal transient to stop, written to data; ends with DECK DONE."""
    return (
        f".options method=trap {options}\n"
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}\n"
        f"wrdata {data} {' '.join(f'v({probe})' for probe in probes)}\n"
        "echo DECK DONE\n.endc\n.end\n"
    )
