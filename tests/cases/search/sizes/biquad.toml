# ============================================================================
# biquad.toml
# Biquad core: its cells, capacitors and code ratios
# ============================================================================

# ============================================================================
# Cells, each sized in sizes/NAME.toml
# ============================================================================

[cell]
name      = "biquad"
kit       = "ihp-sg13g2"
input     = "ccccta_in"
loop      = "ccccta_loop"
band_pass = "ccccta_bp"

# ============================================================================
# Capacitors: cap_cmim units, doc/design.md section 4.3
# ============================================================================

# 18.2 um square is 0.4998 pF at cap_typ (1.5 fF/um2 and 40 aF/um).
[capacitor]
width    = "18.2u"
length   = "18.2u"
c1_units = 20           # C1, 10 pF
c2_units = 20           # C2, 10 pF
dummies  = 30           # ring of the array
rows     = 7
columns  = 10

# ============================================================================
# Codes and currents: doc/design.md section 3
# ============================================================================

# Read by the bench bias stand-in; the bias cell takes them over later.
# Below Q = 1 the code lowers IB1 and IB3, above Q = 1 it lowers IS1 and
# IS3, and IB3 keeps the AP condition IS3*IB1 = 2*IS1*IB3 at every code,
# times ap_factor. Each code runs at q_factor times its Q in that law:
# excess phase lifts Q at the Q = 4 code, and its factor is fitted at tt
# (doc/biquad.md, section 4.3). Excess phase also lifts AP at fo by about
# 1 dB, and ap_factor takes it out (doc/biquad.md, section 4.9).
[codes]
unit_current = 0.8126e-6        # A at 27 C, 0.5 MHz of fo a code
r2           = 4.0              # IS2/IB2
k1           = 2.0              # IS1/(N*Iu) at Q = 1 and below
k3           = 1.0              # IS3/(N*Iu) at Q = 1 and below
ap_factor    = 1.13             # IB3 over IS3*IB1/(2*IS1), centres AP at fo
q_values     = [0.5, 1.0, 2.0, 4.0]
q_factors    = [1.0, 1.0, 1.0, 0.822]
trim_low     = 0.775            # trim factor at code 0
trim_step    = 0.036            # a trim code, codes 0 to 15

# ============================================================================
# Bench bias stand-in: PTAT reference resistor
# ============================================================================

# 2619.5 ohm is this rppd at res_typ and 27 C, from an ngspice op; the
# stand-in scales its PTAT voltage so that Iu is unit_current there.
[stand_in]
resistor_width  = "2u"
resistor_length = "20u"
resistor_ohm    = 2619.5
bias_budget     = 140e-6        # A from VDD at tt, the bias cell's budget
