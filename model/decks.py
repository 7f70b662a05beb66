"""ngspice decks of the model's block runs: refgen, bias_casc and the core, its outputs held."""
import re

from model import design

CELLS = len(design.CELL_UNITS)
HOLD_STEP_V = 0.05       # output level steps of the Z_u sweep
NOISE_BAND_HZ = (10.0, design.UPDATE_RATE_HZ / 2)


class DeckError(Exception):
    pass


def rref_instance(netlist):
    """R_REF's instance name in vi_ref, the one res_high_po_5p73 between SENSE and VSSA: XRREF on the sheet,
    a number in an extraction. Its noise is read by that name."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise DeckError(f"cannot read {netlist}: {error}") from None
    match = re.search(r"^\.subckt vi_ref\b.*?^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise DeckError(f"{netlist} has no subcircuit vi_ref")
    found = []
    for line in match.group(0).splitlines()[1:]:
        fields = line.split()
        if (len(fields) >= 5 and fields[0][0] in "Xx" and fields[4].lower() == design.R_REF_CELL
                and {fields[1].upper(), fields[2].upper()} == {"SENSE", "VSSA"}):
            found.append(fields[0].lower())
    if len(found) != 1:
        raise DeckError(f"{len(found)} resistors {design.R_REF_CELL} between SENSE and VSSA in vi_ref, not one")
    return found[0]


def cell_names():
    return [f"m_cell_{cell}" for cell in range(CELLS)]


def circuit(title, header, netlist, root, seed=None, nominal=False, steered=False):
    """Reference, bias and one extracted core, both outputs held V_HOLD below VDDA; IOUTP's current in VSENSE.

    Every cell steers to IOUTP unless `steered`, where the level of VSEL picks the one cell that does and the
    rest go to IOUTN."""
    lines = [f"* model: {title}"]
    if seed is not None:
        # A further array draw of the sample: ngspice keeps the first seed option, so this one goes
        # ahead of the header's.
        lines.append(f".option seed={seed}")
    lines += [f".include {header}",
              f".include {netlist}",
              f".include {root}/spice/refgen.spice"]
    if nominal:
        # The devices as the kit has them at the corner, without a mismatch draw: the last value counts.
        lines.append(".param MC_MM_SWITCH=0")
    lines += ["",
              "* SUPPLY, REFERENCE AND BIAS",
              "VDDA vdda 0 {vdd}",
              "VREF vref_source 0 {vref} ac 1",
              "RREF vref_source vref 1k",
              "XREF vdda 0 vref ibn ibc ibs 0 vdda refgen",
              "XBIAS vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc",
              "",
              "* OUTPUT LEVEL",
              "* VSENSE carries IOUTP's current; HSENSE turns it into a node voltage for .noise.",
              f"VHOLD vdda hold_top {design.V_HOLD_DROP_V}",
              "VSENSE hold_top ioutp 0",
              "HSENSE sense 0 VSENSE 1",
              f"VHOLDN vdda ioutn {design.V_HOLD_DROP_V}",
              "",
              "* CORE"]
    order = range(CELLS - 1, -1, -1)
    if steered:
        lines += ["* Cell k steers to IOUTP while VSEL = k: on gates at VDDA, off gates at VSWL, as the drivers",
                  "* leave them.",
                  "VSEL sel 0 0"]
        for cell in order:
            lines.append(f"BGP{cell} gp{cell} 0 V = abs(v(sel) - {cell}) < 0.5 ? v(vdda) : v(vswl)")
            lines.append(f"BGN{cell} gn{cell} 0 V = abs(v(sel) - {cell}) < 0.5 ? v(vswl) : v(vdda)")
        gates = " ".join(f"gp{cell}" for cell in order) + " " + " ".join(f"gn{cell}" for cell in order)
    else:
        gates = " ".join("vdda" for _ in order) + " " + " ".join("vswl" for _ in order)
    lines.append(f"XARRAY 0 vbn vbc {gates} ioutp ioutn cs_array")
    return "\n".join(lines) + "\n"


def print_cells():
    lines = [f"let m_cell_{cell} = i(VSENSE)[{cell}]" for cell in range(CELLS)]
    return "\n".join(lines) + "\nprint " + " ".join(cell_names()) + "\n"


def mismatch(header, netlist, root, seed=None):
    """One array draw, the header's own seed or a further one: each cell's current, one cell at a time.

    The sweep steps VSEL over the cells, each point starting from the one before; the two outputs' sum must
    stay put, or the run fails."""
    title = "array draw, the sample's seed" if seed is None else f"array draw, seed {seed}"
    return (circuit(title, header, netlist, root, seed, steered=True) +
            ".control\n"
            "* Tight tolerances: the bit-0 cell carries 1/255 of the branch currents around it.\n"
            "option reltol=1e-6\n"
            f"dc VSEL 0 {CELLS - 1} 1\n"
            "let total = i(VSENSE) + i(VHOLDN)\n"
            "if vecmax(total) - vecmin(total) > 1e-4 * vecmax(total)\n"
            "  echo model: the outputs' sum moved while the cells were steered\n"
            "  quit 1\n"
            "end\n" +
            print_cells() + "let m_done = 1\nprint m_done\nquit 0\n.endc\n.end\n")


def mismatch_expected():
    return cell_names() + ["m_done"]


def main(header, netlist, root, rref):
    """Without mismatch: full scale, Z_u sweep, bias rejection, R_REF's resistor, .noise; rref is R_REF's
    instance name in vi_ref."""
    hold = design.V_HOLD_DROP_V
    length = design.R_REF_LENGTH_UM
    text = circuit("block runs at the corner", header, netlist, root, nominal=True)
    text += f"""
* LONE RESISTORS OF R_REF'S WIDTH
* The drawn length and twice it, each at VREF's field, so that the pair gives the length's share and the
* heads' share of R_REF at the corner.
VRA ra 0 {{vref}}
XRA 0 ra 0 {design.R_REF_CELL} L={length}
VRB rb 0 {{2 * vref}}
XRB 0 rb 0 {design.R_REF_CELL} L={2 * length}

.control
op
let m_ifs = i(VSENSE)
let m_vbn = v(vbn)
let m_vbc = v(vbc)
let m_r_a = v(ra) / -i(VRA)
let m_r_b = v(rb) / -i(VRB)
print m_ifs m_vbn m_vbc m_r_a m_r_b

* OUTPUT IMPEDANCE
* Tight tolerances: the full-scale current moves by a few ppm over the sweep.
option reltol=1e-7 abstol=1e-15 vntol=1e-9
dc VHOLD {hold - HOLD_STEP_V} {hold + HOLD_STEP_V} {HOLD_STEP_V}
let m_ifs_hold_low = i(VSENSE)[0]
let m_ifs_hold_high = i(VSENSE)[2]
print m_ifs_hold_low m_ifs_hold_high

* BIAS REJECTION
* Over the whole supply range at the corner's process and temperature: full scale bows with VDDA, so the
* slope at one end would miss part of the shift.
dc VDDA {design.VDDA_RANGE_V[0]} {design.VDDA_RANGE_V[1]} {(design.VDDA_RANGE_V[1] - design.VDDA_RANGE_V[0]) / 2:.4f}
let m_ifs_supply_low = i(VSENSE)[0]
let m_ifs_supply_high = i(VSENSE)[2]
print m_ifs_supply_low m_ifs_supply_high

* NOISE
* KLU has no .noise in ngspice: the default solver takes over from here, its own operating point first.
option reltol=1e-3 abstol=1e-12 vntol=1e-6
option sparse
op
noise v(sense) VREF dec 20 {NOISE_BAND_HZ[0]} {NOISE_BAND_HZ[1]} 1
* The integrated plot is current after .noise; the spectrum's plot is the one before it.
let m_onoise_total = onoise_total
let m_rref_thermal = onoise_total_r.xref.xvi.{rref}.x0.rbody_thermal
print m_onoise_total m_rref_thermal
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
let m_done = 1
print m_done
quit 0
.endc
.end
"""
    return text


def main_expected():
    return ["m_ifs", "m_vbn", "m_vbc", "m_r_a", "m_r_b", "m_ifs_hold_low", "m_ifs_hold_high",
                           "m_ifs_supply_low", "m_ifs_supply_high", "m_onoise_total", "m_rref_thermal",
                           "m_done"]
