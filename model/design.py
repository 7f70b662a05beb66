"""Design intent of idac8: what the circuit is meant to be, typed from the architecture.

Sources are cited by the architecture's title, "idac8 - architecture", and its sections. What the
devices do at a corner (unit sigma, output impedance, sheet resistance, bias rejection, noise) is not
here: it comes from the block runs of the model bench.
"""

# SEGMENTATION
# "Blocks" table, cs_array: 15 cells of 16 + bits 8/4/2/1; cell C[i] as the schematic numbers it
THERMOMETER_CELLS = 15
THERMOMETER_UNITS = 16
BINARY_UNITS = (1, 2, 4, 8)                                   # C[0] .. C[3]
CELL_UNITS = BINARY_UNITS + (THERMOMETER_UNITS,) * THERMOMETER_CELLS
UNITS = sum(CELL_UNITS)                                       # 255
BITS = 8
CODES = 2 ** BITS

# FULL-SCALE CHAIN
# "Revision 3": R_REF of res_high_po, 25.0 kohm with heads, W = 5.73 um for matching, length tuned by a tt
# operating point (440 um); I_REF = VREF / R_REF
R_REF_WIDTH_UM = 5.73
R_REF_LENGTH_UM = 440.0
R_REF_CELL = "sky130_fd_pr__res_high_po_5p73"
# "Revision 3": the reference and IBN units are source-degenerated with matched res_high_po, so
# IBN / I_REF is the ratio of the degeneration resistors, RSR / RSN (each two W = 5.73 um segments of
# L = 54.1 um, interdigitated in one row)
DEGENERATION_RSR_UM = 2 * 54.1
DEGENERATION_RSN_UM = 2 * 54.1
IBN_MIRROR_GAIN = DEGENERATION_RSR_UM / DEGENERATION_RSN_UM
# "Blocks" table, bias_casc: 10-unit replica fed 20 uA -> VBN (ratio 255/10)
REPLICA_UNITS = 10
ARRAY_GAIN = UNITS / REPLICA_UNITS

# OUTPUT
# "Ports of idac8": bench load 1 kohm || 2 pF to VDDA on each output
R_LOAD_OHM = 1e3
# The block runs hold every cell's switch drain this far below VDDA, the full-scale drop of 510 uA in the
# load; the model's unit current I_u is defined there (V_0).
V_HOLD_DROP_V = 0.51
# "Budgets", supply range of the supply-shift row
VDDA_RANGE_V = (1.62, 1.98)
# "Ports of idac8": 10 MHz update clock; the noise bandwidth runs to its Nyquist frequency
UPDATE_RATE_HZ = 10e6

# GRADIENT STUDY
# "Blocks" table, cs_array: V_ov about 0.25 V, so g_m / I_D = 2 / V_ov in strong inversion
UNIT_OVERDRIVE_V = 0.25
UNIT_GM_OVER_ID = 2.0 / UNIT_OVERDRIVE_V
# "Layout of the core" of the README: tile pitch of layout/cs_array.tcl's GEOMETRY section
TILE_X_UM = 21.0
TILE_Y_UM = 5.5


def full_scale_a(vref_v, r_ref_ohm):
    """I_FS = VREF / R_REF x IBN mirror gain x array-to-replica ratio."""
    return vref_v / r_ref_ohm * IBN_MIRROR_GAIN * ARRAY_GAIN
