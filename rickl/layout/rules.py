"""SKY130 drawing rules."""

# Layers as (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
LI_LABEL = (67, 5)
LI_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
VIA4 = (71, 44)
MET5 = (72, 20)
MET5_LABEL = (72, 5)
MET5_PIN = (72, 16)
CAPM = (89, 44)
POLYRES = (66, 13)
URPM = (79, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVNTM = (125, 20)
HVI = (75, 20)
LVID = (81, 60)
PNPID = (82, 44)

# Routing layers by tech LEF name, from the bottom up, as (drawn, label, pin)
METALS = {
    "li1": (LI, LI_LABEL, LI_PIN),
    "met1": (MET1, MET1_LABEL, MET1_PIN),
    "met2": (MET2, MET2_LABEL, MET2_PIN),
    "met3": (MET3, MET3_LABEL, MET3_PIN),
    "met4": (MET4, MET4_LABEL, MET4_PIN),
    "met5": (MET5, MET5_LABEL, MET5_PIN),
}

# Manufacturing grid (x.1b)
GRID = 0.005

# N-well
NWELL_2A = 1.27       # n-well spacing
NWELL_ENCLOSURE = 0.18  # n-well around p diffusion and n tap (diff/tap.8, diff/tap.10)

# Diffusion and tap
DIFFTAP_3 = 0.27      # diffusion and tap spacing

# Poly
POLY_8 = 0.13         # poly endcap past the diffusion

# Local interconnect contact
LICON_1 = 0.17        # contact size
LICON_2 = 0.17        # contact spacing
LICON_5C = 0.06       # diffusion around a contact, in the narrow direction
LICON_7 = 0.12        # tap around a contact, in one direction
LICON_8A = 0.08       # poly around a contact, in one direction
LICON_14 = 0.19       # poly contact to diffusion
NPC_LICON = 0.10      # nitride cut around a poly contact (licon.8 companion in the NPC section)

# Local interconnect and first metal
LI_5 = 0.08           # li around a contact, two adjacent sides
CT_1 = 0.17           # mcon size
CT_2 = 0.19           # mcon spacing
M1_4 = 0.03           # met1 around mcon
M1_5 = 0.06           # met1 around mcon, two adjacent sides
M1_3B = 0.28          # met1 spacing beside a shape over 3 um wide

# Implants and markers
NSD_5A = 0.125        # n implant around n diffusion
PSD_5A = 0.125        # p implant around p tap
PNPID_ENCLOSURE = 0.4  # PNP marker around the base well, as Magic writes it
LVTN_4B = 0.18        # low-Vt implant around the gate
HVNTM_3 = 0.185       # thick-oxide n tip implant around n diffusion

# Vias between the metals
VIA_1A = 0.15         # via size
VIA_2 = 0.17          # via spacing
VIA2_1A = 0.2         # via2 size
VIA2_2 = 0.2          # via2 spacing

# MiM capacitor and the metals around it
CAPM_2A = 0.84        # capm spacing
CAPM_2B = 1.2         # bottom plate to bottom plate
CAPM_4 = 0.14         # capm around via3
CAPM_11 = 1.34        # capm to unrelated met3, as Magic checks it
VIA3_1 = 0.2          # via3 size
VIA3_2 = 0.2          # via3 spacing
M4_3 = 0.065          # met4 around via3
MIM_UNIT_MIN = 2.0    # unit side range of the kit's MiM generator
MIM_UNIT_MAX = 30.0

# Emitter sides of the sky130_fd_pr__pnp_05v5 models
PNP_UNITS = (0.68, 3.40)

# Model bins of sky130_fd_pr__nfet_03v3_nvt
NVT_L_MIN = 0.5
NVT_L_MAX = 0.905     # the bin ends at 0.908 um, which is off the grid
NVT_W_MIN = 0.42

# sky130_fd_pr__res_xhigh_po, as the kit's Magic rules and its generator draw it
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
XHIGH_PO_L_MIN = 0.5
LICON_1B = 0.19       # resistor contact slot width
LICON_1C = 2.0        # resistor contact slot length
LICON_2C = 0.51       # slot to slot across the long edges
XPC_HEAD = 2.08       # poly head past the body marker, licon.1c plus the 0.08 surround
POLY_RES_8 = 0.08     # poly around a resistor contact slot
POLY_9 = 0.48         # poly resistor to other poly
URPM_1A = 1.27        # urpm width
URPM_3 = 0.2          # urpm around the resistor poly
RPM_4 = 0.11          # psdm around the resistor poly
RPM_5 = 0.095         # npc around the resistor poly

# Guard ring: one row of contacts across the ring
RING_WIDTH_MIN = LICON_1 + 2 * LICON_5C
RING_SPACING_MIN = DIFFTAP_3
